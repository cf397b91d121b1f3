"""Loop plant of the logic bench"""

import numpy as np
import pytest

from pll import model, plant

TARGET = 4.0e9


def law(fine=32.0):
    return plant.law_for(TARGET, 59, fine, 5.3e6, 2.0e5)


def test_johnson_states_round_trip():
    assert plant.johnson_state(0) == 0b00000000
    assert plant.johnson_state(1) == 0b00000001
    assert plant.johnson_state(8) == 0b11111111
    assert plant.johnson_state(9) == 0b11111110
    assert plant.johnson_state(15) == 0b10000000
    for position in range(16):
        assert plant.johnson_position(plant.johnson_state(position)) == position
    assert plant.johnson_position(0b01000000) is None
    with pytest.raises(plant.PlantError):
        plant.johnson_state(16)
    with pytest.raises(plant.PlantError):
        plant.johnson_position(256)


def test_package_constant(tmp_path):
    assert plant.package_constant("LATENCY_CYCLES") == plant.LATENCY_CYCLES == 1
    assert plant.package_constant("FINE_UNITS") == 64
    package = tmp_path / "package.sv"
    package.write_text("localparam int A = 3;\nlocalparam int A = 4;\nlocalparam int B = C + 1;\n")
    with pytest.raises(plant.PlantError):
        plant.package_constant("A", package)
    with pytest.raises(plant.PlantError):
        plant.package_constant("B", package)
    with pytest.raises(plant.PlantError):
        plant.package_constant("D", package)
    with pytest.raises(plant.PlantError):
        plant.package_constant("A", tmp_path / "absent.sv")


def test_frequency_is_the_models_law():
    loop = plant.Plant(law())
    assert loop.frequency(59, 32) == pytest.approx(TARGET, rel=1e-12)
    assert loop.frequency(40, 10) == pytest.approx(float(law().frequency(40, 10)), rel=1e-12)
    assert loop.frequency(59, 33) < loop.frequency(59, 32) < loop.frequency(58, 32)
    assert plant.fine_level(law(37.5), 59, TARGET) == pytest.approx(37.5, abs=1e-9)


def test_step_errors_move_the_codes_above():
    errors = np.zeros(127)
    errors[63] = 1.6e6
    loop = plant.Plant(law(), step_errors_hz=errors)
    plain = plant.Plant(law())
    assert loop.frequency(63, 32) == pytest.approx(plain.frequency(63, 32))
    assert loop.frequency(64, 32) == pytest.approx(plain.frequency(64, 32) - 1.6e6)
    with pytest.raises(plant.PlantError):
        plant.Plant(law(), step_errors_hz=np.zeros(5))


def positions(loop, coarse, fine, cycles):
    states = [loop.advance(coarse, fine, 10, False)[1] for _ in range(cycles)]
    return [plant.johnson_position(state) for state in states]


def test_latched_state_counts_the_offset():
    # 10 MHz fast gives 0.04 state moves a cycle, so 100 cycles move it by 4
    loop = plant.Plant(law(), detector_noise_s=0.0)
    loop.frequency_offset_hz = 10e6
    moved = positions(loop, 59, 32, 100)
    steps = [(b - a) % 16 for a, b in zip(moved, moved[1:])]
    assert set(steps) <= {0, 1}
    assert sum(steps) in (3, 4)
    loop.frequency_offset_hz = -10e6
    moved = positions(loop, 59, 32, 100)
    steps = [(a - b) % 16 for a, b in zip(moved, moved[1:])]
    assert set(steps) <= {0, 1}
    assert sum(steps) in (3, 4)


def test_detector_sign_and_time_error():
    fast = plant.Plant(law(), detector_noise_s=0.0)
    fast.frequency_offset_hz = 2e6
    early, _ = fast.advance(59, 32, 10, False)
    assert early
    # 2 MHz over 8 ns is 4 ps early
    assert fast.time_error() == pytest.approx(-4e-12, rel=1e-3)
    slow = plant.Plant(law(), detector_noise_s=0.0)
    slow.frequency_offset_hz = -2e6
    early, _ = slow.advance(59, 32, 10, False)
    assert not early
    assert slow.time_error() == pytest.approx(4e-12, rel=1e-3)


def test_detector_wraps_after_half_a_period():
    # 149 MHz fast slips a divided period (8 ns) every 27 cycles, so the sign turns
    loop = plant.Plant(law(), detector_noise_s=0.0)
    loop.frequency_offset_hz = 149e6
    signs = [loop.advance(59, 32, 10, False)[0] for _ in range(27)]
    assert signs[:13] == [True] * 13
    assert not all(signs)
    assert plant.wrap_counts([7.5, 8.5, -8.5]) == pytest.approx([7.5, -7.5, 7.5])


def test_restart_places_the_divider_edge():
    loop = plant.Plant(law(), detector_noise_s=0.0, restart_phase_s=100e-12)
    loop.frequency_offset_hz = 30e6
    for _ in range(5):
        loop.advance(59, 32, 10, False)
    loop.advance(59, 32, 10, True)
    assert loop.time_error() == pytest.approx(100e-12, rel=0.02)


def test_dead_dco_and_free_running_divider():
    loop = plant.Plant(law())
    loop.live_bias = {15}
    states = {loop.advance(59, 32, 10, False) for _ in range(20)}
    assert len(states) == 1
    loop.free_run_hz = 110e6
    moved = positions(loop, 59, 32, 64)
    # 110 MHz is 14.08 state moves a cycle, 1.92 short of 16
    steps = [(b - a + 8) % 16 - 8 for a, b in zip(moved, moved[1:])]
    assert sum(steps) / len(steps) == pytest.approx(-1.92, abs=0.05)
    assert loop.frequency_hz == 0
    assert positions(plant.Plant(law()), 59, 32, 3) != [None] * 3


def test_slope_changes_known_answer():
    # Early at cycles 2 and 3 turns the slope from -4 to +4 ps a cycle one cycle later
    errors = np.array([8.0, 4.0, 0.0, -4.0, 0.0, 4.0]) * 1e-12
    signs = [False, False, True, True, False, False]
    changes = plant.slope_changes(errors, signs)
    assert [index for index, _ in changes] == [2]
    assert changes[0][1] == pytest.approx(8e-12)
    # The same turn against the sign counts negative
    changes = plant.slope_changes(-errors, signs)
    assert changes[0][1] == pytest.approx(-8e-12)
    with pytest.raises(plant.PlantError):
        plant.slope_changes(errors[:3], signs[:3])
    with pytest.raises(plant.PlantError):
        plant.slope_changes(np.array([1.0, np.nan, 0, 0]), [True] * 4)


def test_peak_picks_the_largest_magnitude():
    assert plant.peak([1.0, -3.0, 2.0]) == 3.0
    assert plant.peak([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(plant.PlantError):
        plant.peak([])
    with pytest.raises(plant.PlantError):
        plant.peak([1.0, float("nan")])


def test_plant_rejects_bad_settings():
    with pytest.raises(plant.PlantError):
        plant.Plant("law")
    with pytest.raises(plant.PlantError):
        plant.Plant(law(), division=16)
    with pytest.raises(plant.PlantError):
        plant.Plant(law()).frequency(128, 0)
    assert model.COUNT_PRESCALE * plant.STATES == 32


@pytest.mark.parametrize("lag", [0.0, 0.5, 0.25])
def test_coarse_step_runs_its_lag_at_the_previous_code(lag):
    loop = plant.Plant(law(), detector_noise_s=0.0, coarse_lag_cycles=lag)
    loop.advance(59, 32, 10, False)
    loop.advance(60, 32, 10, False)
    old, new = loop.frequency(59, 32), loop.frequency(60, 32)
    assert loop.frequency_hz == pytest.approx(lag * old + (1 - lag) * new, rel=1e-12)
    loop.advance(60, 32, 10, False)
    assert loop.frequency_hz == pytest.approx(new, rel=1e-12)


@pytest.mark.parametrize("lag", [-0.5, 1.0])
def test_coarse_lag_outside_a_cycle_is_refused(lag):
    with pytest.raises(plant.PlantError):
        plant.Plant(law(), coarse_lag_cycles=lag)
