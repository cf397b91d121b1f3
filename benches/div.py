#!/usr/bin/env python3
"""Divider testbench: cml_div2 and tspc_div16"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, spice  # noqa: E402

RATIO = 32
TAP_DC = 0.55
STEPS_PER_CYCLE = 50
MIN_PERIODS = 6
REST_TIME = 100e-9
BAND = [(4.0e9, 0.45), (3.6e9, 0.3), (4.6e9, 0.3), (3.6e9, 0.6), (4.6e9, 0.6)]
NOMINAL = BAND[0]

# Johnson states S0..S7 as bit strings, all zeros first
LEGAL = ["1" * k + "0" * (8 - k) for k in range(8)] + ["0" * k + "1" * (8 - k) for k in range(8)]
ILLEGAL_START = "01000000"

# Wire loads, 2 fF plus 0.2 fF per um of estimated route
WIRE_TAP = 8e-15
WIRE_DIV2 = 6e-15
WIRE_DIV = 5e-15
WIRE_STATE = 12e-15


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"div: {message}", file=sys.stderr, flush=True)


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


def deck(frequency, amplitude, stop, restart="0", initial=""):
    """Chained dividers fed from the DCO taps, loaded by the detector pair and the state flops."""
    period = 1 / frequency if frequency else 1 / NOMINAL[0]
    step = period / STEPS_PER_CYCLE
    lines = ["* divider chain", spice.preamble(WORKDIR), ".option method=trap",
             f".param tap_dc={TAP_DC}"]

    # Supplies, one for each divider
    lines += ["VDD2 vdd2 0 {vdd}", "VDD16 vdd16 0 {vdd}", "VDDL vddl 0 {vdd}"]

    # Tail reference, standing for the output of bias_gen's PMOS mirror
    lines += ["IBIAS vddl ibias 100u"]

    # DCO taps, a sine at the taps' DC level through rppd
    if frequency:
        lines += [f"VTP srcp 0 SIN({{tap_dc}} {amplitude} {frequency} 0 0 0)",
                  f"VTN srcn 0 SIN({{tap_dc}} {amplitude} {frequency} 0 0 180)"]
    else:
        lines += ["VTP srcp 0 {tap_dc}", "VTN srcn 0 {tap_dc}"]
    lines += ["XRTP srcp tapp 0 rppd w=2u l=0.75u b=0", "XRTN srcn tapn 0 rppd w=2u l=0.75u b=0",
              f"CTP tapp 0 {WIRE_TAP}", f"CTN tapn 0 {WIRE_TAP}"]

    # Dividers
    lines += ["X2 vdd2 0 tapp tapn d2p d2n ibias cml_div2",
              f"CD2P d2p 0 {WIRE_DIV2}", f"CD2N d2n 0 {WIRE_DIV2}",
              "X16 vdd16 0 d2p d2n restart div divb s0 s1 s2 s3 s4 s5 s6 s7 tspc_div16"]

    # Restart from a kit buffer
    lines += [f"VRS rsrc 0 {restart}", "XBR restart rsrc vddl 0 sg13g2_buf_4"]

    # Detector input pair and state flops
    lines += ["XSP 0 div 0 0 sg13_lv_nmos w=4u l=0.13u ng=2",
              "XSN 0 divb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2",
              f"CDP div 0 {WIRE_DIV}", f"CDN divb 0 {WIRE_DIV}"]
    for k in range(8):
        lines += [f"XL{k} q{k} qn{k} 0 s{k} vddl vddl 0 sg13g2_dfrbp_1", f"CS{k} s{k} 0 {WIRE_STATE}"]

    # Start the master latch off balance
    # A matched latch pair has a metastable DC solution that a noiseless transient never leaves.
    lines += [".ic v(x2.qmp)={vdd} v(x2.qmn)={vdd-0.3}"]
    if initial:
        lines.append(initial)

    signals = "v(tapp) v(tapn) v(d2p) v(d2n) v(div) v(divb) v(x16.ck) " + \
        " ".join(f"v(s{k})" for k in range(8)) + " i(vdd2) i(vdd16) v(restart)"
    lines += [".control", f"tran {step} {stop}", f"wrdata wave.dat {signals}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


COLUMNS = ["tapp", "tapn", "d2p", "d2n", "div", "divb", "ck"] + [f"s{k}" for k in range(8)] + \
    ["i2", "i16", "restart"]


def simulate(name, text):
    workdir = WORKDIR / name
    workdir.mkdir(parents=True, exist_ok=True)
    spice.run(text, workdir, name)
    t, values = spice.read_wrdata(workdir / "wave.dat", len(COLUMNS))
    return t, dict(zip(COLUMNS, values))


def state_samples(t, wave, vdd):
    """S0..S7 at each rising clock edge, that is the state just before each update."""
    ticks = measure.crossings(t, wave["ck"], vdd / 2, "rise")
    return ["".join("1" if np.interp(x, t, wave[f"s{k}"]) > vdd / 2 else "0" for k in range(8))
            for x in ticks], ticks


def band_case(frequency, amplitude, vdd):
    """Division over at least MIN_PERIODS of DIV, and the supply power in that window."""
    period = 1 / frequency
    settle = 48 * period
    stop = settle + (MIN_PERIODS + 1.5) * RATIO * period
    progress(f"{frequency / 1e9:.2f} GHz, {amplitude:.2f} V peak a side")
    t, wave = simulate(f"band_{frequency / 1e9:.2f}_{amplitude:.2f}",
                       deck(frequency, amplitude, stop))

    rises = measure.crossings(t, wave["div"], vdd / 2, "rise")
    rises = rises[rises > settle]
    if rises.size < MIN_PERIODS + 1:
        raise BenchError(f"{frequency / 1e9:.2f} GHz: {rises.size} DIV rises after settling, "
                         f"need {MIN_PERIODS + 1}")
    ratios = whole_periods(rises, period)
    ok = bool(np.all(np.abs(ratios - RATIO) < 0.25))

    div2 = measure.crossings(t, wave["d2p"] - wave["d2n"], 0.0, "rise")
    div2 = div2[div2 > settle]
    div2_ratios = whole_periods(div2, period)
    ok = ok and div2.size > 2 and bool(np.all(np.abs(div2_ratios - 2) < 0.25))
    progress(f"  DIV period {ratios.min():.3f} to {ratios.max():.3f} input periods over "
             f"{ratios.size}, OUTP period {div2_ratios.min():.3f} to {div2_ratios.max():.3f}")

    # Power over whole DIV periods, the tail reference counted with cml_div2
    power2 = measure.average_power(t, wave["i2"], vdd, rises[0], rises[-1]) + vdd * 100e-6
    power16 = measure.average_power(t, wave["i16"], vdd, rises[0], rises[-1])

    # Skew of DIVB's fall against DIV's rise
    falls = measure.crossings(t, wave["divb"], vdd / 2, "fall")
    if falls.size == 0:
        raise BenchError("DIVB never falls")
    skew = max(np.abs(falls - rise).min() for rise in rises)
    return ok, power2, power16, float(skew)


def rest_case(vdd):
    """Edges at both outputs with the taps held at their DC level."""
    progress(f"taps at rest for {REST_TIME * 1e9:.0f} ns")
    t, wave = simulate("rest", deck(0, 0, REST_TIME))
    edges2 = edges_with_hysteresis(wave["d2p"] - wave["d2n"], -0.05, 0.05)
    edges16 = edges_with_hysteresis(wave["div"], 0.3 * vdd, 0.7 * vdd)
    late = np.abs(wave["d2p"] - wave["d2n"])[t > 5e-9].max()
    progress(f"  largest CML output difference {late * 1e3:.1f} mV after 5 ns, "
             f"DIV from {wave['div'].min():.3f} to {wave['div'].max():.3f} V")
    return edges2, edges16


def illegal_case(vdd):
    """Recovery from S = 01000000, then a restart from the running loop."""
    frequency, amplitude = NOMINAL
    period = 1 / frequency
    run_cycles = 64
    restart_at = (2 * run_cycles + 0.3) * period
    restart_width = 8 * 2 * period
    stop = restart_at + restart_width + 3 * RATIO * period
    progress(f"counter started in S = {ILLEGAL_START}, restart pulsed at {restart_at * 1e9:.1f} ns")

    # Set each flop's output node and its precharge node to match the state
    nodes = []
    for k, bit in enumerate(ILLEGAL_START):
        level = int(bit) if k % 2 == 0 else 1 - int(bit)
        nodes += [f"v(x16.n{k})={{{level}*vdd}}", f"v(x16.f{k}y)={{{1 - level}*vdd}}"]
    pulse = f"PULSE(0 {{vdd}} {restart_at} 30p 30p {restart_width} 1)"
    t, wave = simulate("illegal", deck(frequency, amplitude, stop, restart=pulse,
                                       initial=".ic " + " ".join(nodes)))

    # Recovery before the restart
    states, ticks = state_samples(t, wave, vdd)
    before = [s for s, x in zip(states, ticks) if x < restart_at]
    if not before or before[0] != ILLEGAL_START:
        raise BenchError(f"the counter did not start in {ILLEGAL_START} "
                         f"(first sample {before[0] if before else 'none'})")
    start = johnson_recovery(before)
    rises = measure.crossings(t, wave["div"], vdd / 2, "rise")
    if start is None:
        ratios = np.array([])
    else:
        ratios = whole_periods(rises[(rises > ticks[start]) & (rises < restart_at)], period)
    recovers = start is not None and start <= 16 and ratios.size >= 2 and \
        bool(np.all(np.abs(ratios - RATIO) < 0.25))
    progress(f"  legal from clock {start}, then {ratios.size} DIV periods of "
             f"{', '.join(f'{r:.2f}' for r in ratios)} input periods")

    # Restart: all zero while held, counting again after release
    held = [s for s, x in zip(states, ticks)
            if restart_at + 4 * period < x < restart_at + restart_width]
    after = [s for s, x in zip(states, ticks) if x > restart_at + restart_width + 4 * period]
    restart_ok = bool(held) and all(s == "0" * 8 for s in held) and \
        johnson_recovery(after) == 0
    progress(f"  states while restart held: {sorted(set(held))}")
    return int(recovers), start, int(restart_ok)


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
        # Band and power
        results = {}
        for frequency, amplitude in BAND:
            results[(frequency, amplitude)] = band_case(frequency, amplitude, vdd)
        ok = all(r[0] for r in results.values())
        _, power2, power16, skew = results[NOMINAL]

        # Rest and the illegal state
        edges2, edges16 = rest_case(vdd)
        recovers, start, restart_ok = illegal_case(vdd)
    except (spice.SimulationError, BenchError, ValueError) as error:
        print(f"div: FAILED: {error}", file=sys.stderr)
        return 1

    print(f"div_ok = {int(ok)}")
    print(f"div2_power_mw = {power2 * 1e3:.3f}")
    print(f"div16_power_mw = {power16 * 1e3:.3f}")
    print(f"div_skew_ps = {skew * 1e12:.1f}")
    print(f"rest_edges_div2 = {edges2}")
    print(f"rest_edges_div16 = {edges16}")
    print(f"illegal_recovers = {recovers}")
    if start is not None:
        print(f"illegal_recovery_clocks = {start}")
    print(f"restart_ok = {restart_ok}")
    return 0


WORKDIR = None

if __name__ == "__main__":
    sys.exit(main())
