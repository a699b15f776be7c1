# ------------------------------------------------------------------------------------------
# test_characterise.py   characterisation decks, readers and area
# ------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lifelinerx import characterise as ch
from lifelinerx import corner as corners
from lifelinerx import spice

CASES = Path(__file__).parent / "cases"

# ---- stub front end: 100 ohm differential termination, a gain of 2, wires ----
STUBS = """
.subckt lrx_term pad_p pad_n in_p in_n cal_en vdd vss
rtp pad_p vss 50
rtn pad_n vss 50
rwp pad_p in_p 1m
rwn pad_n in_n 1m
.ends
.subckt lrx_ctle in_p in_n out_p out_n code0 code1 code2 code3 vdd vss
ep out_p vss in_p vss 2
en out_n vss in_n vss 2
.ends
.subckt lrx_tia in_p in_n out_p out_n vdd vss
rp in_p out_p 1m
rn in_n out_n 1m
.ends
.subckt lrx_vcdl ck vrx_p vrx_n dfe ref vdd vss
cp vrx_p vss 1f
cn vrx_n vss 1f
rd dfe vss 1k
rr ref vss 1k
.ends
"""

GAIN_TERM = STUBS.replace("lrx_term pad_p pad_n in_p in_n cal_en vdd vss",
                          "lrx_term pad_p pad_n in_p in_n cal_en gain0 gain1 gain2 vdd vss")


def test_ports_and_continuations():
    text = ".subckt cell a b\n+ c d w=1\nr1 a b 1\n.ends\n"
    assert ch.subcircuit_ports(text) == {"cell": ["a", "b", "c", "d"]}


def test_gain_ports_before_and_after_the_gain_step():
    assert ch.gain_ports(ch.subcircuit_ports(STUBS)) == []
    assert ch.gain_ports(ch.subcircuit_ports(GAIN_TERM)) == ["gain0", "gain1", "gain2"]
    assert len(ch.front_end_codes(ch.subcircuit_ports(GAIN_TERM))) == 128
    assert len(ch.front_end_codes(ch.subcircuit_ports(STUBS))) == 16
    broken = STUBS.replace("cal_en vdd vss\nrtp", "cal_en gain1 vdd vss\nrtp")
    with pytest.raises(ch.CharacteriseError):
        ch.gain_ports(ch.subcircuit_ports(broken))


def test_instance_by_port_name_and_unknown_port():
    ports = ch.subcircuit_ports(GAIN_TERM)
    nets = {"pad_p": "a", "pad_n": "b", "in_p": "c", "in_n": "d", "cal_en": "e",
            "gain0": "g0", "gain1": "g1", "gain2": "g2", "vdd": "vdd", "vss": "0"}
    assert ch.instance("x1", "lrx_term", ports, nets) == "x1 a b c d e g0 g1 g2 vdd 0 lrx_term"
    del nets["gain2"]
    with pytest.raises(ch.CharacteriseError, match="gain2"):
        ch.instance("x1", "lrx_term", ports, nets)
    with pytest.raises(ch.CharacteriseError):
        ch.instance("x1", "lrx_nothing", ports, nets)


def test_gain_codes_drive_the_gain_ports():
    ports = ch.subcircuit_ports(GAIN_TERM)
    text = ch.front_end_netlist("* header", GAIN_TERM, ports, 0.7, [(3, 5)])
    assert "alter vgain0 dc = 0.7" in text and "alter vgain1 dc = 0" in text
    assert "alter vgain2 dc = 0.7" in text
    assert "alter vctle0 dc = 0.7" in text and "alter vctle2 dc = 0" in text


def test_front_end_run_on_stub_cells(tmp_path):
    """Transfer 2 and a 100 ohm differential input: a factor of 2 or a swapped side shows."""
    header = corners.get("tt").header()
    ports = ch.subcircuit_ports(STUBS)
    codes = [(0, 0), (15, 0)]
    log = spice.run(ch.front_end_netlist(header, STUBS, ports, 0.7, codes), tmp_path, "front_end")
    found = ch.read_front_end(tmp_path, codes, log)
    for code in codes:
        assert np.allclose(found.transfer[code][:40], 2.0, rtol=1e-3)
        assert np.allclose(found.impedance[code][:40], 100.0, rtol=1e-3)
        assert np.all(found.noise_density[code] > 0)
    # 0.35 V behind 50 ohm into 50 ohm, times 2
    assert found.vrx_cm == pytest.approx(0.35, rel=1e-3)


def test_front_end_reader_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.read_front_end(tmp_path, [(0, 0)], "front_end_done = 1\nop_vrx_cm = 0.3\nop_supply_ma = 1\n")
    (tmp_path / "ac_0_0.txt").write_text((CASES / "ac_garbled.txt").read_text())
    with pytest.raises(ch.CharacteriseError):
        ch.read_front_end(tmp_path, [(0, 0)], "front_end_done = 1\nop_vrx_cm = 0.3\nop_supply_ma = 1\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_front_end(tmp_path, [(0, 0)], "op_vrx_cm = 0.3\n")


def test_read_table_header_only_and_text(tmp_path):
    (tmp_path / "empty.txt").write_text("time v(a)\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(tmp_path / "empty.txt")
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(CASES / "ac_garbled.txt")
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(tmp_path / "missing.txt")


# ---- aperture figures from a known step response ----
def known_step(sign=1.0):
    tau = np.arange(-ch.UI, ch.UI + 1e-15, ch.APERTURE_STEP)
    # falls linearly by 2 ps from 28 to 44 ps: centre 36, 10-90 % width 12.8 ps
    share = np.clip((tau - 28e-12) / 16e-12, 0, 1)
    return tau, sign * (5e-12 - 2e-12 * share)


def test_aperture_figures_of_a_known_step():
    tau, step = known_step()
    found = ch.aperture_figures(ch.Slice(tau, {"p": step, "n": step}))
    assert found["centre_p_ps"] == pytest.approx(36.0, abs=0.1)
    assert found["width_p_ps"] == pytest.approx(12.8, abs=0.5)
    assert found["gain_p_ps_per_v"] == pytest.approx(100.0, rel=1e-6)


def test_aperture_figures_keep_centre_for_a_rising_step():
    tau, step = known_step(-1.0)
    found = ch.aperture_figures(ch.Slice(tau, {"p": step, "n": step}))
    assert found["centre_n_ps"] == pytest.approx(36.0, abs=0.1)


def test_aperture_without_response_fails():
    tau, _ = known_step()
    flat = np.full(tau.size, 5e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.aperture_figures(ch.Slice(tau, {"p": flat, "n": flat}))


def test_aperture_stimulus_steps_one_path():
    taus, periods, p_points, n_points = ch.aperture_stimulus("p")
    assert periods == ch.SETTLE_PERIODS + taus.size
    assert taus[0] == pytest.approx(-ch.UI) and taus[-1] <= ch.UI
    assert len(n_points) == 1 and n_points[0][1] == pytest.approx(-ch.APERTURE_BASE / 2)
    first = ch.launch_a(ch.SETTLE_PERIODS) + taus[0]
    assert p_points[1] == pytest.approx((first, ch.APERTURE_BASE / 2))
    assert p_points[2][1] == pytest.approx(ch.APERTURE_BASE / 2 + ch.APERTURE_DELTA)


# ---- area ----
AREA_NETLIST = """
.subckt leaf a b nfin=2
N1 a b 0 0 nmos_slvt nfin={nfin}
N2 a b 0 0 nmos_slvt nfin=3
C1 a 0 {10f*cap_scale}
Cw a 0 {0.15f*wire_scale*cap_scale}
.ends
.subckt lrx_term a b
x1 a b leaf nfin=5
x2 a b leaf
C2 a 0 {1p*cap_scale}
.ends
"""


def test_area_counts_fins_and_drawn_capacitors(monkeypatch):
    monkeypatch.setattr(ch, "TOP_CELLS", {"lrx_term": 2})
    found = ch.area_of(AREA_NETLIST)
    # per lrx_term: (5 + 3) + (2 + 3) fins, 10 + 10 + 1000 fF; wire loads are left out
    assert found["fins"] == pytest.approx(26)
    assert found["cap_ff"] == pytest.approx(2040)
    assert found["area_um2"] == pytest.approx(26 * ch.AREA_PER_FIN_UM2 + 2040 * ch.AREA_PER_FF_UM2)


def test_area_fails_on_an_unknown_cell_or_value(monkeypatch):
    monkeypatch.setattr(ch, "TOP_CELLS", {"lrx_missing": 1})
    with pytest.raises(ch.CharacteriseError):
        ch.area_of(AREA_NETLIST)
    with pytest.raises(ch.CharacteriseError):
        ch.value_of("{abc*cap_scale}")
    assert ch.value_of("{2p*cap_scale}") == pytest.approx(2e-12)
    assert ch.value_of("{0.15f*wire_scale*cap_scale}") is None


def test_error_offsets_keep_codes_that_rise_with_the_code():
    ps = 1e-12
    kept, lost = ch.usable_error_offsets({0: [-24 * ps] * 2, 64: [-11 * ps] * 2, 128: [-1 * ps] * 2,
                                          192: [3 * ps] * 2, 255: [6 * ps] * 2})
    assert sorted(kept) == [0, 64, 128, 192, 255] and lost == []


def test_error_offsets_drop_swallowed_and_foreign_edges():
    ps = 1e-12
    kept, lost = ch.usable_error_offsets({0: [136 * ps] * 2, 64: [-11 * ps] * 2, 128: [-7 * ps] * 2,
                                          192: [np.nan, 3 * ps], 255: [-9 * ps] * 2})
    assert sorted(kept) == [64, 128]
    assert lost == [0, 192, 255]
    with pytest.raises(ch.CharacteriseError):
        ch.usable_error_offsets({128: [np.nan, 1 * ps]})
