"""Logic bench script"""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench():
    return load_bench()


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def write_results(folder, cases, checks):
    """A cocotb results file with the given (name, crashed) cases and a checks file."""
    lines = ['<testsuites><testsuite name="all">']
    for name, crashed in cases:
        failure = '<failure message="raised"/>' if crashed else ""
        lines.append(f'<testcase name="{name}" classname="logic_cases">{failure}</testcase>')
    lines.append("</testsuite></testsuites>")
    (folder / "results.xml").write_text("\n".join(lines))
    (folder / "checks.json").write_text(json.dumps(checks))
    return folder / "results.xml", folder / "checks.json"


def test_benches_pass(bench, tmp_path, capsys):
    print("running the logic cases and the reset bench", file=sys.stderr)
    assert bench.main(["--build", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    values = printed(output)
    assert values == {"failures": "0", "unknown_outputs": "0"}
    assert output.rstrip().splitlines()[-2:] == ["failures = 0", "unknown_outputs = 0"]
    assert output.count("case ") >= 30


def test_reversed_sign_fails(bench, tmp_path, capsys):
    print("running the logic cases with the detector sign reversed", file=sys.stderr)
    assert bench.main(["--build", str(tmp_path), "--reverse-sign"]) == 0
    values = printed(capsys.readouterr().out)
    assert int(values["failures"]) >= 10


def test_figure_takes_last_line(bench):
    assert bench.figure("failures = 3\nfailures = 12\n", "failures") == 12
    with pytest.raises(bench.BenchError):
        bench.figure("unknown_outputs = 0\n", "failures")
    with pytest.raises(bench.BenchError):
        bench.figure("failures = \n", "failures")


def test_outcomes_count_checks_and_crashes(bench, tmp_path):
    results, checks = write_results(
        tmp_path, [("first", False), ("second", False), ("third", True), ("fourth", True)],
        {"first": {"failures": []}, "second": {"failures": ["a", "b"]},
         "fourth": {"failures": ["c"]}})
    outcomes = bench.case_outcomes(results, checks)
    assert list(outcomes) == ["first", "second", "third", "fourth"]
    assert outcomes["first"] == []
    assert outcomes["second"] == ["a", "b"]
    assert len(outcomes["third"]) == 1
    assert len(outcomes["fourth"]) == 2


def test_outcomes_reject_missing_or_garbled_results(bench, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.case_outcomes(tmp_path / "absent.xml", tmp_path / "absent.json")
    garbled = tmp_path / "results.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(bench.BenchError):
        bench.case_outcomes(garbled, tmp_path / "absent.json")
    results, checks = write_results(tmp_path, [], {})
    with pytest.raises(bench.BenchError):
        bench.case_outcomes(results, checks)
    results, checks = write_results(tmp_path, [("first", False)], {})
    checks.write_text("{not json")
    with pytest.raises(bench.BenchError):
        bench.case_outcomes(results, checks)


def test_cases_that_cannot_run_fail(bench, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "CASES", "logic_cases_missing")
    monkeypatch.setattr(bench, "RESET_BENCH", ("tb_missing", tmp_path / "tb_missing.sv"))
    assert bench.main(["--build", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "failures" not in output and "unknown_outputs" not in output


def test_compile_error_fails(bench, tmp_path):
    source = tmp_path / "tb_garbled.sv"
    source.write_text("`timescale 1ns/1ps\nmodule tb_garbled;\n  initial $display(\"unknown_outputs = 0\")\n")
    bench.RESET_BENCH = ("tb_garbled", source)
    with pytest.raises(bench.BenchError):
        bench.run_reset_bench(tmp_path)


def test_silent_bench_fails(bench, tmp_path):
    source = tmp_path / "tb_silent.sv"
    source.write_text("`timescale 1ns/1ps\nmodule tb_silent;\n  initial $finish;\nendmodule\n")
    bench.RESET_BENCH = ("tb_silent", source)
    with pytest.raises(bench.BenchError):
        bench.run_reset_bench(tmp_path)
