# ------------------------------------------------------------------------------------------
# test_offset.py   known answers for the offset bench's search and measurements
# ------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lifelinerx import offset

PS = 1e-12
CASES = Path(__file__).parent / "cases"
PERIOD = offset.PERIOD


# ------------------------------------------------------------------------------------------
# sign search
# ------------------------------------------------------------------------------------------
def test_data_search_ends_below_the_crossing():
    # ones rise with the trim code; codes up to 121 decide 0
    code, railed = offset.sign_search(lambda trial: int(trial > 121))
    assert (code, railed) == (121, False)


def test_error_search_ends_at_the_last_one():
    # ones fall with the error code; codes up to 87 decide 1
    code, railed = offset.sign_search(lambda trial: int(trial <= 87), descending=True)
    assert (code, railed) == (87, False)


@pytest.mark.parametrize("always, expected", [(1, 0), (0, 255)])
def test_search_without_a_change_of_sign_rails(always, expected):
    code, railed = offset.sign_search(lambda trial: always)
    assert (code, railed) == (expected, True)


def synthetic(codes, crossing, slope=0.1 * PS, threshold=0.0, repeat=1):
    """A data PD whose time difference crosses its threshold at a known fractional code."""
    search = offset.Search()
    codes = [code for code in codes for _ in range(repeat)]
    dt = [slope * (code - crossing) + threshold for code in codes]
    search.add(codes, dt, [int(value > threshold) for value in dt])
    return search


def test_window_search_picks_the_code_and_its_residual():
    search = synthetic([96, 128, 160] + list(range(118, 126)), crossing=121.4, repeat=2)
    code, railed = search.search()
    assert (code, railed) == (121, False)
    # threshold bracket from the codes beside the crossing: -0.04 ps (121) to +0.06 ps (122)
    assert search.threshold() == pytest.approx((-0.04 * PS, 0.06 * PS))
    assert search.offset(code) == pytest.approx(0.10 * PS)
    assert search.step(code) == pytest.approx(0.10 * PS)
    assert offset.to_read(search) == []


def test_threshold_of_the_arbiter_moves_the_picked_code():
    # a PD that decides 1 only 1.2 ps past a zero time difference ends 12 codes higher
    late = offset.Search()
    codes = [96, 128, 160] + list(range(129, 137))
    dt = [0.1 * PS * (code - 121.4) for code in codes]
    late.add(codes, dt, [int(value > 1.2 * PS) for value in dt])
    assert late.search()[0] == 133
    assert late.offset(133) == pytest.approx(0.10 * PS)


def test_codes_near_the_threshold_must_be_read():
    search = synthetic([96, 128, 160], crossing=121.4)
    with pytest.raises(offset.Unmeasured):
        search.search()
    needed = offset.to_read(search)
    # every code whose interpolated difference lies within the bracket and its margin
    assert min(needed) <= 120 and max(needed) >= 123
    assert 96 not in needed and 160 not in needed


def test_alternating_reads_count_as_the_density_search():
    search = offset.Search()
    search.add([120, 120, 121, 121], [-0.1 * PS, -0.1 * PS, 0.05 * PS, 0.05 * PS], [1, 0, 1, 0])
    # one one in two reads is not more than half
    assert search.decision(120) == 0 and search.decision(121) == 0


def test_probes_spread_a_wide_gap_and_read_a_narrow_one_twice():
    assert offset.probes(list(range(100, 140)), 8, 4) == [100, 106, 111, 117, 122, 128, 133, 139]
    assert offset.probes([121, 122, 123], 8, 4) == [121, 121, 122, 122, 123, 123]
    with pytest.raises(offset.OffsetError):
        offset.probes([], 8, 4)


def test_few_codes_are_widened_to_a_window():
    assert offset.widened([194], 5) == [193, 194, 195, 196, 197]
    assert offset.widened([166, 168], 5) == [165, 166, 167, 168, 169]
    assert offset.widened([255], 5) == [251, 252, 253, 254, 255]
    # spread codes, or more than a window, are left as asked
    assert offset.widened([150, 160], 5) == [150, 160]
    assert offset.widened(list(range(100, 107)), 5) == list(range(100, 107))


def test_the_code_the_search_needs_is_always_read():
    plan = offset.probes(list(range(100, 140)), 10, 5)
    assert 116 not in plan
    widened = offset.including(plan, 116)
    assert 116 in widened and len(widened) == len(plan)
    assert offset.including(plan, None) == plan
    # a search that needs code 128 asks for it, and reads of it end that need
    search = offset.Search()
    search.add([96, 160], [-3 * PS, 3 * PS], [0, 1])
    assert offset.asked(search) == 128
    assert 128 in offset.to_read(search)


def test_bad_points_fail():
    search = offset.Search()
    with pytest.raises(offset.OffsetError):
        search.add([300], [0.0], [1])
    with pytest.raises(offset.OffsetError):
        search.add([120], [float("nan")], [1])
    with pytest.raises(offset.OffsetError):
        search.add([120, 121], [0.0], [1])
    with pytest.raises(offset.OffsetError):
        synthetic([96, 128], crossing=300).threshold()


# ------------------------------------------------------------------------------------------
# referral to the pad and worst cases
# ------------------------------------------------------------------------------------------
def test_input_referred_offset():
    # 0.1 ps at 80 ps/V and 0.32 V/V is 3.906 mV at the pad
    assert offset.input_referred_mv(0.1 * PS, 80.0, 0.32) == pytest.approx(3.90625)
    assert offset.input_referred_mv(-0.1 * PS, 40.0, 0.32) == pytest.approx(7.8125)
    with pytest.raises(offset.OffsetError):
        offset.input_referred_mv(0.1 * PS, 0.0, 0.32)


def test_slice_gain_from_the_pattern_reads():
    levels = np.array([1, -1, 1, -1])
    vrx = np.array([0.010, -0.022, 0.010, -0.022])
    dt = 80.0 * vrx * PS + 0.3 * PS
    assert offset.slice_gain(dt, vrx, levels) == pytest.approx(80.0)
    # swapped PD inputs give a negative gain, which must fail
    with pytest.raises(offset.OffsetError):
        offset.slice_gain(-dt, vrx, levels)
    with pytest.raises(offset.OffsetError):
        offset.slice_gain(dt, vrx, np.ones(4))


@pytest.mark.parametrize("rows", [[(3.0, "a"), (5.0, "b")], [(5.0, "b"), (3.0, "a")]])
def test_worst_in_both_orders(rows):
    assert offset.worst(rows) == (5.0, "b")


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(offset.OffsetError):
        offset.worst([])
    with pytest.raises(offset.OffsetError):
        offset.worst([(float("nan"), "a"), (1.0, "b")])


def test_disagreements():
    assert offset.disagreements([1, 0, 1, 0], [1, 1, 1, 0]) == 1
    with pytest.raises(offset.OffsetError):
        offset.disagreements([1, 0], [1])


# ------------------------------------------------------------------------------------------
# waveform reading
# ------------------------------------------------------------------------------------------
def edges(times, rise=10 * PS, high=0.7, length=2 * PERIOD, step=PS):
    """A pulse train rising at the given times, 50 ps high."""
    time = np.arange(0, length, step)
    wave = np.zeros_like(time)
    for start in times:
        wave += np.clip((time - start) / rise, 0, 1) * high
        wave -= np.clip((time - start - 50 * PS) / rise, 0, 1) * high
    return time, np.clip(wave, 0, high)


@pytest.mark.parametrize("lead", [3 * PS, -3 * PS])
def test_pd_difference_sign(lead):
    launches = np.array([10 * PS, 10 * PS + PERIOD])
    time, a = edges(launches + 60 * PS)
    _, b = edges(launches + 60 * PS + lead)
    found = offset.pd_differences(time, a, b, launches, 0.7)
    assert found == pytest.approx([lead, lead], abs=0.01 * PS)


def test_missing_pd_edge_fails():
    launches = np.array([10 * PS, 10 * PS + PERIOD])
    time, a = edges(launches[:1] + 60 * PS)
    _, b = edges(launches + 60 * PS)
    with pytest.raises(offset.OffsetError):
        offset.pd_differences(time, a, b, launches, 0.7)


def test_decision_is_read_at_the_next_launch():
    # own edges at 72 ps; the decision lands at 130 ps and is read at the next edge, 70 ps + PERIOD
    time, a = edges([70 * PS, 70 * PS + PERIOD])
    _, b = edges([72 * PS, 72 * PS + PERIOD])
    decision = np.where(time > 130 * PS, 0.7, 0.0)
    assert offset.decisions(time, decision, (a, b), [72 * PS], 0.7).tolist() == [1]
    # a decision that lands only after the next launch's edges is not its own
    late = np.where(time > 80 * PS + PERIOD, 0.7, 0.0)
    assert offset.decisions(time, late, (a, b), [72 * PS], 0.7).tolist() == [0]
    middle = np.full_like(time, 0.35)
    with pytest.raises(offset.OffsetError):
        offset.decisions(time, middle, (a, b), [72 * PS], 0.7)
    # no edge of a next launch to read at, and an own edge that is missing
    with pytest.raises(offset.OffsetError):
        offset.decisions(time, decision, (a, b), [72 * PS + PERIOD], 0.7)
    with pytest.raises(offset.OffsetError):
        offset.decisions(time, decision, (a, b), [np.nan], 0.7)


def test_error_edge_after_the_next_launch_is_its_own():
    # error edges 180 ps after their launch, past the next launch, as at ss at code 255
    launches = np.array([10 * PS, 10 * PS + PERIOD, 10 * PS + 2 * PERIOD])
    time, data_a = edges(launches + 100 * PS, length=4 * PERIOD)
    _, data_b = edges(launches + 101 * PS, length=4 * PERIOD)
    _, error_a = edges(launches + 180 * PS, length=4 * PERIOD)
    _, error_b = edges(launches + 177 * PS, length=4 * PERIOD)
    found_a = offset.error_edges(time, data_a, error_a, launches, 0.7)
    found_b = offset.error_edges(time, data_b, error_b, launches, 0.7)
    # each pulse crosses half the supply 5 ps into its 10 ps rise
    assert found_a == pytest.approx(launches + 185 * PS, abs=0.01 * PS)
    assert (found_b - found_a) == pytest.approx([-3 * PS] * 3, abs=0.01 * PS)
    # the last error decision of a half is read at the data edge of the tail launch
    _, tail = edges([10 * PS + 3 * PERIOD + 100 * PS], length=4 * PERIOD)
    decision = np.where(time > 200 * PS + 2 * PERIOD, 0.7, 0.0)
    own = np.maximum(found_a, found_b)
    assert offset.decisions(time, decision, (tail, error_a, error_b), own[2:], 0.7).tolist() == [1]
    assert offset.checked_differences([1.0, np.nan], tail=1).size == 2
    with pytest.raises(offset.OffsetError):
        offset.checked_differences([np.nan, 1.0], tail=1)


def test_lost_error_edge_leaves_the_data_reads_of_a_data_deck():
    time, a = edges([70 * PS, 70 * PS + PERIOD])
    _, b = edges([72 * PS, 72 * PS + PERIOD])
    decision = np.where(time > 130 * PS, 0.7, 0.0)
    found = offset.error_decisions(time, decision, (a, b), [72 * PS, np.nan], 0.7)
    assert found.tolist() == [1, -1]
    bench = offset.Bench.__new__(offset.Bench)
    schedule = offset.Schedule([1], 3)
    searches = {(0, 1, half): offset.Search() for half in offset.HALVES}
    reads = {(1, half): [] for half in offset.HALVES}
    steps = {(1, half): {} for half in offset.HALVES}
    entry = {"dt": np.array([0.0, 1.0, 2.0]) * PS, "d": np.array([0, 1, 1]),
             "dt_err": np.array([0.5, np.nan, 2.5]) * PS, "e": np.array([1, -1, 1])}
    bench.absorb_data({(1, half): entry for half in offset.HALVES}, ("trim0_1", 0, schedule, False),
                      searches, reads, steps)
    # both data reads stand; the launch with the lost error edge aims nothing
    assert sorted(searches[(0, 1, "a")].points) == [128]
    assert len(searches[(0, 1, "a")].points[128]) == 2
    assert reads[(1, "a")] == [(2.5 * PS, 1)]
    assert steps[(1, "a")] == {128: [pytest.approx(0.5 * PS)]}


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(offset.OffsetError):
        offset.read_waves(tmp_path / "none.dat", [], 1e-9)
    for name in ("offset_wave_garbled.dat", "offset_wave_header_only.dat"):
        with pytest.raises(offset.OffsetError):
            offset.read_waves(CASES / name, [], 1e-9)


def test_short_or_incomplete_waveform_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(x)\n0 0\n1e-10 0.1\n")
    assert offset.read_waves(path, ["v(x)"], 1e-10)["v(x)"].tolist() == [0, 0.1]
    with pytest.raises(offset.OffsetError):
        offset.read_waves(path, ["v(y)"], 1e-10)
    with pytest.raises(offset.OffsetError):
        offset.read_waves(path, ["v(x)"], 1e-9)


# ------------------------------------------------------------------------------------------
# mismatch copies and stimulus
# ------------------------------------------------------------------------------------------
NETLIST = """
.subckt leaf a y vdd vss
Nn y a vss vss nmos_slvt nfin=4   $ comment
Np y a vdd vdd pmos_slvt nfin=16
Cw y vss {0.15f*wire_scale*cap_scale}
.ends leaf
.subckt top a y vdd vss
x1 a m vdd vss leaf
x2 m y vdd
+ vss leaf
.ends top
"""


def test_every_device_of_every_instance_gets_its_own_offset():
    cells = offset.library(NETLIST)
    draw = offset.Mismatch(cells, seed=3)
    assert draw.copy("top", "top_r3") == "top_r3"
    text = "\n".join(draw.blocks)
    assert ".subckt top_r3_x1 a y vdd vss" in text and ".subckt top_r3_x2 a y vdd vss" in text
    assert "x2 m y vdd vss top_r3_x2" in text
    assert len(draw.drawn) == 4 and len({value for *_, value in draw.drawn}) == 4
    assert text.count("delvtrand=") == 4
    rng = np.random.default_rng(3)
    expected = [rng.normal(0, 0.030 / np.sqrt(4)), rng.normal(0, 0.030 / np.sqrt(16))]
    assert [value for *_, value in draw.drawn[:2]] == pytest.approx(expected)
    again = offset.Mismatch(cells, seed=3)
    again.copy("top", "top_r3")
    assert again.drawn == draw.drawn


def test_bad_device_lines_fail():
    with pytest.raises(offset.OffsetError):
        offset.Mismatch(offset.library(".subckt c a\nNn a a 0 0 nmos_slvt nfin={n}\n.ends c\n"), 1).copy("c", "d")
    with pytest.raises(offset.OffsetError):
        offset.library(".subckt c a\nNn a a 0 0 nmos_slvt nfin=1\n")
    with pytest.raises(offset.OffsetError):
        offset.Mismatch(offset.library(NETLIST), 1).copy("nocell", "d")


def test_codes_move_between_the_launches_that_read_them():
    text = offset.stepped_pwl([128, 129], "b", at=offset.TRIM_AT)
    moment = offset.DELAY + PERIOD / 2 + offset.TRIM_AT * PERIOD
    assert f"{moment!r} {{128.0*vdd}}" in text
    assert f"{moment + offset.LEVEL_EDGE!r} {{129.0*vdd}}" in text
    # a trim settles within 10 ps of its launch, long before the edge reaches lrx_trim; an
    # error offset moves after the launch before it
    assert offset.TRIM_AT * PERIOD + offset.LEVEL_EDGE < PERIOD + 10 * PS
    assert offset.TRIM_AT * PERIOD > PERIOD / 2
    assert (offset.ERROR_AT - 1) * PERIOD > 0


def test_pattern_reads_avoid_the_pad_moves():
    assert offset.PATTERN == (1, 1, -1, -1)
    assert offset.pattern_reads(7, "a") == [8, 10]
    assert offset.pattern_reads(7, "b") == [7, 9]
    # the pad moves after half B's launch and before half A's next one
    assert 0.5 < offset.PAD_STEP_AT < 1.0


def test_failed_deck_runs_once_more_without_klu(monkeypatch, tmp_path):
    bench = offset.Bench.__new__(offset.Bench)
    bench.workdir, bench.header, bench.cells, bench.vdd = tmp_path, "", {}, 0.7
    decks = []

    def fake_netlist(header, cells, code, schedule, name, ac=True, klu=True):
        return f"klu={klu}"

    def fake_run(text, workdir, name):
        decks.append(text)
        if text == "klu=True":
            raise offset.spice.SpiceError("Timestep too small; initial timepoint")
        raise offset.spice.SpiceError("stop here")

    monkeypatch.setattr(offset, "netlist", fake_netlist)
    monkeypatch.setattr(offset.spice, "run", fake_run)
    with pytest.raises(offset.spice.SpiceError, match="stop here"):
        bench.deck(("run1", 0, None, False))
    assert decks == ["klu=True", "klu=False"]


# ------------------------------------------------------------------------------------------
# the bench's rounds on a synthetic receiver with known crossings
# ------------------------------------------------------------------------------------------
class SyntheticDie:
    """Linear PDs: a data time difference that rises with the trim, an error one that falls
    with the error code, each PD with its own threshold, and a linear front end and slice."""

    SLOPE = 0.1 * PS
    ERROR_SLOPE = 0.12 * PS
    SLICE = 77.0             # ps/V
    GAIN = {0: 0.32, 15: 0.30}

    def __init__(self):
        self.crossing = {(0, 1, "a"): 121.4, (0, 1, "b"): 140.7, (15, 1, "a"): 101.3, (15, 1, "b"): 150.6,
                         (0, 2, "a"): 133.2, (0, 2, "b"): 94.6, (15, 2, "a"): 129.8, (15, 2, "b"): 88.3}
        self.threshold = {(1, "a"): 0.33 * PS, (1, "b"): -0.81 * PS, (2, "a"): 1.07 * PS, (2, "b"): 0.0}
        self.error_crossing = {(1, "a"): 111.3, (1, "b"): 150.55, (2, "a"): 140.35, (2, "b"): 99.7}
        self.error_threshold = {(1, "a"): -0.42 * PS, (1, "b"): 0.58 * PS, (2, "a"): 0.0, (2, "b"): 0.21 * PS}
        self.jobs = []

    def data_dt(self, code, seed, half, trim):
        return self.SLOPE * (np.asarray(trim, dtype=float) - self.crossing[(code, seed, half)])

    def deck(self, job):
        name, code, schedule, ac = job
        self.jobs.append((name, code, tuple(schedule.seeds)))
        found = {}
        for seed in schedule.seeds:
            pad = schedule.pad_mv / 2000 * np.where(schedule.cal, 0.0, 1.0)
            vrx = pad * self.GAIN[code]
            for half in offset.HALVES:
                codes = schedule.codes[seed]
                dt = self.data_dt(code, seed, half, codes[f"trim_{half}"]) + self.SLICE * vrx * PS
                dt_err = dt + self.ERROR_SLOPE * (self.error_crossing[(seed, half)] - codes[f"err_{half}"])
                found[(seed, half)] = {
                    "dt": dt, "d": (dt > self.threshold[(seed, half)]).astype(int),
                    "dt_err": dt_err, "e": (dt_err > self.error_threshold[(seed, half)]).astype(int),
                    "vrx": vrx, "pad": pad}
        return found, ({seed: self.GAIN[code] for seed in schedule.seeds} if ac else {})


def run_on(die, tmp_path):
    """The bench's rounds for seeds 1 and 2 on a synthetic die, and the most decks a seed ran."""
    bench = offset.Bench(tmp_path, "", "", 0.7, seeds=(1, 2))
    bench.deck = die.deck
    figures, rows = bench.run()
    per_seed = max(sum(1 for _, _, seeds in die.jobs if seeds == (seed,)) for seed in (1, 2))
    return figures, rows, per_seed


def test_rounds_find_every_code_one_receiver_a_deck(tmp_path):
    die = SyntheticDie()
    figures, rows, per_seed = run_on(die, tmp_path)
    assert all(len(seeds) == 1 for _, _, seeds in die.jobs)
    for (code, seed, half), crossing in die.crossing.items():
        expected = offset.sign_search(
            lambda trial: int(die.data_dt(code, seed, half, trial) > die.threshold[(seed, half)]))[0]
        assert f"# seed {seed:2d} code {code:2d} half {half}: trim {expected:3d}," in "\n".join(rows)
    # each searched PD ends within one code of its threshold: the residual is one step at most
    step_mv = offset.input_referred_mv(die.SLOPE, die.SLICE, die.GAIN[15])
    assert 0 < figures["residual_mv"] <= step_mv * 1.01
    assert figures["trim_step_mv"] == pytest.approx(step_mv, rel=0.01)
    assert figures["slice_gain_min_ps_per_v"] == pytest.approx(die.SLICE, rel=1e-6)
    assert figures["gain_check_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["search_limits"] == 0
    assert figures["error_data_disagree"] == 0 and figures["pattern_data_errors"] == 0
    # the untrimmed offset is the distance from code 128 to the worst crossing, less the threshold
    worst = max(abs(die.SLOPE * (offset.RESET_CODE - crossing) - die.threshold[(seed, half)])
                for (code, seed, half), crossing in die.crossing.items())
    assert figures["untrimmed_mv"] == pytest.approx(offset.input_referred_mv(worst, die.SLICE, 0.30), rel=0.2)
    assert per_seed <= 9


class AlternatingDie(SyntheticDie):
    """Each half's time difference moves by 0.13 ps with its own last decision, as through tap 2
    and the other half's tap 1 at code 32, on a shallow trim of 0.03 ps a code: near its
    threshold a half alternates over about nine codes (note 7.4 of the design notes)."""

    SLOPE = 0.03 * PS
    KICK = 0.13 * PS

    def deck(self, job):
        found, gains = super().deck(job)
        for key, entry in found.items():
            dt, last, threshold = entry["dt"].copy(), 0, self.threshold[key]
            for index in range(dt.size):
                dt[index] += self.KICK if last else -self.KICK
                last = int(dt[index] > threshold)
                entry["d"][index] = last
            entry["dt"] = dt
        return found, gains


def test_alternating_halves_end_in_few_rounds(tmp_path):
    die = AlternatingDie()
    figures, rows, per_seed = run_on(die, tmp_path)
    assert per_seed <= 10
    assert figures["search_limits"] == 0
    # the residual holds the alternating band: above one step, and within the two kicks that
    # bound the threshold, a step, and the kick by which a code's mean read can sit off its
    # base (its reads alternate, or all decide 1)
    step_mv = offset.input_referred_mv(die.SLOPE, die.SLICE, die.GAIN[15])
    band_mv = offset.input_referred_mv(3 * die.KICK + die.SLOPE, die.SLICE, die.GAIN[15])
    assert step_mv < figures["residual_mv"] <= band_mv * 1.01


class LostErrorDie(SyntheticDie):
    """Seed 2's error PD input b never rises in its error windows, as half B of seed 6 at ss
    with its trim near the top (note 7.12 of the design notes)."""

    def deck(self, job):
        name, code, schedule, ac = job
        if name.startswith("error") and schedule.seeds == (2,):
            self.jobs.append((name, code, tuple(schedule.seeds)))
            return {"lost": f"{name}: 8 launches lack a PD input edge"}, {}
        found, gains = super().deck(job)
        if name.startswith("lostpattern"):
            for entry in found.values():
                entry["e"] = np.full_like(entry["e"], -1)
        return found, gains


def test_lost_error_window_leaves_the_data_figures(tmp_path):
    die = LostErrorDie()
    figures, rows, _ = run_on(die, tmp_path)
    assert figures["error_windows_lost"] == 1
    # one error window, then no more, and the slow pattern still runs for the data path
    windows = [name for name, _, seeds in die.jobs if seeds == (2,) and name.startswith("error")]
    assert len(windows) == 1
    assert any(name.startswith("lostpattern") for name, _, seeds in die.jobs if seeds == (2,))
    assert f"# seed  2: error window lost, {windows[0]}: 8 launches lack a PD input edge" in rows
    # the data trims of the lost seed are still searched and referred to the input
    assert figures["residual_mv"] <= offset.input_referred_mv(die.SLOPE, die.SLICE, die.GAIN[15]) * 1.01
    assert figures["error_data_disagree"] == 0 and figures["pattern_data_errors"] == 0


def test_a_lost_error_window_is_returned_and_a_lost_data_edge_fails(monkeypatch, tmp_path):
    bench = offset.Bench.__new__(offset.Bench)
    bench.workdir, bench.header, bench.cells, bench.vdd = tmp_path, "", {}, 0.7
    bench.lock, bench.lost_error_edges = offset.threading.Lock(), 0
    schedule = offset.Schedule([3], 2)
    monkeypatch.setattr(offset, "netlist", lambda *args, **kwargs: "deck")
    monkeypatch.setattr(offset.spice, "run", lambda text, workdir, name: f"{name}_complete = 1")
    monkeypatch.setattr(offset, "read_waves", lambda *args: {})

    def lost(*args, **kwargs):
        raise offset.OffsetError("2 launches lack a PD input edge")

    monkeypatch.setattr(offset, "evaluate", lost)
    found, _ = bench.deck(("error7", 0, schedule, False))
    assert found == {"lost": "error7: 2 launches lack a PD input edge"}
    with pytest.raises(offset.OffsetError):
        bench.deck(("trim0_8", 0, schedule, False))
    with pytest.raises(offset.OffsetError):
        bench.deck(("pattern9", 0, schedule, False))
