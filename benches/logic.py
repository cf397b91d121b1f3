#!/usr/bin/env python3
"""Logic benches in Icarus"""

import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILE_LIST = ROOT / "rtl/pll_logic.f"
CASES = "logic_cases"
CASE_FOLDER = ROOT / "benches"
RESET_BENCH = ("tb_pll_logic_reset", ROOT / "tests/logic/tb_pll_logic_reset.sv")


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


# Cases around the plant

def case_outcomes(results_xml, checks_json):
    """Failed checks of every case, from cocotb's results and the cases' own records.

    A case that cocotb ran but that recorded no checks ended early on an exception, and
    counts as one failure. Returns {case: [failure messages]} in the order cocotb ran them.
    """
    results_xml, checks_json = Path(results_xml), Path(checks_json)
    if not results_xml.is_file():
        raise BenchError(f"{results_xml}: cocotb wrote no results")
    try:
        cases = ElementTree.parse(results_xml).getroot().iter("testcase")
    except ElementTree.ParseError as error:
        raise BenchError(f"{results_xml}: unreadable results: {error}") from None
    try:
        recorded = json.loads(checks_json.read_text()) if checks_json.is_file() else {}
    except json.JSONDecodeError as error:
        raise BenchError(f"{checks_json}: unreadable checks: {error}") from None

    outcomes = {}
    for case in cases:
        name = case.get("name")
        if name is None:
            raise BenchError(f"{results_xml}: a test case without a name")
        failures = list(recorded.get(name, {}).get("failures", []))
        crashed = case.find("failure") is not None or case.find("error") is not None
        if name not in recorded:
            failures.append("ended without its checks")
        elif crashed:
            failures.append("raised an error after its checks")
        outcomes[name] = failures
    if not outcomes:
        raise BenchError(f"{results_xml}: no test case ran")
    return outcomes


def run_cases(build, reverse=False):
    """Run the cases in cocotb on Icarus and return {case: [failures]}."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed (make deps)") from None
    if not (CASE_FOLDER / f"{CASES}.py").exists():
        raise BenchError(f"{CASE_FOLDER / CASES}.py missing")

    folder = Path(build) / "cases"
    folder.mkdir(parents=True, exist_ok=True)
    checks = folder / "checks.json"
    results = folder / "results.xml"
    checks.unlink(missing_ok=True)
    results.unlink(missing_ok=True)

    # The runner hands its own search path to the simulator's Python
    for path in (str(ROOT), str(CASE_FOLDER)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    progress("logic: compiling the cases")
    try:
        runner.build(sources=sources(), hdl_toplevel="pll_logic", build_dir=folder,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise BenchError(f"iverilog failed on the cases, see {folder / 'build.log'} ({error})") from None
    progress("logic: running the cases")
    environment = {"LOGIC_RESULTS": str(checks), "LOGIC_REVERSE": "1" if reverse else "0"}
    # The runner exits when a case fails, so its results decide whether the cases ran
    try:
        runner.test(hdl_toplevel="pll_logic", test_module=CASES, build_dir=folder, test_dir=folder,
                    results_xml=str(results), extra_env=environment, seed=1,
                    log_file=folder / "cases.log")
    except (subprocess.CalledProcessError, SystemExit) as error:
        if not results.is_file():
            raise BenchError(f"the cases did not run, see {folder / 'cases.log'} ({error})") from None
    return case_outcomes(results, checks)


# Reset bench

def run_reset_bench(build):
    """Compile and run the reset testbench, and return its count of unknown output bits."""
    top, source = RESET_BENCH
    if not source.exists():
        raise BenchError(f"{source}: testbench missing")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    image = build / f"{top}.vvp"
    image.unlink(missing_ok=True)

    progress(f"logic: compiling {top}")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    command += [str(path) for path in sources()] + [str(source)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"{top}: iverilog failed (exit {result.returncode}): {result.stderr.strip()}")

    progress(f"logic: running {top}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=build, capture_output=True, text=True)
    log = build / f"{top}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top}: vvp failed (exit {result.returncode}), see {log}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown output") or line.startswith("reset:"):
            progress(f"  {line}")
    return figure(result.stdout, "unknown_outputs")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build/logic",
                        help="folder for the compiled benches and their logs")
    parser.add_argument("--reverse-sign", action="store_true",
                        help="invert the detector bit at the logic input, which must fail the cases")
    args = parser.parse_args(argv)
    build = args.build.resolve()
    os.environ.setdefault("COCOTB_RANDOM_SEED", "1")

    status = 0
    values = {}
    try:
        outcomes = run_cases(build, args.reverse_sign)
        for name, failures in outcomes.items():
            print(f"case {name}: {'pass' if not failures else 'FAIL'}", flush=True)
            for message in failures:
                print(f"  FAIL {name}: {message}", flush=True)
        values["failures"] = sum(len(failures) for failures in outcomes.values())
    except BenchError as error:
        progress(f"logic: {error}")
        status = 1
    try:
        values["unknown_outputs"] = run_reset_bench(build)
    except BenchError as error:
        progress(f"logic: {error}")
        status = 1

    for name in ("failures", "unknown_outputs"):
        if name in values:
            print(f"{name} = {values[name]}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
