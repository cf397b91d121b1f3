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


# duty cycle
@pytest.mark.parametrize("frequency, duty", [(4e9, 0.5), (2e9, 0.3), (4e9, 0.7)])
def test_duty_of_a_square_wave(frequency, duty):
    print(f"duty of {frequency / 1e9:.0f} GHz at {duty:.1f}")
    t, v = square(frequency, duty)
    assert out.duty_pct(t, v, 0.6) == pytest.approx(100 * duty, abs=0.5)


def test_inverted_wave_gives_the_complement_duty():
    t, v = square(4e9, 0.3)
    assert out.duty_pct(t, 1.2 - v, 0.6) == pytest.approx(70, abs=0.5)


def test_flat_output_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(out.BenchError):
        out.duty_pct(t, np.zeros_like(t), 0.6)


def test_runt_fails_the_duty():
    t, v = square(4e9, 0.5)
    v = v.copy()
    v[1250:1260] = 0.0
    v[1253] = 1.2
    with pytest.raises(out.BenchError):
        out.duty_pct(t, v, 0.6)


# swing
def test_swing_of_a_full_and_a_half_wave():
    t, v = square(4e9, 0.5)
    assert out.swing_pct(t, v, 1.2, 0.6) == pytest.approx(100, abs=0.1)
    t, v = square(4e9, 0.5, low=0.3, high=0.9)
    assert out.swing_pct(t, v, 1.2, 0.6) == pytest.approx(50, abs=0.1)


def test_one_weak_cycle_sets_the_swing():
    t, v = square(4e9, 0.5)
    v = v.copy()
    weak = (t > 1.99e-9) & (t < 2.2e-9) & (v > 0.6)
    v[weak] = 0.9
    assert out.swing_pct(t, v, 1.2, 0.6) == pytest.approx(75, abs=0.1)


# pulses
def test_narrowest_pulse_is_found_in_either_order():
    t = np.linspace(0, 1e-9, 10001)
    for first, second in ((100e-12, 30e-12), (30e-12, 100e-12)):
        v = np.zeros_like(t)
        v[(t > 100e-12) & (t < 100e-12 + first)] = 1.2
        v[(t > 500e-12) & (t < 500e-12 + second)] = 1.2
        assert out.pulses(t, v, 0.6).min() == pytest.approx(30e-12, abs=0.2e-12)


def test_low_pulse_counts():
    t = np.linspace(0, 1e-9, 10001)
    v = np.full_like(t, 1.2)
    v[(t > 400e-12) & (t < 440e-12)] = 0.0
    assert out.pulses(t, v, 0.6).min() == pytest.approx(40e-12, abs=0.2e-12)


def test_no_pulse_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(out.BenchError):
        out.pulses(t, np.zeros_like(t), 0.6)


# gating
def enable_and_clock(gated_high=False):
    t = np.linspace(0, 6e-9, 24001)
    enable = np.where((t > 2e-9) & (t < 4e-9), 0.0, 1.2)
    _, clock = square(4e9, 0.5, cycles=24, points=1000)
    # The output follows the enable 50 ps late
    late = (t > 2.05e-9) & (t < 4.05e-9)
    clock = np.where(late, 1.2 if gated_high else 0.0, clock)
    return t, clock, enable


def test_gated_window_starts_after_the_hold():
    t, _, enable = enable_and_clock()
    windows = out.gated_intervals(t, enable, 0.6, 1.0e-9)
    assert len(windows) == 1
    assert windows[0][0] == pytest.approx(3.0e-9, abs=1e-12)
    assert windows[0][1] == pytest.approx(4e-9, abs=1e-12)


def test_clean_gating_passes():
    t, clock, enable = enable_and_clock()
    assert out.check_gated(t, clock, enable, 0.6) == 1


def test_output_held_high_fails():
    t, clock, enable = enable_and_clock(gated_high=True)
    with pytest.raises(out.BenchError):
        out.check_gated(t, clock, enable, 0.6)


def test_clock_through_a_gate_fails():
    t, clock, enable = enable_and_clock()
    _, ungated = square(4e9, 0.5, cycles=24, points=1000)
    with pytest.raises(out.BenchError):
        out.check_gated(t, ungated, enable, 0.6)


def test_enable_never_low_fails():
    t, clock, _ = enable_and_clock()
    with pytest.raises(out.BenchError):
        out.check_gated(t, clock, np.full_like(t, 1.2), 0.6)


def test_running_window_ends_after_the_hold():
    t, _, enable = enable_and_clock()
    windows = out.running_intervals(t, np.where(enable > 0.6, 0.0, 1.2), 0.6, 0.5e-9)
    assert len(windows) == 1
    assert windows[0][0] == pytest.approx(2e-9, abs=1e-12)
    assert windows[0][1] == pytest.approx(4.5e-9, abs=1e-12)


def test_running_output_passes():
    t, clock, enable = enable_and_clock()
    assert out.check_running(t, clock, enable, 0.6) == 1


def test_dead_output_with_enable_on_fails():
    t, clock, enable = enable_and_clock()
    clock = np.where(t > 4.2e-9, 0.0, clock)
    with pytest.raises(out.BenchError):
        out.check_running(t, clock, enable, 0.6)


def test_enable_never_high_fails():
    t, clock, _ = enable_and_clock()
    with pytest.raises(out.BenchError):
        out.check_running(t, clock, np.zeros_like(t), 0.6)


# garbled waveforms
def test_garbled_waveform_fails():
    t, v = square(4e9, 0.5)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(ValueError):
        out.pulses(t, v, 0.6)
    with pytest.raises(ValueError):
        out.duty_pct(t[:-1], square(4e9, 0.5)[1], 0.6)


# schedule
def test_schedule_orders_the_writes():
    plan = out.schedule()
    edges = np.array(plan["edges"])
    assert np.all(np.diff(edges) > out.CLOCK_HIGH + 60e-12)
    assert len(plan["enable"]) == 2 * out.WRITES + 1 and len(plan["select"]) == out.WRITES
    for change in plan["enable"] + plan["select"]:
        assert np.min(np.abs(edges - change)) < 1e-15
    assert plan["stop"] > edges[-1] + out.LOGIC_PERIOD / 2


def test_schedule_spreads_each_edge_over_its_clock():
    plan = out.schedule()
    tap_period = 1 / (out.TAP_GHZ * 1e9)
    writes = np.array(plan["enable"][1:])
    off, on = writes[0::2], writes[1::2]
    for name, times, periods in (("off", off, (tap_period, 2 * tap_period)), ("on", on, (2 * tap_period, tap_period))):
        for first, period in enumerate(periods):
            phases = np.sort(np.round((times[first::2] % period) / (period / out.PHASES)).astype(int) % out.PHASES)
            assert list(phases) == list(range(out.PHASES)), name


def test_enable_windows_leave_time_for_the_gate():
    plan = out.schedule()
    enable = np.array(plan["enable"])
    enabled = enable[1::2] - enable[0:-1:2]
    disabled = enable[2::2] - enable[1::2]
    assert enabled.size == out.WRITES and disabled.size == out.WRITES
    assert enabled.min() > 4e-9
    assert disabled.min() > 2.5e-9


def test_modes_follow_the_select_writes():
    plan = out.schedule()
    assert len(plan["modes"]) == out.WRITES + 1
    assert plan["modes"][:4] == ["4g", "2g", "4g", "2g"]


def test_steady_windows_have_the_right_mode():
    plan = out.schedule()
    start, stop = plan["steady_2g"]
    assert plan["enable"][2] < start < stop <= plan["enable"][3]
    assert plan["select"][0] < plan["enable"][2]
    start, stop = plan["steady_4g"]
    assert plan["enable"][0] < start < stop <= plan["enable"][1]


def test_schedule_needs_an_even_write_count():
    with pytest.raises(ValueError):
        out.schedule(writes=3)


def test_flop_data_changes_before_each_edge():
    text = out.flop_data("DX", "dx", True, [10e-9, 20e-9], 1.2)
    values = [float(x) for x in text.split("PWL(")[1].rstrip(")\n").split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 1.2
    assert times[1] == pytest.approx(10e-9 - out.DATA_LEAD) and levels[1] == 1.2
    assert levels[2] == 0.0 and levels[-1] == 1.2


def test_logic_clock_rises_at_each_edge():
    text = out.logic_clock([1e-9, 2.5e-9], 1.2)
    values = [float(x) for x in text.split()]
    t, v = np.array(values[0::2]), np.array(values[1::2])
    fine = np.linspace(0, 3.5e-9, 35001)
    rises = out.measure.crossings(fine, np.interp(fine, t, v), 0.6, "rise")
    assert rises == pytest.approx([1.015e-9, 2.515e-9], abs=1e-13)


# stimulus and deck
def test_stimulus_sets_the_run():
    plan = out.schedule()
    text = out.stimulus(1.14, (0.52, 0.32), plan)
    params = dict(item.split("=") for item in text.splitlines()[1].split()[1:])
    assert float(params["tap_dc"]) == 0.52 and float(params["tap_peak"]) == 0.32
    assert float(params["stop"]) == pytest.approx(plan["stop"])
    assert float(params["step"]) == pytest.approx(5e-12)
    for source in ("VCK sck", "VDEN den", "VDSEL dsel"):
        assert sum(line.startswith(source) for line in text.splitlines()) == 1


def test_deck_writes_every_column():
    text = out.DECK.read_text()
    lines = [line for line in text.splitlines() if line.startswith("wrdata")]
    assert len(lines) == 1
    assert len(lines[0].split()) - 2 == len(out.COLUMNS)
    assert ".include out_models.spice" in text and ".include out_stimulus.spice" in text


# output gate
def enable_and_gate(opens):
    t = np.linspace(0, 10e-9, 100001)
    retimed = np.where(((t > 1e-9) & (t < 4e-9)) | (t > 5e-9), 1.2, 0.0)
    gate = np.zeros_like(t)
    for start, stop in opens:
        gate[(t > start) & (t < stop)] = 1.2
    return t, retimed, gate


def test_gate_delay_after_each_enable():
    t, retimed, gate = enable_and_gate([(2e-9, 4.1e-9), (7.5e-9, 10e-9)])
    delays = out.gate_delays(t, retimed, gate, 0.6)
    assert delays == pytest.approx([1.0e-9, 2.5e-9], abs=1e-12)


def test_gate_that_stays_shut_fails():
    t, retimed, gate = enable_and_gate([(2e-9, 4.1e-9)])
    with pytest.raises(out.BenchError):
        out.gate_delays(t, retimed, gate, 0.6)


def test_gate_open_only_after_the_enable_falls_fails():
    t, retimed, gate = enable_and_gate([(4.5e-9, 4.8e-9), (7.5e-9, 10e-9)])
    with pytest.raises(out.BenchError):
        out.gate_delays(t, retimed, gate, 0.6)


def test_enable_that_never_rises_fails():
    t, _, gate = enable_and_gate([(2e-9, 4e-9)])
    with pytest.raises(out.BenchError):
        out.gate_delays(t, np.zeros_like(t), gate, 0.6)


def test_garbled_gate_fails():
    t, retimed, gate = enable_and_gate([(2e-9, 4.1e-9), (7.5e-9, 10e-9)])
    gate[500] = np.nan
    with pytest.raises(ValueError):
        out.gate_delays(t, retimed, gate, 0.6)


def test_gate_cycles_in_each_mode():
    figures = out.gate_cycles([1e-9, 2.5e-9], ["4g", "2g"])
    assert figures["gate_cycles_min_4g"] == pytest.approx(4) and figures["gate_cycles_max_4g"] == pytest.approx(4)
    assert figures["gate_cycles_min_2g"] == pytest.approx(5) and figures["gate_cycles_max_2g"] == pytest.approx(5)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_cycles_pick_the_extremes_in_either_order(order):
    delays = [2e-9, 1e-9, 3e-9, 1.5e-9][::order]
    modes = ["4g", "4g", "2g", "2g"][::order]
    figures = out.gate_cycles(delays, modes)
    assert figures["gate_cycles_min_4g"] == pytest.approx(4) and figures["gate_cycles_max_4g"] == pytest.approx(8)
    assert figures["gate_cycles_min_2g"] == pytest.approx(3) and figures["gate_cycles_max_2g"] == pytest.approx(6)


def test_gate_cycles_need_every_mode_and_every_enable():
    with pytest.raises(out.BenchError):
        out.gate_cycles([1e-9, 2e-9], ["4g", "4g"])
    with pytest.raises(out.BenchError):
        out.gate_cycles([1e-9], ["4g", "2g"])
