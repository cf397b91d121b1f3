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
    assert lines[0] == "VHOLD0 xdut.xcoarse.xd0.xf.net5 0 1.2"
    assert lines[1] == "VHOLD1 xdut.xcoarse.xd1.xf.net5 0 0"
    assert lines[2] == "VHOLD2 xdut.xcoarse.xd2.xf.net5 0 1.2"
    assert len(lines) == dco.COARSE_BITS


def test_node_voltages_keep_nodes_only():
    log = "gp = 1.2\nxdut.xcore.vd = 9.3e-01\nvdd#branch = -1.0e-02\n@n.m1[gm] = 1\n"
    assert dco.node_voltages(log) == {"gp": 1.2, "xdut.xcore.vd": 0.93}


def test_check_bank_refuses_a_wrong_bit():
    good = {f"bank{k}": 1.2 * ((100 >> k) & 1) for k in range(dco.COARSE_BITS)}
    dco.check_bank(good, 100, 1.2)
    with pytest.raises(spice.SimulationError):
        dco.check_bank(good, 101, 1.2)
    with pytest.raises(spice.SimulationError):
        dco.check_bank({}, 100, 1.2)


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
    assert devices == {"xdut.xa.xl1.xn": ("p", "xdut.xa.mid", "0"),
                       "xdut.xa.xp": ("q", "xdut.xa.mid", "p")}


def test_mos_terminals_refuse_a_broken_netlist():
    with pytest.raises(ValueError):
        dco.mos_terminals(CELLS, "absent", "xdut", ["p", "q"])
    with pytest.raises(ValueError):
        dco.mos_terminals(CELLS, "top", "xdut", ["p"])
    with pytest.raises(ValueError):
        dco.mos_terminals(CELLS.replace(".ends top", ""), "top", "xdut", ["p", "q"])


def test_device_voltage_max_finds_the_pair_and_device():
    devices = {"m1": ("d", "g", "s"), "m2": ("g", "d", "0")}
    time = np.linspace(0, 1, 5)
    waves = {"v(d)": np.full(5, 1.0), "v(g)": np.array([0, 1.5, 2.0, 1.0, 0]),
             "v(s)": np.full(5, 0.5)}
    names = ["time"] + list(waves)
    data = np.column_stack([time] + list(waves.values()))
    peak, device, pair = dco.device_voltage_max(devices, names, data)
    assert (peak, device, pair) == (pytest.approx(2.0), "m2", "vds")
    # the same waveforms in the other order give the same worst
    peak, device, pair = dco.device_voltage_max(dict(reversed(list(devices.items()))), names, data)
    assert (peak, device, pair) == (pytest.approx(2.0), "m2", "vds")
    # m1 alone: gate 2.0 V against source 0.5 V
    peak, _, pair = dco.device_voltage_max({"m1": devices["m1"]}, names, data)
    assert (peak, pair) == (pytest.approx(1.5), "vgs")
    with pytest.raises(ValueError):
        dco.device_voltage_max({"m3": ("x", "g", "s")}, names, data)


def test_settled_accepts_a_steady_sine_and_refuses_growth():
    t, v = sine(4.0e9, 60)
    assert dco.settled(t, v, 2e-9, 10e-9)[0]
    growing = v * (1 + t / 10e-9)
    steady, early, late = dco.settled(t, growing, 2e-9, 10e-9)
    assert not steady and late > early
    assert not dco.settled(t, v * 0.01, 2e-9, 10e-9)[0]
