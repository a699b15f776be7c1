# ------------------------------------------------------------------------------------------
# test_rate.py   bit rate of the lane, its characterisation and its model
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from lifelinerx import characterise, lane, loop, rate
from lifelinerx import model as M
from lifelinerx import slice as slicebench
from test_lane import MID_CODES, VDD, WORD_CLOCK_DELAY, synthetic
from test_model import CENTRE, codes, expected_dt, synthetic_model, synthetic_params, triangle

PS = 1e-12


@pytest.fixture
def at_16g():
    lane.use_rate(16)
    try:
        yield
    finally:
        lane.use_rate(12)


def pulse_fields(line):
    """Delay, rise, fall, width and period of a pulse source line."""
    fields = line.split("pulse(")[1].rstrip(")").split()
    return [float(value) for value in fields[2:7]]


# ------------------------------------------------------------------------------------------
# rate setting
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("given, expected", [(12, 12), ("16", 16), (16.0, 16), (" 12 ", 12)])
def test_known_rates_are_accepted(given, expected):
    assert rate.check(given) == expected


@pytest.mark.parametrize("given", ["16.5", "sixteen", "", 13, 8, True, float("nan"), float("inf"), None])
def test_garbled_or_unknown_rates_fail(given):
    with pytest.raises(rate.RateError):
        rate.check(given)


def test_unit_interval_at_both_rates():
    assert rate.unit_interval(12) == 1 / 12e9
    assert rate.unit_interval(16) == pytest.approx(62.5 * PS, rel=1e-12)


def test_every_module_follows_the_rate_and_returns_exactly(at_16g):
    assert lane.UI == pytest.approx(62.5 * PS, rel=1e-12)
    for period in (lane.PERIOD, characterise.PERIOD, loop.PERIOD, slicebench.PERIOD):
        assert period == pytest.approx(125 * PS, rel=1e-12)
    assert characterise.UI == loop.UI == lane.UI
    assert characterise.RATE_GBPS == 16
    assert characterise.LEVEL_CHANGE == pytest.approx(120 * PS, rel=1e-12)
    lane.use_rate(12)
    assert lane.UI == characterise.UI == loop.UI == 1 / 12e9
    assert lane.PERIOD == characterise.PERIOD == loop.PERIOD == slicebench.PERIOD == 1 / 6e9
    assert characterise.LEVEL_CHANGE == 160e-12 and characterise.RATE_GBPS == 12
    assert lane.DESER_LATENCY == 13 / 12e9


def test_garbled_rate_leaves_the_setting_alone():
    with pytest.raises(rate.RateError):
        lane.use_rate("16 Gb/s")
    assert lane.UI == characterise.UI == 1 / 12e9


def test_lane_command_rejects_a_garbled_rate(capsys):
    with pytest.raises(SystemExit) as stopped:
        lane.main(["--rate", "sixteen", "--workdir", "unused"])
    assert stopped.value.code == 2
    assert "sixteen" in capsys.readouterr().err
    assert lane.UI == 1 / 12e9


# ------------------------------------------------------------------------------------------
# clocks and decks at 8 GHz
# ------------------------------------------------------------------------------------------
def test_lane_clocks_at_8ghz(at_16g):
    ck0, _, ck180, _ = lane.clock_sources(20 * PS)
    delay0, rise, fall, width, period = pulse_fields(ck0)
    delay180 = pulse_fields(ck180)[0]
    assert period == pytest.approx(125 * PS, rel=1e-12)
    assert width == pytest.approx(62.5 * PS - lane.EDGE, rel=1e-12) and rise == fall == lane.EDGE
    assert delay0 == pytest.approx(20 * PS) and delay180 - delay0 == pytest.approx(62.5 * PS, rel=1e-9)


def test_characterisation_clocks_at_8ghz(at_16g):
    ck0, _, ck180, _ = characterise.clock_lines()
    assert pulse_fields(ck0)[4] == pytest.approx(125 * PS, rel=1e-12)
    assert pulse_fields(ck180)[0] - pulse_fields(ck0)[0] == pytest.approx(62.5 * PS, rel=1e-9)
    ck0, _, ck180, _ = slicebench.clock_sources()
    assert pulse_fields(ck0)[4] == pytest.approx(125 * PS, rel=1e-12)
    assert pulse_fields(ck180)[0] - pulse_fields(ck0)[0] == pytest.approx(62.5 * PS, rel=1e-9)


def test_driver_bits_last_one_ui_at_16g(at_16g):
    points = lane.pwl_points([1, 1, 0], 1e-9, 0.4, 0.35)
    assert points[3] == pytest.approx((1e-9 + 125 * PS, 0.75))
    assert points[4] == pytest.approx((1e-9 + 125 * PS + lane.EDGE, -0.05))


def test_level_changes_keep_their_place_in_the_period(at_16g):
    _, _, _, p_points, _ = characterise.static_stimulus()
    changes = np.array([time for time, _ in p_points[1::2]])
    # each change sits 5 ps ahead of a launch of half A
    ahead = (characterise.CLOCK_DELAY - changes) % (125 * PS)
    assert np.allclose(ahead, 5 * PS, atol=1e-15)


def test_aperture_sweep_keeps_its_span_in_time(at_16g):
    taus, periods, _, _ = characterise.aperture_stimulus("p")
    assert taus[0] == pytest.approx(-1 / 12e9) and taus[-1] <= 1 / 12e9
    assert periods == characterise.SETTLE_PERIODS + taus.size
    assert characterise.launch_a(3) - characterise.launch_a(2) == pytest.approx(125 * PS, rel=1e-12)


def test_loop_run_launches_at_16g(at_16g):
    assert loop.launch_times(3) == pytest.approx(loop.DELAY + np.arange(3) * 62.5 * PS, rel=1e-12)


# ------------------------------------------------------------------------------------------
# deserialiser latency and word alignment
# ------------------------------------------------------------------------------------------
def test_deserialiser_latency_in_time_at_both_rates(at_16g):
    assert lane.DESER_LATENCY == pytest.approx(812.5 * PS, rel=1e-12)
    lane.use_rate(12)
    assert lane.DESER_LATENCY == pytest.approx(1083.333 * PS, rel=1e-6)


@pytest.mark.parametrize("word_delay", [WORD_CLOCK_DELAY, 93 * PS])
def test_words_align_on_a_synthetic_lane_at_16g(at_16g, word_delay):
    settings = lane.Settings(settle=32, count=254, channel_delay=1e-9, codes=lane.check_codes(MID_CODES))
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9, word_delay=word_delay, first_load=-3)
    result = lane.evaluate(waves, settings, sent, VDD, 50 * PS)
    assert result.figures["errors"] == 0 and result.figures["latency_ui"] == 9
    assert np.array_equal(result.data, sent[settings.settle:settings.bits])
    assert result.figures["deser_latency_ui"] == pytest.approx(13 + word_delay / (62.5 * PS), abs=1e-3)
    assert np.allclose(np.diff(result.instants), 62.5 * PS)


def test_deserialiser_slip_counts_at_16g(at_16g):
    settings = lane.Settings(settle=32, count=254, channel_delay=1e-9, codes=lane.check_codes(MID_CODES))
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9, deser_slip=1)
    figures = lane.evaluate(waves, settings, sent, VDD, 50 * PS).figures
    assert figures["errors_pd"] == 0 and figures["errors_deser"] > 50


def test_lane_refuses_a_model_of_another_rate(at_16g, tmp_path):
    with pytest.raises(ValueError, match="12 Gb/s"):
        lane.lane(tmp_path, ("long",), model_path=M.PARAMS_TT)


# ------------------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------------------
def model_at(monkeypatch, gbps, victim):
    model = synthetic_model(monkeypatch, victim)
    fresh = M.Model({**synthetic_params(), "rate_gbps": gbps})
    model.rate_gbps, model.ui, model.period = fresh.rate_gbps, fresh.ui, fresh.period
    return model


def test_model_reads_its_rate_and_defaults_to_12g():
    assert M.Model(synthetic_params()).ui == 1 / 12e9
    model = M.Model({**synthetic_params(), "rate_gbps": 16})
    assert model.rate_gbps == 16 and model.period == pytest.approx(125 * PS, rel=1e-12)


@pytest.mark.parametrize("garbled", [15, "fast", None, 16.5])
def test_model_with_a_garbled_rate_fails(garbled):
    with pytest.raises(M.ModelError):
        M.Model({**synthetic_params(), "rate_gbps": garbled})


@pytest.mark.parametrize("gbps", [12, 16])
def test_pd_times_of_a_known_pulse_at_both_rates(monkeypatch, gbps):
    model = model_at(monkeypatch, gbps, triangle(0.1, 100 * PS))
    ui = 1 / (gbps * 1e9)
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    # the neighbours sample the triangle one UI off its peak: 0.0375 V at 16 Gb/s, 0.0167 V at 12
    side = 0.1 * (1 - ui / (100 * PS))
    dt, halves = model.pd_times(bits, codes(tap1=40, tap2=20), phase=CENTRE, start=0.0)
    assert dt == pytest.approx(expected_dt(bits, 0.1, side, 0.1 * PS, tap1=40, tap2=20), abs=1e-3 * PS)
    _, halves = model.pd_times(np.array([1, 0, 1]), codes(), phase=CENTRE + ui, start=0.0)
    assert list(halves) == [1, 0, 1]


def test_eye_width_is_counted_in_the_rates_own_ui(monkeypatch):
    phases = CENTRE + np.arange(-60, 60.5, 0.5) * PS
    widths = {gbps: model_at(monkeypatch, gbps, triangle(0.1, 30 * PS)).eye("long", codes(), phases=phases)
              for gbps in (12, 16)}
    # the 30 ps triangle has no ISI at either rate, so the same time is 4/3 as many 16 Gb/s UIs
    assert widths[16]["width_ui"] == pytest.approx(widths[12]["width_ui"] * 4 / 3, rel=1e-6)


def test_eye_centre_wraps_in_the_rates_period(monkeypatch):
    # 2200 ps is 75 ps into a 125 ps period and 33.3 ps into a 166.7 ps one
    model = model_at(monkeypatch, 16, triangle(0.1, 30 * PS, centre=2200 * PS))
    assert model.eye_centre("long", codes()) == pytest.approx(75, abs=0.5)


def test_sampler_holds_the_whole_pulse_span_at_16g(monkeypatch):
    model = model_at(monkeypatch, 16, triangle(0.1, 100 * PS))
    sampler = model.sampler("long", seed=3)
    assert sampler.history.shape == (3, 1024)
    trial = codes(phase_ps=(CENTRE % (125 * PS)) / PS)
    bits = np.tile([1, 1, 0, 1, 0, 0, 0, 1], 16)
    d, _ = sampler.data(trial, bits)
    assert np.array_equal(d, bits)
