# ------------------------------------------------------------------------------------------
# test_frontend_benches.py   known answers for the ctle and term decks
# ------------------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from lifelinerx import corner as corners
from lifelinerx import spice

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


def deck_with_cells(name, cells):
    """The bench body with stub cells in place of the front end."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"^\s*\.include\b", line, re.I)]
    return "\n".join([lines[0], corners.get("tt").header(), cells, *body, ""])


def run_deck(name, cells, tmp_path):
    return spice.figures(spice.run(deck_with_cells(name, cells), tmp_path, name))


# ---- stub cells ----

TERM_WIRE = """
.subckt lrx_term pad_p pad_n in_p in_n cal_en vdd vss
rtp pad_p vss 1g
rtn pad_n vss 1g
rwp pad_p in_p 1m
rwn pad_n in_n 1m
.ends
"""

# Peaking stub: a 10 ohm divider whose top arm gains 2.65 pF (a 6 GHz corner) when code3
# is high, so code 15 peaks by 20 log10(|(1 + j) / (2 + j)| / 0.5) = 2.04 dB and code 0 by 0.
# The switch is a level-1 MOSFET because ngspice leaves a voltage-controlled switch open in AC.
CTLE_STUB = """
.subckt lrx_ctle in_p in_n out_p out_n code0 code1 code2 code3 vdd vss
r1p in_p out_p 10
r1n in_n out_n 10
r2p out_p vtrip 10
r2n out_n vtrip 10
cp in_p xp 2652.58f
cn in_n xn 2652.58f
mp xp code3 out_p vss swmod w=1 l=1e-4
mn xn code3 out_n vss swmod w=1 l=1e-4
.model swmod nmos level=1 vto=0.1 kp=1
bt vtrip vss v = {TRIP}
.ends
"""

TIA_WIRE = """
.subckt lrx_tia in_p in_n out_p out_n vdd vss
rfp in_p out_p 1m
rfn in_n out_n 1m
.ends
.subckt lrx_vcdl ck vrx_p vrx_n dfe ref vdd vss
rd dfe vss 1k
rr ref vss 1k
rc ck vss 1k
.ends
"""


def ctle_cells(trip):
    return TERM_WIRE + CTLE_STUB.replace("{TRIP}", trip) + TIA_WIRE


def term_cells(side):
    return f"""
.subckt lrx_term pad_p pad_n in_p in_n cal_en vdd vss
{side}
rbp in_p vss 1k
rbn in_n vss 1k
.ends
.subckt lrx_ctle in_p in_n out_p out_n code0 code1 code2 code3 vdd vss
rp out_p vss 1k
rn out_n vss 1k
cw vtrip vss 1f
rw vtrip vss 1k
.ends
""" + TIA_WIRE


def return_loss(z_side):
    gamma = (2 * z_side - 100) / (2 * z_side + 100)
    return -20 * np.log10(np.abs(gamma))


# ---- ctle deck ----

def test_ctle_peaking_known_divider(tmp_path):
    found = run_deck("ctle", ctle_cells("0.30"), tmp_path)
    assert found["peak_max_db"] == pytest.approx(2.041, abs=0.02)
    assert found["peak_min_db"] == pytest.approx(0.0, abs=0.01)
    assert found["dc_gain_c0"] == pytest.approx(0.5, rel=1e-3)
    assert found["gain6g_c15"] == pytest.approx(0.6325, rel=2e-3)
    assert found["gain6g_c0"] == pytest.approx(0.5, rel=2e-3)


@pytest.mark.parametrize("trip", ["0.30 + 0.02 * v(code0) / 0.7", "0.32 - 0.02 * v(code0) / 0.7"])
def test_ctle_common_mode_worst_in_both_orders(tmp_path, trip):
    # Each output rests 10/70 of VDD/2 - vtrip above vtrip behind the 50 ohm driver.
    found = run_deck("ctle", ctle_cells(trip), tmp_path)
    assert found["vrx_cm_err_mv"] == pytest.approx(1000 * 0.05 / 7, abs=0.02)


def test_ctle_missing_trip_node_fails(tmp_path):
    cells = ctle_cells("0.30").replace("vtrip", "vref")
    with pytest.raises(spice.SpiceError):
        run_deck("ctle", cells, tmp_path)


# ---- term deck ----

def test_term_flat_mismatch(tmp_path):
    found = run_deck("term", term_cells("rtp pad_p vss 75\nrtn pad_n vss 75"), tmp_path)
    assert found["rl_min_db"] == pytest.approx(20 * np.log10(5), abs=0.01)


def test_term_worst_at_top_of_band(tmp_path):
    side = "rtp pad_p vss 50\nrtn pad_n vss 50\ncpp pad_p vss 300f\ncpn pad_n vss 300f"
    found = run_deck("term", term_cells(side), tmp_path)
    omega = 2 * np.pi * 6e9
    assert found["rl_min_db"] == pytest.approx(return_loss(50 / (1 + 1j * omega * 50 * 300e-15)), abs=0.02)
    assert found["pad_load_ff"] == pytest.approx(300, rel=0.01)


def test_term_worst_at_bottom_of_band(tmp_path):
    side = ("rtp pad_p vss 100\nrtn pad_n vss 100\n"
            "rsp pad_p mp 50\ncsp mp vss 1p\nrsn pad_n mn 50\ncsn mn vss 1p")
    found = run_deck("term", term_cells(side), tmp_path)
    omega = 2 * np.pi * 100e6
    z_branch = 50 + 1 / (1j * omega * 1e-12)
    z_side = 100 * z_branch / (100 + z_branch)
    assert found["rl_min_db"] == pytest.approx(return_loss(z_side), abs=0.02)


def test_term_missing_cell_fails(tmp_path):
    cells = term_cells("rtp pad_p vss 50\nrtn pad_n vss 50").replace(".subckt lrx_ctle", ".subckt lrx_ctlx")
    with pytest.raises(spice.SpiceError):
        run_deck("term", cells, tmp_path)
