"""DCO bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dco  # noqa: E402
from pll import spice  # noqa: E402


def sine(frequency, cycles, steps_per_cycle=50, amplitude=0.5):
    t = np.arange(cycles * steps_per_cycle + 1) / (frequency * steps_per_cycle)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + 0.2)


# Frequency and envelope

def test_steady_frequency_of_known_sine():
    t, v = sine(3.7e9, 40)
    assert dco.steady_frequency(t, v, 2e-9) == pytest.approx(3.7e9, rel=1e-4)


def test_steady_frequency_ignores_the_settling_part():
    t, v = sine(4.0e9, 60)
    v = np.where(t < 5e-9, np.sin(2 * np.pi * 2.0e9 * t), v)
    assert dco.steady_frequency(t, v, 5.2e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_steady_frequency_needs_enough_cycles():
    t, v = sine(4.0e9, 15)
    with pytest.raises(ValueError):
        dco.steady_frequency(t, v, 0.0)


def test_envelope_reads_the_window_only():
    t, v = sine(4.0e9, 40)
    v = v * np.where(t > 5e-9, 2.0, 1.0)
    assert dco.envelope(t, v, 0, 4e-9) == pytest.approx(0.5, rel=1e-2)
    assert dco.envelope(t, v, 6e-9, 9e-9) == pytest.approx(1.0, rel=1e-2)
    with pytest.raises(ValueError):
        dco.envelope(t, v, 20e-9, 30e-9)


# Bias step envelope

def dipped(depth, after=1.0):
    """4 GHz sine of 0.5 V that dips by depth at 10 ns and settles to after times its level."""
    t, v = sine(4.0e9, 80, steps_per_cycle=100)
    gain = np.where(t < 10e-9, 1.0, after - (after - 1 + depth) * np.exp(-(t - 10e-9) / 3e-9))
    return t, v * gain


def test_cycle_peaks_of_known_sine():
    t, v = sine(4.0e9, 20, steps_per_cycle=200)
    times, heights = dco.cycle_peaks(t, v)
    assert heights.size == 19
    assert heights == pytest.approx(0.5, rel=1e-3)
    assert np.diff(times) == pytest.approx(0.25e-9, rel=1e-3)


def test_step_envelope_finds_the_dip():
    t, v = dipped(0.4)
    assert dco.step_envelope(t, v, 10e-9, 2e-9, 8e-9) == pytest.approx(0.6, abs=0.03)


def test_step_envelope_rises_step_reads_one():
    # A step that only raises the amplitude reads about 1, never the new level over the old
    t, v = dipped(0.0, after=1.5)
    assert dco.step_envelope(t, v, 10e-9, 2e-9, 8e-9) == pytest.approx(1.0, abs=0.03)


def test_step_envelope_needs_cycles_on_both_sides():
    t, v = dipped(0.4)
    with pytest.raises(ValueError):
        dco.step_envelope(t, v, 19.9e-9, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        dco.cycle_peaks(t, np.zeros_like(t))


# Resonance of the admittance

def parallel_tank(conductance, inductance, capacitance, f):
    w = 2 * np.pi * f
    return conductance + 0 * f, w * capacitance - 1 / (w * inductance)


def test_resonance_of_parallel_tank():
    f = np.linspace(3e9, 5e9, 201)
    f0 = 1 / (2 * np.pi * np.sqrt(2e-9 * 0.8e-12))
    re, im = parallel_tank(2.5e-3, 2e-9, 0.8e-12, f)
    found, g = dco.resonance(f, re, im)
    assert found == pytest.approx(f0, rel=2e-3)
    assert g == pytest.approx(2.5e-3)


def test_resonance_refuses_a_sweep_without_one():
    f = np.linspace(3e9, 3.5e9, 51)
    re, im = parallel_tank(2.5e-3, 2e-9, 0.8e-12, f)
    with pytest.raises(ValueError):
        dco.resonance(f, re, im)


def test_missing_admittance_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        dco.read_admittance(tmp_path / "absent.txt")


def test_garbled_admittance_file_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("3e9 1e-3 3e9 2e-3\n3.1e9 1e-3 3.1e9 2e-3\n")
    with pytest.raises(spice.SimulationError):
        dco.read_admittance(path)


# Margin

def test_colpitts_factor_of_equal_and_unequal_capacitors():
    assert dco.colpitts_factor(0.5) == pytest.approx(4.0)
    # C1 = 2 pF and C2 = 1 pF give a tap ratio of 2/3 and (C1+C2)^2/(C1 C2) = 4.5
    assert dco.colpitts_factor(2 / 3) == pytest.approx(4.5)
    assert dco.colpitts_factor(1 / 3) == pytest.approx(4.5)
    for ratio in (0.0, 1.0, -0.2, 1.3):
        with pytest.raises(ValueError):
            dco.colpitts_factor(ratio)


def test_margin_from_conductances():
    # 2 mS of loss against 5 mS of negative conductance nets -3 mS: a loop gain of 2.5
    loop_gain, gm_rp = dco.margin(-3e-3, 2e-3, 2 / 3)
    assert loop_gain == pytest.approx(2.5)
    assert gm_rp == pytest.approx(2.5 * 4.5)
    # A net positive conductance is a loop gain below 1
    loop_gain, _ = dco.margin(1e-3, 2e-3, 0.5)
    assert loop_gain == pytest.approx(0.5)
    with pytest.raises(ValueError):
        dco.margin(-1e-3, 0.0, 0.5)
    with pytest.raises(ValueError):
        dco.margin(-1e-3, -2e-3, 0.5)


# Codes and tuning table

def test_code_nodes_bias_coarse_and_thermometer():
    pins = dco.code_nodes(100, 3, 10)
    assert pins[:4] == ["0", "vdd", "0", "vdd"]
    assert pins[4:11] == ["0", "0", "vdd", "0", "0", "vdd", "vdd"]
    assert pins[11:15] == ["vdd", "vdd", "vdd", "0"]
    assert pins[11:].count("vdd") == 3
    assert len(pins) == 4 + 7 + 64
    with pytest.raises(ValueError):
        dco.code_nodes(128, 0, 10)
    with pytest.raises(ValueError):
        dco.code_nodes(0, 65, 10)


def test_forced_state_follows_the_code():
    lines = dco.forced_state(5, 1.2).splitlines()
    assert lines[0] == "VHOLD0 xdut.xcoarse.xd0.slave 0 1.2"
    assert lines[1] == "VHOLD1 xdut.xcoarse.xd1.slave 0 0"
    assert lines[2] == "VHOLD2 xdut.xcoarse.xd2.slave 0 1.2"
    assert len(lines) == dco.COARSE_BITS


def test_node_voltages_keep_nodes_only():
    log = "gp = 1.2\nxdut.xcore.vd = 9.3e-01\nvdd#branch = -1.0e-02\n@n.m1[gm] = 1\n"
    assert dco.node_voltages(log) == {"gp": 1.2, "xdut.xcore.vd": 0.93}


def test_check_bank_refuses_a_wrong_bit():
    good = {f"bank{k}": 1.2 if (100 >> k) & 1 else 0.31 for k in range(dco.COARSE_BITS)}
    good["bank_off"] = 0.31
    dco.check_bank(good, 100, 1.2)
    with pytest.raises(spice.SimulationError):
        dco.check_bank(good, 101, 1.2)
    with pytest.raises(spice.SimulationError):
        dco.check_bank({}, 100, 1.2)


def test_check_bank_wants_the_off_level():
    at_ground = {f"bank{k}": 1.2 if (100 >> k) & 1 else 0.0 for k in range(dco.COARSE_BITS)}
    # A clear bit at VSS is refused against an off level of 0.31 V
    with pytest.raises(spice.SimulationError):
        dco.check_bank(dict(at_ground, bank_off=0.31), 100, 1.2)
    # An off level far from its design value is refused, and so is none
    with pytest.raises(spice.SimulationError):
        dco.check_bank(dict(at_ground, bank_off=0.0), 100, 1.2)
    with pytest.raises(spice.SimulationError):
        dco.check_bank(at_ground, 100, 1.2)


def test_unit_nodes_follow_the_clear_bits():
    assert dco.unit_nodes(126) == ["xdut.xcoarse.xu0_0_.ap", "xdut.xcoarse.xu0_0_.an"]
    assert dco.unit_nodes(dco.TOP_COARSE) == []
    every = dco.unit_nodes(63, every=True)
    assert len(every) == 2 * 64
    assert "xdut.xcoarse.xu6_63_.an" in every and "xdut.xcoarse.xu5_0_.ap" not in every


def linear_bank(code, fine, u0=1 / 4.3e9 ** 2, step=2.4e-22, fine_step=1.0e-23):
    return 1 / np.sqrt(u0 + step * code + fine_step * fine)


def test_tuning_table_reproduces_a_linear_bank():
    measured = {(c, f): linear_bank(c, f) for c, f in dco.TABLE_CODES}
    empty, full = dco.tuning_table(measured)
    codes = np.arange(128)
    assert empty == pytest.approx(linear_bank(codes, 0), rel=1e-9)
    assert full == pytest.approx(linear_bank(codes, dco.FINE_UNITS), rel=1e-9)


def test_tuning_table_keeps_the_carry_step():
    measured = {(c, f): linear_bank(c + (3 if c >= 64 else 0), f) for c, f in dco.TABLE_CODES}
    empty, _ = dco.tuning_table(measured)
    normal = empty[62] - empty[63]
    assert empty[63] - empty[64] == pytest.approx(4 * normal, rel=0.02)


def test_tuning_table_needs_every_code():
    measured = {(c, f): linear_bank(c, f) for c, f in dco.TABLE_CODES[:-1]}
    with pytest.raises(ValueError):
        dco.tuning_table(measured)


def test_lock_code_nearest_the_target():
    codes = np.arange(128)
    empty, full = linear_bank(codes, 0), linear_bank(codes, 64)
    middle = linear_bank(codes, 32)
    code, f = dco.lock_code(empty, full)
    assert code == int(np.argmin(np.abs(middle - 4e9)))
    assert f == pytest.approx(middle[code], rel=1e-4)
    assert abs(f - 4e9) < (middle[code - 1] - middle[code + 1]) / 2
    with pytest.raises(ValueError):
        dco.lock_code(empty, full, target=5e9)


# Netlist figures

CELLS = """* test cells
.subckt colpitts_core VDD VSS GP GN SP SN IBIAS B0 B1 B2 B3
XM1 VD GP SP VSS sg13_lv_nmos w=45u l=0.13u ng=13   $ core
XM2 VD GN SN VSS sg13_lv_nmos w=45u l=0.13u ng=13
.ends colpitts_core
.subckt pair A B
.subckt leaf X Y
XN X Y 0 0 sg13_lv_nmos w=1u l=0.13u
.ends leaf
XL1 A MID leaf
XP B MID
+ A VSS sg13_lv_pmos w=2u l=0.13u
.ends pair
.subckt top P Q
XA P Q pair
.ends top
"""


def test_core_width_from_the_netlist():
    assert dco.core_width(CELLS) == pytest.approx(45e-6)
    assert dco.core_width(CELLS.replace("w=45u", "w=60e-6", 1)) == pytest.approx(60e-6)
    with pytest.raises(ValueError):
        dco.core_width(CELLS.replace("XM1", "XM9"))
    with pytest.raises(ValueError):
        dco.core_width("* nothing\n")


def test_mos_terminals_flatten_as_ngspice():
    devices = dco.mos_terminals(CELLS, "top", "xdut", ["p", "q"])
    assert devices == {"xdut.xa.xl1.xn": ("p", "xdut.xa.mid", "0", "0", "n"),
                       "xdut.xa.xp": ("q", "xdut.xa.mid", "p", "xdut.xa.vss", "p")}


def test_mos_terminals_refuse_a_broken_netlist():
    with pytest.raises(ValueError):
        dco.mos_terminals(CELLS, "absent", "xdut", ["p", "q"])
    with pytest.raises(ValueError):
        dco.mos_terminals(CELLS, "top", "xdut", ["p"])
    with pytest.raises(ValueError):
        dco.mos_terminals(CELLS.replace(".ends top", ""), "top", "xdut", ["p", "q"])
    with pytest.raises(ValueError):
        dco.mos_terminals(CELLS.replace("XN X Y 0 0 sg13_lv_nmos", "XN X Y 0 sg13_lv_nmos"), "top", "xdut",
                          ["p", "q"])


THRESHOLD = {"n": 0.4, "p": 0.4}


def record(waves):
    names = ["time"] + [f"v({node})" for node in waves]
    data = np.column_stack([np.arange(len(next(iter(waves.values()))))] + list(waves.values()))
    return names, data


def test_device_stress_finds_each_pair_and_device():
    # m1: drain 1.0, gate swings to 2.0, source 0.5, bulk 0; m2: a drain at 1.7 against a grounded source
    waves = {"d": np.full(5, 1.0), "g": np.array([0.0, 1.5, 2.0, 1.0, 0.0]), "s": np.full(5, 0.5),
             "h": np.full(5, 1.7)}
    names, data = record(waves)
    devices = {"m1": ("d", "g", "s", "0", "n"), "m2": ("h", "0", "0", "0", "n")}
    found = dco.device_stress(devices, names, data, THRESHOLD)
    assert found["vgs"] == (pytest.approx(1.5), "m1")
    assert found["vgd"] == (pytest.approx(1.7), "m2")
    assert found["vds"] == (pytest.approx(1.7), "m2")
    assert found["vdb"] == (pytest.approx(1.7), "m2")
    assert found["vsb"] == (pytest.approx(0.5), "m1")
    assert found["vgb"] == (pytest.approx(2.0), "m1")
    # m1 is inverted at its gate's peak, so the oxide sees 1.5 V, not the bare 2.0 V to the bulk
    assert found["oxide"] == (pytest.approx(1.5), "m1")
    assert found["max"] == (pytest.approx(1.7), "m2")
    # the same devices in the other order give the same worst
    again = dco.device_stress(dict(reversed(list(devices.items()))), names, data, THRESHOLD)
    assert again == found


def test_device_stress_oxide_sees_the_bulk_below_threshold():
    # gate 0.3 V above the lower channel end, threshold 0.4 V: not inverted, bare VGB counts
    names, data = record({"d": np.full(3, 1.2), "g": np.full(3, 0.5), "s": np.full(3, 0.2),
                          "b": np.full(3, -1.0)})
    found = dco.device_stress({"m": ("d", "g", "s", "b", "n")}, names, data, THRESHOLD)
    assert found["oxide"][0] == pytest.approx(1.5)
    # with the channel inverted the larger of VGS and VGD counts instead
    found = dco.device_stress({"m": ("d", "g", "s", "b", "n")}, names, data, {"n": 0.2, "p": 0.4})
    assert found["oxide"][0] == pytest.approx(0.7)


def test_device_stress_pmos_inverts_below_its_higher_end():
    # source 1.2 V, drain 0.2 V, gate 0 V: inverted, VGS -1.2 V and VGD -0.2 V; bulk 1.2 V
    names, data = record({"d": np.full(3, 0.2), "g": np.zeros(3), "s": np.full(3, 1.2)})
    found = dco.device_stress({"p1": ("d", "g", "s", "s", "p")}, names, data, THRESHOLD)
    assert found["oxide"][0] == pytest.approx(1.2)
    # gate at 1.0 V is only 0.2 V below the source: not inverted, gate to bulk 0.2 V
    names, data = record({"d": np.full(3, 0.2), "g": np.full(3, 1.0), "s": np.full(3, 1.2)})
    found = dco.device_stress({"p1": ("d", "g", "s", "s", "p")}, names, data, THRESHOLD)
    assert found["oxide"][0] == pytest.approx(0.2)


def test_device_stress_applies_shifts_and_refuses_gaps():
    names, data = record({"a": np.array([0.1, 1.5, 0.1]), "g": np.full(3, 0.3)})
    devices = {"sw": ("a", "g", "0", "0", "n")}
    assert dco.device_stress(devices, names, data, THRESHOLD)["vdb"][0] == pytest.approx(1.5)
    shifted = dco.device_stress(devices, names, data, THRESHOLD, shifts={"a": 0.2})
    assert shifted["vdb"][0] == pytest.approx(1.7)
    with pytest.raises(ValueError):
        dco.device_stress({"m3": ("x", "g", "0", "0", "n")}, names, data, THRESHOLD)
    with pytest.raises(ValueError):
        dco.device_stress(devices, names, data, {"n": 0.4})


def test_threshold_voltage_of_an_exponential_device():
    vgs = np.linspace(0, 1.2, 601)
    # a decade per 80 mV, 115 nA at 0.43 V
    current = 115e-9 * 10 ** ((vgs - 0.43) / 0.08)
    assert dco.threshold_voltage(vgs, current, 115e-9) == pytest.approx(0.43, abs=1e-4)
    assert dco.threshold_voltage(vgs, -current, 230e-9) == pytest.approx(0.43 + 0.08 * np.log10(2), abs=1e-4)
    with pytest.raises(ValueError):
        dco.threshold_voltage(vgs, current, 1e6)
    with pytest.raises(ValueError):
        dco.threshold_voltage(vgs, current, 1e-20)
    with pytest.raises(ValueError):
        dco.threshold_voltage(vgs[:-1], current, 115e-9)


def test_settled_accepts_a_steady_sine_and_refuses_growth():
    t, v = sine(4.0e9, 60)
    assert dco.settled(t, v, 2e-9, 10e-9)[0]
    growing = v * (1 + t / 10e-9)
    steady, early, late = dco.settled(t, growing, 2e-9, 10e-9)
    assert not steady and late > early
    assert not dco.settled(t, v * 0.01, 2e-9, 10e-9)[0]


# Settling in the window

def chirp(f0, drift, duration=10e-9, steps=50):
    """A sine whose frequency moves linearly from f0 by drift over the record."""
    t = np.arange(int(duration * f0 * steps) + 1) / (f0 * steps)
    phase = 2 * np.pi * (f0 * t + drift * t ** 2 / (2 * duration))
    return t, np.sin(phase + 0.2)


def test_half_window_drift_reads_a_known_chirp():
    t, v = chirp(4.0e9, 2e6)
    # the halves' mean frequencies lie half the record's drift apart
    assert dco.half_window_drift(t, v, 0, 10e-9) == pytest.approx(1e6, rel=0.05)
    t, v = chirp(4.0e9, -2e6)
    assert dco.half_window_drift(t, v, 0, 10e-9) == pytest.approx(-1e6, rel=0.05)
    t, v = sine(4.0e9, 40)
    assert abs(dco.half_window_drift(t, v, 0, 10e-9)) < 1e3


def test_half_window_drift_needs_cycles():
    t, v = sine(4.0e9, 40)
    with pytest.raises(ValueError):
        dco.half_window_drift(t, v, 0, 0.5e-9)
    with pytest.raises(ValueError):
        dco.half_window_drift(t, v, 5e-9, 5e-9)


def test_cycle_minima_and_whole_cycles():
    t, v = sine(4.0e9, 20, steps_per_cycle=200)
    node = 0.6 + 0.5 * v * np.where(t > 2.5e-9, 1.2, 1.0)
    first, last, edges = dco.whole_cycles(t, v, 1e-9)
    assert edges[0] >= 1e-9 and edges.size == 16
    assert t[first] == pytest.approx(edges[0], abs=t[1]) and t[last] == pytest.approx(edges[-1], abs=t[1])
    minima = dco.cycle_minima(t, node, edges)
    assert minima[0] == pytest.approx(0.6 - 0.25, abs=1e-3)
    assert minima[-1] == pytest.approx(0.6 - 0.3, abs=1e-3)
    with pytest.raises(ValueError):
        dco.cycle_minima(t, node, edges[:1])
    with pytest.raises(ValueError):
        dco.whole_cycles(t, v, 4.9e-9)


def test_equilibrium_bottom_of_a_linear_node():
    # a current g (0.5 - v) balances where the node's mean sits at 0.5 V, so the bottom of
    # a sine of 0.4 V amplitude is 0.1 V, whatever the record's own level
    t, v = sine(4.0e9, 8, steps_per_cycle=400)
    t, v = t[:-1], v[:-1]
    node = 1.3 + 0.8 * v
    grid = np.linspace(-0.5, 2.0, 251)
    assert dco.equilibrium_bottom(t, node, grid, 1e-6 * (0.5 - grid)) == pytest.approx(0.1, abs=1e-4)
    assert dco.equilibrium_bottom(t, 0.5 * node, grid, 1e-6 * (0.5 - grid)) == pytest.approx(0.3, abs=1e-4)


def test_equilibrium_bottom_of_a_pull_against_a_sink():
    # a pull device of I0 exp(-v/0.04) against 20 nA: over a sine of amplitude a the pull's
    # average is I0 exp(-(b + a)/0.04) i0(a/0.04), which gives the bottom in closed form
    t, v = sine(4.0e9, 4, steps_per_cycle=2000)
    t, v = t[:-1], v[:-1]
    a, scale, sink, pull = 0.6, 0.04, 20e-9, 2e-6
    node = a * v / 0.5
    grid = np.linspace(-0.3, 2.0, 4601)
    current = pull * np.exp(-grid / scale) - sink
    expected = scale * np.log(pull * np.i0(a / scale) / sink) - a
    found = dco.equilibrium_bottom(t, node, grid, current)
    assert found == pytest.approx(expected, abs=1e-3)
    # twice the sink pulls the bottom down by the scale times ln 2
    lower = dco.equilibrium_bottom(t, node, grid, pull * np.exp(-grid / scale) - 2 * sink)
    assert found - lower == pytest.approx(scale * np.log(2), abs=1e-3)


def test_equilibrium_bottom_refuses_what_it_cannot_balance():
    t, v = sine(4.0e9, 8)
    grid = np.linspace(-0.5, 2.0, 251)
    with pytest.raises(ValueError):
        dco.equilibrium_bottom(t, v, grid, np.full(grid.size, 1e-9))
    with pytest.raises(ValueError):
        dco.equilibrium_bottom(t, 3 * v, grid, 0.5 - grid)
    with pytest.raises(ValueError):
        dco.equilibrium_bottom(t, v, grid[:-1], 0.5 - grid)
    with pytest.raises(ValueError):
        dco.equilibrium_bottom(t, v * np.nan, grid, 0.5 - grid)


def test_settle_time_of_a_decaying_node():
    t = np.linspace(0, 2e-9, 4001)
    ripple = 0.03 * np.sin(2 * np.pi * 4e9 * t)
    node = np.where(t < 0.5e-9, 0.7, 0.7 * np.exp(-(t - 0.5e-9) / 30e-12)) + ripple
    found = dco.settle_time(t, node, 0.5e-9, 0.1)
    # 0.7 exp(-x / 30 ps) reaches 0.1 V at 58 ps and 0.07 V, where the ripple's peak
    # still takes the node to 0.1 V, at 69 ps
    assert 58e-12 < found < 70e-12
    # measured from a later edge the time is shorter by as much
    assert dco.settle_time(t, node, 0.52e-9, 0.1) == pytest.approx(found - 20e-12, abs=1e-12)
    assert dco.settle_time(t, node, 1.5e-9, 0.1) == 0.0


def test_settle_time_refuses_a_node_that_never_settles():
    t = np.linspace(0, 2e-9, 4001)
    with pytest.raises(ValueError):
        dco.settle_time(t, np.full(t.size, 0.5), 0.5e-9, 0.1)
    with pytest.raises(ValueError):
        dco.settle_time(t, np.zeros(t.size), 2.5e-9, 0.1)
    with pytest.raises(ValueError):
        dco.settle_time(t, np.zeros(t.size), 0.5e-9, 0.0)


# Off nodes of a run

def off_run(level=0.8, amplitude=0.4, cycles=60):
    """A 4 GHz tank and one off node riding on it at the given mean."""
    t, v = sine(4.0e9, cycles, steps_per_cycle=200)
    return t, 2 * v, {"xdut.xcoarse.xu0_0_.ap": level + amplitude * v / 0.5}


LINEAR = (np.linspace(-0.5, 2.0, 501), 1e-6 * (0.5 - np.linspace(-0.5, 2.0, 501)))


def test_equilibrium_levels_put_the_mean_where_the_current_balances():
    # the linear current balances with the node's mean at 0.5 V, wherever the run left it
    t, tank, nodes = off_run(level=0.8)
    levels = dco.equilibrium_levels(t, tank, nodes, LINEAR)
    assert levels["xdut.xcoarse.xu0_0_.ap"] == pytest.approx(0.5, abs=2e-3)


def test_off_nodes_report_the_bottom_and_its_gap():
    t, tank, nodes = off_run(level=0.8, amplitude=0.4)
    found = dco.off_nodes(t, tank, nodes, 5e-9, LINEAR)["xdut.xcoarse.xu0_0_.ap"]
    assert found["end"] == pytest.approx(0.4, abs=2e-3)
    assert found["start"] == pytest.approx(0.4, abs=2e-3)
    assert found["equilibrium"] == pytest.approx(0.1, abs=2e-3)
    assert found["swing"] == pytest.approx(0.8, abs=2e-3)
    with pytest.raises(ValueError):
        dco.off_nodes(t, tank, nodes, 20e-9, LINEAR)


def test_spread_levels_cover_every_off_unit():
    levels = {"xdut.xcoarse.xu0_0_.ap": 0.6, "xdut.xcoarse.xu6_0_.ap": 0.7}
    spread = dco.spread_levels(levels, 62)
    assert len(spread) == 2 * (1 + 64)
    assert spread["xdut.xcoarse.xu6_63_.an"] == 0.7 and spread["xdut.xcoarse.xu0_0_.an"] == 0.6
    with pytest.raises(ValueError):
        dco.spread_levels(levels, 60)


def carry_record(edge_at, settle, vdd=1.2):
    """Gate lines stepping at edge_at (bit 6 rising, the others falling) and an MSB unit whose
    nodes fall from 0.6 V to VSS with a time constant settle."""
    t = np.linspace(7e-9, 9.6e-9, 5201)
    ramp = np.clip((t - edge_at) / 40e-12 + 0.5, 0, 1)
    nodes = {f"xdut.xcoarse.d{k}": 0.3 + (vdd - 0.3) * (1 - ramp) for k in range(6)}
    nodes["xdut.xcoarse.d6"] = 0.3 + (vdd - 0.3) * ramp
    decay = np.where(t < edge_at, 0.6, 0.6 * np.exp(-(t - edge_at) / settle))
    for side in ("ap", "an"):
        nodes[f"xdut.xcoarse.xu6_0_.{side}"] = decay
    return {"t": t, "nodes": nodes}


def test_line_crossings_and_on_settle_of_a_known_carry():
    run = carry_record(8.6e-9, 30e-12)
    edges = dco.line_crossings(run, 1.2)
    assert edges[6] == pytest.approx(8.6e-9, abs=1e-12)
    assert edges[0] == pytest.approx(8.6e-9, abs=1e-12)
    # 0.6 exp(-x / 30 ps) reaches 0.1 V after 30 ln 6 = 53.8 ps; twice the time constant, twice the time
    assert dco.on_settle(run, 1.2) == pytest.approx(53.8e-12, abs=1e-12)
    assert dco.on_settle(carry_record(8.6e-9, 60e-12), 1.2) == pytest.approx(107.5e-12, abs=1e-12)


def test_line_crossings_refuse_a_line_that_never_moves():
    run = carry_record(8.6e-9, 30e-12)
    run["nodes"]["xdut.xcoarse.d3"] = np.full(run["t"].size, 1.2)
    with pytest.raises(ValueError):
        dco.line_crossings(run, 1.2)
    del run["nodes"]["xdut.xcoarse.d6"]
    with pytest.raises(KeyError):
        dco.on_settle(run, 1.2)


# Off level at the carry

def off_record(rise, before=0.31, ripple=0.004):
    """The bank's off level with a 4 GHz ripple, stepping up by rise at the clock edge and
    recovering over 2 ns."""
    t = np.linspace(6e-9, 9.6e-9, 3601)
    level = before + ripple * np.sin(2 * np.pi * 4e9 * t)
    after = t >= dco.CARRY_EDGE
    level[after] += rise * (1 - np.exp(-(t[after] - dco.CARRY_EDGE) / 20e-12)) * np.exp(-(t[after] - dco.CARRY_EDGE) / 2e-9)
    return {"t": t, "nodes": {dco.OFF_NODE: level}}


def test_off_level_step_of_a_known_rise():
    # the peak of the step lies a little under its size, since it decays while it rises
    found = dco.off_level_step(off_record(0.040, ripple=0.0))
    assert 0.037 < found < 0.040
    assert dco.off_level_step(off_record(0.080, ripple=0.0)) == pytest.approx(2 * found, rel=1e-3)
    # the ripple's peaks can add to the step, its mean before the edge does not
    assert found < dco.off_level_step(off_record(0.040)) < found + 0.0045


def test_off_level_step_reads_a_fall_as_no_rise():
    assert dco.off_level_step(off_record(-0.040, ripple=0.0)) <= 0.0


def test_off_level_step_refuses_a_missing_or_garbled_record():
    run = off_record(0.040)
    with pytest.raises(KeyError):
        dco.off_level_step({"t": run["t"], "nodes": {}})
    garbled = dict(run, nodes={dco.OFF_NODE: np.where(run["t"] > 9e-9, np.nan, run["nodes"][dco.OFF_NODE])})
    with pytest.raises(ValueError):
        dco.off_level_step(garbled)
    late = run["t"] > dco.CARRY_EDGE - 0.2e-9
    with pytest.raises(ValueError):
        dco.off_level_step({"t": run["t"][late], "nodes": {dco.OFF_NODE: run["nodes"][dco.OFF_NODE][late]}})
