#!/usr/bin/env python3
"""Output path testbench: clk_mux and cml2cmos into the spine load"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, spice  # noqa: E402

# DCO source taps at the default bias code, mid band: DC level and peak a side in volts,
# from a 25 ns transient of the dco level with its tap loads at each corner
TAPS = {"tt": (0.61, 0.38), "ss": (0.52, 0.32), "ff": (0.69, 0.40)}
TAP_GHZ = 4.0
STEPS_PER_CYCLE = 100

# Timing of the single transient
SETTLE = 4e-9
STEADY = 4e-9
LOGIC_PERIOD = 1.5e-9
CLOCK_HIGH = 0.4e-9
DATA_LEAD = 0.3e-9
WRITES = 16
PHASES = 8
STEADY_SLOTS = 3
GATED_AFTER = 1.2e-9
MIN_RISES = 2

# Wire loads, 2 fF plus 0.2 fF per um of estimated route
WIRE_TAP = 8e-15
WIRE_DIV2 = 8e-15
WIRE_LOGIC = 12e-15
WIRE_BIAS = 12e-15
WIRE_MUX = 6e-15
WIRE_SPINE = 6e-15

# Spine load, a cap_cmim of about 50 fF
SPINE_SIDE_UM = 5.77

COLUMNS = ["out", "i_mux", "i_buf", "en", "sel"]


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
    """Logic clock edges and the flop data for the output-select writes.

    Each write takes three logic cycles: EN off, SEL toggled, EN on. Writes alternate
    between the modes, so every pair of writes disables and enables once in each mode.
    The n-th edge of each kind is delayed by n/phases of the clock it meets, a 4 GHz
    period in 4 GHz mode and a 2 GHz period in 2 GHz mode.
    """
    if writes < 2 or writes % 2 or phases < 1:
        raise ValueError(f"need an even number of writes and at least one phase, got {writes}, {phases}")
    tap_period = 1 / (TAP_GHZ * 1e9)
    slot = int(round((SETTLE + STEADY) / LOGIC_PERIOD)) + 1
    edges = [k * LOGIC_PERIOD for k in range(1, slot)]
    enable, select = [], []
    steady_2g = None
    for write in range(writes):
        index = (write // 2) % phases
        off_period = tap_period if write % 2 == 0 else 2 * tap_period
        on_period = 2 * tap_period if write % 2 == 0 else tap_period
        times = [slot * LOGIC_PERIOD + index * off_period / phases,
                 (slot + 1) * LOGIC_PERIOD,
                 (slot + 2) * LOGIC_PERIOD + index * on_period / phases]
        edges += times
        enable += [times[0], times[2]]
        select.append(times[1])
        slot += 3
        if write == 0:
            # Keep the first 2 GHz enable running for the steady figures
            edges += [(slot + k) * LOGIC_PERIOD for k in range(STEADY_SLOTS)]
            steady_2g = (times[2] + SETTLE / 2, (slot + STEADY_SLOTS) * LOGIC_PERIOD)
            slot += STEADY_SLOTS
    stop = (slot + 1) * LOGIC_PERIOD
    return dict(edges=edges, enable=enable, select=select, stop=stop,
                steady_4g=(SETTLE, SETTLE + STEADY), steady_2g=steady_2g)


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


def deck(workdir, vdd, taps, plan, output):
    """Taps, bias_gen, the CML divider as the 2 GHz driver, kit flops for SEL and EN, mux, buffer, spine."""
    step = 1 / (TAP_GHZ * 1e9 * STEPS_PER_CYCLE)
    tap_dc, tap_peak = taps
    text = "* output path select sequence\n" + spice.preamble(workdir)
    text += f"""
.option method=trap

* supplies
VDDM vddm 0 {vdd}
VDDB vddb 0 {vdd}
VDD2 vdd2 0 {vdd}
VDDL vddl 0 {vdd}

* bias generator, enabled as in the PLL, its DCO output into a tail diode
XTIE biasen vddl 0 sg13g2_tiehi
XBIAS vddl 0 biasen idco idiv imux ibuf bias_gen
XLDCO idco idco 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
CWDCO idco 0 {WIRE_BIAS}
CWDIV idiv 0 {WIRE_BIAS}
CWMUX imux 0 {WIRE_BIAS}
CWBUF ibuf 0 {WIRE_BIAS}

* DCO source taps through their output impedance
VAP sap 0 SIN({tap_dc} {tap_peak} {TAP_GHZ}G 0 0 0)
VAN san 0 SIN({tap_dc} {tap_peak} {TAP_GHZ}G 0 0 180)
XRAP sap ap 0 rppd w=2u l=1.5u b=0
XRAN san an 0 rppd w=2u l=1.5u b=0
CWAP ap 0 {WIRE_TAP}
CWAN an 0 {WIRE_TAP}

* divide-by-2 with the Johnson counter as its other load
XDIV2 vdd2 0 ap an d2p d2n idiv cml_div2
CWDP d2p 0 {WIRE_DIV2}
CWDN d2n 0 {WIRE_DIV2}
X16 vdd2 0 d2p d2n restart div divb s0 s1 s2 s3 s4 s5 s6 s7 tspc_div16
VRS srs 0 0
XBRS restart srs vddl 0 sg13g2_buf_4
CWDV div 0 {WIRE_DIV2}
CWDB divb 0 {WIRE_DIV2}

* Start the divider off balance
* A matched latch pair has a metastable DC solution that a noiseless transient never leaves.
.ic v(d2p)={vdd} v(d2n)={vdd - 0.4}

* logic clock and the select and enable flops
VCK sck 0 PWL({logic_clock(plan["edges"], vdd)})
XBCK lck sck vddl 0 sg13g2_buf_4
"""
    text += flop_data("DEN", "den", True, plan["enable"], vdd)
    text += flop_data("DSEL", "dsel", False, plan["select"], vdd)
    text += f"""XBEN denb den vddl 0 sg13g2_buf_4
XBSEL dselb dsel vddl 0 sg13g2_buf_4
XFEN en en_n lck denb vddl vddl 0 sg13g2_dfrbp_1
XFSEL sel sel_n lck dselb vddl vddl 0 sg13g2_dfrbp_1
CWEN en 0 {WIRE_LOGIC}
CWSEL sel 0 {WIRE_LOGIC}

* output path into the spine
XMUX vddm 0 ap an d2p d2n sel en mp mn imux clk_mux
CWMP mp 0 {WIRE_MUX}
CWMN mn 0 {WIRE_MUX}
XBUF vddb 0 mp mn ibuf out cml2cmos
XSPINE out 0 cap_cmim w={SPINE_SIDE_UM}u l={SPINE_SIDE_UM}u
CWOUT out 0 {WIRE_SPINE}

.tran {step:.4e} {plan["stop"]:.4e} 0 {step:.4e}
.control
run
wrdata {output} v(out) i(VDDM) i(VDDB) v(en) v(sel)
.endc
.end
"""
    return text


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


def narrowest(t, wave, vdd, start):
    """Narrowest OUT pulse from start on, after checking the gated and the running windows."""
    keep = t >= start
    t, out, enable = t[keep], wave["out"][keep], wave["en"][keep]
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

    # Run the one transient
    plan = schedule()
    progress(f"{WRITES} output-select writes, {plan['stop'] * 1e9:.0f} ns")
    try:
        spice.run(deck(workdir, vdd, TAPS[corner], plan, "out.dat"), workdir, "out")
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
        figures["narrowest_pulse_ps"] = narrowest(t, wave, vdd, SETTLE) * 1e12
    except (BenchError, ValueError) as error:
        failed.append(f"select sequence: {error}")

    # Print what was measured. A group that failed leaves its figures unprinted, so their
    # rows fail as not measured while the others are still judged.
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for message in failed:
        print(f"out: FAILED: {message}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
