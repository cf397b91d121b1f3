"""PLL logic in ngspice through d_cosim"""

import subprocess
import sys
from pathlib import Path

import pytest

from pll import spice

ROOT = Path(__file__).resolve().parent.parent

DECK = ROOT / "tests/cases/cosim_smoke.sp"
IMAGE = "pll_logic_cosim.vvp"

# Preset of the smoke deck, given in full so that no make variable of the caller leaks in
PRESET = {"PRESET_COARSE": 64, "PRESET_FINE": 32, "PRESET_GEAR": 0, "PRESET_HOLD": 0,
          "PRESET_RESTART": 0, "PRESET_DWELL": 64, "PRESET_K_FINE": 125000, "PRESET_RATIO": 5120}

# Smallest gear 0 proportional step the checks accept, in fine units (2 MHz over 125 kHz is 16)
PROPORTIONAL_STEP = 14


def build_logic(folder):
    """Compile the d_cosim wrapper into the run folder with the make target."""
    command = ["make", "-s", "-f", "mk/logic.mk", f"LOGIC_BUILD={folder}", "logic"]
    command += [f"{key}={value}" for key, value in PRESET.items()]
    subprocess.run(command, cwd=ROOT, check=True)
    return Path(folder) / IMAGE


def run_smoke(folder):
    """Run the smoke deck and return its printed figures."""
    return spice.printed(spice.run_cosim(DECK.read_text(), folder, IMAGE, "cosim_smoke"))


def test_fine_code_follows_detector(tmp_path):
    print("compiling the logic and running the d_cosim smoke deck", file=sys.stderr)
    build_logic(tmp_path)
    values = run_smoke(tmp_path)
    bias = sum(round(values[f"bias_bit{bit}"] / 1.2) << bit for bit in range(4))
    print(f"fine code {values['fine_preset']:.0f}, {values['fine_early']:.0f} after early, "
          f"{values['fine_late']:.0f} after late", file=sys.stderr)
    assert values["fine_preset"] == pytest.approx(32, abs=0.01)
    assert values["fine_early"] >= 32 + PROPORTIONAL_STEP
    assert values["fine_late"] <= 32 - PROPORTIONAL_STEP
    assert values["fine_early"] < 64 and values["fine_late"] > 0
    assert bias == 10
    assert values["coarse_msb"] == pytest.approx(1.2, abs=0.01)
    assert values["lock_level"] == pytest.approx(0.0, abs=0.01)


def test_missing_image_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_smoke(tmp_path)


def test_unloaded_logic_fails(tmp_path):
    build_logic(tmp_path)
    (tmp_path / IMAGE).write_text("garbled\n")
    with pytest.raises(spice.SimulationError):
        run_smoke(tmp_path)
