# ------------------------------------------------------------------------------------------
# test_crossed.py   crossed corners and their deck runs
# ------------------------------------------------------------------------------------------
import pytest

from lifelinerx import crossed
from lifelinerx import spice


# ---- corners from the locked table ----

def test_slow_cold_takes_fast_temperature():
    corner = crossed.crossing("ss-cold")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 0.665, 0.0)
    assert (corner.res_scale, corner.cap_scale) == (1.1, 1.1)


def test_fast_hot_takes_slow_supply_and_temperature():
    corner = crossed.crossing("ff-hot-low")
    assert (corner.process, corner.vdd, corner.temp) == ("ff", 0.665, 105.0)
    assert (corner.res_scale, corner.cap_scale) == (0.9, 0.9)


def test_passives_swap_against_transistors():
    slow = crossed.crossing("ss-rc-low")
    fast = crossed.crossing("ff-rc-high")
    assert (slow.process, slow.vdd, slow.temp, slow.res_scale, slow.cap_scale) == (
        "ss", 0.665, 105.0, 0.9, 0.9)
    assert (fast.process, fast.vdd, fast.temp, fast.res_scale, fast.cap_scale) == (
        "ff", 0.735, 0.0, 1.1, 1.1)


def test_header_carries_crossing():
    header = crossed.crossing("ss-rc-low").header()
    assert "7nm_SS.pm" in header
    assert ".temp 105" in header
    assert ".param res_scale=0.9" in header and ".param cap_scale=0.9" in header


def test_locked_corner_passes_through():
    assert crossed.crossing("tt") == crossed.corners.get("tt")


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        crossed.crossing("sf-cold")
    assert crossed.main(["benches/term.sp", "--corner", "sf-cold"]) == 1


# ---- deck runs ----

DECK = """crossed-corner test deck
.include ../spice/lrx_term.sp
vs a 0 {vdd}
rl a 0 {1k*res_scale}
.control
op
let ima = -1000 * i(vs)
echo "ima = $&ima"
.endc
.end
"""


def test_deck_sees_crossed_supply_and_resistor(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text(DECK)
    found = crossed.run_deck(deck, crossed.crossing("ss-rc-low"), tmp_path / "run")
    assert found["ima"] == pytest.approx(0.665 / 0.9, rel=1e-6)
    found = crossed.run_deck(deck, crossed.crossing("ff-rc-high"), tmp_path / "run")
    assert found["ima"] == pytest.approx(0.735 / 1.1, rel=1e-6)


def test_deck_without_figures_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text(DECK.replace('echo "ima = $&ima"', ""))
    with pytest.raises(spice.SpiceError):
        crossed.run_deck(deck, crossed.crossing("ss-cold"), tmp_path / "run")


def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(DECK.replace("{vdd}", "{vdd_missing}"))
    with pytest.raises(spice.SpiceError):
        crossed.run_deck(deck, crossed.crossing("ss-cold"), tmp_path / "run")


def test_missing_deck_fails(tmp_path):
    assert crossed.main([str(tmp_path / "none.sp"), "--corner", "ss-cold",
                         "--workdir", str(tmp_path / "run")]) == 1
