# ------------------------------------------------------------------------------------------
# test_lane_meter.py   supply meters of the lane's receiver
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from lifelinerx import corner as corners
from lifelinerx import lane, measure, spice
from test_lane import MID_CODES, synthetic

VDD = 0.7
RECEIVER = (lane.ROOT / "spice" / "lrx_rx.sp").read_text()
TIA = (lane.ROOT / "spice" / "lrx_tia.sp").read_text()

# a receiver of two blocks, with the comments that the parser must see through
SMALL = """* small receiver
.subckt lrx_rx in out vdd vss
* ---- front ---- the vdd here is a comment
xterm in mid vdd vss lrx_term     $ vdd in a trailing comment
xtia  mid out $ a comment on a line that goes on, vdd
+     vdd vss lrx_tia
* between the lines of one statement
cw    mid vss {1f*wire_scale}     $ 5 um, nothing on vdd
.ends lrx_rx
"""
SMALL_BLOCKS = {"xterm": "term", "xtia": "tia"}


@pytest.fixture
def small(monkeypatch):
    monkeypatch.setattr(lane, "SUPPLY_BLOCKS", SMALL_BLOCKS)


def words_of(lines, name):
    return next(line.split() for line in lines if line.split()[0].lower() == name)


# ------------------------------------------------------------------------------------------
# metered netlist
# ------------------------------------------------------------------------------------------
def test_every_receiver_instance_moves_to_its_meter():
    lines = lane.metered_receiver(RECEIVER, TIA)
    header = lines[0].split()
    assert header[:2] == [".subckt", "lrx_rx_metered"] and lines[-1] == ".ends lrx_rx_metered"
    assert "vdd" not in header and header[-1] == "vss"
    assert [word for word in header if word.startswith("vdd_")] == [f"vdd_{meter}" for meter in lane.METERS]
    for instance, meter in lane.SUPPLY_BLOCKS.items():
        words = words_of(lines, instance)
        assert f"vdd_{meter}" in words and "vdd" not in words
    assert words_of(lines, "xtia")[-2:] == ["vdd_servo", "lrx_tia_metered"]
    assert words_of(lines, "xha")[-1] == "lrx_half" and words_of(lines, "xdes")[-1] == "lrx_deser"
    assert not any("vdd" in line.split() for line in lines)


def test_every_servo_element_moves_and_nothing_else():
    plain = lane.statements(TIA)
    lines = lane.metered_tia(TIA)
    assert lines[0].split()[-1] == "vdd_servo" and lines[-1] == ".ends lrx_tia_metered"
    body, original = lines[1:-1], plain[1:-1]
    assert len(body) == len(original)
    for line, before in zip(body, original):
        name = line.split()[0].lower()
        if name in lane.SERVO_ELEMENTS:
            assert "vdd_servo" in line.split() and "vdd" not in line.split()
            assert line.replace("vdd_servo", "vdd") == " ".join(before.split())
        else:
            assert line == " ".join(before.split())
    # the TIA's own inverters stay on its supply
    assert "vdd" in words_of(lines, "npp") and "vdd" in words_of(lines, "ncpp")


def test_comments_are_cut_before_lines_are_joined(small):
    lines = lane.metered_receiver(SMALL, TIA)
    assert lines[0] == ".subckt lrx_rx_metered in out " + " ".join(f"vdd_{m}" for m in lane.METERS) + " vss"
    assert words_of(lines, "xterm") == ["xterm", "in", "mid", "vdd_term", "vss", "lrx_term"]
    assert words_of(lines, "xtia") == ["xtia", "mid", "out", "vdd_tia", "vss", "vdd_servo", "lrx_tia_metered"]
    assert words_of(lines, "cw") == ["cw", "mid", "vss", "{1f*wire_scale}"]
    assert len(lines) == 5


@pytest.mark.parametrize("extra", ["rleak vdd vss 1k", "cdec vdd vss 1p", "Nclamp out vdd vdd vdd pmos_lvt nfin=1",
                                   "bsense x 0 i = v(vdd)\n+ vdd", "vx vdd mid 0"])
def test_an_element_on_vdd_outside_the_meters_is_refused(small, extra):
    text = SMALL.replace(".ends lrx_rx", f"{extra}\n.ends lrx_rx")
    with pytest.raises(lane.MeterError):
        lane.metered_receiver(text, TIA)


def test_an_unmetered_or_missing_instance_is_refused(small):
    with pytest.raises(lane.MeterError):
        lane.metered_receiver(SMALL.replace(".ends lrx_rx", "xnew out x vdd vss lrx_buf\n.ends lrx_rx"), TIA)
    with pytest.raises(lane.MeterError):
        lane.metered_receiver(SMALL.replace("xterm in mid vdd vss", "xterm in mid vss vss"), TIA)
    with pytest.raises(lane.MeterError):
        lane.metered_receiver(SMALL.replace("lrx_tia", "lrx_tia2"), TIA)


@pytest.mark.parametrize("change", [("rbsp  vdd   bsp", "rbsp  vss   bsp"), ("Nbn ", "Nbx ")])
def test_a_servo_element_moved_off_vdd_or_renamed_is_refused(change):
    with pytest.raises(lane.MeterError):
        lane.metered_tia(TIA.replace(*change))


@pytest.mark.parametrize("text", ["+ in out vdd vss\n.subckt lrx_rx in vdd vss\n.ends lrx_rx",
                                  ".subckt lrx_rx in vdd vss\nxterm in vdd vss lrx_term",
                                  ".subckt lrx_other in vdd vss\n.ends lrx_other",
                                  ".subckt lrx_rx in vss\n.ends lrx_rx"])
def test_a_garbled_receiver_is_refused(text):
    with pytest.raises(lane.MeterError):
        lane.metered_receiver(text, TIA)


def test_the_metered_file_says_it_is_generated(tmp_path):
    path = lane.write_metered_receiver(tmp_path / "deck_long")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* generated by lifelinerx.lane") and str(tmp_path / "deck_long") in lines[0]
    assert any(line.startswith(".subckt lrx_tia_metered") for line in lines)
    assert any(line.startswith(".subckt lrx_rx_metered") for line in lines)


# ------------------------------------------------------------------------------------------
# energy of each meter
# ------------------------------------------------------------------------------------------
CURRENTS = {meter: (index + 1) * 0.25e-3 for index, meter in enumerate(lane.METERS)}


def supply_waves(currents=CURRENTS, total=None):
    time = np.linspace(0, 10e-9, 1001)
    waves = {"time": time, "i(vdd_rx)": np.full_like(time, -(sum(currents.values()) if total is None else total))}
    for meter, current in currents.items():
        # a ripple on every meter, which the supply carries as their sum
        waves[f"i(vm_{meter})"] = current * (1 + 0.2 * np.sin(2 * np.pi * 1e9 * time))
    waves["i(vdd_rx)"] = -sum(waves[f"i(vm_{meter})"] for meter in currents)
    if total is not None:
        waves["i(vdd_rx)"] = np.full_like(time, -total)
    return waves


def test_energies_of_the_meters_known_answer():
    blocks, total = lane.block_energies(supply_waves(), VDD, 1e-9, 9e-9, 96)
    for meter, current in CURRENTS.items():
        # eight whole periods of the ripple
        assert blocks[meter] == pytest.approx(VDD * current * 8e-9 / 96, rel=1e-6)
    assert total == pytest.approx(VDD * sum(CURRENTS.values()) * 8e-9 / 96, rel=1e-6)
    assert blocks["half_b"] == pytest.approx(2 * blocks["clkbuf"] * 7 / 10, rel=1e-6)


@pytest.mark.parametrize("scale", [0.99, 1.01, 2.0, 0.5])
def test_meters_that_miss_the_supply_fail(scale):
    total = scale * sum(CURRENTS.values())
    with pytest.raises(measure.MeasureError):
        lane.block_energies(supply_waves(total=total), VDD, 1e-9, 9e-9, 96)


def test_a_meter_of_the_wrong_sign_or_missing_fails():
    waves = supply_waves()
    waves["i(vm_ctle)"] = -waves["i(vm_ctle)"]
    with pytest.raises(measure.MeasureError):
        lane.block_energies(waves, VDD, 1e-9, 9e-9, 96)
    waves = supply_waves()
    del waves["i(vm_deser)"]
    with pytest.raises(measure.MeasureError):
        lane.block_energies(waves, VDD, 1e-9, 9e-9, 96)


def test_a_mismatch_fails_the_lane_evaluation():
    settings = lane.Settings(settle=32, count=254, channel_delay=1e-9, codes=lane.check_codes(MID_CODES))
    sent, _ = lane.stream(settings)
    waves = synthetic(settings, sent, lag=9)
    waves["i(vm_half_a)"] = 1.05 * waves["i(vm_half_a)"]
    with pytest.raises(measure.MeasureError):
        lane.evaluate(waves, settings, sent, VDD, 50e-12)


# ------------------------------------------------------------------------------------------
# operating point of the metered receiver against the plain one
# ------------------------------------------------------------------------------------------
def op_deck(metered):
    codes = lane.check_codes({"ctle": 15, "gain": 3, "tap1": 40, "tap2": 20, "trim_a": 128, "trim_b": 128,
                              "err_a": 128, "err_b": 128, "phase_ps": 0.0})
    ports = " ".join([f"dq{k}" for k in range(8)] + [f"eq{k}" for k in range(8)])
    supplies = " ".join(f"vdd_{meter}" for meter in lane.METERS) if metered else "vdd"
    receiver = lane.METERED_RECEIVER if metered else lane.ROOT / "spice" / "lrx_rx.sp"
    meters = [f"i(vm_{meter})" for meter in lane.METERS] if metered else []
    return "\n".join([
        "* LifelineRx receiver operating point, " + ("metered" if metered else "plain"),
        corners.get("tt").header(), corners.wire_param(),
        ".options rshunt=1e9",
        spice.cells_text(lane.CELLS),
        f".include {lane.ROOT / 'spice' / 'lrx_half.sp'}",
        f".include {receiver}",
        "vpad_p pad_p 0 0.35", "vpad_n pad_n 0 0.35",
        "vck0 ck0_in 0 0", "vck180 ck180_in 0 {vdd}", "vcal cal_en 0 0",
        *lane.code_sources(codes),
        "vdd_rx vdd 0 {vdd}",
        *(lane.meter_sources() if metered else []),
        "xrx pad_p pad_n ck0_in ck180_in cal_en ctle0 ctle1 ctle2 ctle3 gain0 gain1 gain2",
        "+ " + " ".join(f"w1_{k}" for k in range(6)) + " " + " ".join(f"w2_{k}" for k in range(6)),
        "+ " + " ".join(f"trim_a{k}" for k in range(8)) + " " + " ".join(f"trim_b{k}" for k in range(8)),
        "+ " + " ".join(f"err_a{k}" for k in range(8)) + " " + " ".join(f"err_b{k}" for k in range(8)),
        f"+ {ports} clk_1g5 {supplies} 0 " + ("lrx_rx_metered" if metered else "lrx_rx"),
        ".control",
        "set num_threads=1",
        "op",
        "let supply = -i(vdd_rx)",
        "echo supply_a = $&supply",
        *[f"let {name[2:-1]} = {name}\necho {name[2:-1]}_a = $&{name[2:-1]}" for name in meters],
        ".endc",
        ".end",
    ])


def test_meters_leave_the_operating_point_alone(tmp_path):
    lane.write_metered_receiver(tmp_path)
    plain = spice.figures(spice.run(op_deck(False), tmp_path, "plain"))
    metered = spice.figures(spice.run(op_deck(True), tmp_path, "metered"))
    assert plain["supply_a"] > 1e-3
    assert metered["supply_a"] == pytest.approx(plain["supply_a"], rel=1e-4)
    currents = {meter: metered[f"vm_{meter}_a"] for meter in lane.METERS}
    assert sum(currents.values()) == pytest.approx(metered["supply_a"], rel=1e-6)
    # the front end's bias currents flow at DC, each into its own meter
    for meter in ("ctle", "servo", "tia", "term"):
        assert currents[meter] > 1e-6
