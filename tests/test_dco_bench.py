"""DCO bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dco  # noqa: E402
from pll import spice  # noqa: E402


def sine(frequency, cycles, steps_per_cycle=50, amplitude=0.5):
    t = np.arange(cycles * steps_per_cycle + 1) / (frequency * steps_per_cycle)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + 0.2)


# Frequency and envelope

def test_steady_frequency_of_known_sine():
    t, v = sine(3.7e9, 40)
    assert dco.steady_frequency(t, v, 2e-9) == pytest.approx(3.7e9, rel=1e-4)


def test_steady_frequency_ignores_the_settling_part():
    t, v = sine(4.0e9, 60)
    v = np.where(t < 5e-9, np.sin(2 * np.pi * 2.0e9 * t), v)
    assert dco.steady_frequency(t, v, 5.2e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_steady_frequency_needs_enough_cycles():
    t, v = sine(4.0e9, 15)
    with pytest.raises(ValueError):
        dco.steady_frequency(t, v, 0.0)


def test_envelope_reads_the_window_only():
    t, v = sine(4.0e9, 40)
    v = v * np.where(t > 5e-9, 2.0, 1.0)
    assert dco.envelope(t, v, 0, 4e-9) == pytest.approx(0.5, rel=1e-2)
    assert dco.envelope(t, v, 6e-9, 9e-9) == pytest.approx(1.0, rel=1e-2)
    with pytest.raises(ValueError):
        dco.envelope(t, v, 20e-9, 30e-9)


# Resonance of the admittance

def parallel_tank(conductance, inductance, capacitance, f):
    w = 2 * np.pi * f
    return conductance + 0 * f, w * capacitance - 1 / (w * inductance)


def test_resonance_of_parallel_tank():
    f = np.linspace(3e9, 5e9, 201)
    f0 = 1 / (2 * np.pi * np.sqrt(2e-9 * 0.8e-12))
    re, im = parallel_tank(2.5e-3, 2e-9, 0.8e-12, f)
    found, g = dco.resonance(f, re, im)
    assert found == pytest.approx(f0, rel=2e-3)
    assert g == pytest.approx(2.5e-3)


def test_resonance_refuses_a_sweep_without_one():
    f = np.linspace(3e9, 3.5e9, 51)
    re, im = parallel_tank(2.5e-3, 2e-9, 0.8e-12, f)
    with pytest.raises(ValueError):
        dco.resonance(f, re, im)


def test_missing_admittance_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        dco.read_admittance(tmp_path / "absent.txt")


# Codes and tuning table

def test_code_nodes_bias_coarse_and_thermometer():
    pins = dco.code_nodes(200, 3, 10)
    assert pins[:4] == ["0", "vdd", "0", "vdd"]
    assert pins[4:12] == ["0", "0", "0", "vdd", "0", "0", "vdd", "vdd"]
    assert pins[12:16] == ["vdd", "vdd", "vdd", "0"]
    assert pins[12:].count("vdd") == 3
    with pytest.raises(ValueError):
        dco.code_nodes(256, 0, 10)


def linear_bank(code, fine, u0=1 / 4.4e9 ** 2, step=2.0e-22, fine_step=1.0e-23):
    return 1 / np.sqrt(u0 + step * code + fine_step * fine)


def test_tuning_table_reproduces_a_linear_bank():
    measured = {(c, f): linear_bank(c, f) for c, f in dco.TABLE_CODES}
    empty, full = dco.tuning_table(measured)
    codes = np.arange(256)
    assert empty == pytest.approx(linear_bank(codes, 0), rel=1e-9)
    assert full == pytest.approx(linear_bank(codes, dco.FINE_UNITS), rel=1e-9)


def test_tuning_table_keeps_the_carry_step():
    measured = {(c, f): linear_bank(c + (3 if c >= 128 else 0), f) for c, f in dco.TABLE_CODES}
    empty, _ = dco.tuning_table(measured)
    normal = empty[126] - empty[127]
    assert empty[127] - empty[128] == pytest.approx(4 * normal, rel=0.02)


def test_tuning_table_needs_every_code():
    measured = {(c, f): linear_bank(c, f) for c, f in dco.TABLE_CODES[:-1]}
    with pytest.raises(ValueError):
        dco.tuning_table(measured)


# Feedback capacitor ratio

def write_core(path, c1, c2):
    path.write_text(f"XC1P GP SP cap_cmim w={c1}u l={c1}u\nXC2P SP VSS cap_cmim w={c2}u l={c2}u\n")


def test_colpitts_factor_equal_and_unequal(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    write_core(netlist, 20, 20)
    assert dco.colpitts_factor(tmp_path) == pytest.approx(4.0)
    write_core(netlist, 20, 40)
    c1 = 1.5e-3 * 400 + 40e-6 * 80
    c2 = 1.5e-3 * 1600 + 40e-6 * 160
    assert dco.colpitts_factor(tmp_path) == pytest.approx((c1 + c2) ** 2 / (c1 * c2))


def test_colpitts_factor_missing_capacitor_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("XC1P GP SP cap_cmim w=20u l=20u\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(ValueError):
        dco.colpitts_factor(tmp_path)
