"""Bias generator testbench measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "bias.py"
spec = importlib.util.spec_from_file_location("bias_bench", BENCH)
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)

from pll import spice  # noqa: E402


def log_text(scale=1.0, leave_out=None, garble=None):
    """ngspice print lines for a bias run with 101 uA outputs, 2 nA off, 430 uA supply."""
    values = {}
    for name in bias.OUTPUTS:
        values[f"on_{name}"] = 101e-6 * scale
        values[f"off_{name}"] = 2e-9
        values[f"again_{name}"] = 100e-6 * scale
    values["supply"] = -430e-6
    values["rise_dco"] = 0.85e-6
    lines = []
    for key, value in values.items():
        if key == leave_out:
            continue
        lines.append(f"{key} = {'x1.0e-04' if key == garble else f'{value:e}'}")
    return "\n".join(lines) + "\n"


# Start-up judgement

def test_all_outputs_at_target_started():
    assert bias.started({"dco": 100.0, "div": 98.0, "mux": 101.0, "buf": 99.0})


def test_one_output_low_is_not_started_in_either_position():
    assert not bias.started({"dco": 40.0, "div": 100.0, "mux": 100.0, "buf": 100.0})
    assert not bias.started({"dco": 100.0, "div": 100.0, "mux": 100.0, "buf": 40.0})


def test_half_target_is_the_start_threshold():
    assert bias.started({"dco": 50.0})
    assert not bias.started({"dco": 49.9})


def test_no_currents_cannot_be_judged():
    with pytest.raises(bias.BenchError):
        bias.started({})
    with pytest.raises(bias.BenchError):
        bias.switched_off({})


# Disable judgement

def test_leakage_in_either_sign_is_off():
    assert bias.switched_off({"dco": 0.004, "div": -0.5})


def test_one_output_still_on_is_not_off_in_either_position():
    assert not bias.switched_off({"dco": 5.0, "div": 0.0})
    assert not bias.switched_off({"dco": 0.0, "div": 5.0})


# Reading the log

def test_results_in_microamps_with_supply_as_drawn():
    on, off, again, supply_ua, start_us = bias.results(spice.printed(log_text()))
    assert on["dco"] == pytest.approx(101.0)
    assert off["buf"] == pytest.approx(0.002)
    assert again["mux"] == pytest.approx(100.0)
    assert supply_ua == pytest.approx(430.0)
    assert start_us == pytest.approx(0.85)


def test_factor_of_two_shows():
    on = bias.results(spice.printed(log_text(scale=2.0)))[0]
    assert on["div"] == pytest.approx(202.0)


def test_missing_value_fails():
    with pytest.raises(bias.BenchError, match="again_buf"):
        bias.results(spice.printed(log_text(leave_out="again_buf")))


def test_garbled_value_fails():
    with pytest.raises(bias.BenchError, match="supply"):
        bias.results(spice.printed(log_text(garble="supply")))


def test_empty_log_fails():
    with pytest.raises(bias.BenchError):
        bias.results(spice.printed(""))


# Tail power-up and switch variants

CORE = """.subckt bias_gen VDD VSS EN I_DCO I_DIV I_MUX I_BUF FAST
XMC RAMP PB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
.ends
.subckt colpitts_core VDD VSS GP GN SP SN IBIAS FAST B0 B1 B2 B3
XM0 IBIAS IBIAS RS0 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XRF IBIAS IBF VSS rppd w=0.5u l=760u m=1 b=0
XT0P SP AGP TS0P VSS sg13_lv_nmos w=27u l=0.13u ng=5 m=1
XT0N SN AGN TS0N VSS sg13_lv_nmos w=27u l=0.13u ng=5 m=1
XCXP SN AGP cap_cmim w=19.9u l=19.9u m=1
XSFN IBIAS FAST IBF VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1
XSFP IBF FASTB IBIAS IBIAS sg13_lv_pmos w=32u l=0.13u ng=8 m=1
XIFN FASTB FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
"""


def test_tail_devices_are_the_nmos_on_the_gate_lines():
    assert bias.tail_devices(CORE) == ["XT0P", "XT0N"]


def test_no_tail_device_or_core_fails():
    with pytest.raises(bias.BenchError):
        bias.tail_devices(CORE.replace("AGP", "AXP").replace("AGN", "AXN"))
    with pytest.raises(bias.BenchError):
        bias.tail_devices(CORE.replace("colpitts_core", "other_core"))


def test_switch_removed_leaves_the_rest():
    text = bias.switch_variant(CORE, "removed")
    assert [line for line in text.splitlines() if line.startswith(("XSFN", "XSFP"))] == []
    assert "XRF IBIAS IBF" in text and "XT0P" in text and "XIFN" in text


def test_switch_closed_has_its_gate_on_vdd():
    text = bias.switch_variant(CORE, "closed")
    assert "XSFN IBIAS VDD IBF VSS sg13_lv_nmos w=16u" in text
    assert "XSFP IBF VSS IBIAS IBIAS sg13_lv_pmos w=32u" in text
    assert "FAST IBF" not in text and "FASTB IBIAS" not in text


def test_open_switch_is_the_netlist_as_built():
    assert bias.switch_variant(CORE, "open") == CORE


def test_missing_or_doubled_switch_fails():
    with pytest.raises(bias.BenchError, match="0 devices named XSFP"):
        bias.switch_variant(CORE.replace("XSFP", "XSWP"), "removed")
    doubled = CORE.replace("XSFN IBIAS", "XSFN IBF VSS VSS VSS sg13_lv_nmos\nXSFN IBIAS")
    with pytest.raises(bias.BenchError, match="2 devices named XSFN"):
        bias.switch_variant(doubled, "closed")
    with pytest.raises(bias.BenchError, match="unknown"):
        bias.switch_variant(CORE, "shorted")


def test_core_ports_are_driven_at_the_bias_code():
    lines = bias.core(CORE)
    assert "XCORE vdd vss gp gn sp sn out_dco fast vss vdd vss vdd colpitts_core" in lines


def test_core_port_without_a_bench_node_fails():
    with pytest.raises(bias.BenchError, match="RESET"):
        bias.core(CORE.replace("FAST B0", "FAST RESET B0"))


def noise_log(leave_out=None, f_high=1e6):
    values = {"itail": 9.8e-3, "fast_v": 1e-7, "filter_offset": -5e-5,
              "noise_low": 30e-9, "noise_high": 4.3e-9, "f_low": 1e5, "f_high": f_high}
    return "\n".join(f"{key} = {value:e}" for key, value in values.items() if key != leave_out) + "\n"


def test_operating_point_read_from_the_log():
    point = bias.operating_point(spice.printed(noise_log()))
    assert point["itail"] == pytest.approx(9.8e-3)
    assert point["noise_high"] == pytest.approx(4.3e-9)


def test_operating_point_missing_value_or_wrong_frequency_fails():
    with pytest.raises(bias.BenchError, match="noise_high"):
        bias.operating_point(spice.printed(noise_log(leave_out="noise_high")))
    with pytest.raises(bias.BenchError, match="expected 1e\\+06"):
        bias.operating_point(spice.printed(noise_log(f_high=1e7)))


def test_noise_change_in_db_and_its_sign():
    assert bias.noise_change_db(2e-9, 1e-9) == pytest.approx(6.0206, abs=1e-3)
    assert bias.noise_change_db(1e-9, 2e-9) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(bias.BenchError):
        bias.noise_change_db(0.0, 1e-9)


def test_unsettled_tail_gives_a_lower_bound():
    t = np.linspace(0, 3e-6, 3001)
    slow = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / 8e-6))
    fast = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / 50e-9))
    assert bias.settle_us(t, slow, 1e-6, 1.0) == (pytest.approx(2.0), False)
    assert bias.settle_us(t, fast, 1e-6, 1.0) == (pytest.approx(0.05 * np.log(50), rel=0.01), True)
