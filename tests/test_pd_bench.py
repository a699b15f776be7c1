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


def run_bench(cells, workdir):
    lines = (ROOT / "benches" / "pd.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"^\s*\.include\b", line, re.I)]
    netlist = "\n".join([lines[0], corners.get("tt").header(), cells, *body, ""])
    return spice.figures(spice.run(netlist, workdir, "pd"))


def test_real_pd_decides_and_holds(tmp_path):
    found = run_bench((ROOT / "spice" / "lrx_pd.sp").read_text(), tmp_path)
    assert found["decision_errors"] == 0
    assert found["lock_flips"] == 0
    assert 5 < found["resolve_ps"] < 80


def test_plain_arbiter_flips_on_skewed_fall(tmp_path):
    found = run_bench(PLAIN_ARBITER, tmp_path)
    assert found["lock_flips"] >= 1


def test_swapped_inputs_give_every_decision_wrong(tmp_path):
    swapped = (ROOT / "spice" / "lrx_pd.sp").read_text().replace(
        ".subckt lrx_pd a b d d_b vdd vss", ".subckt lrx_pd b a d d_b vdd vss")
    found = run_bench(swapped, tmp_path)
    assert found["decision_errors"] == 5


def test_missing_pd_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench("", tmp_path)
