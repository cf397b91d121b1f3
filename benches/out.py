#!/usr/bin/env python3
"""Output path testbench"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "out.sp"

# DCO source taps at the default bias code, mid band: DC level and peak a side in volts,
# from a 25 ns transient of the dco level with its tap loads at each corner
TAPS = {"tt": (0.61, 0.38), "ss": (0.52, 0.32), "ff": (0.69, 0.40)}
TAP_GHZ = 4.0
STEPS_PER_CYCLE = 50

# Timing of the single transient, in logic periods (slots) where not in seconds
LOGIC_PERIOD = 1.5e-9
CLOCK_HIGH = 0.4e-9
DATA_LEAD = 0.3e-9
FIRST_ON_SLOT = 2
FIRST_WRITE_SLOT = 9
ON_SLOTS = 3
STEADY_SLOTS = 5
STEADY_AFTER = 6e-9
WRITES = 16
PHASES = 8
GATED_AFTER = 1.2e-9
MIN_RISES = 2

COLUMNS = ["out", "i_mux", "i_buf", "en", "sel", "eno", "gate"]


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"out: {message}", file=sys.stderr, flush=True)


def pulses(t, v, level):
    """Widths of the high and low pulses between successive crossings of level."""
    edges = measure.crossings(t, v, level, "both")
    if edges.size < 2:
        raise BenchError(f"{edges.size} crossings of {level:.3f} V, no pulse")
    return np.diff(edges)


def duty_pct(t, v, level):
    """High time over whole cycles between the first and last rising crossing, in percent."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if rises.size < 3:
        raise BenchError(f"{rises.size} rising crossings of {level:.3f} V, no clock")
    intervals = np.diff(rises)
    if np.any(np.abs(intervals - np.median(intervals)) > 0.2 * np.median(intervals)):
        raise BenchError("irregular cycles, a runt or a missing edge")
    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    if inside.size != rises.size - 1:
        raise BenchError(f"{inside.size} falling crossings in {rises.size - 1} cycles")
    return 100.0 * float(np.sum(inside - rises[:-1])) / (rises[-1] - rises[0])


def swing_pct(t, v, vdd, level):
    """Smallest cycle's swing in percent of VDD, from its lowest high and highest low."""
    rises = measure.crossings(t, v, level, "rise")
    if rises.size < 3:
        raise BenchError(f"{rises.size} rising crossings of {level:.3f} V, no clock")
    highs, lows = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (t >= start) & (t < stop)
        highs.append(v[inside].max())
        lows.append(v[inside].min())
    return 100.0 * (min(highs) - max(lows)) / vdd


def gated_intervals(t, enable, level, hold):
    """Windows with EN low, each starting hold after EN falls and ending when it rises."""
    falls = measure.crossings(t, enable, level, "fall")
    rises = measure.crossings(t, enable, level, "rise")
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        end = later[0] if later.size else t[-1]
        if end - fall > hold:
            windows.append((fall + hold, end))
    return windows


def running_intervals(t, enable, level, hold):
    """Windows from each EN rise to hold after the next EN fall, or to the end of the record."""
    rises = measure.crossings(t, enable, level, "rise")
    falls = measure.crossings(t, enable, level, "fall")
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        windows.append((rise, min(later[0] + hold, t[-1]) if later.size else t[-1]))
    return windows


def check_gated(t, out, enable, level):
    """Fail when OUT moves or stands high while the enable is off."""
    windows = gated_intervals(t, enable, level, GATED_AFTER)
    if not windows:
        raise BenchError("the enable never stays low, gating not tested")
    edges = measure.crossings(t, out, level, "both")
    for start, stop in windows:
        inside = (t >= start) & (t < stop)
        moved = edges[(edges >= start) & (edges < stop)]
        if moved.size or out[inside].max() >= level:
            raise BenchError(f"OUT not held low with EN off from {start * 1e9:.3f} "
                             f"to {stop * 1e9:.3f} ns")
    return len(windows)


def check_running(t, out, enable, level, least=MIN_RISES):
    """Fail when OUT gives fewer than least rising edges in any window with EN on."""
    windows = running_intervals(t, enable, level, GATED_AFTER)
    if not windows:
        raise BenchError("the enable never stays high, output not tested")
    rises = measure.crossings(t, out, level, "rise")
    for start, stop in windows:
        count = np.count_nonzero((rises >= start) & (rises < stop))
        if count < least:
            raise BenchError(f"{count} rising edges on OUT with EN on from {start * 1e9:.3f} "
                             f"to {stop * 1e9:.3f} ns")
    return len(windows)


def schedule(writes=WRITES, phases=PHASES):
    """Logic clock edges and the flop data for the first enable and the output-select writes.

    The run starts disabled in 4 GHz mode and is enabled at FIRST_ON_SLOT. Each write then
    takes two slots disabled (EN off, SEL toggled) and ON_SLOTS enabled, which leaves the
    output gate time to open and pass whole pulses. Writes alternate between the modes, so
    every pair of writes disables and enables once in each mode. The n-th edge of each kind
    is delayed by n/phases of the clock it meets, a 4 GHz period in 4 GHz mode and a 2 GHz
    period in 2 GHz mode.
    """
    if writes < 2 or writes % 2 or phases < 1:
        raise ValueError(f"need an even number of writes and at least one phase, got {writes}, {phases}")
    tap_period = 1 / (TAP_GHZ * 1e9)
    first_on = FIRST_ON_SLOT * LOGIC_PERIOD
    edges = [k * LOGIC_PERIOD for k in range(1, FIRST_WRITE_SLOT)]
    enable, select, modes = [first_on], [], ["4g"]
    steady_2g = None
    slot = FIRST_WRITE_SLOT
    for write in range(writes):
        index = (write // 2) % phases
        off_period = tap_period if write % 2 == 0 else 2 * tap_period
        on_period = 2 * tap_period if write % 2 == 0 else tap_period
        times = [slot * LOGIC_PERIOD + index * off_period / phases,
                 (slot + 1) * LOGIC_PERIOD,
                 (slot + 2) * LOGIC_PERIOD + index * on_period / phases]
        edges += times + [(slot + 2 + k) * LOGIC_PERIOD for k in range(1, ON_SLOTS)]
        enable += [times[0], times[2]]
        select.append(times[1])
        modes.append("2g" if write % 2 == 0 else "4g")
        slot += 2 + ON_SLOTS
        if write == 0:
            # Keep the first 2 GHz enable running for the steady figures
            edges += [(slot + k) * LOGIC_PERIOD for k in range(STEADY_SLOTS)]
            steady_2g = (times[2] + STEADY_AFTER, (slot + STEADY_SLOTS) * LOGIC_PERIOD)
            slot += STEADY_SLOTS
    edges.append(slot * LOGIC_PERIOD)
    stop = (slot + 1) * LOGIC_PERIOD
    return dict(edges=edges, enable=enable, select=select, modes=modes, stop=stop,
                steady_4g=(first_on + STEADY_AFTER, FIRST_WRITE_SLOT * LOGIC_PERIOD),
                steady_2g=steady_2g)


def logic_clock(edges, vdd):
    """PWL logic clock with 30 ps edges, high for CLOCK_HIGH after each rising edge."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + 30e-12, vdd),
                   (edge + CLOCK_HIGH, vdd), (edge + CLOCK_HIGH + 30e-12, 0.0)]
    return " ".join(f"{time:.5e} {value:.4g}" for time, value in points)


def flop_data(name, node, initial, changes, vdd):
    """PWL data for a kit flop, toggling DATA_LEAD before each of the given clock edges."""
    points = [(0.0, vdd if initial else 0.0)]
    level = initial
    for time in changes:
        points.append((time - DATA_LEAD, vdd if level else 0.0))
        level = not level
        points.append((time - DATA_LEAD + 30e-12, vdd if level else 0.0))
    text = " ".join(f"{time:.5e} {value:.4g}" for time, value in points)
    return f"V{name} {node} 0 PWL({text})\n"


def stimulus(vdd, taps, plan):
    """Included by the deck: tap levels, run length, and the logic clock and flop data."""
    step = 1 / (TAP_GHZ * 1e9 * STEPS_PER_CYCLE)
    tap_dc, tap_peak = taps
    text = "* out bench stimulus, written by benches/out.py\n"
    text += (f".param tap_dc={tap_dc} tap_peak={tap_peak} tap_freq={TAP_GHZ}G "
             f"step={step:.4e} stop={plan['stop']:.4e}\n")
    text += f"VCK sck 0 PWL({logic_clock(plan['edges'], vdd)})\n"
    text += flop_data("DEN", "den", False, plan["enable"], vdd)
    text += flop_data("DSEL", "dsel", False, plan["select"], vdd)
    return text


def gate_delays(t, retimed, gate, level):
    """Time from each rise of the retimed enable to the gate's next rise, which must come
    before the retimed enable falls again."""
    rises = measure.crossings(t, retimed, level, "rise")
    falls = measure.crossings(t, retimed, level, "fall")
    opens = measure.crossings(t, gate, level, "rise")
    if rises.size == 0:
        raise BenchError("the retimed enable never rises")
    delays = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if later.size else t[-1]
        opened = opens[(opens > rise) & (opens < end)]
        if not opened.size:
            raise BenchError(f"the output gate did not open after the enable at {rise * 1e9:.3f} ns")
        delays.append(opened[0] - rise)
    return np.array(delays)


def gate_cycles(delays, modes):
    """Smallest and largest opening delay in clock cycles for each mode."""
    if len(delays) != len(modes):
        raise BenchError(f"{len(delays)} gate openings for {len(modes)} enables")
    periods = {"4g": 1 / (TAP_GHZ * 1e9), "2g": 2 / (TAP_GHZ * 1e9)}
    figures = {}
    for mode, period in periods.items():
        cycles = [delay / period for delay, name in zip(delays, modes) if name == mode]
        if not cycles:
            raise BenchError(f"no enable in {mode} mode")
        figures[f"gate_cycles_min_{mode}"] = min(cycles)
        figures[f"gate_cycles_max_{mode}"] = max(cycles)
    return figures


def steady(t, wave, vdd, window, name):
    """Frequency, duty, swing and both powers over whole cycles inside a window."""
    keep = (t >= window[0]) & (t <= window[1])
    t, out = t[keep], wave["out"][keep]
    rises = measure.crossings(t, out, vdd / 2, "rise")
    if rises.size < 3:
        raise BenchError(f"{name}: {rises.size} rising edges on OUT in the steady window")
    cycles = (rises[0], rises[-1])
    return {f"out_f_ghz_{name}": measure.frequency(t, out, vdd / 2) / 1e9,
            f"out_duty_pct_{name}": duty_pct(t, out, vdd / 2),
            f"out_swing_pct_{name}": swing_pct(t, out, vdd, vdd / 2),
            f"mux_power_mw_{name}": measure.average_power(t, wave["i_mux"][keep], vdd, *cycles) * 1e3,
            f"buf_power_mw_{name}": measure.average_power(t, wave["i_buf"][keep], vdd, *cycles) * 1e3}


def narrowest(t, wave, vdd):
    """Narrowest OUT pulse over the whole run, after checking the gated and the running windows."""
    out, enable = wave["out"], wave["en"]
    gated = check_gated(t, out, enable, vdd / 2)
    running = check_running(t, out, enable, vdd / 2)
    found = pulses(t, out, vdd / 2)
    progress(f"{found.size} pulses, {gated} gated and {running} running windows, "
             f"narrowest {found.min() * 1e12:.1f} ps")
    return float(found.min())


def main():
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    given = os.environ.get("SIGNOFF_DIR") or os.environ.get("OUT_BENCH_DIR")
    workdir = Path(given) if given else ROOT / "build" / "out" / corner
    workdir.mkdir(parents=True, exist_ok=True)
    if corner not in TAPS:
        print(f"out: FAILED: no tap levels for corner {corner}", file=sys.stderr)
        return 1
    progress(f"corner {corner}, VDD {vdd} V, run folder {workdir}")

    # Write the included files and run the deck
    plan = schedule()
    progress(f"{WRITES} output-select writes, {plan['stop'] * 1e9:.0f} ns")
    try:
        spice.write_whole(workdir / "out_models.spice", spice.preamble(workdir))
        spice.write_whole(workdir / "out_stimulus.spice", stimulus(vdd, TAPS[corner], plan))
        spice.run(DECK.read_text(), workdir, "out")
        t, values = spice.read_wrdata(workdir / "out.dat", len(COLUMNS))
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"out: FAILED: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"simulator CPU {used.ru_utime + used.ru_stime:.0f} s")
    wave = dict(zip(COLUMNS, values))

    # Measure each figure group, keeping the others when one fails
    figures, failed = {}, []
    for name, window in (("4g", plan["steady_4g"]), ("2g", plan["steady_2g"])):
        try:
            figures.update(steady(t, wave, vdd, window, name))
        except (BenchError, ValueError) as error:
            failed.append(f"steady {name}: {error}")
    try:
        figures["narrowest_pulse_ps"] = narrowest(t, wave, vdd) * 1e12
    except (BenchError, ValueError) as error:
        failed.append(f"select sequence: {error}")
    try:
        delays = gate_delays(t, wave["eno"], wave["gate"], vdd / 2)
        progress("gate opens " + ", ".join(f"{delay * 1e9:.2f} ns ({mode})"
                                            for delay, mode in zip(delays, plan["modes"]))
                 + " after the retimed enable")
        figures.update(gate_cycles(delays, plan["modes"]))
    except (BenchError, ValueError) as error:
        failed.append(f"output gate: {error}")

    # Print what was measured. A group that failed leaves its figures unprinted, so their
    # rows fail as not measured while the others are still judged.
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for message in failed:
        print(f"out: FAILED: {message}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
