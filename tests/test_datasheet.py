# ------------------------------------------------------------------------------------------
# test_datasheet.py   datasheet tables from a sign-off report excerpt
# ------------------------------------------------------------------------------------------
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lifelinerx import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
REPORT = CASES / "datasheet_report" / "report.json"
CONFIG = CASES / "datasheet_config.toml"


def config():
    return datasheet.load_config(CONFIG, ROOT)


def lines_of(report_path=REPORT):
    corners, rows = config()
    return {line.row.name: line for line in datasheet.table_lines(rows, corners, datasheet.read_report(report_path))}


def cells(line):
    return [cell.text() for cell in line.cells]


def copy_report(tmp_path, edit_report=None, edit_values=None):
    """The report excerpt in a folder of its own, edited on the way."""
    folder = tmp_path / "report"
    shutil.copytree(REPORT.parent, folder)
    if edit_report:
        found = json.loads((folder / "report.json").read_text())
        edit_report(found)
        (folder / "report.json").write_text(json.dumps(found))
    if edit_values:
        values = folder / "spec" / "values.csv"
        values.write_text(edit_values(values.read_text()))
    return folder / "report.json"


# rows of the report
def test_passed_row_at_every_corner():
    line = lines_of()["return_loss"]
    assert line.status == "pass"
    assert cells(line) == ["14.7365", "13.6494", "15.3161"]
    assert line.row.limit_text() == "at least 10"
    assert line.row.source == "transistors"


def test_failed_rows_with_a_min_and_a_max_limit():
    lines = lines_of()
    gain, step = lines["slice_gain"], lines["trim_step"]
    assert (gain.status, step.status) == ("fail", "fail")
    assert cells(gain) == ["50.3", "65.5", "29.6"]
    assert cells(step) == ["1.83", "1.67", "2.23"]
    assert gain.row.limit_text() == "at least 50"
    assert step.row.limit_text() == "at most 1.9"
    assert gain.pending is None
    assert step.pending.startswith("2.23 mV at ff")


def test_negative_figures_are_shown_as_written():
    line = lines_of()["ctle_peak_min"]
    assert line.status == "pass"
    assert cells(line) == ["-0.491454", "-0.641561", "-0.374884"]


def test_row_without_a_figure_is_not_run():
    lines = lines_of()
    assert cells(lines["prbs7_long"]) == ["not run"] * 3
    assert lines["prbs7_long"].status == "fail"
    assert lines["prbs7_long"].text == "there is no [[bench]] named lane yet"
    assert cells(lines["eye_long_4aggr"]) == ["not run"] * 3
    assert lines["eye_long_4aggr"].status == "not measured"


def test_rows_held_at_fewer_corners():
    lines = lines_of()
    assert cells(lines["flow_route"]) == ["0.0", "n/a", "n/a"]
    assert lines["flow_route"].row.source == "routed logic"


def test_stretch_row_gives_the_report_note():
    line = lines_of()["offset_untrimmed"]
    assert line.status == "measured on the schematic"
    assert line.text == "219.9 mV (no limit) at tt; 3 values from 219.9 to 287.3"
    assert cells(line) == ["219.9", "287.3", "252.2"]
    assert line.row.limit_text() == "reported"


def test_sweep_gives_every_point():
    line = lines_of()["tap_range_wire"]
    assert cells(line) == ["4.30419 at wire_scale=0.5, 7.92748 at wire_scale=2", "n/a", "n/a"]


def test_figures_land_at_their_corners_in_both_orders(tmp_path):
    def backward(text):
        header, *rows = text.splitlines()
        return "\n".join([header, *rows[::-1]]) + "\n"
    forward, reversed_lines = lines_of(), lines_of(copy_report(tmp_path, edit_values=backward))
    for name in ("return_loss", "ctle_peak_min", "trim_step", "slice_gain", "offset_untrimmed", "flow_route"):
        assert cells(forward[name]) == cells(reversed_lines[name])
    assert cells(reversed_lines["tap_range_wire"])[0] == "7.92748 at wire_scale=2, 4.30419 at wire_scale=0.5"


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_statuses_are_the_report_own_in_both_orders(tmp_path, order):
    def edit(found):
        items = found["checks"]["spec"]["items"]
        for item in items:
            if item["name"] in ("return_loss", "slice_gain"):
                item["status"] = {"pass": "fail", "fail": "pass"}[item["status"]]
        if order == "backward":
            items.reverse()
    lines = lines_of(copy_report(tmp_path, edit_report=edit))
    assert {name: lines[name].status for name in ("return_loss", "slice_gain", "trim_step", "ctle_peak_min")} == {
        "return_loss": "fail", "slice_gain": "pass", "trim_step": "fail", "ctle_peak_min": "pass"}
    assert cells(lines["return_loss"]) == ["14.7365", "13.6494", "15.3161"]
    assert cells(lines["slice_gain"]) == ["50.3", "65.5", "29.6"]


def test_row_missing_from_the_report(tmp_path):
    def edit(found):
        found["checks"]["spec"]["items"] = [item for item in found["checks"]["spec"]["items"]
                                            if item["name"] != "return_loss"]
    line = lines_of(copy_report(tmp_path, edit_report=edit))["return_loss"]
    assert line.status == "not in the report"
    assert cells(line) == ["14.7365", "13.6494", "15.3161"]


# missing and garbled reports
def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no sign-off report"):
        datasheet.read_report(tmp_path / "report.json")


def test_report_without_spec_section_fails(tmp_path):
    path = copy_report(tmp_path, edit_report=lambda found: found["checks"].pop("spec"))
    with pytest.raises(datasheet.DatasheetError, match="no spec section"):
        datasheet.read_report(path)


def test_report_that_is_not_json_fails(tmp_path):
    path = copy_report(tmp_path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.read_report(path)


@pytest.mark.parametrize("item", [{"name": "return_loss", "status": "maybe", "text": "?"},
                                  {"name": "return_loss", "text": "no status"}, "return_loss"])
def test_garbled_item_fails(tmp_path, item):
    def edit(found):
        found["checks"]["spec"]["items"][1] = item
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(copy_report(tmp_path, edit_report=edit))


@pytest.mark.parametrize("old, new", [("return_loss,ss,13.6494", "return_loss,ss,n/a"),
                                      ("return_loss,ss,13.6494", "return_loss,ss,nan"),
                                      ("return_loss,ss,13.6494,dB,schematic", "return_loss,ss"),
                                      ("return_loss,ss,", "return_loss,ss junk,")])
def test_garbled_value_fails(tmp_path, old, new):
    path = copy_report(tmp_path, edit_values=lambda text: text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(path)


def test_duplicate_item_fails(tmp_path):
    def edit(found):
        found["checks"]["spec"]["items"].append(dict(found["checks"]["spec"]["items"][1]))
    with pytest.raises(datasheet.DatasheetError, match="appears twice"):
        datasheet.read_report(copy_report(tmp_path, edit_report=edit))


@pytest.mark.parametrize("note", ["stretch row offset_untrimmed measured", "stretch row eye_long_4aggr, not measured: "
                                  "there is no [[bench]] named model yet"])
def test_garbled_or_duplicate_stretch_note_fails(tmp_path, note):
    path = copy_report(tmp_path, edit_report=lambda found: found["checks"]["spec"]["notes"].append(note))
    with pytest.raises(datasheet.DatasheetError, match="stretch"):
        datasheet.read_report(path)


def test_duplicate_value_fails(tmp_path):
    path = copy_report(tmp_path, edit_values=lambda text: text + "return_loss,ss,13.6494,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="appears twice"):
        datasheet.read_report(path)


def test_missing_values_file_fails(tmp_path):
    path = copy_report(tmp_path)
    (path.parent / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no figures file"):
        datasheet.read_report(path)


def test_value_of_an_unknown_row_fails(tmp_path):
    path = copy_report(tmp_path, edit_values=lambda text: text + "return_loss_old,tt,14.1,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="does not define"):
        lines_of(path)


def test_item_of_an_unknown_row_fails(tmp_path):
    def edit(found):
        found["checks"]["spec"]["items"].append({"name": "return_loss_old", "status": "pass", "text": "14.1 dB"})
    with pytest.raises(datasheet.DatasheetError, match="no row of the configuration"):
        lines_of(copy_report(tmp_path, edit_report=edit))


def test_value_where_the_row_is_not_held_fails(tmp_path):
    path = copy_report(tmp_path, edit_values=lambda text: text + "flow_route,ss,0.0,violations,configured\n")
    with pytest.raises(datasheet.DatasheetError, match="does not hold"):
        lines_of(path)


def test_command_exits_non_zero_on_a_missing_report(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lifelinerx.datasheet", "--report", str(tmp_path / "report.json"),
                             "--write", str(tmp_path / "datasheet.md")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no sign-off report" in result.stderr
    assert not (tmp_path / "datasheet.md").exists()


# sources
def test_register_map_of_the_excerpt():
    registers = {entry.name: entry for entry in datasheet.parse_registers((CASES / "datasheet_regs.sv").read_text())}
    assert [(entry.address, entry.name) for entry in registers.values()] == [
        (0x00, "CONTROL"), (0x01, "LEVEL"), (0x04, "LIMIT_FIRST"), (0x05, "LIMIT_FIRST + 1"), (0x06, "MARGIN"),
        (0x08, "TABLE_FIRST"), (0x09, "TABLE_FIRST + 1"), (0x0a, "TABLE_FIRST + 2"), (0x0b, "TABLE_FIRST + 3"),
        (0x10, "STATUS"), (0x11, "COUNT_LO"), (0x12, "COUNT_HI")]
    assert {name: entry.reset for name, entry in registers.items()} == {
        "CONTROL": 0x0051, "LEVEL": 0x009c, "LIMIT_FIRST": 1000, "LIMIT_FIRST + 1": 2000, "MARGIN": 300,
        "TABLE_FIRST": 5, "TABLE_FIRST + 1": 5, "TABLE_FIRST + 2": 5, "TABLE_FIRST + 3": 5,
        "STATUS": None, "COUNT_LO": None, "COUNT_HI": None}
    assert [(field.name, field.high, field.low, field.access) for field in registers["TABLE_FIRST + 2"].fields] == [
        ("table_code[2]", 6, 0, "RW")]
    control = registers["CONTROL"]
    assert [(field.name, field.high, field.low, field.access) for field in control.fields] == [
        ("mode", 6, 4, "RW"), ("clear", 1, 1, "W"), ("enable", 0, 0, "RW")]
    assert [(field.name, field.high, field.low) for field in registers["COUNT_HI"].fields] == [
        ("count[23:16]", 7, 0)]
    assert registers["LIMIT_FIRST + 1"].fields[0].name == "limit[1]"
    assert registers["STATUS"].access == "R"


def test_register_without_reset_fails():
    text = (CASES / "datasheet_regs.sv").read_text().replace("            level    <= 8'h9c;\n", "")
    with pytest.raises(datasheet.DatasheetError, match="no reset value"):
        datasheet.parse_registers(text)


@pytest.mark.parametrize("old, new", [("localparam logic [7:0] LEVEL       = 8'h01;", ""),
                                      ("{9'd0, mode, 3'd0, enable}", "{8'd0, mode, 3'd0, enable}"),
                                      ("localparam", "parameter")])
def test_garbled_register_block_fails(old, new):
    text = (CASES / "datasheet_regs.sv").read_text().replace(old, new)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_registers(text)


def test_the_project_sources_parse():
    registers = datasheet.parse_registers((ROOT / "rtl" / "lrx_regs.sv").read_text())
    assert registers and registers[0].address == 0
    # elements of a packed array written at constant indices, two to a register
    edges = {entry.name: entry for entry in registers}["EDGES_LO"]
    assert [(field.name, field.high, field.low, field.reset) for field in edges.fields] == [
        ("estimate_edges[1]", 15, 8, 60), ("estimate_edges[0]", 7, 0, 24)]
    ports = datasheet.parse_ports(datasheet.strip_comments((ROOT / "rtl" / "lrx_logic.sv").read_text()), "lrx_logic")
    assert {"clk_1g5", "dq", "reg_rdata"} <= {port.name for port in ports}
    pins = datasheet.parse_subckt_ports((ROOT / "spice" / "lrx_rx.sp").read_text(), "lrx_rx")
    assert pins[:2] == ["pad_p", "pad_n"]


def test_ports_and_pins_of_the_excerpts():
    ports = datasheet.parse_ports((CASES / "datasheet_logic.sv").read_text(), "lrx_logic")
    assert [(port.name, port.direction, port.width) for port in ports] == [
        ("clk_1g5", "input", 1), ("rst_n", "input", 1), ("dq", "input", 8), ("reg_rdata", "output", 16),
        ("ctle_code", "output", 4), ("cal_en", "output", 1)]
    pins = datasheet.parse_subckt_ports((CASES / "datasheet_rx.sp").read_text(), "lrx_rx")
    groups = [datasheet.pin_text(prefix, names) for prefix, names in datasheet.group_pins(pins)]
    assert groups == ["pad_p", "pad_n", "ck0_in", "ck180_in", "cal_en", "ctle0 to ctle3", "dq0 to dq7",
                      "clk_1g5", "vdd", "vss"]


def test_empty_sources_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_ports("module lrx_logic ();\nendmodule\n", "lrx_logic")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_subckt_ports("* nothing\n", "lrx_rx")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_registers("module lrx_regs ();\nendmodule\n")


def test_generated_documents_are_read():
    budget = datasheet.read_budget(CASES / "datasheet_budget.rst")
    assert budget.rows[0][:3] == ["CTLE with its servo", "0.0609", "0.0506"]
    assert budget.rows[-1][0] == "total"
    study = datasheet.read_study(CASES / "datasheet_wireload2x.rst")
    assert (study.rows, study.missed, study.unmeasured, study.failed_runs) == (
        9, [("offset_residual", "ff"), ("offset_residual", "ss")], [("prbs7_long", "ss")], 3)


def test_garbled_budget_fails(tmp_path):
    path = tmp_path / "budget.rst"
    path.write_text((CASES / "datasheet_budget.rst").read_text().replace(".. generated by", ".. written by"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_budget(path)


# whole datasheet
def project(tmp_path, plots=("channel_loss.png",)):
    root = tmp_path / "project"
    for source, target in (("datasheet_readme.md", "README.md"), ("datasheet_regs.sv", "rtl/lrx_regs.sv"),
                           ("datasheet_logic.sv", "rtl/lrx_logic.sv"), ("datasheet_rx.sp", "spice/lrx_rx.sp"),
                           ("datasheet_pending", "signoff/pending"), ("datasheet_budget.rst", "doc/budget.rst"),
                           ("datasheet_wireload2x.rst", "doc/wireload2x.rst"),
                           ("datasheet_limits.toml", "tests/cases/datasheet_limits.toml")):
        (root / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, root / target)
    for name in plots:
        (root / "doc" / name).write_bytes(b"\x89PNG\r\n\x1a\n")
    return root


def test_datasheet_of_the_excerpt(tmp_path):
    root = project(tmp_path)
    text, _ = datasheet.build(REPORT, CONFIG, root, commit="commit 0123abc")
    lines = text.splitlines()
    assert lines[0].startswith("Generated by make datasheet")
    assert "verdict FAIL" in lines[0] and "on commit 0123abc" in lines[0]
    assert "no commit recorded" in lines[0]
    assert table_cells(text, "return_loss")[3:] == ["at least 10", "14.7365", "13.6494", "15.3161", "pass",
                                                    "term bench, transistors"]
    assert table_cells(text, "trim_step")[-2] == "fail, pending"
    assert table_cells(text, "prbs7_long")[4:8] == ["not run", "not run", "not run", "fail"]
    assert table_cells(text, "offset_untrimmed (stretch)")[-2] == "measured on the schematic"
    assert table_cells(text, "offset_untrimmed") == ["offset_untrimmed", "measured on the schematic",
                                                     "219.9 mV (no limit) at tt; 3 values from 219.9 to 287.3"]
    assert table_cells(text, "eye_long_4aggr (stretch)")[-2] == "not measured"
    assert table_cells(text, "0x00") == ["0x00", "CONTROL", "RW", "[6:4] mode, [1] clear (W), [0] enable", "0x0051"]
    assert table_cells(text, "total") == ["total", "0.2478", "2.974", "0.2041", "2.449", "0.8000 (9.6 mW)"]
    assert table_cells(text, "training logic, standard cells")[1] == "8983"
    assert table_cells(text, "training logic, routed")[1] == "1255"
    assert "| datasheet " in text and "the datasheet is not built" in text
    assert "benches/term.sp (missing)" in text


def table_cells(text, first):
    """Cells of the table line whose first cell is first."""
    for line in text.splitlines():
        found = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and found[0] == first:
            return found
    raise AssertionError(f"no table line {first}")


def test_missing_plot_is_listed_as_missing(tmp_path):
    root = project(tmp_path, plots=("channel_loss.png",))
    text, _ = datasheet.build(REPORT, CONFIG, root, commit="commit 0123abc")
    assert table_cells(text, "doc/bathtub.png")[-1] == "missing"
    assert table_cells(text, "doc/training.png")[-1] == "missing"
    assert table_cells(text, "doc/channel_loss.png")[-1] == "not committed"
    missing = next(line for line in text.splitlines() if line.startswith("The following are missing"))
    assert "doc/bathtub.png" in missing and "doc/training.png" in missing and "channel_loss" not in missing
    assert "![Bathtub" not in text and "](channel_loss.png)" in text


def test_missing_documents_are_listed(tmp_path):
    root = project(tmp_path)
    (root / "doc" / "budget.rst").unlink()
    text, _ = datasheet.build(REPORT, CONFIG, root, commit="commit 0123abc")
    assert "doc/budget.rst" in next(line for line in text.splitlines() if line.startswith("The following are missing"))


GENERATED = """.. generated by make adapt (python3 -m lifelinerx.adapt); do not edit

LifelineRx training starts
==========================

======  =======  ===========  ===========
Corner  Channel  Fixed start  Table start
======  =======  ===========  ===========
tt      long     8646         4026
ss      short    7788         4356
======  =======  ===========  ===========
"""


def test_generated_table_is_read_under_its_section(tmp_path):
    path = tmp_path / "training.rst"
    path.write_text(GENERATED)
    found = datasheet.read_generated(path, "LifelineRx training starts")
    assert found.run == "make adapt (python3 -m lifelinerx.adapt)"
    assert found.header == ["Corner", "Channel", "Fixed start", "Table start"]
    assert found.rows == [["tt", "long", "8646", "4026"], ["ss", "short", "7788", "4356"]]
    text = "\n".join(datasheet.training_section(found, None))
    assert "| tt     | long    | 8646        | 4026        |" in text
    assert "The eye scan is missing" in text


def test_generated_document_missing_or_garbled(tmp_path):
    assert datasheet.read_generated(tmp_path / "none.rst", "2.") is None
    path = tmp_path / "training.rst"
    path.write_text(GENERATED)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_generated(path, "2. Eye opening")
    path.write_text(GENERATED.split("\n", 1)[1])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_generated(path, "LifelineRx training starts")


def test_a_row_whose_runs_gave_no_value_keeps_the_report_error(tmp_path):
    def edit(found):
        for item in found["checks"]["spec"]["items"]:
            if item["name"] == "slice_gain":
                item["status"] = "error"
    line = lines_of(copy_report(tmp_path, edit_report=edit))["slice_gain"]
    assert line.status == "error"

    def garble(found):
        found["checks"]["spec"]["items"][0]["status"] = "maybe"
    with pytest.raises(datasheet.DatasheetError, match="status"):
        datasheet.read_report(copy_report(tmp_path / "garbled", edit_report=garble))
