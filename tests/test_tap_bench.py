# ------------------------------------------------------------------------------------------
# test_tap_bench.py   known answers for the tap deck
# ------------------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from lifelinerx import corner as corners
from lifelinerx import spice

ROOT = Path(__file__).resolve().parent.parent
REAL_LOADS = ["lrx_eoff", "lrx_pd"]


def run_deck(stub, tmp_path):
    """The tap deck with a stub in place of lrx_tap and its real loads."""
    lines = (ROOT / "benches" / "tap.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not re.match(r"^\s*\.include\b", line, re.I)]
    cells = stub + spice.cells_text(REAL_LOADS)
    netlist = "\n".join([lines[0], corners.get("tt").header(), cells, *body, ""])
    return spice.figures(spice.run(netlist, tmp_path, "tap"))


# ---- stub cells ----

# Buffered RC stub: 1 kohm into 20 fF plus the selected bits' capacitors, each bit k of
# weight units[k] times 0.5 fF behind an ideal switch. The output is an ideal copy of the RC
# node, so the real loads do not move the delay, and a unit adds 0.5 ps of tau, or
# 0.5 ln 2 = 0.3466 ps of delay at half swing.
def rc_stub(units=(1, 2, 4, 8, 16, 32), output="v(rc)"):
    bits = []
    for bit, weight in enumerate(units):
        bits += [f"sw{bit} rc plate{bit} w{bit} vss swon",
                 f"cbit{bit} plate{bit} vss {weight * 0.5}f"]
    return "\n".join([
        ".subckt lrx_tap in out x x_b w0 w1 w2 w3 w4 w5 vdd vss",
        "bin drive vss v = v(in)",
        "rrc drive rc 1k",
        "crc rc vss 20f",
        *bits,
        f"bout out vss v = {output}",
        ".model swon sw vt=0.35 vh=0.01 ron=0.01 roff=1e12",
        ".ends",
        "",
    ])


UNIT_PS = 0.5 * np.log(2)


def test_linear_stub_gives_known_range(tmp_path):
    found = run_deck(rc_stub(), tmp_path)
    assert found["codes"] == 64
    assert found["range_ps"] == pytest.approx(63 * UNIT_PS, rel=0.03)
    assert found["nonmonotonic_steps"] == 0


def test_one_reversed_step_is_counted(tmp_path):
    # bit 5 weighs 30 units, so code 32 sits one unit below code 31 and every other step rises
    found = run_deck(rc_stub(units=(1, 2, 4, 8, 16, 30)), tmp_path)
    assert found["codes"] == 64
    assert found["nonmonotonic_steps"] == 1
    assert found["range_ps"] == pytest.approx(61 * UNIT_PS, rel=0.03)


def test_swapped_bit_order_reverses_steps(tmp_path):
    # w5 wired to the unit bit: the large step lands every second code and reverses
    found = run_deck(rc_stub(units=(32, 2, 4, 8, 16, 1)), tmp_path)
    assert found["nonmonotonic_steps"] >= 16


def test_code_that_never_rises_leaves_no_range(tmp_path):
    # the output stays low at code 63, so that weight is not measured
    # and the failed measurement voids the run as well
    silent = "(v(w0) + v(w1) + v(w2) + v(w3) + v(w4) + v(w5) > 5.5 * v(vdd)) ? 0 : v(rc)"
    with pytest.raises(spice.SpiceError):
        run_deck(rc_stub(output=silent), tmp_path)
    found = spice.figures((tmp_path / "tap.log").read_text())
    assert found["codes"] == 63
    assert "range_ps" not in found
    assert "nonmonotonic_steps" not in found


def test_missing_tap_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_deck("", tmp_path)
