# ------------------------------------------------------------------------------------------
# test_logic_bench.py   records, expected codes, bit packing and the stand-in
# ------------------------------------------------------------------------------------------
import json
import re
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
    assert checks.failures([tmp_path / "r.json"]) == 2


def test_case_cancelled_with_passing_checks_still_fails(tmp_path):
    record = checks.Record(tmp_path / "r.json", "case")
    record.check("first", True)
    record.write()
    assert checks.failures([tmp_path / "r.json"]) == 1
    record.done()
    record.write()
    assert checks.failures([tmp_path / "r.json"]) == 0


# ------------------------------------------------------------------------------------------
# expected codes
# ------------------------------------------------------------------------------------------
class LinearModel:
    """A model with an even error-offset step and a slice that saturates above its limit."""

    def __init__(self, limit=18.0, step=0.2, zero=0.0, phase=None):
        self.limit, self.step, self.zero, self.phase = limit, step, zero, phase
        self.asked = []

    def static(self, u):
        return min(u, self.limit * 1.1)

    def error_code(self, level):
        return int(np.clip(np.rint(128 + (level - self.zero) / self.step), 0, 255))

    def default_phase(self, channel):
        return self.phase

    def cursor_time(self, channel, ctle, gain):
        return 40.0 + ctle

    def taps_for(self, channel, codes, phase):
        self.asked.append(phase)
        return (45, 20)

    def peak_sample(self, channel, codes, phase):
        self.asked.append(phase)
        return 17.0

    def data_level(self, channel, codes):
        self.asked.append(codes["phase_ps"])
        return 12.0


CODES = {"ctle": 9, "gain": 3, "tap1": 32, "tap2": 32, "trim_a": 128, "trim_b": 128,
         "err_a": 128, "err_b": 128}


def test_limit_code_known_answer():
    assert checks.limit_code(LinearModel(step=0.2)) == 90
    assert checks.limit_code(LinearModel(step=0.15)) == 120
    # a zero away from code 128 leaves the distance in codes unchanged
    assert checks.limit_code(LinearModel(step=0.2, zero=-3.0)) == 90
    for bad in (LinearModel(limit=0.0), LinearModel(limit=float("nan")), LinearModel(limit=float("inf"))):
        with pytest.raises(checks.CheckError):
            checks.limit_code(bad)


def test_limit_beyond_the_error_offset_range_is_flagged():
    assert checks.limit_reachable(LinearModel(step=0.2))
    # 0.1 ps a code reaches 12.7 ps above zero, short of the 18 ps limit
    assert not checks.limit_reachable(LinearModel(step=0.1))
    assert checks.limit_code(LinearModel(step=0.1)) == 127


def test_expected_codes_known_answer():
    model = LinearModel()
    assert checks.expected_taps(model, "long", CODES) == (45.0, 20.0)
    assert checks.largest_sample(model, "long", CODES) == (17.0, 18.0)
    assert checks.expected_dlev(model, "long", CODES) == 60
    assert checks.expected_dlev(LinearModel(step=0.4), "long", CODES) == 30


def test_phase_is_the_models_own_or_its_cursor():
    stored = LinearModel(phase=12.5)
    checks.expected_taps(stored, "long", CODES)
    assert stored.asked == [12.5]
    bare = LinearModel()
    checks.largest_sample(bare, "short", CODES)
    assert bare.asked == [49.0]
    # the data level reads its phase from the codes, in ps
    checks.expected_dlev(stored, "long", CODES)
    assert stored.asked[-1] == pytest.approx(12.5e12)


# ------------------------------------------------------------------------------------------
# driver and stand-in
# ------------------------------------------------------------------------------------------
def test_first_bit_in_time_is_bit_zero():
    assert link.pack([1, 0, 0, 0, 0, 0, 0, 0]) == 1
    assert link.pack([0, 0, 0, 0, 0, 0, 0, 1]) == 128
    assert link.pack([0, 1, 0, 0, 0, 0, 0, 0]) == 2


def decoded_addresses(text):
    """Addresses that lrx_regs decodes: its named registers, the eight time-outs and the
    start table."""
    named = {name: int(value, 16) for name, value in
             re.findall(r"localparam logic \[7:0\] (\w+)\s*= 8'h([0-9a-fA-F]{2});", text)}
    if "TIMEOUT_FIRST" not in named or "LOCK_TIMEOUT" not in named:
        raise ValueError("no register addresses found")
    first = named.pop("TIMEOUT_FIRST")
    found = set(named.values()) | set(range(first, named["LOCK_TIMEOUT"]))
    if "TABLE_FIRST" in named:
        found |= set(range(named.pop("TABLE_FIRST"), named["TABLE_LAST"] + 1))
    return found


def test_driver_register_map_matches_the_rtl():
    rtl = decoded_addresses((ROOT / "rtl" / "lrx_regs.sv").read_text())
    assert set(link.REG.values()) == rtl
    assert len(link.REG) == len(rtl)
    # 0x22 is unused, 0x2f holds the calibrated trims, and the start table is four entries
    assert 0x22 not in rtl
    assert link.REG["data_trims"] == 0x2f
    assert {0x40, 0x41, 0x42, 0x43} <= rtl and 0x44 not in rtl


def test_register_map_known_answer_and_garbled_source():
    text = ("localparam logic [7:0] TIMEOUT_FIRST  = 8'h12;\n"
            "localparam logic [7:0] LOCK_TIMEOUT   = 8'h14;\n"
            "localparam logic [7:0] STATUS         = 8'h20;\n")
    assert decoded_addresses(text) == {0x12, 0x13, 0x14, 0x20}
    table = text + ("localparam logic [7:0] TABLE_FIRST    = 8'h40;\n"
                    "localparam logic [7:0] TABLE_LAST     = 8'h42;\n")
    assert decoded_addresses(table) == {0x12, 0x13, 0x14, 0x20, 0x40, 0x41, 0x42}
    with pytest.raises(ValueError):
        decoded_addresses("localparam logic [7:0] STATUS = 8'h20;\n")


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
    levels = model.cursors("long", {"ctle": 0, "gain": 7})
    assert levels["h0"] == pytest.approx(26.0)
    assert levels["h1"] == pytest.approx(26.0 * 0.45)
    lower = model.cursors("long", {"ctle": 0, "gain": 3})
    assert lower["h0"] == pytest.approx(26.0 * 10 ** (-6 / 20))
    codes = {"ctle": 0, "gain": 3}
    # h1 of 5.86 ps and h2 of 1.17 ps at 0.14 ps a tap code: tap 1 rails at 63
    assert model.taps_for("long", codes, None) == (63, 40)
    assert model.peak_sample("long", codes, None) == pytest.approx(lower["h0"] * 1.64)
    assert checks.limit_code(model) == 90


def test_standin_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(standin.StandinError):
        standin.StandinModel.load(tmp_path / "nokit.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[slice]\nlinear_limit_ps = 18.0\n")
    with pytest.raises(standin.StandinError):
        standin.StandinModel.load(garbled)
