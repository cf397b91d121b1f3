#!/usr/bin/env python3
"""Divider testbench"""

import argparse
import os
import re
import resource
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, spice  # noqa: E402

RATIO = 32
STEPS_PER_CYCLE = 50
BAND_LOW = 3.5e9
BAND_HIGH = 4.6e9
LOCK_FREQUENCY = 4.0e9
REST_TIME = 100e-9
REST_STEP = 50e-12

# Restart held from the start, so every run counts from state 0 at a known clock
RELEASE = 1.3e-9
BAND_CLOCKS = 18.5
FLOOR_CLOCKS = 12.5
FLOOR_STEPS = 4

# Illegal start, recovery bound from the search of all 256 states
ILLEGAL_START = "01000000"
RECOVERY_CLOCKS = 13
ILLEGAL_CLOCKS = RECOVERY_CLOCKS + 17.5

# DCO at the default bias code, mid band; at ss the taps read 0.251 V peak from 3 to 4 ns and
# 0.260 V from 4 to 5 ns, and settle near 8 ns
DCO_BIAS_CODE = 10
DCO_STOP = 8e-9
DCO_WINDOW = 1e-9
DCO_SETTLED = 0.03
DCO_STEP = 5e-12
# Peak current of the kick that starts the DCO, 0.75 pC in its 50 ps
KICK = 15e-3

# Lock placement
LOCK_TOLERANCE = 3e-12
LOCK_ATTEMPTS = 2
LOCK_TAIL = 1.2e-9
LATCH_READ = 0.6e-9
EDGE = 30e-12

# sg13g2_dfrbp_1 setup and hold window at the smallest slews, from the kit's Liberty
# (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C). D must not change between the
# first and the second time before the clock, for either direction of D.
LATCH_WINDOW = {"tt": (115e-12, 32e-12), "ss": (188e-12, 46e-12), "ff": (73e-12, 22e-12)}

# Wire loads, 2 fF plus 0.2 fF per um of estimated route, as in the PLL levels
WIRE_TAP = 22e-15
WIRE_DIV2 = 8e-15
WIRE_DIV = 8e-15
WIRE_STATE = 12e-15
WIRE_MUX = 6e-15
WIRE_BIAS = 12e-15

NEEDED_CELLS = ["cml_div2", "tspc_div16", "bias_gen", "clk_mux", "strongarm",
                "colpitts_core", "coarse_bank", "fine_bank"]

# Johnson states S0..S7 as bit strings, all zeros first
LEGAL = ["1" * k + "0" * (8 - k) for k in range(8)] + ["0" * k + "1" * (8 - k) for k in range(8)]

COLUMNS = ["tapp", "tapn", "d2p", "d2n", "div", "divb", "ck"] + [f"s{k}" for k in range(8)] + \
    ["i2", "i16", "itail", "restart", "refsrc", "refb", "lclk"] + [f"q{k}" for k in range(8)]


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"div: {message}", file=sys.stderr, flush=True)


# Measurements

def edges_with_hysteresis(v, low, high):
    """Number of full transitions of v between the bands below low and above high."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size == 0 or not np.all(np.isfinite(v)):
        raise BenchError("edge count needs a finite, non-empty 1-D signal")
    if not low < high:
        raise BenchError(f"hysteresis band {low} to {high} is empty")
    state = np.where(v >= high, 1, np.where(v <= low, -1, 0))
    settled = state[state != 0]
    if settled.size == 0:
        return 0
    return int(np.count_nonzero(settled[1:] != settled[:-1]))


def whole_periods(edges, period):
    """Each interval between edges in units of period."""
    return np.diff(np.asarray(edges, dtype=float)) / period


def johnson_recovery(states):
    """Index of the first sample from which every state is legal and follows the Johnson loop.

    Returns None when the record never settles into the loop.
    """
    for start in range(len(states)):
        tail = states[start:]
        if len(tail) < 2:
            return None
        if all(s in LEGAL for s in tail) and all(
                LEGAL.index(b) == (LEGAL.index(a) + 1) % 16 for a, b in zip(tail, tail[1:])):
            return start
    return None


def counting_run(states):
    """Number of states from the first on that follow the Johnson loop one step at a time."""
    if not states or states[0] not in LEGAL:
        return 0
    count = 1
    for a, b in zip(states, states[1:]):
        if b not in LEGAL or LEGAL.index(b) != (LEGAL.index(a) + 1) % 16:
            break
        count += 1
    return count


def tap_level(t, v, start, stop):
    """Mid level and peak a side of a tap between start and stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(v[inside])):
        raise BenchError(f"no finite tap samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    high, low = v[inside].max(), v[inside].min()
    return float((high + low) / 2), float((high - low) / 2)


def latch_margins(clock, changes, window):
    """Setup and hold margins of one latch clock edge against the state changes around it.

    window holds the times before the clock at which the flop's forbidden interval opens
    and closes. The changes on either side of the interval's centre are the nearest ones.
    """
    opens, closes = window
    if not opens > closes:
        raise BenchError(f"latch window opens at {opens} and closes at {closes} before the clock")
    changes = np.asarray(changes, dtype=float)
    if changes.ndim != 1 or not np.all(np.isfinite(changes)) or not np.isfinite(clock):
        raise BenchError("latch margins need finite times")
    centre = clock - (opens + closes) / 2
    before = changes[changes <= centre]
    after = changes[changes > centre]
    if before.size == 0 or after.size == 0:
        raise BenchError("no state change on one side of the latch clock")
    return float((clock - opens) - before.max()), float(after.min() - (clock - closes))


def lowest_passing(passes, low, high, steps):
    """Bisect between a failing low and a passing high value; the lowest value that passed."""
    if not low < high:
        raise BenchError(f"bisection bracket {low} to {high} is empty")
    if int(steps) != steps or steps < 1:
        raise BenchError(f"bisection needs a whole number of steps, got {steps}")
    for _ in range(int(steps)):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def passes_everywhere(ends, check):
    """True when check passes at every end. A failing end moves to the front of ends."""
    if not ends:
        raise BenchError("no band ends to check")
    for end in list(ends):
        if not check(end):
            ends.remove(end)
            ends.insert(0, end)
            return False
    return True


def dco_ports(text):
    """Port names of the dco subcircuit in a netlist."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+dco\s+([^\n]*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("no .subckt dco in the dco level")
    return match.group(1).split()


def dco_pins(ports, bias, coarse=None, fine=None):
    """Bench node for each dco port at the given codes: by default mid coarse code and half the
    fine bank."""
    groups = {}
    for port in ports:
        match = re.fullmatch(r"([BCF])(\d+)", port, re.IGNORECASE)
        if match:
            groups.setdefault(match.group(1).upper(), []).append(int(match.group(2)))
    if set(groups) != {"B", "C", "F"}:
        raise BenchError(f"dco ports lack a bias, coarse or fine group: {' '.join(ports)}")
    if bias >= 2 ** len(groups["B"]) or bias < 0:
        raise BenchError(f"bias code {bias} does not fit {len(groups['B'])} bits")
    fine = len(groups["F"]) // 2 if fine is None else fine
    if not 0 <= fine <= len(groups["F"]):
        raise BenchError(f"fine code {fine} does not fit {len(groups['F'])} units")
    codes = {"B": bias, "C": 2 ** (len(groups["C"]) - 1) if coarse is None else coarse}
    if not 0 <= codes["C"] < 2 ** len(groups["C"]):
        raise BenchError(f"coarse code {coarse} does not fit {len(groups['C'])} bits")
    fixed = {"VDD": "vddo", "VSS": "0", "GP": "gp", "GN": "gn", "SP": "tapp", "SN": "tapn",
             "IBIAS": "idco", "FAST": "fast", "CLK": "dcock"}
    nodes = []
    for port in ports:
        name = port.upper()
        if name in fixed:
            nodes.append(fixed[name])
            continue
        match = re.fullmatch(r"([BCF])(\d+)", name)
        if not match:
            raise BenchError(f"dco port {port} has no bench node")
        group, index = match.group(1), int(match.group(2))
        if group == "F":
            level = index < fine
        else:
            level = (codes[group] >> index) & 1
        nodes.append("vddo" if level else "0")
    return nodes


# Decks

def needed_cells():
    """Fail early when the leaf netlist lacks a cell that this bench instantiates."""
    text = spice.netlist(WORKDIR).read_text()
    names = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    missing = [cell for cell in NEEDED_CELLS if cell not in names]
    if missing:
        raise BenchError(f"the leaf netlist lacks {', '.join(missing)}; "
                         f"the div bench's cell list must name them")


def deck(stop, step, source, latches=False, reference=None, restart=None, initial="", centred=True,
         kick=KICK):
    """Dividers with bias_gen, clk_mux and the detector as loads, and the state latches or their inputs.

    source is ("sine", frequency, amplitude, level), ("rest", level) or ("dco", pins), and kick
    the peak of the charge pulse that starts the DCO.
    """
    levels = ["dco", "detector", "pll_analog"] if source[0] == "dco" else ["detector", "pll_analog"]
    # Solve the DCO's deck with KLU, which halves its run and fails only on nodesets, of which it has none
    solver = ".option method=trap klu" if source[0] == "dco" else ".option method=trap"
    lines = ["* divider chain", spice.preamble(WORKDIR, levels=levels), solver]

    # Supplies, one for each block
    lines += ["VDD2 vdd2 0 {vdd}", "VDD16 vdd16 0 {vdd}", "VDDM vddm 0 {vdd}",
              "VDDL vddl 0 {vdd}", "VDDB vddb 0 {vdd}"]

    # Bias generator, enabled as in the PLL
    lines += ["XTIE biasen vddb 0 sg13g2_tiehi",
              "XBIAS vddb 0 biasen idco idiv imux ibuf fast bias_gen"]
    lines += [f"CW{name} {name} 0 {WIRE_BIAS}" for name in ("idco", "idiv", "imux", "ibuf", "fast")]
    lines += ["* reference input of cml2cmos",
              "XLBUF ibuf ibuf 0 0 sg13_lv_nmos w=4u l=0.26u ng=2"]

    # Taps: the DCO itself, or a source through a low rppd standing for the tap's impedance
    if source[0] == "dco":
        lines += ["VDDO vddo 0 {vdd}", f"XDCO {' '.join(source[1])} dco",
                  "* bank clock from a kit inverter, three edges and then low so the flops hold",
                  "VCKIN dcockin 0 PULSE({vdd} 0 0.3n 50p 50p 0.45n 1n 3)",
                  "XCKBUF dcock dcockin vddo 0 sg13g2_inv_1", "CWCK dcock 0 6f",
                  "* start-up kick into the tank, as in the dco bench",
                  f"IKICK gn gp PULSE(0 {kick:.4g} 50p 20p 20p 30p)"]
    else:
        lines += ["* stands for the DCO tail reference",
                  "XLDCO idco idco 0 0 sg13_lv_nmos w=10.5u l=0.35u ng=2"]
        if source[0] == "sine":
            _, frequency, amplitude, level = source
            lines += [f"VTP srcp 0 SIN({level:.4f} {amplitude:.4f} {frequency:.6g} 0 0 0)",
                      f"VTN srcn 0 SIN({level:.4f} {amplitude:.4f} {frequency:.6g} 0 0 180)"]
        else:
            lines += [f"VTP srcp 0 {source[1]:.4f}", f"VTN srcn 0 {source[1]:.4f}"]
        lines += ["XRTP srcp tapp 0 rppd w=10u l=1u b=0", "XRTN srcn tapn 0 rppd w=10u l=1u b=0",
                  f"CWTP tapp 0 {WIRE_TAP}", f"CWTN tapn 0 {WIRE_TAP}"]

    # Dividers and the output mux on the taps and the 2 GHz outputs
    lines += ["X2 vdd2 0 tapp tapn d2p d2n idiv cml_div2",
              f"CWD2P d2p 0 {WIRE_DIV2}", f"CWD2N d2n 0 {WIRE_DIV2}",
              "X16 vdd16 0 d2p d2n restart div divb s0 s1 s2 s3 s4 s5 s6 s7 tspc_div16",
              f"CWDIV div 0 {WIRE_DIV}", f"CWDIVB divb 0 {WIRE_DIV}",
              "XSEL sel vddm 0 sg13g2_tielo", "XEN en vddm 0 sg13g2_tiehi",
              "XMUX vddm 0 tapp tapn d2p d2n sel en mxp mxn imux mxe clk_mux",
              f"CWMXP mxp 0 {WIRE_MUX}", f"CWMXN mxn 0 {WIRE_MUX}", f"CWMXE mxe 0 {WIRE_MUX}"]

    # Restart from a kit buffer
    lines += [f"VRS rsrc 0 {restart or 0}", "XBRS restart rsrc vddl 0 sg13g2_buf_4"]

    # Reference through rppd into the detector level
    lines += [f"VREF refsrc 0 {reference or 0}", "XRREF refsrc ref 0 rppd w=0.5u l=1u b=0",
              "XRSTB rstb vddl 0 sg13g2_tiehi",
              "XDET vddl 0 ref div divb rstb refl early pll_detector"]

    # State latches, or the input pair each latch presents to its D net
    lines += [f"CWS{k} s{k} 0 {WIRE_STATE}" for k in range(8)]
    states = " ".join(f"s{k}" for k in range(8))
    if latches:
        lines.append(f"XSTATE vddl 0 refl rstb {states} {' '.join(f'q{k}' for k in range(8))} "
                     "pll_state_latch")
    else:
        for k in range(8):
            lines += [f"XDN{k} pin{k} s{k} 0 0 sg13_lv_nmos w=0.42u l=0.13u",
                      f"XDP{k} pin{k} s{k} vddl vddl sg13_lv_pmos w=0.42u l=0.13u"]

    # Start the latches off balance
    # A matched latch pair has a metastable DC solution that a noiseless transient never leaves.
    # With a clock running, the outputs start at their mid level instead, so the counter's
    # AC-coupled input starts centred and counts from the first cycles.
    lines += [".ic v(x2.qmp)={vdd} v(x2.qmn)={vdd-0.3}"]
    if centred:
        lines += [".ic v(d2p)={vdd-0.2} v(d2n)={vdd-0.2}"]
    else:
        lines += [".ic v(d2p)={vdd} v(d2n)={vdd-0.3}"]
    if initial:
        lines.append(initial)

    # Probes, with a spare probe in the latch columns where the latches are absent
    probes = ["v(tapp)", "v(tapn)", "v(d2p)", "v(d2n)", "v(div)", "v(divb)", "v(x16.ck)"] + \
        [f"v(s{k})" for k in range(8)] + \
        ["i(vdd2)", "i(vdd16)", "@n.x2.xm1.nsg13_lv_nmos[ids]", "v(restart)", "v(refsrc)",
         "v(xdet.refb)"]
    probes += ["v(xstate.lclk)"] + [f"v(q{k})" for k in range(8)] if latches else \
        ["v(refsrc)"] * 9
    lines += [".save " + " ".join(dict.fromkeys(probes)), ".control",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata wave.dat {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, text):
    workdir = WORKDIR / name
    workdir.mkdir(parents=True, exist_ok=True)
    spice.run(text, workdir, name)
    t, values = spice.read_wrdata(workdir / "wave.dat", len(COLUMNS))
    return t, dict(zip(COLUMNS, values))


def restart_pulse(*spans):
    """PWL for the restart source, high over each (start, stop) span."""
    points = ["0 {vdd}"] if spans and spans[0][0] == 0 else ["0 0"]
    for start, stop in spans:
        if start > 0:
            points += [f"{start:.4e} 0", f"{start + EDGE:.4e} {{vdd}}"]
        points += [f"{stop:.4e} {{vdd}}", f"{stop + EDGE:.4e} 0"]
    return "PWL(" + " ".join(points) + ")"


def reference_pulse(crossing, vdd):
    """Reference source with 30 ps edges, crossing mid-rail upward at crossing and every 8 ns before."""
    period = RATIO / LOCK_FREQUENCY
    start = crossing - EDGE / 2
    first = start - period * np.floor(start / period)
    return f"PULSE(0 {vdd} {first:.5e} {EDGE} {EDGE} {period / 2 - EDGE:.5e} {period:.5e})"


# Cases

def state_samples(t, wave, vdd):
    """S0..S7 at each rising clock edge, that is the state just before each update."""
    ticks = measure.crossings(t, wave["ck"], vdd / 2, "rise")
    return ["".join("1" if np.interp(x, t, wave[f"s{k}"]) > vdd / 2 else "0" for k in range(8))
            for x in ticks], ticks


def check_division(t, wave, vdd, frequency, clocks, label):
    """Division by 2 and the Johnson count from state 0 over the given clocks after release."""
    period = 1 / frequency

    # CML output and counter clock: every interval two input periods
    div2 = measure.crossings(t, wave["d2p"] - wave["d2n"], 0.0, "rise")
    ticks = measure.crossings(t, wave["ck"], vdd / 2, "rise")
    div2, ticks = div2[div2 > RELEASE], ticks[ticks > RELEASE]
    if div2.size < 3 or ticks.size < 3:
        return False, False, f"{label}: {div2.size} OUTP and {ticks.size} counter clock rises"
    ratios2 = whole_periods(div2, period)
    ratios_ck = whole_periods(ticks, period)
    swing = edges_with_hysteresis(wave["ck"][t > RELEASE], 0.2 * vdd, 0.8 * vdd)
    ok = bool(np.all(np.abs(ratios2 - 2) < 0.25) and np.all(np.abs(ratios_ck - 2) < 0.25)) and \
        swing >= 2 * ticks.size - 2

    # Held at state 0 by the restart, then counting from it after release
    states, times = state_samples(t, wave, vdd)
    held = [s for s, x in zip(states, times) if times[0] < x < RELEASE]
    after = [s for s, x in zip(states, times) if x > RELEASE]
    while len(after) > 1 and after[0] == after[1] == LEGAL[0]:
        after.pop(0)
    counted = counting_run(after)
    needed = int(clocks) - 2
    restarted = bool(held) and all(s == LEGAL[0] for s in held)
    ok = ok and bool(after) and after[0] == LEGAL[0] and counted >= needed

    # DIV: one rise a counting loop, 32 input periods apart
    rises = measure.crossings(t, wave["div"], vdd / 2, "rise")
    rises = rises[rises > RELEASE]
    ratios = whole_periods(rises, period)
    if clocks > 16:
        ok = ok and rises.size >= 2 and bool(np.all(np.abs(ratios - RATIO) < 0.25))
    else:
        ok = ok and rises.size >= 1
    text = (f"{label}: OUTP {ratios2.min():.3f} to {ratios2.max():.3f}, clock {ratios_ck.min():.3f} "
            f"to {ratios_ck.max():.3f} input periods, {len(held)} states held at 0, "
            f"{counted} counted of {needed}, "
            f"{rises.size} DIV rises" + (f" {ratios.min():.3f} to {ratios.max():.3f} apart"
                                         if ratios.size else ""))
    return ok, restarted, text


def sine_run(name, frequency, amplitude, level, clocks, vdd, **options):
    """One run from a sine source with the counter released from restart."""
    period = 1 / frequency
    stop = options.pop("stop", RELEASE + 2 * clocks * period)
    restart = options.pop("restart", restart_pulse((0, RELEASE)))
    text = deck(stop, period / STEPS_PER_CYCLE, ("sine", frequency, amplitude, level),
                restart=restart, **options)
    return simulate(name, text)


def tap_case(vdd):
    """The DCO at the default bias code, mid band, into the real tap loads."""
    path = spice.LEVELS / "dco.spice"
    pins = dco_pins(dco_ports(path.read_text()), DCO_BIAS_CODE)
    progress(f"DCO at bias code {DCO_BIAS_CODE}, mid coarse code, half the fine bank")
    text = deck(DCO_STOP, DCO_STEP, ("dco", pins))
    t, wave = simulate("dco", text)

    # Settled amplitude on the weaker tap
    late = DCO_STOP - DCO_WINDOW
    levels = [tap_level(t, wave[tap], late, DCO_STOP) for tap in ("tapp", "tapn")]
    early = [tap_level(t, wave[tap], late - DCO_WINDOW, late)[1] for tap in ("tapp", "tapn")]
    peak = min(level[1] for level in levels)
    level = float(np.mean([level[0] for level in levels]))
    change = max(abs(levels[k][1] / early[k] - 1) for k in range(2)) if min(early) > 0 else np.inf
    if peak < 0.05 or change > DCO_SETTLED:
        raise BenchError(f"DCO taps not settled: {min(early):.3f} V then {peak:.3f} V peak a side")
    frequency = measure.frequency(t[t > late - DCO_WINDOW],
                                  (wave["tapp"] - wave["tapn"])[t > late - DCO_WINDOW], 0.0)
    progress(f"  taps at {level:.3f} V, {peak:.3f} V peak a side at {frequency / 1e9:.3f} GHz")
    return level, peak, frequency


def band_case(frequency, amplitude, level, vdd):
    """Division over a whole counting loop from a sine at the given amplitude."""
    progress(f"{frequency / 1e9:.2f} GHz, {amplitude:.3f} V peak a side")
    t, wave = sine_run(f"band_{frequency / 1e9:.2f}", frequency, amplitude, level, BAND_CLOCKS, vdd)
    ok, restarted, text = check_division(t, wave, vdd, frequency, BAND_CLOCKS, "  band")
    progress(text)
    peak = min(tap_level(t, wave[tap], RELEASE, t[-1])[1] for tap in ("tapp", "tapn"))
    return ok, restarted, peak


def floor_case(frequency, amplitude, level, vdd, found):
    """Division over part of a counting loop at a reduced amplitude."""
    t, wave = sine_run(f"floor_{frequency / 1e9:.2f}_{amplitude:.3f}", frequency, amplitude, level,
                       FLOOR_CLOCKS, vdd)
    ok, _, text = check_division(t, wave, vdd, frequency, FLOOR_CLOCKS,
                              f"  {frequency / 1e9:.2f} GHz at {amplitude:.3f} V")
    progress(text + (" divides" if ok else " fails"))
    peak = min(tap_level(t, wave[tap], RELEASE, t[-1])[1] for tap in ("tapp", "tapn"))
    found[amplitude] = max(found.get(amplitude, 0.0), peak)
    return ok


def lock_case(amplitude, level, vdd):
    """Power and skew at 4 GHz, then the latch margins with the reference edge on the DIV edge."""
    frequency = LOCK_FREQUENCY
    period = 1 / frequency
    corner = spice.corner_name()
    if corner not in LATCH_WINDOW:
        raise BenchError(f"no latch window for corner {corner}")

    # First run: the counter's edges and the reference path's delay from a free edge
    free_edge = RELEASE + 9.25 * 2 * period
    progress(f"4.00 GHz at {amplitude:.3f} V with the reference at {free_edge * 1e9:.3f} ns")
    t, wave = sine_run("lock_edges", frequency, amplitude, level, BAND_CLOCKS, vdd,
                       reference=reference_pulse(free_edge, vdd))
    ok, restarted, text = check_division(t, wave, vdd, frequency, BAND_CLOCKS, "  lock")
    progress(text)

    # The second DIV rise after release is a steady one, 16 clocks into the count
    rises = measure.crossings(t, wave["div"], vdd / 2, "rise")
    rises = rises[rises > RELEASE]
    if rises.size < 2:
        raise BenchError(f"{rises.size} DIV rises after release, need 2")
    target = rises[1]
    source = measure.crossings(t, wave["refsrc"], vdd / 2, "rise")
    buffered = measure.crossings(t, wave["refb"], vdd / 2, "rise")
    if source.size == 0 or buffered.size == 0:
        raise BenchError("the reference never reached the detector")
    delay = float(buffered[0] - source[0])

    # Power over the whole DIV period, the tail reference counted with cml_div2
    window = (rises[0], rises[1])
    power2 = measure.average_power(t, wave["i2"], vdd, *window) + \
        vdd * float(np.mean(wave["itail"][(t >= window[0]) & (t <= window[1])]))
    power16 = measure.average_power(t, wave["i16"], vdd, *window)

    # Skew of DIVB's fall against DIV's rise
    falls = measure.crossings(t, wave["divb"], vdd / 2, "fall")
    if falls.size == 0:
        raise BenchError("DIVB never falls")
    skew = max(np.abs(falls - rise).min() for rise in rises)


    # Second run: the reference edge on the DIV edge, with the latches
    window_before = LATCH_WINDOW[corner]
    edge = target - delay
    for attempt in range(LOCK_ATTEMPTS):
        progress(f"reference placed on the DIV edge at {target * 1e9:.4f} ns, with the state latches")
        t, wave = sine_run(f"lock_{attempt}", frequency, amplitude, level, 0, vdd,
                           stop=target + LOCK_TAIL, latches=True,
                           reference=reference_pulse(edge, vdd))
        near = lambda x: x[np.abs(x - target) < 2 * period]
        div = near(measure.crossings(t, wave["div"], vdd / 2, "rise"))
        refb = near(measure.crossings(t, wave["refb"], vdd / 2, "rise"))
        if div.size != 1 or refb.size != 1:
            raise BenchError(f"{div.size} DIV and {refb.size} reference edges near the lock edge")
        alignment = float(refb[0] - div[0])
        progress(f"  reference {alignment * 1e12:+.2f} ps from DIV at the detector pins")
        if abs(alignment) <= LOCK_TOLERANCE:
            break
        edge -= alignment
    else:
        raise BenchError(f"the reference stayed {alignment * 1e12:+.1f} ps from DIV")

    # Nearest state changes to the latch clock
    clock = measure.crossings(t, wave["lclk"], vdd / 2, "rise")
    clock = clock[clock > refb[0]]
    if clock.size == 0:
        raise BenchError("the latch clock never rose after the reference edge")
    clock = float(clock[0])
    changes = np.concatenate([measure.crossings(t, wave[f"s{k}"], vdd / 2, "both")
                              for k in range(8)])
    changes = changes[np.abs(changes - clock) < 3 * period]
    setup, hold = latch_margins(clock, changes, window_before)
    latched = "".join("1" if np.interp(clock + LATCH_READ, t, wave[f"q{k}"]) > vdd / 2
                      else "0" for k in range(8))
    progress(f"  latch clock {(clock - refb[0]) * 1e12:.1f} ps after the detector's, "
             f"setup margin {setup * 1e12:.1f} ps, hold margin {hold * 1e12:.1f} ps, "
             f"latched {latched}")
    return dict(ok=ok, power2=power2, power16=power16, skew=float(skew), restarted=restarted,
                setup=setup, hold=hold, alignment=alignment, latched=latched,
                clock_delay=clock - float(refb[0]))


def rest_case(level, vdd):
    """Edges at both outputs with the taps held at their DC level."""
    progress(f"taps at rest for {REST_TIME * 1e9:.0f} ns")
    t, wave = simulate("rest", deck(REST_TIME, REST_STEP, ("rest", level), centred=False))
    edges2 = edges_with_hysteresis(wave["d2p"] - wave["d2n"], -0.05, 0.05)
    edges16 = edges_with_hysteresis(wave["div"], 0.3 * vdd, 0.7 * vdd)
    late = np.abs(wave["d2p"] - wave["d2n"])[t > 5e-9].max()
    progress(f"  largest CML output difference {late * 1e3:.1f} mV after 5 ns, "
             f"DIV from {wave['div'].min():.3f} to {wave['div'].max():.3f} V")
    return edges2, edges16


def illegal_case(amplitude, level, vdd):
    """Recovery from S = 01000000 into a whole counting loop."""
    frequency = LOCK_FREQUENCY
    period = 1 / frequency
    progress(f"counter started in S = {ILLEGAL_START}")

    # Set each flop's output node and its precharge node to match the state
    nodes = []
    for k, bit in enumerate(ILLEGAL_START):
        level_k = int(bit) if k % 2 == 0 else 1 - int(bit)
        nodes += [f"v(x16.n{k})={{{level_k}*vdd}}", f"v(x16.f{k}y)={{{1 - level_k}*vdd}}"]
    stop = RELEASE / 2 + ILLEGAL_CLOCKS * 2 * period
    t, wave = sine_run("illegal", frequency, amplitude, level, 0, vdd, stop=stop, restart="0",
                       initial=".ic " + " ".join(nodes))

    states, ticks = state_samples(t, wave, vdd)
    if not states or states[0] != ILLEGAL_START:
        raise BenchError(f"the counter did not start in {ILLEGAL_START} "
                         f"(first sample {states[0] if states else 'none'})")
    start = johnson_recovery(states)
    # One DIV rise at each entry into state 1, and 32 input periods between rises
    rises = measure.crossings(t, wave["div"], vdd / 2, "rise")
    if start is None:
        rises, ratios, loop, expected = np.array([]), np.array([]), 0, 0
    else:
        rises = rises[(rises > ticks[start]) & (rises < ticks[-1])]
        ratios = whole_periods(rises, period)
        loop = len(states) - start
        expected = sum(a == LEGAL[0] and b == LEGAL[1] for a, b in zip(states[start:], states[start + 1:]))
    recovers = start is not None and start <= RECOVERY_CLOCKS and loop >= 17 and \
        rises.size == expected >= 1 and bool(np.all(np.abs(ratios - RATIO) < 0.25))
    progress(f"  legal from clock {start}, then {loop} states in the loop, {rises.size} DIV rises "
             f"for {expected} entries into state 1" +
             (f", {', '.join(f'{r:.2f}' for r in ratios)} input periods apart" if ratios.size else ""))
    return int(recovers), start


def main():
    global WORKDIR
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path, help="run folder (sign-off's, else a fresh temporary one)")
    args = parser.parse_args()
    given = os.environ.get("SIGNOFF_DIR")
    WORKDIR = args.workdir or (Path(given) if given else Path(tempfile.mkdtemp(prefix="div_")))
    WORKDIR.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd()
    progress(f"corner {spice.corner_name()}, {vdd} V, runs in {WORKDIR}")

    try:
        needed_cells()

        # Tap level and amplitude from the DCO
        level, amplitude, dco_frequency = tap_case(vdd)

        # Band ends at the DCO's amplitude
        band = {end: band_case(end, amplitude, level, vdd) for end in (BAND_LOW, BAND_HIGH)}
        ok = all(result[0] for result in band.values())
        restarted = all(result[1] for result in band.values())
        tap_peak = min(result[2] for result in band.values())

        # Input floor over the band, bisected below the DCO's amplitude
        found = {}
        ends = [BAND_HIGH, BAND_LOW]
        floor = None
        if ok:
            progress(f"input floor, {FLOOR_STEPS} bisection steps")
            lowest = lowest_passing(
                lambda a: passes_everywhere(ends, lambda f: floor_case(f, a, level, vdd, found)),
                0.0, amplitude, FLOOR_STEPS)
            floor = found.get(lowest, tap_peak)

        # Lock, power and latch margins at 4 GHz
        lock = lock_case(amplitude, level, vdd)
        ok = ok and lock["ok"]
        restarted = restarted and lock["restarted"]

        # Rest and the illegal state
        edges2, edges16 = rest_case(level, vdd)
        recovers, start = illegal_case(amplitude, level, vdd)
    except (spice.SimulationError, BenchError, ValueError) as error:
        print(f"div: FAILED: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"simulator CPU {used.ru_utime + used.ru_stime:.0f} s")

    print(f"div_ok = {int(ok)}")
    print(f"dco_tap_level_v = {level:.4f}")
    print(f"dco_tap_peak_mv = {amplitude * 1e3:.1f}")
    print(f"dco_frequency_ghz = {dco_frequency / 1e9:.4f}")
    print(f"band_tap_peak_mv = {tap_peak * 1e3:.1f}")
    if floor is not None:
        print(f"tap_floor_mv = {floor * 1e3:.1f}")
        print(f"tap_floor_margin_mv = {(tap_peak - floor) * 1e3:.1f}")
    print(f"div2_power_mw = {lock['power2'] * 1e3:.3f}")
    print(f"div16_power_mw = {lock['power16'] * 1e3:.3f}")
    print(f"div_skew_ps = {lock['skew'] * 1e12:.1f}")
    print(f"restart_ok = {int(restarted)}")
    print(f"lock_alignment_ps = {lock['alignment'] * 1e12:.2f}")
    print(f"latch_clock_delay_ps = {lock['clock_delay'] * 1e12:.1f}")
    print(f"latch_setup_margin_ps = {lock['setup'] * 1e12:.1f}")
    print(f"latch_hold_margin_ps = {lock['hold'] * 1e12:.1f}")
    print(f"latch_margin_ps = {min(lock['setup'], lock['hold']) * 1e12:.1f}")
    print(f"latch_reads_state = {int(lock['latched'] == LEGAL[1])}")
    print(f"rest_edges_div2 = {edges2}")
    print(f"rest_edges_div16 = {edges16}")
    print(f"illegal_recovers = {recovers}")
    if start is not None:
        print(f"illegal_recovery_clocks = {start}")
    return 0


WORKDIR = None

if __name__ == "__main__":
    sys.exit(main())
