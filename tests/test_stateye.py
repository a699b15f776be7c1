# ------------------------------------------------------------------------------------------
# test_stateye.py   known answers of the statistical eye
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from lifelinerx import stateye

STEP = 1e-4


def test_q_at_1e12():
    assert stateye.q_of(1e-12) == pytest.approx(7.0344, abs=1e-3)
    with pytest.raises(stateye.EyeError):
        stateye.q_of(0.7)


def test_one_term_gives_two_equal_deltas():
    grid, pdf = stateye.isi_pdf([[0.01]], STEP)
    assert pdf.sum() == pytest.approx(1.0)
    assert grid[np.nonzero(pdf[0])[0]] == pytest.approx([-0.01, 0.01])
    assert pdf[0][pdf[0] > 0] == pytest.approx([0.5, 0.5])


def test_two_terms_give_four_levels_with_extremes_at_a_quarter():
    grid, pdf = stateye.isi_pdf([[0.01, 0.003]], STEP)
    levels = grid[pdf[0] > 0]
    assert levels == pytest.approx([-0.013, -0.007, 0.007, 0.013])
    assert pdf[0][pdf[0] > 0] == pytest.approx([0.25] * 4)


def test_rows_are_independent():
    grid, pdf = stateye.isi_pdf([[0.01, 0.0], [0.0, 0.02]], STEP)
    assert grid[pdf[0] > 0] == pytest.approx([-0.01, 0.01])
    assert grid[pdf[1] > 0] == pytest.approx([-0.02, 0.02])


def test_garbled_amplitudes_fail():
    with pytest.raises(stateye.EyeError):
        stateye.isi_pdf([[np.nan]], STEP)
    with pytest.raises(stateye.EyeError):
        stateye.isi_pdf([[0.01]], 0.0)


def test_gaussian_error_rate_of_known_sigma():
    """Cursor c and Gaussian noise sigma alone: P(error) = Q(c / sigma)."""
    grid, pdf = stateye.isi_pdf([[0.0]], STEP)
    sigma = 0.002
    cursor = 7.0344 * sigma
    low = stateye.below(grid, pdf, np.array([[0.0 - cursor]]), sigma)[0, 0]
    assert low == pytest.approx(1e-12, rel=0.01)
    # a factor of two in sigma is far from it
    double = stateye.below(grid, pdf, np.array([[0.0 - cursor]]), 2 * sigma)[0, 0]
    assert double > 1e-5


def test_isi_and_noise_combine():
    """One ISI term h: half the bits see c - h, so P = Q((c - h)/sigma) / 2 + Q((c + h)/sigma) / 2."""
    grid, pdf = stateye.isi_pdf([[0.004]], STEP)
    sigma, cursor = 0.001, 0.01
    low = stateye.below(grid, pdf, np.array([[-cursor]]), sigma)[0, 0]
    expected = 0.5 * stateye.tail(0.006 / sigma) + 0.5 * stateye.tail(0.014 / sigma)
    assert low == pytest.approx(expected, rel=1e-3)


def triangle_rates(phases, peak, half_width, sigma):
    cursor = peak * np.clip(1 - np.abs(phases) / half_width, 0, None)
    return stateye.tail(cursor / sigma)


def test_eye_width_of_a_triangle():
    """Cursor c0 (1 - |t|/T) against Gaussian noise: open where c >= Q sigma, 2T(1 - Q sigma/c0)."""
    phases = np.linspace(-50e-12, 50e-12, 1001)
    sigma, peak, half_width = 0.001, 0.02, 40e-12
    rates = triangle_rates(phases, peak, half_width, sigma)
    width, centre = stateye.eye_width(phases, {"a": rates}, 1e-12)
    expected = 2 * half_width * (1 - stateye.q_of(1e-12) * sigma / peak)
    assert width == pytest.approx(expected, rel=0.01)
    assert centre == pytest.approx(0.0, abs=0.2e-12)


def test_clock_jitter_narrows_by_two_q_sigma():
    phases = np.linspace(-50e-12, 50e-12, 1001)
    rates = triangle_rates(phases, 0.02, 40e-12, 0.001)
    plain, _ = stateye.eye_width(phases, {"a": rates}, 1e-12)
    jittered, _ = stateye.eye_width(phases, {"a": rates}, 1e-12, clock_jitter=0.3e-12)
    assert plain - jittered == pytest.approx(2 * 7.0344 * 0.3e-12, rel=1e-3)


def test_eye_width_takes_the_worst_half_in_both_orders():
    phases = np.linspace(-50e-12, 50e-12, 1001)
    wide = triangle_rates(phases, 0.02, 40e-12, 0.001)
    narrow = triangle_rates(phases - 5e-12, 0.02, 30e-12, 0.001)
    first, _ = stateye.eye_width(phases, {"a": wide, "b": narrow}, 1e-12)
    second, _ = stateye.eye_width(phases, {"a": narrow, "b": wide}, 1e-12)
    alone, _ = stateye.eye_width(phases, {"a": narrow}, 1e-12)
    assert first == pytest.approx(alone)
    assert second == pytest.approx(alone)


def test_closed_eye_is_zero_width():
    phases = np.linspace(-50e-12, 50e-12, 101)
    width, centre = stateye.eye_width(phases, {"a": np.full(101, 1e-3)}, 1e-12)
    assert width == 0.0 and np.isnan(centre)


def test_eye_interval_rejects_garbled_input():
    with pytest.raises(stateye.EyeError):
        stateye.eye_interval([0, 1, 2], [1e-13, np.nan, 1e-13], 1e-12)
    with pytest.raises(stateye.EyeError):
        stateye.eye_interval([0, 2, 1], [1e-13] * 3, 1e-12)
    with pytest.raises(stateye.EyeError):
        stateye.eye_width([0, 1, 2], {}, 1e-12)


def test_worst_half_in_both_orders():
    assert stateye.worst_half({"a": 0.3, "b": 0.2}) == ("b", 0.2)
    assert stateye.worst_half({"a": 0.2, "b": 0.3}) == ("a", 0.2)
