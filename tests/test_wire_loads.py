# ------------------------------------------------------------------------------------------
# test_wire_loads.py   estimated wire load on every net
# ------------------------------------------------------------------------------------------
import fnmatch
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# supply rails carry no wire load
SUPPLIES = {"vdd", "vss", "0"}
GROUNDS = {"vss", "0"}
LOCAL_NET_FF = 0.15
CELL_PITCH_FF = 0.05
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}

# ------------------------------------------------------------------------------------------
# nets without a wire
# ------------------------------------------------------------------------------------------
# Keys are (cell, net pattern). An entry also covers every port below that the net reaches.
# The register codes are static while data is received and the lane drives them from
# sources, so a wire load on them would move no edge.
NO_WIRE = {
    ("lrx_rx", "w1_[0-5]"):    "tap-1 weight, static register code",
    ("lrx_rx", "w2_[0-5]"):    "tap-2 weight, static register code",
    ("lrx_rx", "trim_a[0-7]"): "data trim of half A, static register code",
    ("lrx_rx", "trim_b[0-7]"): "data trim of half B, static register code",
    ("lrx_rx", "err_a[0-7]"):  "error offset of half A, static register code",
    ("lrx_rx", "err_b[0-7]"):  "error offset of half B, static register code",
}

# ------------------------------------------------------------------------------------------
# bank nets shorter than a local net
# ------------------------------------------------------------------------------------------
# Bank bit k is estimated from 2^k cell pitches of 0.25 um, so bits 0 and 1 carry less than
# the 0.15 fF of a local net. Values are cell pitches.
SHORT_NETS = {
    ("lrx_trim", "bit0"): 1, ("lrx_trim", "gate0"): 1,
    ("lrx_trim", "bit1"): 2, ("lrx_trim", "gate1"): 2,
    ("lrx_eoff", "bit0"): 1, ("lrx_eoff", "gate0"): 1,
    ("lrx_eoff", "bit1"): 2, ("lrx_eoff", "gate1"): 2,
    ("lrx_tap", "bit0"):  1,
    ("lrx_tap", "bit1"):  2,
}


# ------------------------------------------------------------------------------------------
# netlist reader
# ------------------------------------------------------------------------------------------
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def tokens(text):
    return re.findall(r"(?:[^\s{]+|\{[^}]*\})+", text)


def is_parameter(token):
    return "=" in token


def wire_load_ff(value):
    """fF of a capacitor value {C*wire_scale*cap_scale}; None if it names no wire_scale."""
    if "wire_scale" not in value:
        return None
    if not (value.startswith("{") and value.endswith("}")):
        raise ValueError(f"wire load outside braces: {value}")
    factors = [factor.strip() for factor in value[1:-1].split("*")]
    names = sorted(factor for factor in factors if re.fullmatch(r"[a-z_]\w*", factor, re.I))
    if names != ["cap_scale", "wire_scale"]:
        return "unscaled"
    farads = 1.0
    for factor in factors:
        if factor not in names:
            farads *= spice_number(factor)
    return farads / 1e-15


def read_cells(paths):
    """Subcircuits of the given files: name -> ports, nets, instances and wire loads."""
    cells = {}
    for path in paths:
        cell = None
        for number, text in logical_lines(path):
            where = f"{Path(path).name}:{number}"
            words = tokens(text)
            head = words[0].lower()

            # subcircuit bounds
            if head == ".subckt":
                if cell is not None or len(words) < 2:
                    raise ValueError(f"{where}: .subckt inside {cell['name'] if cell else 'nothing'}")
                ports = [word for word in words[2:] if not is_parameter(word) and word != "params:"]
                cell = {"name": words[1], "ports": ports, "nets": set(ports), "instances": [],
                        "loads": {}, "faults": []}
                continue
            if head == ".ends":
                if cell is None:
                    raise ValueError(f"{where}: .ends with no .subckt")
                cells[cell["name"]] = cell
                cell = None
                continue
            if cell is None:
                raise ValueError(f"{where}: {words[0]} outside a subcircuit")

            # elements
            nodes = [word for word in words[1:] if not is_parameter(word)]
            kind = head[0]
            if kind in "rl" and len(nodes) == 3:
                cell["nets"].update(nodes[:2])
            elif kind == "c" and len(nodes) == 3:
                cell["nets"].update(nodes[:2])
                value = wire_load_ff(nodes[2])
                if value is None:
                    continue
                grounded = [node for node in nodes[:2] if node in GROUNDS]
                net = next((node for node in nodes[:2] if node not in GROUNDS), None)
                if len(grounded) != 1:
                    cell["faults"].append(f"{cell['name']}.{words[0]}: wire load not between a net and vss")
                elif value == "unscaled":
                    cell["faults"].append(f"{cell['name']}.{words[0]} on {net}: wire load not "
                                          f"scaled by both wire_scale and cap_scale")
                else:
                    cell["loads"][net] = cell["loads"].get(net, 0.0) + value
            elif kind in "nm" and len(nodes) == 5:
                cell["nets"].update(nodes[:4])
            elif kind == "x" and len(nodes) >= 2:
                cell["nets"].update(nodes[:-1])
                cell["instances"].append((words[0], nodes[-1], nodes[:-1]))
            else:
                raise ValueError(f"{where}: cannot read {text!r}")
        if cell is not None:
            raise ValueError(f"{path}: .subckt {cell['name']} has no .ends")

    # instance connections
    for cell in cells.values():
        for name, child, nodes in cell["instances"]:
            if child not in cells:
                raise ValueError(f"{cell['name']}.{name}: unknown subcircuit {child}")
            if len(nodes) != len(cells[child]["ports"]):
                raise ValueError(f"{cell['name']}.{name}: {len(nodes)} nodes for "
                                 f"{len(cells[child]['ports'])} ports of {child}")
    return cells


# ------------------------------------------------------------------------------------------
# flattening
# ------------------------------------------------------------------------------------------
def flatten(cells):
    """Every physical net from each top cell down, with its aliases and total wire load.

    Returns the nets (id -> aliases, fF) and the occurrences ((cell, net) -> ids).
    """
    children = {child for cell in cells.values() for _, child, _ in cell["instances"]}
    tops = [name for name in cells if name not in children]
    if not tops:
        raise ValueError("the subcircuits instance each other in a loop")
    nets, occurrences = {}, {}

    def expand(name, binding, depth):
        if depth > 32:
            raise ValueError(f"{name}: hierarchy deeper than 32, or recursive")
        cell = cells[name]
        local = {}
        for net in sorted(cell["nets"]):
            if net in SUPPLIES or binding.get(net) == "supply":
                continue
            ident = binding.get(net)
            if ident is None:
                ident = len(nets)
                nets[ident] = {"aliases": [], "load_ff": 0.0}
            local[net] = ident
            nets[ident]["aliases"].append((name, net))
            nets[ident]["load_ff"] += cell["loads"].get(net, 0.0)
            occurrences.setdefault((name, net), []).append(ident)
        for _, child, nodes in cell["instances"]:
            ports = cells[child]["ports"]
            expand(child, {port: local.get(node, "supply") for port, node in zip(ports, nodes)},
                   depth + 1)

    for top in tops:
        expand(top, {}, 0)
    return nets, occurrences


def excepted(aliases, exceptions):
    return [key for key in exceptions for name, net in aliases
            if name == key[0] and fnmatch.fnmatchcase(net, key[1])]


def unloaded_nets(cells, exceptions):
    """Nets of every cell that reach no wire load in some instance, and stale exceptions."""
    nets, occurrences = flatten(cells)
    problems = [fault for cell in cells.values() for fault in cell["faults"]]
    used = set()
    for (name, net), idents in sorted(occurrences.items()):
        for ident in idents:
            keys = excepted(nets[ident]["aliases"], exceptions)
            used.update(keys)
            if keys and nets[ident]["load_ff"] > 0:
                problems.append(f"{name}.{net}: listed as without a wire, but carries "
                                f"{nets[ident]['load_ff']:.3g} fF")
                break
            if not keys and nets[ident]["load_ff"] == 0:
                problems.append(f"{name}.{net}: no wire load")
                break
    problems += [f"{key[0]}.{key[1]}: exception matches no net" for key in exceptions
                 if key not in used]
    return problems


def short_nets(cells, exceptions, short):
    """Nets whose total wire load in some instance is under the local-net estimate."""
    nets, occurrences = flatten(cells)
    problems = []
    for (name, net), idents in sorted(occurrences.items()):
        floor = short.get((name, net), LOCAL_NET_FF / CELL_PITCH_FF) * CELL_PITCH_FF
        for ident in idents:
            if excepted(nets[ident]["aliases"], exceptions):
                continue
            load = nets[ident]["load_ff"]
            if load < floor - 1e-9:
                problems.append(f"{name}.{net}: {load:.3g} fF of wire, under {floor:.3g} fF")
                break
    return problems


def design_cells():
    paths = sorted((ROOT / "spice").glob("lrx_*.sp"))
    assert paths, "no lrx_*.sp in spice/"
    return read_cells(paths)


# ------------------------------------------------------------------------------------------
# design
# ------------------------------------------------------------------------------------------
def test_every_block_is_read():
    cells = design_cells()
    for path in sorted((ROOT / "spice").glob("lrx_*.sp")):
        assert path.stem in cells
    assert {"lrx_rx", "lrx_half", "lrx_deser_flop"} <= set(cells)


def test_every_design_net_carries_a_wire_load():
    problems = unloaded_nets(design_cells(), NO_WIRE)
    assert not problems, "nets without a scaled wire load:\n" + "\n".join(problems)


def test_design_wire_loads_reach_the_local_estimate():
    problems = short_nets(design_cells(), NO_WIRE, SHORT_NETS)
    assert not problems, "wire loads under the estimate:\n" + "\n".join(problems)


def test_short_bank_nets_are_bank_bits():
    cells = design_cells()
    for (name, net), pitches in SHORT_NETS.items():
        assert cells[name]["loads"][net] == pytest.approx(pitches * CELL_PITCH_FF)
        assert re.fullmatch(r"(bit|gate)[01]", net)


# ------------------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------------------
def case(name):
    return read_cells([CASES / f"wire_loads_{name}.sp"])


def test_loaded_nets_pass():
    cells = case("loaded")
    assert unloaded_nets(cells, {}) == []
    assert short_nets(cells, {}, {}) == []
    assert cells["case_leaf"]["loads"] == {"a": pytest.approx(0.15), "mid": pytest.approx(0.2),
                                           "y": pytest.approx(0.15)}


def test_missing_load_names_the_net():
    assert unloaded_nets(case("missing"), {}) == ["case_leaf.mid: no wire load"]


def test_load_without_wire_scale_fails():
    assert unloaded_nets(case("no_wire_scale"), {}) == ["case_leaf.mid: no wire load"]


def test_load_without_cap_scale_fails():
    assert unloaded_nets(case("no_cap_scale"), {}) == [
        "case_leaf.cw_mid on mid: wire load not scaled by both wire_scale and cap_scale",
        "case_leaf.mid: no wire load"]


def test_port_loaded_by_the_parent_passes():
    cells = case("parent_port")
    assert unloaded_nets(cells, {}) == []
    # 0.1 fF in the parent and 0.05 fF in the leaf add up to a local net
    assert short_nets(cells, {}, {}) == []


def test_port_unloaded_at_one_instance_fails():
    assert unloaded_nets(case("parent_port_one_site"), {}) == [
        "case_leaf.y: no wire load", "case_top.out_b: no wire load"]


def test_exception_covers_the_ports_below():
    cells = case("parent_port_one_site")
    assert unloaded_nets(cells, {("case_top", "out_b"): "test"}) == []
    assert unloaded_nets(cells, {("case_top", "out_[ab]"): "test"}) == [
        "case_leaf.y: listed as without a wire, but carries 0.15 fF",
        "case_top.out_a: listed as without a wire, but carries 0.15 fF"]
    assert unloaded_nets(cells, {("case_top", "out_b"): "test", ("case_top", "nothing"): "test"}) == [
        "case_top.nothing: exception matches no net"]


def test_half_the_local_estimate_fails():
    cells = case("half_load")
    assert unloaded_nets(cells, {}) == []
    assert short_nets(cells, {}, {}) == ["case_leaf.mid: 0.075 fF of wire, under 0.15 fF"]
    assert short_nets(cells, {}, {("case_leaf", "mid"): 1}) == []


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        case("garbled")


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        read_cells([CASES / "wire_loads_absent.sp"])


@pytest.mark.parametrize("value, expected", [("{0.15f*wire_scale*cap_scale}", 0.15),
                                             ("{2*0.05f*wire_scale*cap_scale}", 0.1),
                                             ("{ 6f * cap_scale * wire_scale }", 6.0),
                                             ("{0.8f*cap_scale}", None),
                                             ("{0.15f*wire_scale}", "unscaled"),
                                             ("{0.15f*wire_scale*res_scale}", "unscaled")])
def test_wire_load_values(value, expected):
    found = wire_load_ff(value)
    assert found == (pytest.approx(expected) if isinstance(expected, float) else expected)


@pytest.mark.parametrize("value", ["{0.15q*wire_scale*cap_scale}", "0.15f*wire_scale*cap_scale"])
def test_garbled_wire_load_fails(value):
    with pytest.raises(ValueError):
        wire_load_ff(value)
