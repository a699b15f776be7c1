# ------------------------------------------------------------------------------------------
# test_characterise.py   characterisation decks, readers and area
# ------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lifelinerx import characterise as ch
from lifelinerx import corner as corners
from lifelinerx import measure, spice

CASES = Path(__file__).parent / "cases"

# ---- stub front end: 100 ohm differential termination, gains of 2 and 1 (common mode), wires ----
STUBS = """
.subckt lrx_term pad_p pad_n in_p in_n cal_en vdd vss
rtp pad_p vss 50
rtn pad_n vss 50
rwp pad_p in_p 1m
rwn pad_n in_n 1m
.ends
.subckt lrx_ctle in_p in_n out_p out_n code0 code1 code2 code3 vdd vss
ep out_p xp in_p vss 1.5
epx xp vss in_n vss -0.5
en out_n xn in_n vss 1.5
enx xn vss in_p vss -0.5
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
    """Transfer 2 and a 100 ohm differential input, common-mode transfer 1 into 25 ohm.

    A factor of 2 or a swapped side shows, and so does a common-mode run read as differential.
    """
    header = corners.get("tt").header()
    ports = ch.subcircuit_ports(STUBS)
    codes = [(0, 0), (15, 0)]
    log = spice.run(ch.front_end_netlist(header, STUBS, ports, 0.7, codes), tmp_path, "front_end")
    found = ch.read_front_end(tmp_path, codes, log)
    for code in codes:
        assert np.allclose(found.transfer[code][:40], 2.0, rtol=1e-3)
        assert np.allclose(found.impedance[code][:40], 100.0, rtol=1e-3)
        assert np.allclose(found.transfer_cm[code][:40], 1.0, rtol=1e-3)
        assert np.allclose(found.impedance_cm[code][:40], 25.0, rtol=1e-3)
        assert np.all(found.noise_density[code] > 0)
    # 0.35 V behind 50 ohm into 50 ohm, times the common-mode gain of 1
    assert found.vrx_cm == pytest.approx(0.175, rel=1e-3)


def test_front_end_reader_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.read_front_end(tmp_path, [(0, 0)], "front_end_done = 1\nop_vrx_cm = 0.3\nop_supply_ma = 1\n")
    (tmp_path / "ac_0_0.txt").write_text((CASES / "ac_garbled.txt").read_text())
    with pytest.raises(ch.CharacteriseError):
        ch.read_front_end(tmp_path, [(0, 0)], "front_end_done = 1\nop_vrx_cm = 0.3\nop_supply_ma = 1\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_front_end(tmp_path, [(0, 0)], "op_vrx_cm = 0.3\n")


def test_common_mode_runs_at_the_ctle_code_nearest_8_in_both_orders():
    codes = [(3, 0), (9, 0), (13, 1), (6, 1)]
    for order in (codes, codes[::-1]):
        assert ch.common_mode_codes(order) == {(9, 0), (6, 1)}
    text = ch.front_end_netlist("* header", GAIN_TERM, ch.subcircuit_ports(GAIN_TERM), 0.7, codes)
    assert text.count("wrdata cm_") == 2 and "wrdata cm_9_0.txt" in text and "wrdata cm_6_1.txt" in text


def test_front_end_reader_fails_without_its_common_mode_run(tmp_path):
    header = corners.get("tt").header()
    ports = ch.subcircuit_ports(STUBS)
    log = spice.run(ch.front_end_netlist(header, STUBS, ports, 0.7, [(0, 0)]), tmp_path, "front_end")
    (tmp_path / "cm_0_0.txt").unlink()
    with pytest.raises(ch.CharacteriseError):
        ch.read_front_end(tmp_path, [(0, 0)], log)
    (tmp_path / "cm_0_0.txt").write_text((CASES / "ac_garbled.txt").read_text())
    with pytest.raises(ch.CharacteriseError):
        ch.read_front_end(tmp_path, [(0, 0)], log)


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



def test_strong_aperture_stimulus_holds_its_level_and_sweeps_from_the_clock_edge():
    taus, periods, p_points, n_points = ch.aperture_stimulus("n", 0.3)
    assert taus[0] == pytest.approx(ch.STRONG_START) and ch.STRONG_START > -0.25 * ch.UI
    assert periods == ch.SETTLE_PERIODS + taus.size
    assert len(p_points) == 1 and p_points[0][1] == pytest.approx(0.15)
    first = ch.launch_a(ch.SETTLE_PERIODS) + taus[0]
    assert n_points[1] == pytest.approx((first, -0.15))
    assert n_points[2][1] == pytest.approx(-0.15 - ch.APERTURE_DELTA)


def test_aperture_reader_fails_without_a_strong_level_run(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.read_aperture(tmp_path, VDD)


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


# ------------------------------------------------------------------------------------------
# error offsets from PD input waveforms
# ------------------------------------------------------------------------------------------
PS = 1e-12
VDD = 0.7
PULSE = 60 * PS


def pulse_wave(time, rises, width=PULSE, edge=4 * PS):
    signal = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0, 1)
        down = np.clip((time - rise - width + edge / 2) / edge, 0, 1)
        signal = np.maximum(signal, (up - down) * VDD)
    return signal


def slice_waves(periods, data_a, data_b, delay_a, delay_b, drop=(), extra=(), clock_lag=0.0):
    """PD inputs of half A with edges at fixed latencies after each buffered launch (s).

    drop holds (node, launch) pairs left without a pulse, extra holds (node, time) pulses of
    20 ps added. The run holds one launch more than the periods, as the deck does, and ck0
    crosses VDD/2 clock_lag after each source edge.
    """
    launches = np.array([ch.launch_a(k) for k in range(periods + 1)]) + clock_lag
    time = np.arange(0, ch.launch_a(periods + 1) + clock_lag + 10 * PS, 0.5 * PS)
    rises = {"data_a": launches + data_a, "data_b": launches + data_b,
             "error_a": launches + data_a + delay_a, "error_b": launches + data_b + delay_b}
    waves = {"time": time, f"v({ch.CLOCK_NODE})": pulse_wave(time, launches, ch.PERIOD / 2)}
    for node, edges in rises.items():
        kept = [edge for index, edge in enumerate(edges) if (node, index) not in drop]
        added = [moment for name, moment in extra if name == node]
        waves[f"v(xha.{node})"] = np.maximum(pulse_wave(time, kept), pulse_wave(time, added, 20 * PS))
    return waves


@pytest.mark.parametrize("delay_a, delay_b", [(30 * PS, 40 * PS), (40 * PS, 30 * PS)])
def test_error_offset_inside_the_launch_period(delay_a, delay_b):
    data, offset = ch.pd_times(slice_waves(6, 100 * PS, 110 * PS, delay_a, delay_b), 6, VDD)
    assert data == pytest.approx(np.full(6, 10 * PS), abs=0.05 * PS)
    assert offset == pytest.approx(np.full(6, delay_a - delay_b), abs=0.05 * PS)


@pytest.mark.parametrize("delay_a, delay_b", [(75 * PS, 45 * PS), (45 * PS, 75 * PS)])
def test_error_offset_of_edges_beyond_the_launch_period(delay_a, delay_b):
    # error edges 165 to 200 ps after launch, past the next launch at 166.7 ps
    waves = slice_waves(6, 120 * PS, 125 * PS, delay_a, delay_b)
    data, offset = ch.pd_times(waves, 6, VDD)
    assert data == pytest.approx(np.full(6, 5 * PS), abs=0.05 * PS)
    assert offset == pytest.approx(np.full(6, delay_a - delay_b), abs=0.05 * PS)


@pytest.mark.parametrize("delay_a, delay_b", [(40 * PS, 45 * PS), (50 * PS, 35 * PS)])
def test_error_offset_with_one_edge_on_each_side_of_the_next_launch(delay_a, delay_b):
    # one error edge at 160 ps after launch and the other at 170 ps, as at ss
    waves = slice_waves(6, 120 * PS, 125 * PS, delay_a, delay_b)
    _, offset = ch.pd_times(waves, 6, VDD)
    assert offset == pytest.approx(np.full(6, delay_a - delay_b), abs=0.05 * PS)
    # a window of one period from the launch pairs one of them with the wrong launch
    launches = [ch.launch_a(k) for k in range(6)]
    old = [measure.pd_time_differences(waves["time"], waves[f"v(xha.data_{side})"],
                                       waves[f"v(xha.error_{side})"], launches, ch.PERIOD, VDD / 2)
           for side in "ab"]
    wrong = np.abs(old[0] - old[1] - (delay_a - delay_b))
    assert not np.any(wrong < 1 * PS)


def test_missing_error_edge_gives_nan_for_its_launch_alone():
    waves = slice_waves(6, 120 * PS, 125 * PS, 75 * PS, 45 * PS, drop=[("error_a", 3)])
    _, offset = ch.pd_times(waves, 6, VDD)
    assert np.isnan(offset[3])
    others = np.delete(offset, 3)
    assert others == pytest.approx(np.full(5, 30 * PS), abs=0.05 * PS)


def test_missing_reference_edge_gives_nan():
    waves = slice_waves(6, 100 * PS, 110 * PS, 30 * PS, 40 * PS, drop=[("error_b", 0)])
    _, offset = ch.pd_times(waves, 6, VDD)
    assert np.isnan(offset[0]) and np.all(np.isfinite(offset[1:]))


def test_error_edge_after_the_next_data_edge_is_not_paired():
    # launch 2's error edge slips past launch 3's data edge: neither launch takes it
    late = ch.launch_a(3) + 125 * PS
    waves = slice_waves(6, 120 * PS, 125 * PS, 45 * PS, 45 * PS, drop=[("error_a", 2)],
                        extra=[("error_a", late)])
    _, offset = ch.pd_times(waves, 6, VDD)
    assert np.isnan(offset[2]) and np.isnan(offset[3])
    assert offset[[0, 1, 4, 5]] == pytest.approx(np.zeros(4), abs=0.05 * PS)


def test_doubled_error_edge_gives_nan():
    extra = ch.launch_a(1) + 100 * PS + 10 * PS
    waves = slice_waves(4, 100 * PS, 110 * PS, 70 * PS, 40 * PS, extra=[("error_a", extra)])
    _, offset = ch.pd_times(waves, 4, VDD)
    assert np.isnan(offset[1])
    assert offset[[0, 2, 3]] == pytest.approx(np.full(3, 30 * PS), abs=0.05 * PS)


def test_last_launch_bounded_by_the_extra_launch():
    waves = slice_waves(3, 130 * PS, 130 * PS, 80 * PS, 50 * PS)
    _, offset = ch.pd_times(waves, 3, VDD)
    assert offset[-1] == pytest.approx(30 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("data_a, data_b", [(120 * PS, 150 * PS), (150 * PS, 120 * PS)])
def test_a_path_slower_than_a_period_is_read_from_the_buffered_clock(data_a, data_b):
    # the slower edge lands 180 ps after the source's edge, past the next one
    waves = slice_waves(5, data_a, data_b, 20 * PS, 20 * PS, clock_lag=30 * PS)
    data, _ = ch.pd_times(waves, 5, VDD)
    assert data == pytest.approx(np.full(5, data_b - data_a), abs=0.05 * PS)
    delay_a, delay_b = ch.path_delays(waves, 5, VDD)
    assert delay_a == pytest.approx(np.full(5, data_a), abs=0.05 * PS)
    assert delay_b == pytest.approx(np.full(5, data_b), abs=0.05 * PS)


def test_a_missing_clock_fails():
    waves = slice_waves(3, 100 * PS, 110 * PS, 30 * PS, 40 * PS)
    lacking = {name: value for name, value in waves.items() if name != f"v({ch.CLOCK_NODE})"}
    with pytest.raises(ch.CharacteriseError, match="ck0"):
        ch.pd_times(lacking, 3, VDD)
    with pytest.raises(ch.CharacteriseError, match="ck0"):
        ch.path_delays(lacking, 3, VDD)
    stopped = dict(waves)
    stopped[f"v({ch.CLOCK_NODE})"] = np.where(waves["time"] > ch.launch_a(1) + 40 * PS, 0.0,
                                              waves[f"v({ch.CLOCK_NODE})"])
    with pytest.raises(ch.CharacteriseError, match="clock edge"):
        ch.pd_times(stopped, 3, VDD)


def test_garbled_waveforms_fail():
    waves = slice_waves(3, 100 * PS, 110 * PS, 30 * PS, 40 * PS)
    broken = dict(waves)
    broken["v(xha.error_b)"] = waves["v(xha.error_b)"].copy()
    broken["v(xha.error_b)"][40] = np.nan
    with pytest.raises(ch.CharacteriseError):
        ch.pd_times(broken, 3, VDD)
    short = dict(waves)
    short["v(xha.error_a)"] = waves["v(xha.error_a)"][:-5]
    with pytest.raises(ch.CharacteriseError):
        ch.pd_times(short, 3, VDD)
    lacking = {name: value for name, value in waves.items() if name != "v(xha.error_a)"}
    with pytest.raises(ch.CharacteriseError, match="error_a"):
        ch.pd_times(lacking, 3, VDD)


def test_stage_delays_reject_bad_launches():
    time = np.arange(0, 1e-9, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.stage_delays(time, flat, flat, [], ch.PERIOD, VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.stage_delays(time, flat, flat, [2e-10, 1e-10], ch.PERIOD, VDD / 2)


def test_static_deck_runs_one_launch_past_the_last():
    header = corners.get("tt").header()
    text = ch.slice_netlist(header, "", {"lrx_clkbuf": ["ck0_in", "ck180_in", "ck0", "ck180", "vdd", "vss"]},
                            0.7, 0.3, [(0.0, 0.0)], [(0.0, 0.0)], [dict(ch.MID)] * 4, 4, "test", 1e-15)
    stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
    assert stop > ch.launch_a(5)


# ------------------------------------------------------------------------------------------
# error offsets kept for the model
# ------------------------------------------------------------------------------------------
def test_error_offsets_keep_codes_that_rise_with_the_code():
    kept, lost, unordered = ch.usable_error_offsets({0: [-24 * PS] * 2, 64: [-11 * PS] * 2, 128: [-1 * PS] * 2,
                                                     192: [3 * PS] * 2, 255: [6 * PS] * 2})
    assert list(kept) == [0, 64, 128, 192, 255] and lost == [] and unordered == []
    assert kept[64] == pytest.approx(-11 * PS)


def test_error_offsets_drop_swallowed_and_foreign_edges():
    kept, lost, unordered = ch.usable_error_offsets({0: [136 * PS] * 2, 64: [-11 * PS] * 2, 128: [-7 * PS] * 2,
                                                     192: [np.nan, 3 * PS], 255: [-9 * PS] * 2})
    assert list(kept) == [64, 128]
    assert lost == [0, 192] and unordered == [255]
    with pytest.raises(ch.CharacteriseError):
        ch.usable_error_offsets({128: [np.nan, 1 * PS]})
    with pytest.raises(ch.CharacteriseError):
        ch.usable_error_offsets({128: []})


@pytest.mark.parametrize("low, high, kept_codes, unordered_codes", [
    (-20, 10, [0, 128, 255], []),
    (10, -20, [128], [0, 255]),
    (-20, -10, [0, 128], [255]),
    (5, 10, [128, 255], [0]),
])
def test_error_offsets_ordered_about_code_128_in_both_orders(low, high, kept_codes, unordered_codes):
    kept, lost, unordered = ch.usable_error_offsets({0: [low * PS], 128: [0.0], 255: [high * PS]})
    assert list(kept) == kept_codes and unordered == unordered_codes and lost == []


def test_stray_low_code_does_not_drop_code_128():
    # a code far above code 128's offset drops itself, not 128 and the codes between
    kept, _, unordered = ch.usable_error_offsets({0: [40 * PS], 64: [-12 * PS], 128: [-8 * PS],
                                                  192: [-4 * PS]})
    assert list(kept) == [64, 128, 192] and unordered == [0]


# ------------------------------------------------------------------------------------------
# per-path delays of the static run
# ------------------------------------------------------------------------------------------
def test_path_delays_of_unequal_paths_in_both_orders():
    for data_a, data_b in ((30 * PS, 34 * PS), (34 * PS, 30 * PS)):
        waves = slice_waves(6, data_a, data_b, 20 * PS, 20 * PS)
        delay_a, delay_b = ch.path_delays(waves, 6, VDD)
        assert delay_a == pytest.approx(np.full(6, data_a), abs=0.05 * PS)
        assert delay_b == pytest.approx(np.full(6, data_b), abs=0.05 * PS)
        differences, _ = ch.pd_times(waves, 6, VDD)
        assert delay_b - delay_a == pytest.approx(differences, abs=1e-15)


def test_path_delays_fail_on_a_missing_path_and_mark_a_missing_edge():
    waves = slice_waves(4, 30 * PS, 34 * PS, 20 * PS, 20 * PS, drop=[("data_b", 2)])
    _, delay_b = ch.path_delays(waves, 4, VDD)
    assert np.isnan(delay_b[2]) and np.all(np.isfinite(delay_b[[0, 1, 3]]))
    del waves["v(xha.data_a)"]
    with pytest.raises(ch.CharacteriseError):
        ch.path_delays(waves, 4, VDD)


# ------------------------------------------------------------------------------------------
# tap-1 loop weight
# ------------------------------------------------------------------------------------------
def synthetic_loop_dt(weights, step=3e-12):
    """dt of every launch: a bit of +-10 ps, tap code 63 moving it by -step s1, times the weight."""
    bits, position = ch.loop_stream()
    dt = np.where(bits == 1, 10e-12, -10e-12)
    segment = (bits.size - ch.LOOP_WARMUP) // len(ch.LOOP_TAPS)
    second = np.arange(bits.size) >= ch.LOOP_WARMUP + segment
    for index in np.nonzero(second)[0]:
        s1 = 1 if bits[index - 1] else -1
        toggled = bits[index - 1] != bits[index - 3]
        weight = weights[f"{bits[index]}{bits[index - 1]}"] if toggled else 1.0
        dt[index] -= step * s1 * weight
    return dt


def test_loop_stream_holds_every_history_once_a_segment():
    bits, position = ch.loop_stream()
    for start in np.nonzero(position == 0)[0]:
        histories = {tuple(bits[start + k - 3:start + k + 1]) for k in range(len(ch.LOOP_CYCLE))}
        assert len(histories) == 16
    assert bits.size % 2 == 0 and np.count_nonzero(position >= 0) == 2 * len(ch.LOOP_CYCLE)


def test_loop_weights_of_known_moves():
    weights = {"00": 0.95, "01": 1.0, "10": 0.85, "11": 0.6}
    found = ch.loop_weights(synthetic_loop_dt(weights))
    assert found == pytest.approx(weights, abs=1e-9)


def test_loop_weights_fail_on_a_missing_launch_a_short_run_or_a_swapped_sign():
    dt = synthetic_loop_dt({"00": 1.0, "01": 1.0, "10": 1.0, "11": 1.0})
    holed = dt.copy()
    holed[np.nonzero(ch.loop_stream()[1] == 3)[0][1]] = np.nan
    with pytest.raises(ch.CharacteriseError):
        ch.loop_weights(holed)
    with pytest.raises(ch.CharacteriseError):
        ch.loop_weights(dt[:-2])
    with pytest.raises(ch.CharacteriseError):
        ch.loop_weights(synthetic_loop_dt({"00": 1.0, "01": 1.0, "10": 1.0, "11": 1.0}, step=-3e-12))
    with pytest.raises(ch.CharacteriseError):
        ch.loop_weights(synthetic_loop_dt({"00": 1.0, "01": 1.0, "10": 1.0, "11": 1.0}, step=0.2e-12))


def test_loop_reader_fails_on_a_missing_or_garbled_waveform(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.read_loop(tmp_path, 0.7)
    (tmp_path / "loop.txt").write_text((CASES / "wrdata_garbled.dat").read_text())
    with pytest.raises(ch.CharacteriseError):
        ch.read_loop(tmp_path, 0.7)
    (tmp_path / "loop.txt").write_text("time v(xha.data_a)\n0 0\n1e-9 0.7\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_loop(tmp_path, 0.7)


def test_loop_deck_steps_tap1_once_after_the_first_segment():
    text = ch.loop_netlist("* header", "* cells")
    assert "xha ck0 vrx_p vrx_n db db_b da da_b" in text
    assert "xhb ck180 vrx_p vrx_n da da_b db db_b" in text
    sources = [line for line in text.splitlines() if line.startswith("vw1_")]
    assert len(sources) == 6
    segment = (ch.loop_stream()[0].size - ch.LOOP_WARMUP) // 2
    moment = ch.slicebench.CLOCK_DELAY + (ch.LOOP_WARMUP // 2 + segment // 2 - 1 + ch.slicebench.STEP_AT) * ch.PERIOD
    fields = sources[0].split("pwl(")[1].rstrip(")").split()
    assert float(fields[2]) == pytest.approx(moment)
    assert fields[1] == "{0*vdd}" and fields[-1] == "{1*vdd}"


def test_trim_codes_span_the_bank():
    codes = sorted(entry["trim_a"] for entry in ch.STEP_SETS if "trim_a" in entry)
    assert 128 not in codes and {0, 255} <= set(codes)
    assert np.max(np.diff(sorted(codes + [128]))) <= 32
    near = [code for code in codes if 96 <= code <= 160]
    assert np.max(np.diff(sorted(near + [128]))) <= 16
