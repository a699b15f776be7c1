# ------------------------------------------------------------------------------------------
# characterise.py   block simulations that the model is built from
# ------------------------------------------------------------------------------------------
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lifelinerx import corner as corners
from lifelinerx import loop, measure, rate, spice
from lifelinerx import slice as slicebench

ROOT = corners.ROOT
RATE_GBPS = rate.DEFAULT_GBPS
UI = 1 / 12e9
PERIOD = 2 * UI
CLOCK_EDGE = 25e-12          # 0 to 100 %, so 15 ps from 20 to 80 %
DRIVER_OHMS = 50.0
VRX_SOURCE_OHMS = 200.0      # about the TIA's closed-loop output resistance at tt
CELLS = ["lrx_term", "lrx_ctle", "lrx_tia", "lrx_vcdl", "lrx_tap", "lrx_trim", "lrx_eoff",
         "lrx_pd", "lrx_deser", "lrx_clkbuf"]


class CharacteriseError(RuntimeError):
    pass


def use_rate(gbps):
    """Clocks, launches and level changes of every later run at gbps Gb/s, the loop run's too.

    The level changes keep their place in the clock period. The aperture sweeps keep their span
    in time, because the sampling window does not scale with the bit period.
    """
    global RATE_GBPS, UI, PERIOD, LEVEL_CHANGE
    RATE_GBPS = rate.check(gbps)
    UI = rate.unit_interval(gbps)
    PERIOD = 2 * UI
    LEVEL_CHANGE = LEVEL_CHANGE_12G * (rate.DEFAULT_GBPS / RATE_GBPS)
    loop.use_rate(gbps)


# ------------------------------------------------------------------------------------------
# netlists and ports
# ------------------------------------------------------------------------------------------
def joined_lines(text):
    """Netlist lines with '+' continuations folded in and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit_ports(text):
    """Port list of every subcircuit in a netlist text."""
    ports = {}
    for line in joined_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise CharacteriseError(f"a .subckt line without a name: {line!r}")
            ports[fields[1]] = [name for name in fields[2:] if "=" not in name]
    return ports


def instance(name, cell, ports, nets):
    """Instance line of a cell whose nets are given by port name."""
    if cell not in ports:
        raise CharacteriseError(f"cell {cell} is not in the netlist")
    missing = [port for port in ports[cell] if port not in nets]
    if missing:
        raise CharacteriseError(f"no net for port(s) {', '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nets[port] for port in ports[cell]) + f" {cell}"


def gain_ports(ports):
    """Gain-code ports of the termination (gain0 the LSB), empty before the gain step."""
    found = sorted((port for port in ports.get("lrx_term", []) if re.fullmatch(r"gain\d+", port)),
                   key=lambda port: int(port[4:]))
    if [int(port[4:]) for port in found] != list(range(len(found))):
        raise CharacteriseError(f"gain ports of lrx_term are not gain0..gainN: {found}")
    return found


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


# ------------------------------------------------------------------------------------------
# tables written by wrdata
# ------------------------------------------------------------------------------------------
def read_table(path, columns=None):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no result file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            values = np.array(handle.read().split(), dtype=float)
        except ValueError as error:
            raise CharacteriseError(f"garbled result file {path}: {error}") from None
    if len(names) < 2 or values.size == 0 or values.size % len(names):
        raise CharacteriseError(f"garbled result file {path}")
    if columns is not None and len(names) != columns:
        raise CharacteriseError(f"{path} holds {len(names)} columns, expected {columns}")
    table = values.reshape(-1, len(names))
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"non-finite value in {path}")
    return names, table


def transient_table(path):
    names, table = read_table(path)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise CharacteriseError(f"time runs backwards in {path}")
    keep = np.append(np.diff(time) > 0, True)
    return {name: table[keep, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------------------
# front end: AC and noise at every code
# ------------------------------------------------------------------------------------------
AC_POINTS_PER_DECADE = 20
CM_POINTS_PER_DECADE = 10    # every second point of the differential sweep, as the stored file keeps
CM_CTLE = 8                  # the common-mode runs' CTLE code
AC_START = 1e4
AC_STOP = 100e9
NOISE_START = 1e6
FRONT_END_WIRES = [("in_p", 0.6), ("in_n", 0.6), ("ctle_p", 0.6), ("ctle_n", 0.6),
                   ("vrx_p", 4.0), ("vrx_n", 4.0)]


def front_end_codes(ports):
    gains = 2 ** len(gain_ports(ports))
    return [(ctle, gain) for gain in range(gains) for ctle in range(16)]


def common_mode_codes(codes):
    """For each gain code, the code whose CTLE code lies nearest to CM_CTLE.

    The CTLE's degeneration sits between its split tails, which carry no common-mode current,
    so the common-mode runs are made at one CTLE code a gain code (the CTLE codes moved the
    common-mode transfer by 0.7 % of its peak at tt) and serve every CTLE code.
    """
    chosen = {}
    for ctle, gain in codes:
        if gain not in chosen or abs(ctle - CM_CTLE) < abs(chosen[gain] - CM_CTLE):
            chosen[gain] = ctle
    return {(ctle, gain) for gain, ctle in chosen.items()}


def front_end_netlist(header, cells, ports, vdd, codes):
    """Term, CTLE and TIA loaded by both halves' launch stages, driven from 50 ohm a side.

    A differential AC and a noise analysis a code, and a common-mode AC analysis at the codes
    of common_mode_codes; the control block is unrolled so that each file carries its code in
    its name.
    """
    gains = gain_ports(ports)
    term_nets = {"pad_p": "pad_p", "pad_n": "pad_n", "in_p": "in_p", "in_n": "in_n",
                 "cal_en": "cal_en", "vdd": "vdd", "vss": "0"}
    term_nets.update({port: port for port in gains})
    ctle_nets = {"in_p": "in_p", "in_n": "in_n", "out_p": "ctle_p", "out_n": "ctle_n",
                 "vdd": "vdd", "vss": "0", **{f"code{k}": f"ctle{k}" for k in range(4)}}
    tia_nets = {"in_p": "ctle_p", "in_n": "ctle_n", "out_p": "vrx_p", "out_n": "vrx_n",
                "vdd": "vdd", "vss": "0"}
    lines = [
        "LifelineRx model characterisation: front end AC and noise at every code",
        header,
        corners.wire_param(),
        cells,
        "",
        "* drivers, 50 ohm a side",
        f"vsp src_p 0 dc {{vdd*0.5}} ac 0.5",
        f"vsn src_n 0 dc {{vdd*0.5}} ac -0.5",
        f"rsp src_p pad_p {DRIVER_OHMS:g}",
        f"rsn src_n pad_n {DRIVER_OHMS:g}",
        "vdd vdd 0 {vdd}",
        "vcal cal_en 0 0",
        *[f"vctle{k} ctle{k} 0 0" for k in range(4)],
        *[f"v{port} {port} 0 0" for port in gains],
        "",
        "* front end",
        instance("xterm", "lrx_term", ports, term_nets),
        instance("xctle", "lrx_ctle", ports, ctle_nets),
        instance("xtia", "lrx_tia", ports, tia_nets),
        *[f"cw_{net} {net} 0 {{{value}f*wire_scale*cap_scale}}" for net, value in FRONT_END_WIRES],
        "",
        "* both halves' launch stages, clocks held low behind 100 ohm",
        "vclk clk_src 0 0",
        "rclk clk_src clk_low 100",
        "cwclk clk_low 0 {0.15f*wire_scale*cap_scale}",
    ]
    for half in ("a", "b"):
        nets = {"ck": "clk_low", "vrx_p": "vrx_p", "vrx_n": "vrx_n", "dfe": f"dfe_{half}",
                "ref": f"ref_{half}", "vdd": "vdd", "vss": "0"}
        lines.append(instance(f"xvc{half}", "lrx_vcdl", ports, nets))
        lines += [f"cw_dfe_{half} dfe_{half} 0 {{0.4f*wire_scale*cap_scale}}",
                  f"cw_ref_{half} ref_{half} 0 {{0.4f*wire_scale*cap_scale}}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8", "op",
              "let vrx_cm = (v(vrx_p) + v(vrx_n)) / 2",
              "let pad_cm = (v(pad_p) + v(pad_n)) / 2",
              "let supply_ma = -1000 * i(vdd)",
              'echo "op_vrx_cm = $&vrx_cm"', 'echo "op_pad_cm = $&pad_cm"',
              'echo "op_supply_ma = $&supply_ma"', "destroy all"]
    common = common_mode_codes(codes)
    for ctle, gain in codes:
        tag = f"{ctle}_{gain}"
        for k, bit in enumerate(code_bits(ctle, 4)):
            lines.append(f"alter vctle{k} dc = {bit * vdd:g}")
        for k, bit in enumerate(code_bits(gain, len(gains))):
            lines.append(f"alter vgain{k} dc = {bit * vdd:g}")
        lines += [
            f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}",
            "let vpad = v(pad_p) - v(pad_n)",
            "let vrx = v(vrx_p) - v(vrx_n)",
            f"let ipad = (v(src_p) - v(pad_p)) / {DRIVER_OHMS:g}",
            f"wrdata ac_{tag}.txt vpad vrx ipad",
            f"noise v(vrx_p,vrx_n) vsp dec {AC_POINTS_PER_DECADE} {NOISE_START:g} {AC_STOP:g}",
            "setplot noise1",
            f"wrdata noise_{tag}.txt onoise_spectrum",
            "destroy all",
        ]
        if (ctle, gain) in common:
            lines += [
                "alter vsp acmag = 1",
                "alter vsn acmag = 1",
                f"ac dec {CM_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}",
                "let vpad_cm = (v(pad_p) + v(pad_n)) / 2",
                "let vrx_cm = (v(vrx_p) + v(vrx_n)) / 2",
                f"let ipad_cm = (v(src_p) - v(pad_p) + v(src_n) - v(pad_n)) / {DRIVER_OHMS:g}",
                f"wrdata cm_{tag}.txt vpad_cm vrx_cm ipad_cm",
                "destroy all",
                "alter vsp acmag = 0.5",
                "alter vsn acmag = -0.5",
            ]
    lines += ['echo "front_end_done = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class FrontEnd:
    """Pad-to-vrx transfer, input impedance and output noise at each (ctle, gain) code.

    transfer_cm and impedance_cm are the common-mode ones: vrx's common mode per volt of the
    pad's, and the pad's common mode over the sum of both sides' currents.
    """
    frequency: np.ndarray
    transfer: dict
    impedance: dict
    noise_frequency: np.ndarray
    noise_density: dict
    vrx_cm: float
    supply_ma: float
    transfer_cm: dict = field(default_factory=dict)
    impedance_cm: dict = field(default_factory=dict)


def read_ac(path, frequency=None):
    """Frequency and the complex columns of an AC wrdata file (frequency, real, imaginary each).

    Given a frequency grid, the file's grid must lie on it and span it, and the columns are
    interpolated onto it in magnitude and unwrapped phase.
    """
    _, table = read_table(path)
    # complex vectors come out as frequency, real and imaginary of each
    if table.shape[1] != 7:
        raise CharacteriseError(f"{Path(path).name} holds {table.shape[1]} columns, expected 7")
    f = table[:, 0]
    columns = [table[:, k] + 1j * table[:, k + 1] for k in (1, 3, 5)]
    if frequency is not None:
        on_grid = np.min(np.abs(np.log(f[:, None] / frequency[None, :])), axis=1) < 1e-6
        if f.size < 2 or not np.all(on_grid) or not np.isclose(f[0], frequency[0]) or not np.isclose(f[-1], frequency[-1]):
            raise CharacteriseError(f"{Path(path).name} is not on the frequency grid of the differential run")
        columns = [np.interp(np.log(frequency), np.log(f), np.abs(column))
                   * np.exp(1j * np.interp(np.log(frequency), np.log(f), np.unwrap(np.angle(column))))
                   for column in columns]
        f = frequency
    if np.any(np.abs(columns[0]) == 0) or np.any(np.abs(columns[2]) == 0):
        raise CharacteriseError(f"zero pad voltage or current in {Path(path).name}")
    return f, columns


def read_front_end(workdir, codes, log):
    figures = spice.figures(log)
    if figures.get("front_end_done") != 1 or "op_vrx_cm" not in figures:
        raise CharacteriseError(f"the front-end run did not reach its end; see {workdir}")
    transfer, impedance, density, transfer_cm, impedance_cm = {}, {}, {}, {}, {}
    frequency = noise_frequency = None
    for code in codes:
        tag = f"{code[0]}_{code[1]}"
        f, (vpad, vrx, ipad) = read_ac(Path(workdir) / f"ac_{tag}.txt")
        transfer[code] = vrx / vpad
        impedance[code] = vpad / ipad
        _, noise = read_table(Path(workdir) / f"noise_{tag}.txt")
        if noise.shape[1] != 2 or np.any(noise[:, 1] < 0):
            raise CharacteriseError(f"garbled noise spectrum noise_{tag}.txt")
        density[code] = noise[:, 1]
        frequency, noise_frequency = f, noise[:, 0]
    for ctle, gain in common_mode_codes(codes):
        _, (vpad_cm, vrx_cm, ipad_cm) = read_ac(Path(workdir) / f"cm_{ctle}_{gain}.txt", frequency)
        for code in codes:
            if code[1] == gain:
                transfer_cm[code] = vrx_cm / vpad_cm
                impedance_cm[code] = vpad_cm / ipad_cm
    return FrontEnd(frequency, transfer, impedance, noise_frequency, density,
                    figures["op_vrx_cm"], figures["op_supply_ma"], transfer_cm, impedance_cm)


# ------------------------------------------------------------------------------------------
# slice: clock buffer, both halves and the deserialiser, vrx from a source behind 200 ohm
# ------------------------------------------------------------------------------------------
CLOCK_DELAY = 100e-12
SETTLE_PERIODS = 2
LEVEL_CHANGE_12G = 160e-12   # after half B's aperture, before half A's next one
LEVEL_CHANGE = LEVEL_CHANGE_12G
VRX_EDGE = 2e-12
APERTURE_STEP = 4e-12
APERTURE_SPAN = 1 / 12e9     # each side of the launch edge, at every bit rate
APERTURE_RETURN = 100e-12
APERTURE_BASE = 0.05         # differential, keeps every decision at 1
APERTURE_DELTA = 0.02
STRONG_BASES = (0.15, 0.30)  # differential, the strong bits' windows
STRONG_START = -APERTURE_SPAN + 16 * APERTURE_STEP    # no window opens before the clock source edge
STATIC_LEVELS_MV = (0, 10, 20, 40, 60, 80, 100, 140, 180, 220, 260, 300, 350, 400, 500, 600)
STEP_BASE = 0.1
MID = {"tap1": 32, "tap2": 32, "trim_a": 128, "err_a": 128}
# lrx_trim is linear at every corner, so every 32nd code serves, with every 16th near mid code
# where the calibration settles
TRIM_CODES = (0, 32, 64, 96, 112, 128, 144, 160, 192, 224, 255)
STEP_SETS = [
    {},
    {"tap1": 0}, {"tap1": 63}, {"tap2": 0}, {"tap2": 63},
    *({"trim_a": code} for code in TRIM_CODES if code != MID["trim_a"]),
    {"err_a": 0}, {"err_a": 64}, {"err_a": 192}, {"err_a": 255},
]
PERIODS_PER_SET = 3
CODE_NETS = {"tap1": ("w1_", 6), "tap2": ("w2_", 6), "trim_a": ("trim_a", 8), "err_a": ("err_a", 8)}
PD_NODES = {"a": ("xha.data_a", "xha.data_b", "xha.error_a", "xha.error_b")}
CLOCK_NODE = "ck0"


def clock_lines():
    lines = []
    for name, offset in (("ck0", 0.0), ("ck180", UI)):
        delay = CLOCK_DELAY + offset
        lines += [f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay!r} {CLOCK_EDGE!r} {CLOCK_EDGE!r} "
                  f"{PERIOD / 2 - CLOCK_EDGE!r} {PERIOD!r})",
                  f"r{name} {name}_src {name}_in 100"]
    return lines


def launch_a(period):
    return CLOCK_DELAY + period * PERIOD


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def held_levels(levels, change, start_level):
    """PWL points of a level held per period and changed at launch + change."""
    points = [(0.0, start_level)]
    level = start_level
    for period, value in enumerate(levels):
        moment = launch_a(period) - PERIOD + change
        if value != level:
            points += [(moment, level), (moment + VRX_EDGE, value)]
            level = value
    return points


def slice_netlist(header, cells, ports, vdd, vrx_cm, vrx_p, vrx_n, codes, periods, title, clock_load):
    """Clock buffer into half A, vrx and codes from PWL sources.

    vrx_p and vrx_n are PWL point lists about zero, codes a list of code sets, one a period.
    Half B and the deserialiser are left out to save CPU time: the deserialiser's clock input
    is replaced by its measured capacitance on ck0, and tap 1's decision is held high.
    """
    half_file = ROOT / "spice" / "lrx_half.sp"
    ports = {**ports, **subcircuit_ports(half_file.read_text())}
    # one launch more, whose data edges bound the search for the last error edges
    stop = launch_a(periods + 1) + 10e-12
    lines = [
        f"LifelineRx model characterisation: {title}",
        header,
        corners.wire_param(),
        "* switched-off bank plates float at DC",
        ".options rshunt=1e9 klu",
        cells,
        f".include {half_file}",
        "",
        "vdd vdd 0 {vdd}",
        "vxo xo 0 {vdd}",
        "vxob xo_b 0 0",
        *clock_lines(),
        instance("xclk", "lrx_clkbuf", ports, {"ck0_in": "ck0_in", "ck180_in": "ck180_in",
                                               "ck0": "ck0", "ck180": "ck180", "vdd": "vdd", "vss": "0"}),
        "cw_ck0 ck0 0 {6f*wire_scale*cap_scale}",
        "cw_ck180 ck180 0 {6f*wire_scale*cap_scale}",
        f"cdes_ck0 ck0 0 {clock_load:.6e}",
        "",
        f"* vrx about the front end's common mode behind {VRX_SOURCE_OHMS:g} ohm",
        f"vvp vrx_p_src 0 {pwl([(t, vrx_cm + v) for t, v in vrx_p])}",
        f"vvn vrx_n_src 0 {pwl([(t, vrx_cm + v) for t, v in vrx_n])}",
        f"rvp vrx_p_src vrx_p {VRX_SOURCE_OHMS:g}",
        f"rvn vrx_n_src vrx_n {VRX_SOURCE_OHMS:g}",
        "cw_vrx_p vrx_p 0 {4f*wire_scale*cap_scale}",
        "cw_vrx_n vrx_n 0 {4f*wire_scale*cap_scale}",
        "",
        "* codes, changed between apertures",
    ]
    for name, (net, width) in CODE_NETS.items():
        for bit in range(width):
            levels = [vdd * ((entry[name] >> bit) & 1) for entry in codes]
            lines.append(f"v{net}{bit} {net}{bit} 0 {pwl(held_levels(levels, LEVEL_CHANGE, levels[0]))}")
    nets = {"ck": "ck0", "vrx_p": "vrx_p", "vrx_n": "vrx_n", "xo": "xo", "xo_b": "xo_b",
            "d": "da_a", "d_b": "da_a_b", "e": "ea_a", "e_b": "ea_a_b", "vdd": "vdd", "vss": "0"}
    nets.update({f"w1_{k}": f"w1_{k}" for k in range(6)})
    nets.update({f"w2_{k}": f"w2_{k}" for k in range(6)})
    nets.update({f"trim{k}": f"trim_a{k}" for k in range(8)})
    nets.update({f"err{k}": f"err_a{k}" for k in range(8)})
    lines.append(instance("xha", "lrx_half", ports, nets))
    lines += ["* decision loads: tap 1 of half B and the deserialiser's flip-flops",
              "cload_d da_a 0 {3f*cap_scale}", "cload_db da_a_b 0 {3f*cap_scale}",
              "cload_e ea_a 0 {3f*cap_scale}", "cload_eb ea_a_b 0 {3f*cap_scale}"]
    probes = [f"v({node})" for node in PD_NODES["a"]] + ["v(da_a)", f"v({CLOCK_NODE})"]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        f"tran 0.5p {stop:.6e} 0 2p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "wrdata slice.txt " + " ".join(probes),
        'echo "slice_run_done = 1"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def clock_load_netlist(header, cells, ports, vdd):
    """The deserialiser's capacitance at ck0, from one AC point with ck180 held low."""
    nets = {port: port for port in ports.get("lrx_deser", [])}
    nets.update({"vdd": "vdd", "vss": "0"})
    return "\n".join([
        "LifelineRx model characterisation: clock load of the deserialiser",
        header, corners.wire_param(), ".options rshunt=1e9", cells,
        "vdd vdd 0 {vdd}", "vck0 ck0 0 dc 0 ac 1", "vck180 ck180 0 0",
        *[f"v{port} {port} 0 0" for port in ("da_a", "ea_a", "da_b", "ea_b")],
        instance("xdes", "lrx_deser", ports, nets),
        ".control", "set num_threads=1", "ac lin 3 1e9 3e9",
        "let cload = -imag(i(vck0)[0]) / (2 * pi * 1e9)",
        'echo "clock_load_f = $&cload"', ".endc", ".end", ""])


def aperture_stimulus(path, base=APERTURE_BASE):
    """Half A's vrx step swept against its launch edge, one a period, about a held level.

    The small-signal run sweeps from -APERTURE_SPAN to +APERTURE_SPAN, and the strong levels
    from STRONG_START.
    """
    start = -APERTURE_SPAN if base == APERTURE_BASE else STRONG_START
    taus = np.arange(start, APERTURE_SPAN + 1e-15, APERTURE_STEP)
    periods = SETTLE_PERIODS + taus.size
    base = base / 2
    step = APERTURE_DELTA if path == "p" else 0.0
    step_n = APERTURE_DELTA if path == "n" else 0.0
    p_points, n_points = [(0.0, base)], [(0.0, -base)]
    for index, tau in enumerate(taus):
        launch = launch_a(SETTLE_PERIODS + index)
        for points, sign, size in ((p_points, 1, step), (n_points, -1, step_n)):
            if size == 0:
                continue
            points += [(launch + tau, sign * base), (launch + tau + VRX_EDGE, sign * (base + size)),
                       (launch + APERTURE_RETURN, sign * (base + size)),
                       (launch + APERTURE_RETURN + VRX_EDGE, sign * base)]
    return taus, periods, p_points, n_points


def static_stimulus():
    """Differential levels, one a period, then the code sets at a fixed level."""
    magnitudes = np.array(STATIC_LEVELS_MV[1:], dtype=float) * 1e-3
    levels = np.concatenate([[0.0], np.ravel(np.column_stack([magnitudes, -magnitudes]))])
    levels = np.concatenate([np.full(SETTLE_PERIODS, STEP_BASE), levels])
    step_levels = np.full(len(STEP_SETS) * PERIODS_PER_SET, STEP_BASE)
    all_levels = np.concatenate([levels, step_levels])
    codes = [dict(MID) for _ in levels]
    for entry in STEP_SETS:
        codes += [{**MID, **entry} for _ in range(PERIODS_PER_SET)]
    p_points = held_levels(list(all_levels / 2), LEVEL_CHANGE, all_levels[0] / 2)
    n_points = [(t, -v) for t, v in p_points]
    return levels, codes, all_levels.size, p_points, n_points


def clock_edges(waves, periods, vdd):
    """Launch edges of half A as ck0 reaches the half, one a period.

    At ss with doubled wire the slower data path reaches its PD more than one period after the
    source's edge, so every window starts at the buffered clock's edge.
    """
    if "time" not in waves or f"v({CLOCK_NODE})" not in waves:
        raise CharacteriseError(f"the slice waveform lacks v({CLOCK_NODE})")
    nominal = np.array([launch_a(k) for k in range(periods)])
    try:
        return measure.clock_launches(waves["time"], waves[f"v({CLOCK_NODE})"], nominal, vdd / 2,
                                      PERIOD / 2)
    except measure.MeasureError as error:
        raise CharacteriseError(f"slice waveform: {error}") from None


def pd_times(waves, periods, vdd, launches=None):
    """Per-launch data PD time difference (t_b - t_a) of half A, and its error offset.

    The error offset is the delay of the error stage at its code less that of the fixed
    reference stage, so that the error PD sees the data time difference less this offset.
    Each error edge is taken from the data edge of its own launch, not from the launch, because
    after the delayed reset the error edges at ss arrive close to the next launch.
    """
    missing = [name for name in ["time", *(f"v({node})" for node in PD_NODES["a"])] if name not in waves]
    if missing:
        raise CharacteriseError(f"the slice waveform lacks {', '.join(missing)}")
    if launches is None:
        launches = clock_edges(waves, periods, vdd)
    data_a, data_b, error_a, error_b = (waves[f"v({node})"] for node in PD_NODES["a"])
    time = waves["time"]
    try:
        data = measure.pd_time_differences(time, data_a, data_b, launches, PERIOD, vdd / 2)
        delay_a = measure.stage_delays(time, data_a, error_a, launches, PERIOD, vdd / 2)
        delay_b = measure.stage_delays(time, data_b, error_b, launches, PERIOD, vdd / 2)
    except measure.MeasureError as error:
        raise CharacteriseError(f"slice waveform: {error}") from None
    return data, delay_a - delay_b


def path_delays(waves, periods, vdd, launches=None):
    """Per-launch delay (s) of each data path of half A, from the buffered launch edge to its PD input."""
    missing = [name for name in ("time", *(f"v({node})" for node in PD_NODES["a"][:2])) if name not in waves]
    if missing:
        raise CharacteriseError(f"the slice waveform lacks {', '.join(missing)}")
    if launches is None:
        launches = clock_edges(waves, periods, vdd)
    delays = {}
    try:
        for path, node in zip(("a", "b"), PD_NODES["a"][:2]):
            edges = measure.crossings(waves["time"], waves[f"v({node})"], vdd / 2, rising=True)
            delays[path] = np.array([measure.first_in_window(edges, start, start + PERIOD)
                                     for start in launches]) - launches
    except measure.MeasureError as error:
        raise CharacteriseError(f"slice waveform: {error}") from None
    return delays["a"], delays["b"]


def run_parallel(jobs):
    """Run (netlist, workdir, name) jobs, two ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(spice.run, text, workdir, name) for text, workdir, name in jobs]
        return [future.result() for future in futures]


@dataclass
class Slice:
    aperture_tau: np.ndarray
    aperture_step: dict          # per path: PD time difference (s) against step time
    aperture_strong: dict = field(default_factory=dict)   # base level (V) -> (tau, per-path step)
    static_vrx: np.ndarray = None
    static_dt: np.ndarray = None
    static_previous: np.ndarray = None   # own previous decision (bit n-2) at each level
    static_delay_a: np.ndarray = None    # DFE path's launch-to-PD delay at each level (vrx_p = +v/2)
    static_delay_b: np.ndarray = None    # reference path's delay at each level (vrx_n = -v/2)
    step_dt: dict = field(default_factory=dict)      # code set name -> mean PD time difference
    error_offset: dict = field(default_factory=dict)  # error code -> offset (s)
    clock_load: float = 0.0
    tap1_loop: dict = field(default_factory=dict)    # "bit previous" -> weight where the other half toggled
    extra: dict = field(default_factory=dict)


def slice_jobs(header, cells, ports, vdd, vrx_cm, clock_load, workdir, static=True):
    workdir = Path(workdir)
    jobs = []
    for base in (APERTURE_BASE, *STRONG_BASES):
        for path in ("p", "n"):
            taus, periods, p_points, n_points = aperture_stimulus(path, base)
            codes = [dict(MID) for _ in range(periods)]
            text = slice_netlist(header, cells, ports, vdd, vrx_cm, p_points, n_points, codes, periods,
                                 f"aperture of the {path} path at {base * 1e3:g} mV", clock_load)
            name = aperture_name(path, base)
            jobs.append((text, workdir / name, name))
    if static:
        levels, codes, periods, p_points, n_points = static_stimulus()
        text = slice_netlist(header, cells, ports, vdd, vrx_cm, p_points, n_points, codes, periods,
                             "static transfer, tap, trim and error-offset steps", clock_load)
        jobs.append((text, workdir / "static", "static"))
        jobs.append((loop_netlist(header, cells), workdir / "loop", "loop"))
    return jobs


def aperture_name(path, base):
    return f"aperture_{path}" if base == APERTURE_BASE else f"aperture_{path}_{base * 1e3:.0f}mv"


def read_aperture(workdir, vdd):
    found = {}
    for base in (APERTURE_BASE, *STRONG_BASES):
        step = {}
        for path in ("p", "n"):
            taus, periods, _, _ = aperture_stimulus(path, base)
            waves = transient_table(Path(workdir) / aperture_name(path, base) / "slice.txt")
            data, _ = pd_times(waves, periods, vdd)
            if not np.all(np.isfinite(data[SETTLE_PERIODS:])):
                raise CharacteriseError(f"an edge is missing in the {path} aperture run at {base * 1e3:g} mV")
            step[path] = data[SETTLE_PERIODS:]
        found[base] = (taus, step)
    small = found.pop(APERTURE_BASE)
    return Slice(small[0], small[1], aperture_strong=found)


def read_slice(workdir, vdd):
    """Aperture, static curve and steps of half A.

    An error code whose edge misses the error PD is left out of the error-offset curve and
    listed, because lrx_eoff at its top codes can swallow the edge at ss (review finding R11),
    and so is a code whose offset does not rise with the code. Every data edge must be there.
    """
    found = read_aperture(workdir, vdd)
    levels, codes, periods, _, _ = static_stimulus()
    waves = transient_table(Path(workdir) / "static" / "slice.txt")
    launches = clock_edges(waves, periods, vdd)
    data, offset = pd_times(waves, periods, vdd, launches)
    missing = np.nonzero(~np.isfinite(data[SETTLE_PERIODS:]))[0]
    if missing.size:
        raise CharacteriseError(f"a data edge is missing in the static run, period {missing[0] + SETTLE_PERIODS}")
    count = levels.size
    found.static_vrx = levels[SETTLE_PERIODS:]
    found.static_dt = data[SETTLE_PERIODS:count]
    found.static_previous = np.sign(data)[SETTLE_PERIODS - 1:count - 1]
    delay_a, delay_b = path_delays(waves, periods, vdd, launches)
    found.static_delay_a = delay_a[SETTLE_PERIODS:count]
    found.static_delay_b = delay_b[SETTLE_PERIODS:count]
    measured = {}
    for index, entry in enumerate(STEP_SETS):
        first = count + index * PERIODS_PER_SET + 1
        window = slice(first, first + PERIODS_PER_SET - 1)
        name = ",".join(f"{key}={value}" for key, value in sorted(entry.items())) or "mid"
        found.step_dt[name] = float(np.mean(data[window]))
        # code 128 from the mid set alone, at the taps and trim of the other error codes
        if not set(entry) - {"err_a"}:
            measured[entry.get("err_a", 128)] = offset[window]
    found.error_offset, lost, unordered = usable_error_offsets(measured)
    found.extra["error_codes_lost"] = lost
    found.extra["error_codes_unordered"] = unordered
    return found


def usable_error_offsets(measured):
    """Error offsets that belong to their own launch and rise with the code about code 128.

    Returns the kept offsets by code, the codes whose error edge is missing or lies a UI or
    more from the data edge, and the codes whose offset does not rise with the code. Code 128
    is the zero of the error offset and must be there; the others are taken outwards from it,
    so one stray code cannot drop the codes between it and 128.
    """
    values, lost = {}, []
    for code in sorted(measured):
        samples = np.asarray(measured[code], dtype=float)
        value = float(np.mean(samples)) if samples.size else np.nan
        if samples.size == 0 or not np.all(np.isfinite(samples)) or abs(value) >= UI:
            lost.append(code)
        else:
            values[code] = value
    if 128 not in values:
        raise CharacteriseError(f"the error offset at code 128 is not usable; codes lost: {lost}")
    kept, unordered = {128: values[128]}, []
    for codes, rising in ((sorted(c for c in values if c > 128), True),
                          (sorted((c for c in values if c < 128), reverse=True), False)):
        last = values[128]
        for code in codes:
            if (values[code] > last) == rising and values[code] != last:
                kept[code] = last = values[code]
            else:
                unordered.append(code)
    return dict(sorted(kept.items())), lost, sorted(unordered)


# ------------------------------------------------------------------------------------------
# tap-1 loop weight: both halves, each fed by the other's decision
# ------------------------------------------------------------------------------------------
# Every 4-bit history once, so that each (bit, previous bit, other half's decision toggled)
# case holds two launches.
LOOP_CYCLE = (0, 0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 1)
LOOP_LEAD = 4                # launches after a tap step before the first measured one
LOOP_TAIL = 2                # launches left out before the next tap step (half B's last edge)
LOOP_WARMUP = 4              # launches before the first segment
LOOP_TAPS = (0, 63)


def loop_stream():
    """Bit of every launch (even launches half A), and the segment position of each (-1 outside)."""
    cycle = list(LOOP_CYCLE)
    segment = cycle[-LOOP_LEAD:] + cycle + cycle[:LOOP_TAIL]
    bits = cycle[-LOOP_LEAD - LOOP_WARMUP:-LOOP_LEAD] + segment * len(LOOP_TAPS)
    position = [-1] * LOOP_WARMUP
    for _ in LOOP_TAPS:
        position += [-1] * LOOP_LEAD + list(range(len(cycle))) + [-1] * LOOP_TAIL
    return np.array(bits), np.array(position)


def loop_netlist(header, cells):
    """Tap 1 of each half fed by the other half's decision, stepped from code 0 to 63 once.

    Sources, loads and the bit timing are those of the loop bench (lifelinerx.loop), with one
    segment a tap code.
    """
    bits, _ = loop_stream()
    segment = (len(bits) - LOOP_WARMUP) // len(LOOP_TAPS)
    stop = loop.DELAY + len(bits) * loop.UI + loop.UI
    codes = loop.half_codes()
    for bit in range(6):
        values = [float((tap >> bit) & 1) for tap in LOOP_TAPS]
        points = slicebench.stepped(values, LOOP_WARMUP // 2, segment // 2)
        text = " ".join(f"{float(time)!r} {{{value:g}*vdd}}" for time, value in points)
        codes.append(f"vw1_{bit} w1_{bit} 0 pwl({text})")
    probes = [f"v(xh{half}.{node})" for half in loop.HALVES for node in ("data_a", "data_b")]
    lines = [
        "LifelineRx model characterisation: tap-1 loop weight",
        *spice.slice_preamble(header, cells, slicebench.clock_sources()),
        "",
        *slicebench.vrx_sources(slicebench.pwl(loop.vrx_points(bits))),
        "",
        *loop.halves(),
        *codes,
        "",
        *loop.flop_lines(),
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        f"tran 0.5p {stop!r} 0 {loop.MAX_STEP!r}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata loop.txt " + " ".join(probes),
        'echo "loop_run_done = 1"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def loop_weights(dt):
    """Tap 1's loop weight by (bit, previous bit) where the other half's decision toggled.

    dt holds the PD time difference of every launch of loop_stream. The weight is the move
    from tap code 0 to 63 where the other half's decision toggled (bit n-1 against bit n-3)
    over the move where it stayed, with the same bit and previous bit.
    """
    bits, position = loop_stream()
    dt = np.asarray(dt, dtype=float)
    if dt.shape != bits.shape:
        raise CharacteriseError(f"the loop run gives {dt.size} launches, expected {bits.size}")
    cycle = len(LOOP_CYCLE)
    first = [np.nonzero(position == 0)[0][k] for k in range(len(LOOP_TAPS))]
    moved = dt[first[1]:first[1] + cycle] - dt[first[0]:first[0] + cycle]
    if not np.all(np.isfinite(moved)):
        raise CharacteriseError("a measured launch of the loop run has no PD time difference")
    index = first[0] + np.arange(cycle)
    current, previous, other = bits[index], bits[index - 1], bits[index - 3]
    weights = {}
    for bit in (0, 1):
        for last in (0, 1):
            case = (current == bit) & (previous == last)
            toggled = np.mean(moved[case & (previous != other)])
            held = np.mean(moved[case & (previous == other)])
            if not abs(held) > 0.5e-12 or np.sign(held) != (1 if last == 0 else -1):
                raise CharacteriseError(f"tap 1 moves bit {bit} after {last} by {held * 1e12:.3g} ps "
                                        "with the other decision held, against its sign or below 0.5 ps")
            weights[f"{bit}{last}"] = float(toggled / held)
    return weights


def read_loop(workdir, vdd):
    waves = transient_table(Path(workdir) / "loop.txt")
    bits, _ = loop_stream()
    launches = loop.DELAY + loop.UI * np.arange(bits.size)
    dt = np.full(bits.size, np.nan)
    try:
        for parity, half in enumerate(loop.HALVES):
            names = [f"v(xh{half}.{node})" for node in ("data_a", "data_b")]
            missing = [name for name in ["time", *names] if name not in waves]
            if missing:
                raise CharacteriseError(f"the loop waveform lacks {', '.join(missing)}")
            dt[parity::2] = measure.pd_time_differences(waves["time"], *(waves[name] for name in names),
                                                        launches[parity::2], PERIOD, vdd / 2)
    except measure.MeasureError as error:
        raise CharacteriseError(f"loop waveform: {error}") from None
    return loop_weights(dt)


# ------------------------------------------------------------------------------------------
# whole characterisation
# ------------------------------------------------------------------------------------------
@dataclass
class Characterisation:
    corner: str
    vdd: float
    front_end: FrontEnd
    slice: Slice
    gain_ports: int
    area: dict
    rate_gbps: int = rate.DEFAULT_GBPS


def clock_load(header, cells, ports, workdir):
    log = spice.run(clock_load_netlist(header, cells, ports, None), workdir, "clock_load")
    value = spice.figures(log).get("clock_load_f")
    if value is None or not 0 < value < 1e-12:
        raise CharacteriseError(f"no plausible clock load in {workdir}")
    return value


def characterise(workdir, corner=None):
    corner = corner or corners.from_environment()
    header, cells = spice.sources_of_netlist(CELLS)
    ports = subcircuit_ports(cells)
    workdir = Path(workdir)
    codes = front_end_codes(ports)
    text = front_end_netlist(header, cells, ports, corner.vdd, codes)
    log = spice.run(text, workdir / "front_end", "front_end")
    front_end = read_front_end(workdir / "front_end", codes, log)
    load = clock_load(header, cells, ports, workdir / "clock_load")
    run_parallel(slice_jobs(header, cells, ports, corner.vdd, front_end.vrx_cm, load, workdir))
    found = read_slice(workdir, corner.vdd)
    found.clock_load = load
    found.tap1_loop = read_loop(workdir / "loop", corner.vdd)
    return Characterisation(corner.name, corner.vdd, front_end, found, len(gain_ports(ports)),
                            area_of(cells + "\n" + (ROOT / "spice" / "lrx_half.sp").read_text()),
                            RATE_GBPS)


# ------------------------------------------------------------------------------------------
# area estimate
# ------------------------------------------------------------------------------------------
AREA_PER_FIN_UM2 = 0.02      # ASAP7 fin pitch 27 nm by two gate pitches of 54 nm, doubled for analog spacing
AREA_PER_FF_UM2 = 0.5        # stacked MOM capacitor at 2 fF/um2
TOP_CELLS = {"lrx_term": 1, "lrx_ctle": 1, "lrx_tia": 1, "lrx_clkbuf": 1, "lrx_half": 2, "lrx_deser": 1}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value_of(text):
    """A SPICE value with a scale suffix, taken at unit scale factors and no wire load."""
    expression = text.strip("{}").lower()
    if "wire_scale" in expression:
        return None
    expression = re.sub(r"\*?\b(cap_scale|res_scale)\b", "", expression).strip("* ")
    expression = re.sub(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])\b",
                        lambda m: f"({m.group(1)}*{SCALE[m.group(2)]!r})", expression)
    if not re.fullmatch(r"[0-9.e+\-*/() ]+", expression):
        raise CharacteriseError(f"cannot read the value {text!r}")
    return float(eval(expression, {"__builtins__": {}}))


def area_of(text):
    """Fins and drawn capacitance of the receiver, with every instance expanded.

    A device's nfin may be a subcircuit parameter, set on the instance line or by default.
    """
    own = {}
    current = None
    for line in joined_lines(text):
        fields = line.split()
        key = fields[0].lower()
        if key == ".subckt":
            current = fields[1]
            defaults = dict(f.split("=", 1) for f in fields[2:] if "=" in f)
            own[current] = {"fins": 0.0, "params": {}, "cap_f": 0.0, "children": [],
                            "defaults": {k: float(v) for k, v in defaults.items()}}
        elif key == ".ends":
            current = None
        elif current is None:
            continue
        elif key.startswith("n"):
            fins = [f for f in fields if f.lower().startswith("nfin=")]
            if not fins:
                raise CharacteriseError(f"device without nfin: {line!r}")
            value = fins[0].split("=", 1)[1].strip("{}")
            if re.fullmatch(r"[A-Za-z_]\w*", value):
                own[current]["params"][value] = own[current]["params"].get(value, 0) + 1
            else:
                own[current]["fins"] += float(value)
        elif key.startswith("c"):
            value = value_of(fields[3])
            if value is not None:
                own[current]["cap_f"] += value
        elif key.startswith("x"):
            names = [f for f in fields[1:] if "=" not in f]
            given = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
            own[current]["children"].append((names[-1], {k: float(v) for k, v in given.items()}))

    def total(cell, given, depth=0):
        if cell not in own or depth > 10:
            raise CharacteriseError(f"cell {cell} is not defined")
        entry = own[cell]
        values = {**entry["defaults"], **given}
        fins, cap = entry["fins"], entry["cap_f"]
        for name, count in entry["params"].items():
            if name not in values:
                raise CharacteriseError(f"{cell}: nfin parameter {name} has no value")
            fins += count * values[name]
        for child, child_given in entry["children"]:
            child_fins, child_cap = total(child, child_given, depth + 1)
            fins, cap = fins + child_fins, cap + child_cap
        return fins, cap

    fins = cap = 0.0
    for cell, count in TOP_CELLS.items():
        cell_fins, cell_cap = total(cell, {})
        fins += count * cell_fins
        cap += count * cell_cap
    area = fins * AREA_PER_FIN_UM2 + cap * 1e15 * AREA_PER_FF_UM2
    return {"fins": fins, "cap_ff": cap * 1e15, "area_um2": area}


# ------------------------------------------------------------------------------------------
# aperture command bench
# ------------------------------------------------------------------------------------------
def aperture_figures(found):
    """Centre and 10-to-90 % width of each path's sampling function, from the source edge.

    The small-signal figures carry no suffix, and those of the strong levels end in their
    level in mV.
    """
    figures = window_figures(found.aperture_tau, found.aperture_step, "")
    for base, (tau, step) in sorted(found.aperture_strong.items()):
        figures.update(window_figures(tau, step, f"_{base * 1e3:.0f}mv"))
    return figures


def window_figures(tau, steps, suffix):
    figures = {}
    for path in ("p", "n"):
        step = steps[path]
        full = step[0] - step[-1]
        if not np.isfinite(full) or abs(full) < 1e-15:
            raise CharacteriseError(f"the {path} path does not respond to its vrx step")
        share = (step[0] - step) / full
        weight = np.clip(np.diff(share), 0, None)
        if weight.sum() <= 0:
            raise CharacteriseError(f"the {path} path has no sampling window")
        middle = (tau[1:] + tau[:-1]) / 2
        figures[f"centre_{path}_ps{suffix}"] = float(np.sum(weight * middle) / weight.sum() * 1e12)
        early = np.interp(0.1, np.maximum.accumulate(share), tau)
        late = np.interp(0.9, np.maximum.accumulate(share), tau)
        figures[f"width_{path}_ps{suffix}"] = float((late - early) * 1e12)
        figures[f"gain_{path}_ps_per_v{suffix}"] = float(abs(full) / APERTURE_DELTA * 1e12)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="sampling aperture of one half at the signoff corner")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "aperture")
    corner = corners.from_environment()
    try:
        header, cells = spice.sources_of_netlist(CELLS)
        ports = subcircuit_ports(cells)
        log = spice.run(front_end_netlist(header, cells, ports, corner.vdd, []), workdir / "op", "op")
        figures = spice.figures(log)
        if figures.get("front_end_done") != 1 or "op_vrx_cm" not in figures:
            raise CharacteriseError(f"the front-end operating point failed; see {workdir / 'op'}")
        load = clock_load(header, cells, ports, workdir / "clock_load")
        run_parallel(slice_jobs(header, cells, ports, corner.vdd, figures["op_vrx_cm"], load,
                                workdir, static=False))
        found = aperture_figures(read_aperture(workdir, corner.vdd))
    except (OSError, ValueError, CharacteriseError, spice.SpiceError, measure.MeasureError) as error:
        print(f"aperture: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
