#!/usr/bin/env python3
"""Output path testbench: clk_mux and cml2cmos into the spine load"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import spice  # noqa: E402

TAP_GHZ = 4.0
DIVIDED_GHZ = 2.0
LOGIC_PERIOD = 1e-9
STEP = 2e-12
DELAYS = 8
SETTLE = 3e-9


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"out: {message}", file=sys.stderr, flush=True)


def crossings(t, v, level, edge):
    """Times where v crosses level on the given edge, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if edge == "rise":
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def pulses(t, v, level):
    """Widths of the high and low pulses between consecutive crossings of level."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    return np.diff(edges)


def frequency_and_duty(t, v, level):
    """Mean frequency and high-time duty cycle over whole cycles between rising edges."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) < 3:
        raise BenchError(f"only {len(rises)} rising crossings of {level:.3f} V, no clock")
    span = rises[-1] - rises[0]
    cycles = len(rises) - 1
    periods = np.diff(rises)
    if np.any(np.abs(periods - np.median(periods)) > 0.2 * np.median(periods)):
        raise BenchError("irregular cycles on the output, runt or missing edges")
    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    high = np.sum(inside - rises[:-1])
    return cycles / span, 100.0 * high / span


def mean_power(t, current, vdd, start, stop):
    """Average supply power between start and stop from a source current."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 10:
        raise BenchError("too few points for the power window")
    energy = np.trapezoid(-current[keep], t[keep]) * vdd
    return energy / (t[keep][-1] - t[keep][0])


def edge_times(first, count, delay):
    return [first + k * LOGIC_PERIOD + delay for k in range(count)]


def data_source(name, node, initial, changes, vdd):
    """PWL data for a kit flop, toggling at each of the given times."""
    points = [(0.0, vdd if initial else 0.0)]
    level = initial
    for time in changes:
        points.append((time - 20e-12, vdd if level else 0.0))
        level = not level
        points.append((time + 20e-12, vdd if level else 0.0))
    text = " ".join(f"{time:.4e} {value:.4g}" for time, value in points)
    return f"V{name} {node} 0 PWL({text})\n"


def preamble(workdir):
    """Include lines, leaving out the coil model where it has not been written yet."""
    text = spice.preamble(workdir)
    if not os.environ.get("SIGNOFF_HEADER") and not spice.COIL.exists():
        head = Path(workdir) / "header.spice"
        lines = [line for line in head.read_text().splitlines() if str(spice.COIL) not in line]
        head.write_text("\n".join(lines) + "\n")
        text = "\n".join(line for line in text.splitlines() if str(spice.COIL) not in line) + "\n"
    return text


def deck(workdir, vdd, select, enable_changes, select_changes, delay, stop, output):
    """Testbench deck: tap and CML sources, kit flops for SEL and EN, mux, buffer, load."""
    cml_period = 1 / (DIVIDED_GHZ * 1e9)
    cml_edge = 30e-12
    cml_width = cml_period / 2 - cml_edge
    text = f"* output path, delay {delay * 1e12:.2f} ps\n" + preamble(workdir)
    text += f"""
.option method=trap
.param vdd={vdd}

* supplies
VDDM vddm 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}

* bias currents standing for the bias_gen mirror outputs
IBM vddl ibm 100u
IBB vddl ibb 100u

* DCO source taps through their output impedance
VAP sap 0 SIN(0.55 0.4 {TAP_GHZ}G 0 0 0)
VAN san 0 SIN(0.55 0.4 {TAP_GHZ}G 0 0 180)
XRAP sap ap 0 rppd w=2u l=1.5u b=0
XRAN san an 0 rppd w=2u l=1.5u b=0
CWAP ap 0 12f
CWAN an 0 12f

* divided CML clock through its load resistance
VBP sbp 0 PULSE({vdd - 0.4} {vdd} 0 {cml_edge} {cml_edge} {cml_width} {cml_period})
VBN sbn 0 PULSE({vdd} {vdd - 0.4} 0 {cml_edge} {cml_edge} {cml_width} {cml_period})
XRBP sbp bp 0 rppd w=1u l=3.6u b=0
XRBN sbn bn 0 rppd w=1u l=3.6u b=0
CWBP bp 0 12f
CWBN bn 0 12f

* logic clock and the select and enable flops
VCK sck 0 PULSE(0 {vdd} {delay} 30p 30p {LOGIC_PERIOD / 2 - 30e-12} {LOGIC_PERIOD})
XBCK lck sck vddl 0 sg13g2_buf_4
"""
    text += data_source("DEN", "den", True, [time - LOGIC_PERIOD / 2 for time in enable_changes], vdd)
    text += data_source("DSEL", "dsel", select, [time - LOGIC_PERIOD / 2 for time in select_changes], vdd)
    text += """XBEN denb den vddl 0 sg13g2_buf_4
XBSEL dselb dsel vddl 0 sg13g2_buf_4
XFEN en en_n lck denb vddl vddl 0 sg13g2_dfrbp_1
XFSEL sel sel_n lck dselb vddl vddl 0 sg13g2_dfrbp_1
CWEN en 0 12f
CWSEL sel 0 12f

* output path
XMUX vddm 0 ap an bp bn sel en mp mn ibm clk_mux
CWMP mp 0 6f
CWMN mn 0 6f
XBUF vddb 0 mp mn ibb out cml2cmos
XCL out 0 cap_cmim w=5.7u l=5.7u
CWOUT out 0 6f

"""
    text += f""".tran {STEP} {stop} 0 {STEP}
.control
run
wrdata {output} v(out) i(VDDM) i(VDDB) v(en) v(sel)
.endc
.end
"""
    return text


def simulate(workdir, name, **settings):
    output = f"{name}.dat"
    text = deck(workdir, output=output, **settings)
    spice.run(text, workdir, name)
    t, (out, mux_current, buf_current, _, _) = spice.read_wrdata(Path(workdir) / output, 5)
    return t, out, mux_current, buf_current


def steady(workdir, vdd, select):
    """Enabled output at one select setting: frequency, duty and both powers."""
    stop = SETTLE + 4e-9
    t, out, mux_current, buf_current = simulate(
        workdir, f"steady_{select}", vdd=vdd, select=bool(select), enable_changes=[],
        select_changes=[], delay=0.0, stop=stop)
    keep = t >= SETTLE
    frequency, duty = frequency_and_duty(t[keep], out[keep], vdd / 2)
    rises = crossings(t[keep], out[keep], vdd / 2, "rise")
    mux_power = mean_power(t, mux_current, vdd, rises[0], rises[-1])
    buf_power = mean_power(t, buf_current, vdd, rises[0], rises[-1])
    return frequency, duty, mux_power, buf_power


def narrowest(workdir, vdd):
    """Narrowest OUT pulse over select changes made at eight logic-clock delays."""
    tap_period = 1 / (TAP_GHZ * 1e9)
    start = 4e-9
    enable_changes = [start, start + 2e-9, start + 4e-9, start + 6e-9]
    select_changes = [start + 1e-9, start + 5e-9]
    stop = start + 8e-9
    widths = []
    for k in range(DELAYS):
        delay = k * tap_period / DELAYS
        progress(f"select change with logic delay {delay * 1e12:.2f} ps")
        t, out, _, _ = simulate(
            workdir, f"change_{k}", vdd=vdd, select=False, enable_changes=enable_changes,
            select_changes=select_changes, delay=delay, stop=stop)
        keep = t >= SETTLE
        found = pulses(t[keep], out[keep], vdd / 2)
        if len(found) < 10:
            raise BenchError(f"delay {delay * 1e12:.2f} ps: only {len(found)} pulses on OUT")
        widths.append(found.min())
    return min(widths)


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
            frequency, duty, mux_power, buf_power = steady(workdir, vdd, select)
            figures[f"out_f_ghz_{suffix}"] = frequency / 1e9
            figures[f"out_duty_pct_{suffix}"] = duty
            figures[f"mux_power_mw_{suffix}"] = mux_power * 1e3
            figures[f"buf_power_mw_{suffix}"] = buf_power * 1e3
        figures["narrowest_pulse_ps"] = narrowest(workdir, vdd) * 1e12
    except (spice.SimulationError, BenchError, OSError) as error:
        print(f"out: FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
