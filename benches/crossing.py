#!/usr/bin/env python3
"""Crossing bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pll import measure, spice  # noqa: E402
import div  # noqa: E402

PACKAGE = ROOT / "rtl" / "pll_logic_pkg.sv"

# A 1 fC differential kick, 20 uA over the pulse's 50 ps
KICK = 20e-6
STOP = 40e-9
JUDGED_FROM = 20e-9
# A DCO that dies away after the kick stays near a millivolt, so 0.1 V of tap swing means started
STARTED_V = 0.1
RATIO = 32
RATIO_TOLERANCE = 0.25


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"crossing: {text}", file=sys.stderr, flush=True)


def package_constants(text):
    """Reset bias code and margin, coarse bits and fine units from the logic package."""
    found = {}
    for name in ("BIAS_CODE_RESET", "BIAS_MARGIN_RESET", "COARSE_BITS", "FINE_UNITS"):
        match = re.search(rf"localparam\s+(?:int|logic\s*\[[^\]]*\])\s+{name}\s*=\s*(?:\d+'d)?(\d+)\s*;",
                          text)
        if not match:
            raise BenchError(f"logic package defines no {name}")
        found[name] = int(match.group(1))
    if not 0 <= found["BIAS_CODE_RESET"] <= 15:
        raise BenchError(f"reset bias code {found['BIAS_CODE_RESET']} is not a 4-bit code")
    return found


def cold_start_code(first, margin, divides):
    """The bias code a cold start sets: the start-up check steps up from first until the divider
    counts at both band ends, then adds margin, at most 15. None where no code counts.

    divides(code) tells whether the divider counts at both ends at that code. Returns the
    accepted code, the code set, and the codes tried.
    """
    tried = []
    for code in range(first, 16):
        tried.append(code)
        if divides(code):
            return code, min(code + margin, 15), tried
    return None, None, tried


def started(t, tap, start, stop, level=STARTED_V):
    """Whether the differential tap swing between start and stop reaches level, and its peak."""
    t = np.asarray(t, dtype=float)
    tap = np.asarray(tap, dtype=float)
    inside = (t >= start) & (t <= stop)
    if t.shape != tap.shape or np.count_nonzero(inside) < 2 or not np.all(np.isfinite(tap[inside])):
        raise BenchError(f"no finite tap samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    peak = float(np.max(np.abs(tap[inside])))
    return peak >= level, peak


def division(t, tap, out, vdd, start):
    """DIV rises after start and their spacing in tap periods; the divider divides when at
    least two rises come exactly RATIO tap periods apart."""
    t = np.asarray(t, dtype=float)
    late = t >= start
    if np.count_nonzero(late) < 2:
        raise BenchError(f"the run ends before {start * 1e9:.1f} ns")
    rises = measure.crossings(t[late], np.asarray(out, dtype=float)[late], vdd / 2, "rise")
    if rises.size < 2:
        return False, rises.size, np.array([])
    period = 1 / measure.frequency(t[late], np.asarray(tap, dtype=float)[late], 0.0)
    spacing = div.whole_periods(rises, period)
    ok = bool(np.all(np.abs(spacing - RATIO) < RATIO_TOLERANCE))
    return ok, rises.size, spacing


# One crossing, run in its own process so that its models and supply stay its own

def point(workdir, ports, bias, coarse, fine, vdd):
    """The DCO with its loads at one code after a small kick: started, divides, peak, level, frequency."""
    label = f"{spice.corner_name()}, bias {bias:2d}, coarse {coarse:3d}, fine {fine:2d}"
    text = div.deck(STOP, div.DCO_STEP, ("dco", div.dco_pins(ports, bias, coarse, fine)), kick=KICK)
    t, wave = div.simulate(f"b{bias}_c{coarse}_f{fine}", text)
    tap = wave["tapp"] - wave["tapn"]
    up, peak = started(t, tap, STOP - 4e-9, STOP)
    level, swing = div.tap_level(t, wave["tapp"], STOP - 4e-9, STOP)
    if not up:
        progress(f"{label}: died away, {peak * 1e3:.3f} mV at the end")
        return dict(started=False, divides=False, peak=swing, level=level, frequency=0.0)

    ok, rises, spacing = division(t, tap, wave["div"], vdd, JUDGED_FROM)
    frequency = measure.frequency(t[t > JUDGED_FROM], tap[t > JUDGED_FROM], 0.0)
    apart = f", {min(spacing):.2f} to {max(spacing):.2f} periods apart" if len(spacing) else ""
    progress(f"{label}: {frequency / 1e9:.3f} GHz, taps at {level:.3f} V, {swing * 1e3:.0f} mV peak a side, "
             f"{rises} DIV rises{apart}, " + ("divides by 32" if ok else "does not divide"))
    return dict(started=True, divides=ok, peak=swing, level=level, frequency=frequency)


def one_crossing(name, workdir, jobs):
    constants = package_constants(PACKAGE.read_text())
    top = 2 ** constants["COARSE_BITS"] - 1
    half = constants["FINE_UNITS"] // 2
    first, margin = constants["BIAS_CODE_RESET"], constants["BIAS_MARGIN_RESET"]
    ends = [(0, half), (top, half)]
    middle = (2 ** (constants["COARSE_BITS"] - 1), half)
    vdd = spice.corner_vdd()
    div.WORKDIR = Path(workdir)
    div.WORKDIR.mkdir(parents=True, exist_ok=True)
    div.needed_cells()
    ports = div.dco_ports((spice.LEVELS / "dco.spice").read_text())
    progress(f"{name}: {vdd} V, {spice.corner_temp()} C, runs in {workdir}")

    # Run the ends at the first code and the points at the code it would set together
    results = {}

    def run(points):
        todo = [p for p in points if p not in results]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for key, found in zip(todo, pool.map(lambda p: point(workdir, ports, *p, vdd), todo)):
                results[key] = found

    guess = min(first + margin, 15)
    run([(first, *end) for end in ends] + [(guess, *p) for p in ends + [middle]])

    # Step the bias code up as the start-up check does
    def divides(code):
        run([(code, *end) for end in ends])
        return all(results[(code, *end)]["divides"] for end in ends)

    accepted, code, tried = cold_start_code(first, margin, divides)
    if code is None:
        print(f"{name}_start_code = 16")
        print(f"{name}_code = 16")
        print(f"{name}_started = 0")
        print(f"{name}_div_ok = 0")
        progress(f"{name}: no bias code from {first} to 15 divides at both band ends")
        return

    # Check DIV at the code set, and the start at every code up to it
    run([(code, *middle)] + [(c, *end) for c in range(first, code + 1) for end in ends])
    checked = [results[(code, *p)] for p in ends + [middle]]
    starts = [results[(c, *end)]["started"] for c in range(first, code + 1) for end in ends]
    print(f"{name}_start_code = {accepted}")
    print(f"{name}_code = {code}")
    print(f"{name}_started = {int(all(starts))}")
    print(f"{name}_div_ok = {int(all(r['divides'] for r in checked))}")
    print(f"{name}_tap_peak_mv = {min(r['peak'] for r in checked) * 1e3:.1f}")
    print(f"{name}_tap_level_v = {min(r['level'] for r in checked):.4f}")
    progress(f"{name}: codes tried {', '.join(map(str, tried))}, cold start sets {code}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO start-up and divider at the specification's crossings")
    parser.add_argument("crossings", nargs="*", metavar="CROSSING",
                        help=f"crossings to run (default all: {', '.join(spice.CROSSINGS)})")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once in each crossing")
    parser.add_argument("--one", choices=sorted(spice.CROSSINGS), help=argparse.SUPPRESS)
    parser.add_argument("--workdir", type=Path, help="run folder (sign-off's, else a fresh temporary one)")
    args = parser.parse_args(argv)
    given = os.environ.get("SIGNOFF_DIR")
    workdir = args.workdir or (Path(given) if given else Path(tempfile.mkdtemp(prefix="crossing_")))

    if args.one:
        try:
            one_crossing(args.one, workdir, args.jobs)
        except (spice.SimulationError, div.BenchError, BenchError, ValueError) as error:
            print(f"crossing: FAILED: {args.one}: {error}", file=sys.stderr)
            return 1
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        progress(f"{args.one}: ngspice CPU {used.ru_utime + used.ru_stime:.0f} s")
        return 0

    unknown = [name for name in args.crossings if name not in spice.CROSSINGS]
    if unknown:
        parser.error(f"no crossing named {', '.join(unknown)}")

    # Each crossing in its own process, with its own models in place of the corner's
    processes = []
    for name in args.crossings or spice.CROSSINGS:
        corner = spice.CROSSINGS[name]
        env = dict(os.environ, SIGNOFF_CORNER=name, SIGNOFF_VDD=str(corner["vdd"]),
                   SIGNOFF_TEMP=str(corner["temp"]))
        env.pop("SIGNOFF_HEADER", None)
        command = [sys.executable, __file__, "--one", name, "--jobs", str(args.jobs),
                   "--workdir", str(workdir / name)]
        processes.append((name, subprocess.Popen(command, env=env, stdout=subprocess.PIPE, text=True)))
    failed = []
    for name, process in processes:
        output, _ = process.communicate()
        sys.stdout.write(output)
        if process.returncode != 0:
            failed.append(name)
    if failed:
        print(f"crossing: FAILED: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
