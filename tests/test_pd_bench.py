# ------------------------------------------------------------------------------------------
# test_pd_bench.py   known answers for the PD decision and lock bench
# ------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from lifelinerx import corner as corners
from lifelinerx import spice

ROOT = Path(__file__).resolve().parent.parent

# plain cross-coupled NAND arbiter with an SR latch: regrants the input still high
PLAIN_ARBITER = """
.subckt lrx_pd a b d d_b vdd vss
Nna1 wa a  na  vss nmos_slvt nfin=2
Nna2 na wb vss vss nmos_slvt nfin=2
Npa1 wa a  vdd vdd pmos_slvt nfin=1
Npa2 wa wb vdd vdd pmos_slvt nfin=1
Nnb1 wb b  nb  vss nmos_slvt nfin=2
Nnb2 nb wa vss vss nmos_slvt nfin=2
Npb1 wb b  vdd vdd pmos_slvt nfin=1
Npb2 wb wa vdd vdd pmos_slvt nfin=1
Nq1  d   wa  q1  vss nmos_slvt nfin=2
Nq2  q1  d_b vss vss nmos_slvt nfin=2
Nq3  d   wa  vdd vdd pmos_slvt nfin=2
Nq4  d   d_b vdd vdd pmos_slvt nfin=2
Nb1  d_b wb  b1  vss nmos_slvt nfin=2
Nb2  b1  d   vss vss nmos_slvt nfin=2
Nb3  d_b wb  vdd vdd pmos_slvt nfin=2
Nb4  d_b d   vdd vdd pmos_slvt nfin=2
.ends
"""


def cell(name):
    return (ROOT / "spice" / f"{name}.sp").read_text()


def run_bench(pd, workdir, tap=None):
    lines = (ROOT / "benches" / "pd.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"^\s*\.include\b", line, re.I)]
    cells = [pd, cell("lrx_tap") if tap is None else tap, cell("lrx_deser"), cell("lrx_clkbuf")]
    netlist = "\n".join([lines[0], corners.get("tt").header(), *cells, *body, ""])
    return spice.figures(spice.run(netlist, workdir, "pd"))


def test_real_pd_decides_and_holds(tmp_path):
    found = run_bench(cell("lrx_pd"), tmp_path)
    assert found["decision_errors"] == 0
    assert found["lock_flips"] == 0
    # 34.2 ps at tt under the loads of lrx_half
    assert 25 < found["resolve_ps"] < 50


def test_instants_follow_the_lane(tmp_path):
    found = run_bench(cell("lrx_pd"), tmp_path)
    # half a period less the tap's output inverter, one period less the launch path at ss, and
    # one period less the time from tap 2 to data_b
    assert 70 < found["tap1_instant_ps"] < 83.35
    assert 75 < found["capture_instant_ps"] < 95
    assert 100 < found["tap2_instant_ps"] < 130


@pytest.mark.parametrize("heavy_pass", ["on_set", "on_clear"])
def test_heavy_load_in_either_pass_is_the_worst(tmp_path, heavy_pass):
    light = run_bench(cell("lrx_pd"), tmp_path / "light")
    tap = (ROOT / "tests" / "cases" / f"pd_tap_load_{heavy_pass}.sp").read_text()
    heavy = run_bench(cell("lrx_pd"), tmp_path / "heavy", tap)
    assert heavy["resolve_ps"] > 2 * light["resolve_ps"]
    assert heavy["decision_errors"] >= 1


def test_plain_arbiter_flips_on_skewed_fall(tmp_path):
    found = run_bench(PLAIN_ARBITER, tmp_path)
    assert found["lock_flips"] >= 1


def test_swapped_inputs_give_every_decision_wrong(tmp_path):
    swapped = cell("lrx_pd").replace(
        ".subckt lrx_pd a b d d_b vdd vss", ".subckt lrx_pd b a d d_b vdd vss")
    found = run_bench(swapped, tmp_path)
    assert found["decision_errors"] == 5


def test_missing_pd_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("", tmp_path)


def test_missing_tap_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(cell("lrx_pd"), tmp_path, tap="")
