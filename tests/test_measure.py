# ------------------------------------------------------------------------------------------
# test_measure.py   known-answer tests of the lane measurements
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from lifelinerx import measure
from lifelinerx.measure import MeasureError

PS = 1e-12


def ramp_edges(time, rises, falls, width=10 * PS, vdd=0.7):
    """A rail-to-rail signal with linear edges starting at the given times."""
    events = sorted([(start, 1) for start in rises] + [(start, 0) for start in falls])
    signal = np.zeros_like(time)
    level = 0.0
    for start, high in events:
        ramp = np.clip((time - start) / width, 0, 1)
        target = vdd if high else 0.0
        signal = np.where(time >= start, level + (target - level) * ramp, signal)
        level = target
    return signal


# ------------------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------------------
def test_crossing_time_and_direction():
    time = np.linspace(0, 100 * PS, 1001)
    signal = ramp_edges(time, [20 * PS], [60 * PS])
    assert measure.crossings(time, signal, 0.35)[0] == pytest.approx(25 * PS, abs=0.01 * PS)
    assert measure.crossings(time, signal, 0.35, rising=False)[0] == pytest.approx(65 * PS, abs=0.01 * PS)


def test_crossing_rejects_garbled_input():
    time = np.linspace(0, 1, 10)
    with pytest.raises(MeasureError):
        measure.crossings(time, np.zeros(9), 0.1)
    with pytest.raises(MeasureError):
        measure.crossings(time[::-1], np.zeros(10), 0.1)
    signal = np.zeros(10)
    signal[3] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(time, signal, 0.1)


# ------------------------------------------------------------------------------------------
# PD time differences
# ------------------------------------------------------------------------------------------
def two_launches(lead_a, lead_b):
    time = np.linspace(0, 400 * PS, 40001)
    input_a = ramp_edges(time, [30 * PS, 230 * PS], [110 * PS])
    input_b = ramp_edges(time, [30 * PS + lead_a, 230 * PS + lead_b], [110 * PS])
    return time, input_a, input_b


def test_pd_difference_known_answer():
    time, input_a, input_b = two_launches(3 * PS, -1.5 * PS)
    found = measure.pd_time_differences(time, input_a, input_b, [0, 200 * PS], 200 * PS, 0.35)
    assert found[0] == pytest.approx(3 * PS, abs=0.02 * PS)
    assert found[1] == pytest.approx(-1.5 * PS, abs=0.02 * PS)


def test_pd_difference_swapped_inputs_change_sign():
    time, input_a, input_b = two_launches(3 * PS, 3 * PS)
    forward = measure.pd_time_differences(time, input_a, input_b, [0], 200 * PS, 0.35)
    swapped = measure.pd_time_differences(time, input_b, input_a, [0], 200 * PS, 0.35)
    assert forward[0] == pytest.approx(-swapped[0])
    assert forward[0] > 0


def test_pd_difference_uses_rising_edges_only():
    time = np.linspace(0, 200 * PS, 20001)
    input_a = ramp_edges(time, [20 * PS], [100 * PS])
    input_b = ramp_edges(time, [24 * PS], [140 * PS])
    found = measure.pd_time_differences(time, input_a, input_b, [0], 200 * PS, 0.35)
    assert found[0] == pytest.approx(4 * PS, abs=0.02 * PS)


def test_missing_edge_in_window_is_nan():
    time = np.linspace(0, 400 * PS, 40001)
    input_a = ramp_edges(time, [30 * PS, 230 * PS], [110 * PS])
    input_b = ramp_edges(time, [32 * PS], [110 * PS])
    found = measure.pd_time_differences(time, input_a, input_b, [0, 200 * PS], 200 * PS, 0.35)
    assert np.isfinite(found[0]) and np.isnan(found[1])


def test_late_edge_outside_window_is_nan():
    time = np.linspace(0, 400 * PS, 40001)
    input_a = ramp_edges(time, [30 * PS], [])
    input_b = ramp_edges(time, [190 * PS], [])
    found = measure.pd_time_differences(time, input_a, input_b, [0], 150 * PS, 0.35)
    assert np.isnan(found[0])


def test_pd_difference_needs_launches_and_window():
    time, input_a, input_b = two_launches(1 * PS, 1 * PS)
    with pytest.raises(MeasureError):
        measure.pd_time_differences(time, input_a, input_b, [], 200 * PS, 0.35)
    with pytest.raises(MeasureError):
        measure.pd_time_differences(time, input_a, input_b, [0], 0, 0.35)


def test_clock_launches_follow_the_buffered_clock():
    time = np.linspace(0, 500 * PS, 50001)
    clock = ramp_edges(time, [35 * PS, 235 * PS], [135 * PS, 335 * PS])
    found = measure.clock_launches(time, clock, [0, 200 * PS], 0.35, 100 * PS)
    assert found == pytest.approx([40 * PS, 240 * PS], abs=0.02 * PS)


def test_clock_launches_read_a_late_path_in_its_own_window():
    # the slower input rises 30 ps past one period after the source edge
    time = np.linspace(0, 500 * PS, 50001)
    clock = ramp_edges(time, [35 * PS, 235 * PS], [135 * PS, 335 * PS])
    input_a = ramp_edges(time, [150 * PS, 350 * PS], [300 * PS])
    input_b = ramp_edges(time, [230 * PS, 420 * PS], [290 * PS])
    nominal = [0, 200 * PS]
    assert np.isnan(measure.pd_time_differences(time, input_a, input_b, nominal, 200 * PS, 0.35)[0])
    launches = measure.clock_launches(time, clock, nominal, 0.35, 100 * PS)
    found = measure.pd_time_differences(time, input_a, input_b, launches, 200 * PS, 0.35)
    assert found == pytest.approx([80 * PS, 70 * PS], abs=0.02 * PS)


def test_clock_launches_fail_on_a_missing_or_garbled_clock():
    time = np.linspace(0, 500 * PS, 50001)
    clock = ramp_edges(time, [35 * PS], [135 * PS])
    with pytest.raises(MeasureError):
        measure.clock_launches(time, clock, [0, 200 * PS], 0.35, 100 * PS)
    with pytest.raises(MeasureError):
        measure.clock_launches(time, clock, [], 0.35, 100 * PS)
    with pytest.raises(MeasureError):
        measure.clock_launches(time, clock[:-1], [0], 0.35, 100 * PS)
    with pytest.raises(MeasureError):
        measure.clock_launches(time, clock, [0], 0.35, 0)


def test_interleave_keeps_time_order():
    merged = measure.interleave([1, 3], [2, 4])
    assert list(merged) == [1, 2, 3, 4]
    with pytest.raises(MeasureError):
        measure.interleave([1, 3], [2])


def test_signed_margin_follows_sent_bit():
    margins = measure.signed_margins([2e-12, -3e-12, 1e-12, np.nan], [1, 0, 0, 1])
    assert margins[0] == pytest.approx(2e-12)
    assert margins[1] == pytest.approx(3e-12)
    assert margins[2] == pytest.approx(-1e-12)
    assert np.isnan(margins[3])
    assert np.nanmin(margins) == pytest.approx(-1e-12)


def test_minimum_margin_found_in_either_order():
    for values in ([5e-12, 2e-12], [2e-12, 5e-12]):
        margins = measure.signed_margins(values, [1, 1])
        assert np.min(margins) == pytest.approx(2e-12)


# ------------------------------------------------------------------------------------------
# bit comparison
# ------------------------------------------------------------------------------------------
def test_align_finds_lag_and_counts_errors():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1])
    received = np.concatenate([[1, 1, 1], sent])
    received[3 + 10] ^= 1
    lag, errors = measure.align(received, sent, 4, 10, range(0, 6))
    assert (lag, errors) == (3, 1)


def test_align_prefers_fewer_errors_in_either_order():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1])
    received = np.concatenate([[0], sent, [0]])
    assert measure.align(received, sent, 0, 10, [1, 0])[0] == 1
    assert measure.align(received, sent, 0, 10, [0, 1])[0] == 1


def test_nan_decision_counts_as_error():
    sent = np.array([1, 0, 1, 1])
    received = np.array([1, np.nan, 1, 1])
    assert measure.count_errors(received, sent, 0, 4, 0) == 1


def test_inverted_stream_is_all_errors():
    sent = np.array([1, 0, 1, 1, 0, 0])
    assert measure.count_errors(1 - sent, sent, 0, 6, 0) == 6


def test_align_rejects_garbled_bits():
    with pytest.raises(MeasureError):
        measure.align([1, 0], [1, 2], 0, 2, [0])
    with pytest.raises(MeasureError):
        measure.align([1, 0], [1, 0], 1, 4, [0])
    with pytest.raises(MeasureError):
        measure.align([1, 0], [1, 0], 0, 2, [5])


# ------------------------------------------------------------------------------------------
# deserialised words
# ------------------------------------------------------------------------------------------
def test_deserialise_orders_bits_by_output():
    time = np.linspace(0, 4e-9, 4001)
    clock = ramp_edges(time, [0.5e-9, 1.5e-9, 2.5e-9], [1.0e-9, 2.0e-9])
    words = [[1, 0, 0], [0, 1, 1]]
    lanes = []
    for values in words:
        lane = np.zeros_like(time)
        for index, value in enumerate(values):
            lane[time >= 0.2e-9 + index * 1e-9] = value * 0.7
        lanes.append(lane)
    bits = measure.deserialise(time, lanes, clock, 0.35, 0.5e-9)
    assert list(bits) == [1, 0, 0, 1, 0, 1]


def test_deserialise_needs_a_clock_edge():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.deserialise(time, [np.zeros(11)], np.zeros(11), 0.35, 0)


def test_words_placed_by_latency_known_answer():
    ui = 10 * PS
    # anchors on odd UIs from 11 UI, a word clock edge 6 ps after every fourth of them
    anchors = np.arange(11, 200, 2) * ui
    edges = anchors[2::4] + 6 * PS
    starts, delays = measure.word_launches(edges, anchors, 13 * ui, 0.0, ui)
    # the anchor 15 UI less 13 UI of latency: the first word begins at launch 2
    assert list(starts[:3]) == [2, 10, 18]
    assert np.allclose(delays, 6 * PS)
    # a word clock edge a whole UI later still belongs to the same anchor
    later, delays = measure.word_launches(edges + ui, anchors, 13 * ui, 0.0, ui)
    assert list(later[:3]) == [2, 10, 18] and np.allclose(delays, 16 * PS)
    # a first launch two UI later counts the same words two launches earlier
    assert list(measure.word_launches(edges, anchors, 13 * ui, 2 * ui, ui)[0][:2]) == [0, 8]


@pytest.mark.parametrize("case", ["skipped", "early", "off_grid", "empty", "not_finite", "falling"])
def test_words_placed_by_latency_reject_a_broken_clock(case):
    ui = 10 * PS
    anchors = np.arange(11, 200, 2) * ui
    edges = anchors[2::4] + 6 * PS
    if case == "skipped":
        edges = np.delete(edges, 3)
    elif case == "early":
        edges = np.concatenate([[5 * PS], edges])
    elif case == "off_grid":
        anchors = anchors + 3 * PS
    elif case == "empty":
        edges = np.array([])
    elif case == "not_finite":
        edges = edges.copy()
        edges[2] = np.nan
    else:
        anchors = anchors[::-1]
    with pytest.raises(MeasureError):
        measure.word_launches(edges, anchors, 13 * ui, 0.0, ui)


def test_words_read_at_given_instants():
    time = np.linspace(0, 3e-9, 301)
    lanes = [np.where(time >= 1e-9, 0.7, 0.0), np.where(time >= 2e-9, 0.0, 0.7)]
    assert list(measure.sample_words(time, lanes, [0.5e-9, 1.5e-9, 2.5e-9], 0.35)) == [0, 1, 1, 1, 1, 0]
    with pytest.raises(MeasureError):
        measure.sample_words(time, lanes, [3.5e-9], 0.35)
    with pytest.raises(MeasureError):
        measure.sample_words(time, [lanes[0][:-1]], [0.5e-9], 0.35)
    with pytest.raises(MeasureError):
        measure.sample_words(time, [], [0.5e-9], 0.35)


# ------------------------------------------------------------------------------------------
# spread at sampling instants and per-bit residual
# ------------------------------------------------------------------------------------------
def test_sampled_spread_of_a_square_known_answer():
    time = np.linspace(0, 4e-9, 4001)
    square = 0.3 + np.where((time % 1e-9) < 0.5e-9, 0.004, -0.004)
    # three highs and one low: mean +2 mV, deviations +2, +2, +2, -6 mV
    instants = [0.25e-9, 1.25e-9, 2.25e-9, 3.75e-9]
    rms, peak = measure.sampled_spread(time, square, instants)
    assert rms == pytest.approx(np.sqrt((3 * 4 + 36) / 4) * 1e-3, rel=1e-6)
    assert peak == pytest.approx(6e-3, rel=1e-6)
    # twice the square, twice the figures
    rms2, peak2 = measure.sampled_spread(time, 2 * square, instants)
    assert rms2 == pytest.approx(2 * rms, rel=1e-6) and peak2 == pytest.approx(2 * peak, rel=1e-6)
    assert measure.sampled_spread(time, square, instants[:3])[0] == pytest.approx(0.0, abs=1e-12)


def test_sampled_spread_of_a_sine_known_answer():
    time = np.linspace(0, 2e-9, 2001)
    sine = 0.005 * np.sin(2 * np.pi * 1e9 * time)
    rms, peak = measure.sampled_spread(time, sine, np.arange(8) * 0.25e-9)
    assert rms == pytest.approx(0.005 / np.sqrt(2), rel=1e-3)
    assert peak == pytest.approx(0.005, rel=1e-3)


@pytest.mark.parametrize("case", ["short_signal", "not_finite", "outside", "one_instant", "nan_instant"])
def test_sampled_spread_rejects_a_garbled_input(case):
    time = np.linspace(0, 2e-9, 2001)
    signal = np.sin(2 * np.pi * 1e9 * time)
    instants = np.array([0.1e-9, 0.6e-9, 1.1e-9])
    if case == "short_signal":
        signal = signal[:-1]
    elif case == "not_finite":
        signal[500] = np.nan
    elif case == "outside":
        instants = instants + 1.5e-9
    elif case == "one_instant":
        instants = instants[:1]
    else:
        instants[1] = np.nan
    with pytest.raises(MeasureError):
        measure.sampled_spread(time, signal, instants)


def test_residual_rms_known_answer():
    assert measure.residual_rms([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0]) == 0.0
    # residuals +3 and -1: rms sqrt(5), in either order
    assert measure.residual_rms([3.0, 0.0], [0.0, 1.0]) == pytest.approx(np.sqrt(5.0))
    assert measure.residual_rms([0.0, 1.0], [3.0, 0.0]) == pytest.approx(np.sqrt(5.0))
    assert measure.residual_rms([6.0, 0.0], [0.0, 2.0]) == pytest.approx(2 * np.sqrt(5.0))


@pytest.mark.parametrize("first, second", [([1.0, 2.0], [1.0]), ([], []), ([1.0, np.nan], [1.0, 2.0]),
                                           ([[1.0, 2.0]], [[1.0, 2.0]])])
def test_residual_rms_rejects_a_garbled_input(first, second):
    with pytest.raises(MeasureError):
        measure.residual_rms(first, second)


# ------------------------------------------------------------------------------------------
# energy and bias
# ------------------------------------------------------------------------------------------
def test_energy_per_bit_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, 10e-3)
    energy = measure.energy_per_bit(time, current, 0.7, 1e-9, 9e-9, 96)
    assert energy == pytest.approx(0.7 * 10e-3 * 8e-9 / 96, rel=1e-6)


def test_energy_window_must_lie_in_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, np.ones(101), 0.7, 5e-9, 11e-9, 10)
    with pytest.raises(MeasureError):
        measure.energy_per_bit(time, np.ones(101), 0.7, 1e-9, 2e-9, 0)


def test_drift_sign_and_size():
    time = np.linspace(0, 10e-9, 1001)
    signal = 0.4 + 1e6 * time
    assert measure.drift(time, signal, (0, 2e-9), (8e-9, 10e-9)) == pytest.approx(8e-3, rel=1e-6)
    assert measure.drift(time, signal, (8e-9, 10e-9), (0, 2e-9)) == pytest.approx(-8e-3, rel=1e-6)


# ------------------------------------------------------------------------------------------
# linear range and error decisions
# ------------------------------------------------------------------------------------------
def test_sampled_peak_reads_the_largest_magnitude_at_the_instants():
    time = np.linspace(0, 1e-9, 1001)
    signal = 0.3 * np.sin(2 * np.pi * 2e9 * time)
    # the negative peak at 375 ps is larger in magnitude than any other sample
    assert measure.sampled_peak(time, signal, [125e-12, 375e-12]) == pytest.approx(0.3, rel=1e-3)
    assert measure.sampled_peak(time, signal, [375e-12, 125e-12]) == pytest.approx(0.3, rel=1e-3)
    assert measure.sampled_peak(time, signal, [100e-12]) == pytest.approx(0.3 * np.sin(0.4 * np.pi), rel=1e-3)


def test_sampled_peak_rejects_instants_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.sampled_peak(time, np.zeros(11), [2e-9])
    with pytest.raises(MeasureError):
        measure.sampled_peak(time, np.zeros(11), [])
    with pytest.raises(MeasureError):
        measure.sampled_peak(time, np.zeros(10), [0.5e-9])


def held_levels(levels, ui=100e-12):
    """A signal that holds each level for one ui, sampled every ps."""
    time = np.arange(0, len(levels) * ui, 1e-12)
    return time, np.asarray(levels, dtype=float)[np.minimum((time // ui).astype(int), len(levels) - 1)]


def test_sampled_inner_reads_the_smallest_sample_of_its_bit():
    time, signal = held_levels([0.30, -0.25, 0.12, -0.20, 0.28])
    instants = 50e-12 + 100e-12 * np.arange(5)
    bits = [1, 0, 1, 0, 1]
    assert measure.sampled_inner(time, signal, instants, bits) == pytest.approx(0.12, rel=1e-9)
    assert measure.sampled_inner(time, 2 * signal, instants, bits) == pytest.approx(0.24, rel=1e-9)
    # the inner zero, once the inner one is larger
    time, signal = held_levels([0.30, -0.08, 0.12, -0.20, 0.28])
    assert measure.sampled_inner(time, signal, instants, bits) == pytest.approx(0.08, rel=1e-9)


def test_sampled_inner_picks_the_worst_in_either_order():
    time, signal = held_levels([0.15, 0.30])
    forward = measure.sampled_inner(time, signal, [50e-12, 150e-12], [1, 1])
    backward = measure.sampled_inner(time, signal[::-1], [50e-12, 150e-12], [1, 1])
    assert forward == pytest.approx(0.15, rel=1e-9) and backward == pytest.approx(0.15, rel=1e-9)


def test_sampled_inner_of_a_sample_on_the_wrong_side_is_negative():
    time, signal = held_levels([0.30, 0.05, -0.20])
    instants = [50e-12, 150e-12, 250e-12]
    assert measure.sampled_inner(time, signal, instants, [1, 0, 0]) == pytest.approx(-0.05, rel=1e-9)
    # every bit inverted turns the eye inside out
    assert measure.sampled_inner(time, -signal, instants, [1, 0, 0]) == pytest.approx(-0.30, rel=1e-9)


@pytest.mark.parametrize("case", ["short_signal", "not_finite", "outside", "nan_instant", "no_bits", "not_a_bit",
                                  "length"])
def test_sampled_inner_rejects_a_garbled_input(case):
    time, signal = held_levels([0.3, -0.3, 0.3])
    instants = np.array([50e-12, 150e-12, 250e-12])
    bits = [1, 0, 1]
    if case == "short_signal":
        signal = signal[:-1]
    elif case == "not_finite":
        signal[120] = np.nan
    elif case == "outside":
        instants = instants + 100e-12
    elif case == "nan_instant":
        instants[1] = np.nan
    elif case == "no_bits":
        instants, bits = instants[:0], []
    elif case == "not_a_bit":
        bits = [1, 2, 1]
    else:
        bits = [1, 0]
    with pytest.raises(MeasureError):
        measure.sampled_inner(time, signal, instants, bits)


def test_error_disagreements_count_wrong_and_missing():
    captured = [1, 0, 1, 0, 1]
    differences = [2 * PS, -1 * PS, -0.5 * PS, 3 * PS, np.nan]
    assert measure.error_disagreements(captured, differences) == 3
    assert measure.error_disagreements([1, 0], [1 * PS, -1 * PS]) == 0
    # a swapped sign convention turns every agreement into a disagreement
    assert measure.error_disagreements([1, 0], [-1 * PS, 1 * PS]) == 2


def test_error_disagreements_reject_garbled_input():
    with pytest.raises(MeasureError):
        measure.error_disagreements([1, 0, 1], [1 * PS, 2 * PS])
    with pytest.raises(MeasureError):
        measure.error_disagreements([1, 2], [1 * PS, 2 * PS])
