# ------------------------------------------------------------------------------------------
# test_ramp.py   ramp-lock search and its readings
# ------------------------------------------------------------------------------------------
import pytest

from lifelinerx import ramp, spice

GOOD_LOG = """
half_period_ps = 82.46
replica_delay_ps = 81.90
race_ps = -0.56
ramp_start_v = 0.6955
slow_reads = 3
slow_late = 0
slow_early = 3
slow_invalid = 0
replica_fired = 3
ramp_run_complete = 1
"""


def log_with(**changes):
    lines = []
    for line in GOOD_LOG.strip().splitlines():
        name = line.split("=")[0].strip()
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------
# bisection
# ------------------------------------------------------------------------------------------
def threshold_decision(first_late, calls):
    def is_late(code):
        calls.append(code)
        return code >= first_late
    return is_late


def test_bisection_known_answer():
    calls = []
    assert ramp.bisect(threshold_decision(37, calls)) == 37
    assert calls == [32, 48, 40, 36, 38, 37]


@pytest.mark.parametrize("first_late", [0, 1, 2, 31, 32, 33, 62, 63, 64])
def test_bisection_finds_every_boundary(first_late):
    calls = []
    assert ramp.bisect(threshold_decision(first_late, calls)) == first_late
    # 65 outcomes: a seventh run tells code 0 early from code 0 late
    assert len(calls) == (7 if first_late < 2 else 6)


def test_bisection_reads_both_codes_of_the_dither():
    calls = []
    ramp.bisect(threshold_decision(21, calls))
    assert {20, 21} <= set(calls)


def test_swapped_decision_does_not_give_the_boundary():
    calls = []
    assert ramp.bisect(lambda code: code < 37) != 37


def test_lock_figures_in_range():
    assert ramp.lock_figures(37) == {"locked_code": 37, "spare_low": 36, "spare_high": 26}
    assert ramp.lock_figures(2) == {"locked_code": 2, "spare_low": 1, "spare_high": 61}


def test_lock_on_the_low_rail():
    assert ramp.lock_figures(0) == {"locked_code": 0, "spare_low": -1, "spare_high": 63}


def test_lock_on_the_high_rail():
    assert ramp.lock_figures(64) == {"locked_code": 63, "spare_low": 63, "spare_high": -1}


@pytest.mark.parametrize("first_late", [-1, 65])
def test_lock_outside_the_bank_fails(first_late):
    with pytest.raises(ramp.RampError):
        ramp.lock_figures(first_late)


# ------------------------------------------------------------------------------------------
# readings
# ------------------------------------------------------------------------------------------
def test_early_reading():
    found = ramp.reading(spice.figures(GOOD_LOG))
    assert found["late"] is False
    assert found["delay_ps"] == pytest.approx(81.90)
    assert found["race_ps"] == pytest.approx(-0.56)


def test_late_reading_without_an_edge():
    text = log_with(slow_late=3, slow_early=0, replica_fired=0, replica_delay_ps=None, race_ps=None)
    found = ramp.reading(spice.figures(text))
    assert found["late"] is True and found["fired"] == 0


@pytest.mark.parametrize("name", list(ramp.NEEDED))
def test_missing_figure_fails(name):
    with pytest.raises(ramp.RampError):
        ramp.reading(spice.figures(log_with(**{name: None})))


def test_unresolved_read_leaves_the_majority():
    text = log_with(slow_late=2, slow_early=0, slow_invalid=1)
    found = ramp.reading(spice.figures(text))
    assert found["late"] is True and found["unresolved"] == 1
    text = log_with(slow_late=0, slow_early=2, slow_invalid=1)
    assert ramp.reading(spice.figures(text))["late"] is False


@pytest.mark.parametrize("changes", [{"slow_late": 1}, {"slow_late": 4}, {"slow_reads": 0},
                                     {"slow_reads": 2.5}, {"slow_invalid": 1}, {"slow_early": -1},
                                     {"slow_late": 1, "slow_early": 1, "slow_invalid": 1},
                                     {"slow_late": 0, "slow_early": 0, "slow_invalid": 3},
                                     {"ramp_run_complete": 0}, {"replica_delay_ps": None}])
def test_inconsistent_reading_fails(changes):
    with pytest.raises(ramp.RampError):
        ramp.reading(spice.figures(log_with(**changes)))


def test_garbled_output_fails():
    text = GOOD_LOG.replace("slow_late = 0", "slow_late = 0.0.0").replace("slow_reads = 3", "slow_reads 3")
    with pytest.raises((ValueError, ramp.RampError)):
        ramp.reading(spice.figures(text))


def test_empty_output_fails():
    with pytest.raises(ramp.RampError):
        ramp.reading(spice.figures(""))


# ------------------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------------------
DECK = """title line
.include ../spice/lrx_ramp.sp
.param wire_scale=1
.param r0=0 r1=0 r2=0 r3=0 r4=0 r5=0
.param vcm_offset=0 other=5
vdd vdd 0 {vdd}
"""


def test_deck_takes_the_code_and_drops_its_includes():
    text = ramp.netlist(DECK, "* header", "* cells", ramp.code_parameters(37, 0.02))
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert ".param r0=1 r1=0 r2=1 r3=0 r4=0 r5=1" in lines
    assert ".param vcm_offset=0.02 other=5" in lines
    assert not any(line.startswith(".include") for line in lines)
    assert [line for line in lines if "wire_scale" in line] == [".param wire_scale=1"]


def test_deck_without_a_code_bit_fails():
    with pytest.raises(ramp.RampError):
        ramp.netlist(DECK.replace(" r5=0", ""), "* header", "* cells", ramp.code_parameters(0))


@pytest.mark.parametrize("code", [-1, 64])
def test_code_outside_the_bank_fails(code):
    with pytest.raises(ramp.RampError):
        ramp.code_parameters(code)


def test_missing_ngspice_output_fails(monkeypatch, tmp_path):
    def no_output(netlist, workdir, name):
        raise spice.SpiceError(f"no log in {workdir}")
    monkeypatch.setattr(spice, "run", no_output)
    with pytest.raises(spice.SpiceError):
        ramp.search(tmp_path, "* header", "* cells", DECK)


def test_search_on_a_synthetic_replica(monkeypatch, tmp_path):
    def replica(netlist, workdir, name):
        code = int(name[-2:])
        late = code >= 21
        return log_with(slow_late=3 if late else 0, slow_early=0 if late else 3,
                        replica_delay_ps=70 + code * 0.6)
    monkeypatch.setattr(spice, "run", replica)
    figures, found = ramp.search(tmp_path, "* header", "* cells", DECK)
    assert figures["locked_code"] == 21 and figures["spare_low"] == 20 and figures["spare_high"] == 42
    assert figures["replica_delay_ps"] == pytest.approx(70 + 21 * 0.6)
    assert len(found) == 6


def test_command_fails_on_a_missing_deck(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ramp, "DECK", tmp_path / "absent.sp")
    assert ramp.main(["--workdir", str(tmp_path)]) == 1
    assert "ramp:" in capsys.readouterr().err


def test_search_on_the_low_rail_reports_the_miss(monkeypatch, tmp_path):
    def replica(netlist, workdir, name):
        return log_with(slow_late=3, slow_early=0, replica_fired=0, replica_delay_ps=None, race_ps=None)
    monkeypatch.setattr(spice, "run", replica)
    figures, found = ramp.search(tmp_path, "* header", "* cells", DECK)
    assert figures["locked_code"] == 0 and figures["spare_low"] == -1
    assert "replica_delay_ps" not in figures
    assert sorted(found) == [0, 1, 2, 4, 8, 16, 32]
