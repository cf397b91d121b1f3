"""Model bench failure tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from pll import fit, model  # noqa: E402


def run_main(monkeypatch, tmp_path, *args):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["loop.py", *args])
    return loop.main()


@pytest.mark.parametrize("error", [fit.FitError("no settled oscillation"), model.ModelError("latency_cycles must be at least 1")])
def test_a_failed_fit_prints_no_figure(monkeypatch, tmp_path, capsys, error):
    def failing(workdir, **_):
        raise error
    monkeypatch.setattr(loop, "fit_all", failing)
    assert run_main(monkeypatch, tmp_path, "model") == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert str(error) in err


def dco_fit(d):
    run = loop.DcoRun("dco_c100_f32_b11", 100, 32, 11, 27.0, 4.0e9, 1.4)
    law = {"a": 4.0e9 ** -2 - 7e-23 * 100 - d * 32, "b": 7e-23, "d": d}
    return loop.DcoFit(law, run, run, run, loop.DcoRun("dco_c101_f32_b11", 101, 32, 11, 27.0, 3.998e9, 1.4),
                       10, 11, 1.3e5, 2e6, ([-40.0, 27.0], [-2e7, 0.0]), [])


def widths():
    return loop.Widths(8, 64, 4, [], [])


def dco_noise():
    return loop.DcoNoise([[1e3, -20.0], [1e6, -88.0], [62.5e6, -150.0]], -119.7, -88.0, {"bias": 96.5}, {})


@pytest.mark.parametrize("d, latency", [(-1.6e-24, 1), (1.6e-24, 0)])
def test_a_law_or_latency_outside_its_domain_stops_the_model(tmp_path, d, latency):
    detector = loop.DetectorFit(-5e-12, 3e-14, 5e-13, 1.4e-10, (), ())
    with pytest.raises(model.ModelError):
        loop.run_model(tmp_path, dco_fit(d), detector, latency, widths(), dco_noise())


def test_model_table_carries_the_measured_step(tmp_path):
    table = loop.model_table(dco_fit(1.6e-24), loop.DetectorFit(-5e-12, 3e-14, 5e-13, 1.4e-10, (), ()), 1, widths(),
                             dco_noise())
    assert table["noise"]["dco_profile_dbc_hz"][1] == [1e6, -88.0] and table["noise"]["dco_dbc_hz"] == -119.7
    assert table["coarse_codes"] == 256 and len(table["coarse_step_error_hz"]) == 255
    law = model.TuningLaw(**dco_fit(1.6e-24).law)
    step = float(law.frequency(100, 32) - law.frequency(101, 32))
    assert table["coarse_step_error_hz"][100] == pytest.approx(2e6 - step, rel=1e-9)
    assert table["drift"] == {"temperature_c": [-40.0, 27.0], "offset_hz": [-2e7, 0.0]}


# Closed-loop helpers

def test_the_preset_gains_follow_the_fitted_fine_step():
    gains = loop.logic_gains(125000)
    assert gains[0].kp_hz == 2000000 and gains[0].kp_lsb == pytest.approx(16 * 2 ** 16, abs=1)
    assert loop.logic_gains(250000)[0].kp_lsb == pytest.approx(8 * 2 ** 16, abs=1)
    assert gains[2].ki_lsb == pytest.approx(3906 / 125000 * 2 ** 16, abs=1)


def test_the_modelled_step_recovers_at_the_gear_rate():
    params = model.load_parameters(ROOT / "tests/cases/model_tt.json")
    preset = loop.Preset(0, 0, 0, params.lock_coarse, 32, 11, params.k_fine, 4e9, "none")
    slopes = []
    for step in (30e-12, -30e-12):
        errors = loop.modelled_step(params, preset, 0, 0.0, 6, step)
        assert errors[0] == pytest.approx(-step, abs=1.5e-12)
        slopes.append(np.mean(np.diff(errors[1:4])))
    assert slopes[0] == pytest.approx(4e-12, rel=0.25) and slopes[1] == pytest.approx(-4e-12, rel=0.25)


def test_a_reference_edge_without_its_divider_edge_fails():
    ref = np.arange(6) * 8e-9
    with pytest.raises(loop.BenchError):
        loop.paired_errors(ref, ref[:4] + 1e-12)
    assert loop.paired_errors(ref, ref - 2e-12) == pytest.approx([-2e-12] * 6)


def test_the_integrator_is_the_mean_code_less_the_proportional_share():
    early = [True, True, False, False] * 4
    codes = [30] + [30 + 1 if first else 30 - 1 for first in early[:-1]]
    assert loop.integrator_level(codes, early, 1.0) == pytest.approx(30.0)
    biased = [31.0] * 16
    assert loop.integrator_level(biased, [True] * 16, 0.5) == pytest.approx(30.5)
    assert loop.integrator_level(biased, [False] * 16, 0.5) == pytest.approx(31.5)
    with pytest.raises(loop.BenchError):
        loop.integrator_level([30, 31], [True], 1.0)


def test_the_held_bank_drives_each_flop_at_its_coarse_bit():
    widths = loop.Widths(7, 64, 4, [], [])
    lines = loop.held_bank(widths, 42).splitlines()[1:]
    assert len(lines) == 7
    levels = [line.split()[-1] for line in lines]
    assert levels == ["0", "{vdd}", "0", "{vdd}", "0", "{vdd}", "0"]
    assert lines[5].split()[1] == "xdco.xcoarse.xd5.slave"
    assert [line.split()[-1] for line in loop.held_bank(widths, 1).splitlines()[1:]] == ["{vdd}"] + ["0"] * 6


def test_compensation_shifts_steady_nodes_and_keeps_swinging_ones():
    t = np.linspace(0, 4e-9, 4001)
    steady = np.full_like(t, 0.430)                       # settled 7 mV below its 0.437 V operating point
    swinging = 0.6 + 0.5 * np.sin(2 * np.pi * 4e9 * t)    # a plate moving with the tank
    flop = np.full_like(t, 1.2)                            # a bank driver's slave node
    nodes = ["ibf", "xcoarse.xu0_0_.ap", "xcoarse.xd3.slave"]
    voltages = {"ibf": 0.437, "xcoarse.xu0_0_.ap": 0.48, "xcoarse.xd3.slave": 0.0}
    shifts, moving = loop.node_shifts(nodes, voltages, t, [steady, swinging, flop])
    assert shifts["ibf"] == pytest.approx(0.007, abs=1e-6)
    assert shifts["xcoarse.xu0_0_.ap"] == 0.0
    assert shifts["xcoarse.xd3.slave"] == 0.0
    assert moving == ["xcoarse.xu0_0_.ap"]
    # The shift takes the sign of the operating point less the settled level
    shifts, _ = loop.node_shifts(["ibf"], {"ibf": 0.423}, t, [steady])
    assert shifts["ibf"] == pytest.approx(-0.007, abs=1e-6)


def test_compensation_with_missing_waveforms_fails():
    t = np.linspace(0, 4e-9, 11)
    with pytest.raises(loop.BenchError):
        loop.node_shifts(["a", "b"], {"a": 0.0, "b": 0.0}, t, [np.zeros_like(t)])


def test_a_failed_preset_in_the_model_bench_is_left_to_the_loop_bench(monkeypatch):
    def failing(widths, dco):
        raise fit.FitError("no run near the target")
    monkeypatch.setattr(loop, "loop_preset", failing)
    assert loop.start_loop_runs(Path("."), None, None).result(timeout=10) is None


def test_a_failed_closed_loop_run_in_the_model_bench_is_left_to_the_loop_bench(monkeypatch):
    monkeypatch.setattr(loop, "loop_preset", lambda widths, dco: "preset")

    def failing(*args):
        raise loop.spice.SimulationError("ngspice failed")
    monkeypatch.setattr(loop, "shared_settling", failing)
    monkeypatch.setattr(loop, "shared_transistor", failing)
    assert loop.start_loop_runs(Path("."), None, None).result(timeout=10) is None
