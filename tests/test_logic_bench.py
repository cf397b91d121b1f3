"""Logic bench script"""

import importlib.util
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


def test_benches_pass(bench, tmp_path, capsys):
    print("running both logic benches", file=sys.stderr)
    assert bench.main(["--build", str(tmp_path)]) == 0
    values = printed(capsys.readouterr().out)
    assert values == {"failures": "0", "unknown_outputs": "0"}


def test_reversed_sign_fails(bench, tmp_path, capsys):
    print("running the loop bench with the detector sign reversed", file=sys.stderr)
    assert bench.main(["--build", str(tmp_path), "--reverse-sign"]) == 0
    values = printed(capsys.readouterr().out)
    assert int(values["failures"]) >= 10


def test_figure_takes_last_line(bench):
    assert bench.figure("failures = 3\nfailures = 12\n", "failures") == 12
    with pytest.raises(bench.BenchError):
        bench.figure("unknown_outputs = 0\n", "failures")
    with pytest.raises(bench.BenchError):
        bench.figure("failures = \n", "failures")


def test_missing_testbench_fails(bench, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "BENCHES", [("failures", "tb_missing", tmp_path / "tb_missing.sv")])
    assert bench.main(["--build", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out


def test_compile_error_fails(bench, tmp_path, capsys, monkeypatch):
    source = tmp_path / "tb_garbled.sv"
    source.write_text("`timescale 1ns/1ps\nmodule tb_garbled;\n  initial $display(\"failures = 0\")\n")
    monkeypatch.setattr(bench, "BENCHES", [("failures", "tb_garbled", source)])
    assert bench.main(["--build", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out


def test_silent_bench_fails(bench, tmp_path, capsys, monkeypatch):
    source = tmp_path / "tb_silent.sv"
    source.write_text("`timescale 1ns/1ps\nmodule tb_silent;\n  initial $finish;\nendmodule\n")
    monkeypatch.setattr(bench, "BENCHES", [("failures", "tb_silent", source)])
    assert bench.main(["--build", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out
