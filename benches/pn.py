#!/usr/bin/env python3
"""DCO phase-noise bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import phase_noise, spice  # noqa: E402

REPORT_OFFSETS = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
PLOT_OFFSETS = np.logspace(4, 8, 81)


def progress(text):
    print(f"pn: {text}", file=sys.stderr, flush=True)


def workdir_default():
    given = os.environ.get("SIGNOFF_DIR")
    return Path(given) if given else ROOT / "build" / "pn"


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    axes.semilogx(PLOT_OFFSETS, result.density(PLOT_OFFSETS), "k", lw=2, label="total")
    shares = result.shares(1e6)
    for group in sorted(shares, key=shares.get, reverse=True):
        axes.semilogx(PLOT_OFFSETS, result.density(PLOT_OFFSETS, group), lw=1, label=group)
    axes.axhline(-108, color="grey", ls=":", lw=1)
    axes.plot([1e6], [-108], "v", color="grey")
    d = result.details
    axes.set_title(f"DCO phase noise by source, {spice.corner_name()} corner, schematic\n"
                   f"coarse {d['coarse']}, fine {d['fine']}, bias {d['bias']}, "
                   f"{d['frequency'] / 1e9:.3f} GHz", fontsize=9)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-180, -40)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO phase noise from kicks and device noise")
    parser.add_argument("workdir", nargs="?", help="run folder (default $SIGNOFF_DIR or build/pn)")
    parser.add_argument("--plot", metavar="PNG", help="write L(f) by source to this file")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (1 or 2)")
    parser.add_argument("--step-ps", type=float, default=phase_noise.TIME_STEP * 1e12,
                        help="transient time step in ps (default %(default)g, 50 a 4 GHz cycle)")
    args = parser.parse_args(argv)
    if args.jobs not in (1, 2):
        parser.error("--jobs must be 1 or 2")
    if not 0.5 <= args.step_ps <= 5:
        parser.error("--step-ps must lie between 0.5 and 5")
    workdir = Path(args.workdir) if args.workdir else workdir_default()
    progress(f"corner {spice.corner_name()}, runs in {workdir}")

    try:
        result = phase_noise.measure_shared(workdir, jobs=args.jobs, log=progress,
                                             time_step=args.step_ps * 1e-12)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"pn: FAIL: {error}", file=sys.stderr)
        return 1
    details = result.details

    # Refuse a result whose kicks were not small
    linearity = details["linearity_pct"]
    print(f"pn_kick_linearity_pct = {linearity:.2f}")
    if abs(linearity) > phase_noise.LINEARITY_LIMIT_PCT:
        print(f"pn: FAIL: a kick at twice the charge moved the phase {linearity:+.1f} % off twice "
              f"a single kick's shift, so the phase noise is not reported", file=sys.stderr)
        return 0

    print(f"pn_f_ghz = {details['frequency'] / 1e9:.4f}")
    print(f"pn_coarse_code = {details['coarse']}")
    print(f"pn_fine_code = {details['fine']}")
    print(f"pn_tap_dc_kick_mrad_pc = {details['isf']['sp'].dc * 1e-9:.2f}")
    print(f"pn_tap_dc_step_mrad_pc = {details['tap_dc_step'] * 1e-9:.2f}")
    for name, offset in REPORT_OFFSETS.items():
        print(f"pn_{name}_dbc = {result.density(offset)[0]:.2f}")
    print(f"pn_1mhz_harmonic_dbc = {result.harmonic_density(1e6)[0]:.2f}")
    for group, share in sorted(result.shares(1e6).items()):
        print(f"pn_share_{group}_pct = {share:.2f}")

    if args.plot:
        plot(result, args.plot)
        progress(f"wrote {args.plot}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
