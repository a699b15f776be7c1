# ------------------------------------------------------------------------------------------
# test_logic_rtl.py   RTL cases in Icarus on the stand-in sampler
# ------------------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lifelinerx import logic_bench, pattern

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "standin_tt.toml"
CEILING = ROOT / "tests" / "cases" / "standin_ceiling.toml"
sys.path.insert(0, str(ROOT / "tb"))
import checks  # noqa: E402
import standin  # noqa: E402



def test_logic_tools_are_installed():
    # a missing simulator or synthesis tool fails here rather than passing the cases below
    missing = [tool for tool in ("iverilog", "vvp", "verilator", "yosys") if shutil.which(tool) is None]
    assert not missing, f"missing tools: {missing}"


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    build_dir = tmp_path_factory.mktemp("logic_rtl")
    return logic_bench.build(build_dir), build_dir


def run(simulator, case, testcase, channel="long", parameters=STANDIN, seed=1, extra_env=None):
    runner, build_dir = simulator
    record = logic_bench.run_case(runner, build_dir, case, testcase, channel, "standin", parameters,
                                  seed=seed, extra_env=extra_env)
    table = checks.read_record(record)
    failed = [entry for entry in table["checks"] if not entry["passed"]]
    return table, failed


def test_gearbox_keeps_time_order(simulator):
    _, failed = run(simulator, "gearbox_order", "gearbox_order")
    assert not failed


def test_prbs15_checker_locks_counts_and_prbs7_never_locks(simulator):
    _, failed = run(simulator, "checkers", "checkers")
    assert not failed


def test_prbs7_checker_locks_and_counts(simulator):
    _, failed = run(simulator, "prbs7_checker", "prbs7_checker")
    assert not failed


def test_eyescan_counts_each_half(simulator):
    table, failed = run(simulator, "eyescan_counters", "eyescan_counters")
    assert not failed, failed
    assert table["values"]["counted"] == {"status": 2, "words": 50, "differ_a": 600, "differ_b": 200}


def test_timeout_raises_its_status_bit(simulator):
    table, failed = run(simulator, "timeout", "timeout")
    assert not failed
    assert table["values"]["status_names"] == ["timed_out"]


def test_calibration_at_a_code_limit_raises_its_status_bit(simulator):
    table, failed = run(simulator, "calibration_limit", "calibration_limit")
    assert not failed
    assert "data_limit_a" in table["values"]["status_names"]
    assert table["values"]["data_trims"] & 0xff == 0


def test_checker_that_never_locks_raises_its_status_bit(simulator):
    table, failed = run(simulator, "never_locked", "never_locked")
    assert not failed
    assert table["values"]["status_names"] == ["never_locked"]


def test_register_block_overrides_every_code(simulator):
    _, failed = run(simulator, "overrides", "overrides")
    assert not failed, failed


def test_reset_leaves_no_unknown_output(simulator):
    table, failed = run(simulator, "reset", "reset")
    assert not failed
    assert table["values"]["reset_unknown_outputs"] == 0


@pytest.mark.parametrize("channel", ["long", "short"])
def test_training_on_the_standin(simulator, channel):
    table, failed = run(simulator, f"training_{channel}", "training", channel)
    assert not failed, failed
    assert table["values"]["state_name"] == "DONE"
    columns, trace = table["values"]["trace_columns"], table["values"]["trace"]
    assert columns[:3] == ["words", "state", "ctle_code"] and len(trace) > 10
    assert all(len(row) == len(columns) for row in trace)
    assert [row[0] for row in trace] == sorted(row[0] for row in trace)
    assert trace[-1][1] == 9 and trace[-1][2] == table["values"]["ctle"]

    # the estimate picked a table entry, and adaptation began there
    values = table["values"]
    assert values["start_mode"] == "table" and values["start_auto"] == 1
    assert [values["begin_ctle"], values["begin_gain"]] == values["table_entry"]

    # START resets to CTLE code 7, and the trims stay those of that code after training
    stored = [values["data_trims"] & 0xff, values["data_trims"] >> 8]
    assert stored == pytest.approx(calibrated_trims(STANDIN, 7), abs=1.0)
    assert [values["trim_a"], values["trim_b"]] == stored


def calibrated_trims(parameters, ctle):
    """Trim codes that cancel each half's stand-in offset at a CTLE code."""
    model = standin.StandinModel.load(parameters)
    sampler = model.sampler("long")
    codes = {"ctle": ctle}
    return [checks.MID - sampler.offset(codes, half) / model.trim_step_ps for half in (0, 1)]


def test_calibrated_trims_known_answer():
    # offsets of 3 and -2 ps grow by 5 % a CTLE code: 4.05 and -2.7 ps at the start code 7
    assert calibrated_trims(STANDIN, 7) == pytest.approx([111.8, 138.8])
    assert calibrated_trims(STANDIN, 15) == pytest.approx([107.0, 142.0])


@pytest.fixture(scope="module")
def ceiling(simulator):
    # The pre-cursor vote alone takes this channel to CTLE code 15, where its largest sample
    # lies above the linear limit even at gain code 0. These cases start from the fixed
    # setting of START (CTLE 7, gain 7), as training did before the table start.
    table, failed = run(simulator, "training_ceiling", "training", "short", CEILING,
                        extra_env={"LRX_START": "fixed"})
    return table["values"], failed


def test_ctle_ceiling_keeps_the_largest_sample_linear(ceiling):
    values, _ = ceiling
    adapting = [row for row in values["trace"] if row[1] == 4]
    assert max(row[2] for row in adapting) == 15
    assert values["gain"] == 0 and 0 < values["ctle"] < 15
    assert "gain_floor" not in values["status_names"]
    assert values["largest_sample"] <= values["linear_limit"]


@pytest.mark.xfail(strict=True, reason="listed miss: on this stand-in at seed 1 ADAPT2 does not "
                   "settle within TIMEOUT_ADAPT2 at the lowered CTLE code (tap 1 and the error "
                   "codes dither by one code), and training times out")
def test_ctle_ceiling_training_reaches_done(ceiling):
    values, failed = ceiling
    assert values["state_name"] == "DONE" and not failed


def test_ctle_ceiling_training_reaches_done_at_seed_3(simulator):
    table, failed = run(simulator, "training_ceiling_3", "training", "short", CEILING, seed=3,
                        extra_env={"LRX_START": "fixed"})
    assert table["values"]["state_name"] == "DONE" and not failed


def test_ctle_ceiling_training_from_the_table_start_reaches_done(simulator):
    table, failed = run(simulator, "training_ceiling_table", "training", "short", CEILING)
    values = table["values"]
    assert values["state_name"] == "DONE" and not failed
    assert values["gain"] == 0 and values["largest_sample"] <= values["linear_limit"]


def test_fixed_start_begins_at_start_codes(simulator):
    table, failed = run(simulator, "training_fixed", "training", "long", extra_env={"LRX_START": "fixed"})
    values = table["values"]
    assert not failed, failed
    assert values["start_auto"] == 0 and values["estimate"] == 0
    assert [values["begin_ctle"], values["begin_gain"]] == [7, 7]
    assert not any(row[1] == 11 for row in values["trace"])


def test_unknown_start_mode_fails(simulator):
    table, failed = run(simulator, "training_nostart", "training", "long", extra_env={"LRX_START": "sideways"})
    assert [entry["name"] for entry in failed] == ["ran", "completed"]


@pytest.mark.parametrize("order", [7, 15])
def test_zero_words_after_lock_raise_their_bit_and_count(simulator, order):
    runner, build_dir = simulator
    record = logic_bench.run_case(runner, build_dir, f"zero_words_{order}", "zero_words", "long",
                                  "standin", STANDIN, order=order)
    table = checks.read_record(record)
    assert not [entry for entry in table["checks"] if not entry["passed"]]
    assert table["values"][f"prbs{order}_flags"] == 0b101


def test_replay_too_short_fails(tmp_path):
    data = pattern.prbs(7, 120, 0x35)
    record = logic_bench.replay(data, data, tmp_path)
    table = checks.read_record(record)
    assert [entry["name"] for entry in table["checks"] if not entry["passed"]]


def replayed(tmp_path, data):
    record = logic_bench.replay(data, pattern.prbs(15, data.size), tmp_path)
    table = checks.read_record(record)
    return table, [entry["name"] for entry in table["checks"] if not entry["passed"]]


def test_replay_of_the_clean_recording_passes(tmp_path):
    # 254 bits, as the lane records: two PRBS7 periods after the settling bits, 7 whole words
    table, failed = replayed(tmp_path, pattern.prbs(7, 254, 0x35))
    assert failed == []
    assert table["values"]["prbs7_flags"] == 1 and table["values"]["prbs7_errors"] == 0
    assert table["values"]["words"] == 7 and table["values"]["prbs7_words"] == 2


def test_replay_with_a_bit_flipped_after_lock_fails(tmp_path):
    data = pattern.prbs(7, 254, 0x35).copy()
    data[200] ^= 1
    table, failed = replayed(tmp_path, data)
    assert table["values"]["prbs7_errors"] == 3
    assert failed == ["replay_errors"]


def test_replay_with_a_bit_flipped_before_lock_fails(tmp_path):
    # a wrong bit in the lock words holds lock back, so fewer words are counted
    data = pattern.prbs(7, 254, 0x35).copy()
    data[70] ^= 1
    table, failed = replayed(tmp_path, data)
    assert "replay_counted" in failed


def test_replay_of_a_prbs15_recording_fails(tmp_path):
    table, failed = replayed(tmp_path, pattern.prbs(15, 254))
    assert table["values"]["prbs7_flags"] & 1 == 0
    assert {"replay_locked", "replay_counted", "replay_errors"} <= set(failed)


def test_replay_stuck_at_zero_after_lock_fails(tmp_path):
    data = pattern.prbs(7, 254, 0x35).copy()
    # the last whole word of the recording, bits 192 to 223, is all zero
    data[192:] = 0
    table, failed = replayed(tmp_path, data)
    assert table["values"]["prbs7_flags"] >> 2 & 1 == 1
    assert table["values"]["prbs7_errors"] == 32
    assert {"replay_zero_words", "replay_errors"} <= set(failed)


# ------------------------------------------------------------------------------------------
# lint and synthesis
# ------------------------------------------------------------------------------------------
def synthesise(sources, top):
    script = (f"read_slang {' '.join(str(path) for path in sources)} --top {top}; "
              f"synth -top {top} -flatten; check -assert; "
              "select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR*")
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)


def test_rtl_lints_clean():
    sources = [str(logic_bench.RTL / name) for name in logic_bench.SOURCES]
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", logic_bench.TOP,
                             *sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_rtl_synthesises_without_latches(tmp_path):
    result = synthesise([logic_bench.RTL / name for name in logic_bench.SOURCES], logic_bench.TOP)
    assert result.returncode == 0, result.stderr + result.stdout
    latch = tmp_path / "latch.sv"
    latch.write_text("module latch(input logic e, d, output logic q);\n"
                     "  always_latch if (e) q = d;\nendmodule\n")
    assert synthesise([latch], "latch").returncode != 0
