# ------------------------------------------------------------------------------------------
# test_servo.py   offset copies and the worst case of the servo bench
# ------------------------------------------------------------------------------------------
import pytest

from lifelinerx import servo

NETLIST = """
.subckt lrx_tia in_p in_n out_p out_n vdd vss
Nsa   ma     vtrip stl vss nmos_slvt nfin=8     $ 8 fins
Nsb   vbleed vcms  stl vss nmos_slvt nfin=8     $ as Nsa
rst   stl    vss   {6k*res_scale}
.ends lrx_tia
.subckt lrx_term pad_p pad_n in_p in_n cal_en gain0 gain1 gain2 vdd vss
Nrep  vcm_in vcm_in srep vss nmos_slvt nfin=24  $ replica
.ends lrx_term
"""


def test_offset_copy_touches_one_device_of_a_renamed_copy():
    copy = servo.offset_copy(NETLIST, "lrx_tia", "Nsb", -0.02, "lrx_tia_c3")
    lines = copy.strip().splitlines()
    assert lines[0].split()[:2] == [".subckt", "lrx_tia_c3"]
    assert lines[-1].split()[:2] == [".ends", "lrx_tia_c3"]
    assert "Nsb   vbleed vcms  stl vss nmos_slvt nfin=8 delvtrand=-0.02" in copy
    assert "delvtrand" not in [line for line in lines if line.startswith("Nsa")][0]
    assert "lrx_term" not in copy


def test_offset_copy_of_a_missing_device_or_cell_fails():
    with pytest.raises(servo.ServoError):
        servo.offset_copy(NETLIST, "lrx_tia", "Nxx", 0.02, "copy")
    with pytest.raises(servo.ServoError):
        servo.offset_copy(NETLIST, "lrx_ctle", "Nsa", 0.02, "copy")
    twice = servo.offset_copy(NETLIST, "lrx_tia", "Nsa", 0.02, "lrx_tia")
    with pytest.raises(servo.ServoError):
        servo.offset_copy(twice, "lrx_tia", "Nsa", 0.02, "copy")


def test_cases_cover_both_signs_of_every_device():
    table = servo.cases()
    devices = sum(len(names) for names in servo.DEVICES.values())
    assert len(table) == 1 + 2 * devices
    assert table[0][0] == "nominal" and table[0][1] is None
    offsets = {(row[2], row[3]) for row in table[1:]}
    assert ("Nrep", 0.02) in offsets and ("Nrep", -0.02) in offsets


def figures(cm_a, cm_b, trip_b=330.0):
    found = {}
    for label, cm, trip, current in (("nominal", 331.0, 330.0, 0.5), ("a", cm_a, 330.0, -12.0),
                                     ("b", cm_b, trip_b, 3.0)):
        found.update({f"{label}.vrx_cm_mv": cm, f"{label}.vtrip_mv": trip,
                      f"{label}.itia_p_ua": current, f"{label}.itia_n_ua": -current / 2,
                      f"{label}.servo_pair_margin_mv": 100.0 if label == "nominal" else 20.0})
    return found


@pytest.mark.parametrize("cm_a, cm_b, worst, case", [(350.0, 320.0, 20.0, "a"), (340.0, 305.0, 25.0, "b")])
def test_worst_case_in_both_orders(cm_a, cm_b, worst, case):
    found = servo.worst_case(figures(cm_a, cm_b), ["nominal", "a", "b"])
    assert found["cm_err_mv"] == pytest.approx(worst)
    assert found["cm_err_case"] == case
    assert found["itia_ua"] == pytest.approx(12.0) and found["itia_case"] == "a"
    assert found["nominal_cm_err_mv"] == pytest.approx(1.0)
    assert found["servo_pair_margin_mv"] == pytest.approx(100.0)


def test_worst_case_is_against_the_nominal_trip_point():
    # the offset reference moved its own vtrip with vrx, which must still count in full
    found = servo.worst_case(figures(331.0, 352.0, trip_b=352.0), ["nominal", "a", "b"])
    assert found["cm_err_mv"] == pytest.approx(22.0)


def test_worst_case_with_a_missing_or_garbled_figure_fails():
    found = figures(340.0, 320.0)
    del found["b.itia_n_ua"]
    with pytest.raises(servo.ServoError):
        servo.worst_case(found, ["nominal", "a", "b"])
    found = figures(340.0, float("nan"))
    with pytest.raises(servo.ServoError):
        servo.worst_case(found, ["nominal", "a", "b"])
