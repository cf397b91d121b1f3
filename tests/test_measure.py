"""Measurement library tests"""

import numpy as np
import pytest

from pll import measure

PS = 1e-12


def uneven_sine(frequency, cycles, points_per_cycle, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, cycles * points_per_cycle) / (frequency * points_per_cycle)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t, 0.6 + 0.4 * np.sin(2 * np.pi * frequency * t + 0.3)


def triangle():
    # Rises 0 to 1 V over 0..1 ns, falls back over 1..2 ns, rises again over 2..3 ns
    t = np.linspace(0, 3e-9, 7)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0, 0.5, 1.0])
    return t, v


# Crossings

def test_crossings_of_ramp_at_known_times():
    t, v = triangle()
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25e-9, 2.25e-9], abs=1e-18)
    assert measure.crossings(t, v, 0.75, "fall") == pytest.approx([1.25e-9], abs=1e-18)
    assert measure.crossings(t, v, 0.75, "both") == pytest.approx([0.75e-9, 1.25e-9, 2.75e-9], abs=1e-18)


def test_falling_request_returns_no_rising_edge():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 1.2, 11)
    assert measure.crossings(t, v, 0.6, "fall").size == 0
    assert measure.crossings(t, v[::-1], 0.6, "rise").size == 0
    assert measure.crossings(t, v[::-1], 0.6, "fall") == pytest.approx([0.5e-9], abs=1e-18)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, np.nan], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_crossings_rejects_bad_waveform(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def test_crossings_rejects_bad_request():
    t, v = triangle()
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "rising")
    with pytest.raises(ValueError):
        measure.crossings(t, v, np.nan)


# Frequency and periods

def test_frequency_of_uneven_sine():
    t, v = uneven_sine(4e9, 200, 50)
    assert measure.frequency(t, v, 0.6) / 1e9 == pytest.approx(4.000, abs=1e-4)
    assert measure.frequency(t, v, 0.6, skip=20) / 1e9 == pytest.approx(4.000, abs=1e-4)


def test_frequency_needs_three_crossings():
    t, v = uneven_sine(4e9, 2, 50)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.6)
    t, v = uneven_sine(4e9, 10, 50)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.6, skip=8)


def test_periods_of_uneven_sine():
    t, v = uneven_sine(4e9, 20, 50)
    result = measure.periods(t, v, 0.6)
    assert result.size == 19
    assert result == pytest.approx(np.full(19, 250 * PS), abs=0.05 * PS)


# Time error

def test_late_divider_gives_positive_error():
    ref = np.arange(10) * 8e-9
    assert measure.time_error(ref, ref + 3 * PS) == pytest.approx(np.full(10, 3 * PS), abs=1e-16)
    assert measure.time_error(ref, ref - 3 * PS) == pytest.approx(np.full(10, -3 * PS), abs=1e-16)


def test_time_error_pairs_nearest_edge_only():
    ref = np.arange(4) * 8e-9
    div = np.array([-5e-9, 2 * PS, 8e-9 - 7 * PS, 12e-9, 16e-9 + 1 * PS])
    assert measure.time_error(ref, div) == pytest.approx([2 * PS, -7 * PS, 1 * PS], abs=1e-16)


def test_time_error_without_pair_fails():
    ref = np.arange(4) * 8e-9
    with pytest.raises(ValueError):
        measure.time_error(ref, [100e-9])
    with pytest.raises(ValueError):
        measure.time_error(ref, [])
    with pytest.raises(ValueError):
        measure.time_error(ref, [0.0, np.nan])


# Band overlap

def test_band_overlap_known_value():
    f_empty = np.array([4.100, 4.090])
    f_full = np.array([4.080, 4.070])
    assert measure.band_overlap_pct(f_empty, f_full) == pytest.approx((50.0, 0))


def test_band_overlap_narrow_band_first_and_last():
    # Expect 50 % where a 10 MHz band has its neighbour start 5 MHz inside it
    narrow_first = measure.band_overlap_pct([4.100, 4.095, 4.088], [4.090, 4.075, 4.068])
    narrow_last = measure.band_overlap_pct([4.110, 4.103, 4.093], [4.090, 4.083, 4.083])
    assert narrow_first == pytest.approx((50.0, 0))
    assert narrow_last == pytest.approx((50.0, 1))


def test_band_gap_is_negative():
    value, k = measure.band_overlap_pct([4.100, 4.090, 4.070], [4.080, 4.075, 4.060])
    assert k == 1
    assert value == pytest.approx((4.070 - 4.075) / (4.090 - 4.075) * 100)
    assert value < 0


@pytest.mark.parametrize("f_empty, f_full", [
    ([4.1, 4.0], [4.0]),
    ([4.1], [4.0]),
    ([4.1, 4.0], [4.05, 4.0]),
    ([4.1, 4.0], [4.05, np.nan]),
])
def test_band_overlap_rejects_bad_bands(f_empty, f_full):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(f_empty, f_full)


# Supply power

def test_average_power_of_constant_supply():
    t = np.linspace(0, 10e-9, 101)
    current = np.full(t.size, -10e-3)
    assert measure.average_power(t, current, 1.2, 2e-9, 8e-9) == pytest.approx(12e-3, rel=1e-12)


def test_average_power_interpolates_window_ends():
    # 10 mA until 5 ns, 30 mA after, sampled unevenly and windowed off-sample
    t = np.array([0.0, 1e-9, 4.999e-9, 5.001e-9, 7e-9, 10e-9])
    current = np.array([-10e-3, -10e-3, -10e-3, -30e-3, -30e-3, -30e-3])
    expected = 1.2 * (10e-3 * 3.999e-9 + 20e-3 * 0.002e-9 + 30e-3 * 2.999e-9) / 7e-9
    result = measure.average_power(t, current, 1.2, 1e-9, 8e-9)
    assert result == pytest.approx(expected, rel=1e-9)
    assert 1.2 * 10e-3 < result < 1.2 * 30e-3


@pytest.mark.parametrize("t_start, t_stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_average_power_rejects_bad_window(t_start, t_stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(t.size, -1e-3), 1.2, t_start, t_stop)


def test_average_power_rejects_bad_current():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(10, -1e-3), 1.2, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, np.where(t > 3e-9, np.nan, -1e-3), 1.2, 1e-9, 5e-9)


# Worst value

def test_worst_in_both_orders():
    assert measure.worst([1, 5]) == (5.0, 1)
    assert measure.worst([5, 1]) == (5.0, 0)
    assert measure.worst([1, 5], "min") == (1.0, 0)
    assert measure.worst([5, 1], "min") == (1.0, 1)


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_rejects_bad_values(values):
    with pytest.raises(ValueError):
        measure.worst(values)


def test_worst_rejects_unknown_sense():
    with pytest.raises(ValueError):
        measure.worst([1, 2], "largest")


# Lock

def test_locked_with_quiet_errors():
    rng = np.random.default_rng(2)
    errors = 30 * PS + rng.uniform(-8, 8, 40) * PS
    errors[:8] = 500 * PS
    assert measure.locked(errors, np.ones(40)) == 1


def test_unlocked_when_lock_bit_drops():
    bits = np.ones(40)
    bits[-5] = 0
    assert measure.locked(np.zeros(40), bits) == 0


def test_unlocked_when_error_leaves_bound():
    errors = np.zeros(40)
    errors[-3] = 12 * PS
    assert measure.locked(errors, np.ones(40)) == 0
    errors[-3] = 9 * PS
    assert measure.locked(errors, np.ones(40)) == 1


def test_locked_needs_a_full_window():
    with pytest.raises(ValueError):
        measure.locked(np.zeros(31), np.ones(31))
    with pytest.raises(ValueError):
        measure.locked(np.zeros(40), np.ones(40) * np.nan)


# Cycle counts and correction sign

def test_counts_between_known_answer():
    dco = np.arange(0, 100) * 0.25e-9
    marks = np.array([0.0, 8e-9, 16e-9, 23.9e-9])
    assert measure.counts_between(marks, dco).tolist() == [32, 32, 32]


def test_counts_between_catches_a_missing_edge():
    dco = np.delete(np.arange(0, 100) * 0.25e-9, 40)
    marks = np.array([0.0, 8e-9, 16e-9])
    assert measure.counts_between(marks, dco).tolist() == [32, 31]


def test_counts_between_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.counts_between([1.0], [0.5, 1.5])
    with pytest.raises(ValueError):
        measure.counts_between([0.0, 1.0], [])


def test_corrects_late_divider_needs_falling_code():
    late = np.full(8, 1.7e-9)
    assert measure.corrects(late, [28, 28, 27, 27]) == 1
    assert measure.corrects(late, [27, 27, 28, 28]) == 0


def test_corrects_early_divider_needs_rising_code():
    early = np.full(8, -3e-12)
    assert measure.corrects(early, [30, 31, 33]) == 1
    assert measure.corrects(early, [33, 31, 30]) == 0


def test_corrects_needs_a_whole_unit():
    assert measure.corrects([5e-12] * 4, [30.0, 29.6]) == 0


def test_corrects_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.corrects([], [1, 2])
    with pytest.raises(ValueError):
        measure.corrects([1e-12], [1])
    with pytest.raises(ValueError):
        measure.corrects([0.0, 0.0], [1, 2])


# Settling time

def exponential(final, start=1e-6, tau=50e-9, initial=0.0, points=20001):
    """A step toward final at start with time constant tau, flat at initial before it."""
    t = np.linspace(0, 3e-6, points)
    v = np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))
    return t, v


def test_settling_of_rising_exponential_at_known_time():
    t, v = exponential(10e-3)
    assert measure.settling_time(t, v, 1e-6, 10e-3, 0.02) == pytest.approx(50e-9 * np.log(50), rel=1e-3)


def test_settling_from_above_takes_the_same_time():
    t, v = exponential(10e-3, initial=20e-3)
    assert measure.settling_time(t, v, 1e-6, 10e-3, 0.02) == pytest.approx(50e-9 * np.log(50), rel=1e-3)


def test_settling_counts_from_start_and_scales_with_tau():
    t, v = exponential(1.0, start=0.5e-6, tau=100e-9)
    assert measure.settling_time(t, v, 0.5e-6, 1.0, 0.02) == pytest.approx(100e-9 * np.log(50), rel=1e-3)


def test_settling_tighter_band_takes_longer():
    t, v = exponential(1.0)
    assert measure.settling_time(t, v, 1e-6, 1.0, 0.01) == pytest.approx(50e-9 * np.log(100), rel=1e-3)


def test_leaving_the_band_again_restarts_the_count():
    t, v = exponential(1.0)
    v = np.where((t > 2e-6) & (t < 2.1e-6), 0.9, v)
    assert measure.settling_time(t, v, 1e-6, 1.0, 0.02) == pytest.approx(1.1e-6, abs=1e-9)


def test_negative_final_value_settles_too():
    t, v = exponential(-1.0)
    assert measure.settling_time(t, v, 1e-6, -1.0, 0.02) == pytest.approx(50e-9 * np.log(50), rel=1e-3)


def test_unsettled_signal_reports_its_run_length():
    t, v = exponential(1.0, tau=2e-6)
    with pytest.raises(measure.NotSettled) as caught:
        measure.settling_time(t, v, 1e-6, 1.0, 0.02)
    assert caught.value.after == pytest.approx(2e-6)


@pytest.mark.parametrize("start, final, tolerance", [
    (5e-6, 1.0, 0.02),
    (-1e-6, 1.0, 0.02),
    (1e-6, 0.0, 0.02),
    (1e-6, np.nan, 0.02),
    (1e-6, 1.0, 0.0),
    (1e-6, 1.0, 2.0),
])
def test_settling_rejects_bad_request(start, final, tolerance):
    t, v = exponential(1.0)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, start, final, tolerance)


def test_settling_rejects_missing_or_garbled_waveform():
    t, v = exponential(1.0)
    with pytest.raises(ValueError):
        measure.settling_time([], [], 0.0, 1.0, 0.02)
    with pytest.raises(ValueError):
        measure.settling_time(t, v[:-1], 1e-6, 1.0, 0.02)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.where(t > 2e-6, np.nan, v), 1e-6, 1.0, 0.02)


# Pulse width

def test_pulse_width_at_half_level():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where((t > 0.5e-6) & (t < 1.0e-6), 1.2, 0.0)
    assert measure.pulse_width(t, v, 0.6, 0.4e-6) == pytest.approx(0.5e-6, abs=2e-9)


def test_pulse_width_takes_the_first_pulse_after_start():
    t = np.linspace(0, 3e-6, 3001)
    v = np.where(((t > 0.2e-6) & (t < 0.3e-6)) | ((t > 1.0e-6) & (t < 1.8e-6)), 1.2, 0.0)
    assert measure.pulse_width(t, v, 0.6, 0.0) == pytest.approx(0.1e-6, abs=2e-9)
    assert measure.pulse_width(t, v, 0.6, 0.5e-6) == pytest.approx(0.8e-6, abs=2e-9)


def test_pulse_without_rise_or_fall_fails():
    t = np.linspace(0, 2e-6, 2001)
    with pytest.raises(ValueError, match="no rise"):
        measure.pulse_width(t, np.zeros_like(t), 0.6, 0.0)
    with pytest.raises(ValueError, match="never falls"):
        measure.pulse_width(t, np.where(t > 1e-6, 1.2, 0.0), 0.6, 0.0)
