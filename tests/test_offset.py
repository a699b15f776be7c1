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
    assert offset.needed(search) is None


def test_threshold_of_the_arbiter_moves_the_picked_code():
    # a PD that decides 1 only 1.2 ps past a zero time difference ends 12 codes higher
    late = offset.Search()
    codes = [96, 128, 160] + list(range(129, 137))
    dt = [0.1 * PS * (code - 121.4) for code in codes]
    late.add(codes, dt, [int(value > 1.2 * PS) for value in dt])
    assert late.search()[0] == 133
    assert late.offset(133) == pytest.approx(0.10 * PS)


def test_alternating_reads_count_as_the_density_search():
    search = offset.Search()
    search.add([120, 120, 121, 121], [-0.1 * PS, -0.1 * PS, 0.05 * PS, 0.05 * PS], [1, 0, 1, 0])
    # one one in two reads is not more than half
    assert search.decision(120) == 0 and search.decision(121) == 0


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


def test_every_deck_solves_its_operating_point_at_the_reset_code():
    lines = offset.code_sources("r1_trim_a", [200] * 6, "a", offset.TRIM_AT)
    # 200 = 0b11001000 against 128 = 0b10000000: bits 3 and 6 rise before the first launch
    moment = offset.DELAY - (1 - offset.TRIM_AT) * PERIOD
    assert lines[3] == (f"vr1_trim_a3 r1_trim_a3 0 pwl(0.0 {{0.0*vdd}} {moment!r} {{0.0*vdd}} "
                        f"{moment + offset.LEVEL_EDGE!r} {{1.0*vdd}})")
    assert lines[7] == "vr1_trim_a7 r1_trim_a7 0 {vdd}"
    assert lines[0] == "vr1_trim_a0 r1_trim_a0 0 0"
    assert 0 < moment < offset.DELAY
    # error codes move after their launch, so the first one moves after the first launch
    late = offset.code_sources("r1_err_b", [127] * 6, "b", offset.ERROR_AT)
    assert f"{offset.DELAY + PERIOD / 2 + (offset.ERROR_AT - 1) * PERIOD!r} {{1.0*vdd}}" in late[7]


def test_pattern_reads_avoid_the_pad_moves():
    assert offset.PATTERN == (1, 1, -1, -1)
    assert offset.pattern_reads(7, "a") == [8, 10]
    assert offset.pattern_reads(7, "b") == [7, 9]
    # the pad moves after half B's launch and before half A's next one
    assert 0.5 < offset.PAD_STEP_AT < 1.0


def test_lost_error_edge_gives_no_error_decision():
    time, a = edges([70 * PS, 70 * PS + PERIOD])
    _, b = edges([72 * PS, 72 * PS + PERIOD])
    decision = np.where(time > 130 * PS, 0.7, 0.0)
    found = offset.error_decisions(time, decision, (a, b), [72 * PS, np.nan], 0.7)
    assert found.tolist() == [1, -1]


def test_failed_deck_runs_once_more_without_klu(monkeypatch, tmp_path):
    bench = offset.Bench.__new__(offset.Bench)
    bench.workdir, bench.header, bench.cells, bench.vdd = tmp_path, "", {}, 0.7
    bench.clock_high_seeds, bench.lock = {}, offset.threading.Lock()
    decks = []

    def fake_netlist(header, cells, setting, schedule, name, klu=True, clock_high=()):
        return f"klu={klu} high={'+'.join(clock_high)}"

    def fake_run(text, workdir, name):
        decks.append(text)
        if text != "klu=False high=ck0+ck180":
            raise offset.spice.SpiceError("Timestep too small; initial timepoint")
        raise offset.spice.SpiceError("stop here")

    monkeypatch.setattr(offset, "netlist", fake_netlist)
    monkeypatch.setattr(offset.spice, "run", fake_run)
    with pytest.raises(offset.spice.SpiceError, match="stop here"):
        bench.deck(offset.Job("run1", offset.BASE, offset.Schedule([1], 3), "data"))
    assert decks == ["klu=True high=", "klu=True high=ck0", "klu=False high=", "klu=False high=ck0",
                     "klu=True high=ck0+ck180", "klu=False high=ck0+ck180"]


def test_a_seed_that_needed_ck0_high_starts_there(monkeypatch, tmp_path):
    bench = offset.Bench.__new__(offset.Bench)
    bench.workdir, bench.header, bench.cells, bench.vdd = tmp_path, "", {}, 0.7
    bench.clock_high_seeds, bench.lock = {}, offset.threading.Lock()
    decks = []

    def fake_run(text, workdir, name):
        decks.append((name, text))
        if text != "True ('ck0',)":
            raise offset.spice.SpiceError("Timestep too small; initial timepoint")
        return f"{name}_complete = 1"

    monkeypatch.setattr(offset, "netlist", lambda *args, klu=True, clock_high=(): f"{klu} {clock_high}")
    monkeypatch.setattr(offset.spice, "run", fake_run)
    monkeypatch.setattr(offset, "read_waves", lambda *args: {})
    monkeypatch.setattr(offset, "evaluate", lambda *args, **kwargs: {})
    for name in ("first", "second"):
        bench.deck(offset.Job(name, offset.BASE, offset.Schedule([4], 3), "data"))
    assert decks == [("first", "True ()"), ("first", "True ('ck0',)"), ("second", "True ('ck0',)")]
    assert bench.clock_high_seeds == {4: ("ck0",)}


def test_clock_held_high_for_the_operating_point_falls_before_its_first_edge():
    lines = offset.clock_lines(held_high=("ck0",))
    assert lines[0].startswith("vck0 ck0_src ck0_start pulse(0 {vdd} 4e-11 ")
    assert lines[1] == "vck0_start ck0_start 0 pwl(0 {vdd} 1e-11 {vdd} 3e-11 0)"
    assert offset.clock_lines() == offset.slicebench.clock_sources()
    both = offset.clock_lines(held_high=("ck0", "ck180"))
    assert "vck180_start ck180_start 0 pwl(0 {vdd} 1e-11 {vdd} 3e-11 0)" in both
    assert len(both) == len(offset.slicebench.clock_sources()) + 2
    with pytest.raises(offset.OffsetError):
        offset.clock_lines(held_high=("ck90",))
    # the series source has fallen to 0 before the pulse's first rising edge at DELAY
    assert 3e-11 < offset.DELAY


# ------------------------------------------------------------------------------------------
# settled reads
# ------------------------------------------------------------------------------------------
def test_only_launches_after_the_first_at_a_code_are_read():
    codes = offset.held([128, 223])
    assert codes == [128, 128, 128, 223, 223, 223]
    assert offset.settled(codes) == [1, 2, 4, 5]
    # the pattern's launches, with the short open, are never search reads
    calibrating = np.array([True] * 6 + [False] * 4)
    assert offset.settled(codes + [223] * 4, calibrating) == [1, 2, 4, 5]


def test_a_code_read_on_its_first_launch_is_refused():
    codes = offset.held([128, 223])
    # launch 3 is the first at code 223, where a bank still holds the charge of code 128
    with pytest.raises(offset.OffsetError, match="settled"):
        offset.require_settled(codes, [1, 3])
    with pytest.raises(offset.OffsetError, match="settled"):
        offset.require_settled(codes, [0])
    assert offset.require_settled(codes, [2, 5]) == [2, 5]


@pytest.mark.parametrize("codes", [[128, 128, 223], [128, 223, 223, 223], [], [128, 128, 128, 130, 130]])
def test_a_code_held_fewer_than_three_launches_fails(codes):
    with pytest.raises(offset.OffsetError):
        offset.settled(codes)


class SettlingDie:
    """One read of a code right after a change carries the charge of the code before, as half
    B of seed 11 at code 223 (+1.33 ps after code 128, -0.69 ps settled)."""

    def deck(self, job):
        found = {}
        for half in offset.HALVES:
            trims = job.schedule.codes[job.seed][f"trim_{half}"]
            dt = 0.02 * PS * (trims - 188.0)
            for index in range(1, trims.size):
                if trims[index] != trims[index - 1]:
                    dt[index] += 2.02 * PS * np.sign(trims[index - 1] - trims[index])
            dt[0] += 1 * PS
            found[(job.seed, half)] = {"dt": dt, "d": (dt > 0).astype(int), "dt_err": dt, "e": (dt > 0).astype(int),
                                       "vrx": np.zeros(trims.size), "pad": np.zeros(trims.size)}
        return found


def test_the_search_holds_only_settled_reads():
    bench = offset.Bench.__new__(offset.Bench)
    bench.runs, bench.first_launch, bench.vrx_reads = 0, 0.0, {}
    job = bench.data_job(offset.BASE, 11, {half: [223, 128] for half in offset.HALVES})
    searches = {(offset.BASE, 11, half): offset.Search() for half in offset.HALVES}
    bench.absorb_data(SettlingDie().deck(job), job, searches)
    search = searches[(offset.BASE, 11, "b")]
    assert sorted(search.points) == [128, 223]
    assert [dt for dt, _ in search.points[223]] == pytest.approx([0.7 * PS, 0.7 * PS])
    assert [dt for dt, _ in search.points[128]] == pytest.approx([-1.2 * PS, -1.2 * PS])
    # the first launch at code 128 read 2.02 ps below its settled value
    assert bench.first_launch == pytest.approx(2.02 * PS)


# ------------------------------------------------------------------------------------------
# planning the next deck
# ------------------------------------------------------------------------------------------
def test_plan_reads_the_codes_the_search_may_ask_for_next():
    # reads at 100, 128 and 170 put the threshold between -2.22 and +1.98 ps; code 128 decides
    # 0 and 192 decides 1 by its difference, so the search asks for 160 (+0.98 ps, a 1 with a
    # chance of 0.76). After a 1 it asks for 144 (-0.62 ps, a 1 with a chance of 0.38), and
    # after a 0 there for 152 (0.76 * 0.62 = 0.47); the path through a 0 at 160 (0.24) and the
    # one through a 1 at 144 (0.29) come later
    search = synthetic([100, 128, 170], crossing=150.2)
    assert offset.needed(search) == 160
    assert offset.chance_of_one(search, 160) == pytest.approx(3.2 / 4.2)
    assert offset.plan(search, 3) == [144, 152, 160]
    assert offset.plan(search, 4) == [136, 144, 152, 160]
    assert offset.plan(search, 1) == [160]
    # once its end code and the code above are read, a search asks for nothing
    ended = synthetic([100, 128, 170, 148, 149, 150, 151, 152], crossing=150.2, repeat=2)
    assert offset.needed(ended) is None and offset.plan(ended, 5) == []


def test_plan_of_a_search_without_reads_starts_at_the_reset_code():
    assert offset.plan(offset.Search(), 3) == [64, 128, 192]


# ------------------------------------------------------------------------------------------
# front ends at DC
# ------------------------------------------------------------------------------------------
def front_end_log(seeds, offsets, gains, drop=None):
    """A log of the front-end deck: offsets and gains as functions of the setting and seed."""
    lines = ["Circuit: front ends"]
    for ctle_code in offset.CTLE_CODES:
        for gain_code in offset.GAIN_CODES:
            for seed in seeds:
                tag = f"c{ctle_code}g{gain_code}.r{seed}"
                values = {"vrx_mv": offsets((ctle_code, gain_code), seed), "vrx_p": 0.35, "vrx_n": 0.35}
                if (ctle_code, gain_code) in offset.GAIN_SETTINGS:
                    values["gain"] = gains((ctle_code, gain_code), seed)
                lines += [f"{tag}.{field} = {value!r}" for field, value in values.items()
                          if f"{tag}.{field}" != drop]
    return "\n".join(lines + ["frontends_complete = 1", ""])


def test_front_end_table_reads_every_setting():
    log = front_end_log([1, 2], lambda setting, seed: seed * 10.0 + setting[1] * 0.01,
                        lambda setting, seed: 0.32 * 2 ** (setting[1] / 4))
    table = offset.front_end_figures(log, [1, 2])
    assert table[((0, 0), 2)]["vrx_mv"] == pytest.approx(20.0)
    assert table[((15, 7), 1)]["vrx_mv"] == pytest.approx(10.07)
    assert table[((0, 4), 1)]["gain"] == pytest.approx(0.64)


def test_missing_or_garbled_front_end_log_fails():
    with pytest.raises(offset.OffsetError, match="c15g7.r2.gain"):
        offset.front_end_figures(front_end_log([1, 2], lambda s, k: 1.0, lambda s, k: 0.3, drop="c15g7.r2.gain"),
                                 [1, 2])
    with pytest.raises(offset.OffsetError):
        offset.front_end_figures(front_end_log([1], lambda s, k: 1.0, lambda s, k: -0.3), [1])
    with pytest.raises(offset.OffsetError):
        offset.front_end_figures((CASES / "offset_frontends_garbled.log").read_text(), [1])


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_code_moves_are_the_worst_seed_in_either_order(order):
    moves = {1: (0.3, -0.8), 2: (-0.5, 0.2)}

    def vrx(setting, seed):
        ctle_move, gain_move = moves[seed]
        return 5.0 + ctle_move * (setting[0] == 15) + gain_move * (setting[1] == 7)

    table = offset.front_end_figures(front_end_log(order, vrx, lambda s, k: 0.3), order)
    assert offset.code_moves(table, order) == pytest.approx((0.5, 0.8))


def test_front_end_deck_draws_the_receivers_front_end():
    cells = offset.library(NETLIST.replace("leaf", "lrx_term", 1).replace(".ends leaf\n", ".ends lrx_term\n", 1)
                           .replace("leaf\n", "lrx_term\n"))
    cells["lrx_ctle"] = cells["lrx_term"]
    cells["lrx_tia"] = cells["lrx_term"]
    names, draw = offset.mismatch_copies(cells, 5, blocks="front end")
    assert names == {"lrx_term": "lrx_term_r5", "lrx_ctle": "lrx_ctle_r5", "lrx_tia": "lrx_tia_r5"}
    reference = offset.Mismatch(cells, 5)
    for name in offset.FRONT_END:
        reference.copy(name, f"{name}_r5")
    assert draw.drawn == reference.drawn
    text = offset.dc_netlist("* corner", cells, [5], 0.7)
    assert "\ndc vsel 0 15 1\n" in text
    assert text.count("\nac lin 1 ") == len(offset.GAIN_SETTINGS)
    assert "let p = or5[13]\necho \"c15g5.r5.vrx_mv = $&p\"" in text
    assert "alter vsel dc = 15\nac lin" in text and 'echo "c15g7.r5.gain = $&gr5"' in text


@pytest.mark.parametrize("setting", [(0, 0), (0, 5), (15, 0), (15, 6)])
def test_selector_decodes_every_setting(setting):
    value = offset.selector(setting)
    gain = sum(((int(value + 0.5) // 2 ** bit) % 2) << bit for bit in range(3))
    ctle = 15 * (int(value + 0.5) // 8)
    assert (ctle, gain) == setting


# ------------------------------------------------------------------------------------------
# residual at other codes and the spread of the untrimmed offset
# ------------------------------------------------------------------------------------------
def test_a_code_that_moves_vrx_moves_the_residual_by_the_slice_gain():
    # bracket -0.04 to +0.06 ps, end code 121 at -0.04 ps; 1 mV at vrx at 80 ps/V is 0.08 ps
    search = synthetic([96, 128, 160] + list(range(118, 126)), crossing=121.4, repeat=2)
    assert offset.shifted_residual(search, 121, False, 0.0) == pytest.approx(0.10 * PS)
    assert offset.shifted_residual(search, 121, False, 80.0 * 1.0 * 1e-15) == pytest.approx(0.18 * PS)
    assert offset.shifted_residual(search, 121, False, -80.0 * 1.0 * 1e-15) == pytest.approx(0.14 * PS)
    assert offset.shifted_residual(search, 121, True, -0.5 * PS) == pytest.approx(0.54 * PS)


def test_sigma_needs_values():
    assert offset.sigma([1.0, -1.0]) == pytest.approx(np.sqrt(2))
    with pytest.raises(offset.OffsetError):
        offset.sigma([1.0])
    with pytest.raises(offset.OffsetError):
        offset.sigma([1.0, np.nan])


# ------------------------------------------------------------------------------------------
# the bench on a synthetic receiver with known crossings
# ------------------------------------------------------------------------------------------
class SyntheticDie:
    """Linear PDs: a data time difference that rises with the trim, an error one that falls
    with the error code, each PD with its own threshold, and a linear front end and slice."""

    SLOPE = 0.1 * PS
    ERROR_SLOPE = 0.12 * PS
    SLICE = {"a": 77.0, "b": 93.0}                       # ps/V
    FRONT_MV = {1: 12.0, 2: -7.0}                         # offset at vrx, the same at every code

    def __init__(self):
        self.crossing = {(1, "a"): 121.4, (1, "b"): 140.7, (2, "a"): 133.2, (2, "b"): 94.6}
        self.threshold = {(1, "a"): 0.33 * PS, (1, "b"): -0.81 * PS, (2, "a"): 1.07 * PS, (2, "b"): 0.0}
        self.error_crossing = {(1, "a"): 111.3, (1, "b"): 150.55, (2, "a"): 140.35, (2, "b"): 99.7}
        self.error_threshold = {(1, "a"): -0.42 * PS, (1, "b"): 0.58 * PS, (2, "a"): 0.0, (2, "b"): 0.21 * PS}
        self.jobs = []

    @staticmethod
    def gain(setting):
        return 0.32 * 2 ** (setting[1] / 4)

    def front_end_log(self, seeds):
        return front_end_log(seeds, lambda setting, seed: self.FRONT_MV[seed], lambda setting, seed: self.gain(setting))

    def data_dt(self, seed, half, trim):
        # the front end's offset is part of the crossing: at the crossing the PD sees none
        return self.SLOPE * (np.asarray(trim, dtype=float) - self.crossing[(seed, half)])

    def deck(self, job):
        schedule = job.schedule
        self.jobs.append((job.name, job.kind, job.seed))
        found = {}
        for seed in schedule.seeds:
            pad = schedule.pad_mv / 2000 * np.where(schedule.cal, 0.0, 1.0)
            vrx = pad * self.gain(job.setting) + self.FRONT_MV[seed] / 1000
            for half in offset.HALVES:
                codes = schedule.codes[seed]
                dt = self.data_dt(seed, half, codes[f"trim_{half}"]) + self.SLICE[half] * (vrx - vrx[0]) * PS
                dt_err = dt + self.ERROR_SLOPE * (self.error_crossing[(seed, half)] - codes[f"err_{half}"])
                found[(seed, half)] = {
                    "dt": dt, "d": (dt > self.threshold[(seed, half)]).astype(int),
                    "dt_err": dt_err, "e": (dt_err > self.error_threshold[(seed, half)]).astype(int),
                    "vrx": vrx, "pad": pad}
        return found


def run_on(die, tmp_path, errors=False, monkeypatch=None):
    bench = offset.Bench(tmp_path, "", "", 0.7, seeds=(1, 2), errors=errors)
    bench.deck = die.deck
    bench.front_ends = lambda: offset.front_end_figures(die.front_end_log((1, 2)), (1, 2))
    figures, rows = bench.run()
    per_seed = max(sum(1 for _, kind, seed in die.jobs if seed == number and kind == "data") for number in (1, 2))
    return figures, rows, per_seed


def test_bench_finds_every_code_and_refers_it_to_the_pad(tmp_path):
    die = SyntheticDie()
    figures, rows, per_seed = run_on(die, tmp_path)
    for (seed, half), crossing in die.crossing.items():
        expected = offset.sign_search(lambda trial: int(die.data_dt(seed, half, trial) > die.threshold[(seed, half)]))[0]
        assert f"# seed {seed:2d} half {half} CTLE  0 gain 0: trim {expected:3d}," in "\n".join(rows)
    # each search ends within one code of its threshold: one step at the pad at most, and the
    # step is largest on half A, whose slice gain is lowest
    step_mv = offset.input_referred_mv(die.SLOPE, die.SLICE["a"], die.gain((0, 0)))
    assert 0 < figures["residual_mv"] <= step_mv * 1.01
    assert figures["trim_step_mv"] == pytest.approx(step_mv, rel=1e-6)
    # gain code 7 has 2^(7/4) times the gain of code 0, so its residual is smaller by as much
    assert figures["residual_mv_gain7"] == pytest.approx(figures["residual_mv_gain0"] / 2 ** (7 / 4), rel=1e-6)
    assert figures["residual_mv_gain0"] == figures["residual_mv"]
    assert figures["residual_dcshift_mv_c15g0"] == pytest.approx(figures["residual_mv"], rel=1e-9)
    assert figures["one_calibration"] == 1 and figures["code_move_ctle_vrx_mv"] == 0.0
    assert figures["slice_gain_min_ps_per_v"] == pytest.approx(77.0, rel=1e-6)
    assert figures["gain_check_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["search_limits"] == 0
    assert figures["dc_against_transient_vrx_mv"] == pytest.approx(0.0, abs=1e-9)
    # untrimmed: the distance from code 128 to the worst crossing, less the threshold
    worst = max(offset.input_referred_mv(abs(die.SLOPE * (128 - crossing) - die.threshold[key]), die.SLICE[key[1]],
                                         die.gain((0, 0))) for key, crossing in die.crossing.items())
    assert figures["untrimmed_mv"] == pytest.approx(worst, rel=0.05)
    assert per_seed <= 4


def test_untrimmed_spread_splits_into_front_end_and_slice(tmp_path):
    die = SyntheticDie()
    figures, _, _ = run_on(die, tmp_path)
    # the front end carries +12 mV on seed 1 and -7 mV on seed 2, both halves alike
    assert figures["untrimmed_front_end_sigma_vrx_mv"] == pytest.approx(offset.sigma([12, 12, -7, -7]))
    total = []
    for (seed, half), crossing in sorted(die.crossing.items()):
        total.append((die.SLOPE * (128 - crossing) - die.threshold[(seed, half)]) * 1e12 / die.SLICE[half] * 1000)
    assert figures["untrimmed_sigma_vrx_mv"] == pytest.approx(offset.sigma(total), rel=0.05)
    slice_part = [value - die.FRONT_MV[seed] for value, (seed, _) in zip(total, sorted(die.crossing))]
    assert figures["untrimmed_slice_sigma_vrx_mv"] == pytest.approx(offset.sigma(slice_part), rel=0.05)


class MovingDie(SyntheticDie):
    """A front end whose offset at vrx moves 3 mV at CTLE code 15, more than a tenth of the limit."""

    def front_end_log(self, seeds):
        return front_end_log(seeds, lambda setting, seed: self.FRONT_MV[seed] + 3.0 * (setting[0] == 15),
                             lambda setting, seed: self.gain(setting))

    def data_dt(self, seed, half, trim):
        return super().data_dt(seed, half, trim)

    def deck(self, job):
        found = super().deck(job)
        if job.setting[0] == 15:
            for (seed, half), entry in found.items():
                moved = self.SLICE[half] * 3.0e-15
                entry["dt"] = entry["dt"] + moved
                entry["d"] = (entry["dt"] > self.threshold[(seed, half)]).astype(int)
        return found


def test_a_moving_front_end_is_searched_at_every_extreme_code(tmp_path):
    die = MovingDie()
    figures, rows, _ = run_on(die, tmp_path)
    assert figures["one_calibration"] == 0
    assert figures["code_move_ctle_vrx_mv"] == pytest.approx(3.0)
    assert figures["code_move_ctle_input_mv"] == pytest.approx(3.0 / 0.32)
    searched = {line.split(":")[0] for line in rows if "CTLE 15 gain 7" in line}
    assert len(searched) == 4
    assert "residual_mv_c15g7" in figures and "residual_dcshift_mv_c15g7" not in figures
    step_mv = offset.input_referred_mv(die.SLOPE, die.SLICE["a"], die.gain((0, 0)))
    assert figures["residual_mv"] <= step_mv * 1.01


class AlternatingDie(SyntheticDie):
    """Each half's time difference moves by 0.13 ps with its own last decision, as through tap 2
    and the other half's tap 1 at code 32, on a shallow trim of 0.03 ps a code: near its
    threshold a half alternates over about nine codes (note 7.4 of the design notes)."""

    SLOPE = 0.03 * PS
    KICK = 0.13 * PS

    def deck(self, job):
        found = super().deck(job)
        for key, entry in found.items():
            dt, last, threshold = entry["dt"].copy(), 0, self.threshold[key]
            for index in range(dt.size):
                dt[index] += self.KICK if last else -self.KICK
                last = int(dt[index] > threshold)
                entry["d"][index] = last
            entry["dt"] = dt
        return found


def test_alternating_halves_end_in_few_decks(tmp_path):
    die = AlternatingDie()
    figures, _, per_seed = run_on(die, tmp_path)
    assert per_seed <= 6
    assert figures["search_limits"] == 0
    # the residual holds the alternating band: above one step, and within the two kicks that
    # bound the threshold, a step, and the kick by which a code's mean read can sit off its base
    step_mv = offset.input_referred_mv(die.SLOPE, die.SLICE["a"], die.gain((0, 0)))
    band_mv = offset.input_referred_mv(3 * die.KICK + die.SLOPE, die.SLICE["a"], die.gain((0, 0)))
    assert step_mv < figures["residual_mv"] <= band_mv * 1.01


def test_error_bench_calibrates_the_error_pds(tmp_path):
    die = SyntheticDie()
    figures, rows, _ = run_on(die, tmp_path, errors=True)
    for (seed, half), crossing in die.error_crossing.items():
        trim = offset.sign_search(lambda trial: int(die.data_dt(seed, half, trial) > die.threshold[(seed, half)]))[0]

        def decide(trial):
            dt = die.data_dt(seed, half, trim) + die.ERROR_SLOPE * (crossing - trial)
            return int(dt > die.error_threshold[(seed, half)])
        assert f"{half} {offset.sign_search(decide, descending=True)[0]:3d}" in "\n".join(
            line for line in rows if line.startswith(f"# seed {seed:2d}: error codes"))
    assert figures["error_limits"] == 0 and figures["error_windows_lost"] == 0
    assert figures["gain_check_pct"] == pytest.approx(0.0, abs=1e-6)
    assert any(kind == "pattern" for _, kind, _ in die.jobs)


class LostErrorDie(SyntheticDie):
    """Seed 2's error PD input b never rises in its error windows, as half B of seed 6 at ss
    with its trim near the top (note 7.12 of the design notes)."""

    def deck(self, job):
        if job.kind == "error" and job.seed == 2:
            self.jobs.append((job.name, job.kind, job.seed))
            return {"lost": f"{job.name}: 8 launches lack a PD input edge"}
        found = super().deck(job)
        if job.kind == "lostpattern":
            for entry in found.values():
                entry["e"] = np.full_like(entry["e"], -1)
        return found


def test_lost_error_window_leaves_the_data_figures(tmp_path):
    die = LostErrorDie()
    figures, rows, _ = run_on(die, tmp_path, errors=True)
    assert figures["error_windows_lost"] == 1
    windows = [name for name, kind, seed in die.jobs if seed == 2 and kind == "error"]
    assert len(windows) == 1
    assert any(kind == "lostpattern" for _, kind, seed in die.jobs if seed == 2)
    assert f"# seed  2: error window lost, {windows[0]}: 8 launches lack a PD input edge" in rows
    assert figures["residual_mv"] <= offset.input_referred_mv(die.SLOPE, die.SLICE["a"], die.gain((0, 0))) * 1.01


def test_a_lost_error_window_is_returned_and_a_lost_data_edge_fails(monkeypatch, tmp_path):
    bench = offset.Bench.__new__(offset.Bench)
    bench.workdir, bench.header, bench.cells, bench.vdd = tmp_path, "", {}, 0.7
    bench.lock, bench.lost_error_edges, bench.clock_high_seeds = offset.threading.Lock(), 0, {}
    schedule = offset.Schedule([3], 3)
    monkeypatch.setattr(offset, "netlist", lambda *args, **kwargs: "deck")
    monkeypatch.setattr(offset.spice, "run", lambda text, workdir, name: f"{name}_complete = 1")
    monkeypatch.setattr(offset, "read_waves", lambda *args: {})

    def lost(*args, **kwargs):
        raise offset.OffsetError("2 launches lack a PD input edge")

    monkeypatch.setattr(offset, "evaluate", lost)
    found = bench.deck(offset.Job("error7", offset.BASE, schedule, "error"))
    assert found == {"lost": "error7: 2 launches lack a PD input edge"}
    with pytest.raises(offset.OffsetError):
        bench.deck(offset.Job("trim8", offset.BASE, schedule, "data"))
    with pytest.raises(offset.OffsetError):
        bench.deck(offset.Job("pattern9", offset.BASE, schedule, "pattern"))


def test_a_deck_opened_early_reads_neither_of_its_first_two_launches():
    bench = offset.Bench.__new__(offset.Bench)
    bench.runs = 0
    job = bench.data_job(offset.BASE, 2, {half: [120, 140] for half in offset.HALVES}, pattern=True)
    assert job.pattern_at == 6
    job.open()
    trims = job.schedule.codes[2]["trim_a"]
    assert trims.tolist() == [120] * 4 + [140] * 3 + [140] * 4
    assert job.schedule.cal.tolist() == [True] * 7 + [False] * 4
    assert job.pattern_at == 7 and job.schedule.pad_mv[7] == offset.PATTERN_MV
    assert offset.opened_reads(trims, job.schedule.cal, True) == [2, 3, 5, 6]
    assert offset.opened_reads(trims, job.schedule.cal, False) == [1, 2, 3, 5, 6]
