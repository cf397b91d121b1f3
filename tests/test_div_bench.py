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


# Counting from a state

def test_a_whole_loop_counts_every_state():
    assert div.counting_run(div.LEGAL + div.LEGAL[:1]) == 17


def test_count_stops_at_a_skipped_state():
    states = div.LEGAL[:5] + div.LEGAL[6:9]
    assert div.counting_run(states) == 5


def test_count_stops_at_a_repeated_state():
    assert div.counting_run([div.LEGAL[0], div.LEGAL[0], div.LEGAL[1]]) == 1


def test_count_from_an_illegal_state_is_zero():
    assert div.counting_run(["01000000"] + div.LEGAL[:4]) == 0
    assert div.counting_run([]) == 0


# Tap level

def test_tap_level_of_a_sine():
    t = np.linspace(0, 2e-9, 4001)
    v = 0.62 + 0.37 * np.sin(2 * np.pi * 4e9 * t)
    level, peak = div.tap_level(t, v, 0.5e-9, 2e-9)
    assert level == pytest.approx(0.62, abs=2e-3)
    assert peak == pytest.approx(0.37, abs=2e-3)


def test_tap_level_uses_only_its_window():
    t = np.linspace(0, 2e-9, 4001)
    v = np.where(t < 1e-9, 0.2, 0.6) * np.sin(2 * np.pi * 4e9 * t) + 0.5
    assert div.tap_level(t, v, 1.1e-9, 2e-9)[1] == pytest.approx(0.6, abs=2e-3)
    assert div.tap_level(t, v, 0.1e-9, 0.9e-9)[1] == pytest.approx(0.2, abs=2e-3)


def test_tap_level_without_samples_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(div.BenchError):
        div.tap_level(t, np.zeros_like(t), 2e-9, 3e-9)
    with pytest.raises(div.BenchError):
        div.tap_level(t, np.full_like(t, np.nan), 0, 1e-9)


# Latch margins

WINDOW_TT = (115e-12, 32e-12)


def test_margins_of_a_clock_between_two_changes():
    setup, hold = div.latch_margins(1000e-12, [800e-12, 1300e-12], WINDOW_TT)
    assert setup == pytest.approx(85e-12)
    assert hold == pytest.approx(332e-12)


def test_margins_do_not_depend_on_the_order_of_changes():
    changes = [1300e-12, 300e-12, 800e-12, 1800e-12]
    assert div.latch_margins(1000e-12, changes, WINDOW_TT) == \
        div.latch_margins(1000e-12, sorted(changes), WINDOW_TT)


def test_change_inside_the_window_gives_a_negative_margin():
    # Late in the window it is a hold failure, early in the window a setup failure
    setup, hold = div.latch_margins(1000e-12, [500e-12, 950e-12], WINDOW_TT)
    assert hold == pytest.approx(-18e-12)
    assert setup > 0
    setup, hold = div.latch_margins(1000e-12, [900e-12, 1400e-12], WINDOW_TT)
    assert setup == pytest.approx(-15e-12)
    assert hold > 0


def test_a_change_just_before_the_clock_is_outside_the_window():
    # The kit flop's hold is negative, so D may move 32 ps before the clock
    setup, hold = div.latch_margins(1000e-12, [500e-12, 970e-12], WINDOW_TT)
    assert hold == pytest.approx(2e-12)


def test_bad_window_or_one_sided_changes_fail():
    with pytest.raises(div.BenchError):
        div.latch_margins(1000e-12, [800e-12, 1300e-12], (32e-12, 115e-12))
    with pytest.raises(div.BenchError):
        div.latch_margins(1000e-12, [1300e-12, 1800e-12], WINDOW_TT)
    with pytest.raises(div.BenchError):
        div.latch_margins(1000e-12, [800e-12, np.nan], WINDOW_TT)


# Floor search

def test_bisection_finds_the_threshold_within_its_resolution():
    calls = []

    def passes(amplitude):
        calls.append(amplitude)
        return amplitude >= 0.23

    assert div.lowest_passing(passes, 0.0, 0.4, 4) == pytest.approx(0.25)
    assert calls == pytest.approx([0.2, 0.3, 0.25, 0.225])


def test_bisection_below_every_failure_keeps_the_top():
    assert div.lowest_passing(lambda a: False, 0.0, 0.4, 3) == pytest.approx(0.4)


def test_bisection_needs_a_bracket_and_steps():
    with pytest.raises(div.BenchError):
        div.lowest_passing(lambda a: True, 0.4, 0.4, 3)
    with pytest.raises(div.BenchError):
        div.lowest_passing(lambda a: True, 0.0, 0.4, 0)


def test_failing_end_moves_to_the_front():
    ends = [4.6e9, 3.5e9]
    assert not div.passes_everywhere(ends, lambda f: f > 4e9)
    assert ends == [3.5e9, 4.6e9]
    assert not div.passes_everywhere(ends, lambda f: f < 4e9)
    assert ends == [4.6e9, 3.5e9]


def test_failing_first_end_skips_the_second():
    seen = []
    assert not div.passes_everywhere([3.5e9, 4.6e9], lambda f: seen.append(f) or False)
    assert seen == [3.5e9]


def test_every_end_passing_is_a_pass():
    ends = [4.6e9, 3.5e9]
    assert div.passes_everywhere(ends, lambda f: True)
    assert ends == [4.6e9, 3.5e9]
    with pytest.raises(div.BenchError):
        div.passes_everywhere([], lambda f: True)


# DCO pins

DCO_LEVEL = """* DCO
.subckt dco VDD VSS GP GN SP SN IBIAS B0 B1 B2 B3 C0 C1 C2
+ C3 C4 C5 C6 F0 F1 F2 F3
XL GP GN VDD coil_pi
.ends dco
"""


def test_ports_read_across_continuation_lines():
    ports = div.dco_ports(DCO_LEVEL)
    assert ports[:7] == ["VDD", "VSS", "GP", "GN", "SP", "SN", "IBIAS"]
    assert ports[-1] == "F3" and len(ports) == 22


def test_pins_tie_the_codes():
    pins = dict(zip(div.dco_ports(DCO_LEVEL), div.dco_pins(div.dco_ports(DCO_LEVEL), 10)))
    # Bias 10 is 1010 with B0 first, the 7-bit mid code is 64, half of 4 fine units are on
    assert [pins[f"B{k}"] for k in range(4)] == ["0", "vddo", "0", "vddo"]
    assert [pins[f"C{k}"] for k in range(7)] == ["0"] * 6 + ["vddo"]
    assert [pins[f"F{k}"] for k in range(4)] == ["vddo", "vddo", "0", "0"]
    assert (pins["SP"], pins["SN"], pins["IBIAS"]) == ("tapp", "tapn", "idco")


def test_bank_clock_pin_takes_the_bench_clock():
    ports = div.dco_ports(DCO_LEVEL) + ["CLK"]
    assert div.dco_pins(ports, 10)[-1] == "dcock"


def test_unknown_or_missing_dco_ports_fail():
    with pytest.raises(div.BenchError):
        div.dco_pins(div.dco_ports(DCO_LEVEL) + ["RESETB"], 10)
    with pytest.raises(div.BenchError):
        div.dco_pins(["VDD", "VSS", "GP", "GN", "SP", "SN", "IBIAS", "B0", "C0"], 1)
    with pytest.raises(div.BenchError):
        div.dco_pins(div.dco_ports(DCO_LEVEL), 16)
    with pytest.raises(div.BenchError):
        div.dco_ports("* no subcircuit here\n")


# Stimuli

def test_reference_crosses_at_the_given_time():
    text = div.reference_pulse(9.7e-9, 1.2)
    fields = text[len("PULSE("):-1].split()
    start, edge, period = float(fields[2]), float(fields[3]), float(fields[6])
    assert period == pytest.approx(8e-9)
    assert start + edge / 2 + period == pytest.approx(9.7e-9)


def test_restart_held_from_the_start_then_pulsed():
    text = div.restart_pulse((0, 1.3e-9), (5e-9, 6e-9))
    assert text.startswith("PWL(0 {vdd} 1.3000e-09 {vdd}")
    assert "5.0000e-09 0 5.0300e-09 {vdd} 6.0000e-09 {vdd} 6.0300e-09 0" in text
