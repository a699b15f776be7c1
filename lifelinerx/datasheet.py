# ------------------------------------------------------------------------------------------
# datasheet.py   receiver datasheet from the last sign-off report
# ------------------------------------------------------------------------------------------
import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lifelinerx.toml"
REPORT = ROOT / "build" / "signoff" / "lifelinerx" / "report.json"
TARGET = ROOT / "doc" / "datasheet.md"
COMMAND = "make datasheet (python3 -m lifelinerx.datasheet)"
# rows whose figure the ctle bench reads from the CTLE input to vrx, through the TIA
CTLE_TO_VRX_ROWS = ("ctle_peak_max", "ctle_peak_min")

BIT_RATE_GBPS = 12.0
CORNER_ORDER = ("tt", "ss", "ff")

# plots of the datasheet: file under doc/, caption, the command that makes it
PLOTS = (
    ("channel_loss.png", "Loss and crosstalk of the short and long channels", "make channels"),
    ("lane_pd_dt.png", "PD time difference of every counted bit, long channel, typical lane",
     "make lane CORNER=tt, then make plots"),
    ("lane_pd_dt_short.png", "PD time difference of every counted bit, short channel, typical lane",
     "make lane CORNER=tt, then make plots"),
    ("lane_training.png", "Codes over the training of the typical lane", "make lane CORNER=tt, then make plots"),
    ("training.png", "Training with the channel-dependent CTLE start code", "make adapt"),
    ("bathtub.png", "Bathtub curves of the eye scan", "make eyescan"),
    ("wireload2x.png", "Margins at 1x and 2x wire load", "make wireload2x"),
)


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# specification rows
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple
    stretch: bool
    at: str
    about: str
    locked: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def source(self):
        """What made the figure, from the closing parenthesis of the row's text."""
        match = re.search(r"\(([^()]*)\)\s*$", self.about)
        if match:
            return match[1]
        if "model" in self.about and "transistor" in self.about:
            return "model against transistors"
        if "routed logic" in self.about:
            return "routed logic"
        if "Icarus" in self.about or "logic bench" in self.about:
            return "RTL in Icarus"
        return "not stated in the row"

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum}")
        return ", ".join(parts) or "reported"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict


def at_text(at):
    words = []
    for key, value in sorted(at.items()):
        values = value if isinstance(value, list) else [value]
        shown = [f"{item:g}" if isinstance(item, (int, float)) else str(item) for item in values]
        words.append(f"{key}={','.join(shown)}")
    return " ".join(words)


def load_config(path=CONFIG, root=ROOT):
    """Corners and rows of a configuration and of the file that it includes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    limits = {}
    if config.get("include"):
        with open(Path(root) / config["include"], "rb") as handle:
            limits = tomllib.load(handle)
    corners = [Corner(entry["name"], entry.get("process", ""), entry.get("vdd"), entry.get("temp"),
                      dict(entry.get("params", {})))
               for entry in limits.get("corner", []) + config.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path} names no corner")
    names = tuple(corner.name for corner in corners)
    rows = {}
    for source, locked in ((limits, True), (config, False)):
        for entry in source.get("spec", []):
            if entry["name"] in rows:
                raise DatasheetError(f"row {entry['name']} is defined twice")
            rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                      entry.get("unit", ""), tuple(entry.get("corners", names)),
                                      bool(entry.get("stretch", False)), at_text(entry.get("at", {})),
                                      entry.get("about", ""), locked)
    if not rows:
        raise DatasheetError(f"{path} holds no [[spec]] row")
    return corners, rows


# ------------------------------------------------------------------------------------------
# sign-off report
# ------------------------------------------------------------------------------------------
@dataclass
class Item:
    status: str
    text: str
    pending: str | None = None


@dataclass
class Report:
    path: Path
    version: str
    name: str
    verdict: str
    not_run: list
    items: dict
    other_items: dict
    stretch_notes: dict
    inputs: dict
    commit: str | None
    written: datetime.datetime
    values: dict = field(default_factory=dict)

    @property
    def folder(self):
        return self.path.parent


STRETCH_NOTE = re.compile(r"^stretch row (?P<row>\w+), (?P<status>[^:]+): (?P<text>.*)$")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no sign-off report {path}; run make signoff first")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise DatasheetError(f"{path} holds no report")
    spec = found.get("checks", {}).get("spec") if isinstance(found.get("checks"), dict) else None
    if not isinstance(spec, dict):
        raise DatasheetError(f"{path} has no spec section (checks.spec); the run left the specification out")
    if not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: checks.spec has no list of items")

    items, other = {}, {}
    for entry in spec["items"]:
        if not isinstance(entry, dict) or not {"name", "status", "text"} <= set(entry):
            raise DatasheetError(f"{path}: garbled spec item {entry!r}")
        if entry["status"] not in ("pass", "fail", "error"):
            raise DatasheetError(f"{path}: spec item {entry['name']} has the status {entry['status']!r}")
        item = Item(entry["status"], str(entry["text"]), entry.get("pending"))
        target = other if "/" in entry["name"] else items
        if entry["name"] in target:
            raise DatasheetError(f"{path}: spec item {entry['name']} appears twice")
        target[entry["name"]] = item

    stretch = {}
    for note in spec.get("notes", []):
        if not str(note).startswith("stretch row "):
            continue
        match = STRETCH_NOTE.match(str(note))
        if not match:
            raise DatasheetError(f"{path}: cannot read the stretch note {note!r}")
        if match["row"] in stretch:
            raise DatasheetError(f"{path}: the stretch row {match['row']} has two notes")
        stretch[match["row"]] = Item(match["status"], match["text"])

    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    report = Report(path, str(found.get("version", "")), str(found.get("name", "")), str(found.get("verdict", "")),
                    list(found.get("not_run", [])), items, other, stretch, dict(found.get("inputs", {})),
                    found.get("commit"), written)
    report.values = read_values(path.parent / "spec" / "values.csv")
    return report


@dataclass(frozen=True)
class Value:
    at: str
    text: str
    unit: str
    netlist: str


def read_values(path):
    """Figures of spec/values.csv: {(row, corner): [Value]}, one Value a point of the row's sweep."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no figures file {path} beside the report")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} lacks the columns row, where, value, unit, netlist")
        for line, record in enumerate(reader, start=2):
            if None in record or any(record[key] in (None, "") for key in ("row", "where", "value")):
                raise DatasheetError(f"{path}, line {line}: garbled row {record}")
            words = record["where"].split()
            if any("=" not in word for word in words[1:]):
                raise DatasheetError(f"{path}, line {line}: cannot read the place {record['where']!r}")
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}, line {line}: row {record['row']} has no number: "
                                     f"{record['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {line}: row {record['row']} is {record['value']}")
            point = Value(" ".join(words[1:]), record["value"].strip(), record["unit"], record["netlist"])
            key = (record["row"], words[0])
            if any(known.at == point.at for known in values.get(key, [])):
                raise DatasheetError(f"{path}, line {line}: {record['row']} at {record['where']} appears twice")
            values.setdefault(key, []).append(point)
    return values


def git_commit(root=ROOT):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def changed_inputs(report, root=ROOT):
    """Inputs whose hash in the report differs from the file in the tree, or that are gone."""
    changed = []
    for name, digest in sorted(report.inputs.items()):
        path = (Path(root) / name).resolve()
        if not path.is_file():
            changed.append(f"{name} (missing)")
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# ------------------------------------------------------------------------------------------
# table of rows
# ------------------------------------------------------------------------------------------
@dataclass
class Cell:
    corner: str
    held: bool
    points: list

    def text(self):
        if not self.held:
            return "n/a"
        if not self.points:
            return "not run"
        return ", ".join(point.text + (f" at {point.at}" if point.at else "") for point in self.points)


@dataclass
class Line:
    row: Row
    cells: list
    status: str
    text: str
    pending: str | None

    @property
    def figures(self):
        return [point for cell in self.cells for point in cell.points]


def number(value, digits=4):
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


# Statuses are taken from the sign-off report as it stands, and no figure is set against its limit here.
def table_lines(rows, corners, report):
    known = set(rows)
    for row_name, _ in report.values:
        if row_name not in known:
            raise DatasheetError(f"{report.path.parent / 'spec' / 'values.csv'} holds row {row_name}, "
                                 "which the configuration does not define")
    for name in report.items:
        if name not in known:
            raise DatasheetError(f"{report.path}: spec item {name} is no row of the configuration")
    for name in report.stretch_notes:
        if name not in known:
            raise DatasheetError(f"{report.path}: the stretch row {name} of the notes is no row of the configuration")

    lines = []
    for row in rows.values():
        cells = []
        for corner in corners:
            held = corner.name in row.corners
            points = report.values.get((row.name, corner.name), [])
            if points and not held:
                raise DatasheetError(f"{row.name} has a figure at {corner.name}, where the row does not hold")
            cells.append(Cell(corner.name, held, points))
        unknown = {corner for name, corner in report.values if name == row.name} - {c.name for c in corners}
        if unknown:
            raise DatasheetError(f"{row.name} has a figure at an unknown corner {sorted(unknown)[0]}")

        item = report.items.get(row.name)
        note = report.stretch_notes.get(row.name) if row.stretch else None
        if note is not None:
            status, text, pending = note.status, note.text, None
        elif item is not None:
            status, text, pending = item.status, item.text, item.pending
        else:
            status, text, pending = "not in the report", "not in the report", None
        lines.append(Line(row, cells, status, text, pending))
    return lines


# ------------------------------------------------------------------------------------------
# pins and registers from the sources
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Port:
    direction: str
    packed: str
    name: str
    width: int | None


PORT = re.compile(r"^\s*(input|output|inout)\s+(?:(?:var\s+)?(?:logic|wire|reg|bit)\s*)?(?:signed\s+)?"
                  r"((?:\[[^\]]+\]\s*)*)(\w+)\s*,?\s*(?://.*)?$")
DECLARATION = re.compile(r"^\s*(?:input|output|inout)?\s*(?:logic|wire|reg|bit)\s*((?:\[[^\]]+\]\s*)*)"
                         r"(\w+(?:\s*,\s*\w+)*)\s*(?:\[[^\]]+\]\s*)*[;,)]?\s*(?://.*)?$", re.M)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def dimensions(packed):
    """Sizes of the packed dimensions ('[7:0][15:0]' gives [8, 16]); None where one is not numeric."""
    sizes = []
    for high, low in re.findall(r"\[\s*([^:\]]+?)\s*:\s*([^\]]+?)\s*\]", packed):
        if not (high.isdigit() and low.isdigit()):
            return None
        sizes.append(abs(int(high) - int(low)) + 1)
    return sizes


def module_header(text, module):
    match = re.search(rf"\bmodule\s+{module}\b\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"no module {module} found")
    return match[1]


def parse_ports(text, module):
    ports = []
    for line in module_header(text, module).splitlines():
        if not line.strip() or line.strip().startswith("//"):
            continue
        match = PORT.match(line)
        if not match:
            raise DatasheetError(f"module {module}: cannot read the port line {line.strip()!r}")
        sizes = dimensions(match[2])
        width = math.prod(sizes) if sizes is not None else None
        ports.append(Port(match[1], re.sub(r"\s+", "", match[2]), match[3], width))
    if not ports:
        raise DatasheetError(f"module {module} has no ports")
    return ports


def parse_subckt_ports(text, name):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            ports = [port for port in ports if "=" not in port]
            if not ports:
                raise DatasheetError(f"subcircuit {name} has no ports")
            return ports
    raise DatasheetError(f"no subcircuit {name} found")


def group_pins(ports):
    """Consecutive ports that differ only in a trailing index from 0 up, as (prefix, names)."""
    groups = []
    for port in ports:
        match = re.match(r"^(.*?\D)(\d+)$", port)
        if match and groups:
            prefix, names = groups[-1]
            if prefix == match[1] and names[-1] == f"{prefix}{len(names) - 1}" and int(match[2]) == len(names):
                names.append(port)
                continue
        if match and match[2] == "0":
            groups.append((match[1], [port]))
        else:
            groups.append((None, [port]))
    return groups


def pin_text(prefix, names):
    if prefix is None or len(names) == 1:
        return names[0]
    return f"{names[0]} to {names[-1]}"


@dataclass
class Field:
    name: str
    high: int
    low: int
    access: str
    reset: int | None = None

    def text(self, access="RW"):
        bits = f"[{self.high}]" if self.high == self.low else f"[{self.high}:{self.low}]"
        return f"{bits} {self.name}" + ("" if self.access == access else f" ({self.access})")


@dataclass
class Register:
    address: int
    name: str
    fields: list

    @property
    def access(self):
        kinds = {field.access for field in self.fields}
        return "RW" if "RW" in kinds or kinds == {"W", "R"} else kinds.pop()

    @property
    def reset(self):
        """Reset value of the written fields, or None for a register that is only read."""
        written = [field for field in self.fields if field.access in ("RW", "W")]
        if not written:
            return None
        return sum(field.reset << field.low for field in written)


LITERAL = re.compile(r"^(?:(\d+)?'([sS]?)([dDhHbBoO])([0-9a-fA-F_xXzZ]+)|'([01])|(\d+))$")


def literal(text, width=None):
    match = LITERAL.match(text.strip())
    if not match:
        raise DatasheetError(f"cannot read the constant {text.strip()!r}")
    if match[6] is not None:
        return int(match[6]), None
    if match[5] is not None:
        if width is None:
            raise DatasheetError(f"the fill {text.strip()!r} needs a known width")
        return (0 if match[5] == "0" else (1 << width) - 1), width
    base = {"d": 10, "h": 16, "b": 2, "o": 8}[match[3].lower()]
    digits = match[4].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise DatasheetError(f"the constant {text.strip()!r} is not a number")
    return int(digits, base), int(match[1]) if match[1] else None


def block_after(text, start):
    """Text from start to the end that matches the first begin at or after it."""
    depth = 0
    for match in re.finditer(r"\b(begin|end)\b", text[start:]):
        depth += 1 if match[1] == "begin" else -1
        if depth == 0:
            return text[start:start + match.end()]
    raise DatasheetError("a begin has no matching end")


def case_items(body):
    """Labels and statements of a case body: [(label, statements)]."""
    items = []
    position = 0
    label = re.compile(r"\s*(\w+)\s*:\s*")
    while True:
        match = label.match(body, position)
        if not match:
            if body[position:].strip():
                raise DatasheetError(f"cannot read the case item {body[position:].strip()[:60]!r}")
            return items
        start = match.end()
        if re.match(r"begin\b", body[start:]):
            statements = block_after(body, start)
            position = start + len(statements)
            statements = statements[len("begin"):-len("end")]
        else:
            end = body.find(";", start)
            if end < 0:
                raise DatasheetError(f"the case item {match[1]} has no end")
            statements = body[start:end + 1]
            position = end + 1
        items.append((match[1], statements))


def split_concat(expression):
    expression = expression.strip()
    if not (expression.startswith("{") and expression.endswith("}")):
        return [expression]
    return [part.strip() for part in expression[1:-1].split(",")]


def case_bodies(text, selector="reg_addr"):
    bodies = []
    for match in re.finditer(rf"\bcase\s*\(\s*{selector}\s*\)", text):
        end = text.find("endcase", match.end())
        if end < 0:
            raise DatasheetError("a case has no endcase")
        bodies.append(text[match.end():end])
    return bodies


RANGE = re.compile(r"if\s*\(\s*reg_addr\s*>=\s*(\w+)\s*&&\s*reg_addr\s*(<=?)\s*(\w+)\s*\)")
WRITE = re.compile(r"(\w+)\s*(?:\[(?P<index>[^\]]*(?:\[[^\]]*\][^\]]*)?)\])?\s*<=\s*reg_wdata\s*"
                   r"(?:\[\s*(?P<high>\d+)\s*(?::\s*(?P<low>\d+)\s*)?\])?\s*;")
READ = re.compile(r"reg_rdata\s*<=\s*([^;]+);")
TERM = re.compile(r"(\w+)\s*(?:\[(?P<index>[^\]]*(?:\[[^\]]*\][^\]]*)?)\])?")


class RegisterBlock:
    """Register map of a register block from its address localparams, write and read cases and reset."""

    def __init__(self, text, module="lrx_regs"):
        self.module = module
        self.text = strip_comments(text)
        header = module_header(self.text, module)
        self.widths = {}
        for packed, names in DECLARATION.findall(header + "\n" + self.text):
            sizes = dimensions(packed)
            if sizes is not None:
                for name in re.split(r"\s*,\s*", names):
                    self.widths[name] = sizes or [1]
        if "reg_wdata" not in self.widths or "reg_rdata" not in self.widths:
            raise DatasheetError(f"module {module} has no reg_wdata or reg_rdata port")
        self.data_width = self.widths["reg_rdata"][-1]

        self.constants = {}
        for name, value in re.findall(r"\blocalparam\b[^=;]*?\b(\w+)\s*=\s*([^;]+);", self.text):
            try:
                self.constants[name] = literal(value)[0]
            except DatasheetError:
                continue
        if not self.constants:
            raise DatasheetError(f"module {module} has no address localparam")

        # reset values, read when a field needs one; a loop variable as index resets every element
        self.resets = {}
        for match in re.finditer(r"if\s*\(\s*!\s*rst_n\s*\)\s*begin", self.text):
            block = block_after(self.text, match.end() - len("begin"))
            for target, index, value in re.findall(r"(\w+)\s*(?:\[\s*(\w+)\s*\])?\s*<=\s*([^;]+);", block):
                key = None if not index else int(index) if index.isdigit() else "each"
                self.resets[(target, key)] = value.strip()

        bodies = case_bodies(self.text)
        writes = [body for body in bodies if "reg_wdata" in body]
        reads = [body for body in bodies if READ.search(body)]
        if len(writes) != 1 or len(reads) != 1:
            raise DatasheetError(f"module {module} has {len(writes)} write and {len(reads)} read cases on "
                                 "reg_addr, against one of each")
        self.registers = {}
        for label, statements in case_items(writes[0]):
            self.write(label, statements)
        for label, statements in case_items(reads[0]):
            self.read(label, statements)
        if not self.registers:
            raise DatasheetError(f"module {module}: no register found")

    def fail(self, words):
        raise DatasheetError(f"module {self.module}: {words}")

    def width_of(self, name):
        if name not in self.widths:
            self.fail(f"the width of {name} is not declared")
        return self.widths[name][-1]

    def reset_of(self, target, index=None):
        for key in (index, "each") if index is not None else (None,):
            if (target, key) in self.resets:
                value = self.resets[(target, key)]
                return self.constants[value] if value in self.constants else literal(value, self.width_of(target))[0]
        if index is not None and self.resets.get((target, None)) in ("'0", "'1"):
            return literal(self.resets[(target, None)], self.width_of(target))[0]
        self.fail(f"{target}{'' if index is None else f'[{index}]'} is written but has no reset value")

    def register(self, label, address=None):
        if address is None:
            if label not in self.constants:
                self.fail(f"case label {label} is no address localparam")
            address = self.constants[label]
        return self.registers.setdefault(address, Register(address, label, []))

    def place(self, entry, name, high, low, access, reset=None):
        for known in entry.fields:
            if known.name == name:
                if (known.high, known.low) != (high, low):
                    self.fail(f"{entry.name}: {name} is written at [{high}:{low}] but read at "
                              f"[{known.high}:{known.low}]")
                known.access = "RW"
                known.reset = reset if reset is not None else known.reset
                return
        entry.fields.append(Field(name, high, low, access, reset))

    def ranges(self, statements):
        """Address ranges of a default branch, each with its registers and the statement that reaches them."""
        conditions = list(RANGE.finditer(statements))
        rest = RANGE.sub("", statements)
        if not conditions and re.search(r"<=", re.sub(r"reg_rdata\s*<=\s*'0\s*;", "", rest)):
            self.fail(f"cannot read the default branch {statements.strip()[:60]!r}")
        found = []
        for position, condition in enumerate(conditions):
            first, last = self.constants.get(condition[1]), self.constants.get(condition[3])
            if first is None or last is None:
                self.fail(f"cannot read the address range {condition[1]} to {condition[3]}")
            last += 1 if condition[2] == "<=" else 0
            if last <= first:
                self.fail(f"the address range {condition[1]} to {condition[3]} is empty")
            stop = conditions[position + 1].start() if position + 1 < len(conditions) else len(statements)
            entries = [(self.register(condition[1] if address == first else f"{condition[1]} + {address - first}",
                                      address), address) for address in range(first, last)]
            found.append((entries, statements[condition.end():stop]))
        return found

    def array_index(self, expression, address):
        match = re.fullmatch(r"\s*reg_addr\s*\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\]\s*(?:([-+])\s*(\S+))?\s*", expression)
        if not match:
            self.fail(f"cannot read the index {expression.strip()!r}")
        high, low = int(match[1]), int(match[2] if match[2] else match[1])
        index = (address >> low) & ((1 << (high - low + 1)) - 1)
        if match[3]:
            offset = literal(match[4])[0]
            index = index + offset if match[3] == "+" else index - offset
        return index % (1 << (high - low + 1))

    def written_bits(self, target, match):
        if match["high"] is None:
            return self.width_of(target) - 1, 0
        high = int(match["high"])
        return high, int(match["low"]) if match["low"] is not None else high

    def write(self, label, statements):
        if label == "default":
            for entries, statement in self.ranges(statements):
                match = WRITE.search(statement)
                if not match or match["index"] is None:
                    self.fail(f"cannot read the write of the range from {entries[0][0].name}")
                high, low = self.written_bits(match[1], match)
                for entry, address in entries:
                    index = self.array_index(match["index"], address)
                    self.place(entry, f"{match[1]}[{index}]", high, low, "W", self.reset_of(match[1], index))
            return
        entry = self.register(label)
        matches = list(WRITE.finditer(statements))
        if not matches or len(matches) != statements.count("<="):
            self.fail(f"cannot read the write of {label}")
        for match in matches:
            high, low = self.written_bits(match[1], match)
            if match["index"] is None:
                self.place(entry, match[1], high, low, "W", self.reset_of(match[1]))
            elif match["index"].strip().isdigit():
                index = int(match["index"])
                self.place(entry, f"{match[1]}[{index}]", high, low, "W", self.reset_of(match[1], index))
            else:
                self.fail(f"cannot read the write of {label}")

    def terms(self, label, expression, address=None):
        """Fields of a read-back expression as (name, high, low)."""
        parts = []
        for part in split_concat(expression):
            if re.match(r"^\d*'", part):
                width = literal(part)[1]
                if width is None:
                    self.fail(f"{label}: the constant {part} has no width")
                parts.append((None, width))
                continue
            match = TERM.fullmatch(part)
            if not match:
                self.fail(f"{label}: cannot read the read-back term {part!r}")
            index = match["index"]
            if index is None:
                parts.append((match[1], self.width_of(match[1])))
            elif "reg_addr" in index:
                if address is None:
                    self.fail(f"{label}: {part} is indexed by the address outside a range")
                parts.append((f"{match[1]}[{self.array_index(index, address)}]", self.width_of(match[1])))
            else:
                bits = re.fullmatch(r"\s*(\d+)\s*(?::\s*(\d+)\s*)?", index)
                if not bits:
                    self.fail(f"{label}: cannot read the read-back term {part!r}")
                high, low = int(bits[1]), int(bits[2] if bits[2] else bits[1])
                if len(self.widths.get(match[1], [])) > 1 and bits[2] is None:
                    # one element of a packed array
                    parts.append((f"{match[1]}[{high}]", self.width_of(match[1])))
                else:
                    parts.append((re.sub(r"\s+", "", part), high - low + 1))
        total = sum(width for _, width in parts)
        if total > self.data_width or (len(parts) > 1 and total != self.data_width):
            self.fail(f"{label}: the read-back is {total} bits wide, against {self.data_width}")
        fields, low = [], 0
        for name, width in reversed(parts):
            if name is not None:
                fields.append((name, low + width - 1, low))
            low += width
        return fields

    def read(self, label, statements):
        if label == "default":
            for entries, statement in self.ranges(statements):
                match = READ.search(statement)
                if not match:
                    self.fail(f"cannot read the read-back of the range from {entries[0][0].name}")
                for entry, address in entries:
                    for name, high, low in self.terms(entry.name, match[1], address):
                        self.place(entry, name, high, low, "R")
            return
        entry = self.register(label)
        match = re.fullmatch(r"\s*reg_rdata\s*<=\s*(.+?)\s*;\s*", statements, re.S)
        if not match:
            self.fail(f"cannot read the read-back of {label}")
        for name, high, low in self.terms(label, match[1]):
            self.place(entry, name, high, low, "R")

    def map(self):
        for entry in self.registers.values():
            entry.fields.sort(key=lambda item: -item.low)
        return [self.registers[address] for address in sorted(self.registers)]


def parse_registers(text, module="lrx_regs"):
    return RegisterBlock(text, module).map()


# ------------------------------------------------------------------------------------------
# generated documents and plots
# ------------------------------------------------------------------------------------------
def readme_parts(text):
    """The first paragraph under the title and the first diagram, both ahead of the first section."""
    lines = text.splitlines()
    top = []
    for line in lines:
        if line.startswith("## "):
            break
        top.append(line)
    body = [line for line in top if not line.startswith("# ")]
    paragraph = []
    for line in body:
        if line.startswith("```"):
            break
        if not line.strip():
            if paragraph:
                break
            continue
        paragraph.append(line.strip())
    fences = [index for index, line in enumerate(top) if line.startswith("```")]
    if not paragraph or len(fences) < 2:
        raise DatasheetError("README.md has no first paragraph or no diagram ahead of its first section")
    return " ".join(paragraph), top[fences[0] + 1:fences[1]]


def rst_tables(text):
    """Simple tables of an RST text, each as (header, rows), by the section title above them."""
    lines = text.splitlines()
    tables = []
    section = ""
    index = 0
    while index < len(lines):
        line = lines[index]
        if index + 1 < len(lines) and re.fullmatch(r"[-=]{3,}", lines[index + 1]) and line.strip() \
                and not re.fullmatch(r"[=\s]+", line):
            section = line.strip()
        if re.fullmatch(r"=+(?:  +=+)+", line.rstrip()):
            spans = [(match.start(), match.end()) for match in re.finditer(r"=+", line)]
            rules = [index]
            cursor = index + 1
            while cursor < len(lines) and len(rules) < 3:
                if lines[cursor].rstrip() == line.rstrip():
                    rules.append(cursor)
                cursor += 1
            if len(rules) < 3:
                raise DatasheetError(f"the table under {section!r} is not closed")

            def cells(text_line):
                values = []
                for column, (start, _) in enumerate(spans):
                    stop = spans[column + 1][0] if column + 1 < len(spans) else len(text_line)
                    values.append(text_line[start:stop].strip())
                return values

            header = cells(lines[rules[0] + 1])
            rows = [cells(lines[position]) for position in range(rules[1] + 1, rules[2]) if lines[position].strip()]
            tables.append((section, header, rows))
            index = rules[2] + 1
            continue
        index += 1
    return tables


def generated_by(text, path):
    first = text.splitlines()[0] if text else ""
    match = re.match(r"^\.\. generated by (.*?)(?:; do not edit)?$", first)
    if not match:
        raise DatasheetError(f"{path} does not say on its first line what generated it")
    return match[1]


@dataclass
class Budget:
    run: str
    header: list
    rows: list


def read_budget(path):
    path = Path(path)
    if not path.is_file():
        return None
    text = path.read_text()
    run = generated_by(text, path)
    for section, header, rows in rst_tables(text):
        if "energy" in section.lower():
            if not rows or header[0] != "Block":
                raise DatasheetError(f"{path}: the energy table has no blocks")
            return Budget(run, header, rows)
    raise DatasheetError(f"{path} has no energy table")


@dataclass
class Study:
    run: str
    rows: int
    missed: list
    unmeasured: list
    failed_runs: int


def read_study(path):
    path = Path(path)
    if not path.is_file():
        return None
    text = path.read_text()
    run = generated_by(text, path)
    tables = {section: (header, rows) for section, header, rows in rst_tables(text)}
    doubled = next((rows for section, (header, rows) in tables.items() if section.startswith("2.")), None)
    if doubled is None:
        raise DatasheetError(f"{path} has no table of rows at 2x")
    missed, unmeasured = [], []
    for section, (header, rows) in tables.items():
        if not section.startswith("3."):
            continue
        if header[:2] != ["Row", "Corner"] or "2x" not in header:
            raise DatasheetError(f"{path}: the findings table lacks the columns Row, Corner and 2x")
        for cells in rows:
            target = unmeasured if cells[header.index("2x")] == "none" else missed
            target.append((cells[0], cells[1]))
    failed = next((rows for section, (header, rows) in tables.items() if "failed" in section.lower()), [])
    return Study(run, len(doubled), missed, unmeasured, len(failed))


def read_flow(report):
    """Cell count, area and flip-flops that the flow bench printed in the report's run."""
    logs = sorted((report.folder / "spec" / "flow").glob("*/command.log"))
    if not logs:
        return None
    if len(logs) > 1:
        raise DatasheetError(f"the flow bench ran more than once in {report.folder}")
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", logs[0].read_text(), re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{logs[0]}: {name} is not a number: {value!r}") from None
    return {name: figures[name] for name in ("cell_count", "area_um2", "flip_flops") if name in figures}


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list {path}")
    entries = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: {key} has no reason")
        entries.append((key, reason.strip()))
    return entries


def plot_commit(path, root=ROOT):
    """The commit that last changed a committed plot, or None when the file is not committed as it is."""
    try:
        relative = str(Path(path).resolve().relative_to(Path(root).resolve()))
        last = subprocess.run(["git", "log", "-1", "--format=%h", "--", relative], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", relative], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, ValueError, subprocess.CalledProcessError):
        return None
    return last if last and not changed else None


def plots(doc_dir, root=ROOT):
    found = []
    for name, caption, command in PLOTS:
        path = Path(doc_dir) / name
        present = path.is_file()
        found.append((name, caption, command, present, plot_commit(path, root) if present else None))
    return found


# ------------------------------------------------------------------------------------------
# document
# ------------------------------------------------------------------------------------------
def md_table(header, rows):
    rows = [[str(cell).replace("|", "\\|") for cell in row] for row in rows]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"
    return [line(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|", *map(line, rows)]


@dataclass
class Sources:
    readme: str
    pending: list
    budget: Budget | None
    study: Study | None
    plots: list
    flow: dict | None
    changed: list
    training: "Generated | None" = None
    eyescan: "Generated | None" = None


@dataclass
class Provenance:
    report: Report
    path: Path
    run: str
    commit: str

    @property
    def report_commit(self):
        return f"commit {self.report.commit}" if self.report.commit else "no commit recorded"

    @property
    def date(self):
        return self.report.written.strftime("%Y-%m-%d %H:%M UTC")

    def first_line(self):
        partial = f", partial: {', '.join(self.report.not_run)} not run" if self.report.not_run else ""
        return (f"Generated by {COMMAND} from {self.path} ({self.run}, {self.report_commit}, written {self.date}, "
                f"verdict {self.report.verdict}{partial}) on {self.commit}; do not edit.")


def description_section(sources):
    paragraph, diagram = readme_parts(sources.readme)
    return ["## 1. Description", "", paragraph, "",
            "The data path of the receiver and of one half of the slice is shown below.", "",
            "```", *diagram, "```", ""]


def pins_section(rx_ports, logic_ports):
    groups = group_pins(rx_ports)
    text = ["## 2. Pins", "", "### 2.1 Receiver cell", "",
            f"The receiver cell lrx_rx has {len(rx_ports)} ports. They are listed below in the order of the "
            "subcircuit, with each bus given by its first and last pin.", ""]
    text += md_table(["Pins", "Count"], [[pin_text(prefix, names), len(names)] for prefix, names in groups])
    text += ["", "### 2.2 Training logic", "",
             "The training logic lrx_logic takes the deserialiser's data and clock, drives the receiver cell's "
             "codes and holds the register bus. Its ports are listed below.", ""]
    text += md_table(["Port", "Direction", "Width", "Range"],
                     [[port.name, port.direction, port.width if port.width is not None else "as declared",
                       port.packed or "-"] for port in logic_ports])
    return text + [""]


def registers_section(registers):
    text = ["## 3. Register map", "",
            "The register block lrx_regs is written and read on the word clock through reg_addr, reg_wdata, "
            "reg_we and reg_rdata. Its registers are listed below with their fields, most significant first. "
            "RW fields are written and read back, W fields are written only, and R fields return the state of "
            "the logic, so a register of R fields has no reset value of its own.", ""]
    text += md_table(["Address", "Register", "Access", "Fields", "Reset"],
                     [[f"0x{entry.address:02x}", entry.name, entry.access,
                       ", ".join(field.text(entry.access) for field in entry.fields),
                       "n/a" if entry.reset is None else f"0x{entry.reset:04x}"] for entry in registers])
    return text + [""]


def conditions_section(corners):
    parameters = sorted({key for corner in corners for key in corner.params})
    text = ["## 4. Operating conditions", "",
            "Every row is held at the corners below unless it names fewer. Resistors and capacitors are ideal "
            "elements scaled by res_scale and cap_scale.", ""]
    text += md_table(["Corner", "Process", "VDD (V)", "Temperature (C)", *parameters],
                     [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
                       *[f"{corner.params[key]:g}" if key in corner.params else "-" for key in parameters]]
                      for corner in corners])
    return text + [""]


def row_table(lines, corners):
    header = ["Row", "Parameter", "Unit", "Limit", *[corner.name for corner in corners], "Status", "Source"]
    table = []
    for line in lines:
        row = line.row
        table.append([row.name + (" (stretch)" if row.stretch else ""),
                      row.about + (f" at {row.at}" if row.at else ""),
                      row.unit or "-", row.limit_text(), *[cell.text() for cell in line.cells],
                      line.status + (", pending" if line.pending else ""), f"{row.bench} bench, {row.source}"])
    return md_table(header, table)


def characteristics_section(lines, corners, provenance):
    netlists = sorted({point.netlist for line in lines for point in line.figures} - {"configured"})
    if netlists == ["schematic"]:
        netlist_words = "Every simulated figure comes from the schematic netlists (pre-layout), as that file records. "
    else:
        netlist_words = f"That file gives the netlists of the figures as {', '.join(netlists) or 'none'}. "
    text = ["## 5. Characteristics", "",
            f"Every figure in this section comes from {provenance.run}, read from {provenance.path} (written "
            f"{provenance.date}, {provenance.report_commit}) and the figures file beside it. " + netlist_words +
            "Each corner gives the figure of the row there as that file holds it, with every point of a sweep "
            "and its place. A corner without a figure is marked not run, and n/a marks a corner at which the row "
            "is not held. The status is the one that the report gives the row, marked pending where the row "
            "stands on the pending list. The source column names the bench and whether the figure comes from "
            "transistors, the model or the routed logic.", "",
            "### 5.1 Rows of the specification", ""]
    locked = [line for line in lines if line.row.locked]
    intro = "The rows of the LifelineRx receiver specification are listed below."
    ctle_rows = [line.row.name for line in locked if line.row.name in CTLE_TO_VRX_ROWS]
    if ctle_rows:
        intro += (f" The ctle bench reads {' and '.join(ctle_rows)} from the CTLE input to vrx, TIA included, "
                  "not from the CTLE's own output.")
    text += [intro, ""]
    text += row_table(locked, corners)
    text += ["", "### 5.2 Rows of the project", "",
             "The project's own rows, which hold the blocks and the lane to the budgets of the plan, are "
             "listed below.", ""]
    text += row_table([line for line in lines if not line.row.locked], corners)
    stretch = [line for line in lines if line.row.stretch]
    if stretch:
        text += ["", "### 5.3 Stretch rows", "",
                 "A stretch row gates nothing. The report's note on each is given below in its own words.", ""]
        text += md_table(["Row", "Status", "Report"], [[line.row.name, line.status, line.text] for line in stretch])
    return text + [""]


def energy_table(budget):
    corner_columns = [(index, column.split()[0]) for index, column in enumerate(budget.header)
                      if column.endswith("(pJ/bit)") and column.split()[0] in CORNER_ORDER]
    if not corner_columns:
        raise DatasheetError("doc/budget.rst: the energy table has no corner column")
    budget_column = next((index for index, column in enumerate(budget.header) if column.startswith("Budget")), None)
    header = ["Block"]
    for _, corner in corner_columns:
        header += [f"{corner} (pJ/bit)", f"{corner} (mW)"]
    header += ["Budget (pJ/bit)"] if budget_column is not None else []
    rows = []
    for cells in budget.rows:
        row = [cells[0]]
        for index, _ in corner_columns:
            try:
                energy = float(cells[index])
            except ValueError:
                raise DatasheetError(f"doc/budget.rst: {cells[0]} has no energy: {cells[index]!r}") from None
            row += [cells[index], f"{energy * BIT_RATE_GBPS:.3f}"]
        rows.append(row + ([cells[budget_column]] if budget_column is not None else []))
    return md_table(header, rows)


def power_section(lines, sources):
    text = ["## 6. Power and area", ""]
    if sources.budget is None:
        text += ["The energy by block is missing, because doc/budget.rst is not there (make budget writes it).", ""]
    else:
        text += [f"The energy of each block over the counted bits of the long channel is taken from doc/budget.rst, "
                 f"which was generated by {sources.budget.run}. The power is the energy per bit times "
                 f"{BIT_RATE_GBPS:g} Gb/s.", ""]
        text += energy_table(sources.budget) + [""]

    rows = []
    area = next((line for line in lines if line.row.figure == "model.area_est_um2"), None)
    if area is not None:
        measured = [cell for cell in area.cells if cell.points]
        rows.append(["receiver, analog (estimate)", measured[0].points[0].text if measured else "not run",
                     "um2", f"{area.row.name}, model bench at {measured[0].corner}" if measured
                     else f"{area.row.name}, not run"])
    flow = sources.flow or {}
    absent = "not run" if sources.flow is None else "not printed"
    for key, label, unit in (("area_um2", "training logic, routed", "um2"),
                             ("cell_count", "training logic, standard cells", "cells"),
                             ("flip_flops", "training logic, flip-flops", "cells")):
        rows.append([label, number(flow[key]) if key in flow else absent, unit,
                     "flow bench" if key in flow else f"flow bench, {absent}"])
    text += ["The area of the receiver is the model's estimate from the fins and capacitors of its netlists, and "
             "that of the logic is the area of the standard cells that the flow bench placed and routed. Both "
             "come from the report and are listed below.", ""]
    return text + md_table(["Part", "Figure", "Unit", "Source"], rows) + [""]


@dataclass
class Generated:
    run: str
    header: list
    rows: list


def read_generated(path, section_start):
    """The first table of a generated RST document under a section whose title starts so."""
    path = Path(path)
    if not path.is_file():
        return None
    text = path.read_text()
    run = generated_by(text, path)
    for section, header, rows in rst_tables(text):
        if section.startswith(section_start):
            if not rows:
                raise DatasheetError(f"{path}: the table under {section!r} has no rows")
            return Generated(run, header, rows)
    raise DatasheetError(f"{path} has no table under a section starting {section_start!r}")


def training_section(training, eyescan):
    text = ["## 7. Training and eye scan", "", "### 7.1 Training starts", ""]
    if training is None:
        text += ["The training starts are missing, because doc/training.rst is not there (make adapt writes "
                 "it).", ""]
    else:
        text += [f"The logic estimates the channel before adaptation and starts the CTLE and gain codes from "
                 f"its start table. The words to lock (DONE) from the fixed start (CTLE 7, gain 7) and from "
                 f"the channel-dependent start on the model of each corner are listed below, from "
                 f"doc/training.rst ({training.run}).", ""]
        text += md_table(training.header, training.rows)
        text += [""]
    text += ["### 7.2 Eye scan", ""]
    if eyescan is None:
        text += ["The eye scan is missing, because doc/eyescan.rst is not there (make eyescan writes it).", ""]
    else:
        text += [f"The logic's eye-scan counters sweep the error offset of each half through its override "
                 f"registers. The eye opening in time offset at 1e-12 on the model of the typical corner, long "
                 f"channel with both aggressors, is listed below from doc/eyescan.rst ({eyescan.run}), where the "
                 f"points counted by the logic on the model and on the transistor lane are given.", ""]
        text += md_table(eyescan.header, eyescan.rows)
        text += [""]
    return text


def study_section(study):
    text = ["## 8. Wire-load study", ""]
    if study is None:
        return text + ["The wire-load study is missing, because doc/wireload2x.rst is not there (make wireload2x "
                       "writes it).", ""]
    missed = ", ".join(f"{name} at {corner}" for name, corner in study.missed)
    corners = sorted({corner for _, corner in study.unmeasured})
    summary = (f"With the wire loads doubled, {len(study.missed)} rows and corners miss their limit ({missed}). "
               if study.missed else "With the wire loads doubled, every row with a figure holds its limit. ")
    if study.unmeasured:
        summary += (f"{len(study.unmeasured)} give no figure at 2x (at {' and '.join(corners)}), and "
                    f"{study.failed_runs} runs of the study stopped. ")
    return text + ["No analog block is drawn on ASAP7, so the layout step is a study that reruns every bench with "
                   "every estimated wire load doubled. It is reported in doc/wireload2x.rst, which was generated "
                   f"by {study.run} and lists {study.rows} rows and corners at 2x.", "",
                   summary + "That report gives every figure and reason.", ""]


def plots_section(found):
    text = ["## 9. Plots", "",
            "The plots of the receiver are listed below with the command that makes each and the commit that "
            "last changed it.", ""]
    text += md_table(["Plot", "Content", "Made by", "Commit"],
                     [[f"doc/{name}", caption, command, (commit or "not committed") if present else "missing"]
                      for name, caption, command, present, commit in found])
    text += [""]
    for name, caption, _, present, _ in found:
        if present:
            text += [f"![{caption}]({name})", ""]
    return text


def open_section(lines, report, sources):
    failing = [line for line in lines if not line.row.stretch and line.status in ("fail", "error")]
    not_run = [line for line in lines if not line.figures]
    text = ["## 10. Open items", "", "### 10.1 Rows not met", ""]
    if failing:
        text += ["The rows below fail in the report. The report's own words are given, and the reason from the "
                 "pending list where the row stands there.", ""]
        text += md_table(["Row", "Report", "Pending"],
                         [[line.row.name, line.text, line.pending or "not listed"] for line in failing])
    else:
        text += ["No row fails in the report."]
    text += ["", "### 10.2 Rows not run", ""]
    if not_run:
        text += ["The rows below have no figure in the figures file. Their status and words are those of the "
                 "report.", ""]
        text += md_table(["Row", "Status", "Report"],
                         [[line.row.name + (" (stretch)" if line.row.stretch else ""), line.status,
                           line.text + (f" (pending: {line.pending})" if line.pending else "")]
                          for line in not_run])
    else:
        text += ["Every row has a figure in the figures file."]
    failed_items = [(name, item) for name, item in report.other_items.items() if item.status in ("fail", "error")]
    if failed_items:
        text += ["", "The report also fails the items below, which are not rows.", ""]
        text += md_table(["Item", "Report"], [[name, item.text] for name, item in failed_items])
    text += ["", "### 10.3 Pending list", "",
             "Every line of signoff/pending is listed below. It holds the rows not met yet and the parts of the "
             "specification not built yet.", ""]
    text += md_table(["Item", "Reason"], sources.pending)
    missing = [f"doc/{name}" for name, _, _, present, _ in sources.plots if not present]
    missing += [name for name, found in (("doc/budget.rst", sources.budget), ("doc/wireload2x.rst", sources.study))
                if found is None]
    text += ["", "### 10.4 Missing documents and plots", "",
             f"The following are missing: {', '.join(missing)}." if missing else "No document or plot is missing.",
             ""]
    return text


def report_section(provenance, changed):
    report = provenance.report
    words = (f"The figures come from {provenance.path}, written by {provenance.run} (signoff {report.version}) "
             f"at {provenance.date}, with the verdict {report.verdict}")
    words += f". The checks {', '.join(report.not_run)} were not run" if report.not_run else ""
    words += f". The report was made on {provenance.report_commit}. " if report.commit else \
        ". The report records no commit. "
    if changed:
        words += (f"The files {', '.join(changed)} differ from those that the run read, so those figures are not "
                  "of this tree. ")
    else:
        words += f"Every file that the run read, {len(report.inputs)} in all, is unchanged in this tree. "
    words += f"This datasheet was generated on {provenance.commit}."
    return ["## 11. Report", "", words, ""]


def render(corners, lines, registers, logic_ports, rx_ports, provenance, sources):
    text = [provenance.first_line(), "", "# LifelineRx receiver datasheet", ""]
    text += description_section(sources)
    text += pins_section(rx_ports, logic_ports)
    text += registers_section(registers)
    text += conditions_section(corners)
    text += characteristics_section(lines, corners, provenance)
    text += power_section(lines, sources)
    text += training_section(sources.training, sources.eyescan)
    text += study_section(sources.study)
    text += plots_section(sources.plots)
    text += open_section(lines, provenance.report, sources)
    text += report_section(provenance, sources.changed)
    return "\n".join(text)


def build(report_path=REPORT, config=CONFIG, root=ROOT, report_run=None, commit=None):
    root = Path(root)
    report = read_report(report_path)
    corners, rows = load_config(config, root)
    lines = table_lines(rows, corners, report)
    registers = parse_registers((root / "rtl" / "lrx_regs.sv").read_text())
    logic_ports = parse_ports(strip_comments((root / "rtl" / "lrx_logic.sv").read_text()), "lrx_logic")
    rx_ports = parse_subckt_ports((root / "spice" / "lrx_rx.sp").read_text(), "lrx_rx")
    sources = Sources(readme=(root / "README.md").read_text(),
                      pending=read_pending(root / "signoff" / "pending"),
                      budget=read_budget(root / "doc" / "budget.rst"),
                      study=read_study(root / "doc" / "wireload2x.rst"),
                      training=read_generated(root / "doc" / "training.rst", "LifelineRx training starts"),
                      eyescan=read_generated(root / "doc" / "eyescan.rst", "2."),
                      plots=plots(root / "doc", root), flow=read_flow(report),
                      changed=changed_inputs(report, root))
    try:
        shown = Path(report_path).resolve().relative_to(root.resolve())
    except ValueError:
        shown = Path(report_path)
    provenance = Provenance(report, shown, report_run or f"the signoff run of {report.name}",
                            commit or git_commit(root))
    return render(corners, lines, registers, logic_ports, rx_ports, provenance, sources), lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from a sign-off report")
    parser.add_argument("--report", default=str(REPORT), help="report.json of a sign-off run")
    parser.add_argument("--report-run", default=None, help="words naming the run and its commit")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--write", default=str(TARGET))
    args = parser.parse_args(argv)

    text, lines = build(Path(args.report), Path(args.config), ROOT, args.report_run)
    Path(args.write).write_text(text + "\n")
    failing = [line for line in lines if not line.row.stretch and line.status in ("fail", "error")]
    not_run = [line for line in lines if not line.figures]
    print(f"datasheet: {len(lines)} rows, {len(failing)} failing in the report, {len(not_run)} not run; "
          f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(2)
