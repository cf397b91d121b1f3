"""Divider testbench measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "div.py"
spec = importlib.util.spec_from_file_location("div_bench", BENCH)
div = importlib.util.module_from_spec(spec)
spec.loader.exec_module(div)


# Edge count with hysteresis

def test_square_wave_edges_counted_once_each():
    v = np.tile([0.0, 0.0, 1.2, 1.2], 5)
    assert div.edges_with_hysteresis(v, 0.36, 0.84) == 9


def test_ripple_inside_band_is_no_edge():
    # A 20 mV wobble about mid-rail never leaves the band
    v = 0.6 + 0.02 * np.sin(np.linspace(0, 40 * np.pi, 2001))
    assert div.edges_with_hysteresis(v, 0.36, 0.84) == 0


def test_ripple_across_one_threshold_is_no_edge():
    # Crossing the upper threshold again and again without reaching the lower one
    v = 0.84 + 0.05 * np.sin(np.linspace(0, 40 * np.pi, 2001))
    assert div.edges_with_hysteresis(v, 0.36, 0.84) == 0


def test_single_transition_both_directions():
    up = np.concatenate([np.zeros(10), np.linspace(0, 1.2, 10), np.full(10, 1.2)])
    assert div.edges_with_hysteresis(up, 0.36, 0.84) == 1
    assert div.edges_with_hysteresis(up[::-1], 0.36, 0.84) == 1


def test_differential_edges_use_negative_band():
    v = 0.2 * np.sign(np.sin(np.linspace(0.1, 6 * np.pi - 0.1, 600)))
    assert div.edges_with_hysteresis(v, -0.05, 0.05) == 5


def test_bad_input_fails():
    with pytest.raises(div.BenchError):
        div.edges_with_hysteresis([], 0.3, 0.9)
    with pytest.raises(div.BenchError):
        div.edges_with_hysteresis([0.0, np.nan, 1.2], 0.3, 0.9)
    with pytest.raises(div.BenchError):
        div.edges_with_hysteresis([0.0, 1.2], 0.9, 0.3)


# Periods

def test_periods_in_input_units():
    edges = np.arange(5) * 8e-9
    assert div.whole_periods(edges, 0.25e-9) == pytest.approx([32.0] * 4)
    assert div.whole_periods(edges, 0.5e-9) == pytest.approx([16.0] * 4)


# Johnson recovery

def test_legal_states_are_the_sixteen_johnson_states():
    assert len(set(div.LEGAL)) == 16
    assert div.LEGAL[0] == "00000000"
    assert div.LEGAL[8] == "11111111"
    for a, b in zip(div.LEGAL, div.LEGAL[1:] + div.LEGAL[:1]):
        # Each step shifts right and feeds back the inverse of S7
        assert b == str(1 - int(a[7])) + a[:7]


def test_recovery_index_after_illegal_prefix():
    states = ["01000000", "10100000"] + div.LEGAL[3:] + div.LEGAL[:4]
    assert div.johnson_recovery(states) == 2


def test_recovery_from_the_start():
    assert div.johnson_recovery(div.LEGAL * 2) == 0


def test_legal_states_out_of_order_do_not_count():
    states = div.LEGAL[:4] + [div.LEGAL[6]] + div.LEGAL[7:10]
    assert div.johnson_recovery(states) == 4


def test_never_recovering_gives_none():
    assert div.johnson_recovery(["01000000", "10100000", "01010000"] * 4) is None
    assert div.johnson_recovery([]) is None
