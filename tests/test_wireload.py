# ------------------------------------------------------------------------------------------
# test_wireload.py   the wire-load study's plan, figures and report
# ------------------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from lifelinerx import wireload

CASES = Path(__file__).parent / "cases"


def row(name="r", bench="b", minimum=None, maximum=None, stretch=False):
    return wireload.Row(name, bench, minimum, maximum, "ps", ("tt", "ss", "ff"), stretch, ())


# places
@pytest.mark.parametrize("where, corner, scale", [("tt", "tt", 1.0), ("ss wire_scale=2.0", "ss", 2.0),
                                                  ("ff wire_scale=0.5", "ff", 0.5)])
def test_place_is_read(where, corner, scale):
    assert wireload.split_where(where)[:2] == (corner, scale)


@pytest.mark.parametrize("where", ["", "tt junk", "ss wire_scale=two"])
def test_garbled_place_fails(where):
    with pytest.raises((wireload.StudyError, ValueError)):
        wireload.split_where(where)


# values
def test_values_are_read_by_row_corner_and_scale():
    values = wireload.read_values(CASES / "wireload_values.csv")
    assert values[("return_loss", "tt", 1.0)] == 14.6
    assert values[("return_loss", "ss", 2.0)] == 12.5
    assert values[("tap_range_ff", "ff", 0.5)] == 3.52
    assert values[("wireload2x_errors", "ss", 2.0)] == 0.0
    # a run at another supply is not a 1x figure
    assert len([key for key in values if key[0] == "return_loss"]) == 2


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(wireload.StudyError):
        wireload.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", ["row,value\nreturn_loss,1\n", "row,where,value\nreturn_loss,tt,nan dB\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(wireload.StudyError):
        wireload.read_values(tmp_path / "values.csv")


def test_printed_rows_are_parsed():
    text = "\n".join([
        "term tt wire_scale=2.0: esd_vdd_ma=14.278",
        "row return_loss, met on the schematic: 14.5627 dB (at least 10) at tt wire_scale=2.0",
        "row trim_step, unmet on the schematic: 2.5 mV (at most 1.9) at ff wire_scale=2.0",
        "Not a sign-off."])
    found = wireload.parse_rows(text)
    assert found == {("return_loss", "tt", 2.0): "met on the schematic",
                     ("trim_step", "ff", 2.0): "unmet on the schematic"}


# margins
def test_margin_of_a_lower_limit():
    assert row(minimum=10).margin(12) == pytest.approx(2)
    assert row(minimum=10).margin(8) == pytest.approx(-2)


def test_margin_of_an_upper_limit():
    assert row(maximum=5).margin(3) == pytest.approx(2)
    assert row(maximum=5).margin(7) == pytest.approx(-2)


@pytest.mark.parametrize("low, high", [(1, 9), (9, 1)])
def test_margin_of_a_window_takes_the_nearer_limit(low, high):
    window = row(minimum=0, maximum=10)
    assert window.margin(low) == pytest.approx(1)
    assert window.margin(high) == pytest.approx(1)
    assert window.margin(min(low, high)) == window.margin(max(low, high))


def test_reported_row_has_no_margin():
    assert row().margin(1) is None
    entry = wireload.Entry(row(), "tt", 2.0, 1.0, 2.0, "reported", "x")
    assert entry.change is None and wireload.failures([entry]) == []


def test_change_is_the_2x_margin_less_the_1x_margin():
    entry = wireload.Entry(row(minimum=2), "ss", 2.0, 12.0, 9.0, "met", "lane_ss_x2")
    assert entry.base_margin == pytest.approx(10)
    assert entry.margin == pytest.approx(7)
    assert entry.change == pytest.approx(-3)
    upper = wireload.Entry(row(maximum=20), "ss", 2.0, 12.0, 15.0, "met", "x")
    assert upper.change == pytest.approx(-3)


# findings
@pytest.mark.parametrize("order", [0, 1])
def test_findings_are_misses_at_2x_in_any_order(order):
    good = wireload.Entry(row("good", minimum=2), "tt", 2.0, 5.0, 4.0, "met", "x")
    bad = wireload.Entry(row("bad", minimum=2), "ss", 2.0, 5.0, 1.5, "unmet", "x")
    gone = wireload.Entry(row("gone", minimum=2), "ff", 2.0, 5.0, None, "no figure", "x")
    half = wireload.Entry(row("half", minimum=2), "ff", 0.5, 5.0, 1.0, "unmet", "x")
    loose = wireload.Entry(row("loose", minimum=2, stretch=True), "tt", 2.0, 5.0, 1.0, "unmet", "x")
    judged = wireload.Entry(row("judged", minimum=2), "tt", 2.0, 5.0, 4.0, "unmet on the schematic", "x")
    entries = [good, bad, gone, half, loose, judged]
    if order:
        entries.reverse()
    assert {entry.row.name for entry in wireload.failures(entries)} == {"bad", "gone", "judged"}


# plan
def test_plan_covers_every_corner_of_each_bench_and_the_banks_at_half():
    config, limits = wireload.load_config()
    rows = wireload.rows_of(config, limits)
    studied, skipped = wireload.studied_benches(config, rows)
    assert "logic" in skipped and "logic" not in studied
    assert studied["lane"] == ["ff", "ss", "tt"]
    assert studied["tap"] == ["ff", "ss", "tt"]
    runs = wireload.plan(studied)
    labels = {run.label for run in runs}
    assert {"lane_tt_x2", "lane_ss_x2", "lane_ff_x2", "offset_ss_x2", "tap_ff_x0.5", "trim_ss_x0.5"} <= labels
    assert not any(run.bench == "lane" and run.scale != 2.0 for run in runs)
    assert len(labels) == len(runs)


def test_study_bench_is_left_out():
    config = {"bench": [{"name": "wireload2x", "command": "x"}, {"name": "lane", "command": "y"},
                        {"name": "aperture", "command": "z"}]}
    rows = {"a": wireload.Row("a", "wireload2x", None, 0, "", ("ss",), False, (("wire_scale", 2),)),
            "b": wireload.Row("b", "lane", None, 0, "", ("tt", "ss"), False, ())}
    studied, skipped = wireload.studied_benches(config, rows)
    assert studied == {"lane": ["ss", "tt"]}
    assert set(skipped) == {"wireload2x", "aperture"}


def test_command_runs_one_bench_at_one_corner_and_scale(tmp_path):
    command = wireload.command_of(wireload.Run("tap", "ff", 0.5), tmp_path / "x")
    assert command[:4] == ["signoff", "sim", str(wireload.CONFIG), "tap"]
    assert command[command.index("--corner") + 1] == "ff"
    assert command[command.index("--at") + 1] == "wire_scale=0.5"


# report
def test_report_gives_both_figures_and_the_findings(tmp_path):
    rows = {"pd_margin_ss": wireload.Row("pd_margin_ss", "lane", 2.0, None, "ps", ("ss",), False, ()),
            "tap_range_ff": wireload.Row("tap_range_ff", "tap", 3.0, None, "ps", ("ff",), False, ())}
    runs = [wireload.Run("lane", "ss", 2.0), wireload.Run("tap", "ff", 2.0), wireload.Run("tap", "ff", 0.5)]
    outcomes = [wireload.Outcome(runs[0], tmp_path / "lane_ss_x2", values={("pd_margin_ss", "ss", 2.0): 1.5},
                                 status={("pd_margin_ss", "ss", 2.0): "unmet on the schematic"}),
                wireload.Outcome(runs[1], tmp_path / "tap_ff_x2", values={("tap_range_ff", "ff", 2.0): 6.2},
                                 status={("tap_range_ff", "ff", 2.0): "met on the schematic"}),
                wireload.Outcome(runs[2], tmp_path / "tap_ff_x0.5", values={("tap_range_ff", "ff", 0.5): 3.52},
                                 status={("tap_range_ff", "ff", 0.5): "met on the schematic"})]
    baseline = {("pd_margin_ss", "ss", 1.0): 12.8, ("tap_range_ff", "ff", 1.0): 4.39}
    entries = wireload.entries_of(rows, runs, outcomes, baseline)
    assert [(entry.row.name, entry.scale) for entry in entries] == [
        ("pd_margin_ss", 2.0), ("tap_range_ff", 2.0), ("tap_range_ff", 0.5)]
    text = wireload.render(entries, outcomes, {"logic": "no corner"}, "base run", "study run")
    assert "12.8" in text and "1.5" in text and "-11.3" in text
    findings = text.split("3. Findings at 2x")[1].split("4. Banks")[0]
    assert "pd_margin_ss" in findings and "tap_range_ff" not in findings
    halved = text.split("4. Banks")[1]
    assert "3.52" in halved and "tap_ff_x0.5" in halved
    wireload.plot(entries, tmp_path / "margins.png", "test")
    assert (tmp_path / "margins.png").stat().st_size > 1000


def test_slots_hold_back_a_run_until_cores_are_free():
    slots = wireload.Slots(3)
    assert slots.take(2) == 2
    assert slots.free == 1
    slots.give(2)
    assert slots.free == 3
    assert slots.take(5) == 3
    assert slots.free == 0


@pytest.mark.parametrize("returncode, line, failed", [
    (0, "row a, met on the schematic: 1 ps (at least 0) at tt wire_scale=2.0", False),
    (1, "row a, missed on the schematic: -1 ps (at least 0) at tt wire_scale=2.0", False),
    (1, "row a, met on the schematic: 1 ps (at least 0) at tt wire_scale=2.0", True),
    (2, "row a, missed on the schematic: -1 ps (at least 0) at tt wire_scale=2.0", True)])
def test_a_missed_row_is_a_finding_and_a_crash_a_failed_run(tmp_path, returncode, line, failed):
    (tmp_path / "out" / "spec").mkdir(parents=True)
    (tmp_path / "out" / "spec" / "values.csv").write_text("row,where,value,unit\na,tt wire_scale=2.0,1,ps\n")
    outcome = wireload.collect(wireload.Outcome(wireload.Run("b", "tt", 2.0), tmp_path), line, returncode)
    assert bool(outcome.error) == failed


def test_a_run_without_values_failed(tmp_path):
    outcome = wireload.collect(wireload.Outcome(wireload.Run("b", "tt", 2.0), tmp_path), "", 0)
    assert outcome.error


def test_a_stopped_bench_gives_its_reason(tmp_path):
    (tmp_path / "out" / "spec").mkdir(parents=True)
    (tmp_path / "out" / "spec" / "values.csv").write_text("row,where,value,unit\n")
    line = ("row prbs7_long, not measured: 1 of 1 runs gave no value: at ss wire_scale=2.0, the command of "
            "bench lane exited with 1: lane: an edge is missing at 300 mV; see build/x/command.log")
    outcome = wireload.collect(wireload.Outcome(wireload.Run("lane", "ss", 2.0), tmp_path), line, 1)
    assert outcome.error == "the bench stopped: lane: an edge is missing at 300 mV"
    assert wireload.parse_rows(line) == {}


@pytest.mark.parametrize("order", [0, 1])
def test_plot_shows_rows_that_moved_or_miss(order):
    still = wireload.Entry(row("still", minimum=100), "tt", 2.0, 150.0, 149.0, "met", "x")
    moved = wireload.Entry(row("moved", minimum=100), "tt", 2.0, 150.0, 140.0, "met", "x")
    missed = wireload.Entry(row("missed", minimum=100), "ss", 2.0, 101.0, 99.5, "missed", "x")
    entries = [still, moved, missed] if order else [missed, moved, still]
    assert {entry.row.name for entry in wireload.plotted(entries)} == {"moved", "missed"}


def write_earlier(folder, record):
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps(record))
    (folder / "sim.log").write_text("")


def test_an_earlier_run_without_a_commit_is_not_collected(tmp_path):
    run = wireload.Run("pd", "ss", 2.0)
    write_earlier(tmp_path / run.label, {"command": [], "returncode": 0, "cpu_s": 1.0, "wall_s": 1.0})
    outcome = wireload.recollect(run, tmp_path)
    assert outcome.error == "the earlier run records no commit"
    assert outcome.returncode == -1


def test_an_earlier_run_keeps_its_own_commit(tmp_path):
    run = wireload.Run("pd", "ss", 2.0)
    write_earlier(tmp_path / run.label, {"command": [], "returncode": 0, "cpu_s": 1.0, "wall_s": 1.0,
                                         "commit": "commit abc1234"})
    assert wireload.recollect(run, tmp_path).commit == "commit abc1234"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_runs_from_two_commits_are_refused_and_named(tmp_path, order):
    runs = [wireload.Outcome(wireload.Run("pd", "ss", 2.0), tmp_path, commit="commit aaa1111"),
            wireload.Outcome(wireload.Run("flop", "tt", 2.0), tmp_path, commit="commit bbb2222")]
    with pytest.raises(wireload.StudyError) as raised:
        wireload.one_commit([runs[k] for k in order])
    assert "commit aaa1111: pd_ss_x2" in str(raised.value)
    assert "commit bbb2222: flop_tt_x2" in str(raised.value)


def test_runs_of_one_commit_name_it(tmp_path):
    runs = [wireload.Outcome(wireload.Run(bench, "ss", 2.0), tmp_path, commit="commit aaa1111")
            for bench in ("pd", "flop")]
    assert wireload.one_commit(runs) == "commit aaa1111"
