# ------------------------------------------------------------------------------------------
# test_lane.py   lane bench sources, codes and evaluation
# ------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lifelinerx import lane, measure, spice

CASES = Path(__file__).parent / "cases"
PS = 1e-12
VDD = 0.7


# ------------------------------------------------------------------------------------------
# sources and codes
# ------------------------------------------------------------------------------------------
def test_driver_idles_then_switches_on_bit_edges():
    points = lane.pwl_points([1, 1, 0], 1e-9, 0.4, 0.35)
    assert points[0] == (0.0, 0.35)
    assert points[1] == (1e-9, 0.35)
    assert points[2] == pytest.approx((1e-9 + lane.EDGE, 0.75))
    assert points[3] == pytest.approx((1e-9 + 2 * lane.UI, 0.75))
    assert points[4] == pytest.approx((1e-9 + 2 * lane.UI + lane.EDGE, -0.05))


def test_launches_of_both_halves():
    edges_a, edges_b = lane.launches(40 * PS, 5e-9)
    assert edges_a[0] >= lane.IDLE and edges_a[0] - lane.PERIOD < lane.IDLE
    assert np.allclose(np.diff(edges_a), lane.PERIOD)
    assert np.allclose(edges_b - edges_a, lane.PERIOD / 2)


def clock_corners(line, periods=3):
    """Corner times of a pulse source line over a few periods, summed from its parameters."""
    fields = line.split("pulse(")[1].rstrip(")").split()
    delay, rise, fall, width, period = (float(value) for value in fields[2:7])
    return np.array([delay + k * period + offset for k in range(periods)
                     for offset in (0.0, rise, rise + width, rise + width + fall)])


@pytest.mark.parametrize("phase_ps", [0.0, 27.78, 61.3])
def test_clock_phases_share_their_corners(phase_ps):
    ck0, _, ck180, _ = lane.clock_sources(phase_ps * PS)
    corners0, corners180 = clock_corners(ck0), clock_corners(ck180)
    # ck0 falls where ck180 rises, and ck180 falls where ck0 rises next; ngspice merges
    # breakpoints closer than ten times its minimum step (2e-22 s with a 2 ps maximum step)
    assert np.max(np.abs(corners0[2:4] - corners180[0:2])) < 1e-22
    assert np.max(np.abs(corners180[2:4] - corners0[4:6])) < 1e-22
    assert corners180[0] - corners0[0] == pytest.approx(lane.PERIOD / 2, abs=1e-22)


MID_CODES = {"ctle": 8, "gain": 4, "tap1": 32, "tap2": 32, "trim_a": 128, "trim_b": 128,
             "err_a": 128, "err_b": 128, "phase_ps": 40.0}


def test_codes_checked_and_driven():
    codes = lane.check_codes(MID_CODES)
    assert codes["tap1"] == 32 and codes["phase_ps"] == 40.0
    lines = lane.code_sources(codes)
    assert "vw1_5 w1_5 0 {vdd}" in lines and "vw1_4 w1_4 0 0" in lines
    assert "vtrim_a7 trim_a7 0 {vdd}" in lines and "vtrim_a0 trim_a0 0 0" in lines
    assert {"vgain0 gain0 0 0", "vgain1 gain1 0 0", "vgain2 gain2 0 {vdd}"} <= set(lines)


@pytest.mark.parametrize("change", [{"tap1": 64}, {"gain": 8}, {"err_a": -1}, {"ctle": 3.0},
                                    {"phase_ps": None}, {"phase_ps": float("nan")}, {"trim_b": True}])
def test_codes_out_of_range_fail(change):
    with pytest.raises(ValueError):
        lane.check_codes({**MID_CODES, **change})


def test_codes_missing_a_field_fail():
    codes = dict(MID_CODES)
    del codes["gain"]
    with pytest.raises(ValueError):
        lane.check_codes(codes)


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_not_numeric.dat",
                                  "wrdata_header_only.dat", "no_such_file.dat"])
def test_garbled_waveform_file_fails(name):
    if name != "no_such_file.dat":
        assert (CASES / name).is_file(), "the case must be tracked in tests/cases"
    with pytest.raises(measure.MeasureError):
        lane.read_wrdata(CASES / name)


def test_waveform_file_reads_its_columns(tmp_path):
    path = tmp_path / "lane.dat"
    path.write_text("time v(a)\n0 0.1\n1e-12 0.2\n1e-12 0.25\n2e-12 0.3\n")
    waves = lane.read_wrdata(path)
    assert list(waves["time"]) == [0, 1e-12, 2e-12]
    assert list(waves["v(a)"]) == [0.1, 0.25, 0.3]


# ------------------------------------------------------------------------------------------
# evaluation on a synthetic lane with a known answer
# ------------------------------------------------------------------------------------------
def edge(time, start, width=8 * PS):
    return np.clip((time - start) / width, 0, 1) * VDD


# supply meters, adding up to the 10 mA of the supply
METER_CURRENTS = {"term": 0.1e-3, "ctle": 2.0e-3, "servo": 0.5e-3, "tia": 1.5e-3, "clkbuf": 2.4e-3,
                  "half_a": 0.8e-3, "half_b": 0.7e-3, "deser": 2.0e-3}
WORD_CLOCK_DELAY = 60 * PS   # ck180 edge to the clk_1g5 edge that it causes
LOAD_DELAY = 30 * PS         # load clock edge to the new word on dq and eq


def synthetic(settings, sent, lag, lead=3 * PS, flip=(), drop=(), deser_slip=0, error_flip=(),
              error_delay=20 * PS, stop=None, word_delay=WORD_CLOCK_DELAY, first_load=3,
              clock_delay=12 * PS, pd_delay=30 * PS):
    """PD inputs and deserialiser outputs of a lane that resolves sent[k] at launch k + lag.

    The error PDs see the data PDs' time difference less 1 ps, and decide as they do;
    error_flip lists counted bits whose captured error bit is inverted. The deserialiser is
    built as lrx_deser is: four shift stages a half on its own launch edges, a word loaded on
    every fourth ck180 edge, on which clk_1g5 falls, and read on the next rising clk_1g5.
    Each half's PD inputs rise pd_delay after its clock edge behind the clock buffer, which lags
    the source edge by clock_delay.
    """
    phase = settings.codes["phase_ps"] * PS
    stop = lane.stop_time(settings) if stop is None else stop
    time = np.arange(0, stop, 0.5 * PS)
    edges_a, edges_b = lane.launches(phase, stop)
    waves = {"time": time}

    def decision(index):
        bit = sent[index - lag] if 0 <= index - lag < sent.size else 0
        return 1 - bit if index - lag in flip else bit

    for half, edges in (("a", edges_a), ("b", edges_b)):
        node_a, node_b = lane.PD_DATA[half]
        input_a = np.zeros_like(time)
        input_b = np.zeros_like(time)
        clock = np.zeros_like(time)
        for index, source in enumerate(edges):
            start = source + clock_delay
            clock = np.where((time >= start) & (time < start + lane.PERIOD / 2), edge(time, start), clock)
            serial = 2 * index + (half == "b")
            shift = lead if decision(serial) else -lead
            rise = start + pd_delay
            window = (time >= start) & (time < rise - 30 * PS + lane.PERIOD / 2)
            input_a = np.where(window, edge(time, rise), input_a)
            if serial - lag not in drop:
                input_b = np.where(window, edge(time, rise + shift), input_b)
        waves[f"v({node_a})"] = input_a
        waves[f"v({node_b})"] = input_b
        waves[f"v({lane.CLOCKS[half]})"] = clock
        error_a, error_b = lane.PD_ERROR[half]
        steps = int(round(error_delay / (0.5 * PS)))
        waves[f"v({error_a})"] = np.roll(input_a, steps)
        waves[f"v({error_b})"] = np.roll(input_b, steps - 2)

    # deserialiser: the last of four stages holds the decision of four own launches back
    def stage(half, launch):
        if half == 1:
            launch -= deser_slip
        return decision(2 * launch + half) if launch >= 0 else 0

    clock = np.zeros_like(time)
    outputs = {f"v(dq{k})": np.zeros_like(time) for k in range(8)}
    outputs.update({f"v(eq{k})": np.zeros_like(time) for k in range(8)})
    loads = np.arange(first_load, edges_b.size + 8, 4)
    for number, load in enumerate(loads):
        moment = edges_b[0] + load * lane.PERIOD
        following = moment + 4 * lane.PERIOD
        held = (time >= moment + LOAD_DELAY) & (time < following + LOAD_DELAY)
        clock[(time >= moment + 2 * lane.PERIOD + word_delay) & (time < following + word_delay)] = VDD
        for k in range(8):
            launch = load - 4 + k // 2
            bit = stage(k % 2, launch)
            outputs[f"v(dq{k})"][held] = bit * VDD
            counted = 2 * launch + k % 2 - lag - settings.settle
            error_bit = 1 - bit if counted in error_flip else bit
            outputs[f"v(eq{k})"][held] = error_bit * VDD
    waves.update(outputs)
    waves["v(clk_1g5)"] = clock
    for node in ("vrx_p", "vrx_n", "in_p", "in_n"):
        waves[f"v(xrx.{node})"] = np.full_like(time, 0.35)
    waves[f"v({lane.VTRIP})"] = np.full_like(time, 0.34)
    waves["i(vdd_rx)"] = np.full_like(time, -10e-3)
    for meter, current in METER_CURRENTS.items():
        waves[f"i(vm_{meter})"] = np.full_like(time, current)
    return waves


@pytest.fixture
def settings():
    return lane.Settings(settle=32, count=254, channel_delay=1e-9, codes=lane.check_codes(MID_CODES))


def test_clean_lane_has_no_errors(settings):
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9)
    result = lane.evaluate(waves, settings, sent, VDD, 50 * PS)
    assert result.figures["errors"] == 0
    assert result.figures["bits"] == 254
    assert result.figures["latency_ui"] == 9
    assert result.figures["min_pd_dt_ps"] == pytest.approx(3.0, abs=0.05)
    assert result.figures["energy_pj_per_bit"] == pytest.approx(10e-3 * VDD * lane.UI * 1e12, rel=1e-3)
    for meter, current in METER_CURRENTS.items():
        assert result.figures[f"energy_{meter}_pj_per_bit"] == pytest.approx(current * VDD * lane.UI * 1e12,
                                                                            rel=1e-6)
    assert result.figures["vrx_cm_err_mv"] == pytest.approx(10.0, abs=0.01)


def test_wrong_sign_is_an_error_with_negative_margin(settings):
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9, flip={100})
    figures = lane.evaluate(waves, settings, sent, VDD, 50 * PS).figures
    assert figures["errors_pd"] == 1 and figures["errors"] >= 1
    assert figures["min_pd_dt_ps"] == pytest.approx(-3.0, abs=0.05)


def test_missing_pd_edge_is_an_error(settings):
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9, drop={150})
    figures = lane.evaluate(waves, settings, sent, VDD, 50 * PS).figures
    assert figures["missing_edges"] == 1 and figures["errors"] >= 1


def test_half_b_slipped_in_deserialiser_fails(settings):
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9, deser_slip=1)
    figures = lane.evaluate(waves, settings, sent, VDD, 50 * PS).figures
    assert figures["errors_deser"] > 20


def test_error_bits_against_their_pd(settings):
    sent, _ = lane.stream(settings)
    clean = lane.evaluate(synthetic(settings, sent, lag=9), settings, sent, VDD, 50 * PS)
    assert clean.figures["eq_disagree"] == 0
    assert np.array_equal(clean.error, clean.data)
    flipped = lane.evaluate(synthetic(settings, sent, lag=9, error_flip=(10, 100)), settings, sent, VDD, 50 * PS)
    assert flipped.figures["eq_disagree"] == 2
    assert flipped.figures["errors"] == 0


def test_error_edges_after_the_next_launch(settings):
    # 150 ps of error stage: each error edge lands after the next launch of its half
    sent, _ = lane.stream(settings)
    result = lane.evaluate(synthetic(settings, sent, lag=9, error_delay=150 * PS), settings, sent, VDD, 50 * PS)
    assert result.figures["eq_disagree"] == 0
    assert np.allclose(result.error_differences, result.differences - 1 * PS, atol=0.05 * PS)


def test_windows_open_at_the_buffered_clock(settings):
    # 60 ps of clock buffer and 100 ps of slice: the PD inputs cross 164 ps after the source edge
    # and the later one of a one 3 ps after, past the period, so windows that opened at the
    # source edge would pair it with the next launch
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9, clock_delay=60 * PS, pd_delay=100 * PS)
    result = lane.evaluate(waves, settings, sent, VDD, 50 * PS)
    assert result.figures["missing_edges"] == 0 and result.figures["errors_pd"] == 0
    assert np.allclose(np.abs(result.differences), 3 * PS, atol=0.05 * PS)


@pytest.mark.parametrize("half", ["a", "b"])
def test_lane_without_a_clock_probe_fails(settings, half):
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9)
    del waves[f"v({lane.CLOCKS[half]})"]
    with pytest.raises(KeyError):
        lane.evaluate(waves, settings, sent, VDD, 50 * PS)


def test_clock_without_edges_fails(settings):
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9)
    waves[f"v({lane.CLOCKS['b']})"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError, match="no clock edge"):
        lane.evaluate(waves, settings, sent, VDD, 50 * PS)


def test_error_bits_near_zero_are_not_judged(settings):
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9)
    # error PD time differences of 2 ps for ones and -4 ps for zeros; moving error_b's edges
    # 1.75 ps earlier puts the ones at 0.25 ps, inside the band
    for half in ("a", "b"):
        node = lane.PD_ERROR[half][1]
        waves[f"v({node})"] = np.interp(waves["time"] + 1.75 * PS, waves["time"], waves[f"v({node})"])
    figures = lane.evaluate(waves, settings, sent, VDD, 50 * PS).figures
    ones = int(np.count_nonzero(sent[settings.settle:settings.bits]))
    assert figures["eq_unjudged"] == ones
    flipped = synthetic(settings, sent, lag=9, error_flip=(10, 100))
    for half in ("a", "b"):
        node = lane.PD_ERROR[half][1]
        flipped[f"v({node})"] = np.interp(flipped["time"] + 1.75 * PS, flipped["time"], flipped[f"v({node})"])
    figures = lane.evaluate(flipped, settings, sent, VDD, 50 * PS).figures
    wrong_zeros = sum(1 for bit in (10, 100) if sent[settings.settle + bit] == 0)
    assert figures["eq_disagree"] == wrong_zeros
    assert figures["eq_disagree_all"] == 2


def test_error_pd_without_an_edge_disagrees(settings):
    sent, _ = lane.stream(settings)
    figures = lane.evaluate(synthetic(settings, sent, lag=9, drop={150}), settings, sent, VDD, 50 * PS).figures
    assert figures["eq_disagree"] >= 1


def test_counted_bits_keep_their_launch_edges(settings):
    sent, _ = lane.stream(settings)
    result = lane.evaluate(synthetic(settings, sent, lag=9), settings, sent, VDD, 50 * PS)
    edges_a, _ = lane.launches(settings.codes["phase_ps"] * PS, 10e-9)
    assert result.instants.size == settings.count
    assert result.instants[0] == pytest.approx(edges_a[0] + (settings.settle + 9) * lane.UI)
    assert np.allclose(np.diff(result.instants), lane.UI)


def test_words_follow_a_channel_longer_than_the_long_one():
    # 8 ns against the long channel's 5.4 ns: the counted words must still be data
    longer = lane.Settings(settle=32, count=254, channel_delay=8e-9, codes=lane.check_codes(MID_CODES))
    assert longer.channel_delay > lane.channel_delay("long")
    lag = int(np.ceil((longer.channel_delay + 0.1e-9) / lane.UI))
    sent, _ = lane.stream(longer)
    result = lane.evaluate(synthetic(longer, sent, lag=lag), longer, sent, VDD, 50 * PS)
    assert result.figures["errors"] == 0 and result.figures["latency_ui"] == lag
    assert np.array_equal(result.data, sent[longer.settle:longer.bits])
    assert result.figures["deser_latency_ui"] == pytest.approx(13 + WORD_CLOCK_DELAY / lane.UI, abs=1e-3)
    # the idle zeros before the data hold none of the counted words
    assert result.deser_lag > 0 and np.count_nonzero(result.data) > 100
    # the same channel in a run as long as the long channel's ends before its last bits
    cut = lane.stop_time(lane.Settings(channel="long", codes=MID_CODES))
    with pytest.raises(measure.MeasureError, match="inside the received sequence"):
        lane.evaluate(synthetic(longer, sent, lag=lag, stop=cut), longer, sent, VDD, 50 * PS)


def test_decisions_outside_the_channels_delay_are_not_searched(settings):
    # a lane that decides 2 ns later than its channel's delay and allowance allow is wrong
    sent, _ = lane.stream(settings)
    late = int(np.ceil((settings.channel_delay + lane.RECEIVER_DELAY + 2e-9) / lane.UI))
    stop = lane.stop_time(settings) + 2e-9
    figures = lane.evaluate(synthetic(settings, sent, lag=late, stop=stop), settings, sent, VDD, 50 * PS).figures
    assert figures["latency_ui"] < late and figures["errors_pd"] > 50


def test_word_clock_later_than_half_a_period(settings):
    # 93 ps after its ck180 edge, as at tt: the first word-clock edge falls just after the
    # first launch, ahead of the next ck180 edge, and still belongs to the edge before
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9, word_delay=93 * PS, first_load=-3)
    result = lane.evaluate(waves, settings, sent, VDD, 50 * PS)
    assert result.figures["errors"] == 0
    assert result.figures["deser_latency_ui"] == pytest.approx(13 + 93 * PS / lane.UI, abs=1e-3)


def test_run_cut_before_the_last_word_fails(settings):
    sent, _ = lane.stream(settings)
    # the PD decisions are all inside, the last counted bits' words are not
    short = synthetic(settings, sent, lag=9, stop=lane.stop_time(settings) - lane.DESER_LATENCY)
    with pytest.raises(measure.MeasureError, match="outside"):
        lane.evaluate(short, settings, sent, VDD, 50 * PS)


def test_run_length_follows_the_channel_delay():
    short = lane.Settings(channel="short", codes=MID_CODES)
    long = lane.Settings(channel="long", codes=MID_CODES)
    # pulse peaks of the channel model, 1.56 and 5.43 ns after the bit's centre
    assert short.channel_delay == pytest.approx(1.56e-9, abs=0.02e-9)
    assert long.channel_delay == pytest.approx(5.43e-9, abs=0.02e-9)
    assert long.tail - short.tail == pytest.approx(long.channel_delay - short.channel_delay)
    assert long.tail == pytest.approx(long.channel_delay + lane.RECEIVER_DELAY + 13 * lane.UI + lane.PERIOD)
    with pytest.raises(ValueError):
        lane.Settings(channel_delay=-1e-9, codes=MID_CODES)


def test_word_clock_skipping_an_edge_fails(settings):
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9)
    time = waves["time"]
    rises = measure.crossings(time, waves["v(clk_1g5)"], VDD / 2, rising=True)
    # one word-clock pulse missing in the middle of the run
    waves["v(clk_1g5)"] = np.where((time > rises[20] - 10 * PS) & (time < rises[20] + 2 * lane.PERIOD),
                                   0.0, waves["v(clk_1g5)"])
    with pytest.raises(measure.MeasureError, match="advance"):
        lane.evaluate(waves, settings, sent, VDD, 50 * PS)


def test_sampled_cm_reads_the_spread_at_the_instants():
    time = np.arange(0, 2e-9, 1e-12)
    cm = 0.35 + 0.01 * np.sin(2 * np.pi * 1e9 * time)
    vrx = 0.2 * np.sin(2 * np.pi * 3e9 * time)
    waves = {"time": time, "v(xrx.vrx_p)": cm + vrx / 2, "v(xrx.vrx_n)": cm - vrx / 2}
    instants = np.arange(8) * 0.25e-9
    # at quarter periods the common mode reads 0, +10, 0, -10 mV about its mean
    rms, peak = lane.sampled_cm(waves, instants, 0.0)
    assert rms == pytest.approx(0.01 / np.sqrt(2), rel=1e-3)
    assert peak == pytest.approx(0.01, rel=1e-3)
    # an eighth of a period later every instant reads +-7.07 mV
    rms, peak = lane.sampled_cm(waves, instants, 0.125e-9)
    assert rms == pytest.approx(0.01 / np.sqrt(2), rel=1e-3) and peak == pytest.approx(rms, rel=1e-3)
    assert lane.sampled_cm(waves, instants[::2], 0.0)[0] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        lane.sampled_cm(waves, instants, 0.5e-9)


def test_sampled_vrx_reads_the_differential_peak():
    time = np.arange(0, 2e-9, 1e-12)
    vrx = 0.2 * np.sin(2 * np.pi * 1e9 * time)
    waves = {"time": time, "v(xrx.vrx_p)": 0.35 + vrx / 2, "v(xrx.vrx_n)": 0.35 - vrx / 2}
    # a quarter period after zero the sine is at its peak, at zero it is not
    assert lane.sampled_vrx(waves, [0.0, 0.5e-9], 0.25e-9) == pytest.approx(0.2, rel=1e-3)
    assert lane.sampled_vrx(waves, [0.0, 0.5e-9], 0.0) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        lane.sampled_vrx(waves, [1.9e-9], 0.25e-9)


class StubModel:
    """pd_times from a known cursor set: offset, c0, h-1, h1, h2 in ps."""

    def __init__(self, terms):
        self.terms = terms

    def pd_times(self, bits, codes, channel, phase, aggressors):
        return known_differences(bits, *self.terms) * PS, None


def known_differences(bits, offset, cursor, pre, post1, post2):
    symbols = 2.0 * np.asarray(bits) - 1.0
    padded = np.concatenate([[1.0, 1.0], symbols, [1.0]])
    return (offset + cursor * padded[2:-1] + pre * padded[3:] + post1 * padded[1:-2]
            + post2 * padded[:-3])


def compared(settings, model_terms, lane_terms):
    sent, aggressors = lane.stream(settings)
    counted = slice(settings.settle, settings.bits)
    lane_dt = known_differences(sent, *lane_terms)[counted] * PS
    margins = lane_dt * (2.0 * sent[counted] - 1.0)
    result = lane.Result({"min_pd_dt_ps": float(np.min(margins)) / PS}, lane_dt, sent[counted], 0,
                         None, None, None, None)
    return lane.compare(StubModel(model_terms), result, settings, sent, aggressors)[0]


def test_model_against_the_lane_known_answer(settings):
    figures = compared(settings, (0.0, 12.0, 0.5, 3.0, 1.0), (0.0, 10.0, 0.5, 3.0, 1.0))
    # minimum margin: cursor less every other term, 7.5 ps against 5.5 ps
    assert figures["model_min_pd_dt_ps"] == pytest.approx(7.5, abs=1e-6)
    assert figures["pd_margin_error_pct"] == pytest.approx(100 * 2.0 / 5.5, rel=1e-6)
    assert figures["fit_lane_cursor_ps"] == pytest.approx(10.0, abs=1e-6)
    assert figures["fit_model_post1_ps"] == pytest.approx(3.0, abs=1e-6)
    assert figures["fit_lane_pre1_ps"] == pytest.approx(0.5, abs=1e-6)
    assert figures["fit_error_pct"] == pytest.approx(20.0, rel=1e-6)
    assert figures["fit_worst_term"] == 1


def test_model_against_the_lane_worst_term_in_both_orders(settings):
    one = compared(settings, (0.0, 10.0, 0.5, 4.0, 1.0), (0.0, 10.0, 0.5, 3.0, 1.5))
    other = compared(settings, (0.0, 10.0, 0.5, 3.0, 1.5), (0.0, 10.0, 0.5, 4.0, 1.0))
    assert one["fit_error_pct"] == pytest.approx(10.0, rel=1e-6) and one["fit_worst_term"] == 3
    assert other["fit_error_pct"] == pytest.approx(10.0, rel=1e-6) and other["fit_worst_term"] == 3
    assert one["fit_model_post2_ps"] == pytest.approx(1.0, abs=1e-6)
    assert other["fit_model_post2_ps"] == pytest.approx(1.5, abs=1e-6)


def test_per_bit_residual_known_answer(settings):
    # the cursors differ by 2 ps, so every bit's residual is 2 ps whatever its sign
    figures = compared(settings, (0.0, 12.0, 0.5, 3.0, 1.0), (0.0, 10.0, 0.5, 3.0, 1.0))
    assert figures["pd_residual_rms_ps"] == pytest.approx(2.0, rel=1e-9)
    # an offset of 1 ps and a cursor 1 ps apart: 2 ps on ones, 0 on zeros
    sent, _ = lane.stream(settings)
    ones = np.mean(sent[settings.settle:settings.bits])
    figures = compared(settings, (1.0, 11.0, 0.5, 3.0, 1.0), (0.0, 10.0, 0.5, 3.0, 1.0))
    assert figures["pd_residual_rms_ps"] == pytest.approx(2.0 * np.sqrt(ones), rel=1e-9)
    swapped = compared(settings, (0.0, 10.0, 0.5, 3.0, 1.0), (1.0, 11.0, 0.5, 3.0, 1.0))
    assert swapped["pd_residual_rms_ps"] == pytest.approx(figures["pd_residual_rms_ps"], rel=1e-12)


def test_per_bit_residual_of_a_bit_without_edges_is_not_a_number(settings):
    sent, aggressors = lane.stream(settings)
    counted = slice(settings.settle, settings.bits)
    lane_dt = known_differences(sent, 0.0, 10.0, 0.5, 3.0, 1.0)[counted] * PS
    lane_dt[40] = np.nan
    result = lane.Result({"min_pd_dt_ps": float("nan")}, lane_dt, sent[counted], 0, None, None, None, None)
    figures, model_dt = lane.compare(StubModel((0.0, 10.0, 0.5, 3.0, 1.0)), result, settings, sent, aggressors)
    assert np.isnan(figures["pd_residual_rms_ps"])
    assert model_dt.size == settings.count


def test_model_error_of_a_closed_lane_is_not_a_number(settings):
    figures = compared(settings, (0.0, 10.0, 0.5, 3.0, 1.0), (0.0, 3.0, 0.5, 3.0, 1.0))
    assert np.isnan(figures["pd_margin_error_pct"])


def test_printed_figures_name_the_short_channel():
    lines = lane.printed({"long": {"errors": 0, "min_pd_dt_ps": 5.25},
                          "short": {"errors": 1, "min_pd_dt_ps": 7.5}}, 1234.5)
    assert lines == ["errors = 0", "min_pd_dt_ps = 5.25", "short_errors = 1", "short_min_pd_dt_ps = 7.5",
                     "lane_cpu_s = 1234.5"]


# ------------------------------------------------------------------------------------------
# failures of the run must fail the bench
# ------------------------------------------------------------------------------------------
def test_missing_signoff_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* header\n")
    code = lane.main(["--model", str(CASES / "model_garbled.json"), "--workdir", str(tmp_path)])
    assert code != 0
    code = lane.main(["--workdir", str(tmp_path)])
    assert code != 0


def test_ngspice_error_lines_fail():
    with pytest.raises(spice.SpiceError):
        spice.check("Error: no such model nmos_xyz\n", 0)
    with pytest.raises(spice.SpiceError):
        spice.check("all good\n", 1)
    with pytest.raises(spice.SpiceError):
        spice.check("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0)
    with pytest.raises(spice.SpiceError):
        spice.check("Warning: r1 is not a valid resistor instance line, ignored!\n", 0)
    assert spice.check("unrecognized parameter (capmod) - ignored\ntran done\n", 0)
    assert spice.check("tran done\n", 0)


# ------------------------------------------------------------------------------------------
# plot input
# ------------------------------------------------------------------------------------------
def test_plot_input_must_exist_and_parse(tmp_path):
    from lifelinerx import plots
    with pytest.raises(FileNotFoundError):
        plots.read_pd_dt(tmp_path / "missing.csv")
    with pytest.raises(ValueError):
        plots.read_pd_dt(CASES / "pd_dt_garbled.csv")
    good = tmp_path / "pd_dt.csv"
    good.write_text("# sent_bit pd_dt_ps\n1,2.5\n0,-3.0\n")
    sent, differences = plots.read_pd_dt(good)
    assert list(sent) == [1, 0] and list(differences) == [2.5, -3.0]


def test_pd_plot_needs_the_models_bits(tmp_path):
    from lifelinerx import plots
    lane_file, model_file = tmp_path / "pd_dt.csv", tmp_path / "model_pd_dt.csv"
    lane_file.write_text("# sent_bit pd_dt_ps\n1,2.5\n0,-3.0\n1,4.0\n")
    model_file.write_text("# sent_bit pd_dt_ps (model)\n1,3.0\n0,-2.5\n1,4.5\n")
    plots.pd_dt_plot(lane_file, model_file, tmp_path / "pd.png", "test")
    assert (tmp_path / "pd.png").stat().st_size > 1000
    with pytest.raises(FileNotFoundError):
        plots.pd_dt_plot(lane_file, tmp_path / "missing.csv", tmp_path / "pd.png", "test")
    model_file.write_text("# sent_bit pd_dt_ps (model)\n0,3.0\n0,-2.5\n1,4.5\n")
    with pytest.raises(ValueError):
        plots.pd_dt_plot(lane_file, model_file, tmp_path / "pd.png", "test")


def test_training_trace_must_exist_and_parse(tmp_path):
    import json

    from lifelinerx import plots
    columns = ["words", "state", "ctle_code", "gain_code", "tap1_w", "tap2_w", "err_a", "err_b"]
    good = tmp_path / "training.json"
    good.write_text(json.dumps({"long": [columns, [[0, 1, 8, 7, 32, 32, 128, 128],
                                                   [66, 4, 9, 5, 40, 30, 150, 151]]]}))
    traces = plots.read_traces(good)
    assert list(traces["long"]["gain_code"]) == [7, 5] and list(traces["long"]["words"]) == [0, 66]
    plots.training_plot(good, tmp_path / "training.png", "test")
    assert (tmp_path / "training.png").stat().st_size > 1000
    with pytest.raises(FileNotFoundError):
        plots.read_traces(tmp_path / "missing.json")
    for text in ("{not json", json.dumps({"long": [columns, [[0, 1, 8]]]}),
                 json.dumps({"long": [columns[:-1], [[0, 1, 8, 7, 32, 32, 128]]]}),
                 json.dumps({"long": [columns, []]})):
        bad = tmp_path / "bad.json"
        bad.write_text(text)
        with pytest.raises(ValueError):
            plots.read_traces(bad)


# ------------------------------------------------------------------------------------------
# receiver ports
# ------------------------------------------------------------------------------------------
def subckt_ports(path, name):
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def test_lane_instance_matches_the_receiver_ports(settings):
    sent, aggressors = lane.stream(settings)
    text = lane.netlist(settings, "* header", "* cells", sent, aggressors, VDD).replace("\n+", " ")
    instance = next(line.split() for line in text.splitlines() if line.startswith("xrx "))
    ports = subckt_ports(lane.ROOT / "spice" / "lrx_rx.sp", "lrx_rx")
    # the lane ties vss to ground, and every meter's supply replaces vdd
    supplies = [f"vdd_{meter}" for meter in lane.METERS]
    at = ports.index("vdd")
    assert instance[-1] == "lrx_rx_metered"
    assert instance[1:-2] == ports[:at] + supplies + ports[at + 1:-1]
    assert f".include {lane.METERED_RECEIVER}" in text
    for meter in lane.METERS:
        assert f"vm_{meter} vdd vdd_{meter} 0" in text.splitlines()
    assert ports[ports.index("ctle3") + 1:ports.index("ctle3") + 4] == ["gain0", "gain1", "gain2"]
    term = subckt_ports(lane.ROOT / "spice" / "lrx_term.sp", "lrx_term")
    assert term == ["pad_p", "pad_n", "in_p", "in_n", "cal_en", "gain0", "gain1", "gain2", "vdd", "vss"]
