"""Loop model tests"""

import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from pll import model

PS = 1e-12
CASE = Path(__file__).resolve().parent / "cases" / "model_tt.json"
FS = 125e6
G = 0.4e-12


@pytest.fixture(scope="module")
def tt():
    return model.load_parameters(CASE)


def tt_table():
    return json.loads(CASE.read_text())


def quiet(params, detector_noise=0.0):
    """The same loop with every noise source off but the detector's."""
    noise = replace(params.noise, reference_dbc_hz=((1e4, -250.0),), dco_dbc_hz=-250.0,
                    divider_s=0.0, buffer_s=0.0)
    return replace(params, noise=noise, detector=model.Detector(0.0, detector_noise))


def proportional_loop(alpha, latency, sigma=1e-12):
    """A loop whose proportional gain a cycle is alpha at this sigma."""
    kp = alpha * sigma / (math.sqrt(2 / math.pi) * G)
    return model.LinearLoop(kp, 0.0, G, latency, FS)


# Closed forms of the proportional loop

def first_order_bandwidth(alpha):
    # |H|^2 = alpha^2 / (1 + (1 - alpha)^2 - 2 (1 - alpha) cos w)
    cosine = (1 + (1 - alpha) ** 2 - 2 * alpha ** 2) / (2 * (1 - alpha))
    return math.acos(cosine) * FS / (2 * math.pi)


def delayed_bandwidth(alpha):
    # |z^2 - z + alpha|^2 = 4 alpha c^2 - 2 (1 + alpha) c + 1 + (1 - alpha)^2 with c = cos w
    a, b, c = 4 * alpha, -2 * (1 + alpha), 1 + (1 - alpha) ** 2 - 2 * alpha ** 2
    cosine = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.acos(cosine) * FS / (2 * math.pi)


def delayed_peaking_db(alpha):
    smallest = 1 + (1 - alpha) ** 2 - (1 + alpha) ** 2 / (4 * alpha)
    return 10 * math.log10(alpha ** 2 / smallest)


# Linearised loop

def test_detector_gain_known_value():
    assert model.detector_gain(0.3 * PS) == pytest.approx(math.sqrt(2 / math.pi) / 0.3e-12, rel=1e-12, abs=0)
    assert model.detector_gain(0.6 * PS) == pytest.approx(model.detector_gain(0.3 * PS) / 2, rel=1e-12, abs=0)
    for sigma in (0.0, -0.3 * PS, float("nan")):
        with pytest.raises(model.ModelError):
            model.detector_gain(sigma)


@pytest.mark.parametrize("alpha", [0.1, 0.5])
def test_first_order_bandwidth_without_latency(alpha):
    loop = proportional_loop(alpha, 0)
    found = model.bandwidth(loop, 1e-12)
    expected = first_order_bandwidth(alpha)
    print(f"alpha {alpha}, no latency: {found / 1e6:.4f} MHz against {expected / 1e6:.4f} MHz")
    assert found == pytest.approx(expected, rel=1e-6, abs=0)
    assert abs(model.peaking_db(loop, 1e-12)) < 1e-3


@pytest.mark.parametrize("alpha", [0.1, 0.5])
def test_latency_moves_bandwidth_and_peaking_as_closed_form(alpha):
    plain, delayed = proportional_loop(alpha, 0), proportional_loop(alpha, 1)
    found = model.bandwidth(delayed, 1e-12)
    expected = delayed_bandwidth(alpha)
    peaking = model.peaking_db(delayed, 1e-12)
    expected_peaking = delayed_peaking_db(alpha) if alpha > 1 / 3 else 0.0
    print(f"alpha {alpha}, one cycle of latency: {found / 1e6:.4f} MHz against {expected / 1e6:.4f} MHz, "
          f"peaking {peaking:.4f} dB against {expected_peaking:.4f} dB")
    assert found == pytest.approx(expected, rel=1e-6, abs=0)
    assert found > model.bandwidth(plain, 1e-12)
    assert peaking == pytest.approx(expected_peaking, abs=1e-3)


def test_bandwidth_falls_as_sigma_rises():
    loop = proportional_loop(0.1, 0)
    # Doubling sigma halves alpha
    assert model.bandwidth(loop, 2e-12) == pytest.approx(first_order_bandwidth(0.05), rel=1e-6, abs=0)


def test_linear_loop_rejects_bad_values():
    with pytest.raises(model.ModelError):
        model.LinearLoop(0.0, 0.0, G, 0, FS)
    with pytest.raises(model.ModelError):
        model.LinearLoop(1.0, -1.0, G, 0, FS)
    with pytest.raises(model.ModelError):
        model.LinearLoop(1.0, 0.0, G, -1, FS)
    with pytest.raises(model.ModelError):
        model.LinearLoop(1.0, 0.0, 0.0, 0, FS)


def test_error_response_of_first_order_step():
    # e[n] = -s (1 - alpha)^n for a step s at n = 0 without latency
    alpha, step = 0.2, 1 * PS
    response = model.error_response(proportional_loop(alpha, 0), 1e-12, np.full(30, step))
    assert response == pytest.approx(-step * (1 - alpha) ** np.arange(30), abs=1e-18)
    with pytest.raises(model.ModelError):
        model.error_response(proportional_loop(alpha, 0), 1e-12, [0.0, np.nan])


# Spectra and their integrals

def test_integral_of_flat_psd():
    frequency = np.geomspace(10e3, 62.5e6, 4000)
    level = 1e-33
    found = model.integrate_psd(frequency, np.full_like(frequency, level))
    print(f"flat PSD: {math.sqrt(found) / PS:.5f} ps rms")
    assert found == pytest.approx(level * (62.5e6 - 10e3), rel=1e-5, abs=0)


def test_integral_of_inverse_square_psd():
    frequency = np.geomspace(10e3, 62.5e6, 4000)
    corner = 5e-21
    found = model.integrate_psd(frequency, corner / frequency ** 2)
    print(f"1/f^2 PSD: {math.sqrt(found) / PS:.5f} ps rms")
    assert found == pytest.approx(corner * (1 / 10e3 - 1 / 62.5e6), rel=1e-5, abs=0)


@pytest.mark.parametrize("frequency, psd", [
    ([1e4], [1.0]),
    ([1e4, 2e4], [1.0]),
    ([2e4, 1e4], [1.0, 1.0]),
    ([0.0, 1e4], [1.0, 1.0]),
    ([1e4, 2e4], [1.0, np.nan]),
])
def test_integral_rejects_garbled_spectrum(frequency, psd):
    with pytest.raises(model.ModelError):
        model.integrate_psd(np.array(frequency), np.array(psd))


def test_reference_profile_levels(tt):
    def dbc(frequency):
        time_psd = model.reference_psd(np.array([frequency]), tt.noise)[0]
        return 10 * math.log10(time_psd * (2 * math.pi * 125e6) ** 2 / 2)

    assert dbc(10e3) == pytest.approx(-135, abs=1e-9)
    assert dbc(10e3 * math.sqrt(10)) == pytest.approx(-142.5, abs=1e-9)
    assert dbc(10e6) == pytest.approx(-155, abs=1e-9)
    assert dbc(625e6) == pytest.approx(-175, abs=1e-9)


def test_folding_keeps_the_reference_variance():
    # Flat to 62.5 MHz then 1/f^2: the whole variance is S0 * fs, all of it inside Nyquist
    noise = model.NoiseSources(125e6, ((1.0, -155.0), (62.5e6, -155.0)), -118.0, 1e6, 0.0, 0.0)
    level = model.phase_to_time_psd(-155.0, 125e6)
    frequency = np.geomspace(10.0, 62.5e6, 4000)
    folded = model.integrate_psd(frequency, model.folded_reference_psd(frequency, noise, FS))
    print(f"folded reference: {math.sqrt(folded) / PS:.4f} ps rms")
    assert folded == pytest.approx(level * FS, rel=2e-3, abs=0)


def test_dco_noise_is_free_running_profile(tt):
    at_offset = model.dco_psd(np.array([1e6]), tt)[0]
    expected = 2 * 10 ** (-11.8) / (2 * math.pi * 4e9) ** 2
    assert at_offset == pytest.approx(expected, rel=1e-3, abs=0)
    ratio = model.dco_psd(np.array([100e3]), tt)[0] / at_offset
    assert ratio == pytest.approx(100, rel=1e-3, abs=0)


# Self-consistent sigma and the budget

def test_sigma_is_a_fixed_point(tt):
    sigma = model.detector_sigma(tt)
    loop = model.linear_loop(tt, tt.tracking)
    print(f"tt detector sigma {sigma / PS:.4f} ps")
    assert math.sqrt(model.detector_variance(tt, loop, sigma)) == pytest.approx(sigma, rel=1e-5, abs=0)
    with pytest.raises(model.ModelError):
        model.detector_sigma(tt, iterations=1)


def test_sigma_follows_detector_noise(tt):
    # The sign's own noise dominates when it is large, and sigma grows with it
    small = model.detector_sigma(quiet(tt, 2 * PS))
    large = model.detector_sigma(quiet(tt, 4 * PS))
    assert 2 * PS < small < 2.2 * PS
    assert 4 * PS < large < 4.4 * PS


def test_variance_at_detector_closed_form(tt):
    # First-order loop without latency: white noise gains 2 / (2 - alpha) through 1 - H,
    # and the sign's remainder (pi/2 - 1) sigma^2 gains alpha / (2 - alpha) through H
    params = quiet(tt, 2 * PS)
    sigma = 2.1 * PS
    loop = model.LinearLoop(2.0, 0.0, params.time_step, 0, FS)
    alpha = model.detector_gain(sigma) * params.time_step * 2.0
    white = (2 * PS) ** 2 + params.time_step ** 2 / 12
    expected = white * 2 / (2 - alpha) + (math.pi / 2 - 1) * sigma ** 2 * alpha / (2 - alpha)
    found = model.detector_variance(params, loop, sigma)
    print(f"alpha {alpha:.4f}: {math.sqrt(found) / PS:.5f} ps against {math.sqrt(expected) / PS:.5f} ps")
    assert found == pytest.approx(expected, rel=1e-4, abs=0)


def test_output_sources_closed_form(tt):
    params = quiet(tt, 2 * PS)
    sigma = 2.1 * PS
    loop = model.LinearLoop(2.0, 0.0, params.time_step, 0, FS)
    alpha = model.detector_gain(sigma) * params.time_step * 2.0
    frequency = np.geomspace(1.0, FS / 2, 4000)
    psds = model.source_psds(frequency, params, loop, sigma)
    expected = {"detector": (2 * PS) ** 2 * alpha / (2 - alpha),
                "modulator": params.time_step ** 2 / 12 * 2 / (2 - alpha),
                "limit_cycle": (math.pi / 2 - 1) * sigma ** 2 * alpha / (2 - alpha)}
    for name, variance in expected.items():
        found = model.integrate_psd(frequency, psds[name])
        print(f"{name}: {math.sqrt(found) / PS:.5f} ps against {math.sqrt(variance) / PS:.5f} ps")
        assert found == pytest.approx(variance, rel=1e-4, abs=0)


def test_budget_buffer_alone_is_its_own_rms(tt):
    params = replace(quiet(tt), noise=replace(quiet(tt).noise, buffer_s=0.15 * PS))
    budget = model.jitter_budget(params)
    assert budget.rms("buffer") == pytest.approx(0.15 * PS * math.sqrt(1 - 10e3 / 62.5e6), rel=1e-5, abs=0)
    assert budget.share_pct("buffer") > 50


def test_budget_at_tt(tt):
    budget = model.jitter_budget(tt)
    print(f"tt: sigma {budget.sigma / PS:.3f} ps, {budget.bandwidth_hz / 1e6:.3f} MHz, "
          f"{budget.peaking_db:.3f} dB, {budget.total / PS:.4f} ps rms")
    assert sum(budget.share_pct(name) for name in model.SOURCES) == pytest.approx(100)
    assert budget.total ** 2 == pytest.approx(sum(budget.variances.values()), rel=1e-9, abs=0)
    assert 1e6 < budget.bandwidth_hz < 4e6
    assert 0 < budget.peaking_db < 1.5


# Modulator

@pytest.mark.parametrize("level", [0, 77, 32 * 256 + 77, 63 * 256 + 255, 64 * 256])
def test_modulator_mean_and_bound(level):
    codes = model.modulate_sequence(level, 2560, 8, 64)
    error = np.cumsum(codes - level / 256)
    print(f"level {level / 256:.4f}: mean {codes.mean():.4f}, "
          f"largest running error {np.max(np.abs(error)):.3f}")
    assert codes.mean() == pytest.approx(level / 256, abs=1 / 2560)
    assert np.all(np.abs(error) <= 1)
    assert codes.min() >= math.floor(level / 256) and codes.max() <= math.ceil(level / 256)


@pytest.mark.parametrize("level", [-1, 64 * 256 + 1, 12.5])
def test_modulator_rejects_level_outside_range(level):
    with pytest.raises(model.ModelError):
        model.modulate_sequence(level, 16, 8, 64)


# Time-domain loop

def test_latency_sign_and_gain_of_first_correction(tt):
    # A 30 ps late reference makes the divider early, which raises the fine code by Kp
    for latency in (1, 2, 3):
        params = quiet(replace(tt, latency_cycles=latency))
        trace = model.simulate(params, latency + 3, gear=0, reference=30 * PS, recentring=False)
        errors = trace.time_error
        assert errors[:latency + 1] == pytest.approx(-30 * PS, abs=1e-18)
        first = errors[latency + 1] - errors[latency]
        assert first == pytest.approx(10 * params.time_step, rel=0.02, abs=0)


def test_phase_step_slew_known_answer(tt):
    # Every sign early until the error crosses zero: e = -30 ps + g (Kp m + Ki m (m + 1) / 2)
    params = quiet(tt)
    trace = model.phase_step_response(params, 2, step_s=30 * PS, settle_cycles=0, cycles=60)
    kp, ki = 40960 / 65536, 2560 / 65536
    m = np.arange(1, 31) - params.latency_cycles
    expected = -30 * PS + params.time_step * (kp * m + ki * m * (m + 1) / 2)
    print(f"slew at cycle 30: {trace.time_error[30] / PS:.2f} ps against {expected[-1] / PS:.2f} ps")
    assert trace.time_error[1:31] == pytest.approx(expected, abs=params.time_step)


def test_phase_step_settles_in_tracking(tt):
    trace = model.phase_step_response(tt, 2, step_s=30 * PS, settle_cycles=256, cycles=400)
    tail = trace.time_error[-128:]
    print(f"after the step: first {trace.time_error[0] / PS:.1f} ps, tail mean {tail.mean() / PS:.2f} ps")
    assert trace.time_error[0] < -25 * PS
    assert abs(tail.mean()) < 1 * PS


@pytest.mark.parametrize("offset", [5 * PS, -5 * PS])
def test_detector_offset_sets_the_static_error(tt, offset):
    params = replace(quiet(tt, 0.3 * PS), detector=model.Detector(offset, 0.3 * PS))
    trace = model.simulate(params, 1500, gear=2, recentring=False)
    mean = trace.time_error[500:].mean()
    print(f"offset {offset / PS:+.1f} ps: mean time error {mean / PS:+.2f} ps")
    assert mean == pytest.approx(offset, abs=0.5 * PS)


def test_simulation_matches_linear_transfer_at_small_steps(tt):
    # Average many small square steps so that the noisy sign acts as its linear gain
    params = replace(quiet(tt, 2 * PS), gear_plan=(model.GearPlan(125e3, 4, 64),), recentre_dwell=())
    sigma = model.detector_sigma(params)
    loop = model.linear_loop(params, 0)
    period, periods, amplitude = 256, 200, 1 * PS
    square = np.r_[np.full(period // 2, amplitude), np.full(period // 2, -amplitude)]
    reference = np.tile(square, periods)
    trace = model.simulate(params, reference.size, gear=0, reference=reference, recentring=False, seed=3)

    def averaged(errors):
        return errors.reshape(periods, period)[20:].mean(axis=0)

    simulated = averaged(trace.time_error)
    linear = averaged(model.error_response(loop, sigma, reference))
    difference = np.sqrt(np.mean((simulated - linear) ** 2)) / amplitude
    doubled = averaged(model.error_response(loop, sigma / 2, reference))
    halved = averaged(model.error_response(loop, sigma * 2, reference))
    print(f"sigma {sigma / PS:.3f} ps: rms difference {100 * difference:.1f} % of the step, "
          f"{100 * np.sqrt(np.mean((simulated - doubled) ** 2)) / amplitude:.1f} % at twice the gain, "
          f"{100 * np.sqrt(np.mean((simulated - halved) ** 2)) / amplitude:.1f} % at half")
    assert difference < 0.12
    assert np.sqrt(np.mean((simulated - doubled) ** 2)) / amplitude > 0.2
    assert np.sqrt(np.mean((simulated - halved) ** 2)) / amplitude > 0.2


def test_simulation_rejects_garbled_inputs(tt):
    with pytest.raises(model.ModelError):
        model.simulate(tt, 0)
    with pytest.raises(model.ModelError):
        model.simulate(tt, 4, reference=[0.0, np.nan, 0.0, 0.0])
    with pytest.raises(model.ModelError):
        model.simulate(tt, 4, offset=[0.0, 1e3])


# Re-centring

@pytest.mark.parametrize("direction", [1, -1])
def test_recentring_steps_coarse_and_moves_integrator(tt, direction):
    run = model.recentre_hit(tt, direction)
    trace = run.trace
    moves = np.flatnonzero(np.diff(trace.coarse))
    jump = trace.integrator[moves[0] + 1] - trace.integrator[moves[0]]
    print(f"direction {direction:+d}: coarse {trace.coarse[0]} to {trace.coarse[-1]}, "
          f"integrator jump {jump:+.2f} LSB, peak {run.hit / PS:.2f} ps")
    assert moves.size == 1
    assert trace.coarse[-1] - trace.coarse[0] == direction
    assert jump == pytest.approx(-direction * 5.3e6 / 2e5, abs=0.1)
    assert run.hit < 20 * PS


def test_recentring_learns_a_smaller_step(tt):
    run = model.recentre_hit(tt, 1, residual_hz=-1.6e6)
    learned = run.state.ratios[tt.lock_coarse] / 65536
    print(f"learned ratio {learned:.2f} LSB against {(5.3e6 - 1.6e6) / 2e5:.2f} LSB, from {5.3e6 / 2e5:.2f}")
    assert run.state.recentres == 1
    assert learned == pytest.approx((5.3e6 - 1.6e6) / 2e5, abs=1.0)


def test_step_wider_than_hysteresis_hunts(tt):
    # After a jump up the integrator lands at 48 - ratio, below a quarter when ratio > 32
    run = model.recentre_hit(tt, 1, residual_hz=1.6e6)
    moves = np.count_nonzero(np.diff(run.trace.coarse))
    print(f"step of {(5.3e6 + 1.6e6) / 2e5:.1f} LSB: {moves} coarse moves in 2500 cycles")
    assert moves > 2


def test_drift_ramp_recentres_both_ways(tt):
    # Warming slows the DCO, so the loop raises its frequency with lower codes
    run = model.drift_ramp(tt, 27.0, 47.0, rate_hz=100.0)
    trace = run.trace
    lowest = trace.coarse.min()
    turn = trace.coarse.size // 2
    print(f"27 to 47 C and back: {run.recentres} re-centrings, coarse {trace.coarse[0]} down to "
          f"{lowest} and back to {trace.coarse[-1]}, peak {model.peak_hit(trace.time_error) / PS:.2f} ps")
    assert trace.coarse[0] == tt.lock_coarse
    assert lowest == tt.lock_coarse - 1 and trace.coarse.max() == tt.lock_coarse
    assert np.all(trace.coarse[turn:] >= trace.coarse[turn])
    assert run.recentres == 2
    assert run.held
    assert 1 * PS < run.hit < 20 * PS
    assert run.temperature[0] == 27.0 and run.temperature.max() == 47.0 and run.temperature[-1] == 27.0
    with pytest.raises(model.ModelError):
        model.drift_ramp(tt, 47.0, 27.0)
    with pytest.raises(model.ModelError):
        model.drift_ramp(tt, 27.0, 47.0, rate_hz=0.0)
    flat = replace(tt, drift=model.Drift((-40.0, 125.0), (1e6, 1e6)))
    with pytest.raises(model.ModelError):
        model.drift_ramp(flat)


def test_recentre_hit_rejects_bad_direction(tt):
    with pytest.raises(model.ModelError):
        model.recentre_hit(tt, 0)
    with pytest.raises(model.ModelError):
        model.recentre_hit(tt, 1, rate_hz=0.0)


@pytest.mark.parametrize("errors, peak", [([3 * PS, -5 * PS], 5 * PS), ([-3 * PS, 5 * PS], 5 * PS),
                                          ([-5 * PS, 3 * PS], 5 * PS), ([5 * PS, -3 * PS], 5 * PS)])
def test_peak_hit_either_sign_and_order(errors, peak):
    assert model.peak_hit(errors) == peak


def test_peak_hit_rejects_garbled():
    with pytest.raises(model.ModelError):
        model.peak_hit([])
    with pytest.raises(model.ModelError):
        model.peak_hit([1.0, np.nan])


# Cold start

@pytest.mark.parametrize("oscillating, expected_us", [(10, 1.224), (9, 1.224), (12, 3.472), (15, 6.744)])
def test_startup_time(tt, oscillating, expected_us):
    params = replace(tt, startup=replace(tt.startup, oscillating_bias=oscillating))
    assert model.startup_time(params) == pytest.approx(expected_us * 1e-6, rel=1e-9, abs=0)


def test_startup_without_oscillation_fails(tt):
    params = replace(tt, startup=replace(tt.startup, oscillating_bias=16))
    with pytest.raises(model.ModelError, match="no oscillation"):
        model.startup_time(params)


def test_latched_count_known_answer():
    # 4 GHz over 64 reference cycles is exactly 1024 moves of the 2 GHz state
    assert model.latched_count(4e9, 64, 8e-9, 0.5) == 1024
    assert model.latched_count(4.002e9, 64, 8e-9, 0.0) == 1024
    assert model.latched_count(4.002e9, 64, 8e-9, 0.99) == 1025


@pytest.mark.parametrize("lock_coarse", [3, 59, 120])
def test_band_search_ends_near_the_lock_code(tt, lock_coarse):
    law = model.TuningLaw.from_steps(4e9, lock_coarse, 32, 5.3e6, 2e5)
    params = replace(tt, tuning=law)
    result = model.band_search(params, np.random.default_rng(7))
    print(f"lock code {lock_coarse}: found {result.coarse} after {len(result.counts)} windows, "
          f"residual {result.residual_hz / 1e6:+.2f} MHz")
    assert abs(result.coarse - lock_coarse) <= 1
    assert abs(result.residual_hz) < 32 * 2e5
    assert result.duration == pytest.approx(len(result.counts) * 64 * 8e-9, rel=1e-9, abs=0)
    assert len(result.counts) <= 5


def gain_state(params, code):
    state = model.locked_state(params, 0)
    state.integrator = code << params.fraction_bits
    return state


def test_gain_measurement_from_centre(tt):
    result = model.measure_gain(tt, gain_state(tt, 32))
    # 32 LSB of 200 kHz gain 12.8 ps a cycle, so a 500 ps move takes 39.1 cycles
    print(f"code 32: {result.cycles_between} cycles between moves, K_fine "
          f"{result.k_fine_measured / 1e3:.1f} kHz, {result.duration * 1e6:.3f} us")
    assert result.step_units == 32
    assert result.cycles_between == 40
    assert result.cycles_up == 80
    assert abs(result.cycles_back - result.cycles_up) <= 1
    assert result.k_fine_measured == pytest.approx(250e6 / (40 * 32), rel=1e-9, abs=0)
    assert abs(result.phase_left) < 13 * PS


@pytest.mark.parametrize("code, rail_step", [(10, 54), (54, -54)])
def test_gain_measurement_off_centre_steps_back_longer(tt, code, rail_step):
    result = model.measure_gain(tt, gain_state(tt, code))
    print(f"code {code}: step {result.step_units}, up {result.cycles_up}, back {result.cycles_back} cycles")
    assert result.step_units == rail_step
    assert result.cycles_back / result.cycles_up == pytest.approx(54 / 10, rel=0.05, abs=0)
    assert result.k_fine_measured == pytest.approx(2e5, rel=0.05, abs=0)


@pytest.mark.parametrize("load_mean", [True, False])
def test_gear_shift_loads_the_window_mean(tt, load_mean):
    state = model.locked_state(tt, 1)
    state.integrator += 3 << tt.fraction_bits
    _, window = model.settle_gear(tt, state, 1, 64, np.random.default_rng(4), load_mean)
    mean = round(window.control.mean() * 65536)
    last = round(window.integrator[-1] * 65536)
    assert mean != last
    assert state.integrator == (mean if load_mean else last)


def window(errors, early):
    size = len(errors)
    zeros = np.zeros(size)
    return model.Trace(np.asarray(errors, float), np.asarray(early, bool), zeros, zeros, zeros, zeros, zeros)


def test_lock_window_conditions(tt):
    alternating = [True, False] * 32
    assert model.lock_window(tt, window(np.zeros(64), alternating), 32, 33)
    assert not model.lock_window(tt, window(np.zeros(64), alternating), 32, 34)
    assert not model.lock_window(tt, window(np.zeros(64), alternating), 34, 32)
    assert not model.lock_window(tt, window(np.zeros(64), [True] * 41 + [False] * 23), 32, 32)
    assert not model.lock_window(tt, window(np.zeros(64), [False] * 41 + [True] * 23), 32, 32)
    assert model.lock_window(tt, window(np.zeros(64), [False] * 40 + [True] * 24), 32, 32)
    # One latched count is 500 ps at 4 GHz
    assert not model.lock_window(tt, window(np.linspace(0, 500 * PS, 64), alternating), 32, 32)
    assert not model.lock_window(tt, window(np.linspace(0, -500 * PS, 64), alternating), 32, 32)
    assert model.lock_window(tt, window(np.linspace(0, 490 * PS, 64), alternating), 32, 32)


def test_worst_case_in_both_orders():
    slow, fast = (2e-6, "slow"), (1e-6, "fast")
    assert model.worst_case([slow, fast])[1] == "slow"
    assert model.worst_case([fast, slow])[1] == "slow"
    with pytest.raises(model.ModelError):
        model.worst_case([])


def test_acquisition_worst_of_both_phases(tt):
    coarse = tt.lock_coarse
    late = model.acquisition_run(tt, coarse, 500 * PS, np.random.default_rng(2))[0]
    early = model.acquisition_run(tt, coarse, -500 * PS, np.random.default_rng(2))[0]
    print(f"acquisition from +500 ps {late * 1e6:.3f} us, from -500 ps {early * 1e6:.3f} us")
    for duration in (late, early):
        assert duration / (64 * 8e-9) == pytest.approx(round(duration / (64 * 8e-9)), abs=1e-9)
    assert 128 * 8e-9 <= max(late, early) <= 1024 * 8e-9


def test_cold_start_at_tt(tt):
    start = model.cold_start(tt)
    print(", ".join(f"{name} {value * 1e6:.3f} us" for name, value in start.durations.items())
          + f", total {start.total * 1e6:.3f} us")
    assert list(start.durations) == ["startup", "search", "acquisition", "gain", "ladder", "lock_detect"]
    assert start.total == pytest.approx(sum(start.durations.values()), rel=1e-9, abs=0)
    assert start.durations["startup"] == pytest.approx(1.224e-6, rel=1e-9, abs=0)
    assert start.durations["ladder"] >= 3 * 64 * 8e-9
    assert start.durations["lock_detect"] >= 64 * 8e-9
    assert start.total < 15e-6


def test_cold_start_fails_beyond_the_fine_range(tt):
    # A search window of one cycle resolves only 250 MHz, so the search cannot land
    params = replace(tt, search=model.Search(1, 0))
    with pytest.raises(model.ModelError):
        model.cold_start(params)


# Parameters

def test_tt_parameters(tt):
    assert tt.k_fine == pytest.approx(2e5, rel=1e-9, abs=0)
    assert tt.lock_coarse == 59
    assert tt.time_step == pytest.approx(0.4 * PS, rel=1e-9, abs=0)
    assert tt.tuning.coarse_step(59, 32) == pytest.approx(5.3e6, rel=1e-9, abs=0)
    assert tt.gears[-1].kp / 65536 * tt.k_fine == pytest.approx(15.625e3)
    assert tt.gears[-1].ki * 128 == tt.gears[-1].kp


def test_fit_file_is_read(tmp_path):
    law = model.TuningLaw.from_steps(4e9, 100, 32, 5e6, 1.5e5)
    fit = tmp_path / "fit.json"
    fit.write_text(json.dumps({"a": law.a, "b": law.b, "d": law.d, "coarse": 100}))
    table = tt_table()
    table["tuning"] = {"fit_file": "fit.json"}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(table))
    params = model.load_parameters(path)
    assert params.k_fine == pytest.approx(1.5e5, rel=1e-6, abs=0)
    assert params.lock_coarse == 100


def mutate(change):
    table = tt_table()
    change(table)
    return table


BAD_TABLES = {
    "zero LSB": lambda t: t["tuning"].update(fine_lsb_hz=0.0),
    "negative LSB": lambda t: t["tuning"].update(fine_lsb_hz=-2e5),
    "zero coarse step": lambda t: t["tuning"].update(coarse_step_hz=0.0),
    "zero Kp": lambda t: t["gears"][3].update(kp_hz=0.0),
    "negative Kp": lambda t: t["gears"][0].update(kp_hz=-2e6),
    "Ki rounds to zero": lambda t: t["gears"][3].update(ki_shift=14),
    "fractional shift": lambda t: t["gears"][0].update(ki_shift=4.5),
    "text gain": lambda t: t["gears"][1].update(kp_hz="5e5"),
    "zero reset K_fine": lambda t: t.update(reset_k_fine_hz=0.0),
    "negative measured K_fine": lambda t: t.update(gain_k_fine_hz=-2e5),
    "latency zero": lambda t: t.update(latency_cycles=0),
    "latency negative": lambda t: t.update(latency_cycles=-1),
    "latency fractional": lambda t: t.update(latency_cycles=1.5),
    "negative noise": lambda t: t["detector"].update(noise_s=-1e-13),
    "unknown key": lambda t: t.update(latency=1),
    "missing key": lambda t: t.pop("division"),
    "missing gear field": lambda t: t["gears"][2].pop("dwell"),
    "no gears": lambda t: t.update(gears=[]),
    "falling profile points": lambda t: t["noise"].update(reference_dbc_hz=[[1e5, -150], [1e4, -135]]),
    "short step table": lambda t: t.update(coarse_step_error_hz=[0.0] * 10),
    "target outside band": lambda t: t["tuning"].update(frequency_hz=5e9),
    "modulator wider than fraction": lambda t: t.update(modulator_bits=17),
    "missing fit file": lambda t: t.update(tuning={"fit_file": "absent.json"}),
    "drift of one point": lambda t: t.update(drift={"temperature_c": [27], "offset_hz": [0.0]}),
    "drift falling temperatures": lambda t: t["drift"].update(temperature_c=[125, 27, -40]),
    "drift NaN": lambda t: t["drift"].update(offset_hz=[0.0, float("nan"), 0.0]),
    "drift not a table": lambda t: t.update(drift=-3.4e5),
    "recentre levels crossed": lambda t: t.update(recentre_levels=[48, 16]),
    "recentre level at the rail": lambda t: t.update(recentre_levels=[16, 64]),
    "recentre one level": lambda t: t.update(recentre_levels=[16]),
}


@pytest.mark.parametrize("name", BAD_TABLES)
def test_domain_errors_raise(name, capsys):
    table = mutate(BAD_TABLES[name])
    with pytest.raises(model.ModelError):
        model.parameters_from_table(table, CASE.parent)
    assert capsys.readouterr() == ("", "")


@pytest.mark.parametrize("text", ["{not json", json.dumps({"a": 1.0, "b": 1.0}),
                                  json.dumps({"a": 1.0, "b": -1.0, "d": 1.0}), "[1, 2, 3]",
                                  json.dumps({"a": "x", "b": 1.0, "d": 1.0})])
def test_garbled_fit_file_raises(tmp_path, text):
    fit = tmp_path / "fit.json"
    fit.write_text(text)
    with pytest.raises(model.ModelError):
        model.TuningLaw.from_fit_file(fit)


def test_missing_or_garbled_parameter_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"reference_hz": 125e6,')
    with pytest.raises(model.ModelError):
        model.load_parameters(garbled)


# Command line

def test_command_line_prints_figures(capsys):
    assert model.main(["--params", str(CASE)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)
    for name in ("lock_us", "startup_us", "search_us", "acquisition_us", "gain_us", "ladder_us",
                 "lock_detect_us", "bandwidth_mhz", "peaking_db", "jitter_ps",
                 "reference_noise_bandwidth_mhz", "share_reference_pct", "recentre_hit_ps"):
        assert math.isfinite(float(figures[name])), name
    assert float(figures["lock_us"]) == pytest.approx(
        sum(float(figures[name]) for name in ("startup_us", "search_us", "acquisition_us",
                                              "gain_us", "ladder_us", "lock_detect_us")), rel=1e-4)


def test_command_line_prints_nothing_on_bad_file(tmp_path, capsys):
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(mutate(BAD_TABLES["zero LSB"])))
    assert model.main(["--params", str(bad)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model failed" in captured.err


# Gains, drift and the proposed loop changes

def test_gear_registers_follow_k_fine():
    gear = model.GearPlan(15.625e3, 7, 0)
    assert gear.registers(2e5, 16) == model.Gear(5120, 40, 0)
    # Half the LSB doubles the registers
    assert gear.registers(1e5, 16) == model.Gear(10240, 80, 0)
    with pytest.raises(model.ModelError):
        gear.registers(0.0, 16)
    with pytest.raises(model.ModelError):
        model.GearPlan(15.625e3, 14, 0).registers(2e5, 16)


def test_measured_gain_rescales_the_gears(tt):
    tuned = model.with_gains(tt, 1e5)
    assert [gear.kp for gear in tuned.gears] == [2 * gear.kp for gear in tt.gears]
    assert tuned.gears[-1].ki == tuned.gears[-1].kp >> 7
    with pytest.raises(model.ModelError):
        model.with_gains(tt, 0.0)


def test_coarse_ratio_at_the_lock_codes(tt):
    assert tt.coarse_ratio == pytest.approx(5.3e6 / 2e5, rel=1e-9, abs=0)


def test_drift_table_interpolates_and_holds_its_ends():
    drift = model.Drift((-40.0, 27.0, 125.0), (20e6, 0.0, -40e6))
    assert drift.offset(27.0) == 0.0
    assert drift.offset(76.0) == pytest.approx(-20e6)
    assert drift.offset(-6.5) == pytest.approx(10e6)
    assert drift.offset(150.0) == pytest.approx(-40e6)
    assert drift.span_hz == pytest.approx(60e6)


def test_ramp_offsets_bound_the_rate_and_return():
    drift = model.Drift((-40.0, 27.0, 125.0), (20e6, 0.0, -40e6))
    temperature, offsets = model.ramp_offsets(drift, -40.0, 125.0, 1e3)
    steps = np.abs(np.diff(offsets))
    print(f"{temperature.size} cycles, largest step {steps.max():.1f} Hz")
    assert steps.max() <= 1e3 * (1 + 1e-9)
    assert temperature[0] == -40.0 and temperature[-1] == -40.0 and temperature.max() == 125.0
    assert temperature.size == pytest.approx(2 * (20e6 + 40e6) / 1e3, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.ramp_offsets(drift, 125.0, -40.0, 1e3)


def trace_of(errors, integrator):
    size = len(errors)
    zeros = np.zeros(size)
    return model.Trace(np.asarray(errors, float), zeros.astype(bool), zeros, zeros.astype(int),
                       zeros, np.asarray(integrator, float), zeros)


def test_lock_held_fails_on_a_slip_either_way(tt):
    level = np.full(200, 32.0)
    assert model.lock_held(tt, trace_of(np.zeros(200), level))
    for sign in (1, -1):
        assert not model.lock_held(tt, trace_of(sign * np.linspace(0, 600 * PS, 200), level))
        assert model.lock_held(tt, trace_of(sign * np.linspace(0, 400 * PS, 200), level))


@pytest.mark.parametrize("rail", [0.0, 64.0])
def test_lock_held_fails_on_a_whole_window_at_a_rail(tt, rail):
    level = np.full(200, 32.0)
    level[50:50 + 63] = rail
    assert model.lock_held(tt, trace_of(np.zeros(200), level))
    level[50:50 + 64] = rail
    assert not model.lock_held(tt, trace_of(np.zeros(200), level))


def test_recentring_hit_reads_each_move_window(tt):
    errors = np.zeros(1000)
    errors[300] = 7 * PS
    errors[800] = -9 * PS
    errors[10] = 50 * PS
    trace = trace_of(errors, np.zeros(1000))
    trace.coarse[250:] = 1
    trace.coarse[700:] = 2
    assert model.recentring_hit(tt, trace) == pytest.approx(9 * PS)
    trace.coarse[:] = 0
    assert model.recentring_hit(tt, trace) == 0.0


def test_wider_recentre_levels_stop_the_hunting(tt):
    # A step 1.6 MHz above nominal spans 34.5 LSB, inside the 48 LSB between 8 and 56
    params = replace(tt, recentre_levels=(8, 56))
    for direction in (1, -1):
        run = model.recentre_hit(params, direction, residual_hz=1.6e6)
        moves = np.count_nonzero(np.diff(run.trace.coarse))
        print(f"levels 8 and 56, direction {direction:+d}: {moves} coarse moves, peak {run.hit / PS:.1f} ps")
        assert moves == 1
        assert run.hit < 20 * PS


@pytest.mark.parametrize("still", [None, 1])
def test_settle_test_with_and_without_a_still_integrator(tt, still):
    test = model.Settle(32, still)
    window = trace_of(np.zeros(64), np.linspace(30.0, 32.5, 64))
    window.early[::2] = True
    assert model.settled(tt, window, test) == (still is None)
    window.integrator[:] = np.linspace(30.2, 31.9, 64)
    assert model.settled(tt, window, test)
    window.early[:] = True
    assert not model.settled(tt, window, test)


@pytest.mark.parametrize("first_half_early", [True, False])
def test_settle_halves_reject_a_slew_through_zero(tt, first_half_early):
    window = trace_of(np.zeros(64), np.full(64, 32.0))
    window.early[:32] = first_half_early
    window.early[32:] = not first_half_early
    assert model.settled(tt, window, model.Settle(16))
    assert not model.settled(tt, window, model.Settle(16, halves=True))


@pytest.mark.parametrize("change", [0.5, -0.5, 1.5, -1.5])
def test_settle_mean_compares_the_window_before(tt, change):
    history = trace_of(np.zeros(128), np.full(128, 32.0))
    history.early[::2] = True
    history.control[:64] = 32.0
    history.control[64:] = 32.0 + change
    test = model.Settle(16, mean_lsb=1.0)
    assert model.settled(tt, history, test) == (abs(change) <= 1.0)
    # Half the history is not enough to judge
    assert not model.settled(tt, trace_of(np.zeros(64), np.full(64, 32.0)), test)


def test_settle_check_must_divide_the_window(tt):
    with pytest.raises(model.ModelError):
        replace(tt, settle=model.Settle(48))
    with pytest.raises(model.ModelError):
        model.Settle(0)


def test_still_integrator_ends_acquisition_near_the_residual(tt):
    # Worst restart phase either way, the integrator within about 1 LSB of the lock level
    params = replace(tt, settle=model.Settle(32, 1))
    coarse, level = model.lock_codes(params)
    for phase in (500 * PS, -500 * PS):
        duration, state = model.acquisition_run(params, coarse, phase, np.random.default_rng(2))
        error = state.integrator / 65536 - level
        print(f"restart at {phase / PS:+.0f} ps: {duration * 1e6:.3f} us, integrator {error:+.2f} LSB off")
        assert abs(error) < 1.5
        assert duration <= 384 * 8e-9


@pytest.mark.parametrize("text", ["{", "[1, 2]", '{"a": 1e-19, "b": 7e-23}', '{"a": "x", "b": 7e-23, "d": 1e-24}',
                                  '{"a": 5.9e-20, "b": -7e-23, "d": 1.7e-24}'])
def test_garbled_fit_file_fails(tmp_path, text):
    fit = tmp_path / "fit.json"
    fit.write_text(text)
    table = tt_table()
    table["tuning"] = {"fit_file": "fit.json"}
    with pytest.raises(model.ModelError):
        model.parameters_from_table(table, tmp_path)


def test_command_line_prints_no_figure_on_bad_input(tmp_path, capsys):
    table = tt_table()
    table["latency_cycles"] = 0
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(table))
    assert model.main(["--params", str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "latency_cycles" in err
    assert model.main(["--params", str(tmp_path / "absent.json")]) == 1
    assert capsys.readouterr().out == ""


def test_longer_refinement_windows_centre_a_narrow_fine_bank(tt):
    # 2.4 MHz steps and a 126 kHz LSB leave a half range of 4 MHz, about one 64-cycle count
    law = model.TuningLaw.from_steps(4e9, 109, 26, 2.4e6, 1.26e5)
    narrow = replace(tt, tuning=law, coarse_codes=256)
    worst = {}
    for search in (model.Search(64, 2), model.Search(64, 1, 2)):
        params = replace(narrow, search=search)
        results = [model.band_search(params, np.random.default_rng(seed)) for seed in range(40)]
        worst[search.growth] = max(abs(result.residual_hz) for result in results)
        longest = max(result.duration for result in results)
        print(f"windows growing {search.growth} times: worst residual "
              f"{worst[search.growth] / 1e6:.2f} MHz, longest search {longest * 1e6:.2f} us")
        assert longest <= 512 * 8e-9
    assert worst[1] > 16 * 1.26e5
    assert worst[2] < 16 * 1.26e5


def test_search_duration_counts_each_window(tt):
    params = replace(tt, search=model.Search(64, 2, 2))
    result = model.band_search(params, np.random.default_rng(1))
    cycles = sum(point[2] for point in result.counts)
    assert [point[2] for point in result.counts] == [64, 64, 128, 256, 512][:len(result.counts)]
    assert result.duration == pytest.approx(cycles * 8e-9, rel=1e-12, abs=0)


def test_gain_measurement_at_a_rail_fails(tt):
    with pytest.raises(model.ModelError):
        model.measure_gain(tt, gain_state(tt, 0))


# The logic's variants

def test_gear_with_an_integral_gain_in_hz():
    gear = model.GearPlan(2e6, dwell=64, ki_hz=31250.0)
    assert gear.registers(2e5, 16) == model.Gear(655360, 10240, 64)
    assert gear.registers(1e5, 16) == model.Gear(1310720, 20480, 64)
    for bad in ({"ki_shift": 4, "ki_hz": 31250.0}, {}, {"ki_hz": 0.0}, {"ki_hz": -1.0}):
        with pytest.raises(model.ModelError):
            model.GearPlan(2e6, dwell=64, **bad)


def test_undo_levels_stop_the_hunting(tt):
    # The plan's levels hunt with a 34.5 LSB step; waiting for an eighth before an undo does not
    params = replace(tt, recentre_undo_levels=(8, 56))
    for direction in (1, -1):
        run = model.recentre_hit(params, direction, residual_hz=1.6e6)
        moves = np.count_nonzero(np.diff(run.trace.coarse))
        print(f"undo levels 8 and 56, direction {direction:+d}: {moves} moves, peak {run.hit / PS:.1f} ps")
        assert moves == 1 and run.state.last_move == direction
    with pytest.raises(model.ModelError):
        replace(tt, recentre_undo_levels=(20, 56))
    with pytest.raises(model.ModelError):
        replace(tt, recentre_undo_levels=(8,))


@pytest.mark.parametrize("phase", [500 * PS, -500 * PS])
def test_integral_hold_keeps_the_integrator_through_the_slew(tt, phase):
    params = quiet(replace(tt, integral_hold_cycles=128))
    coarse, level = model.lock_codes(params)
    state = model.LoopState(coarse, 32 << 16, 0, phase, model.deque([(coarse, 32)]), 0,
                            model.initial_ratios(params), hold=128)
    trace = model.simulate(params, 200, state, 0, recentring=False)
    signs = np.where(trace.early, 1, -1)
    turn = int(np.flatnonzero(signs != signs[0])[0])
    print(f"first reversal at cycle {turn}")
    assert 20 < turn < 128
    assert np.all(trace.integrator[:turn + 1] == 32.0)
    assert trace.integrator[turn + 2] != 32.0


def test_new_keys_outside_their_domain_raise():
    for change in (lambda t: t.update(integral_hold_cycles=-1),
                   lambda t: t.update(recentre_ki_shift=1.5),
                   lambda t: t.update(acquisition_loads_mean="yes"),
                   lambda t: t.update(settle={"check_cycles": 24}),
                   lambda t: t.update(ladder_settle={"check_cycles": 16, "mean_lsb": 0.0}),
                   lambda t: t.update(settle={"check_cycles": 16, "halves": 1}),
                   lambda t: t["gears"][0].update(ki_hz=31250.0)):
        table = mutate(change)
        with pytest.raises(model.ModelError):
            model.parameters_from_table(table, CASE.parent)


def test_overlay_replaces_keys_and_fails_when_garbled(tmp_path):
    overlay = tmp_path / "overlay.json"
    overlay.write_text(json.dumps({"recentre_levels": [8, 56], "latency_cycles": 2}))
    params = model.load_parameters(CASE, overlay)
    assert params.recentre_levels == (8, 56) and params.latency_cycles == 2
    for text in ("{", "[1]", '{"latency_cycles": 0}'):
        overlay.write_text(text)
        with pytest.raises(model.ModelError):
            model.load_parameters(CASE, overlay)
    with pytest.raises(model.ModelError):
        model.load_parameters(CASE, tmp_path / "absent.json")


def test_logic_sequence_overlay_reads():
    params = model.load_parameters(CASE, CASE.parent / "logic_sequence.json")
    assert params.gears[0] == model.Gear(655360, 10240, 64)
    assert params.recentre_undo_levels == (8, 56) and params.integral_hold_cycles == 128


def test_dco_profile_of_inverse_square_matches_the_random_walk(tt):
    profile = ((1e4, -78.0), (1e6, -118.0))
    with_profile = replace(tt, noise=replace(tt.noise, dco_profile_dbc_hz=profile))
    frequency = np.geomspace(1e4, 62.5e6, 200)
    walk = model.dco_psd(frequency, tt)
    folded = model.dco_psd(frequency, with_profile)
    low = frequency < 5e6
    print(f"largest difference below 5 MHz {np.max(np.abs(folded[low] / walk[low] - 1)) * 100:.2f} %")
    assert folded[low] == pytest.approx(walk[low], rel=0.01)
    # 10 dB more at every offset is ten times the variance
    louder = replace(tt, noise=replace(tt.noise, dco_profile_dbc_hz=((1e4, -68.0), (1e6, -108.0))))
    assert model.dco_psd(frequency, louder) == pytest.approx(10 * folded, rel=1e-9)


def test_flicker_in_the_dco_profile_raises_its_share(tt):
    flicker = replace(tt, noise=replace(tt.noise, dco_profile_dbc_hz=((1e4, -30.0), (1e5, -60.0), (1e6, -88.0),
                                                                     (1e7, -116.0))))
    plain = model.jitter_budget(tt)
    loud = model.jitter_budget(flicker)
    print(f"DCO {plain.rms('dco') / PS:.3f} ps alone, {loud.rms('dco') / PS:.3f} ps with flicker; "
          f"sigma {plain.sigma / PS:.3f} and {loud.sigma / PS:.3f} ps")
    assert loud.rms("dco") > 5 * plain.rms("dco")
    assert loud.sigma > plain.sigma and loud.bandwidth_hz < plain.bandwidth_hz


@pytest.mark.parametrize("profile", [[[1e6, -118]], [[1e6, -118], [1e5, -100]], [[1e6]], [[0.0, -118]],
                                     [[1e6, "x"]]])
def test_garbled_dco_profile_raises(profile):
    table = tt_table()
    table["noise"]["dco_profile_dbc_hz"] = profile
    if profile == [[1e6, -118]]:
        model.parameters_from_table(table, CASE.parent)
        return
    with pytest.raises(model.ModelError):
        model.parameters_from_table(table, CASE.parent)


def test_harmonic_rows_only_with_a_dco_profile(tt):
    names = {name for name, _ in model.figures(tt)}
    assert "harmonic_bandwidth_mhz" not in names
    profile = replace(tt, noise=replace(tt.noise, dco_profile_dbc_hz=((1e4, -78.0), (1e6, -118.0))))
    rows = dict(model.figures(profile))
    assert rows["harmonic_bandwidth_mhz"] == pytest.approx(rows["bandwidth_mhz"], rel=0.01)


# Coarse step retimed after the fine code

def _advance_over_a_coarse_step(params, lag):
    """Divider advance of the cycle in which a coarse step of +1 reaches the bank."""
    params = replace(quiet(params), coarse_lag_cycles=lag)
    state = model.locked_state(params, params.tracking)
    table = model.frequency_table(params)
    coarse, fine = state.pipeline[0]
    state.coarse_applied = coarse
    state.pipeline = type(state.pipeline)([(coarse + 1, fine)] * params.latency_cycles)
    before = state.divider
    model.step(params, state, table, 0.0, 0.0, 0.0, 0.0, False)
    return state.divider - before, table[coarse][fine], table[coarse + 1][fine]


def test_coarse_lag_runs_that_part_of_the_cycle_at_the_previous_code(tt):
    advance_none, old, new = _advance_over_a_coarse_step(tt, 0.0)
    advance_half, _, _ = _advance_over_a_coarse_step(tt, 0.5)
    period = 1 / tt.reference_hz
    assert advance_none == pytest.approx(tt.division / new - period, rel=1e-9)
    mixed = 0.5 * old + 0.5 * new
    assert advance_half == pytest.approx(tt.division / mixed - period, rel=1e-9)
    # The lag shortens the hit by half, in the step's direction
    assert (advance_half - advance_none) / (tt.division / old - tt.division / new) == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("lag", [-0.1, 1.0, float("nan")])
def test_coarse_lag_outside_a_cycle_stops_the_model(tt, lag):
    with pytest.raises(model.ModelError):
        replace(tt, coarse_lag_cycles=lag)
