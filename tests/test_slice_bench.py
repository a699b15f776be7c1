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
    steps = slicebench.schedule()
    kinds, firsts, measured = steps["kind"], steps["first"], steps["measured"]
    eoff = kinds == "eoff"
    assert sorted(steps["err"][eoff]) == list(slicebench.EOFF_CODES)
    assert np.all(steps["level"][eoff] == 0) and np.all(steps["trim"][eoff] == 128)
    assert np.all(measured[eoff] == firsts[eoff] + 1)
    ends = np.append(firsts[1:], slicebench.launch_count())
    assert np.all(measured[eoff] < ends[eoff] - 1)
    assert np.all(measured[~eoff] == ends[~eoff] - 1)


def test_schedule_holds_every_common_mode_and_code_pair():
    steps = slicebench.schedule()
    sweep = steps["kind"] == "sweep"
    assert sorted(set(np.round(steps["cm"][sweep] * 1000))) == [-30, 0, 30]
    for cm in (-30, 30):
        levels = np.round(steps["level"][sweep & np.isclose(steps["cm"], cm / 1000)] * 1000)
        assert levels.min() == -400 and levels.max() == 400 and {-5, 0, 5, 20}.issubset(levels)
    assert np.all(steps["trim"][sweep] == 128) and np.all(steps["err"][sweep] == 128)
    extreme = steps["kind"] == "extreme"
    pairs = set(zip(steps["trim"][extreme], steps["err"][extreme], np.round(steps["level"][extreme] * 1000)))
    assert pairs == {(t, e, v) for t in (0, 128, 255) for e in (0, 128, 255) for v in (-700, 0, 700)}


# ------------------------------------------------------------------------------------------
# common mode and extreme codes
# ------------------------------------------------------------------------------------------
def cm_curves(gains):
    levels = slicebench.GRID_MV.astype(float)
    return {cm: (levels, clipped(levels, gain, limit, limit)) for cm, (gain, limit) in gains.items()}


@pytest.mark.parametrize("low", [-30, 30])
def test_worst_common_mode_in_both_orders(low):
    gains = {0: (80.0, 300), -30: (70.0, 300), 30: (70.0, 300)}
    gains[low] = (35.0, 160)
    found = slicebench.worst_transfer(cm_curves(gains))
    assert found["gain_ps_per_v"] == pytest.approx(35.0, rel=1e-6)
    assert found["linear_mv"] == 160
    tag = f"cm_{'m' if low < 0 else 'p'}30"
    assert found[f"gain_ps_per_v_{tag}"] == pytest.approx(35.0, rel=1e-6)
    assert found["gain_ps_per_v_cm_p00"] == pytest.approx(80.0, rel=1e-6)
    assert found["linear_pos_mv"] == 300 and found["sat_pos_ps"] == pytest.approx(24.0)


def test_common_mode_curves_need_the_trip_point_and_a_rising_curve():
    with pytest.raises(slicebench.SliceError):
        slicebench.worst_transfer(cm_curves({-30: (70.0, 300), 30: (70.0, 300)}))
    curves = cm_curves({0: (80.0, 300), 30: (70.0, 300)})
    curves[30] = (curves[30][0], -curves[30][1])
    with pytest.raises(slicebench.SliceError):
        slicebench.worst_transfer(curves)


def schedule_pulses(steps, gain=0.08 * PS):
    """Pulses of every counted launch with the data time difference of its level (gain ps/mV)."""
    counts = np.diff(np.append(steps["first"], slicebench.launch_count()))
    owner = np.repeat(np.arange(steps["kind"].size), counts)
    dt = steps["level"][owner] * 1000 * gain
    data = 100 * PS + np.zeros(owner.size)
    make = lambda rises: np.column_stack([rises, rises + 60 * PS])
    return {"data_a": make(data - dt / 2), "data_b": make(data + dt / 2),
            "error_a": make(data + 40 * PS), "error_b": make(data + 41 * PS)}, owner


def test_figures_of_the_schedule_known_answer():
    steps = slicebench.schedule()
    found, _ = schedule_pulses(steps)
    figures, curve = slicebench.figures_of(steps, found)
    assert figures["gain_ps_per_v"] == pytest.approx(80.0, rel=1e-6)
    assert figures["linear_mv"] == 400
    assert figures["edge_faults"] == 0 and figures["hold_faults"] == 0
    assert curve[:, 0].min() == -700 and curve[:, 0].max() == 700


@pytest.mark.parametrize("trim, err", [(255, 0), (0, 255)])
def test_lost_edge_charged_to_its_own_code_pair_in_both_orders(trim, err):
    steps = slicebench.schedule()
    found, owner = schedule_pulses(steps)
    step = np.nonzero((steps["kind"] == "extreme") & (steps["trim"] == trim) & (steps["err"] == err)
                      & np.isclose(steps["level"], -0.7))[0][0]
    launch = np.nonzero(owner == step)[0][-1]
    found["error_a"][launch] = np.nan
    figures, _ = slicebench.figures_of(steps, found)
    assert figures["edge_faults"] == 1 and figures["hold_faults"] == 1
    assert figures[f"faults_t{trim:03d}_e{err:03d}"] == 1
    assert figures[f"faults_t{err:03d}_e{trim:03d}"] == 0 and figures["faults_t128_e128"] == 0


def test_figures_of_needs_every_launch():
    steps = slicebench.schedule()
    found, _ = schedule_pulses(steps)
    found["data_b"] = found["data_b"][:-1]
    with pytest.raises(slicebench.SliceError):
        slicebench.figures_of(steps, found)
    del found["data_b"]
    with pytest.raises(slicebench.SliceError):
        slicebench.figures_of(steps, found)


def test_common_mode_source_only_where_asked():
    plain = slicebench.vrx_sources("pwl(0 0)")
    moved = slicebench.vrx_sources("pwl(0 0)", "pwl(0 0.03)")
    assert not any("v(cm)" in line for line in plain)
    assert "vcm      cm 0 pwl(0 0.03)" in moved
    assert "bvrx_p   vrx_p_src 0 v = v(trip) + v(cm) + v(level) / 2" in moved
    assert "bvrx_n   vrx_n_src 0 v = v(trip) + v(cm) - v(level) / 2" in moved
