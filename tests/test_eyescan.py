# ------------------------------------------------------------------------------------------
# test_eyescan.py   error-offset bathtub, counts and report
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest
from scipy.stats import norm

from lifelinerx import eyescan
from lifelinerx import model as M
from lifelinerx import pattern

CODES = {"ctle": 0, "gain": 0, "tap1": 32, "tap2": 32, "trim_a": 128, "trim_b": 200, "err_a": 128,
         "err_b": 128, "phase_ps": 0.0}


class OneLevel(M.Model):
    """One cursor of amplitude A and no ISI, a linear slice of gain G, Gaussian noise at vrx."""

    def __init__(self, amplitude=0.1, gain=70e-12 / 1.0, noise=5e-3, offset=1e-12):
        self.gains = 1
        self.ui, self.period = M.UI, M.PERIOD
        self.amplitude, self.noise = amplitude, noise
        self.static_v = np.array([-1.0, 1.0])
        self.static_dt = gain * self.static_v
        self.gain_zero = gain
        self.path_v_a = self.path_v_b = np.array([-1.0, 1.0])
        self.path_a = self.path_b = np.zeros(2)
        self.offset = offset
        self.trim_codes = np.array([0.0, 255.0])
        self.trim_dt = np.array([-2e-12, 2e-12])
        self.k1 = self.k2 = 1e-30
        self.loop_weight = {(bit, s1): 1.0 for bit in (0, 1) for s1 in (0, 1)}
        self.error_codes = np.array([0.0, 128.0, 255.0])
        self.error_dt = np.array([-40e-12, 0.0, 40e-12])

    def cursor_time(self, name, ctle, gain):
        return 0.0

    def family(self, name, ctle, gain):
        return np.array([0.0]), None

    def pulses(self, name, ctle, gain):
        return {"victim": np.zeros(1000)}

    def samples(self, name, ctle, gain, phase, lags=None, by_level=False):
        rows = {part: np.zeros((1, lags.size)) for part in
                ("victim", "next", "fext", "victim_cm", "next_cm", "fext_cm")}
        pre = int(-lags[0])
        rows["victim"][0, pre] = self.amplitude
        return rows, pre

    def noise_sigma(self, ctle, gain):
        return self.noise

    def wander_sigma(self, name, ctle, gain):
        return 0.0

    def low_gain(self, ctle, gain, frequency=100e6):
        return 1.0


def expected_rate(model, offset, trim):
    """Known answer: sign(E) times the mean over both bits of P(dt + j < E) - P(dt < 0)."""
    gain = model.gain_zero
    residual = model.offset + model.trim(trim)
    data = np.sqrt(model.noise ** 2 + 2 * M.SLICE_JITTER ** 2 / gain ** 2)
    error = np.sqrt(model.noise ** 2 + (2 * M.SLICE_JITTER ** 2 + 2 * M.ERROR_JITTER ** 2) / gain ** 2)
    total = 0.0
    for bit in (1.0, -1.0):
        level = bit * model.amplitude
        if bit > 0:
            total += norm.cdf(((offset - residual) / gain - level) / error) - norm.cdf((-residual / gain - level) / data)
        else:
            total += norm.sf((-residual / gain - level) / data) - norm.sf(((offset - residual) / gain - level) / error)
    return np.sign(offset) * total / 2


# ------------------------------------------------------------------------------------------
# statistical bathtub
# ------------------------------------------------------------------------------------------
OFFSETS = np.array([-9e-12, -7e-12, -4e-12, 4e-12, 6e-12, 8e-12, 9.5e-12])


def test_one_level_against_the_normal_tails():
    model = OneLevel()
    found = model.error_scan("long", CODES, OFFSETS, clock_jitter=0.0)
    for half, trim in (("a", CODES["trim_a"]), ("b", CODES["trim_b"])):
        expected = [expected_rate(model, offset, trim) for offset in OFFSETS]
        assert found["rates"][half] == pytest.approx(expected, rel=1e-4, abs=1e-300)
    # the trims differ, so the halves do too, and the walls are not mirror images
    assert not np.allclose(found["rates"]["a"], found["rates"]["b"])
    assert found["rates"]["a"][1] != pytest.approx(found["rates"]["a"][5], rel=0.1)
    assert 1e-9 < found["rates"]["a"][4] < 1e-2


def test_rates_do_not_depend_on_the_order_of_the_offsets():
    model = OneLevel()
    forward = model.error_scan("long", CODES, OFFSETS, clock_jitter=0.0)["rates"]
    backward = model.error_scan("long", CODES, OFFSETS[::-1], clock_jitter=0.0)["rates"]
    for half in ("a", "b"):
        assert backward[half][::-1] == pytest.approx(forward[half], rel=1e-12)


def test_far_offsets_reach_half_the_bits_and_zero_none():
    model = OneLevel()
    rates = model.error_scan("long", CODES, np.array([-39e-12, -1e-15, 1e-15, 39e-12]), clock_jitter=0.0)["rates"]
    assert rates["a"][[0, 3]] == pytest.approx([0.5, 0.5], abs=1e-9)
    assert rates["a"][[1, 2]] == pytest.approx([0.0, 0.0], abs=1e-12)


@pytest.mark.parametrize("offsets", [np.array([1e-12, np.nan]), np.zeros((2, 2)), np.array([])])
def test_garbled_offsets_fail(offsets):
    with pytest.raises(M.ModelError):
        OneLevel().error_scan("long", CODES, offsets)


@pytest.mark.parametrize("change", [{"phase_ps": None}, {"phase_ps": float("nan")}, {"tap1": 99}])
def test_garbled_codes_fail(change):
    with pytest.raises(M.ModelError):
        OneLevel().error_scan("long", {**CODES, **change}, OFFSETS)


# ------------------------------------------------------------------------------------------
# walls at 1e-12
# ------------------------------------------------------------------------------------------
def v_curve(left=4.0, right=2.0):
    """log10 rate falling 4 decades a ps to the left of zero and 2 to the right, from -20 at 0."""
    offsets = np.arange(-10, 10.25, 0.25) * 1e-12
    logs = -20 + np.where(offsets < 0, -left, right) * offsets * 1e12
    return offsets, 10.0 ** np.minimum(logs, np.log10(0.5))


def test_walls_cross_the_target_where_the_curve_does():
    offsets, rate = v_curve()
    low, high = M.Model.scan_opening(offsets, rate)
    assert low == pytest.approx(-2e-12, abs=1e-16)
    assert high == pytest.approx(4e-12, abs=1e-16)
    low, high = M.Model.scan_opening(offsets, v_curve(2.0, 4.0)[1])
    assert (low, high) == pytest.approx((-4e-12, 2e-12), abs=1e-16)


def test_a_wall_outside_the_scan_fails():
    offsets, rate = v_curve()
    with pytest.raises(M.ModelError):
        M.Model.scan_opening(offsets[offsets < 3e-12], rate[offsets < 3e-12])
    with pytest.raises(M.ModelError):
        M.Model.scan_opening(offsets, np.maximum(rate, 1e-9))
    with pytest.raises(M.ModelError):
        M.Model.scan_opening(offsets[::-1], rate[::-1])


# ------------------------------------------------------------------------------------------
# choice of points
# ------------------------------------------------------------------------------------------
def ladder():
    codes = np.arange(11)
    offsets = (codes - 5) * 1e-12
    return codes, 10.0 ** -np.abs(offsets * 1e12), offsets


def test_codes_nearest_each_target_on_its_side():
    codes, rates, offsets = ladder()
    assert eyescan.nearest_codes(codes, rates, offsets, [1e-1, 1e-3], "above") == [6, 8]
    assert eyescan.nearest_codes(codes, rates, offsets, [1e-1, 1e-3], "below") == [4, 2]
    assert eyescan.nearest_codes(codes, rates, offsets, [1e-3, 1e-1], "above") == [8, 6]


def test_a_taken_code_is_not_taken_again():
    codes, rates, offsets = ladder()
    assert eyescan.nearest_codes(codes, rates, offsets, [1e-2, 1.1e-2], "above") == [7, 6]


@pytest.mark.parametrize("broken", ["length", "negative", "side"])
def test_garbled_ladder_fails(broken):
    codes, rates, offsets = ladder()
    side = "above"
    if broken == "length":
        codes = codes[:-1]
    elif broken == "negative":
        rates = rates.copy()
        rates[3] = -1e-3
    else:
        side = "left"
    with pytest.raises(eyescan.ScanError):
        eyescan.nearest_codes(codes, rates, offsets, [1e-2], side)


# ------------------------------------------------------------------------------------------
# counts
# ------------------------------------------------------------------------------------------
DATA = [1, 0, 1, 1, 0, 0, 1, 0]
ERROR = [1, 1, 1, 0, 0, 0, 0, 0]         # bits 1, 3 and 6 differ


def test_disagreements_per_half_of_a_known_stream():
    assert eyescan.count_halves(DATA, ERROR, 0) == {"a": {"bits": 4, "differ": 1}, "b": {"bits": 4, "differ": 2}}
    assert eyescan.count_halves(DATA, ERROR, 1) == {"a": {"bits": 4, "differ": 2}, "b": {"bits": 4, "differ": 1}}
    odd = eyescan.count_halves(DATA[:7], ERROR[:7], 1)
    assert odd == {"a": {"bits": 3, "differ": 2}, "b": {"bits": 4, "differ": 1}}


@pytest.mark.parametrize("data, error, first", [(DATA, ERROR[:-1], 0), ([2] + DATA[1:], ERROR, 0),
                                                ([], [], 0), (DATA, ERROR, 2)])
def test_garbled_streams_fail(data, error, first):
    with pytest.raises(eyescan.ScanError):
        eyescan.count_halves(data, error, first)


@pytest.mark.parametrize("first", [0, 1])
def test_replayed_stream_starts_on_half_a_and_keeps_the_counts(first):
    data = pattern.prbs(7, 254)
    error = data.copy()
    error[[3, 10, 11, 200]] ^= 1
    padded_data, padded_error = eyescan.replay_stream(data, error, first)
    assert padded_data.size % 32 == 0 and padded_data.size >= data.size + 32
    assert not np.any(padded_data[-32:]) and not np.any(padded_error[-32:])
    assert eyescan.count_halves(padded_data, padded_error, 0) == {
        half: {"bits": padded_data.size // 2, "differ": count["differ"]}
        for half, count in eyescan.count_halves(data, error, first).items()}


def test_counting_interval_known_answers():
    tail = (1 - eyescan.CONFIDENCE) / 2
    assert eyescan.interval(0, 127) == pytest.approx((0.0, 1 - tail ** (1 / 127)), rel=1e-9)
    assert eyescan.interval(127, 127) == pytest.approx((tail ** (1 / 127), 1.0), rel=1e-9)
    low, high = eyescan.interval(30, 100)
    other = eyescan.interval(70, 100)
    assert (low, high) == pytest.approx((1 - other[1], 1 - other[0]), rel=1e-9)
    assert low < 0.3 < high and 0.15 < low and high < 0.47


def test_a_factor_of_two_from_a_large_count_disagrees():
    assert eyescan.agrees(100, 100_000, 1e-3)
    assert not eyescan.agrees(100, 100_000, 2e-3)
    assert not eyescan.agrees(100, 100_000, 0.5e-3)


@pytest.mark.parametrize("count, bits", [(5, 4), (-1, 10), (1, 0), (1.5, 10)])
def test_garbled_counts_fail(count, bits):
    with pytest.raises(eyescan.ScanError):
        eyescan.interval(count, bits)


def test_words_of_a_count():
    assert eyescan.count_words(0.3) == eyescan.MODEL_WORDS[0]
    assert eyescan.count_words(1e-2) == 625
    assert eyescan.count_words(1e-6) == eyescan.MODEL_WORDS[1]


def test_halves_are_checked_by_their_measured_offsets():
    model = OneLevel()
    deck = {"halves": {"a": {"code": 200, "measured_offset": 21e-12}, "b": {"code": 60, "measured_offset": -20e-12}}}
    eyescan.check_halves(model, deck)
    deck["halves"]["a"]["measured_offset"], deck["halves"]["b"]["measured_offset"] = -20e-12, 21e-12
    with pytest.raises(eyescan.ScanError):
        eyescan.check_halves(model, deck)
    deck["halves"]["a"]["measured_offset"] = float("nan")
    with pytest.raises(eyescan.ScanError):
        eyescan.check_halves(model, deck)


# ------------------------------------------------------------------------------------------
# report and plot
# ------------------------------------------------------------------------------------------
def results():
    offsets, rate = v_curve()
    curve = {"offsets": offsets.tolist(), "rates": {"a": rate.tolist(), "b": rate.tolist()},
             "walls": {"a": [-2e-12, 4e-12], "b": [-2e-12, 4e-12]}}
    model_points = [{"code": 140, "offset": 4e-12, "half": "a", "bits": 100_000, "differ": 100, "model_rate": 1e-3},
                    {"code": 140, "offset": 4e-12, "half": "b", "bits": 100_000, "differ": 100, "model_rate": 3e-3}]
    lane_points = [{"deck": 0, "code": 150, "offset": 7e-12, "measured_offset": 7.2e-12, "half": "a", "bits": 127,
                    "differ": 20, "rtl_differ": 20, "model_rate": 0.15, "errors": 0},
                   {"deck": 0, "code": 100, "offset": -8e-12, "measured_offset": -8.1e-12, "half": "b", "bits": 127,
                    "differ": 0, "rtl_differ": 0, "model_rate": 0.01, "errors": 0}]
    return {"corner": "tt", "channel": "long", "codes": {**CODES, "ctle": 15, "gain": 3, "phase_ps": 129.6},
            "zeros": {"a": 130, "b": 131}, "model_zero": 131, "training_words": 4026, "curve": curve,
            "model_points": model_points, "lane_points": lane_points, "wall_s": 3000.0, "cpu_s": 7200.0,
            "commit": "abc1234", "run": "make eyescan on commit abc1234"}


def test_report_names_its_run_and_holds_every_point():
    text = eyescan.report(results())
    first = text.splitlines()[0]
    assert first.startswith(".. generated by make eyescan") and "abc1234" in first
    assert "6.00" in text                                   # the opening in ps
    assert "1 of the 2 points below agree" in text          # the second is a factor of 3 off
    assert "20 / 20" in text and "give the same count" in text
    assert "50.0 minutes of wall time and 120.0 CPU" in text


def test_unequal_rtl_count_is_reported():
    table = results()
    table["lane_points"][0]["rtl_differ"] = 19
    assert "do not give the same count" in eyescan.report(table)


@pytest.mark.parametrize("broken", ["curve", "point", "empty"])
def test_garbled_results_fail(broken):
    table = results()
    if broken == "curve":
        table["curve"]["rates"]["b"] = table["curve"]["rates"]["b"][:-1]
    elif broken == "point":
        table["model_points"][0]["differ"] = 10 ** 6
    else:
        table["lane_points"] = []
    with pytest.raises(eyescan.ScanError):
        eyescan.report(table)


def test_plot_is_written(tmp_path):
    target = tmp_path / "bathtub.png"
    eyescan.plot(results(), target)
    assert target.stat().st_size > 10_000


# ------------------------------------------------------------------------------------------
# committed model
# ------------------------------------------------------------------------------------------
TRAINED = {"ctle": 15, "gain": 3, "tap1": 52, "tap2": 20, "trim_a": 114, "trim_b": 114, "err_a": 166,
           "err_b": 166, "phase_ps": 129.6}


@pytest.fixture(scope="module")
def committed():
    return M.Model.load(M.PARAMS_TT)


def test_committed_model_has_walls_on_both_sides(committed):
    offsets = np.arange(-20, 20.5, 0.5) * 1e-12
    rates = committed.error_scan("long", TRAINED, offsets)["rates"]["a"]
    low, high = M.Model.scan_opening(offsets, rates)
    assert -9e-12 < low < -3e-12 and 3e-12 < high < 9e-12
    assert rates[0] == pytest.approx(0.5, abs=0.01) and rates[-1] == pytest.approx(0.5, abs=0.01)
    assert np.all(np.diff(rates[offsets > 2e-12]) >= 0) and np.all(np.diff(rates[offsets < -2e-12]) <= 0)


def test_committed_model_agrees_with_its_sampler(committed):
    codes = {**TRAINED, "err_a": 160, "err_b": 101}
    expected = committed.error_scan("long", codes, np.array([committed.error_offset(160), committed.error_offset(101)]))
    sampler = committed.sampler("long", seed=4)
    bits = pattern.prbs(15, 2 ** 17)
    differ = np.zeros(2)
    for start in range(0, bits.size, 8192):
        data, error = sampler.data(codes, bits[start:start + 8192])
        differ += [np.count_nonzero(data[0::2] != error[0::2]), np.count_nonzero(data[1::2] != error[1::2])]
    for count, rate in zip(differ, (expected["rates"]["a"][0], expected["rates"]["b"][1])):
        assert 1e-2 < rate < 0.1
        assert eyescan.agrees(int(count), bits.size // 2, rate)


# ------------------------------------------------------------------------------------------
# RTL counters on replayed decisions
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("first", [0, 1])
def test_rtl_counts_a_replayed_stream_as_python_does(tmp_path, first):
    data = pattern.prbs(7, 254)
    error = data.copy()
    error[[0, 1, 2, 7, 100, 201, 253]] ^= 1
    counted = eyescan.count_halves(data, error, first)
    assert counted["a"]["differ"] != counted["b"]["differ"]
    replayed = eyescan.replay_counts(data, error, first, tmp_path)
    assert replayed == {half: counted[half]["differ"] for half in ("a", "b")}


def test_garbled_replay_fails(tmp_path):
    with pytest.raises(eyescan.ScanError):
        eyescan.replay_counts(pattern.prbs(7, 64), pattern.prbs(7, 63), 0, tmp_path)
