# ------------------------------------------------------------------------------------------
# servo.py   common-mode servo under threshold offsets
# ------------------------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from lifelinerx import corner as corners
from lifelinerx import frontend, measure, spice

ROOT = corners.ROOT
OFFSET = 0.02
GAIN_CODE = 4
CELLS = ["lrx_term", "lrx_ctle", "lrx_tia", "lrx_vcdl", "lrx_clkbuf"]

# devices of the loop, the reference and the bias replica, by cell
DEVICES = {
    "lrx_tia": ["Ntrn", "Ntrp", "Nsa", "Nsb", "Nma", "Nmb", "Nbp", "Nbn",
                # the input common-mode loads and the outputs' fast common-mode loop sit inside the servo's loop
                "Nidnp", "Nidpp", "Nixnp", "Nixpp", "Nidnn", "Nidpn", "Nixnn", "Nixpn",
                "Ncnp", "Ncpp", "Ncnn", "Ncpn"],
    "lrx_term": ["Nrep"],
}


# loop-gain runs: the two common-mode loops of the TIA, each broken at the gate node that closes
# it, at the extreme CTLE and gain codes
LOOPS = {
    "cm": ("vcmf", ["Ncnp", "Ncpp", "Ncnn", "Ncpn"]),
    "servo": ("vcms", ["Nsb"]),
}
LOOP_CODES = [(ctle, gain) for ctle in (0, 15) for gain in (0, 7)]
LOOP_SWEEP = (20, 1.0, 1e12)


class ServoError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# netlist copies
# ------------------------------------------------------------------------------------------
def subckt_block(text, name):
    """Start and end offsets of one .subckt ... .ends block."""
    start = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", text, re.I | re.M)
    if not start:
        raise ServoError(f"no subcircuit {name} in the netlist")
    end = re.compile(r"^\s*\.ends\b.*$", re.I | re.M).search(text, start.end())
    if not end:
        raise ServoError(f"subcircuit {name} has no .ends")
    return start.start(), end.end()


def offset_copy(text, cell, device, offset, new_name):
    """A copy of one subcircuit, renamed, with delvtrand set on one device line."""
    first, last = subckt_block(text, cell)
    block = text[first:last]
    pattern = re.compile(rf"^(\s*{re.escape(device)}\s[^$\n]*?)(\s*\$.*)?$", re.I | re.M)
    found = pattern.search(block)
    if not found or "delvtrand" in found.group(1).lower():
        raise ServoError(f"no device line {device} to offset in {cell}")
    line = f"{found.group(1)} delvtrand={offset:g}"
    block = block[:found.start()] + line + block[found.end():]
    block = re.sub(rf"^(\s*\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{new_name}", block, flags=re.I | re.M)
    block = re.sub(rf"^(\s*\.ends\s+){re.escape(cell)}\b", rf"\g<1>{new_name}", block, flags=re.I | re.M)
    return block


def cases():
    table = [("nominal", None, None, 0.0)]
    for cell, devices in DEVICES.items():
        for device in devices:
            for sign in (1, -1):
                label = f"{device.lower()}_{'p' if sign > 0 else 'm'}{round(OFFSET * 1000)}"
                table.append((label, cell, device, sign * OFFSET))
    return table


def front_end(index, cells):
    """One front end at idle: pads at the driver's common mode behind 50 ohm, slice as load."""
    term, ctle, tia = cells
    k = f"c{index}"
    gains = " ".join("code_hi" if (GAIN_CODE >> bit) & 1 else "0" for bit in range(3))
    return [
        f"r{k}p tx_cm {k}_pad_p 50",
        f"r{k}n tx_cm {k}_pad_n 50",
        f"x{k}term {k}_pad_p {k}_pad_n {k}_in_p {k}_in_n 0 {gains} vdd 0 {term}",
        f"x{k}ctle {k}_in_p {k}_in_n {k}_ctle_p {k}_ctle_n 0 0 0 0 vdd 0 {ctle}",
        f"x{k}tia {k}_ctle_p {k}_ctle_n {k}_vrx_p {k}_vrx_n vdd 0 {tia}",
        f"x{k}vca clk_low {k}_vrx_p {k}_vrx_n {k}_dfea {k}_refa vdd 0 lrx_vcdl",
        f"x{k}vcb clk_low {k}_vrx_p {k}_vrx_n {k}_dfeb {k}_refb vdd 0 lrx_vcdl",
        *[f"cw{k}{net} {k}_{net} 0 {{{load}f*wire_scale*cap_scale}}"
          for net, load in (("in_p", 0.6), ("in_n", 0.6), ("ctle_p", 0.6), ("ctle_n", 0.6),
                            ("vrx_p", 4), ("vrx_n", 4), ("dfea", 0.15), ("refa", 0.15),
                            ("dfeb", 0.15), ("refb", 0.15))],
    ]


def deck(header, netlist, table):
    copies, lines, probes = [], [], []
    for index, (label, cell, device, offset) in enumerate(table):
        names = {"lrx_term": "lrx_term", "lrx_ctle": "lrx_ctle", "lrx_tia": "lrx_tia"}
        if cell:
            names[cell] = f"{cell}_c{index}"
            copies.append(offset_copy(netlist, cell, device, offset, names[cell]))
        lines += front_end(index, (names["lrx_term"], names["lrx_ctle"], names["lrx_tia"]))
        k = f"c{index}"
        probes += [
            f"let cm = 1000 * (v({k}_vrx_p) + v({k}_vrx_n)) / 2",
            f"let trip = 1000 * v(x{k}tia.vtrip)",
            f"let ip = 1e6 * (v({k}_ctle_p) - v({k}_vrx_p)) / @r.x{k}tia.rfp[resistance]",
            f"let in = 1e6 * (v({k}_ctle_n) - v({k}_vrx_n)) / @r.x{k}tia.rfn[resistance]",
            f"let pair = 1000 * min(v(x{k}tia.ma), v(x{k}tia.vbleed)) - 1000 * v(x{k}tia.stl)"
            f" - 1000 * max(@n.x{k}tia.nsa[vdssat], @n.x{k}tia.nsb[vdssat])",
            f'echo "{label}.vrx_cm_mv = $&cm"',
            f'echo "{label}.vtrip_mv = $&trip"',
            f'echo "{label}.itia_p_ua = $&ip"',
            f'echo "{label}.itia_n_ua = $&in"',
            f'echo "{label}.servo_pair_margin_mv = $&pair"',
        ]
    return "\n".join([
        "LifelineRx servo bench: front ends at idle with one offset device each",
        header,
        corners.wire_param(),
        netlist,
        *copies,
        "vdd vdd 0 {vdd}",
        "vhi code_hi 0 {vdd}",
        "vtx tx_cm 0 0.35",
        "vclk clk_src 0 0",
        "rclk clk_src clk_low 100",
        *lines,
        ".control",
        "set num_threads=1",
        "op",
        *probes,
        ".endc",
        ".end",
        "",
    ])


def break_copy(text, cell, loops, new_name):
    """A renamed copy of one subcircuit with each loop's gate node split from its sense side.

    loops maps a node to the devices whose gates close the loop there. In the copy those gates
    sit on node_gate, and the node and node_gate are appended to the ports, so that the bench
    can join them through its own injection sources.
    """
    first, last = subckt_block(text, cell)
    block = text[first:last]
    for node, devices in loops.items():
        for device in devices:
            pattern = re.compile(rf"^(\s*{re.escape(device)}\s+\S+\s+)(\S+)(\s.*)$", re.I | re.M)
            found = pattern.search(block)
            if not found:
                raise ServoError(f"no device line {device} in {cell}")
            if found.group(2).lower() != node.lower():
                raise ServoError(f"the gate of {device} is {found.group(2)}, not {node}")
            block = block[:found.start()] + f"{found.group(1)}{node}_gate{found.group(3)}" + block[found.end():]
    ports = " ".join(f"{node} {node}_gate" for node in loops)
    block = re.sub(rf"^(\s*\.subckt\s+){re.escape(cell)}\b([^\n]*)$", rf"\g<1>{new_name}\g<2> {ports}",
                   block, count=1, flags=re.I | re.M)
    block = re.sub(rf"^(\s*\.ends\s+){re.escape(cell)}\b", rf"\g<1>{new_name}", block, flags=re.I | re.M)
    return block


def loop_deck(header, netlist):
    """The front end as the lane loads it, with both common-mode loops broken by Tian's method.

    Each loop's gate node is split from its sense side by a 0 V source (vbrk_*), and a 0 A
    source (ibrk_*) feeds the sense side. Neither source moves the operating point, and the two
    AC runs of each loop (voltage, then current injection) give the loop gain with the loading
    of both sides and the gate's feedthrough taken in. A gate node is
    chosen because the loop's whole signal passes through it and nothing else does. Each loop
    is measured with the other one closed, as the lane runs them, so the fast loop's gain at DC
    is the part that the servo leaves it.
    """
    copy = break_copy(netlist, "lrx_tia", {node: devices for node, devices in LOOPS.values()}, "lrx_tia_loop")
    ports = " ".join(f"{name}_sense {name}_gate" for name in LOOPS)
    lines = []
    for line in frontend.front_end_lines():
        if line.startswith("xtia"):
            line = f"xtia  ctle_p ctle_n vrx_p vrx_n vdd 0 {ports} lrx_tia_loop"
        lines.append(line)

    # the slice as in the lane between edges: half A evaluating, half B in reset
    slice_lines = [line for line in frontend.slice_lines(0.0) if not line.startswith(("vck", "rck"))]
    clocks = ["vck0 ck0_src 0 {vdd}", "rck0 ck0_src ck0_in 100", "vck180 ck180_src 0 0",
              "rck180 ck180_src ck180_in 100"]

    # A split gate net is one wire in the lane, and its wire load stays on the sense side inside
    # the copy, so the bench adds none to the gate side.
    breaks = []
    for name in LOOPS:
        breaks += [f"vbrk_{name} {name}_gate {name}_sense dc 0 ac 0",
                   f"ibrk_{name} 0 {name}_sense dc 0 ac 0"]

    points, start, stop = LOOP_SWEEP
    control = ["op", 'echo "loop_op_done = 1"', "let vhigh = v(vdd)", "set opplot = $curplot",
               "set wr_singlescale", "option numdgt=7"]
    for ctle, gain in LOOP_CODES:
        control += [f"alter vctle{bit} dc = {'$&vhigh' if (ctle >> bit) & 1 else 0}" for bit in range(4)]
        control += [f"alter vgain{bit} dc = {'$&vhigh' if (gain >> bit) & 1 else 0}" for bit in range(3)]
        for name in LOOPS:
            for run, (voltage, current) in (("v", (1, 0)), ("i", (0, 1))):
                control += [
                    f"alter vbrk_{name} ac = {voltage}",
                    f"alter ibrk_{name} ac = {current}",
                    f"ac dec {points} {start:g} {stop:g}",
                    "set acplot = $curplot",
                    f"let vr = real(v({name}_sense))",
                    f"let vi = imag(v({name}_sense))",
                    # the sense side's current into the gate side, against ngspice's sign of i(v)
                    f"let ir = -real(i(vbrk_{name}))",
                    f"let ii = -imag(i(vbrk_{name}))",
                    "let fr = real(frequency)",
                    f"wrdata loop_{name}_c{ctle}_g{gain}_{run}.txt fr vr vi ir ii",
                    "setplot $opplot",
                    "destroy $acplot",
                ]
            control += [f"alter vbrk_{name} ac = 0", f"alter ibrk_{name} ac = 0"]
    control += ['echo "loop_complete = 1"']

    return "\n".join([
        "LifelineRx servo bench: common-mode loop gains of the TIA in the loaded front end",
        header,
        corners.wire_param(),
        netlist,
        copy,
        "vdd vdd 0 {vdd}",
        "vtx tx_cm 0 0.35",
        "rpp tx_cm pad_p 50",
        "rpn tx_cm pad_n 50",
        *frontend.code_lines("ctle", 0, 4, "0"),
        *frontend.code_lines("gain", 0, 3, "0"),
        *lines,
        *clocks,
        *slice_lines,
        *breaks,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------------------
def worst_case(found, labels):
    """Worst |vrx CM - nominal vtrip| and worst |DC into a TIA input| over the cases.

    The reference is the trip point of the unperturbed front end, so an offset on the
    reference device itself counts in full.
    """
    try:
        trip = found["nominal.vtrip_mv"]
        rows = {label: (abs(found[f"{label}.vrx_cm_mv"] - trip),
                        max(abs(found[f"{label}.itia_p_ua"]), abs(found[f"{label}.itia_n_ua"])),
                        found[f"{label}.servo_pair_margin_mv"])
                for label in labels}
    except KeyError as missing:
        raise ServoError(f"the servo run printed no figure {missing}") from None
    for label, values in rows.items():
        if not all(value == value and abs(value) != float("inf") for value in values):
            raise ServoError(f"case {label} has a non-finite figure")
    cm_label = max(rows, key=lambda label: rows[label][0])
    current_label = max(rows, key=lambda label: rows[label][1])
    return {
        "cm_err_mv": rows[cm_label][0],
        "cm_err_case": cm_label,
        "itia_ua": rows[current_label][1],
        "itia_case": current_label,
        "nominal_cm_err_mv": rows["nominal"][0] if "nominal" in rows else float("nan"),
        "servo_pair_margin_mv": rows["nominal"][2] if "nominal" in rows else float("nan"),
    }


def read_loop_run(path):
    """Frequency, v(sense) and the current into the gate side from one injection run's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ServoError(f"no loop run file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise ServoError(f"garbled loop run file {path}") from None
    if table.ndim != 2 or table.shape[1] != 6 or table.shape[0] < 10:
        raise ServoError(f"garbled loop run file {path}")
    frequency = table[:, 1]
    if not np.all(np.isfinite(table)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ServoError(f"loop run file {path} holds a bad frequency axis or value")
    return frequency, table[:, 2] + 1j * table[:, 3], table[:, 4] + 1j * table[:, 5]


def tian_gain(voltage_run, current_run):
    """Loop gain from Tian's two injections, positive real at DC for negative feedback.

    Each run is (frequency, v, i): v the sense side's voltage and i the current from the sense
    side into the gate side, with 1 V across the break (voltage_run) or 1 A into the sense side
    (current_run).
    """
    (f_v, v1, i1), (f_i, v2, i2) = voltage_run, current_run
    f_v, f_i = np.asarray(f_v, dtype=float), np.asarray(f_i, dtype=float)
    if f_v.shape != f_i.shape or not np.allclose(f_v, f_i, rtol=1e-9, atol=0):
        raise ServoError("the two injection runs have different frequency grids")
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))
    if any(value.shape != f_v.shape for value in (v1, i1, v2, i2)):
        raise ServoError("an injection run does not match its frequency axis")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 + 1 / (2 * (i1 * v2 - v1 * i2) + v1 - i2))
    if not np.all(np.isfinite(gain)):
        raise ServoError("the injection runs give a non-finite loop gain")
    return f_v, gain


def loop_margin(frequency, gain):
    """DC gain, peak gain, unity-gain frequency and phase margin of a loop gain.

    The phase is unwrapped from the lowest frequency, which must show negative feedback. The
    margin at each unity crossing is 180 degrees less the phase's distance from zero, so a lead
    past 180 degrees counts as a lag would, and the worst crossing gives pm_deg. ugf_hz is the
    highest crossing, the loop's bandwidth.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 10 or gain.shape != frequency.shape:
        raise ServoError("a loop gain needs one value per frequency, at least ten")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ServoError("a loop gain holds a non-finite point")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ServoError("the frequencies must be positive and increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ServoError("a loop gain of zero has no phase")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise ServoError(f"the loop is not negative feedback at {frequency[0]:g} Hz (phase {phase[0]:.0f} degrees)")
    level = np.log(magnitude)
    crossings = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        if level[k] == 0 and k > 0:
            continue
        share = level[k] / (level[k] - level[k + 1])
        log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((float(np.exp(log_f)), 180 - abs(float(angle))))
    if magnitude[-1] >= 1:
        raise ServoError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz")
    if not crossings:
        raise ServoError("the loop gain never reaches unity")
    return {
        "dc_gain_db": 20 * float(np.log10(magnitude[0])),
        "peak_gain_db": 20 * float(np.log10(magnitude.max())),
        "ugf_hz": crossings[-1][0],
        "pm_deg": min(margin for _, margin in crossings),
        "crossings": crossings,
    }


def loop_figures(workdir):
    """Margins of each loop at each code set, read from the loop deck's files in workdir."""
    found = {}
    for name in LOOPS:
        for ctle, gain in LOOP_CODES:
            runs = [read_loop_run(Path(workdir) / f"loop_{name}_c{ctle}_g{gain}_{run}.txt") for run in ("v", "i")]
            found[(name, ctle, gain)] = loop_margin(*tian_gain(*runs))
    return found


def worst_loop(found, name):
    """The code set with the smallest phase margin of one loop."""
    entries = {key: value for key, value in found.items() if key[0] == name}
    if not entries:
        raise ServoError(f"no loop gain for the {name} loop")
    key = min(entries, key=lambda key: entries[key]["pm_deg"])
    return key, entries[key]


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="CM servo with one offset device at a time")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "servo")
    table = cases()
    try:
        header, netlist = spice.sources_of_netlist(CELLS)
        log = spice.run(deck(header, netlist, table), workdir, "servo")
        worst = worst_case(spice.figures(log), [row[0] for row in table])

        # loop gains
        log = spice.run(loop_deck(header, netlist), workdir / "loop", "loop")
        if "loop_complete = 1" not in log:
            raise spice.SpiceError(f"the loop deck did not reach its end; see {workdir / 'loop'}")
        loops = loop_figures(workdir / "loop")
        (_, cm_ctle, cm_gain), cm = worst_loop(loops, "cm")
        (_, servo_ctle, servo_gain), slow = worst_loop(loops, "servo")
    except (OSError, ServoError, spice.SpiceError, measure.MeasureError) as error:
        print(f"servo: {error}", file=sys.stderr)
        return 1
    print(f"vrx_cm_err_mv = {worst['cm_err_mv']:.4g}")
    print(f"nominal_cm_err_mv = {worst['nominal_cm_err_mv']:.4g}")
    print(f"itia_ua = {worst['itia_ua']:.4g}")
    print(f"servo_pair_margin_mv = {worst['servo_pair_margin_mv']:.4g}")
    print(f"# worst CM case {worst['cm_err_case']}, worst current case {worst['itia_case']}")
    print(f"cm_loop_dc_gain_db = {cm['dc_gain_db']:.4g}")
    print(f"cm_loop_peak_gain_db = {cm['peak_gain_db']:.4g}")
    print(f"cm_loop_ugf_ghz = {cm['ugf_hz'] / 1e9:.4g}")
    print(f"cm_loop_pm_deg = {cm['pm_deg']:.4g}")
    print(f"servo_loop_dc_gain_db = {slow['dc_gain_db']:.4g}")
    print(f"servo_loop_ugf_mhz = {slow['ugf_hz'] / 1e6:.4g}")
    print(f"servo_loop_pm_deg = {slow['pm_deg']:.4g}")
    print(f"# worst cm loop at CTLE code {cm_ctle}, gain code {cm_gain}; "
          f"worst servo loop at CTLE code {servo_ctle}, gain code {servo_gain}")
    for (name, ctle, gain), entry in sorted(loops.items()):
        crossings = ", ".join(f"{frequency / 1e6:.4g} MHz at {margin:.1f} deg" for frequency, margin in entry["crossings"])
        print(f"# {name} loop, CTLE {ctle}, gain {gain}: DC {entry['dc_gain_db']:.2f} dB, "
              f"peak {entry['peak_gain_db']:.2f} dB, unity crossings {crossings}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
