# ------------------------------------------------------------------------------------------
# test_budget.py   budget report: printed figures, budgets and tables
# ------------------------------------------------------------------------------------------
import json

import pytest

from lifelinerx import budget, lane

METERS_TT = {"term": 0.0030, "ctle": 0.0420, "servo": 0.0110, "tia": 0.0610, "clkbuf": 0.0550,
             "half_a": 0.0300, "half_b": 0.0290, "deser": 0.0170}
METERS_SS = {meter: value * 0.8 for meter, value in METERS_TT.items()}


def lane_text(meters, errors=0, pd_ps=12.81, inner_mv=61.5):
    total = sum(meters.values())
    lines = ["trained = 1", f"errors = {errors}", "bits = 254", f"min_pd_dt_ps = {pd_ps}",
             f"energy_pj_per_bit = {total:.6g}", *(f"energy_{m}_pj_per_bit = {v:.6g}" for m, v in meters.items()),
             "vrx_peak_mv = 245.2", "vrx_limit_mv = 280", f"vrx_inner_mv = {inner_mv}", "code_ctle = 15",
             "code_gain = 5", "code_tap1 = 63", "code_tap2 = 20", "lane_cpu_s = 901.2"]
    return "\n".join(lines) + "\n"


SLICE_TEXT = "gain_ps_per_v_cm_p00 = 70.2\ngain_ps_per_v = 65.5\nlinear_mv = 100\ndt_ps_m020mv = -1.31\n"
TRIM_TEXT = "gain_ps_per_v = 100.5\ntrim_range_mv = 196\ntrim_step_mv = 1.67\ntrim_nonmonotonic = 0\n"
LOOP_TEXT = ("weight_min_pct = 88.8\nweight_strong_min_pct = 94\nweight_weak_min_pct = 88.8\n"
             "decision_latency_data_ps = 153.5\ndecision_latency_error_ps = 203.4\n"
             "capture_setup_margin_ps = 34.3\ncapture_hold_margin_ps = 48.9\ntap2_settle_min_ps = 12\n")
TEXTS = {"lane_tt": lane_text(METERS_TT), "lane_ss": lane_text(METERS_SS), "slice_ss": SLICE_TEXT,
         "trim_ss": TRIM_TEXT, "loop_ss": LOOP_TEXT}


def figures_of(name):
    run = next(run for run in budget.RUNS if run.name == name)
    return budget.parse_figures(TEXTS[name], run.figures, name)


# ------------------------------------------------------------------------------------------
# printed figures
# ------------------------------------------------------------------------------------------
def test_each_bench_printout_parses_to_its_figures():
    lane_tt = figures_of("lane_tt")
    assert lane_tt["energy_servo_pj_per_bit"] == 0.011 and lane_tt["min_pd_dt_ps"] == 12.81
    assert lane_tt["code_tap1"] == 63 and lane_tt["vrx_inner_mv"] == 61.5
    assert figures_of("slice_ss") == {"gain_ps_per_v": 65.5, "linear_mv": 100.0}
    assert figures_of("trim_ss") == {"trim_step_mv": 1.67, "gain_ps_per_v": 100.5}
    loop = figures_of("loop_ss")
    assert loop["weight_min_pct"] == 88.8 and loop["decision_latency_error_ps"] == 203.4
    assert loop["capture_hold_margin_ps"] == 48.9


@pytest.mark.parametrize("name, drop", [("lane_tt", "energy_deser_pj_per_bit"), ("lane_ss", "vrx_inner_mv"),
                                        ("slice_ss", "gain_ps_per_v"), ("trim_ss", "trim_step_mv"),
                                        ("loop_ss", "capture_setup_margin_ps")])
def test_a_missing_figure_fails(name, drop):
    run = next(run for run in budget.RUNS if run.name == name)
    text = "\n".join(line for line in TEXTS[name].splitlines() if not line.startswith(f"{drop} ="))
    with pytest.raises(budget.BudgetError, match=drop):
        budget.parse_figures(text, run.figures, name)


@pytest.mark.parametrize("line", ["trim_step_mv = 1.6x7", "trim_step_mv = nan", "trim_step_mv = inf",
                                  "trim_step_mv = 1.67\ntrim_step_mv = 1.70", "trim_step_mv ="])
def test_a_garbled_figure_fails(line):
    text = TRIM_TEXT.replace("trim_step_mv = 1.67", line)
    with pytest.raises(budget.BudgetError):
        budget.parse_figures(text, ("trim_step_mv", "gain_ps_per_v"), "trim_ss")


# ------------------------------------------------------------------------------------------
# budgets
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("key, inside, outside", [("trim_step", 1.67, 2.23), ("slice_gain", 65.5, 29.6),
                                                  ("loop_weight", 100.5, 88.8), ("data_latency", 124.3, 153.5),
                                                  ("capture_hold", 0.97, -0.5), ("energy_tia", 1.2, 1.6)])
def test_within_and_over_in_both_directions(key, inside, outside):
    assert budget.within(inside, budget.BUDGETS[key])
    assert not budget.within(outside, budget.BUDGETS[key])
    assert not budget.within(float("nan"), budget.BUDGETS[key])


def test_budgets_follow_the_plan():
    # 9.6 mW in all, 0.80 pJ/bit at 12 Gb/s
    energy = [key for key in budget.BUDGETS if key.startswith("energy_") and key != "energy_total"]
    assert sum(budget.BUDGETS[key][0] for key in energy) == pytest.approx(budget.BUDGETS["energy_total"][0])
    assert budget.pj_per_bit(budget.BUDGETS["energy_total"][0]) == pytest.approx(0.80)
    assert budget.pj_per_bit(2.0) == pytest.approx(2.0 / 12)


def test_every_meter_counts_in_exactly_one_energy_row():
    meters = [meter for _, _, group in budget.ENERGY_ROWS for meter in group]
    assert sorted(meters) == sorted(lane.METERS)
    assert {key for key, _, _ in budget.ENERGY_ROWS} | {"energy_total"} <= set(budget.BUDGETS)


def test_energy_rows_add_their_meters():
    found = budget.energies(figures_of("lane_tt"))
    assert found["energy_ctle"] == pytest.approx(0.0420 + 0.0110)
    assert found["energy_clocks"] == pytest.approx(0.0550) and found["energy_bias"] == pytest.approx(0.0030)
    assert found["energy_total"] == pytest.approx(sum(METERS_TT.values()), rel=1e-5)


# ------------------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------------------
RECORDS = {run.name: {"command": f"SIGNOFF_CORNER={run.corner} python3 -m {run.module}", "corner": run.corner,
                      "commit": "abc1234", "exit": 0, "cpu_s": 600.0 + index, "wall_s": 400.0}
           for index, run in enumerate(budget.RUNS)}


def report_text():
    return budget.report(RECORDS, {name: figures_of(name) for name in TEXTS})


def row(text, first):
    return next(line.split("  ") for line in text.splitlines() if line.startswith(first + "  "))


def cells(line):
    return [entry.strip() for entry in line if entry.strip()]


def test_report_is_marked_as_generated():
    text = report_text()
    assert text.splitlines()[0].startswith(".. generated by python3 -m lifelinerx.budget")
    assert "abc1234" in text.splitlines()[0]


def test_energy_table_of_a_known_input():
    text = report_text()
    # CTLE 0.0530 pJ/bit at tt, 0.0424 at ss, against 2.0 mW (0.1667 pJ/bit)
    assert cells(row(text, "CTLE with its servo")) == ["CTLE with its servo", "0.0530", "0.0424",
                                                       "0.1667 (2.0 mW)", "yes"]
    assert cells(row(text, "half B")) == ["half B", "0.0290", "0.0232", "0.0667 (0.8 mW)", "yes"]
    assert cells(row(text, "total")) == ["total", "0.2480", "0.1984", "0.8000 (9.6 mW)", "yes"]


def test_energy_table_marks_a_block_over_its_budget():
    over = dict(METERS_TT, tia=0.20)
    figures = {name: figures_of(name) for name in TEXTS}
    run = budget.RUNS[0]
    figures["lane_tt"] = budget.parse_figures(lane_text(over), run.figures, "lane_tt")
    text = budget.report(RECORDS, figures)
    assert cells(row(text, "TIA")) == ["TIA", "0.2000", "0.0488", "0.1250 (1.5 mW)", "no"]


def test_margin_table_of_a_known_input():
    text = report_text()
    assert cells(row(text, "slice gain, worst common mode")) == ["slice gain, worst common mode", "65.5 ps/V",
                                                                 "at least 50 ps/V", "yes", "slice_ss"]
    # 1.67 mV at 100.5 ps/V is 0.168 ps
    assert cells(row(text, "trim step at vrx")) == ["trim step at vrx", "1.67 mV (0.168 ps)", "at most 1.9 mV",
                                                    "yes", "trim_ss"]
    assert cells(row(text, "tap-1 weight applied, worst case")) == ["tap-1 weight applied, worst case", "88.8 %",
                                                                    "at least 95 %", "no", "loop_ss"]
    assert cells(row(text, "data decision latency"))[1:4] == ["153.5 ps", "at most 140 ps", "no"]
    assert cells(row(text, "minimum PD time difference"))[1:4] == ["12.81 ps", "about 12 ps", "yes"]
    assert cells(row(text, "sampled vrx of the inner eye"))[1:4] == ["61.5 mV", "none set", "no budget"]
    assert "no slack in ps is given" in text


def test_runs_table_names_each_command_and_commit():
    text = report_text()
    assert cells(row(text, "loop_ss")) == ["loop_ss", "``SIGNOFF_CORNER=ss python3 -m lifelinerx.loop``",
                                           "abc1234", "604"]


# ------------------------------------------------------------------------------------------
# run records
# ------------------------------------------------------------------------------------------
def write_runs(folder, records=RECORDS, texts=TEXTS):
    for name, text in texts.items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / "printed.txt").write_text(text)
    (folder / "runs.json").write_text(json.dumps(records))


def test_recorded_runs_read_back(tmp_path):
    write_runs(tmp_path)
    records, figures = budget.read_runs(tmp_path)
    assert records["trim_ss"]["cpu_s"] == 603.0 and figures["trim_ss"]["trim_step_mv"] == 1.67


def test_a_failed_missing_or_garbled_run_record_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_runs(tmp_path)
    write_runs(tmp_path, records={**RECORDS, "loop_ss": {**RECORDS["loop_ss"], "exit": 1}})
    with pytest.raises(budget.BudgetError, match="loop_ss"):
        budget.read_runs(tmp_path)
    write_runs(tmp_path, records={name: value for name, value in RECORDS.items() if name != "slice_ss"})
    with pytest.raises(budget.BudgetError, match="slice_ss"):
        budget.read_runs(tmp_path)
    write_runs(tmp_path)
    (tmp_path / "runs.json").write_text("{not json")
    with pytest.raises(budget.BudgetError):
        budget.read_runs(tmp_path)


def test_a_run_that_fails_or_prints_no_figure_fails(tmp_path):
    runs = (budget.Run("quiet", "this", "tt", ("anything",)),
            budget.Run("broken", "lifelinerx.no_such_bench", "ss", ("anything",)))
    records = budget.execute_all(tmp_path, runs, (("quiet",), ("broken",)))
    assert records["quiet"]["exit"] == 0 and records["broken"]["exit"] != 0
    assert records["broken"]["command"] == (f"SIGNOFF_CORNER=ss python3 -m lifelinerx.no_such_bench --workdir "
                                            f"{tmp_path / 'broken'}")
    assert "Zen" in (tmp_path / "quiet" / "printed.txt").read_text()
    assert json.loads((tmp_path / "runs.json").read_text()) == records
    with pytest.raises(budget.BudgetError, match="broken"):
        budget.read_runs(tmp_path, runs[1:])
    with pytest.raises(budget.BudgetError, match="anything"):
        budget.read_runs(tmp_path, runs[:1])


def test_streams_must_hold_every_run_once(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.execute_all(tmp_path, budget.RUNS, (("lane_tt",), ("slice_ss", "trim_ss", "loop_ss")))
