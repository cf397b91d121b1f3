"""Closed-loop measurement tests"""

import numpy as np
import pytest

from pll import measure

PS = 1e-12


def johnson(position, bits=8):
    """Latched word of a Johnson counter at a position of its 2 x bits states."""
    if position <= bits:
        return (1 << position) - 1
    return ((1 << bits) - 1) ^ ((1 << (position - bits)) - 1)


def bang_bang(pattern, gain=4 * PS, drift=0.0, polarity=1, share=0.0):
    """Time errors of a loop for a pattern of late decisions.

    A decision sets the code for the next cycle; share of it already acts within its own
    cycle, as when the code changes mid-cycle.
    """
    late = np.array(pattern, dtype=bool)
    signs = np.where(late, 1.0, -1.0)
    errors = [1 * PS]
    for n in range(1, late.size):
        mixed = share * signs[n - 1] + (1 - share) * signs[max(n - 2, 0)]
        errors.append(errors[-1] + drift - polarity * gain * mixed)
    return np.array(errors), late


# Johnson counts

def test_a_full_turn_each_cycle_counts_16():
    assert measure.johnson_counts([johnson(5)] * 4).tolist() == [16, 16, 16]


@pytest.mark.parametrize("positions, counts", [([3, 4, 6], [17, 18]), ([6, 4, 3], [14, 15]),
                                               ([15, 0, 1], [17, 17]), ([1, 15], [14])])
def test_moves_add_to_the_turn_with_their_sign(positions, counts):
    assert measure.johnson_counts([johnson(p) for p in positions]).tolist() == counts


def test_the_count_of_a_narrower_counter_uses_its_own_turn():
    assert measure.johnson_counts([johnson(2, 4), johnson(3, 4)], bits=4).tolist() == [9]


@pytest.mark.parametrize("states", [[0b00000101, 0b00000001], [0b11, 256], [0b11], [], [0b11, -1]])
def test_illegal_or_missing_states_fail(states):
    with pytest.raises(ValueError):
        measure.johnson_counts(states)


# Reversal slopes

@pytest.mark.parametrize("share", [0.0, 0.5])
def test_each_isolated_reversal_bends_the_slope_by_twice_the_gain(share):
    errors, late = bang_bang([1, 1, 0, 0, 1, 1, 0, 0, 1, 1], drift=0.3 * PS, share=share)
    values, cycles = measure.reversal_slopes(errors, late)
    assert cycles.tolist() == [2, 4, 6]
    assert values == pytest.approx([8 * PS] * 3, rel=1e-9)
    assert measure.slopes_within(values, 8 * PS) == 1
    assert measure.slopes_within(values, 4 * PS) == 0
    assert measure.slopes_within(values, 16 * PS) == 0


def test_a_reversed_loop_gives_negative_bends():
    errors, late = bang_bang([1, 1, 0, 0, 1, 1, 0, 0, 1, 1], polarity=-1)
    values, _ = measure.reversal_slopes(errors, late)
    assert values == pytest.approx([-8 * PS] * 3, rel=1e-9)
    assert measure.slopes_within(values, 8 * PS) == 0


def test_single_decisions_and_a_steady_sign_give_no_reversal():
    errors, late = bang_bang([1, 0, 1, 0, 1, 0, 1, 1, 1, 1])
    assert measure.reversal_slopes(errors, late)[0].size == 0
    errors, late = bang_bang([1] * 8)
    values, _ = measure.reversal_slopes(errors, late)
    assert values.size == 0 and measure.slopes_within(values, 8 * PS) == 0


@pytest.mark.parametrize("values, ok", [([8 * PS, 9 * PS], 1), ([9 * PS, 8 * PS], 1),
                                        ([8 * PS, 12 * PS], 0), ([12 * PS, 8 * PS], 0),
                                        ([8 * PS], 0)])
def test_every_bend_must_lie_within_a_quarter(values, ok):
    assert measure.slopes_within(values, 8 * PS) == ok


@pytest.mark.parametrize("errors, late", [([0.0, 1.0, 2.0], [True, False]), ([0.0, np.nan, 1.0], [True] * 3),
                                          ([0.0, 1.0, 2.0], [1, 0, 1]), ([], [])])
def test_garbled_reversal_input_fails(errors, late):
    with pytest.raises(ValueError):
        measure.reversal_slopes(errors, late)


def test_a_non_positive_expected_bend_fails():
    with pytest.raises(ValueError):
        measure.slopes_within([8 * PS, 8 * PS], -8 * PS)


# Start error

def test_the_start_error_is_the_first_divider_edge_after_the_start():
    ref = np.arange(10) * 8e-9
    div = ref + 2.5 * PS
    div[:3] += 1e-9
    assert measure.first_error(ref, div, 20e-9) == pytest.approx(2.5 * PS, abs=1e-18)
    assert measure.first_error(ref, ref - 3 * PS, 20e-9) == pytest.approx(-3 * PS, abs=1e-18)


@pytest.mark.parametrize("div", [np.arange(10) * 8e-9 + 4.5e-9, np.array([1e-9, 2e-9])])
def test_a_start_without_a_partner_fails(div):
    with pytest.raises(ValueError):
        measure.first_error(np.arange(3) * 8e-9, div, 20e-9)


# Model agreement

def test_the_model_error_is_the_rms_difference_over_the_step():
    model = np.linspace(-30, 0, 12) * PS
    assert measure.model_error_pct(model + 3 * PS, model, 30 * PS) == pytest.approx(10.0)
    assert measure.model_error_pct(model, model + 6 * PS, -30 * PS) == pytest.approx(20.0)
    alternating = model + np.where(np.arange(12) % 2, 3, -3) * PS
    assert measure.model_error_pct(alternating, model, 30 * PS) == pytest.approx(10.0)


@pytest.mark.parametrize("measured, modelled, step", [([1.0, 2.0], [1.0], 1.0), ([1.0, 2.0], [1.0, 2.0], 0.0),
                                                      ([1.0, np.nan], [1.0, 2.0], 1.0), ([1.0], [1.0], 1.0)])
def test_garbled_comparison_input_fails(measured, modelled, step):
    with pytest.raises(ValueError):
        measure.model_error_pct(measured, modelled, step)
