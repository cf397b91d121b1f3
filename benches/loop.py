#!/usr/bin/env python3
# Closed-loop bench

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, spice  # noqa: E402
from benches.dco import frequency as dco_frequency_at  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
DIVISION = 32
F_TARGET = DIVISION * F_REF
DEFAULT_BIAS = 10
FINE_UNITS = 64

# Preset gear and gains for the closed-loop runs, in fine LSB with 16 fractional bits
PRESET_GEAR = 1
SECANT_STEPS = 4
SETTLING_CYCLES = 320
SETTLING_STEP_PS = 10
TRANSISTOR_CYCLES = 10
STARTUP_NS = 34
PHASE_ERROR_PS = 60


def log(message):
    print(f"[loop] {message}", file=sys.stderr, flush=True)


def fail(message):
    print(f"loop bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# DCO fit

def fit_dco(workdir):
    """Fit the DCO's transistor bench at this corner for the preset and the behavioural DCO.

    The tank's capacitance is linear in both codes, so 1/f^2 is too. Two runs at mid fine
    code give the coarse slope and the lock code, and two more at that code give the fine
    slope, which sets the preset fine code.
    """
    def measured(coarse, fine):
        frequency = dco_frequency_at(coarse, fine, DEFAULT_BIAS, Path(workdir) / "fit")
        log(f"fit point coarse {coarse} fine {fine}: {frequency / 1e9:.5f} GHz")
        return frequency

    # Find the lock code by secants on 1/f^2 at mid fine code
    middle = FINE_UNITS // 2
    points = [(0, measured(0, middle)), (255, measured(255, middle))]
    for _ in range(SECANT_STEPS):
        (c0, f0), (c1, f1) = sorted(points, key=lambda p: abs(p[1] ** -2 - F_TARGET ** -2))[:2]
        b = (f1 ** -2 - f0 ** -2) / (c1 - c0)
        coarse = int(np.clip(round(c0 + (F_TARGET ** -2 - f0 ** -2) / b), 0, 255))
        if coarse in (c for c, _ in points):
            break
        points.append((coarse, measured(coarse, middle)))

    # Refine around the lock code
    empty, full = measured(coarse, 0), measured(coarse, FINE_UNITS)
    d = (full ** -2 - empty ** -2) / FINE_UNITS
    a = empty ** -2 - b * coarse
    fine = int(np.clip(round((F_TARGET ** -2 - empty ** -2) / d), 1, FINE_UNITS - 1))
    return dict(a=a, b=b, d=d, coarse=coarse, fine=fine,
                f_fine_lsb=(empty - full) / FINE_UNITS,
                points=[(c, middle, f) for c, f in points] + [(coarse, 0, empty),
                                                             (coarse, FINE_UNITS, full)])


def dco_frequency(fit, coarse, fine):
    return (fit["a"] + fit["b"] * coarse + fit["d"] * fine) ** -0.5


# Logic build

def build_logic(workdir, fit):
    """Compile the co-simulated logic with this corner's preset codes."""
    sources = [str(ROOT / name) for name in (ROOT / "rtl/pll_logic.f").read_text().split()]
    wrapper = ROOT / "rtl/sim/pll_logic_cosim.sv"
    missing = [name for name in sources + [str(wrapper)] if not Path(name).exists()]
    if missing:
        fail(f"logic sources missing: {missing}")
    output = Path(workdir) / "pll_logic_cosim.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", "pll_logic_cosim",
               f"-Ppll_logic_cosim.PRESET_COARSE={fit['coarse']}",
               f"-Ppll_logic_cosim.PRESET_FINE={fit['fine']}",
               f"-Ppll_logic_cosim.PRESET_GEAR={PRESET_GEAR}",
               "-Ppll_logic_cosim.PRESET_RESTART=1",
               "-Ppll_logic_cosim.PRELOAD=1",
               f"-Ppll_logic_cosim.K_FINE={round(fit['f_fine_lsb'])}",
               f"-Ppll_logic_cosim.RATIO={round(fit['b'] / fit['d'] * 256)}",
               *sources, str(wrapper)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"iverilog failed: {result.stderr.strip()}")
    return output


# Deck pieces

def code_sums(prefix=""):
    coarse = " + ".join(f"{2 ** k}*v({prefix}c{k})" for k in range(8))
    fine = " + ".join(f"v({prefix}f{k})" for k in range(FINE_UNITS))
    return f"(({coarse})/vdd)", f"(({fine})/vdd)"


def reference_lines(delay_ns, supply="VDD"):
    """Reference from a pulse source through kit inverters, so it has a real impedance and edges."""
    return f"""
* reference source and its driver
VREFSRC REFSRC 0 PULSE(0 {{vdd}} {delay_ns}n 30p 30p {T_REF * 1e9 / 2 - 0.03:.4f}n {T_REF * 1e9:.4f}n)
XREFDRV REFD REFSRC {supply} 0 sg13g2_inv_2
XREFDRV2 REF REFD {supply} 0 sg13g2_inv_2
"""


def behavioural_dco_lines(fit, phase_error_cycles):
    """Oscillator and dividers as one fitted phase accumulator, at this corner.

    XPH holds the divider's phase minus that of an exact 125 MHz, in divided cycles,
    so its voltage stays small and ngspice's tolerances stay in femtoseconds.
    """
    coarse, fine = code_sums()
    return f"""
* behavioural oscillator and dividers, fitted to the dco bench
.param fit_a={fit['a']:.9e} fit_b={fit['b']:.9e} fit_d={fit['d']:.9e}
BFDCO FDCO 0 V = 1e-9/sqrt(fit_a + fit_b*{coarse} + fit_d*{fine})
BPHASE 0 XPH I = 1e-9*(v(FDCO)*1e9 - {F_TARGET:.6e})/{DIVISION}
CPHASE XPH 0 1n
RPHASE XPH 0 1e15
.ic v(XPH)={phase_error_cycles:.9e}
BDIVP DIVI 0 V = vdd*0.5*(1 + tanh(80*sin(2*pi*({F_REF:.6e}*time + v(XPH)))))
BDIVN DIVBI 0 V = vdd*0.5*(1 - tanh(80*sin(2*pi*({F_REF:.6e}*time + v(XPH)))))
XDIVBUF1 DIVM DIVI VDD 0 sg13g2_inv_2
XDIVBUF2 DIV DIVM VDD 0 sg13g2_inv_4
XDIVBBUF1 DIVBM DIVBI VDD 0 sg13g2_inv_2
XDIVBBUF2 DIVB DIVBM VDD 0 sg13g2_inv_4
CW_DIV DIV 0 8f
CW_DIVB DIVB 0 8f
"""


def settling_deck(workdir, fit):
    """Settling run: behavioural oscillator and dividers, detector and logic as built."""
    cycles = SETTLING_CYCLES
    stop_ns = (cycles + 2) * T_REF * 1e9
    phase = -PHASE_ERROR_PS * 1e-12 * F_REF
    state = "\n".join(f"VQ{k} q{k} 0 0" for k in range(8))
    return f"""* closed loop, settling run
{spice.preamble(workdir, levels=["detector", "pll_logic"])}
.option method=trap
VDD VDD 0 {{vdd}}
VRST RSTB 0 PWL(0 0 1n 0 1.05n {{vdd}})
{state}
{reference_lines(T_REF * 1e9)}
XDET VDD 0 REF DIV DIVB RSTB refl early pll_detector
{behavioural_dco_lines(fit, phase)}
XLOGIC refl RSTB early q0 q1 q2 q3 q4 q5 q6 q7 b0 b1 b2 b3
+ c0 c1 c2 c3 c4 c5 c6 c7
+ {" ".join(f"f{k}" for k in range(FINE_UNITS))}
+ restart lock pll_logic
.tran 2p {stop_ns:.3f}n 0 {SETTLING_STEP_PS}p
.control
run
wrdata settling.txt v(xdet.refb) v(div) v(lock) v(FDCO) v(XPH)
.endc
.end
"""


def transistor_deck(workdir, cycles, step_ps, stop_ns=None):
    """Every analog block as transistors: start-up, divider restart, then the loop acting."""
    stop_ns = stop_ns or STARTUP_NS + (cycles + 1) * T_REF * 1e9
    return f"""* closed loop, transistor run
{spice.preamble(workdir, levels=["dco", "detector", "pll_analog", "pll_logic", "pll_top"])}
.option method=trap
VDD VDD 0 {{vdd}}
VLOGIC VDDL 0 {{vdd}}
VRSTSRC RSTS 0 PWL(0 0 {STARTUP_NS - 10}n 0 {STARTUP_NS - 9.97}n {{vdd}})
XRSTDRV RSTM RSTS VDDL 0 sg13g2_inv_1
XRSTDRV2 RSTB RSTM VDDL 0 sg13g2_inv_1
XTIEEN EN VDDL 0 sg13g2_tiehi
XTIEOE OUTEN VDDL 0 sg13g2_tiehi
XTIESEL SEL VDDL 0 sg13g2_tielo
{reference_lines(T_REF * 1e9, "VDDL")}
XTOP VDD 0 REF EN RSTB SEL OUTEN CLKOUT lock pll_top
XSPINE CLKOUT 0 cap_cmim w=5.77u l=5.77u
BTAPS taps 0 V = v(xtop.xana.sp) - v(xtop.xana.sn)
BFINE finecode 0 V = {code_sums("xtop.")[1]}
* start-up kick, as in the dco bench
* The kick waits for the tail DAC, whose mirror gates charge from the 100 uA reference
* for about 20 ns after the logic first drives the bias code.
IKICK xtop.xana.gn xtop.xana.gp PULSE(0 15m {STARTUP_NS - 16}n 20p 20p 30p)
.tran {step_ps / 4}p {stop_ns:.3f}n 0 {step_ps}p
.control
run
wrdata transistor.txt v(xtop.xana.xdet.refb) v(xtop.xana.div) v(lock) v(taps) i(VDD) v(xtop.restart) v(finecode)
.endc
.end
"""


# Measurements

def detector_errors(t, refb, div, vdd):
    """Time error at the detector's pins, divider minus reference, one a reference cycle."""
    ref_edges = measure.crossings(t, refb, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    return ref_edges, measure.time_error(ref_edges, div_edges)


def sample_at(t, v, times):
    return np.interp(times, t, v)


def settling_run(workdir, fit):
    log("settling run: behavioural oscillator and dividers, detector and logic as built")
    before = child_cpu()
    spice.run(settling_deck(workdir, fit), workdir, "settling")
    cpu = child_cpu() - before
    t, (refb, div, lock, fdco, phase) = spice.read_wrdata(Path(workdir) / "settling.txt", 5)
    vdd = spice.corner_vdd()
    ref_edges, errors = detector_errors(t, refb, div, vdd)
    lock_bits = sample_at(t, lock, ref_edges[-len(errors):] - 0.2e-9) / vdd
    result = dict(locked=measure.locked(errors, lock_bits, 32, 10), errors=errors,
                  ref_edges=ref_edges, lock_bits=lock_bits, t=t, fdco=fdco, cpu=cpu)
    log(f"settling run: locked {result['locked']}, last errors (ps) "
        f"{np.round(errors[-8:] * 1e12, 1).tolist()}, {cpu:.0f} s CPU")
    return result


def transistor_run(workdir, cycles, step_ps, preset_fine, name="transistor"):
    log(f"transistor run: {cycles} reference cycles after start-up, {step_ps} ps steps")
    before = child_cpu()
    spice.run(transistor_deck(workdir, cycles, step_ps), workdir, name)
    cpu = child_cpu() - before
    t, (refb, div, lock, taps, i_vdd, restart, fine) = spice.read_wrdata(
        Path(workdir) / "transistor.txt", 7)
    vdd = spice.corner_vdd()
    simulated_ns = t[-1] * 1e9

    # Count DCO cycles between divider edges after the restart
    released = t[np.flatnonzero(restart > vdd / 2)[-1]] if np.any(restart > vdd / 2) else t[0]
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    # Skip the first divided cycle, which the restart shortens
    div_edges = div_edges[div_edges > released + 1e-9][1:]
    dco_edges = measure.crossings(t, taps, 0.0, "rise")
    counts = measure.counts_between(div_edges, dco_edges).tolist()
    if len(counts) < cycles - 2:
        fail(f"transistor run gave {len(counts)} divided cycles, expected about {cycles}")

    # Correction sign: the fine code must move from its preset against the time error
    ref_edges, errors = detector_errors(t, refb, div, vdd)
    paired_refs = ref_edges[-len(errors):]
    late = paired_refs > released + 1e-9
    errors, paired_refs = errors[late], paired_refs[late]
    codes = np.concatenate([[preset_fine], sample_at(t, fine, paired_refs + 0.5 * T_REF)])
    moved = codes[-1] - codes[0]
    mean_error = float(np.mean(errors))
    sign_ok = measure.corrects(errors, codes)

    # Power of every analog block over the last reference cycles
    power = measure.average_power(t, i_vdd, vdd, t[-1] - 3 * T_REF, t[-1])
    lock_bits = sample_at(t, lock, paired_refs - 0.2e-9) / vdd
    result = dict(counts=counts, count_ok=int(all(c == DIVISION for c in counts)),
                  sign_ok=sign_ok, mean_error=mean_error, moved=moved, power=power, cpu=cpu,
                  cpu_per_ns=cpu / simulated_ns, t=t, errors=errors, codes=codes,
                  lock_bits=lock_bits)
    log(f"transistor run: counts {counts}, mean error {mean_error * 1e12:.1f} ps, "
        f"fine code moved {moved:+.1f}, power {power * 1e3:.2f} mW, {cpu:.0f} s CPU "
        f"({cpu / simulated_ns:.2f} s per simulated ns)")
    return result


def cpu_probe(workdir, stop_ns):
    """CPU seconds per simulated ns of the transistor deck at 200 steps a DCO cycle."""
    log(f"CPU probe: transistor deck for {stop_ns} ns at 1.25 ps steps")
    before = child_cpu()
    spice.run(transistor_deck(workdir, 0, 1.25, stop_ns), workdir, "probe")
    return (child_cpu() - before) / stop_ns


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


# Plots

def plot_lock(settling, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(settling["errors"]))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(cycles, settling["errors"] * 1e12, ".-", markersize=3)
    top.set_ylabel("time error (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(cycles, settling["lock_bits"], drawstyle="steps-post")
    bottom.set_ylabel("LOCK")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, alpha=0.3)
    top.set_title(f"Settling run at {spice.corner_name()} (behavioural DCO and dividers)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    log(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--plot", action="store_true", help="write the lock-transient plot")
    parser.add_argument("--full", action="store_true",
                        help="also run the whole settling on transistors (hours)")
    parser.add_argument("--cpu-probe", type=float, metavar="NS",
                        help="only time the transistor deck at 200 steps a cycle for NS ns")
    args = parser.parse_args()

    corner = spice.corner_name()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/loop" / corner))
    workdir.mkdir(parents=True, exist_ok=True)
    log(f"corner {corner}, work folder {workdir}")

    try:
        fit = fit_dco(workdir)
        log(f"preset coarse {fit['coarse']}, fine {fit['fine']}, "
            f"fine LSB {fit['f_fine_lsb'] / 1e3:.1f} kHz")
        (workdir / "fit.json").write_text(json.dumps(
            {k: v for k, v in fit.items() if k != "points"}, indent=1, default=float))
        build_logic(workdir, fit)
        if args.cpu_probe:
            print(f"probe_cpu_s_per_ns = {cpu_probe(workdir, args.cpu_probe):.3f}")
            return
        settling = settling_run(workdir, fit)
        transistors = transistor_run(workdir, TRANSISTOR_CYCLES, 5, fit["fine"])
    except (spice.SimulationError, ValueError) as error:
        fail(str(error))

    if args.plot:
        plot_lock(settling, ROOT / f"doc/lock_transient_{corner}.png")

    locked = int(settling["locked"] and transistors["count_ok"] and transistors["sign_ok"])
    print(f"settling_locked = {settling['locked']}")
    print(f"settling_cpu_s = {settling['cpu']:.1f}")
    print(f"transistor_count_ok = {transistors['count_ok']}")
    print(f"transistor_sign_ok = {transistors['sign_ok']}")
    print(f"transistor_cpu_s_per_ns = {transistors['cpu_per_ns']:.3f}")
    print(f"locked = {locked}")
    print(f"power_mw = {transistors['power'] * 1e3:.3f}")

    if args.full:
        full = transistor_run(workdir, SETTLING_CYCLES, 1.25, fit["fine"], name="full")
        print(f"full_locked = {measure.locked(full['errors'], full['lock_bits'], 32, 10)}")
        print(f"full_cpu_s_per_ns = {full['cpu_per_ns']:.3f}")


if __name__ == "__main__":
    main()
