"""Phase-noise library tests"""

import numpy as np
import pytest

from pll import phase_noise as pn, spice
from pll.phase_noise import PhaseNoiseError

F0 = 4.0e9
PERIOD = 1 / F0
STEPS = 50
C_TANK = 1e-12


# Synthetic oscillators

def grid(cycles):
    return np.arange(int(cycles * STEPS) + 1) * PERIOD / STEPS


def kick_times(count, spacing=4, start=6):
    """Kicks spread over one cycle, spacing periods apart, never on a grid point."""
    k = np.arange(count)
    return (start + k * (spacing + 1 / count) + 0.013) * PERIOD


def ideal_tank(t, amplitude, kicks):
    """Lossless LC voltage A sin(wt + phi) with instant charge kicks (time, dv)."""
    w = 2 * np.pi * F0
    v = np.empty_like(t)
    a, phi, last = amplitude, 0.0, 0.0
    truth = []
    for time, dv in list(kicks) + [(np.inf, 0.0)]:
        inside = (t >= last) & (t < time)
        v[inside] = a * np.sin(w * t[inside] + phi)
        if np.isinf(time):
            break
        x = w * time + phi
        new_a = np.hypot(a * np.sin(x) + dv, a * np.cos(x))
        new_x = np.arctan2(a * np.sin(x) + dv, a * np.cos(x))
        shift = np.angle(np.exp(1j * (new_x - x)))
        truth.append((np.mod(x / (2 * np.pi), 1), shift, a))
        a, phi, last = new_a, phi + shift, time
    return v, truth


def damped_tank(t, amplitude, kicks, kappa, tau):
    """Oscillator whose amplitude error relaxes with tau and pulls the phase by kappa per volt."""
    w = 2 * np.pi * F0
    amp = np.full_like(t, amplitude)
    phase = np.zeros_like(t)
    for time, step, jump in kicks:
        after = t >= time
        decay = np.exp(-(t[after] - time) / tau)
        amp[after] += jump * decay
        phase[after] += step + kappa * jump * (1 - decay)
    return amp * np.sin(w * t + phase)


# Crossings and amplitude

def test_zero_crossings_of_a_distorted_sine():
    def wave(t):
        x = 2 * np.pi * F0 * t
        return np.sin(x) + 0.2 * np.sin(2 * x + 0.4)

    t = grid(10)
    times, sense = pn.zero_crossings(t, wave(t))

    # Crossings of the same wave on a grid 40000 times finer
    fine = np.linspace(t[1], t[-3], 2_000_001)
    exact = fine[np.flatnonzero(np.diff(np.signbit(wave(fine))))]
    assert times.size == exact.size
    assert times == pytest.approx(exact, abs=1e-4 * PERIOD)
    slope = np.sign(wave(exact + 1e-15) - wave(exact - 1e-15))
    assert np.array_equal(sense, slope)


def test_fundamental_amplitude_ignores_harmonics_and_offset():
    t = grid(10)
    x = 2 * np.pi * F0 * t
    v = 0.3 + 0.7 * np.sin(x + 0.2) + 0.1 * np.sin(3 * x)
    amplitude = pn.fundamental_amplitude(t, v, [3 * PERIOD, 5.3 * PERIOD], PERIOD)
    assert amplitude == pytest.approx([0.7, 0.7], rel=1e-6)


def test_rising_phase_reads_fraction_of_the_cycle():
    rising = np.array([0.0, 1.0, 2.0, 3.0]) * PERIOD
    assert pn.rising_phase(rising, [0.25 * PERIOD, 2.9 * PERIOD]) == pytest.approx([0.25, 0.9])
    with pytest.raises(PhaseNoiseError):
        pn.rising_phase(rising, [3.5 * PERIOD])


# Impulse sensitivity of an ideal tank

@pytest.mark.parametrize("amplitude, charge", [(0.6, 3e-15), (1.2, 3e-15), (1.2, 12e-15)])
def test_isf_of_ideal_tank_is_cosine_over_charge_swing(amplitude, charge):
    count = 20
    times = kick_times(count)
    t = grid(times[-1] / PERIOD + 8)
    reference, _ = ideal_tank(t, amplitude, [])
    kicked, truth = ideal_tank(t, amplitude, [(time, charge / C_TANK) for time in times])
    shifts, residual = pn.kick_phase_shifts(t, reference, kicked, times, PERIOD, 2 * PERIOD, t[-1] - PERIOD)
    assert shifts == pytest.approx([s for _, s, _ in truth], abs=2e-3 * charge / (C_TANK * amplitude))

    # h(theta) C A equals cos(2 pi theta), whatever the charge and amplitude. The
    # amplitude is the tank's at each kick, since a lossless tank keeps every kick's.
    edges, sense = pn.zero_crossings(t, kicked)
    phases = pn.rising_phase(edges[sense > 0], times, PERIOD)
    assert phases == pytest.approx([x for x, _, _ in truth], abs=1e-5)
    swing = np.array([a for _, _, a in truth]) * C_TANK
    isf = pn.fit_isf(phases, shifts / charge * swing, 4)
    theta = np.linspace(0, 1, 17)
    assert isf(theta) == pytest.approx(np.cos(2 * np.pi * theta), abs=0.01)
    assert isf.rms == pytest.approx(np.sqrt(0.5), rel=0.01)
    assert isf.dc == pytest.approx(0.0, abs=0.01)


def test_isf_sign_follows_the_kick():
    times = kick_times(12)
    t = grid(times[-1] / PERIOD + 8)
    reference, _ = ideal_tank(t, 1.0, [])
    for dv in (0.005, -0.005):
        kicked, truth = ideal_tank(t, 1.0, [(time, dv) for time in times])
        shifts, _ = pn.kick_phase_shifts(t, reference, kicked, times, PERIOD, 2 * PERIOD, t[-1] - PERIOD)
        assert shifts == pytest.approx([s for _, s, _ in truth], abs=1e-5)
        # Charge added at the rising crossing advances the phase, taken away delays it
        assert np.sign(shifts[0]) == np.sign(dv)
        assert abs(shifts[0]) > 0.004


def test_isf_counts_the_amplitude_pull_that_follows_a_kick():
    count = 20
    times = kick_times(count)
    theta = np.mod(times / PERIOD, 1)
    steps = 0.004 * np.cos(2 * np.pi * theta)
    jumps = 0.006 * np.sin(2 * np.pi * theta)
    kappa = 0.5
    t = grid(times[-1] / PERIOD + 8)
    reference = damped_tank(t, 1.0, [], kappa, 0.8e-9)
    kicked = damped_tank(t, 1.0, list(zip(times, steps, jumps)), kappa, 0.8e-9)
    shifts, _ = pn.kick_phase_shifts(t, reference, kicked, times, PERIOD, 2 * PERIOD, t[-1] - PERIOD)
    assert shifts == pytest.approx(steps + kappa * jumps, abs=1.5e-4)


def test_kick_shifts_refuse_garbled_runs():
    times = kick_times(6)
    t = grid(times[-1] / PERIOD + 8)
    reference, _ = ideal_tank(t, 1.0, [])
    kicked, _ = ideal_tank(t, 1.0, [(time, 0.005) for time in times])
    with pytest.raises(PhaseNoiseError):
        pn.kick_phase_shifts(t, reference, kicked[:-1], times, PERIOD, 2 * PERIOD, t[-1] - PERIOD)
    bad = kicked.copy()
    bad[100] = np.nan
    with pytest.raises(PhaseNoiseError):
        pn.kick_phase_shifts(t, reference, bad, times, PERIOD, 2 * PERIOD, t[-1] - PERIOD)
    with pytest.raises(PhaseNoiseError):
        pn.kick_phase_shifts(t, reference, kicked, times[::-1], PERIOD, 2 * PERIOD, t[-1] - PERIOD)
    # Kicks one period apart leave no clean crossings between them
    close = (6 + np.arange(6) * 1.1) * PERIOD
    with pytest.raises(PhaseNoiseError):
        pn.kick_phase_shifts(t, reference, kicked, close, PERIOD, 2 * PERIOD, t[-1] - PERIOD)
    # A run that lost half a cycle is not a small kick
    with pytest.raises(PhaseNoiseError):
        pn.kick_phase_shifts(t, reference, -reference, times, PERIOD, 2 * PERIOD, t[-1] - PERIOD)


def test_fit_isf_needs_enough_spread_kicks():
    with pytest.raises(PhaseNoiseError):
        pn.fit_isf(np.linspace(0, 1, 8, endpoint=False), np.ones(8), 4)
    with pytest.raises(PhaseNoiseError):
        pn.fit_isf(np.full(20, 0.3), np.ones(20), 3)
    with pytest.raises(PhaseNoiseError):
        pn.fit_isf(np.linspace(0, 1, 20, endpoint=False), np.ones(19), 3)


def test_shifted_isf_is_the_mirror_half_a_cycle_later():
    isf = pn.Isf((0.2, 1.0, 0.5, 0.3, -0.1))
    theta = np.linspace(0, 1, 13)
    assert isf.shifted(0.5)(theta) == pytest.approx(isf(theta + 0.5))
    assert isf.shifted(0.25)(theta) == pytest.approx(isf(theta + 0.25))
    assert isf.with_dc(-1.0).dc == -1.0
    with pytest.raises(PhaseNoiseError):
        pn.Isf((1.0, 2.0))


def test_local_value_is_exact_on_a_parabola():
    phases = np.array([0.1, 0.2, 0.3, 0.7, 0.95])
    values = 3 + 2 * (phases - 0.2) - 5 * (phases - 0.2) ** 2
    assert pn.local_value(phases, values, 0.22) == pytest.approx(3 + 0.04 - 5 * 0.0004)


# Conversion of device noise

THETA = np.arange(12) / 12


def source(white_port, white_mirror=0.0, rho=1.0, flicker_port=0.0, offsets=5, harmonics=3):
    """PairNoise with the given amplitude arrays (broadcast over phase and frequency)."""
    def arrays(port, mirror, count):
        shape = (THETA.size, count)
        return (np.broadcast_to(np.asarray(port, float).reshape(-1, 1) if np.ndim(port) else port, shape).copy(),
                np.broadcast_to(np.asarray(mirror, float).reshape(-1, 1) if np.ndim(mirror) else mirror, shape).copy(),
                np.full(shape, rho))
    return pn.PairNoise(arrays(white_port, white_mirror, offsets),
                        arrays(flicker_port, 0.0, offsets),
                        arrays(white_port, white_mirror, harmonics))


def test_white_noise_on_a_sine_isf_gives_leeson():
    resistance, temperature, amplitude = 300.0, 300.0, 0.8
    psd = 4 * pn.BOLTZMANN * temperature / resistance
    isf = pn.Isf((0.0, 1 / (C_TANK * amplitude), 0.0))
    baseband, harmonic = pn.pair_rates(THETA, isf, source(np.sqrt(psd)))
    assert baseband == pytest.approx(np.zeros(5), abs=1e-12 * harmonic)
    offsets = np.array([1e5, 1e6, 1e7])
    expected = pn.leeson_dbc(offsets, F0, temperature, resistance, C_TANK, amplitude)
    assert pn.density_dbc(harmonic, offsets) == pytest.approx(expected, abs=0.01)


def test_flicker_folds_through_the_isf_dc():
    amplitude, dc, k = 1.0, 0.15, 1e-14
    offsets = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    isf = pn.Isf((dc / (C_TANK * amplitude), 1 / (C_TANK * amplitude), 0.0))
    noise = pn.PairNoise(
        (np.zeros((12, 5)), np.zeros((12, 5)), np.ones((12, 5))),
        (np.tile(np.sqrt(k / offsets), (12, 1)), np.zeros((12, 5)), np.ones((12, 5))),
        (np.zeros((12, 3)), np.zeros((12, 3)), np.ones((12, 3))))
    baseband, harmonic = pn.pair_rates(THETA, isf, noise)
    assert harmonic == 0
    expected = (dc / (C_TANK * amplitude)) ** 2 * k / offsets
    assert baseband == pytest.approx(expected, rel=1e-9)
    # Replacing the slow response's dc moves the baseband only
    baseband_low, harmonic_low = pn.pair_rates(THETA, isf, noise, isf.with_dc(2 * isf.dc))
    assert baseband_low == pytest.approx(4 * expected, rel=1e-9)


def test_cyclostationary_noise_weights_the_isf():
    isf = pn.Isf((0.0, 1.0, 0.0))
    modulation = 1 + np.cos(2 * np.pi * THETA)
    baseband, harmonic = pn.pair_rates(THETA, isf, source(modulation))
    # x = cos + cos^2: mean 1/2, then harmonics 1/2 and 1/4
    assert baseband == pytest.approx(np.full(5, 0.25))
    assert harmonic == pytest.approx(2 * 0.5 ** 2 + 2 * 0.25 ** 2)


@pytest.mark.parametrize("rho, factor", [(-1.0, 4.0), (0.0, 2.0), (1.0, 0.0)])
def test_two_port_source_adds_by_its_correlation(rho, factor):
    # An odd ISF: the mirror node sees -cos, so a differential source doubles up
    isf = pn.Isf((0.0, 1.0, 0.0))
    _, single = pn.pair_rates(THETA, isf, source(1.0))
    _, both = pn.pair_rates(THETA, isf, source(1.0, 1.0, rho))
    assert both == pytest.approx(factor * single, abs=1e-12)


def test_pair_rates_refuse_garbled_noise():
    isf = pn.Isf((0.0, 1.0, 0.0))
    with pytest.raises(PhaseNoiseError):
        pn.pair_rates(np.array([0.0, 0.1, 0.5, 0.6]), isf, source(1.0))
    with pytest.raises(PhaseNoiseError):
        pn.pair_rates(THETA[:6], isf, source(1.0))
    with pytest.raises(PhaseNoiseError):
        source(-1.0)
    with pytest.raises(PhaseNoiseError):
        source(1.0, 1.0, rho=1.5)
    with pytest.raises(PhaseNoiseError):
        pn.PairNoise((np.ones((12, 5)), np.ones((12, 4)), np.ones((12, 5))),
                     (np.ones((12, 5)),) * 3, (np.ones((12, 3)),) * 3)
    with pytest.raises(PhaseNoiseError):
        pn.PairNoise((np.full((12, 5), np.nan),) * 3, (np.ones((12, 5)),) * 3, (np.ones((12, 3)),) * 3)


# Results by source

def result():
    offsets = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    return pn.PhaseNoise(offsets,
                         baseband={"a": 1e6 / offsets, "b": np.zeros(5), "c": np.full(5, 3e-3)},
                         harmonic={"a": 0.0, "b": 1e-3, "c": 0.0},
                         groups={"a": "tail", "b": "coil", "c": "tail"})


def test_density_interpolates_between_and_beyond_the_offsets():
    r = result()
    flicker = r.density([1e5, 3e5, 1e6], "tail")
    # 1/f rate falls 30 dB a decade while it dominates
    assert flicker[2] - flicker[0] == pytest.approx(-30, abs=0.05)
    assert flicker[1] == pytest.approx(flicker[0] - 30 * np.log10(3), abs=0.05)
    coil = r.density([1e8, 1e9], "coil")
    assert coil[1] - coil[0] == pytest.approx(-20, abs=1e-6)
    below = r.density([1e3, 1e4], "tail")
    assert below[1] - below[0] == pytest.approx(-30, abs=0.1)


def test_harmonic_density_keeps_the_folded_noise_only():
    r = result()
    assert r.harmonic_density([1e6])[0] == pytest.approx(pn.density_dbc(1e-3, 1e6), abs=1e-9)
    assert r.harmonic_density([1e6])[0] < r.density([1e6])[0]


def test_shares_add_up_and_name_the_groups():
    shares = result().shares(1e6)
    assert set(shares) == {"tail", "coil"}
    assert sum(shares.values()) == pytest.approx(100)
    assert shares["tail"] == pytest.approx(100 * (1 + 3e-3) / (1 + 3e-3 + 1e-3))


def test_result_refuses_unknown_groups_and_bad_offsets():
    r = result()
    with pytest.raises(PhaseNoiseError):
        r.density(1e6, "banks")
    with pytest.raises(PhaseNoiseError):
        r.density(0.0)
    with pytest.raises(PhaseNoiseError):
        pn.PhaseNoise(np.array([1e5, 1e4]), {"a": np.ones(2)}, {"a": 0.0}, {"a": "x"})
    with pytest.raises(PhaseNoiseError):
        pn.PhaseNoise(np.array([1e4, 1e5]), {"a": np.ones(2)}, {}, {"a": "x"})


# Tuning and netlist reading

@pytest.mark.parametrize("codes, frequencies", [((32, 96), (4.10e9, 3.90e9)), ((96, 32), (3.90e9, 4.10e9))])
def test_lock_code_in_both_orders(codes, frequencies):
    code, estimate = pn.lock_code(codes, frequencies, 4.0e9, 127)
    u = [f ** -2 for f in frequencies]
    exact = codes[0] + (4.0e9 ** -2 - u[0]) * (codes[1] - codes[0]) / (u[1] - u[0])
    assert code == round(exact)
    assert estimate == pytest.approx(4.0e9, rel=2e-3)


def test_lock_code_clips_and_refuses_flat_tuning():
    assert pn.lock_code((32, 96), (3.80e9, 3.70e9), 4.0e9, 127)[0] == 0
    assert pn.lock_code((32, 96), (4.30e9, 4.20e9), 4.0e9, 127)[0] == 127
    with pytest.raises(PhaseNoiseError):
        pn.lock_code((32, 96), (4.0e9, 4.0e9), 4.0e9, 127)


DCO = """* DCO
.subckt dco VDD VSS GP GN SP SN IBIAS B0 B1 CLK C0 C1 C2
+ F0 F1 F2 F3
XL GP GN VDD coil_pi
XCORE VDD VSS GP GN SP SN IBIAS B0 B1 colpitts_core
XBANK VDD VSS GP GN CLK C0 C1 C2 coarse_bank w=2
.ends dco
"""


def test_dco_pins_set_the_codes():
    dco = pn.Dco.from_text(DCO)
    assert (dco.coarse_top, dco.fine_units, dco.bias_top, dco.clocked) == (7, 4, 3, True)
    assert dco.instance(5, 3, 2) == "XDUT vdd 0 gp gn sp sn i_dco 0 vdd clk vdd 0 vdd vdd vdd vdd 0 dco"
    with pytest.raises(PhaseNoiseError):
        dco.instance(8, 0, 0)
    assert pn.dut_cells(DCO) == {"xl": "coil_pi", "xcore": "colpitts_core", "xbank": "coarse_bank"}


def test_dco_pins_refuse_unknown_roles_and_missing_subcircuit():
    with pytest.raises(PhaseNoiseError):
        pn.Dco.from_text(DCO.replace("IBIAS", "IREF"))
    with pytest.raises(PhaseNoiseError):
        pn.Dco.from_text(DCO.replace(".subckt dco", ".subckt oscillator"))
    with pytest.raises(PhaseNoiseError):
        pn.Dco.from_text(DCO.replace("C0 C1 C2", "C1 C2"))._bits("C")


def test_grouping_splits_core_from_tail():
    elements = {
        "n.xdut.xcore.xm1.nsg13_lv_nmos": ["vdd", "gp", "sp", "0"],
        "n.xdut.xcore.xt0.nsg13_lv_nmos": ["sp", "xdut.xcore.g0", "0", "0"],
        "l.xdut.xl.l1": ["gp", "xdut.xl.m1"],
        "r.xdut.xl.r1": ["xdut.xl.m1", "vdd"],
        "n.xdut.xbank.xsw.nsg13_lv_nmos": ["a", "d", "b", "0"],
        "n.xstages.xbias.xm1.nsg13_lv_nmos": ["nb", "nb", "0", "0"],
        "n.xdiv2.xm4.nsg13_lv_nmos": ["x", "y", "z", "0"],
        "r.rnin": ["nin", "0"],
    }
    groups = pn.grouping(elements, elements, pn.dut_cells(DCO))
    assert groups == {
        "n.xdut.xcore.xm1.nsg13_lv_nmos": "core",
        "n.xdut.xcore.xt0.nsg13_lv_nmos": "tail",
        "l.xdut.xl.l1": "coil",
        "r.xdut.xl.r1": "coil",
        "n.xdut.xbank.xsw.nsg13_lv_nmos": "banks",
        "n.xstages.xbias.xm1.nsg13_lv_nmos": "bias",
        "n.xdiv2.xm4.nsg13_lv_nmos": "loads",
    }


def test_inductor_groups_join_coil_nodes():
    elements = {"l.xdut.xl.l1": ["gp", "m1"], "l.xdut.xl.l2": ["m2", "gn"], "r.x": ["m1", "vdd"]}
    groups = pn._inductor_groups(elements)
    assert sorted(map(sorted, groups)) == [["gn", "m2"], ["gp", "m1"]]


# Noise summaries and rawfiles

def test_device_noise_tells_devices_from_their_parts():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xm1.nsg13_lv_nmos", "onoise_n.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xm1.nsg13_lv_nmos_flicker", "onoise_n.xm1.nsg13_lv_nmos_idid",
             "onoise_n.xr.nr1", "onoise_n.xr.nr1_body 1/f noise", "onoise_r.xl.r1"]
    data = np.array([[1e6, 0, 5, 3.0, 1.0, 2.0, 2.0, 4.0, 1.0, 0.5]])
    noise = pn.device_noise(names, data)
    assert set(noise) == {"n.xm1.nsg13_lv_nmos", "n.xr.nr1", "r.xl.r1"}
    assert noise["n.xm1.nsg13_lv_nmos"][0] == pytest.approx([9.0])
    assert noise["n.xm1.nsg13_lv_nmos"][1] == pytest.approx([5.0])
    assert noise["n.xr.nr1"][1] == pytest.approx([1.0])
    assert noise["r.xl.r1"] == (pytest.approx([0.25]), pytest.approx([0.0]))


def test_device_noise_needs_devices():
    with pytest.raises(Exception):
        pn.device_noise(["frequency", "onoise_spectrum"], np.zeros((1, 2)))


def write_raw(path, names, data, flags="real"):
    head = ["Title: test", "Date: now", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def test_read_raw_round_trip(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xr.nr1_body 1/f noise"]
    data = np.array([[1e4, 1e-9, 2e-9], [1e5, 3e-9, 4e-9]])
    write_raw(tmp_path / "a.raw", names, data)
    got_names, got = pn.read_raw(tmp_path / "a.raw")
    assert got_names == names
    assert got == pytest.approx(data)


def test_read_raw_refuses_truncated_and_missing_files(tmp_path):
    names = ["frequency", "onoise_spectrum"]
    write_raw(tmp_path / "a.raw", names, np.ones((3, 2)))
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(blob[:-8])
    with pytest.raises(Exception):
        pn.read_raw(tmp_path / "b.raw")
    with pytest.raises(Exception):
        pn.read_raw(tmp_path / "none.raw")
    write_raw(tmp_path / "c.raw", names, np.ones((3, 2)), flags="complex")
    with pytest.raises(Exception):
        pn.read_raw(tmp_path / "c.raw")


def test_mirror_mismatch_of_balanced_and_lopsided_halves():
    t = grid(3)
    x = 2 * np.pi * F0 * t
    waves = {"gp": 1.2 + 0.6 * np.sin(x), "gn": 1.2 - 0.6 * np.sin(x),
             "sp": 0.6 + 0.3 * np.sin(x), "sn": 0.6 - 0.3 * np.sin(x) + 0.03 * np.cos(2 * x)}
    mismatch = pn.mirror_mismatch(t, waves, 0.5 * PERIOD, PERIOD)
    assert mismatch[("gp", "gn")] == pytest.approx(0.0, abs=0.01)
    assert mismatch[("sp", "sn")] == pytest.approx(5.0, rel=0.02)
    with pytest.raises(PhaseNoiseError):
        pn.mirror_mismatch(t, waves, 2 * PERIOD, PERIOD)


# Inventory of nodes and elements

LISTING = """    gp                                : voltage, real, 1 long
    xdut.xl.m2                        : voltage, real, 1 long
    l.xdut.xl.l1#branch               : current, real, 1 long
  1898 : l.xdut.xl.l1 gp xdut.xl.m1   1.333300000000000e-09
  1899 : r.xdut.xl.r1 xdut.xl.m1 vdd   5.027000000000000e+00     tc1=3.9e-3
  1900 : Warning: output of command 'listing' will be truncated
l.xdut.xl.l2 xdut.xl.m2 gn   1.333300000000000e-09
  1901 : n.xdut.xcore.xm1.nsg13_lv_nmos xdut.vd gp sp 0 xdut.xcore.xm1:model w= 3e-06
"""


def test_inventory_reads_nodes_and_terminals_across_a_warning():
    nodes, elements = pn.inventory(LISTING)
    assert nodes == ["gp", "xdut.xl.m2"]
    assert elements["l.xdut.xl.l2"] == ["xdut.xl.m2", "gn"]
    assert elements["l.xdut.xl.l1"] == ["gp", "xdut.xl.m1"]
    assert elements["r.xdut.xl.r1"] == ["xdut.xl.m1", "vdd"]
    assert elements["n.xdut.xcore.xm1.nsg13_lv_nmos"] == ["xdut.vd", "gp", "sp", "0"]
    groups = pn._inductor_groups(elements)
    assert sorted(map(sorted, groups)) == [["gn", "xdut.xl.m2"], ["gp", "xdut.xl.m1"]]


def test_inventory_of_an_empty_or_garbled_log_fails():
    with pytest.raises(spice.SimulationError):
        pn.inventory("")
    with pytest.raises(spice.SimulationError):
        pn.inventory("    gp : voltage, real, 1 long\nno listing here\n")


def test_source_nodes_are_those_of_voltage_sources_only():
    deck = "* title\nVDD vdd 0 1.2\nVCKIN ckin 0 PULSE(1.2 0 0.3n)\nXCKBUF clk ckin vdd 0 sg13g2_inv_1\nIKICK gn gp 1m\n"
    assert pn.source_nodes(deck) == {"vdd", "0", "ckin"}
    assert pn.source_nodes("") == set()


def test_kicked_run_on_its_own_grid_gives_the_same_shifts():
    count, amplitude, charge = 20, 1.2, 3e-15
    times = kick_times(count)
    t = grid(times[-1] / PERIOD + 8)
    # The kicked run's grid is shifted by a third of a step and has a point added near each kick
    t_kicked = np.sort(np.concatenate([t[1:] - PERIOD / STEPS / 3, times + PERIOD / STEPS / 7]))
    reference, _ = ideal_tank(t, amplitude, [])
    kicked, truth = ideal_tank(t_kicked, amplitude, [(time, charge / C_TANK) for time in times])
    shifts, _ = pn.kick_phase_shifts(t, reference, kicked, times, PERIOD, 2 * PERIOD, t[-1] - PERIOD,
                                     t_kicked=t_kicked)
    assert shifts == pytest.approx([s for _, s, _ in truth], abs=2e-3 * charge / (C_TANK * amplitude))
    with pytest.raises(PhaseNoiseError):
        pn.kick_phase_shifts(t, reference, kicked, times, PERIOD, 2 * PERIOD, t[-1] - PERIOD)


# Common-mode step

def stepped_sine(t, rate, start=pn.CM_START, swing=0.0, tau=10e-9):
    """Sine whose phase ramps at rate after the start, plus a settling part of size swing."""
    after = np.clip(t - start, 0, None)
    phase = rate * after + swing * (1 - np.exp(-after / tau))
    return np.sin(2 * np.pi * F0 * t + phase)


def step_run():
    return grid((pn.CM_START + pn.CM_WINDOW[1] + pn.RUN_MARGIN) / PERIOD)


@pytest.mark.parametrize("rate", [2e6, 4e6, -2e6])
def test_step_sensitivity_reads_the_drift_rate(rate):
    t = step_run()
    value, settle = pn.step_sensitivity(t, np.sin(2 * np.pi * F0 * t), stepped_sine(t, rate), pn.CM_START, PERIOD)
    assert value == pytest.approx(rate / pn.CM_CURRENT, rel=1e-3)
    assert settle < 0.5


def test_step_sensitivity_waits_out_a_fast_settling_part():
    t = step_run()
    value, _ = pn.step_sensitivity(t, np.sin(2 * np.pi * F0 * t), stepped_sine(t, 2e6, swing=0.05, tau=5e-9),
                                   pn.CM_START, PERIOD)
    assert value == pytest.approx(2e6 / pn.CM_CURRENT, rel=1e-3)


def test_step_sensitivity_reads_a_settled_rate_near_zero():
    # The early drift is large and falls to almost nothing, as at the slow corner
    t = step_run()
    value, settle = pn.step_sensitivity(t, np.sin(2 * np.pi * F0 * t),
                                        stepped_sine(t, 1e5, swing=0.04, tau=8e-9), pn.CM_START, PERIOD)
    assert value == pytest.approx(1e5 / pn.CM_CURRENT, rel=0.02)
    assert settle < pn.CM_SETTLE_PCT


def test_step_sensitivity_refuses_an_unsettled_drift():
    t = step_run()
    with pytest.raises(PhaseNoiseError, match="settled"):
        pn.step_sensitivity(t, np.sin(2 * np.pi * F0 * t), stepped_sine(t, 2e6, swing=0.5, tau=40e-9),
                            pn.CM_START, PERIOD)


def test_step_sensitivity_matches_a_crossing_at_the_end_of_the_window():
    # The last crossing in the window lies a sample before its end, and the runs stop a period later
    t = grid((pn.CM_START + pn.CM_WINDOW[1]) / PERIOD + 1.05)
    lagging = stepped_sine(t, -2e6)
    value, _ = pn.step_sensitivity(t, np.sin(2 * np.pi * F0 * t), lagging, pn.CM_START, PERIOD)
    assert value == pytest.approx(-2e6 / pn.CM_CURRENT, rel=1e-3)


def test_step_sensitivity_refuses_garbled_runs():
    t = step_run()
    reference = np.sin(2 * np.pi * F0 * t)
    stepped = stepped_sine(t, 2e6)
    with pytest.raises(PhaseNoiseError, match="end before"):
        short = t < t[-1] - 2 * pn.RUN_MARGIN
        pn.step_sensitivity(t[short], reference[short], stepped[short], pn.CM_START, PERIOD)
    with pytest.raises(PhaseNoiseError, match="eighth"):
        pn.step_sensitivity(t, reference, -stepped, pn.CM_START, PERIOD)
    with pytest.raises(PhaseNoiseError, match="did not move"):
        pn.step_sensitivity(t, reference, reference, pn.CM_START, PERIOD)
    with pytest.raises(PhaseNoiseError):
        garbled = stepped.copy()
        garbled[100] = np.nan
        pn.step_sensitivity(t, reference, garbled, pn.CM_START, PERIOD)


def test_the_three_runs_share_their_breakpoints():
    kicks, _, _ = pn.schedule(PERIOD)
    decks = [pn.kick_sources(kicks, k, s) for k, s in ((0, 0), (1, 0), (0, 1))]
    times = [[line.split("(")[1].split()[::2] for line in deck.splitlines()] for deck in decks]
    assert times[0] == times[1] == times[2]
    assert "5.000000e-05" in decks[2] and "5.000000e-05" not in decks[1]


def test_nearest_crossings_pick_the_closer_edge_either_side():
    edges = np.array([1.0, 2.0, 4.0, 8.0])
    assert pn.nearest_crossings(edges, np.array([0.2, 1.4, 1.6, 3.1, 2.9, 9.5])).tolist() == [0, 0, 1, 2, 1, 3]
