"""Block fit tests"""

import math

import numpy as np
import pytest

from pll import fit

PS = 1e-12


# Netlist ports

NETLIST = """* levels
.subckt dco VDD VSS GP GN B0 B1 C0 C1 C2
+ F0 F1 F2 F3
+ F4 F5
.ends dco
.subckt gappy VDD C0 C2 F0
.ends gappy
"""


def test_ports_and_widths():
    ports = fit.subckt_ports(NETLIST, "dco")
    assert ports[:4] == ["VDD", "VSS", "GP", "GN"]
    assert fit.bus_width(ports, "C") == 3
    assert fit.bus_width(ports, "F") == 6
    assert fit.bus_width(ports, "B") == 2


def test_ports_reject_missing_and_gappy_buses():
    with pytest.raises(fit.FitError):
        fit.subckt_ports(NETLIST, "absent")
    with pytest.raises(fit.FitError):
        fit.bus_width(fit.subckt_ports(NETLIST, "gappy"), "C")
    with pytest.raises(fit.FitError):
        fit.bus_width(fit.subckt_ports(NETLIST, "dco"), "Q")


# DCO frequency

def ringing(frequency, stop, amplitude=0.8, growth=0.0):
    t = np.arange(0, stop, 5e-12)
    return t, amplitude * np.exp(growth * t) * np.sin(2 * np.pi * frequency * t + 0.3)


def test_oscillation_known_frequency():
    t, v = ringing(3.9e9, 11e-9)
    frequency, amplitude = fit.oscillation(t, v, 4.5e-9, 11e-9)
    assert frequency == pytest.approx(3.9e9, rel=1e-4, abs=0)
    assert amplitude == pytest.approx(0.8, rel=0.01, abs=0)


@pytest.mark.parametrize("growth", [1e8, -1e8])
def test_oscillation_rejects_a_moving_envelope(growth):
    t, v = ringing(4e9, 11e-9, growth=growth)
    with pytest.raises(fit.FitError):
        fit.oscillation(t, v, 4.5e-9, 11e-9)


def test_oscillation_rejects_a_dead_tank():
    t, v = ringing(4e9, 11e-9, amplitude=0.01)
    with pytest.raises(fit.FitError):
        fit.oscillation(t, v, 4.5e-9, 11e-9)


# Tuning law

def law_frequency(coarse, fine, a=5.9e-20, b=7e-23, d=1.7e-24):
    return (a + b * coarse + d * fine) ** -0.5


def test_secant_lands_on_the_lock_code():
    target = law_frequency(93, 32)
    points = [(0, law_frequency(0, 32)), (255, law_frequency(255, 32))]
    code, slope = fit.secant_code(points, target, 255)
    assert code == 93
    assert slope == pytest.approx(7e-23, rel=1e-9, abs=0)
    # Swapped order gives the same answer
    assert fit.secant_code(points[::-1], target, 255)[0] == 93


def test_secant_rejects_a_rising_bank():
    points = [(0, law_frequency(255, 32)), (255, law_frequency(0, 32))]
    with pytest.raises(fit.FitError):
        fit.secant_code(points, 4e9, 255)
    with pytest.raises(fit.FitError):
        fit.secant_code(points[:1], 4e9, 255)


def test_tuning_law_recovers_its_coefficients():
    law = fit.tuning_law(100, law_frequency(100, 0), law_frequency(100, 64), 64, 7e-23)
    assert law["a"] == pytest.approx(5.9e-20, rel=1e-9, abs=0)
    assert law["d"] == pytest.approx(1.7e-24, rel=1e-6, abs=0)
    level = fit.lock_level(law, 100, law_frequency(100, 20))
    assert level == pytest.approx(20, abs=1e-6)


def test_tuning_law_rejects_a_reversed_fine_bank():
    with pytest.raises(fit.FitError):
        fit.tuning_law(100, law_frequency(100, 64), law_frequency(100, 0), 64, 7e-23)
    with pytest.raises(fit.FitError):
        fit.tuning_law(100, law_frequency(100, 0), law_frequency(100, 64), 64, -7e-23)


def test_drift_offsets_in_both_orders():
    temperatures, offsets = fit.drift_offsets((27.0, 4.0e9), {125.0: 3.96e9, -40.0: 4.02e9})
    assert temperatures == [-40.0, 27.0, 125.0]
    assert offsets == pytest.approx([20e6, 0.0, -40e6], abs=1e-3)
    temperatures, offsets = fit.drift_offsets((125.0, 3.96e9), {-40.0: 4.02e9})
    assert temperatures == [-40.0, 125.0]
    assert offsets == pytest.approx([60e6, 0.0], abs=1e-3)
    with pytest.raises(fit.FitError):
        fit.drift_offsets((27.0, 4.0e9), {})
    with pytest.raises(fit.FitError):
        fit.drift_offsets((27.0, 4.0e9), {27.0: 4.1e9})


# Detector

def test_flip_point_between_the_last_decisions():
    skews = np.arange(-5, 6) * PS
    early = skews < 1.5 * PS
    flip, width = fit.flip_point(skews, early)
    assert flip == pytest.approx(1.5 * PS, abs=1e-18)
    assert width == pytest.approx(1 * PS, abs=1e-18)
    # Shuffled order, and a negative flip
    order = np.random.default_rng(3).permutation(skews.size)
    assert fit.flip_point(skews[order], (skews < -2.5 * PS)[order])[0] == pytest.approx(-2.5 * PS, abs=1e-18)


def test_flip_point_takes_a_neighbour_turn_and_rejects_others():
    skews = np.arange(-5, 6) * PS
    early = skews < 1.5 * PS
    early[5] = False
    flip, width = fit.flip_point(skews, early)
    assert flip == pytest.approx(0.5 * PS, abs=1e-18) and width == pytest.approx(3 * PS, abs=1e-18)
    with pytest.raises(fit.FitError):
        fit.flip_point(skews, np.ones(11, bool))
    with pytest.raises(fit.FitError):
        fit.flip_point(skews, skews > 0)
    scattered = skews < 0
    scattered[9] = True
    with pytest.raises(fit.FitError):
        fit.flip_point(skews, scattered)
    with pytest.raises(fit.FitError):
        fit.flip_point(skews[:3], early)


def test_edge_slew_of_a_ramp():
    t = np.linspace(0, 100e-12, 101)
    v = np.clip((t - 20e-12) / 40e-12, 0, 1) * 1.2
    assert fit.edge_slew(t, v, 0.6) == pytest.approx(1.2 / 40e-12, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.edge_slew(t, v, 0.6, "fall")


def test_detector_noise_known_answer():
    # 1e-16 V^2/Hz over a 50 ps boxcar is 1e-6 V^2, 1 mV over 30 mV/ps is 33.3 fs
    sigma = fit.detector_noise([1e-16], [30e9], 50e-12)
    assert sigma == pytest.approx(1e-3 / 30e9, rel=1e-9, abs=0)
    both = fit.detector_noise([1e-16, 4e-16], [30e9, 30e9], 50e-12)
    assert both == pytest.approx(math.sqrt(5) * sigma, rel=1e-9, abs=0)
    with pytest.raises(fit.FitError):
        fit.detector_noise([1e-16], [0.0], 50e-12)
    with pytest.raises(fit.FitError):
        fit.detector_noise([1e-16], [30e9], 0.0)
    with pytest.raises(fit.FitError):
        fit.detector_noise([1e-16, 1e-16], [30e9], 50e-12)


def test_plateau_is_the_lowest_point_squared():
    frequency = np.geomspace(1e8, 1e10, 21)
    density = 7e-9 * (1 + (frequency / 3e9) ** 2)
    assert fit.plateau(frequency, density, 1e8, 1e9) == pytest.approx((7e-9 * (1 + (1e8 / 3e9) ** 2)) ** 2)
    with pytest.raises(fit.FitError):
        fit.plateau(frequency, density, 2e10, 3e10)


# Latency

def codes_with_latency(latency, reversals, cycles=24, start=32.0, kp=14.0):
    sign, codes = 1, []
    for k in range(cycles):
        if k - latency in reversals:
            sign = reversals[k - latency]
        codes.append(start + sign * kp)
    return np.array(codes)


@pytest.mark.parametrize("latency", [1, 2, 3])
def test_latency_known_answer(latency):
    reversals = {8: -1, 16: 1}
    assert fit.latency_cycles(codes_with_latency(latency, reversals), reversals, 10) == latency


def test_latency_catches_a_reversed_correction():
    reversals = {8: -1, 16: 1}
    flipped = 64 - codes_with_latency(1, reversals)
    with pytest.raises(fit.FitError, match="reversed"):
        fit.latency_cycles(flipped, reversals, 10)


def test_latency_rejects_missing_or_disagreeing_jumps():
    with pytest.raises(fit.FitError):
        fit.latency_cycles(np.full(24, 32.0), {8: -1}, 10)
    codes = codes_with_latency(1, {8: -1})
    codes[18:] = codes[0]
    with pytest.raises(fit.FitError):
        fit.latency_cycles(codes, {8: -1, 16: 1}, 10)
    with pytest.raises(fit.FitError):
        fit.latency_cycles(codes, {}, 10)
    with pytest.raises(fit.FitError):
        fit.latency_cycles([1.0, np.nan], {0: 1}, 10)


# Waveforms

def test_distinct_times_keeps_the_last_of_repeats():
    t = np.array([0.0, 1.0, 1.0, 1.0, 2.0])
    v = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    times, (values,) = fit.distinct_times(t, [v])
    assert times.tolist() == [0.0, 1.0, 2.0]
    assert values.tolist() == [0.0, 0.3, 0.4]


def test_distinct_times_rejects_garbled_input():
    with pytest.raises(fit.FitError):
        fit.distinct_times([0.0, 2.0, 1.0], [[0.0, 0.0, 0.0]])
    with pytest.raises(fit.FitError):
        fit.distinct_times([0.0, 1.0], [[0.0]])
