# ------------------------------------------------------------------------------------------
# test_spice.py   netlist sources and the slice deck preamble
# ------------------------------------------------------------------------------------------
import pytest

from lifelinerx import corner as corners
from lifelinerx import spice

SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                     "SIGNOFF_TEMP", "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE", "SIGNOFF_WIRE_SCALE")


@pytest.fixture
def clean(monkeypatch):
    for name in SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def test_signoff_files_are_read_as_given(clean, tmp_path):
    (tmp_path / "header.spice").write_text("* header from signoff\n")
    (tmp_path / "cells.spice").write_text("* cells from signoff\n")
    clean.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    clean.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    clean.setenv("SIGNOFF_CORNER", "ss")
    header, cells = spice.sources_of_netlist(["lrx_pd"])
    assert header == "* header from signoff\n"
    assert cells == "* cells from signoff\n"


@pytest.mark.parametrize("given", ["header", "netlist", "both_missing_files"])
def test_missing_signoff_file_fails(clean, tmp_path, given):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    if given == "header":
        clean.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    elif given == "netlist":
        clean.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    else:
        clean.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
        clean.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    with pytest.raises(FileNotFoundError):
        spice.sources_of_netlist(["lrx_pd"])


def test_corner_fallback_builds_header_and_listed_cells(clean):
    clean.setenv("SIGNOFF_CORNER", "ss")
    header, cells = spice.sources_of_netlist(["lrx_pd", "lrx_trim"])
    assert header == corners.get("ss").header()
    assert "7nm_SS.pm" in header and ".param vdd=0.665" in header
    assert ".subckt lrx_pd" in cells and ".subckt lrx_trim" in cells
    assert ".subckt lrx_tap" not in cells
    assert cells.index(".subckt lrx_pd") < cells.index(".subckt lrx_trim")


def test_corner_fallback_defaults_to_typical(clean):
    header, _ = spice.sources_of_netlist(["lrx_pd"])
    assert header == corners.get("tt").header()


def test_unknown_cell_fails(clean):
    with pytest.raises(FileNotFoundError):
        spice.sources_of_netlist(["lrx_nothing"])


def test_slice_preamble_order():
    lines = spice.slice_preamble("* HEADER", "* CELLS", ["* CLOCK A", "* CLOCK B"])
    assert lines[0] == "* HEADER"
    order = [lines.index(line) for line in ("* CELLS", "vdd vdd 0 {vdd}", "* CLOCK A", "* CLOCK B")]
    assert order == sorted(order)
    assert any(line.startswith(".include") and line.endswith("lrx_half.sp") for line in lines)
    assert lines.index("* CLOCK B") < lines.index("xclk ck0_in ck180_in ck0 ck180 vdd 0 lrx_clkbuf")


def test_wire_scale_defaults_to_one(clean):
    assert corners.wire_scale() == 1.0
    assert corners.wire_param() == ".param wire_scale=1"


@pytest.mark.parametrize("text, value, line", [("2", 2.0, ".param wire_scale=2"),
                                               ("0.5", 0.5, ".param wire_scale=0.5")])
def test_wire_scale_follows_signoff(clean, text, value, line):
    clean.setenv("SIGNOFF_WIRE_SCALE", text)
    assert corners.wire_scale() == value
    assert corners.wire_param() == line
    assert line in spice.slice_preamble("* HEADER", "* CELLS", [])


@pytest.mark.parametrize("text", ["", "two", "0", "-1"])
def test_bad_wire_scale_fails(clean, text):
    clean.setenv("SIGNOFF_WIRE_SCALE", text)
    with pytest.raises(ValueError):
        corners.wire_scale()


def test_spiceinit_is_kept_when_unchanged(tmp_path):
    path = spice.write_spiceinit(tmp_path)
    assert path.read_text() == spice.spiceinit()
    assert "bsimcmg.osdi" in path.read_text()
    inode = path.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert path.stat().st_ino == inode


def test_stale_spiceinit_is_swapped_whole(tmp_path):
    path = tmp_path / ".spiceinit"
    path.write_text("set num_threads=4\n")
    inode = path.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert path.read_text() == spice.spiceinit()
    assert path.stat().st_ino != inode
    assert [item.name for item in tmp_path.iterdir()] == [".spiceinit"]
