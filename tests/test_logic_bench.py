# ------------------------------------------------------------------------------------------
# test_logic_bench.py   records, expected codes, bit packing and the stand-in
# ------------------------------------------------------------------------------------------
import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tb"))
import checks  # noqa: E402
import link  # noqa: E402
import standin  # noqa: E402
import test_lrx_logic as cases  # noqa: E402


# ------------------------------------------------------------------------------------------
# records of checks
# ------------------------------------------------------------------------------------------
def write_record(path, passed):
    path.write_text(json.dumps({"case": "x", "values": {},
                                "checks": [{"name": f"c{k}", "passed": value, "value": None,
                                            "expected": None} for k, value in enumerate(passed)]}))
    return path


def test_failures_counts_every_failed_check(tmp_path):
    first = write_record(tmp_path / "a.json", [True, False, False])
    second = write_record(tmp_path / "b.json", [True])
    assert checks.failures([first, second]) == 2
    assert checks.failures([second, first]) == 2


def test_missing_or_garbled_record_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": [{"name": "x", "passed": "yes"}]}')
    empty = tmp_path / "empty.json"
    empty.write_text('{"checks": []}')
    for path in (tmp_path / "missing.json", garbled, empty):
        with pytest.raises(checks.CheckError):
            checks.read_record(path)
    assert checks.failures([tmp_path / "missing.json", garbled, empty]) == 3


def test_record_is_written_when_a_case_stops(tmp_path):
    record = checks.Record(tmp_path / "r.json", "case")
    try:
        record.check("first", True)
        raise RuntimeError("stopped")
    except RuntimeError as error:
        record.check("ran", False, repr(error))
    finally:
        record.write()
    assert checks.failures([tmp_path / "r.json"]) == 1


# ------------------------------------------------------------------------------------------
# expected codes
# ------------------------------------------------------------------------------------------
def test_limit_code_known_answer():
    assert checks.limit_code(SimpleNamespace(linear_limit_ps=18.0, eoff_step_ps=0.2)) == 90
    assert checks.limit_code(SimpleNamespace(linear_limit_ps=18.0, eoff_step_ps=0.1)) == 180
    for bad in (0.0, float("nan"), -0.2):
        with pytest.raises(checks.CheckError):
            checks.limit_code(SimpleNamespace(linear_limit_ps=18.0, eoff_step_ps=bad))


def test_expected_taps_sign_and_scale():
    model = SimpleNamespace(tap_step_ps=0.14)
    sampler = SimpleNamespace(cursors=lambda codes: {"h0": 10.0, "h1": 1.4, "h2": -0.7, "pre": 0.0})
    tap1, tap2 = checks.expected_taps(model, sampler, {})
    assert tap1 == pytest.approx(42.0)
    assert tap2 == pytest.approx(27.0)


def test_model_without_its_figures_fails_the_check(tmp_path):
    record = checks.Record(tmp_path / "r.json", "case")
    bare = SimpleNamespace()
    assert cases.expect(record, "limit_code", lambda: checks.limit_code(bare)) is None
    assert cases.expect(record, "step", lambda: 2 * 45) == 90
    record.write()
    assert checks.failures([tmp_path / "r.json"]) == 1
    assert record.checks[0]["name"] == "limit_code"


def test_largest_sample_adds_magnitudes():
    sampler = SimpleNamespace(cursors=lambda codes: {"h0": 10.0, "h1": -2.5, "h2": 1.0, "pre": -0.5})
    assert checks.largest_sample(sampler, {}) == pytest.approx(14.0)


# ------------------------------------------------------------------------------------------
# driver and stand-in
# ------------------------------------------------------------------------------------------
def test_first_bit_in_time_is_bit_zero():
    assert link.pack([1, 0, 0, 0, 0, 0, 0, 0]) == 1
    assert link.pack([0, 0, 0, 0, 0, 0, 0, 1]) == 128
    assert link.pack([0, 1, 0, 0, 0, 0, 0, 0]) == 2


def test_unknown_output_bits_are_counted():
    def port(text):
        return SimpleNamespace(value=text)
    dut = SimpleNamespace(**{name: port("0") for name in link.OUTPUTS})
    assert link.unknown_bits(dut) == 0
    dut.trim_a = port("1x0z0000")
    dut.reg_rdata = port("Z" * 16)
    assert link.unknown_bits(dut) == 18


def test_standin_offset_lands_on_its_own_half():
    model = standin.StandinModel.load(CASES / "standin_tt.toml")
    sampler = model.sampler("long", seed=3)
    codes = {"ctle": 0, "gain": 7, "tap1": 32, "tap2": 32, "trim_a": 0, "trim_b": 255,
             "err_a": 128, "err_b": 128}
    d, _ = sampler.idle(codes, 256)
    # trim code 0 pulls half A 32 ps low and code 255 pushes half B 31.75 ps high
    assert not d[0::2].any()
    assert d[1::2].all()


def test_standin_error_decision_follows_its_offset_code():
    model = standin.StandinModel.load(CASES / "standin_tt.toml")
    sampler = model.sampler("short", seed=4)
    codes = {"ctle": 7, "gain": 3, "tap1": 32, "tap2": 32, "trim_a": 128, "trim_b": 128,
             "err_a": 0, "err_b": 255}
    bits = np.tile([1, 1, 0, 0], 64)
    d, e = sampler.data(codes, bits)
    # code 0 sets half A's threshold 24 ps low, below its zeros; 255 sets half B's above its ones
    assert np.array_equal(d, bits)
    assert e[0::2].all()
    assert not e[1::2].any()


def test_standin_levels_known_answer():
    model = standin.StandinModel.load(CASES / "standin_tt.toml")
    sampler = model.sampler("long", seed=1)
    levels = sampler.cursors({"ctle": 0, "gain": 7})
    assert levels["h0"] == pytest.approx(26.0)
    assert levels["h1"] == pytest.approx(26.0 * 0.45)
    lower = sampler.cursors({"ctle": 0, "gain": 3})
    assert lower["h0"] == pytest.approx(26.0 * 10 ** (-6 / 20))


def test_standin_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(standin.StandinError):
        standin.StandinModel.load(tmp_path / "nokit.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[slice]\nlinear_limit_ps = 18.0\n")
    with pytest.raises(standin.StandinError):
        standin.StandinModel.load(garbled)
