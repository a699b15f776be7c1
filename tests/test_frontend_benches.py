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
.subckt lrx_term pad_p pad_n in_p in_n cal_en gain0 gain1 gain2 vdd vss
rtp pad_p vss 1g
rtn pad_n vss 1g
rwp pad_p in_p 1m
rwn pad_n in_n 1m
.ends
"""

# Peaking stub: a 10 ohm divider whose top arm gains 2.65 pF (a 6 GHz corner) when code3
# is high, so codes 8 to 15 peak by 20 log10(|(1 + j) / (2 + j)| / 0.5) = 2.04 dB and codes 0
# to 7 by 0. The switch is a level-1 MOSFET because ngspice leaves a voltage-controlled switch
# open in AC. The pair device and tail resistor only give the deck's probes something to read.
CTLE_STUB = """
.subckt lrx_ctle in_p in_n out_p out_n code0 code1 code2 code3 vdd vss
r1p in_p out_p 10
r1n in_n out_n 10
r2p out_p vt 10
r2n out_n vt 10
cp in_p xp 2652.58f
cn in_n xn 2652.58f
mp xp code3 out_p vss swmod w=1 l=1e-4
mn xn code3 out_n vss swmod w=1 l=1e-4
.model swmod nmos level=1 vto=0.1 kp=1
bt vt vss v = 0.30
Nip nd in_p sp vss nmos_slvt nfin=1
rnd vdd nd 1meg
rtp sp vss 1k
.ends
"""

TIA_WIRE = """
.subckt lrx_tia in_p in_n out_p out_n vdd vss
rfp in_p out_p 1m
rfn in_n out_n 1m
bt vtrip vss v = {TRIP}
.ends
.subckt lrx_vcdl ck vrx_p vrx_n dfe ref vdd vss
rd dfe vss 1k
rr ref vss 1k
rc ck vss 1k
.ends
"""


def ctle_cells(trip):
    return TERM_WIRE + CTLE_STUB + TIA_WIRE.replace("{TRIP}", trip)


def term_cells(side):
    return f"""
.subckt lrx_term pad_p pad_n in_p in_n cal_en gain0 gain1 gain2 vdd vss
{side}
rbp in_p vss 1k
rbn in_n vss 1k
.ends
.subckt lrx_ctle in_p in_n out_p out_n code0 code1 code2 code3 vdd vss
rp out_p vss 1k
rn out_n vss 1k
.ends
""" + TIA_WIRE.replace("{TRIP}", "0.3")


def return_loss(z_side):
    gamma = (2 * z_side - 100) / (2 * z_side + 100)
    return -20 * np.log10(np.abs(gamma))


# ---- ctle deck ----

def test_ctle_peaking_known_divider(tmp_path):
    found = run_deck("ctle", ctle_cells("0.30"), tmp_path)
    assert found["peak_max_db"] == pytest.approx(2.041, abs=0.02)
    assert found["peak_min_db"] == pytest.approx(0.0, abs=0.01)
    assert found["dc_gain_c0"] == pytest.approx(0.5, rel=1e-3)
    # code 8 is the first with code3 high, so a swapped bit order moves the step
    assert found["peak_db_code7"] == pytest.approx(0.0, abs=0.01)
    assert found["peak_db_code8"] == pytest.approx(2.041, abs=0.02)
    assert found["peak_db_code1"] == pytest.approx(0.0, abs=0.01)
    for code in range(8):
        assert found[f"pad_gain_code{code}"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("trip, error_mv", [("0.30", 50 / 7), ("0.34", 40 - 50 / 7)])
def test_ctle_common_mode_error_either_side(tmp_path, trip, error_mv):
    # The outputs rest 10/70 of the way from the stub's 0.30 V to the 0.35 V driver behind 50 ohm.
    found = run_deck("ctle", ctle_cells(trip), tmp_path)
    assert found["vrx_cm_err_mv"] == pytest.approx(error_mv, abs=0.02)


def test_ctle_missing_trip_node_fails(tmp_path):
    cells = ctle_cells("0.30").replace("bt vtrip", "bt vref")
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


@pytest.mark.parametrize("gate", ["v(gain2)", "0.7 - v(gain2)"])
def test_term_takes_the_worst_gain_code(tmp_path, gate):
    # 300 fF a side switched in by gain2 (codes 4 to 7) or by its complement (codes 0 to 3)
    side = ("rtp pad_p vss 50\nrtn pad_n vss 50\n"
            "csp pad_p xp 300f\ncsn pad_n xn 300f\n"
            "mp xp g vss vss swmod w=1 l=1e-4\nmn xn g vss vss swmod w=1 l=1e-4\n"
            ".model swmod nmos level=1 vto=0.1 kp=1\n"
            f"bg g vss v = {gate}")
    found = run_deck("term", term_cells(side), tmp_path)
    omega = 2 * np.pi * 6e9
    assert found["rl_min_db"] == pytest.approx(return_loss(50 / (1 + 1j * omega * 50 * 300e-15)), abs=0.05)
    assert found["pad_load_ff"] == pytest.approx(300, rel=0.02)
    low, high = ("code0", "code7") if gate == "v(gain2)" else ("code7", "code0")
    assert found[f"rl_min_db_{high}"] < found[f"rl_min_db_{low}"] - 5


def test_term_clamp_currents(tmp_path):
    # 80 ohm from each pad to vdd: 0.4 V past vdd drives 5 mA, 0.4 V below vss 13.75 mA
    side = "rtp pad_p vss 1g\nrtn pad_n vss 1g\nrup pad_p vdd 80\nrun pad_n vdd 80"
    found = run_deck("term", term_cells(side), tmp_path)
    assert found["esd_vdd_ma"] == pytest.approx(5.0, rel=1e-3)
    assert found["esd_vss_ma"] == pytest.approx(13.75, rel=1e-3)


def test_term_missing_cell_fails(tmp_path):
    cells = term_cells("rtp pad_p vss 50\nrtn pad_n vss 50").replace(".subckt lrx_ctle", ".subckt lrx_ctlx")
    with pytest.raises(spice.SpiceError):
        run_deck("term", cells, tmp_path)
