# ------------------------------------------------------------------------------------------
# test_loop_bench.py   known answers for the tap-1 and tap-2 loop measurements
# ------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lifelinerx import loop
from lifelinerx import slice as slicebench

PS = 1e-12
PERIOD = loop.PERIOD
CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------------------
# synthetic PD time differences
# ------------------------------------------------------------------------------------------
def tap_step(code, full):
    """Move of a tap at a code for a decision of 1, full at code 63, mirrored at code 0."""
    return full * (code - 31.5) / 31.5


def loop_differences(applied, tap2_applied=None, tap2_held_sign=1):
    """PD time difference of every launch and mode with known applied fractions.

    The cursor is 10 ps. Tap 1 adds 4 ps at code 63 for a previous 1, tap 2 adds 3 ps at code
    63 for a bit n-2 of 1. applied[kind][half] is the share of tap 1 applied in the loop for the
    strong and weak sets, and tap2_applied[half] that of tap 2 where its decision toggled.
    tap2_held_sign -1 holds tap 2's decision at the complement.
    """
    tap2_applied = tap2_applied or {"a": 1.0, "b": 1.0}
    result = {}
    for mode in loop.MODES:
        bits, owner, _ = loop.stream(mode)
        table = loop.segments(mode)
        dt = np.zeros(bits.size)
        for index in range(bits.size):
            segment, half = table[owner[index]], loop.HALVES[index % 2]
            side = loop.HALVES.index(half)
            previous = bits[index - 1] if index else 0
            earlier = bits[index - 2] if index > 1 else 0
            toggled = index > 3 and bits[index - 2] != bits[index - 4]
            if mode == "loop":
                x1 = previous
                share = applied.get(loop.label(segment), {"a": 1.0, "b": 1.0})[half]
                x2, share2 = earlier, tap2_applied[half] if toggled else 1.0
                sign2 = 1
            else:
                x1 = x2 = int(mode[-1])
                share = share2 = 1.0
                sign2 = tap2_held_sign
            value = (10 if bits[index] else -10) * PS
            value += share * tap_step(segment.tap1[side], 4 * PS) * (1 if x1 else -1)
            value += sign2 * share2 * tap_step(segment.tap2, 3 * PS) * (1 if x2 else -1)
            dt[index] = value
        result[mode] = dt
    return result


def weights(strong, weak):
    return {"strong": strong, "weak": weak}


# ------------------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------------------
def test_held_runs_are_the_start_of_the_loop_run():
    loop_bits = loop.stream("loop")[0]
    held_bits = loop.stream("held0")[0]
    assert np.array_equal(loop_bits[:held_bits.size], held_bits)
    assert loop.segments("held1") == loop.segments("loop")[:len(loop.segments("held1"))]


def test_every_case_is_read_with_its_decision_toggling():
    bits, owner, _ = loop.stream("loop")
    table = loop.segments("loop")
    read = loop.measured("loop")
    seen = {}
    for index in np.nonzero(read)[0]:
        segment, half = table[owner[index]], loop.HALVES[index % 2]
        if segment.kind == "weak" and half != segment.weak:
            assert bits[index - 1] != bits[index - 3]
            seen.setdefault(("weak", half), set()).add((bits[index], bits[index - 1]))
        if segment.kind == "tap2" and bits[index - 2] != bits[index - 4]:
            seen.setdefault(("tap2", half), set()).add((bits[index], bits[index - 2]))
        if segment.kind == "strong":
            assert bits[index - 1] != bits[index - 3]
            seen.setdefault(("strong", half), set()).add((bits[index], bits[index - 1]))
    every = {(c, p) for c in (0, 1) for p in (0, 1)}
    for kind in ("strong", "weak", "tap2"):
        for half in loop.HALVES:
            assert seen[(kind, half)] == every, (kind, half)


def test_weak_levels_and_offset_reach_only_their_own_launches():
    levels = {("a", 0): -0.03, ("a", 1): 0.02, ("b", 0): -0.04, ("b", 1): 0.01}
    centres = {0: -0.12, 255: 0.15}
    values = loop.levels_of("loop", levels, 0.05, centres)
    bits, owner, _ = loop.stream("loop")
    table = loop.segments("loop")
    for index in range(bits.size):
        segment, half = table[owner[index]], loop.HALVES[index % 2]
        expected = levels[(half, bits[index])] if segment.weak == half else 0.25 * (2 * bits[index] - 1)
        if segment.kind == "strong" and segment.trim != 128:
            expected += centres[segment.trim]
        assert values[index] == pytest.approx(expected + 0.05 * segment.offset)
    assert {segment.offset for segment in table} == {0, 1, -1}
    with pytest.raises(loop.LoopError):
        loop.levels_of("loop", levels, 0.05, {255: 0.15})


def test_codes_step_between_segments():
    lines = loop.code_lines("loop")
    assert len(lines) == 2 * (6 + 6 + 8 + 8)
    msb = next(line for line in lines if line.startswith("vatrim7 "))
    assert msb.count("{1*vdd}") >= 2 and msb.count("{0*vdd}") >= 2


# ------------------------------------------------------------------------------------------
# weights
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("strong, weak", [(0.9, 0.5), (0.5, 0.9)])
def test_worst_of_strong_and_weak_in_both_orders(strong, weak):
    applied = weights({"a": strong, "b": 0.97}, {"a": weak, "b": 0.96})
    result = {"dt": loop_differences(applied)}
    figures = loop.figures_of(result)
    assert figures["weight_min_pct"] == pytest.approx(50.0)
    assert figures["weight_strong_min_pct"] == pytest.approx(100 * strong)
    assert figures["weight_weak_min_pct"] == pytest.approx(100 * weak)
    for current in (0, 1):
        for previous in (0, 1):
            assert figures[f"weight_a{current}{previous}_pct"] == pytest.approx(100 * strong)
            assert figures[f"weak_weight_a{current}{previous}_pct"] == pytest.approx(100 * weak)
            assert figures[f"weak_weight_b{current}{previous}_pct"] == pytest.approx(96.0)
    assert figures["static_weight_a_ps"] == pytest.approx(8.0)
    assert figures["wrong_decisions"] == 0


@pytest.mark.parametrize("applied", [{"a": 0.5, "b": 0.9}, {"a": 0.9, "b": 0.5}])
def test_applied_weight_per_half_in_both_orders(applied):
    percents = loop.applied_weights(loop_differences(weights(applied, applied)))
    for (half, current, previous), value in percents.items():
        assert value == pytest.approx(100 * applied[half], abs=1e-6)


@pytest.mark.parametrize("tap2", [{"a": 0.6, "b": 0.95}, {"a": 0.95, "b": 0.6}])
def test_tap2_weight_per_half_in_both_orders(tap2):
    figures = loop.figures_of({"dt": loop_differences({}, tap2)})
    assert figures["tap2_weight_min_pct"] == pytest.approx(60.0)
    assert figures["tap2_weight_max_pct"] == pytest.approx(95.0)
    for half in loop.HALVES:
        assert figures[f"tap2_weight_{half}10_pct"] == pytest.approx(100 * tap2[half])
    assert figures["tap2_static_a_ps"] == pytest.approx(6.0)
    assert figures["weight_min_pct"] == pytest.approx(100.0)


def test_tap2_held_at_the_complement_reads_negative():
    figures = loop.figures_of({"dt": loop_differences({}, None, tap2_held_sign=-1)})
    assert figures["tap2_weight_max_pct"] == pytest.approx(-100.0)


def test_missing_launch_or_mode_fails():
    found = loop_differences({})
    broken = dict(found)
    broken["held0"] = found["held0"].copy()
    broken["held0"][-5] = np.nan
    with pytest.raises(loop.LoopError):
        loop.applied_weights(broken)
    del found["held1"]
    with pytest.raises(loop.LoopError):
        loop.applied_weights(found)


def test_wrong_decision_counted_outside_the_code_segments_only():
    found = loop_differences({})
    bits, owner, _ = loop.stream("loop")
    kinds = [loop.segments("loop")[index].kind for index in owner]
    found["loop"] = found["loop"].copy()
    found["loop"][kinds.index("codes") + 5] *= -1
    assert loop.wrong_decisions(found) == 0
    found["loop"][kinds.index("weak") + 5] *= -1
    assert loop.wrong_decisions(found) == 1
    # the last launch of a segment, whose codes step under its edge
    found["loop"][kinds.index("weak") + loop.WEAK_LAUNCHES - 1] *= -1
    assert loop.wrong_decisions(found) == 1
    found["loop"][kinds.index("weak") + loop.WEAK_LAUNCHES - 2] *= -1
    assert loop.wrong_decisions(found) == 2


# ------------------------------------------------------------------------------------------
# weak levels and the offset at vrx
# ------------------------------------------------------------------------------------------
def test_weak_levels_known_answer():
    levels = np.array(loop.STATIC_MV, dtype=float)
    found, gain = loop.weak_levels(levels, (0.1 * levels + 1) * PS)
    assert gain == pytest.approx(100.0)
    assert found[1] == pytest.approx(0.010) and found[0] == pytest.approx(-0.030)
    found, _ = loop.weak_levels(levels, (0.1 * levels + 1) * PS, zero=2.5 * PS)
    assert found[1] == pytest.approx(0.035) and found[0] == pytest.approx(-0.005)


@pytest.mark.parametrize("zero", [-1.25 * PS, 2.25 * PS])
def test_pd_zero_between_the_levels_that_flip(zero):
    levels = np.array(loop.STATIC_MV, dtype=float)
    dt = 0.1 * levels * PS
    decided = (dt > zero).astype(int)
    found = loop.pd_zero(dt, decided)
    step = np.nonzero(np.diff(decided))[0][0]
    assert found == pytest.approx((dt[step] + dt[step + 1]) / 2)
    assert abs(found - zero) <= 0.13 * PS


def test_pd_zero_fails_on_decisions_that_do_not_step_once():
    dt = 0.1 * np.array(loop.STATIC_MV, dtype=float) * PS
    decided = (dt > 0).astype(int)
    with pytest.raises(loop.LoopError):
        loop.pd_zero(dt, 1 - decided)
    flicker = decided.copy()
    flicker[2] = 1
    with pytest.raises(loop.LoopError):
        loop.pd_zero(dt, flicker)
    with pytest.raises(loop.LoopError):
        loop.pd_zero(dt, np.zeros_like(decided))
    with pytest.raises(loop.LoopError):
        loop.pd_zero(dt[:-1], decided)


def test_weak_levels_fail_on_a_falling_short_or_broken_transfer():
    levels = np.array(loop.STATIC_MV, dtype=float)
    with pytest.raises(loop.LoopError):
        loop.weak_levels(levels, -0.1 * levels * PS)
    with pytest.raises(loop.LoopError):
        loop.weak_levels(levels, (0.01 * levels + 1.5) * PS)
    broken = 0.1 * levels * PS
    broken[3] = np.nan
    with pytest.raises(loop.LoopError):
        loop.weak_levels(levels, broken)
    with pytest.raises(loop.LoopError):
        loop.weak_levels(levels[:-1], 0.1 * levels * PS)


def test_offset_at_vrx_known_answer():
    # 2.8 ps over 128 ps/V is 21.875 mV, with 16.3 mV of front end 27.28 mV rms
    assert loop.offset_at_vrx(128.0, "ss") * 1000 == pytest.approx(2.5 * np.hypot(21.875, 16.3))
    assert loop.offset_at_vrx(64.0, "ss") * 1000 == pytest.approx(2.5 * np.hypot(43.75, 16.3))
    assert loop.offset_at_vrx(1e9, "ff") * 1000 == pytest.approx(2.5 * 28.5, rel=1e-6)
    with pytest.raises(loop.LoopError):
        loop.offset_at_vrx(-128.0, "ss")
    with pytest.raises(loop.LoopError):
        loop.offset_at_vrx(128.0, "nokit")


def test_static_run_needs_both_halves(tmp_path):
    with pytest.raises(Exception):
        slicebench.read_wrdata(CASES / "loop_static_garbled.dat")
    time = np.linspace(0, 5e-9, 100)
    with pytest.raises(loop.LoopError):
        loop.static_differences({"time": time, "v(xha.data_a)": time, "v(xha.data_b)": time}, 0.7)
    every = {"time": time, **{f"v(xh{half}.{node})": time for half in loop.HALVES for node in ("data_a", "data_b")}}
    with pytest.raises(loop.LoopError):
        loop.static_differences({**every, "v(da)": time}, 0.7)


def test_weak_margin_about_the_pd_zero():
    bits, owner, _ = loop.stream("loop")
    table = loop.segments("loop")
    dt = np.where(bits == 1, 4.5, -0.5) * PS
    for index in range(bits.size):
        if table[owner[index]].weak != loop.HALVES[index % 2]:
            dt[index] *= 10
    low, high = loop.weak_margins(dt, {"a": 2.5 * PS, "b": 2.5 * PS})
    assert low == pytest.approx(2 * PS) and high == pytest.approx(3 * PS)


# ------------------------------------------------------------------------------------------
# held half
# ------------------------------------------------------------------------------------------
def test_held_half_moves_only_tap_2():
    lines = loop.held_half()
    taps = [line for line in lines if line.startswith("xtap2")]
    assert taps[0].split()[3:5] == ["held_x", "held_x_b"]
    original = (loop.ROOT / "spice" / "lrx_half.sp").read_text().splitlines()
    own = [line for line in original if line.startswith("xtap2")][0].split()
    assert taps[1].split()[:5] == ["xtap2_load", "vss", "tap2_load_out", *own[3:5]]
    assert own[3:5] != ["held_x", "held_x_b"]
    assert lines[[index for index, line in enumerate(lines) if line.startswith(".subckt")][0] + 4] == "+ held_x held_x_b"
    assert len(lines) == len(original) + 2


def test_held_half_without_a_tap_2_fails():
    with pytest.raises(loop.LoopError):
        loop.held_half(CASES / "lrx_half_no_tap2.sp")


# ------------------------------------------------------------------------------------------
# decision timing
# ------------------------------------------------------------------------------------------
def ramp(time, moments, vdd=0.7, edge=4 * PS, start=0.0):
    """A level that toggles at each moment, with linear edges."""
    value = np.full_like(time, start)
    level = start
    for moment in moments:
        target = vdd - level
        value = np.where(time >= moment - edge / 2, level + (target - level) * np.clip((time - moment + edge / 2) / edge, 0, 1), value)
        level = target
    return value


def pulse_train(time, rises, width=50 * PS, edge=4 * PS, vdd=0.7):
    signal = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0, 1)
        down = np.clip((time - rise - width + edge / 2) / edge, 0, 1)
        signal = np.maximum(signal, (up - down) * vdd)
    return signal


def timing_waves(count, latency, order):
    """Half A's data inputs and decision: a leads by 5 ps where order is 1, each change latency late."""
    launches = loop.launch_times(count)[0::2]
    time = np.arange(0, launches[-1] + 2 * PERIOD, 0.5 * PS)
    early = launches + 90 * PS
    rises_a = early + np.where(order, 0, 5 * PS)
    rises_b = early + np.where(order, 5 * PS, 0)
    changes = [launches[k] + latency for k in range(1, launches.size) if order[k] != order[k - 1]]
    return {"time": time, "v(xha.data_a)": pulse_train(time, rises_a), "v(xha.data_b)": pulse_train(time, rises_b),
            "v(da)": ramp(time, changes, start=0.7 * order[0])}


@pytest.mark.parametrize("late", [120 * PS, 160 * PS])
def test_decision_latency_known_answer(late):
    order = np.array([1, 0, 0, 1, 0, 1, 1, 0, 1, 0])
    waves = timing_waves(2 * order.size, late, order)
    latency, lost, _ = loop.decision_latency(waves, 0.7, "a", ("data_b", "data_a"), "v(da)", 2 * order.size)
    changed = np.append(False, order[1:] != order[:-1])
    assert np.allclose(latency[changed], late, atol=0.5 * PS)
    assert np.all(np.isnan(latency[~changed])) and not lost.any()


def test_decision_moving_before_its_inputs_is_never_read_early():
    # Each change lands before its own inputs rise, so it pairs with the launch before (a
    # period late) or with none.
    order = np.array([1, 0, 0, 1, 0, 1, 1, 0, 1, 0])
    waves = timing_waves(2 * order.size, 60 * PS, order)
    latency, lost, _ = loop.decision_latency(waves, 0.7, "a", ("data_b", "data_a"), "v(da)", 2 * order.size)
    assert lost.any()
    assert np.all(latency[np.isfinite(latency)] > PERIOD)


def timing_table(value):
    """Per-launch latency of every decision from value(kind, segment), clock delays of 20 ps."""
    bits, owner, _ = loop.stream("loop")
    table = loop.segments("loop")
    found = {}
    for half in loop.HALVES:
        side = loop.HALVES.index(half)
        for kind in ("data", "error"):
            latency = np.array([value(kind, table[owner[index]]) for index in range(side, bits.size, 2)])
            changed = np.array([index > 0 and bits[index] != bits[index - 2] for index in range(side, bits.size, 2)])
            found[f"{kind}_{half}"] = (np.where(changed, latency, np.nan), np.zeros(changed.size, dtype=bool), latency)
        found[f"tap2_{half}"] = np.full(bits.size // 2, 30 * PS)
    return found, {"a": 20 * PS, "b": 20 * PS}


@pytest.mark.parametrize("slow", [(255, 255), (0, 0)])
def test_latency_worst_over_codes_in_both_orders(slow):
    def value(kind, segment):
        base = 130 * PS if kind == "data" else 180 * PS
        if segment.kind == "codes" and (segment.trim, segment.err) == slow:
            return base + 20 * PS
        if segment.kind == "offset":
            return base + (35 if segment.offset > 0 else 25) * PS
        return base
    figures = loop.timing_figures(timing_table(value))
    assert figures[f"latency_data_t{slow[0]:03d}_e{slow[1]:03d}_max_ps"] == pytest.approx(150.0)
    other = (255, 255) if slow == (0, 0) else (0, 0)
    assert figures[f"latency_data_t{other[0]:03d}_e{other[1]:03d}_max_ps"] == pytest.approx(130.0)
    assert figures["latency_data_a_max_ps"] == pytest.approx(150.0)
    assert figures["capture_setup_min_ps"] == pytest.approx((PERIOD + 20 * PS - 150 * PS) / PS)
    assert figures["capture_setup_margin_ps"] == pytest.approx((PERIOD + 20 * PS - 150 * PS - loop.FLOP_SETUP) / PS)
    assert figures["capture_hold_min_ps"] == pytest.approx((PERIOD + 180 * PS - 1.5 * PERIOD - 20 * PS) / PS)
    assert figures["decision_latency_data_ps"] == pytest.approx(165.0)
    assert figures["decision_latency_error_pos_ps"] == pytest.approx(215.0)
    assert figures["decision_latency_error_neg_ps"] == pytest.approx(205.0)
    assert figures["decision_latency_ps"] == pytest.approx(215.0)
    assert figures["tap2_settle_min_ps"] == pytest.approx(30.0)
    assert figures["lost_decisions"] == 0


def test_offset_direction_worst_in_both_orders():
    def value(kind, segment):
        return (140 + (10 if segment.offset < 0 else 0)) * PS
    figures = loop.timing_figures(timing_table(value))
    assert figures["decision_latency_data_neg_ps"] == pytest.approx(150.0)
    assert figures["decision_latency_data_pos_ps"] == pytest.approx(140.0)
    assert figures["decision_latency_ps"] == pytest.approx(150.0)


def test_lost_decision_and_silent_tap2_gate_fail():
    found, delays = timing_table(lambda kind, segment: 130 * PS)
    latency, lost, latched = found["data_b"]
    lost = lost.copy()
    lost[np.nonzero(np.isfinite(latency))[0][5]] = True
    found["data_b"] = (latency, lost, latched)
    assert loop.timing_figures((found, delays))["lost_decisions"] == 1
    found["tap2_a"] = np.full_like(found["tap2_a"], np.nan)
    with pytest.raises(loop.LoopError):
        loop.timing_figures((found, delays))


def test_capture_slack_known_answer():
    latency = {"data_a": (100 * PS, 140 * PS), "data_b": (110 * PS, 150 * PS),
               "error_a": (130 * PS, 200 * PS), "error_b": (120 * PS, 190 * PS)}
    slack = loop.capture_slack(latency, {"a": 20 * PS, "b": 22 * PS})
    assert slack["data_a_setup"] == pytest.approx(PERIOD + 20 * PS - 140 * PS)
    assert slack["data_a_hold"] == pytest.approx(100 * PS - 20 * PS)
    assert slack["error_a_setup"] == pytest.approx(1.5 * PERIOD + 22 * PS - 200 * PS)
    assert slack["error_b_hold"] == pytest.approx(PERIOD + 120 * PS - 1.5 * PERIOD - 20 * PS)


# ------------------------------------------------------------------------------------------
# extreme trims
# ------------------------------------------------------------------------------------------
def test_extreme_trims_run_in_every_mode():
    for mode in loop.MODES:
        labels = {loop.label(segment) for segment in loop.segments(mode)}
        assert {"strong", "weak", "tap2", "strong_t000", "strong_t255"} <= labels
    levels, trims = loop.static_steps()
    assert trims[-len(loop.EXTREME_TRIMS):] == list(loop.EXTREME_TRIMS)
    assert levels[:len(loop.STATIC_MV)] == list(loop.STATIC_MV)


def test_trim_centres_known_answer():
    # 100 ps/V: +12 ps at trim 0 and -9 ps at trim 255 about a zero of +2 ps
    dt = {"a": np.array([14.0, -7.0]) * PS, "b": np.array([12.0, -9.0]) * PS}
    centres = loop.trim_centres(dt, {"a": 2 * PS, "b": 0.0}, {"a": 100.0, "b": 100.0})
    assert centres[0] == pytest.approx(-0.12)
    assert centres[255] == pytest.approx(0.09)


def test_trim_centres_fail_on_a_missing_reading():
    dt = {"a": np.array([14.0, np.nan]) * PS, "b": np.array([12.0, -9.0]) * PS}
    with pytest.raises(loop.LoopError):
        loop.trim_centres(dt, {"a": 0.0, "b": 0.0}, {"a": 100.0, "b": 100.0})
    with pytest.raises(loop.LoopError):
        loop.trim_centres({"a": np.array([1.0]) * PS, "b": np.array([1.0, 2.0]) * PS},
                          {"a": 0.0, "b": 0.0}, {"a": 100.0, "b": 100.0})
    with pytest.raises(loop.LoopError):
        loop.trim_centres(dt | {"a": np.array([1.0, 2.0]) * PS}, {"a": 0.0, "b": 0.0}, {"a": 0.0, "b": 100.0})


@pytest.mark.parametrize("low, high", [(0.8, 0.9), (0.9, 0.8)])
def test_worst_over_the_trims_in_both_orders(low, high):
    applied = {"strong_t000": {"a": 0.97, "b": low}, "strong_t255": {"a": high, "b": 0.99}}
    figures = loop.figures_of({"dt": loop_differences(applied)})
    assert figures["weight_min_pct"] == pytest.approx(100 * min(low, high))
    assert figures["weight_t000_min_pct"] == pytest.approx(100 * low)
    assert figures["weight_t255_min_pct"] == pytest.approx(100 * high)
    assert figures["weight_t255_a10_pct"] == pytest.approx(100 * high)
    assert figures["weight_strong_min_pct"] == pytest.approx(100.0)
    assert figures["wrong_decisions"] == 0
