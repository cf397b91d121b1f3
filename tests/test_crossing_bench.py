"""Crossing bench measurement tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("crossing_bench", ROOT / "benches" / "crossing.py")
crossing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossing)

F_DCO = 4.0e9
VDD = 1.14


def tap_and_div(ratio, stop=40e-9, step=5e-12, amplitude=0.3, div_delay=1e-9):
    """Differential tap sine at F_DCO and a DIV square wave of one rise every ratio tap periods."""
    t = np.arange(0.0, stop, step)
    tap = amplitude * np.sin(2 * np.pi * F_DCO * t)
    phase = ((t - div_delay) * F_DCO / ratio) % 1.0
    out = np.where(phase < 0.5, VDD, 0.0)
    return t, tap, out


# Logic package

PACKAGE = """
  localparam int COARSE_BITS = 7;
  localparam int FINE_UNITS = 64;
  localparam logic [3:0] BIAS_CODE_RESET = 4'd10;
  localparam logic [3:0] BIAS_MARGIN_RESET = 4'd1;
"""


def test_package_constants_read():
    found = crossing.package_constants(PACKAGE)
    assert found == {"BIAS_CODE_RESET": 10, "BIAS_MARGIN_RESET": 1, "COARSE_BITS": 7, "FINE_UNITS": 64}


def test_shipped_package_read():
    found = crossing.package_constants(crossing.PACKAGE.read_text())
    assert 0 <= found["BIAS_CODE_RESET"] <= 15
    assert found["FINE_UNITS"] > 0


def test_package_without_a_constant_fails():
    with pytest.raises(crossing.BenchError):
        crossing.package_constants(PACKAGE.replace("BIAS_MARGIN_RESET", "BIAS_MARGIN"))


def test_package_with_a_wide_bias_code_fails():
    with pytest.raises(crossing.BenchError):
        crossing.package_constants(PACKAGE.replace("4'd10", "4'd17"))


# Start-up check

def test_first_code_accepted_gets_the_margin():
    assert crossing.cold_start_code(10, 1, lambda code: True) == (10, 11, [10])


def test_check_steps_up_to_the_first_code_that_counts():
    assert crossing.cold_start_code(10, 1, lambda code: code >= 12) == (12, 13, [10, 11, 12])
    assert crossing.cold_start_code(10, 2, lambda code: code >= 12) == (12, 14, [10, 11, 12])


def test_margin_saturates_at_15():
    assert crossing.cold_start_code(10, 3, lambda code: code >= 14) == (14, 15, [10, 11, 12, 13, 14])


def test_no_code_counts():
    accepted, code, tried = crossing.cold_start_code(10, 1, lambda code: False)
    assert accepted is None and code is None
    assert tried == [10, 11, 12, 13, 14, 15]


def test_codes_below_the_first_are_never_tried():
    tried = []
    crossing.cold_start_code(10, 1, lambda code: tried.append(code) or code >= 4)
    assert tried == [10]


# Started

def test_running_dco_counts_as_started():
    t, tap, _ = tap_and_div(32)
    up, peak = crossing.started(t, tap, 36e-9, 40e-9)
    assert up
    assert peak == pytest.approx(0.3, rel=0.01)


def test_dead_dco_does_not_count():
    t, tap, _ = tap_and_div(32, amplitude=1e-3)
    up, peak = crossing.started(t, tap, 36e-9, 40e-9)
    assert not up
    assert peak == pytest.approx(1e-3, rel=0.01)


def test_started_judges_the_window_only():
    # Large at first, decayed by the window: a DCO that dies away after its kick
    t, tap, _ = tap_and_div(32)
    tap = tap * np.exp(-t / 2e-9)
    assert not crossing.started(t, tap, 36e-9, 40e-9)[0]
    assert crossing.started(t, tap, 0.0, 1e-9)[0]


def test_started_bad_input_fails():
    t, tap, _ = tap_and_div(32)
    with pytest.raises(crossing.BenchError):
        crossing.started(t, tap, 50e-9, 60e-9)
    bad = tap.copy()
    bad[-10] = np.nan
    with pytest.raises(crossing.BenchError):
        crossing.started(t, bad, 36e-9, 40e-9)
    with pytest.raises(crossing.BenchError):
        crossing.started(t, tap[:-1], 36e-9, 40e-9)


# Division

def test_divide_by_32_passes():
    t, tap, out = tap_and_div(32)
    ok, rises, spacing = crossing.division(t, tap, out, VDD, 10e-9)
    assert ok
    assert rises == 3
    assert spacing == pytest.approx([32.0, 32.0], abs=0.05)


def test_divide_by_16_and_64_fail():
    for ratio in (16, 64, 31):
        t, tap, out = tap_and_div(ratio, stop=60e-9)
        ok, rises, spacing = crossing.division(t, tap, out, VDD, 20e-9)
        assert not ok, ratio
        if rises >= 2:
            assert spacing[0] == pytest.approx(ratio, abs=0.05)


def test_one_rise_is_no_division():
    t, tap, out = tap_and_div(32)
    ok, rises, _ = crossing.division(t, tap, out, VDD, 33e-9)
    assert not ok
    assert rises == 1


def test_stopped_divider_fails():
    t, tap, _ = tap_and_div(32)
    ok, rises, _ = crossing.division(t, tap, np.zeros_like(t), VDD, 20e-9)
    assert not ok and rises == 0


def test_division_after_the_run_fails():
    t, tap, out = tap_and_div(32)
    with pytest.raises(crossing.BenchError):
        crossing.division(t, tap, out, VDD, 41e-9)
