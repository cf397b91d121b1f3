#!/usr/bin/env python3
"""Output path testbench: clk_mux and cml2cmos into the spine load"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, spice  # noqa: E402

TAP_GHZ = 4.0
TAP_DC = 0.55
TAP_PEAK = 0.4
STEPS_PER_CYCLE = 200
SETTLE = 3e-9
STEADY = 4e-9
DELAYS = 8

# Each entry toggles EN (high at the start) or SEL (low at the start) at one logic edge.
# A logic period of five tap cycles moves each change by half a 2 GHz cycle, so the
# 2 GHz enable and disable each meet both halves of the divided clock.
LOGIC_PERIOD = 1.25e-9
SEQUENCE = [(0, "en"), (1, "sel"), (2, "en"), (3, "en"), (5, "en"), (6, "en"), (7, "sel"), (8, "en")]
GATED_AFTER = 1.0e-9

# Wire loads, 2 fF plus 0.2 fF per um of estimated route
WIRE_TAP = 8e-15
WIRE_DIV2 = 8e-15
WIRE_LOGIC = 12e-15
WIRE_MUX = 6e-15
WIRE_SPINE = 6e-15
SPINE = 50e-15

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


def flop_data(name, node, initial, changes, vdd):
    """PWL data for a kit flop, toggling at each of the given times."""
    points = [(0.0, vdd if initial else 0.0)]
    level = initial
    for time in changes:
        points.append((time - 20e-12, vdd if level else 0.0))
        level = not level
        points.append((time + 20e-12, vdd if level else 0.0))
    text = " ".join(f"{time:.5e} {value:.4g}" for time, value in points)
    return f"V{name} {node} 0 PWL({text})\n"


def deck(workdir, vdd, select, enable_changes, select_changes, delay, stop, output):
    """Taps, the CML divider as the 2 GHz driver, kit flops for SEL and EN, mux, buffer, spine."""
    step = 1 / (TAP_GHZ * 1e9 * STEPS_PER_CYCLE)
    text = f"* output path, logic delay {delay * 1e12:.2f} ps\n" + spice.preamble(workdir)
    text += f"""
.option method=trap

* supplies
VDDM vddm 0 {vdd}
VDDB vddb 0 {vdd}
VDD2 vdd2 0 {vdd}
VDDL vddl 0 {vdd}

* tail references, standing for bias_gen's mirror outputs
IBM vddl ibm 100u
IBB vddl ibb 100u
IBD vddl ibd 100u

* DCO source taps through their output impedance
VAP sap 0 SIN({TAP_DC} {TAP_PEAK} {TAP_GHZ}G 0 0 0)
VAN san 0 SIN({TAP_DC} {TAP_PEAK} {TAP_GHZ}G 0 0 180)
XRAP sap ap 0 rppd w=2u l=1.5u b=0
XRAN san an 0 rppd w=2u l=1.5u b=0
CWAP ap 0 {WIRE_TAP}
CWAN an 0 {WIRE_TAP}

* divide-by-2 with the Johnson counter as its other load
XDIV2 vdd2 0 ap an d2p d2n ibd cml_div2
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
VCK sck 0 PULSE(0 {vdd} {delay} 30p 30p {LOGIC_PERIOD / 2 - 30e-12} {LOGIC_PERIOD})
XBCK lck sck vddl 0 sg13g2_buf_4
"""
    text += flop_data("DEN", "den", True, [time - LOGIC_PERIOD / 2 for time in enable_changes], vdd)
    text += flop_data("DSEL", "dsel", select, [time - LOGIC_PERIOD / 2 for time in select_changes], vdd)
    text += f"""XBEN denb den vddl 0 sg13g2_buf_4
XBSEL dselb dsel vddl 0 sg13g2_buf_4
XFEN en en_n lck denb vddl vddl 0 sg13g2_dfrbp_1
XFSEL sel sel_n lck dselb vddl vddl 0 sg13g2_dfrbp_1
CWEN en 0 {WIRE_LOGIC}
CWSEL sel 0 {WIRE_LOGIC}

* output path into the spine
XMUX vddm 0 ap an d2p d2n sel en mp mn ibm clk_mux
CWMP mp 0 {WIRE_MUX}
CWMN mn 0 {WIRE_MUX}
XBUF vddb 0 mp mn ibb out cml2cmos
CSPINE out 0 {SPINE}
CWOUT out 0 {WIRE_SPINE}

.tran {step:.4e} {stop:.4e} 0 {step:.4e}
.control
run
wrdata {output} v(out) i(VDDM) i(VDDB) v(en) v(sel)
.endc
.end
"""
    return text


def simulate(workdir, name, **settings):
    output = f"{name}.dat"
    spice.run(deck(workdir, output=output, **settings), workdir, name)
    t, values = spice.read_wrdata(Path(workdir) / output, len(COLUMNS))
    return t, dict(zip(COLUMNS, values))


def steady(workdir, vdd, select):
    """Enabled output at one select setting: frequency, duty, swing and both powers."""
    t, wave = simulate(workdir, f"steady_{select}", vdd=vdd, select=bool(select),
                       enable_changes=[], select_changes=[], delay=0.0, stop=SETTLE + STEADY)
    keep = t >= SETTLE
    t, out = t[keep], wave["out"][keep]
    rises = measure.crossings(t, out, vdd / 2, "rise")
    if rises.size < 3:
        raise BenchError(f"SEL = {select}: {rises.size} rising edges on OUT after settling")
    window = (rises[0], rises[-1])
    return dict(f=measure.frequency(t, out, vdd / 2), duty=duty_pct(t, out, vdd / 2),
                swing=swing_pct(t, out, vdd, vdd / 2),
                mux=measure.average_power(t, wave["i_mux"][keep], vdd, *window),
                buf=measure.average_power(t, wave["i_buf"][keep], vdd, *window))


def changes(first):
    """Times of the enable and select changes of SEQUENCE, from the first logic edge."""
    enable = [first + cycle * LOGIC_PERIOD for cycle, signal in SEQUENCE if signal == "en"]
    select = [first + cycle * LOGIC_PERIOD for cycle, signal in SEQUENCE if signal == "sel"]
    return enable, select


def narrowest(workdir, vdd):
    """Narrowest OUT pulse over the select sequence at DELAYS logic delays in one tap cycle."""
    tap_period = 1 / (TAP_GHZ * 1e9)
    first = SETTLE + LOGIC_PERIOD
    enable_changes, select_changes = changes(first)
    stop = first + (SEQUENCE[-1][0] + 2) * LOGIC_PERIOD
    widths = []
    for k in range(DELAYS):
        delay = k * tap_period / DELAYS
        progress(f"select sequence with logic delay {delay * 1e12:.2f} ps")
        t, wave = simulate(workdir, f"change_{k}", vdd=vdd, select=False,
                           enable_changes=enable_changes, select_changes=select_changes,
                           delay=delay, stop=stop)
        keep = t >= SETTLE
        gated = check_gated(t[keep], wave["out"][keep], wave["en"][keep], vdd / 2)
        found = pulses(t[keep], wave["out"][keep], vdd / 2)
        if found.size < 20:
            raise BenchError(f"delay {delay * 1e12:.2f} ps: only {found.size} pulses on OUT")
        progress(f"  {found.size} pulses, {gated} gated windows, narrowest {found.min() * 1e12:.1f} ps")
        widths.append(found.min())
    return measure.worst(widths, "min")[0]


def main():
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    workdir = Path(os.environ.get("OUT_BENCH_DIR", f"/tmp/work/out/{corner}"))
    workdir.mkdir(parents=True, exist_ok=True)
    progress(f"corner {corner}, VDD {vdd} V, run folder {workdir}")
    try:
        figures = {}
        for select, suffix in ((0, "4g"), (1, "2g")):
            progress(f"steady output, SEL = {select}")
            found = steady(workdir, vdd, select)
            figures[f"out_f_ghz_{suffix}"] = found["f"] / 1e9
            figures[f"out_duty_pct_{suffix}"] = found["duty"]
            figures[f"out_swing_pct_{suffix}"] = found["swing"]
            figures[f"mux_power_mw_{suffix}"] = found["mux"] * 1e3
            figures[f"buf_power_mw_{suffix}"] = found["buf"] * 1e3
        figures["narrowest_pulse_ps"] = narrowest(workdir, vdd) * 1e12
    except (spice.SimulationError, BenchError, ValueError, OSError) as error:
        print(f"out: FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
