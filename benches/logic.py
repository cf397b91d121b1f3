#!/usr/bin/env python3
"""Logic benches in Icarus"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILE_LIST = ROOT / "rtl/pll_logic.f"

BENCHES = [
    ("failures", "tb_pll_logic", ROOT / "tests/logic/tb_pll_logic.sv"),
    ("unknown_outputs", "tb_pll_logic_reset", ROOT / "tests/logic/tb_pll_logic_reset.sv"),
]


class BenchError(RuntimeError):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def sources():
    """RTL files in compile order."""
    if not FILE_LIST.exists():
        raise BenchError(f"{FILE_LIST}: file list missing")
    files = [ROOT / line.strip() for line in FILE_LIST.read_text().splitlines() if line.strip()]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise BenchError("RTL files missing: " + ", ".join(missing))
    return files


def figure(text, name):
    """Value of the last 'name = N' line of a bench log."""
    values = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"no '{name} = N' line in the bench output")
    return int(values[-1])


def run_bench(name, top, source, build, parameters=()):
    """Compile one testbench from source, run it, and return its figure."""
    if not source.exists():
        raise BenchError(f"{source}: testbench missing")
    build.mkdir(parents=True, exist_ok=True)
    image = build / f"{top}.vvp"
    image.unlink(missing_ok=True)

    # Compile
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters]
    command += [str(path) for path in sources()] + [str(source)]
    progress(f"logic: compiling {top}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"{top}: iverilog failed (exit {result.returncode}): {result.stderr.strip()}")

    # Run
    progress(f"logic: running {top}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=build, capture_output=True, text=True)
    log = build / f"{top}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top}: vvp failed (exit {result.returncode}), see {log}")
    for line in result.stdout.splitlines():
        if line.startswith("FAIL") or line.startswith("unknown output"):
            progress(f"  {line}")
    return figure(result.stdout, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build/logic",
                        help="folder for the compiled benches and their logs")
    parser.add_argument("--reverse-sign", action="store_true",
                        help="invert the detector bit at the logic input, which must fail the loop bench")
    args = parser.parse_args(argv)

    parameters = {"tb_pll_logic": [("REVERSE", 1)] if args.reverse_sign else []}
    status = 0
    for name, top, source in BENCHES:
        try:
            value = run_bench(name, top, source, args.build, parameters.get(top, []))
        except BenchError as error:
            progress(f"logic: {error}")
            status = 1
            continue
        print(f"{name} = {value}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
