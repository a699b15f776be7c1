# ------------------------------------------------------------------------------------------
# test_slice_bench.py   known answers for the slice and loop measurements
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from lifelinerx import loop, measure
from lifelinerx import slice as slicebench

PS = 1e-12
PERIOD = slicebench.PERIOD


# ------------------------------------------------------------------------------------------
# transfer curve
# ------------------------------------------------------------------------------------------
def clipped(levels_mv, gain, limit_pos, limit_neg):
    """Linear at gain ps/V up to the limits (mV), then flat."""
    volts = np.clip(levels_mv, -limit_neg, limit_pos) / 1000
    return gain * volts


def test_linear_then_flat_curve():
    levels = slicebench.GRID_MV.astype(float)
    found = slicebench.transfer(levels, clipped(levels, 80.0, 300, 300))
    assert found["gain_ps_per_v"] == pytest.approx(80.0, rel=1e-6)
    assert found["linear_pos_mv"] == 300 and found["linear_neg_mv"] == 300
    assert found["sat_pos_ps"] == pytest.approx(24.0) and found["sat_neg_ps"] == pytest.approx(24.0)


@pytest.mark.parametrize("pos, neg", [(200, 400), (400, 200)])
def test_unequal_sides_in_both_orders(pos, neg):
    levels = slicebench.GRID_MV.astype(float)
    found = slicebench.transfer(levels, clipped(levels, 50.0, pos, neg))
    assert found["linear_pos_mv"] == pos and found["linear_neg_mv"] == neg
    assert found["linear_mv"] == min(pos, neg)
    assert found["sat_pos_ps"] == pytest.approx(50.0 * pos / 1000)
    assert found["sat_neg_ps"] == pytest.approx(50.0 * neg / 1000)


def test_gain_falling_by_a_quarter_ends_the_range():
    # 100 ps/V to 240 mV, then 75 ps/V: the segment from 240 to 260 mV is 25 % low
    levels = slicebench.GRID_MV.astype(float)
    dt = np.where(levels <= 240, 0.1 * levels, 24 + 0.075 * (levels - 240))
    found = slicebench.transfer(levels, dt)
    assert found["linear_pos_mv"] == 240
    assert found["linear_neg_mv"] == 700


def test_swapped_sign_fails():
    levels = slicebench.GRID_MV.astype(float)
    with pytest.raises(slicebench.SliceError):
        slicebench.transfer(levels, -0.08 * levels)


def test_garbled_curve_fails():
    levels = slicebench.GRID_MV.astype(float)
    dt = 0.08 * levels
    broken = dt.copy()
    broken[10] = np.nan
    with pytest.raises(slicebench.SliceError):
        slicebench.transfer(levels, broken)
    with pytest.raises(slicebench.SliceError):
        slicebench.transfer(levels[:-1], dt)
    with pytest.raises(slicebench.SliceError):
        slicebench.transfer(levels[::-1], dt)


# ------------------------------------------------------------------------------------------
# PD input pulses
# ------------------------------------------------------------------------------------------
def pulse_train(time, rises, width, edge=5 * PS, vdd=0.7):
    signal = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0, 1)
        down = np.clip((time - rise - width + edge / 2) / edge, 0, 1)
        signal = np.maximum(signal, (up - down) * vdd)
    return signal


def test_pulses_paired_across_the_next_launch():
    # Latencies of 180 and 200 ps lie past the next launch edge, so each window holds the pulse
    # of the launch before (a settling launch for the first), and the two inputs must pair up.
    launches = 40 * PS + PERIOD * np.arange(1, 8)
    time = np.arange(0, launches[-1] + 3 * PERIOD, 0.5 * PS)
    first = pulse_train(time, launches - PERIOD + 180 * PS, 60 * PS)
    second = pulse_train(time, launches - PERIOD + 200 * PS, 50 * PS)
    reference = slicebench.rise_phase(time, first, launches, 0.35)
    assert reference % PERIOD == pytest.approx((180 * PS) % PERIOD, abs=0.2 * PS)
    found_first = slicebench.pulses(time, first, launches, 0.35, reference)
    found_second = slicebench.pulses(time, second, launches, 0.35,
                                     slicebench.rise_phase(time, second, launches, 0.35, reference))
    assert np.allclose(found_second[:, 0] - found_first[:, 0], 20 * PS, atol=0.1 * PS)
    margins = slicebench.pair_margins(found_first, found_second)
    assert np.allclose(margins, 40 * PS, atol=0.1 * PS)
    assert np.allclose(slicebench.pair_margins(found_second, found_first), 40 * PS, atol=0.1 * PS)


def test_swallowed_pulse_and_late_edge():
    launches = 40 * PS + PERIOD * np.arange(6)
    time = np.arange(0, launches[-1] + 2 * PERIOD, 0.5 * PS)
    early = pulse_train(time, launches + 100 * PS, 30 * PS)
    late_rises = launches + 110 * PS
    late_rises[3] += 30 * PS                 # rises after the early pulse has ended
    late = pulse_train(time, np.delete(late_rises, 1), 50 * PS)
    phase = slicebench.rise_phase(time, early, launches, 0.35)
    found_early = slicebench.pulses(time, early, launches, 0.35, phase)
    found_late = slicebench.pulses(time, late, launches, 0.35, phase)
    assert np.isnan(found_late[1, 0]) and np.all(np.isfinite(np.delete(found_late[:, 0], 1)))
    margins = slicebench.pair_margins(found_early, found_late)
    assert np.isnan(margins[1])
    assert margins[3] == pytest.approx(-10 * PS, abs=0.1 * PS)
    assert margins[0] == pytest.approx(20 * PS, abs=0.1 * PS)


def test_input_that_never_rises_fails():
    launches = 40 * PS + PERIOD * np.arange(4)
    time = np.arange(0, launches[-1] + PERIOD, 0.5 * PS)
    with pytest.raises(measure.MeasureError):
        slicebench.rise_phase(time, np.zeros_like(time), launches, 0.35)


def test_waveform_reader_fails_on_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        slicebench.read_wrdata(tmp_path / "missing.dat")
    header_only = tmp_path / "header.dat"
    header_only.write_text("time v(a)\n")
    with pytest.raises(measure.MeasureError):
        slicebench.read_wrdata(header_only)
    text = tmp_path / "text.dat"
    text.write_text("time v(a)\n0 0.1\n1e-12 abc\n")
    with pytest.raises(measure.MeasureError):
        slicebench.read_wrdata(text)


def test_evaluate_needs_every_probe():
    with pytest.raises(measure.MeasureError):
        slicebench.evaluate({"time": np.linspace(0, 1e-9, 10)}, 0.7)


# ------------------------------------------------------------------------------------------
# error offset curve
# ------------------------------------------------------------------------------------------
def stage_delays(codes, per_code=0.2 * PS, base=30 * PS):
    """Rise times of the four PD inputs of one launch per code, reference at 255 - code."""
    codes = np.asarray(codes)
    data = 100 * PS + np.zeros(codes.size)
    pulses = lambda rises: np.column_stack([rises, rises + 60 * PS])
    return {"data_a": pulses(data), "data_b": pulses(data + 1 * PS),
            "error_a": pulses(data + base + per_code * codes),
            "error_b": pulses(data + 1 * PS + base + per_code * (255 - codes))}


def test_error_offset_known_answer():
    codes = [0, 64, 128, 192, 255]
    offsets, lost = slicebench.error_offsets(stage_delays(codes), codes)
    assert lost == []
    for code in codes:
        assert offsets[code] == pytest.approx(0.2 * PS * (2 * code - 255), abs=1e-16)
    figures = slicebench.eoff_figures(offsets, lost)
    assert figures["eoff_ps_c000"] == pytest.approx(-51.0)
    assert figures["eoff_ps_c255"] == pytest.approx(51.0)
    assert figures["eoff_step_max_ps"] == pytest.approx(0.4)
    assert figures["eoff_reversals"] == 0 and figures["eoff_codes_lost"] == 0


def test_error_offset_with_swapped_stages_falls():
    codes = [0, 128, 255]
    found = stage_delays(codes)
    found["error_a"], found["error_b"] = found["error_b"] - 1 * PS, found["error_a"] + 1 * PS
    offsets, _ = slicebench.error_offsets(found, codes)
    figures = slicebench.eoff_figures(offsets, [])
    assert figures["eoff_ps_c000"] == pytest.approx(51.0)
    assert figures["eoff_reversals"] == 2


@pytest.mark.parametrize("late", [False, True])
def test_largest_step_and_reversal_in_both_orders(late):
    values = {0: -10.0, 16: -6.0, 32: -2.0, 48: 2.0, 64: 6.0}
    big = 48 if late else 16
    values[big] += 8.0
    figures = slicebench.eoff_figures({code: value * PS for code, value in values.items()}, [])
    assert figures["eoff_reversals"] == 1
    expected = (values[48] - values[32]) / 16 if late else (values[16] - values[0]) / 16
    assert figures["eoff_step_max_ps"] == pytest.approx(expected)


def test_lost_error_edge_is_counted_and_too_few_codes_fail():
    codes = [0, 64, 128, 192, 255]
    found = stage_delays(codes)
    found["error_b"][2, 0] = np.nan
    offsets, lost = slicebench.error_offsets(found, codes)
    assert lost == [128] and 128 not in offsets
    assert slicebench.eoff_figures(offsets, lost)["eoff_codes_lost"] == 1
    with pytest.raises(slicebench.SliceError):
        slicebench.eoff_figures({0: -1e-11, 255: 1e-11}, [128])


def test_error_codes_measured_inside_their_own_span():
    levels, errs, kinds, firsts, measured = slicebench.schedule()
    eoff = kinds == "eoff"
    assert sorted(errs[eoff]) == list(slicebench.EOFF_CODES)
    assert np.all(levels[eoff] == 0)
    assert np.all(measured[eoff] == firsts[eoff] + 1)
    ends = np.append(firsts[1:], slicebench.launch_count())
    assert np.all(measured[eoff] < ends[eoff] - 1)
    assert np.all(measured[~eoff] == ends[~eoff] - 1)


# ------------------------------------------------------------------------------------------
# tap-1 loop
# ------------------------------------------------------------------------------------------
def loop_differences(applied):
    """PD time differences of every launch and mode with a known applied fraction per half.

    The cursor is 10 ps; tap 1 at code 63 adds +4 ps for a previous 1 and -4 ps for a previous
    0 when held, and applied[half] of that in the loop. Code 0 is the mirror image.
    """
    bits, taps = loop.bit_stream()
    result = {}
    for mode in loop.MODES:
        dt = np.zeros(len(bits))
        for index in range(len(bits)):
            half = loop.HALVES[index % 2]
            previous = bits[index - 1] if index else 0
            if mode == "loop":
                tap_x, scale = previous, applied[half]
            else:
                tap_x, scale = int(mode[-1]), 1.0
            sign = 1 if taps[index] == 63 else -1
            weight = sign * (4 if tap_x else -4) * scale
            dt[index] = (10 if bits[index] else -10) * PS + weight * PS
        result[mode] = dt
    return result


@pytest.mark.parametrize("applied", [{"a": 0.5, "b": 0.9}, {"a": 0.9, "b": 0.5}])
def test_applied_weight_per_half_in_both_orders(applied):
    percents = loop.applied_weights(loop_differences(applied))
    for (half, current, previous), value in percents.items():
        assert value == pytest.approx(100 * applied[half], abs=1e-6)
    figures = loop.figures_of(loop_differences(applied), {}, {})
    assert figures["weight_min_pct"] == pytest.approx(50.0)
    assert figures["weight_max_pct"] == pytest.approx(90.0)
    assert figures["wrong_decisions"] == 0


def test_missing_launch_or_mode_fails():
    found = loop_differences({"a": 1.0, "b": 1.0})
    broken = dict(found)
    broken["loop"] = found["loop"].copy()
    broken["loop"][-3] = np.nan
    with pytest.raises(loop.LoopError):
        loop.applied_weights(broken)
    del found["held1"]
    with pytest.raises(loop.LoopError):
        loop.applied_weights(found)


def test_capture_slack_known_answer():
    latency = {"data_a": (100 * PS, 140 * PS), "data_b": (110 * PS, 150 * PS),
               "error_a": (130 * PS, 200 * PS), "error_b": (120 * PS, 190 * PS)}
    slack = loop.capture_slack(latency, {"a": 20 * PS, "b": 22 * PS})
    assert slack["data_a_setup"] == pytest.approx(PERIOD + 20 * PS - 140 * PS)
    assert slack["data_a_hold"] == pytest.approx(100 * PS - 20 * PS)
    assert slack["error_a_setup"] == pytest.approx(1.5 * PERIOD + 22 * PS - 200 * PS)
    assert slack["error_b_hold"] == pytest.approx(PERIOD + 120 * PS - 1.5 * PERIOD - 20 * PS)
    figures = loop.figures_of(loop_differences({"a": 1.0, "b": 1.0}), latency, {"a": 20 * PS, "b": 22 * PS})
    assert figures["capture_setup_min_ps"] == pytest.approx((PERIOD + 22 * PS - 150 * PS) * 1e12)
    assert figures["capture_hold_min_ps"] == pytest.approx((PERIOD + 120 * PS - 1.5 * PERIOD - 20 * PS) * 1e12)
