"""Output path bench measurements"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "out.py"
spec = importlib.util.spec_from_file_location("out_bench", BENCH)
out = importlib.util.module_from_spec(spec)
spec.loader.exec_module(out)


def square(frequency, duty, cycles=20, points=400, low=0.0, high=1.2):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = (t * frequency) % 1.0
    return t, np.where(phase < duty, high, low)


# crossings
def test_crossings_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert out.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert out.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(ValueError):
        out.crossings([0, 1], [0, 1], 0.5, "both")


# frequency and duty
@pytest.mark.parametrize("frequency, duty", [(4e9, 0.5), (2e9, 0.3), (4e9, 0.7)])
def test_frequency_and_duty_of_a_square_wave(frequency, duty):
    t, v = square(frequency, duty)
    found, percent = out.frequency_and_duty(t, v, 0.6)
    assert found == pytest.approx(frequency, rel=1e-3)
    assert percent == pytest.approx(100 * duty, abs=0.5)


def test_inverted_wave_gives_the_complement_duty():
    t, v = square(4e9, 0.3)
    _, percent = out.frequency_and_duty(t, 1.2 - v, 0.6)
    assert percent == pytest.approx(70, abs=0.5)


def test_flat_output_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(out.BenchError):
        out.frequency_and_duty(t, np.zeros_like(t), 0.6)


def test_garbled_wave_fails():
    t, v = square(4e9, 0.5)
    v = v.copy()
    v[1250:1260] = 0.0
    v[1253] = 1.2
    with pytest.raises(out.BenchError):
        out.frequency_and_duty(t, v, 0.6)


# pulses
def test_narrowest_pulse_is_found_in_either_order():
    t = np.linspace(0, 1e-9, 10001)
    for first, second in ((100e-12, 30e-12), (30e-12, 100e-12)):
        v = np.zeros_like(t)
        v[(t > 100e-12) & (t < 100e-12 + first)] = 1.2
        v[(t > 500e-12) & (t < 500e-12 + second)] = 1.2
        widths = out.pulses(t, v, 0.6)
        assert widths.min() == pytest.approx(30e-12, abs=0.2e-12)


def test_low_pulse_counts():
    t = np.linspace(0, 1e-9, 10001)
    v = np.full_like(t, 1.2)
    v[(t > 400e-12) & (t < 440e-12)] = 0.0
    assert out.pulses(t, v, 0.6).min() == pytest.approx(40e-12, abs=0.2e-12)


# power
def test_mean_power_of_a_constant_current():
    t = np.linspace(0, 1e-9, 101)
    current = np.full_like(t, -1e-3)
    assert out.mean_power(t, current, 1.2, 0, 1e-9) == pytest.approx(1.2e-3)


def test_mean_power_needs_a_window():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(out.BenchError):
        out.mean_power(t, np.zeros_like(t), 1.2, 2e-9, 3e-9)
