"""Bias generator testbench measurement tests"""

import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "bias.py"
spec = importlib.util.spec_from_file_location("bias_bench", BENCH)
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)

from pll import spice  # noqa: E402


def log_text(scale=1.0, leave_out=None, garble=None):
    """ngspice print lines for a bias run with 101 uA outputs, 2 nA off, 430 uA supply."""
    values = {}
    for name in bias.OUTPUTS:
        values[f"on_{name}"] = 101e-6 * scale
        values[f"off_{name}"] = 2e-9
        values[f"again_{name}"] = 100e-6 * scale
    values["supply"] = -430e-6
    values["rise_dco"] = 0.85e-6
    lines = []
    for key, value in values.items():
        if key == leave_out:
            continue
        lines.append(f"{key} = {'x1.0e-04' if key == garble else f'{value:e}'}")
    return "\n".join(lines) + "\n"


# Start-up judgement

def test_all_outputs_at_target_started():
    assert bias.started({"dco": 100.0, "div": 98.0, "mux": 101.0, "buf": 99.0})


def test_one_output_low_is_not_started_in_either_position():
    assert not bias.started({"dco": 40.0, "div": 100.0, "mux": 100.0, "buf": 100.0})
    assert not bias.started({"dco": 100.0, "div": 100.0, "mux": 100.0, "buf": 40.0})


def test_half_target_is_the_start_threshold():
    assert bias.started({"dco": 50.0})
    assert not bias.started({"dco": 49.9})


def test_no_currents_cannot_be_judged():
    with pytest.raises(bias.BenchError):
        bias.started({})
    with pytest.raises(bias.BenchError):
        bias.switched_off({})


# Disable judgement

def test_leakage_in_either_sign_is_off():
    assert bias.switched_off({"dco": 0.004, "div": -0.5})


def test_one_output_still_on_is_not_off_in_either_position():
    assert not bias.switched_off({"dco": 5.0, "div": 0.0})
    assert not bias.switched_off({"dco": 0.0, "div": 5.0})


# Reading the log

def test_results_in_microamps_with_supply_as_drawn():
    on, off, again, supply_ua, start_us = bias.results(spice.printed(log_text()))
    assert on["dco"] == pytest.approx(101.0)
    assert off["buf"] == pytest.approx(0.002)
    assert again["mux"] == pytest.approx(100.0)
    assert supply_ua == pytest.approx(430.0)
    assert start_us == pytest.approx(0.85)


def test_factor_of_two_shows():
    on = bias.results(spice.printed(log_text(scale=2.0)))[0]
    assert on["div"] == pytest.approx(202.0)


def test_missing_value_fails():
    with pytest.raises(bias.BenchError, match="again_buf"):
        bias.results(spice.printed(log_text(leave_out="again_buf")))


def test_garbled_value_fails():
    with pytest.raises(bias.BenchError, match="supply"):
        bias.results(spice.printed(log_text(garble="supply")))


def test_empty_log_fails():
    with pytest.raises(bias.BenchError):
        bias.results(spice.printed(""))
