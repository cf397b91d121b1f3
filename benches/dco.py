#!/usr/bin/env python3
"""DCO bench"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, spice  # noqa: E402

# 50 steps a 4 GHz cycle, shared with the loop bench
STEP = 5e-12

# codes and measurement windows
DEFAULT_BIAS = 10
TOP_COARSE = 255
FINE_UNITS = 64
MIN_CYCLES = 20
SETTLE = 4.5e-9
WINDOW = 6.5e-9
KICK_LARGE = 15e-3
KICK_SMALL = 10e-6
GROWTH_MIN = 1.2

# cap_cmim nominal density, area and perimeter
MIM_AREA = 1.5e-3
MIM_EDGE = 40e-6

# Equivalent input of each tap's next stages, copied from cml_div2 (coupling capacitor, bias
# resistor, clock-pair gate) and clk_mux (coupling capacitor, bias resistor, selector gate).
# The bench sources stand for the bias nodes inside those cells.
TAP_LOAD = """
XCD{n} {n} cd{n} cap_cmim w=10u l=10u
XRD{n} cd{n} vbd 0 rppd w=0.5u l=40u b=0
XMD{n} vtd cd{n} vtd 0 sg13_lv_nmos w=12u l=0.13u ng=6
XCM{n} {n} cm{n} cap_cmim w=8u l=8u
XRM{n} cm{n} vbm 0 rppd w=0.5u l=19u b=0
XMM{n} vtm cm{n} vtm 0 sg13_lv_nmos w=3u l=0.13u ng=2
"""
LOAD_BIAS = "VBD vbd 0 0.85\nVTD vtd 0 0.3\nVBM vbm 0 0.9\nVTM vtm 0 0.4\n"


def progress(text):
    print(f"dco: {text}", file=sys.stderr, flush=True)


def workdir_default():
    given = os.environ.get("SIGNOFF_DIR")
    return Path(given) if given else ROOT / "build" / "dco"


def check_codes(coarse, fine, bias):
    if not (0 <= coarse <= 255 and 0 <= fine <= FINE_UNITS and 0 <= bias <= 15):
        raise ValueError(f"codes out of range: coarse {coarse}, fine {fine}, bias {bias}")


def code_nodes(coarse, fine, bias):
    """Pin levels for B0..B3, C0..C7 and the thermometer F0..F63."""
    check_codes(coarse, fine, bias)
    bits = [(bias >> k) & 1 for k in range(4)]
    bits += [(coarse >> k) & 1 for k in range(8)]
    bits += [1 if k < fine else 0 for k in range(FINE_UNITS)]
    return ["vdd" if bit else "0" for bit in bits]


def circuit(workdir, coarse, fine, bias):
    """DCO at the given codes with its supply, bias current and tap loads."""
    Path(workdir).mkdir(parents=True, exist_ok=True)
    lines = [f"* DCO at coarse {coarse}, fine {fine}, bias {bias}",
             spice.preamble(workdir, levels=["dco"], stdcells=False),
             f"VDD vdd 0 {spice.corner_vdd()}",
             "* stands for the bias_gen PMOS mirror output",
             "IBIAS vdd ibias 100u"]
    pins = " ".join(code_nodes(coarse, fine, bias))
    lines.append(f"XDUT vdd 0 gp gn sp sn ibias {pins} dco")
    lines += [TAP_LOAD.format(n=n) for n in ("sp", "sn")]
    lines.append(LOAD_BIAS)
    return "\n".join(lines)


def transient(workdir, name, coarse, fine, bias, kick, stop):
    """Differential gate voltage after a differential charge kick into the tank.

    The kick is an ideal current pulse of the testbench. It stands for the disturbance
    that starts a real oscillator and is no part of the design. KLU is used because it
    cuts the transient CPU time by about a quarter here.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    data = workdir / f"{name}.txt"
    deck = "\n".join([
        circuit(workdir, coarse, fine, bias),
        f"IKICK gn gp PULSE(0 {kick} 50p 20p 20p 30p)",
        ".option method=trap klu",
        ".save v(gp) v(gn)",
        ".control",
        f"tran {STEP} {stop} 0 {STEP}",
        f"wrdata {data.name} v(gp)-v(gn)",
        ".endc",
        ".end", ""])
    if data.exists():
        data.unlink()
    spice.run(deck, workdir, name)
    t, (v,) = spice.read_wrdata(data, 1)
    return t, v


def envelope(t, v, start, stop):
    """Peak of |v| within a window."""
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise ValueError(f"no samples between {start} and {stop}")
    return float(np.max(np.abs(v[inside])))


def steady_frequency(t, v, start, min_cycles=MIN_CYCLES):
    """Frequency from rising zero crossings after start, over at least min_cycles cycles."""
    edges = measure.crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < min_cycles + 1:
        raise ValueError(f"{edges.size} rising crossings after {start * 1e9:.1f} ns, "
                         f"need {min_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency(coarse, fine, bias=DEFAULT_BIAS, workdir=None):
    """Measured DCO frequency in Hz at the given codes and the current corner."""
    workdir = Path(workdir) if workdir else workdir_default()
    name = f"freq_c{coarse}_f{fine}_b{bias}"
    t, v = transient(workdir, name, coarse, fine, bias, KICK_LARGE, SETTLE + WINDOW)

    # Refuse a window that is still growing or dying
    early = envelope(t, v, SETTLE, SETTLE + WINDOW / 2)
    late = envelope(t, v, SETTLE + WINDOW / 2, SETTLE + WINDOW)
    if late < 0.05 or abs(late / early - 1) > 0.05:
        raise spice.SimulationError(f"{name}: amplitude not settled "
                                    f"({early:.3f} V then {late:.3f} V)")
    return steady_frequency(t, v, SETTLE)


def colpitts_factor(workdir):
    """(C1+C2)^2/(C1 C2) from the drawn feedback capacitors of the core."""
    text = spice.netlist(workdir).read_text()
    values = {}
    for name in ("XC1P", "XC2P"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+cap_cmim\s+w=({spice.NUMBER})(u?)\s+l=({spice.NUMBER})(u?)",
                          text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ValueError(f"no {name} cap_cmim with w and l found in the core netlist")
        w, l = (float(match.group(k)) * (1 if match.group(k + 1) else 1e6) for k in (1, 3))
        values[name] = (MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)) * 1e-12
    c1, c2 = values["XC1P"], values["XC2P"]
    return (c1 + c2) ** 2 / (c1 * c2)


def ac_deck(workdir, cancel=None, coarse=TOP_COARSE, fine=FINE_UNITS):
    """Differential admittance of the tank at the start-up point; cancel removes the core gm."""
    lines = [circuit(workdir, coarse, fine, DEFAULT_BIAS),
             "IAC gn gp dc 0 ac 1"]
    if cancel:
        # Draw gm*vgs back out of each source. The copy of vgs is high-passed far below the
        # band so that the operating point stays that of the real circuit.
        for side, gm in cancel.items():
            gate = "gp" if side == "p" else "gn"
            lines += [f"EC{side} xc{side} 0 {gate} s{side} 1",
                      f"CC{side} xc{side} yc{side} 1u",
                      f"RC{side} yc{side} 0 1k",
                      f"GC{side} s{side} vdd yc{side} 0 {gm:.9e}"]
    name = "ac_cancel" if cancel else "ac_full"
    lines += [".control",
              "op",
              "let gmp = @n.xdut.xcore.xm1.nsg13_lv_nmos[gm]",
              "let gmn = @n.xdut.xcore.xm2.nsg13_lv_nmos[gm]",
              "let vgsp = v(gp) - v(sp)",
              "let vgsn = v(gn) - v(sn)",
              "print gmp gmn vgsp vgsn",
              "ac lin 201 3.0g 5.0g",
              "let y = 1/(v(gp) - v(gn))",
              f"wrdata {name}.txt real(y) imag(y)",
              ".endc", ".end", ""]
    return name, "\n".join(lines)


def read_admittance(path):
    """Frequency, conductance and susceptance written by ac_deck."""
    t, (re, im) = spice.read_wrdata(path, 2)
    return t, re, im


def resonance(f, re, im):
    """Frequency where the susceptance crosses zero upward, and the conductance there."""
    up = np.flatnonzero((im[:-1] < 0) & (im[1:] >= 0))
    if up.size != 1:
        raise ValueError(f"expected one resonance in {f[0]:.3g}..{f[-1]:.3g} Hz, found {up.size}")
    k = up[0]
    f0 = f[k] + (0 - im[k]) * (f[k + 1] - f[k]) / (im[k + 1] - im[k])
    return f0, float(np.interp(f0, f, re))


def gm_rp(workdir, coarse=TOP_COARSE, fine=FINE_UNITS):
    """Effective small-signal Gm Rp at the default bias, top coarse code, full fine bank.

    The loss conductance comes from a second AC run with the core gm cancelled, so it holds
    the coil, both banks, the tail, the taps and the core gds and gmb. The negative
    conductance is what the core gm takes away from it at the small-signal resonance.
    """
    workdir = Path(workdir)
    name, deck = ac_deck(workdir, None, coarse, fine)
    log = spice.run(deck, workdir, name)
    values = spice.printed(log)
    try:
        cancel = {"p": values["gmp"], "n": values["gmn"]}
    except KeyError as missing:
        raise spice.SimulationError(f"{name}: operating point lacks {missing}")
    f, re_full, im_full = read_admittance(workdir / f"{name}.txt")

    name, deck = ac_deck(workdir, cancel, coarse, fine)
    log = spice.run(deck, workdir, name)
    f_c, re_loss, _ = read_admittance(workdir / f"{name}.txt")
    again = spice.printed(log)
    if abs(again.get("gmp", 0) / values["gmp"] - 1) > 1e-3:
        raise spice.SimulationError(f"{name}: operating point moved when gm was cancelled")
    if not np.array_equal(f, f_c):
        raise spice.SimulationError("AC runs used different frequency points")

    f0, g_net = resonance(f, re_full, im_full)
    g_loss = float(np.interp(f0, f, re_loss))
    if g_loss <= 0:
        raise spice.SimulationError(f"tank loss conductance {g_loss:.3g} S is not positive")
    g_negative = g_loss - g_net
    return colpitts_factor(workdir) * g_negative / g_loss, f0, values


def startup(workdir):
    """Ratio of late to early envelope after a small kick at the start-up point."""
    t, v = transient(workdir, "startup", TOP_COARSE, FINE_UNITS, DEFAULT_BIAS, KICK_SMALL, 10e-9)
    early = envelope(t, v, 1e-9, 2e-9)
    late = envelope(t, v, 8e-9, 10e-9)
    return late / early, early, late


TABLE_CODES = [(0, 0), (0, FINE_UNITS), (127, 0), (127, FINE_UNITS), (128, 0),
               (255, 0), (255, FINE_UNITS)]


def tuning_table(measured):
    """Frequencies at every coarse code, fine empty and full, fitted from TABLE_CODES.

    1/f^2 is taken as linear in capacitance, so it is interpolated linearly in code on each
    side of the 127/128 carry, where the largest step error of a binary bank lies. The
    fine-bank step is interpolated in the same way from codes 0, 127 and 255.
    """
    missing = [code for code in TABLE_CODES if code not in measured]
    if missing:
        raise ValueError(f"tuning table lacks measured codes {missing}")
    u = {key: 1 / value ** 2 for key, value in measured.items()}
    codes = np.arange(256)
    low = codes <= 127
    empty = np.where(low,
                     np.interp(codes, [0, 127], [u[(0, 0)], u[(127, 0)]]),
                     np.interp(codes, [128, 255], [u[(128, 0)], u[(255, 0)]]))
    steps = [u[(c, FINE_UNITS)] - u[(c, 0)] for c in (0, 127, 255)]
    full = empty + np.interp(codes, [0, 127, 255], steps)
    return 1 / np.sqrt(empty), 1 / np.sqrt(full)


def plot(f_empty, f_full, measured, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(256)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(codes, f_empty / 1e9, label="fine empty")
    axes.plot(codes, f_full / 1e9, label="fine full")
    points = sorted(measured.items())
    axes.plot([c for (c, _), _ in points], [f / 1e9 for _, f in points], "k.", label="measured")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO tuning, {spice.corner_name()} corner")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO band, overlap and start-up bench")
    parser.add_argument("workdir", nargs="?", help="run folder (default $SIGNOFF_DIR or build/dco)")
    parser.add_argument("--plot", action="store_true", help="write doc/dco_tuning_CORNER.png")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir) if args.workdir else workdir_default()
    workdir.mkdir(parents=True, exist_ok=True)
    progress(f"corner {spice.corner_name()}, runs in {workdir}")

    try:
        # Measure the small-signal margin
        progress("AC runs at the start-up point")
        margin, f0, values = gm_rp(workdir)
        progress(f"core gm {values['gmp'] * 1e3:.1f} mS, small-signal resonance {f0 / 1e9:.3f} GHz")
        print(f"gm_rp = {margin:.3f}")
        margin_top, f0_top, _ = gm_rp(workdir, 0, 0)
        progress(f"small-signal resonance at coarse 0, fine empty {f0_top / 1e9:.3f} GHz")
        print(f"gm_rp_coarse0 = {margin_top:.3f}")

        # Check the envelope grows
        progress("start-up transient from a small kick")
        growth, early, late = startup(workdir)
        print(f"startup_growth = {growth:.3g}")
        # Stop at a DCO that does not start. Its band figures stay unprinted, so their rows
        # fail as not measured, while gm_rp and the growth above are kept as measured.
        if not growth > GROWTH_MIN:
            print(f"dco: FAIL: the envelope does not grow after a small kick "
                  f"({early * 1e3:.2f} mV early, {late * 1e3:.2f} mV late), "
                  f"so the band is not measured", file=sys.stderr)
            return 0

        # Measure the codes the tuning fit needs
        measured = {}
        for coarse, fine in TABLE_CODES:
            measured[(coarse, fine)] = frequency(coarse, fine, DEFAULT_BIAS, workdir)
            progress(f"coarse {coarse:3d} fine {fine:2d}: {measured[(coarse, fine)] / 1e9:.4f} GHz")
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"dco: FAIL: {error}", file=sys.stderr)
        return 1

    # Fit the table and find the worst overlap
    f_empty, f_full = tuning_table(measured)
    overlap, code = measure.band_overlap_pct(f_empty, f_full)
    progress(f"worst overlap between coarse {code} and {code + 1} (fitted table)")

    print(f"f_low_ghz = {measured[(255, FINE_UNITS)] / 1e9:.4f}")
    print(f"f_high_ghz = {measured[(0, 0)] / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.1f}")
    print(f"fine_range_mhz = {(measured[(0, 0)] - measured[(0, FINE_UNITS)]) / 1e6:.2f}")
    print(f"coarse_step_mhz = {(measured[(0, 0)] - measured[(127, 0)]) / 127 / 1e6:.3f}")

    if args.plot:
        path = ROOT / "doc" / f"dco_tuning_{spice.corner_name()}.png"
        plot(f_empty, f_full, measured, path)
        progress(f"wrote {path}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
