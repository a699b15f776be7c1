# ------------------------------------------------------------------------------------------
# offset.py   fixed-seed mismatch, trim calibration and residual offset
# ------------------------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys
import threading
import time as clock
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from lifelinerx import characterise
from lifelinerx import corner as corners
from lifelinerx import measure, spice
from lifelinerx import slice as slicebench

ROOT = corners.ROOT
PERIOD = slicebench.PERIOD
DELAY = slicebench.CLOCK_DELAY
# A code must hold while its stage passes the rising edge of the launch that reads it. The
# trim moves just before its launch; the error offset, whose edge passes up to 190 ps after
# launch at ss, moves a fifth of a period after the launch it first serves.
TRIM_AT = 0.9
ERROR_AT = 1.2
# The pad level and the calibration short move 58 ps after half B's launch, once B has
# integrated vrx; half A's next launch sees the move and is not read.
PAD_STEP_AT = 0.85
LEVEL_EDGE = 20e-12
MAX_STEP = 2e-12         # as the lane; 4 ps moved the time differences by up to 0.28 ps
TX_CM = 0.35
TX_PAD = 150e-15
AC_HZ = 10e6             # low-frequency gain, as the ctle bench: far above the 80 kHz coupling corner

# mismatch: a threshold offset a device, sigma 30 mV / sqrt(nfin), one fixed seed a die
SIGMA_V = 0.030
SEEDS = tuple(range(1, 13))
CTLE_CODES = (0, 15)
GAIN_CODES = tuple(range(8))
BASE = (0, 0)            # CTLE and gain code of the calibration; gain 0 has the largest input step
EXTREMES = ((0, 0), (15, 0), (0, 7), (15, 7))
# Every AC analysis solves its own operating point (about 5 CPU s for twelve front ends), so the
# gain is read at every gain code at CTLE code 0 and at the extremes only.
GAIN_SETTINGS = tuple((0, gain) for gain in GAIN_CODES) + ((15, 0), (15, 7))
TAP_CODE = 32
RESET_CODE = 128
HALVES = ("a", "b")
LIMIT_MV = 12.0          # offset_residual
MOVE_MV = LIMIT_MV / 10  # largest code move at vrx that one calibration a half may ignore

# A bank keeps charge from the code before, so the first launch after a change reads up to
# 2 ps off. Every code is held three launches and only launches after the first are read.
HOLD = 3


class OffsetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# subcircuit library and mismatch copies
# ------------------------------------------------------------------------------------------
def library(text):
    """Every .subckt of the text: name -> (header tokens, body lines)."""
    found, current = {}, None
    for line in characterise.joined_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise OffsetError(f"subcircuit {current[0]} has no .ends")
            if len(words) < 2:
                raise OffsetError("a .subckt line without a name")
            current = (words[1], words, [])
        elif key == ".ends":
            if current is None:
                raise OffsetError("an .ends without its .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise OffsetError(f"subcircuit {current[0]} has no .ends")
    return found


def fins(words):
    for word in words[6:]:
        match = re.fullmatch(r"nfin=(\d+)", word, re.I)
        if match and int(match.group(1)) > 0:
            return int(match.group(1))
    raise OffsetError(f"device {words[0]} has no integer fin count")


class Mismatch:
    """Renamed copies of a subcircuit tree with delvtrand drawn on every FinFET.

    Draws follow the order of the devices in the tree, so a seed gives the same die in every
    deck that copies the same blocks in the same order.
    """

    def __init__(self, cells, seed, sigma=SIGMA_V):
        self.cells = cells
        self.rng = np.random.default_rng(seed)
        self.sigma = sigma
        self.blocks = []
        self.drawn = []

    def copy(self, name, new_name):
        if name not in self.cells:
            raise OffsetError(f"no subcircuit {name} in the netlist")
        header, body = self.cells[name]
        lines = [" ".join([header[0], new_name, *header[2:]])]
        for line in body:
            words = line.split()
            first = words[0][0].lower()
            if first == "n":
                if len(words) < 7 or any(word.lower().startswith("delvtrand") for word in words):
                    raise OffsetError(f"device line of {name} not understood: {line}")
                value = self.rng.normal(0.0, self.sigma / np.sqrt(fins(words)))
                self.drawn.append((new_name, words[0], fins(words), value))
                line = f"{line} delvtrand={value:.6g}"
            elif first == "x":
                position = len(words) - 1
                while "=" in words[position]:
                    position -= 1
                child = words[position]
                if child in self.cells:
                    words[position] = self.copy(child, f"{new_name}_{words[0].lower()}")
                    line = " ".join(words)
            lines.append(line)
        lines.append(f".ends {new_name}")
        self.blocks.append("\n".join(lines))
        return new_name


# ------------------------------------------------------------------------------------------
# schedule and sources
# ------------------------------------------------------------------------------------------
class Schedule:
    """Settings of every launch of one deck: calibration short, pad level and codes.

    Launch k of half A is at DELAY + k * PERIOD and of half B half a period later. A code of a
    half moves in the low clock phase of that half before its launch.
    """

    FIELDS = ("trim_a", "trim_b", "err_a", "err_b")

    def __init__(self, seeds, count):
        self.seeds = tuple(seeds)
        self.count = count
        self.cal = np.ones(count, dtype=bool)
        self.pad_mv = np.zeros(count)
        self.codes = {seed: {field: np.full(count, RESET_CODE, dtype=int) for field in self.FIELDS}
                      for seed in self.seeds}

    def stop(self):
        # a tail launch of each half, whose PD inputs mark when the last decisions are read
        return DELAY + (self.count + 1.5) * PERIOD

    def opened(self):
        """The schedule with one more launch ahead of the first, at its settings."""
        longer = Schedule(self.seeds, self.count + 1)
        longer.cal[:] = np.concatenate([self.cal[:1], self.cal])
        longer.pad_mv[:] = np.concatenate([self.pad_mv[:1], self.pad_mv])
        for seed in self.seeds:
            for field in self.FIELDS:
                values = self.codes[seed][field]
                longer.codes[seed][field][:] = np.concatenate([values[:1], values])
        return longer


def held(codes, hold=HOLD):
    """Each code of the list for hold launches."""
    return [int(code) for code in codes for _ in range(hold)]


def settled(codes, calibrating=None, hold=HOLD):
    """Launches that read a settled code: every launch of a run but its first.

    Every run of one code must last hold launches or more, and a read needs the calibration
    short over its whole run, so that no read follows a change of code or of input.
    """
    codes = np.asarray(codes, dtype=int)
    calibrating = np.ones(codes.size, dtype=bool) if calibrating is None else np.asarray(calibrating, dtype=bool)
    if codes.size == 0 or calibrating.shape != codes.shape:
        raise OffsetError("a schedule without launches, or codes and short of unequal length")
    reads, start = [], 0
    for index in range(1, codes.size + 1):
        if index < codes.size and codes[index] == codes[start] and calibrating[index] == calibrating[start]:
            continue
        if index - start < hold:
            raise OffsetError(f"code {codes[start]} is held {index - start} launches from launch {start}, "
                              f"fewer than {hold}")
        if calibrating[start]:
            reads += list(range(start + 1, index))
        start = index
    return reads


def require_settled(codes, reads, calibrating=None, hold=HOLD):
    """Fails on a read that is not a settled launch of its code."""
    allowed = set(settled(codes, calibrating, hold))
    bad = sorted(set(int(read) for read in reads) - allowed)
    if bad:
        raise OffsetError(f"launches {bad} read a code before it has settled")
    return list(reads)


def opened_reads(codes, calibrating, opened):
    """Settled reads of a deck; one opened early loses its first two launches."""
    return [read for read in settled(codes, calibrating) if not (opened and read < 2)]


def launch_times(count, half):
    return DELAY + PERIOD * np.arange(count) + (PERIOD / 2 if half == "b" else 0.0)


def stepped_pwl(values, half, unit="vdd", at=TRIM_AT, opening=None):
    """PWL text holding values[k] at launch k of the half, moving at the given phase before it.

    With an opening value the operating point is solved at it, and the first value follows
    before the first launch's code change would be due.
    """
    offset = PERIOD / 2 if half == "b" else 0.0
    values = [float(value) for value in values]
    points = [(0.0, values[0])]
    if opening is not None and float(opening) != values[0]:
        moment = DELAY + offset + (at - 1) * PERIOD
        if not moment > 0:
            raise OffsetError("the first code would move before the run starts")
        points = [(0.0, float(opening)), (moment, float(opening)), (moment + LEVEL_EDGE, values[0])]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        moment = DELAY + offset + (index - 1 + at) * PERIOD
        points += [(moment, values[index - 1]), (moment + LEVEL_EDGE, values[index])]
    if unit:
        return "pwl(" + " ".join(f"{time!r} {{{value!r}*{unit}}}" for time, value in points) + ")"
    return "pwl(" + " ".join(f"{time!r} {value!r}" for time, value in points) + ")"


def code_sources(name, codes, half, at, opening=RESET_CODE):
    """Bit sources of an 8-bit code, solved at the opening code at the operating point.

    The transient operating point of a receiver failed with both trims at 200 (seed 6 at tt,
    with and without KLU) and has always solved at the reset code, so every deck opens there.
    """
    lines = []
    for bit in range(8):
        values = [float((int(code) >> bit) & 1) for code in codes]
        start = float((int(opening) >> bit) & 1)
        if all(value == start for value in values):
            lines.append(f"v{name}{bit} {name}{bit} 0 {'{vdd}' if start else '0'}")
        else:
            lines.append(f"v{name}{bit} {name}{bit} 0 {stepped_pwl(values, half, at=at, opening=start)}")
    return lines


def driver_sources(schedule):
    """Shared open-circuit sources of the bench driver, each receiver behind its own 50 ohm.

    The pad level is the open-circuit differential, so the pad sees about half of it.
    """
    half_swing = list(schedule.pad_mv / 2000)
    positive = stepped_pwl([TX_CM + value for value in half_swing], "a", unit=None, at=PAD_STEP_AT)
    negative = stepped_pwl([TX_CM - value for value in half_swing], "a", unit=None, at=PAD_STEP_AT)
    return [f"vtx_p tx_p 0 dc {TX_CM} ac 0.5 {positive}",
            f"vtx_n tx_n 0 dc {TX_CM} ac -0.5 {negative}"]


def cal_source(schedule):
    """cal_en as scheduled; 0 at DC, so that an AC analysis sees the open input."""
    values = [1.0 if value else 0.0 for value in schedule.cal]
    return [f"vcal cal_en 0 dc 0 {stepped_pwl(values, 'a', at=PAD_STEP_AT)}"]


def static_codes(setting):
    ctle_code, gain_code = setting
    lines = [f"vctle{bit} ctle{bit} 0 {'{vdd}' if (ctle_code >> bit) & 1 else '0'}" for bit in range(4)]
    lines += [f"vgain{bit} gain{bit} 0 {'{vdd}' if (gain_code >> bit) & 1 else '0'}" for bit in range(3)]
    for bit in range(6):
        lines.append(f"vw1_{bit} w1_{bit} 0 {'{vdd}' if (TAP_CODE >> bit) & 1 else '0'}")
        lines.append(f"vw2_{bit} w2_{bit} 0 {'{vdd}' if (TAP_CODE >> bit) & 1 else '0'}")
    return lines


# ------------------------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------------------------
def half_nodes(seed, half):
    return {node: f"xr{seed}h{half}.{node}" for node in slicebench.PD_INPUTS}


def front_end(seed, names):
    """Bench driver, pads and front end of one receiver as in lrx_rx, up to vrx."""
    k = f"r{seed}"
    lines = [
        f"* receiver of seed {seed}",
        f"rtxp{k} tx_p {k}_pad_p 50",
        f"rtxn{k} tx_n {k}_pad_n 50",
        f"ctxp{k} {k}_pad_p 0 {TX_PAD!r}",
        f"ctxn{k} {k}_pad_n 0 {TX_PAD!r}",
        f"x{k}term {k}_pad_p {k}_pad_n {k}_in_p {k}_in_n cal_en gain0 gain1 gain2 vdd 0 {names['lrx_term']}",
        f"x{k}ctle {k}_in_p {k}_in_n {k}_ctle_p {k}_ctle_n ctle0 ctle1 ctle2 ctle3 vdd 0 {names['lrx_ctle']}",
        f"x{k}tia {k}_ctle_p {k}_ctle_n {k}_vrx_p {k}_vrx_n vdd 0 {names['lrx_tia']}",
    ]
    for net, load, note in (("in_p", 0.6, "3 um"), ("in_n", 0.6, "3 um"), ("ctle_p", 0.6, "3 um"),
                            ("ctle_n", 0.6, "3 um"), ("vrx_p", 4, "20 um"), ("vrx_n", 4, "20 um")):
        lines.append(f"cw{k}{net} {k}_{net} 0 {{{load}f*wire_scale*cap_scale}}   $ {note}, as lrx_rx")
    return lines


def receiver(seed, names):
    """One receiver as in lrx_rx up to the decisions, each block its own mismatch copy.

    The deserialiser is represented by its flip-flops on the four decisions, as in the loop
    bench.
    """
    k = f"r{seed}"
    taps = " ".join(f"w1_{bit}" for bit in range(6)) + " " + " ".join(f"w2_{bit}" for bit in range(6))
    lines = front_end(seed, names) + [
        f"rck0{k} ck0_src {k}_ck0_in 100",
        f"rck180{k} ck180_src {k}_ck180_in 100",
        f"x{k}clk {k}_ck0_in {k}_ck180_in {k}_ck0 {k}_ck180 vdd 0 {names['lrx_clkbuf']}",
    ]
    for half, ck, other in (("a", "ck0", "b"), ("b", "ck180", "a")):
        trims = " ".join(f"{k}_trim_{half}{bit}" for bit in range(8))
        errs = " ".join(f"{k}_err_{half}{bit}" for bit in range(8))
        lines += [
            f"x{k}h{half} {k}_{ck} {k}_vrx_p {k}_vrx_n {k}_d_{other} {k}_d_{other}_b {k}_d_{half} {k}_d_{half}_b"
            f" {k}_e_{half} {k}_e_{half}_b {taps} {trims} {errs} vdd 0 {names['lrx_half_' + half]}",
            f"x{k}fd{half} {k}_d_{half} {k}_{ck} {k}_qd_{half} vdd 0 {names['flop_d' + half]}",
            f"x{k}fe{half} {k}_e_{half} {k}_{ck} {k}_qe_{half} vdd 0 {names['flop_e' + half]}",
            f"cw{k}qd{half} {k}_qd_{half} 0 {{0.15f*wire_scale*cap_scale}}",
            f"cw{k}qe{half} {k}_qe_{half} 0 {{0.15f*wire_scale*cap_scale}}",
        ]
    for net in ("ck0", "ck180"):
        lines.append(f"cw{k}{net} {k}_{net} 0 {{6f*wire_scale*cap_scale}}   $ 30 um, as lrx_rx")
    return lines


FRONT_END = ("lrx_term", "lrx_ctle", "lrx_tia")


def mismatch_copies(cells, seed, blocks="receiver"):
    """Renamed copies of the blocks of one receiver, with the seed's threshold offsets.

    The front end is copied first, so its draws are the same in the DC deck of the front ends
    and in the receiver's transient deck.
    """
    draw = Mismatch(cells, seed)
    k = f"r{seed}"
    names = {name: draw.copy(name, f"{name}_{k}") for name in FRONT_END}
    if blocks == "front end":
        return names, draw
    names["lrx_clkbuf"] = draw.copy("lrx_clkbuf", f"lrx_clkbuf_{k}")
    for half in HALVES:
        names[f"lrx_half_{half}"] = draw.copy("lrx_half", f"lrx_half_{k}{half}")
        names[f"flop_d{half}"] = draw.copy("lrx_deser_flop", f"lrx_flop_{k}d{half}")
        names[f"flop_e{half}"] = draw.copy("lrx_deser_flop", f"lrx_flop_{k}e{half}")
    return names, draw


def saved(seeds):
    vectors = []
    for seed in seeds:
        k = f"r{seed}"
        for half in HALVES:
            vectors += [f"v({node})" for node in half_nodes(seed, half).values()]
            vectors += [f"v({k}_d_{half})", f"v({k}_e_{half})"]
        vectors += [f"v({k}_vrx_p)", f"v({k}_vrx_n)", f"v({k}_pad_p)", f"v({k}_pad_n)"]
    return vectors


def clock_lines(held_high=()):
    """The bench clocks; those named in held_high are held high for the operating point and
    fall 10 to 30 ps into the run, before their first rising edge."""
    lines = slicebench.clock_sources()
    for name in held_high:
        index = next((number for number, line in enumerate(lines) if line.startswith(f"v{name} {name}_src 0 ")),
                     None)
        if index is None:
            raise OffsetError(f"no clock source {name}")
        source = lines[index].split(" ", 3)[3]
        lines[index:index + 1] = [f"v{name} {name}_src {name}_start {source}",
                                  f"v{name}_start {name}_start 0 pwl(0 {{vdd}} 1e-11 {{vdd}} 3e-11 0)"]
    return lines


def netlist(header, cells, setting, schedule, name, klu=True, clock_high=()):
    """One transient deck of every seed of the schedule at one CTLE and gain code, taps at 32."""
    blocks, lines = [], []
    for seed in schedule.seeds:
        names, draw = mismatch_copies(cells, seed)
        blocks += draw.blocks
        lines += receiver(seed, names)
        k = f"r{seed}"
        for half in HALVES:
            lines += code_sources(f"{k}_trim_{half}", schedule.codes[seed][f"trim_{half}"], half, TRIM_AT)
            lines += code_sources(f"{k}_err_{half}", schedule.codes[seed][f"err_{half}"], half, ERROR_AT)
    return "\n".join([
        f"* LifelineRx offset bench, CTLE code {setting[0]}, gain code {setting[1]}, seeds "
        + " ".join(str(seed) for seed in schedule.seeds),
        header,
        corners.wire_param(),
        "* switched-off bank plates and dynamic flip-flop nodes float at DC",
        ".options rshunt=1e9" + (" klu" if klu else ""),
        *blocks,
        "",
        "vdd vdd 0 {vdd}",
        *clock_lines(clock_high),
        *driver_sources(schedule),
        *cal_source(schedule),
        *static_codes(setting),
        "",
        *lines,
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved(schedule.seeds)),
        f"tran 0.5p {schedule.stop()!r} 0 {MAX_STEP!r}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {name}.dat " + " ".join(saved(schedule.seeds)),
        f"echo {name}_complete = 1",
        ".endc",
        ".end",
        "",
    ])


def selector(setting):
    """Sweep value of the code selector: eight gain codes at CTLE code 0, then at 15."""
    return CTLE_CODES.index(setting[0]) * len(GAIN_CODES) + setting[1]


def selector_sources():
    """Code bits decoded from the swept selector, so that one DC sweep visits every setting
    and each point starts from the solution of the one before."""
    lines = []
    for bit in range(3):
        lines.append(f"bgain{bit} gain{bit} 0 v = {{vdd}} * (floor((v(sel) + 0.5) / {2 ** bit}) "
                     f"- 2 * floor((v(sel) + 0.5) / {2 ** (bit + 1)}))")
    # CTLE code 15 sets every bit
    lines += [f"bctle{bit} ctle{bit} 0 v = {{vdd}} * floor((v(sel) + 0.5) / {len(GAIN_CODES)})" for bit in range(4)]
    return lines


def dc_netlist(header, cells, seeds, vdd, name="frontends"):
    """The front ends of the seeds in one deck: vrx under the calibration short at every CTLE code
    of CTLE_CODES and gain code in one DC sweep, and the gain from the pad at 10 MHz with the
    input open at the settings of GAIN_SETTINGS.

    vrx carries only the gates of the slice, which draw no DC current, and its wire load.
    """
    blocks, lines = [], []
    for seed in seeds:
        names, draw = mismatch_copies(cells, seed, blocks="front end")
        blocks += draw.blocks
        lines += front_end(seed, names)
    control = ["set num_threads=1", f"dc vsel 0 {len(CTLE_CODES) * len(GAIN_CODES) - 1} 1"]
    for seed in seeds:
        k = f"r{seed}"
        control.append(f"let o{k} = 1000 * (v({k}_vrx_p) - v({k}_vrx_n))")
        for ctle_code in CTLE_CODES:
            for gain_code in GAIN_CODES:
                index = selector((ctle_code, gain_code))
                tag = f"c{ctle_code}g{gain_code}.{k}"
                control += [f"let p = o{k}[{index}]", f'echo "{tag}.vrx_mv = $&p"',
                            f"let p = v({k}_vrx_p)[{index}]", f'echo "{tag}.vrx_p = $&p"',
                            f"let p = v({k}_vrx_n)[{index}]", f'echo "{tag}.vrx_n = $&p"']
    control.append("alter vcal dc = 0")
    for setting in GAIN_SETTINGS:
        control += [f"alter vsel dc = {selector(setting)}", f"ac lin 1 {AC_HZ!r} {AC_HZ!r}"]
        for seed in seeds:
            k = f"r{seed}"
            control += [f"let g{k} = mag((v({k}_vrx_p) - v({k}_vrx_n)) / (v({k}_pad_p) - v({k}_pad_n)))",
                        f'echo "c{setting[0]}g{setting[1]}.{k}.gain = $&g{k}"']
    return "\n".join([
        "* LifelineRx offset bench, front ends at DC, seeds " + " ".join(str(seed) for seed in seeds),
        header,
        corners.wire_param(),
        ".options rshunt=1e9",
        *blocks,
        "",
        "vdd vdd 0 {vdd}",
        f"vtx_p tx_p 0 dc {TX_CM} ac 0.5",
        f"vtx_n tx_n 0 dc {TX_CM} ac -0.5",
        f"vcal cal_en 0 dc {vdd:g}",
        "vsel sel 0 dc 0",
        "rsel sel 0 1k",
        *selector_sources(),
        "",
        *lines,
        "",
        ".control",
        *control,
        f"echo {name}_complete = 1",
        ".endc",
        ".end",
        "",
    ])


def front_end_figures(log, seeds):
    """vrx offset (mV), vrx_p and vrx_n (V) of every seed and setting, and the pad-to-vrx
    gain at the settings of GAIN_SETTINGS."""
    found = spice.figures(log)
    table = {}
    for ctle_code in CTLE_CODES:
        for gain_code in GAIN_CODES:
            setting = (ctle_code, gain_code)
            fields = ("vrx_mv", "vrx_p", "vrx_n") + (("gain",) if setting in GAIN_SETTINGS else ())
            for seed in seeds:
                entry = {}
                for field in fields:
                    key = f"c{ctle_code}g{gain_code}.r{seed}.{field}"
                    if key not in found or not np.isfinite(found[key]):
                        raise OffsetError(f"the front-end deck printed no {key}")
                    entry[field] = found[key]
                if "gain" in entry and not entry["gain"] > 0:
                    raise OffsetError(f"front-end gain {entry['gain']} of seed {seed} at "
                                      f"CTLE {ctle_code}, gain {gain_code}")
                table[(setting, seed)] = entry
    return table


# ------------------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------------------
def read_waves(path, vectors, stop):
    """Waveforms of one run, every vector present and the run complete."""
    try:
        waves = slicebench.read_wrdata(path)
    except measure.MeasureError as error:
        raise OffsetError(str(error)) from None
    for name in ["time", *vectors]:
        if name not in waves:
            raise OffsetError(f"{path} lacks {name}")
    if waves["time"][-1] < 0.999 * stop:
        raise OffsetError(f"{path} stops at {waves['time'][-1]:.4g} s, before {stop:.4g} s")
    return waves


def checked_differences(result, tail=0):
    """Time differences, each launch with both of its edges but the last tail ones."""
    result = np.asarray(result, dtype=float)
    read = result[:result.size - tail]
    if not np.all(np.isfinite(read)):
        raise OffsetError(f"{int(np.count_nonzero(~np.isfinite(read)))} launches lack a PD input edge")
    return result


def pd_differences(time, input_a, input_b, launches, vdd):
    """t_b - t_a of each launch's first rising edges, in s; a missing edge fails."""
    return checked_differences(edge_times(time, input_b, launches, vdd) - edge_times(time, input_a, launches, vdd))


def edge_times(time, signal, launches, vdd):
    """First rising edge of a PD input within one period of each launch, in s (nan if none)."""
    try:
        rises = measure.crossings(time, signal, vdd / 2)
    except measure.MeasureError as error:
        raise OffsetError(str(error)) from None
    return np.array([measure.first_in_window(rises, start, start + PERIOD) for start in launches])


def error_edges(time, data, error, launches, vdd, data_edges=None):
    """Error PD input edge of each launch, taken from its own data PD input edge.

    At ss an error edge at the top of lrx_eoff's range arrives up to 190 ps after its launch,
    after the next launch of the half, so it is found after the data edge that caused it, as
    in the lane.
    """
    try:
        delays = measure.stage_delays(time, data, error, launches, PERIOD, vdd / 2)
    except measure.MeasureError as error_text:
        raise OffsetError(str(error_text)) from None
    if data_edges is None:
        data_edges = edge_times(time, data, launches, vdd)
    return data_edges + delays


def decisions(time, decision, inputs, own, vdd):
    """The held decision of each launch, read at the next rising PD input of its half.

    own holds each launch's PD input edges (the later of the two), and inputs the half's four
    PD inputs. The hold latch keeps a decision until its half decides again, which happens only
    after the next launch's edges reach that PD, so the first input edge of the half from half
    a period after the own edge reads the launch's own decision. At ss an error edge comes
    after the next launch's data edge, and the last error edge of half B after the tail
    launch's error edges leave the run, so every input of the half counts. The launches must
    be followed by one more launch of the half.
    """
    level = vdd / 2
    own = np.asarray(own, dtype=float)
    if not np.all(np.isfinite(own)):
        raise OffsetError(f"{int(np.count_nonzero(~np.isfinite(own)))} launches lack a PD input edge")
    try:
        rises = np.sort(np.concatenate([measure.crossings(time, wave, level) for wave in inputs]))
        values = np.asarray(decision, dtype=float)
        if values.shape != np.asarray(time).shape:
            raise measure.MeasureError("a decision does not match its time axis")
    except measure.MeasureError as error:
        raise OffsetError(str(error)) from None
    result = np.zeros(own.size, dtype=int)
    for index, edge in enumerate(own):
        later = rises[rises >= edge + PERIOD / 2]
        if later.size == 0 or later[0] >= edge + 1.5 * PERIOD:
            raise OffsetError(f"no launch after the edge at {edge:.4g} s to read the decision at")
        held = float(np.interp(later[0], time, values))
        if abs(held - level) < 0.25 * vdd:
            raise OffsetError(f"decision at {later[0]:.4g} s sits at {held:.3g} V, between the levels")
        result[index] = int(held > level)
    return result


def error_decisions(time, decision, inputs, own, vdd):
    """Error decisions of the launches whose error edges arrived, -1 for the others."""
    own = np.asarray(own, dtype=float)
    result = np.full(own.size, -1, dtype=int)
    arrived = np.isfinite(own)
    if np.any(arrived):
        result[arrived] = decisions(time, decision, inputs, own[arrived], vdd)
    return result


def aperture(time, input_a, input_b, launches, vdd):
    """Time from each launch to the earlier rising PD input of that launch."""
    rises = np.sort(np.concatenate([measure.crossings(time, input_a, vdd / 2),
                                    measure.crossings(time, input_b, vdd / 2)]))
    result = np.empty(len(launches))
    for index, start in enumerate(launches):
        later = rises[(rises >= start) & (rises < start + PERIOD)]
        if later.size == 0:
            raise OffsetError(f"no PD input rises within a period of {start:.4g} s")
        result[index] = later[0] - start
    return result


def evaluate(waves, schedule, vdd, errors_required=True, skip=0):
    """Per seed and half: PD time differences (s), decisions, vrx and pad over each aperture (V).

    In a data deck the error reads only aim the error search, so with errors_required False a
    launch whose error edge is lost gives a nan error time difference and an error decision of
    -1, and the data reads stand; in an error or pattern deck a lost edge fails. The first skip
    launches are not measured and give nan and -1.
    """
    time = waves["time"]
    found = {}
    for seed in schedule.seeds:
        k = f"r{seed}"
        vrx = waves[f"v({k}_vrx_p)"] - waves[f"v({k}_vrx_n)"]
        pad = waves[f"v({k}_pad_p)"] - waves[f"v({k}_pad_n)"]
        for half in HALVES:
            nodes = half_nodes(seed, half)
            launches = launch_times(schedule.count, half)[skip:]
            following = launch_times(schedule.count + 1, half)[skip:]
            data_a, data_b, error_a, error_b = (waves[f"v({nodes[name]})"] for name in slicebench.PD_INPUTS)
            try:
                # the starved stages integrate vrx from the launch to the PD input edge
                edges = launches + aperture(time, data_a, data_b, launches, vdd)
                inputs = (data_a, data_b, error_a, error_b)
                data_edges = [edge_times(time, wave, following, vdd) for wave in (data_a, data_b)]
                error_edges_ab = [error_edges(time, data, error, following, vdd, edges_of_data)
                                  for data, error, edges_of_data in ((data_a, error_a, data_edges[0]),
                                                                     (data_b, error_b, data_edges[1]))]
                found[(seed, half)] = {
                    "dt": checked_differences(data_edges[1] - data_edges[0])[:-1],
                    "d": decisions(time, waves[f"v({k}_d_{half})"], inputs,
                                   np.maximum(*data_edges)[:-1], vdd),
                    # the tail launch's error edges of half B may lie past the end of the run
                    "dt_err": (checked_differences(error_edges_ab[1] - error_edges_ab[0], tail=1)[:-1]
                               if errors_required else (error_edges_ab[1] - error_edges_ab[0])[:-1]),
                    "e": error_decisions(time, waves[f"v({k}_e_{half})"], inputs,
                                         np.maximum(*error_edges_ab)[:-1], vdd),
                    "vrx": np.array([measure.window_mean(time, vrx, start, stop)
                                     for start, stop in zip(launches, edges)]),
                    "pad": np.array([measure.window_mean(time, pad, start, stop)
                                     for start, stop in zip(launches, edges)]),
                }
            except (OffsetError, measure.MeasureError) as error:
                raise OffsetError(f"seed {seed}, half {half}: {error}") from None
            for name, values in found[(seed, half)].items():
                filler = -1 if name in ("d", "e") else np.nan
                found[(seed, half)][name] = np.concatenate([np.full(skip, filler, dtype=values.dtype), values])
    return found


def sign_search(decide, descending=False):
    """Code that a successive search on noise-free decisions ends at, and whether it railed.

    decide(code) is the decision (1 or 0) at that code. From the MSB down each bit is tried;
    a data trim keeps its bit when the decision is 0, because ones rise with the trim code,
    and an error offset keeps it when the decision is 1. A search that went the same way at
    every step ended at a code limit with no change of sign.
    """
    result, kept, cleared = 0, False, False
    for bit in range(7, -1, -1):
        trial = result | (1 << bit)
        keep = bool(decide(trial)) == descending
        if keep:
            result, kept = trial, True
        else:
            cleared = True
    return result, not (kept and cleared)


class Unmeasured(LookupError):
    """The search needs the decision at a code that was not simulated."""

    def __init__(self, code):
        super().__init__(f"code {code} not measured")
        self.code = code


class Search:
    """Decisions and PD time differences of one PD against its code, and its sign search.

    A code that was read decides by the majority of its reads, a tie counting as zeros, as
    the ones-density search does. Any other code decides by its time difference, interpolated
    between the codes read, where that lies clearly outside the bracket of the PD's own
    threshold; near the threshold it must be read.
    """

    def __init__(self, descending=False):
        self.descending = descending
        self.points = {}

    def add(self, codes, differences, decided):
        if not (len(codes) == len(differences) == len(decided)):
            raise OffsetError("codes, time differences and decisions differ in length")
        for code, dt, value in zip(codes, differences, decided):
            if not 0 <= int(code) <= 255 or value not in (0, 1) or not np.isfinite(dt):
                raise OffsetError(f"bad point at code {code}: {dt}, {value}")
            self.points.setdefault(int(code), []).append((float(dt), int(value)))

    def difference(self, code):
        if code not in self.points:
            raise Unmeasured(code)
        return float(np.mean([dt for dt, _ in self.points[code]]))

    def ones(self, code):
        """1 when more than half the reads at a read code are ones, as the search counts them."""
        values = [value for _, value in self.points[code]]
        return int(2 * sum(values) > len(values))

    def estimate(self, code):
        if len(self.points) < 2:
            raise Unmeasured(code)
        return value_at({known: self.difference(known) for known in self.points}, code)

    def bracket(self):
        """Bounds in s of the PD's own threshold, either None where no read lies on that side.

        The threshold lies above the mean time difference of every code decided 0 and at or
        below that of every code decided 1 (ones when input a leads). Where they overlap, the
        bracket spans the overlap.
        """
        zeros = [self.difference(code) for code in self.points if self.ones(code) == 0]
        ones = [self.difference(code) for code in self.points if self.ones(code) == 1]
        low = max(zeros) if zeros else None
        high = min(ones) if ones else None
        if low is not None and high is not None and low > high:
            low, high = high, low
        return low, high

    def decision(self, code):
        if code in self.points:
            return self.ones(code)
        low, high = self.bracket()
        dt = self.estimate(code)
        if high is not None and dt > high + MARGIN:
            return 1
        if low is not None and dt < low - MARGIN:
            return 0
        raise Unmeasured(code)

    def search(self):
        return sign_search(self.decision, self.descending)

    def uncertain(self):
        """Unread codes whose decision the reads so far leave open."""
        low, high = self.bracket()
        if low is None and high is None:
            raise OffsetError("a search has no reads")
        reach = THRESHOLD_PS * 1e-12
        low = high - reach if low is None else low
        high = low + reach if high is None else high
        return [code for code in range(256) if code not in self.points
                and low - MARGIN <= self.estimate(code) <= high + MARGIN]

    def threshold(self):
        low, high = self.bracket()
        if low is None or high is None:
            raise OffsetError("the decisions never change, so the threshold is not bracketed")
        return low, high

    def offset(self, code, shift=0.0):
        """Largest distance in s from the code's time difference, moved by shift, to the
        threshold bracket."""
        dt = self.difference(code) + shift
        low, high = self.threshold()
        return max(abs(dt - low), abs(dt - high))

    def centre(self):
        """Middle of the threshold bracket in s, 0 where the decisions never change."""
        low, high = self.bracket()
        if low is None or high is None:
            return 0.0
        return (low + high) / 2

    def step(self, code):
        """Time-difference step from the code to its upper neighbour (lower one at 255)."""
        other = code + 1 if code < 255 else code - 1
        return abs(self.difference(other) - self.difference(code))


def value_at(known, code):
    """Piecewise-linear value at a code from measured codes, extended by the end slopes."""
    codes = np.array(sorted(known), dtype=float)
    values = np.array([known[int(value)] for value in codes])
    if codes.size == 1:
        return float(values[0])
    if code < codes[0]:
        return float(values[0] + (code - codes[0]) * (values[1] - values[0]) / (codes[1] - codes[0]))
    if code > codes[-1]:
        return float(values[-1] + (code - codes[-1]) * (values[-1] - values[-2]) / (codes[-1] - codes[-2]))
    return float(np.interp(code, codes, values))


def pattern_reads(first, half):
    """Launches of the slow pattern that each half reads.

    The pad moves 58 ps after half B's launch, so half A's first launch of a level sees vrx
    still moving and its second is read, while half B's first launch is clean and its second
    sees the next move.
    """
    return [first + index + (1 if half == "a" else 0) for index in range(0, len(PATTERN), 2)]


def input_referred_mv(seconds, slice_ps_per_v, front_end_gain):
    if not slice_ps_per_v > 0 or not front_end_gain > 0:
        raise OffsetError(f"gains {slice_ps_per_v} ps/V and {front_end_gain} V/V cannot refer an offset")
    return abs(seconds) * 1e12 / slice_ps_per_v / front_end_gain * 1000


def worst(rows):
    """The row with the largest value: rows are (value, label)."""
    if not rows:
        raise OffsetError("nothing to take the worst of")
    values = [value for value, _ in rows]
    if not all(np.isfinite(values)):
        raise OffsetError("a figure is not finite")
    return max(rows, key=lambda row: row[0])


def slice_gain(dt, vrx, levels):
    """ps/V of vrx from the reads at positive and negative pad levels."""
    dt, vrx, levels = (np.asarray(values, dtype=float) for values in (dt, vrx, levels))
    high, low = levels > 0, levels < 0
    if not np.any(high) or not np.any(low):
        raise OffsetError("the gain needs reads at both signs of the pad level")
    swing = vrx[high].mean() - vrx[low].mean()
    if not swing > 1e-3:
        raise OffsetError(f"vrx moves by {swing * 1000:.3g} mV between the pad levels")
    gain = (dt[high].mean() - dt[low].mean()) / swing * 1e12
    if not gain > 0:
        raise OffsetError(f"the slice gain {gain:.3g} ps/V is not positive")
    return gain


def disagreements(data, error):
    """Error decisions against data decisions, over the launches whose error edges arrived."""
    data, error = np.asarray(data), np.asarray(error)
    if data.shape != error.shape or data.size == 0:
        raise OffsetError("data and error decisions differ in count")
    arrived = error >= 0
    return int(np.count_nonzero(data[arrived] != error[arrived]))


# ------------------------------------------------------------------------------------------
# search planning
# ------------------------------------------------------------------------------------------
def needed(search, assumed=None):
    """The next code the search needs read, given assumed decisions, or None once it has ended.

    An ended search has every trial decided, its end code read and, unless it railed, the
    code above it, so that the step at the end code is known.
    """
    assumed = assumed or {}

    def decide(code):
        return assumed[code] if code in assumed else search.decision(code)

    try:
        code, railed = sign_search(decide, search.descending)
    except Unmeasured as missing:
        return missing.code
    for wanted in [code] + ([] if railed else [code + 1]):
        if wanted not in search.points and wanted not in assumed:
            return wanted
    return None


def chance_of_one(search, code):
    """Chance that an unread code decides 1, with the PD's own threshold spread evenly over its
    bracket, or THRESHOLD_PS beyond the reads where the decisions never changed."""
    try:
        dt = search.estimate(code)
    except Unmeasured:
        return 0.5
    low, high = search.bracket()
    reach = THRESHOLD_PS * 1e-12
    low = high - reach if low is None else low
    high = low + reach if high is None else high
    if high <= low:
        return float(dt > low)
    return float(np.clip((dt - low) / (high - low), 0.0, 1.0))


def plan(search, width):
    """Up to width codes to read next: the codes the search asks for, most likely path first.

    Each unread code that the search meets splits it on its decision. The paths are followed in
    order of their chance, so that one deck settles the next two or three trials of the
    successive search where the decisions are most likely to take it.
    """
    wanted, paths = [], [(1.0, {})]
    while paths and len(wanted) < width:
        paths.sort(key=lambda path: -path[0])
        chance, assumed = paths.pop(0)
        code = needed(search, assumed)
        if code is None:
            continue
        if code not in wanted:
            wanted.append(code)
        one = chance_of_one(search, code)
        paths += [(chance * one, {**assumed, code: 1}), (chance * (1 - one), {**assumed, code: 0})]
    return sorted(wanted)


def first_launch_error(codes, differences, calibrating):
    """Largest distance in s of a first launch after a change of code from its settled reads."""
    codes = np.asarray(codes)
    reads = set(settled(codes, calibrating))
    worst_error, start = 0.0, 0
    for index in range(1, codes.size + 1):
        if index < codes.size and codes[index] == codes[start] and calibrating[index] == calibrating[start]:
            continue
        inside = [read for read in range(start + 1, index) if read in reads]
        # the first launch of a deck follows the operating point, not a code
        if start > 0 and inside:
            worst_error = max(worst_error, abs(differences[start] - np.mean(differences[inside])))
        start = index
    return worst_error


# ------------------------------------------------------------------------------------------
# referral to vrx and to the pad
# ------------------------------------------------------------------------------------------
def code_moves(front_ends, seeds):
    """Largest move of the front ends' offset at vrx in mV, between CTLE codes 0 and 15 at
    gain codes 0 and 7, and between gain codes 0 and 7 at CTLE codes 0 and 15."""
    ctle = max(abs(front_ends[((15, gain), seed)]["vrx_mv"] - front_ends[((0, gain), seed)]["vrx_mv"])
               for gain in (0, 7) for seed in seeds)
    gain = max(abs(front_ends[((code, 7), seed)]["vrx_mv"] - front_ends[((code, 0), seed)]["vrx_mv"])
               for code in CTLE_CODES for seed in seeds)
    return ctle, gain


def base_of(setting, searched):
    """The searched setting whose calibration serves a setting: its own, or the one of the
    same CTLE code and nearest gain code, or BASE."""
    if setting in searched:
        return setting
    same = [entry for entry in searched if entry[0] == setting[0]]
    if not same:
        return BASE
    return min(same, key=lambda entry: abs(entry[1] - setting[1]))


def shifted_residual(search, code, railed, shift):
    """Residual in s at the end code with the offset at vrx moved by shift (in s at the PD).

    The slice sees the front end only through vrx at idle, so a code that moves only the front
    end's DC offset moves the PD time difference by the slice gain times that move.
    """
    if railed:
        return abs(search.difference(code) + shift)
    return search.offset(code, shift)


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise OffsetError("a spread needs two finite values or more")
    return float(np.std(values, ddof=1))


def figures_of(searches, front_ends, slice_gains, searched, seeds):
    """Residual and untrimmed offset at the pad, per gain code and at the extreme codes, and the
    untrimmed offset at vrx split into the front end's part and the slice's part."""
    per_setting, untrimmed, steps, rows, limits = {}, [], [], [], 0
    total_vrx, front_vrx, slice_vrx, total_ps, front_ps, slice_ps = [], [], [], [], [], []
    for seed in seeds:
        for half in HALVES:
            gain_ps = slice_gains[(seed, half)]
            for setting in searched:
                search = searches[(setting, seed, half)]
                code, railed = search.search()
                limits += int(railed)
                scale = (gain_ps, front_ends[(setting, seed)]["gain"])
                if not railed:
                    steps.append((input_referred_mv(search.step(code), *scale), (seed, half, setting)))
                rows.append(f"# seed {seed:2d} half {half} CTLE {setting[0]:2d} gain {setting[1]}: trim {code:3d}"
                            f"{' (limit)' if railed else ''}, slice {gain_ps:.1f} ps/V, "
                            f"front end {scale[1]:.4f} V/V")
            for setting in GAIN_SETTINGS:
                base = base_of(setting, searched)
                search = searches[(base, seed, half)]
                code, railed = search.search()
                move_mv = front_ends[(setting, seed)]["vrx_mv"] - front_ends[(base, seed)]["vrx_mv"]
                shift = gain_ps * move_mv * 1e-15
                value = input_referred_mv(shifted_residual(search, code, railed, shift), gain_ps,
                                          front_ends[(setting, seed)]["gain"])
                per_setting.setdefault(setting, []).append((value, (seed, half)))
                if setting[1] == 0:
                    before = input_referred_mv(shifted_residual(search, RESET_CODE, railed, shift), gain_ps,
                                               front_ends[(setting, seed)]["gain"])
                    untrimmed.append((before, (seed, half, setting[0])))
            base_search = searches[(BASE, seed, half)]
            at_vrx = (base_search.difference(RESET_CODE) - base_search.centre()) * 1e12 / gain_ps * 1000
            front = front_ends[(BASE, seed)]["vrx_mv"]
            total_vrx.append(at_vrx)
            front_vrx.append(front)
            slice_vrx.append(at_vrx - front)
            total_ps.append(at_vrx * gain_ps / 1000)
            front_ps.append(front * gain_ps / 1000)
            slice_ps.append((at_vrx - front) * gain_ps / 1000)
            base_code = base_search.search()[0]
            rows.append(f"# seed {seed:2d} half {half}: untrimmed {at_vrx:7.2f} mV at vrx ({front:6.2f} front end), "
                        f"residual at gain 0 {worst(per_setting[(0, 0)][-1:])[0]:5.2f} mV, trim {base_code:3d}")
    worst_residual = max((worst(per_setting[(code, 0)]) for code in CTLE_CODES), key=lambda row: row[0])
    figures = {"residual_mv": worst_residual[0]}
    figures["untrimmed_mv"] = worst(untrimmed)[0]
    for gain_code in GAIN_CODES:
        figures[f"residual_mv_gain{gain_code}"] = max(worst(per_setting[setting])[0] for setting in GAIN_SETTINGS
                                                      if setting[1] == gain_code)
    for setting in EXTREMES:
        label = "residual" if setting in searched else "residual_dcshift"
        figures[f"{label}_mv_c{setting[0]}g{setting[1]}"] = worst(per_setting[setting])[0]
    figures.update({
        "worst_seed": worst_residual[1][0],
        "worst_half_b": int(worst_residual[1][1] == "b"),
        "trim_step_mv": worst(steps)[0] if steps else float("nan"),
        "search_limits": limits,
        "untrimmed_sigma_vrx_mv": sigma(total_vrx),
        "untrimmed_front_end_sigma_vrx_mv": sigma(front_vrx),
        "untrimmed_slice_sigma_vrx_mv": sigma(slice_vrx),
        "untrimmed_sigma_ps": sigma(total_ps),
        "untrimmed_front_end_sigma_ps": sigma(front_ps),
        "untrimmed_slice_sigma_ps": sigma(slice_ps),
    })
    return figures, rows


# ------------------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------------------
WIDTH = 4                # codes a search deck reads for each PD, each held HOLD launches
FIRST = (100, 170, RESET_CODE)     # reset code last, so that the slow pattern reads at it
ERROR_FIRST = (104, 152, RESET_CODE)
THRESHOLD_PS = 2.0       # reach of a PD's own threshold beyond its reads on one side only
MARGIN = 0.05e-12        # an unread code decides by its time difference this far from the bracket
PATTERN_MV = 100         # open-circuit differential of the slow pattern, about 50 mV at the pad
PATTERN = (1, 1, -1, -1)  # each level held two launches, one of them read in each half
ROUNDS = 8               # search decks of one PD after its first


class Job:
    def __init__(self, name, setting, schedule, kind, pattern_at=None):
        self.name = name
        self.setting = setting
        self.schedule = schedule
        self.kind = kind
        self.pattern_at = pattern_at
        self.seed = schedule.seeds[0]
        self.opened = False

    def open(self):
        """One launch more ahead of the deck, for an operating point with ck0 held high: its
        launch is lost, and the launch after it is not read either."""
        self.schedule = self.schedule.opened()
        self.pattern_at = None if self.pattern_at is None else self.pattern_at + 1
        self.opened = True


class Bench:
    def __init__(self, workdir, header, cells, vdd, seeds=SEEDS, processes=2, errors=False):
        self.workdir = Path(workdir)
        self.header = header
        self.cells = library(cells + "\n" + (ROOT / "spice" / "lrx_half.sp").read_text())
        self.vdd = vdd
        self.seeds = tuple(seeds)
        self.processes = processes
        self.errors = errors
        self.runs = 0
        self.lost_error_edges = 0
        self.clock_high_seeds = {}
        self.lock = threading.Lock()

    # ---- decks ----
    def front_end(self, seed):
        name = f"frontend_s{seed}"
        log = spice.run(dc_netlist(self.header, self.cells, [seed], self.vdd, name), self.workdir, name)
        if f"{name}_complete = 1" not in log:
            raise spice.SpiceError(f"run {name} did not reach its end; see {self.workdir}/{name}.log")
        return front_end_figures(log, [seed])

    def front_ends(self):
        """Each seed's front end in a deck of its own. Every point of the sweep and every AC
        analysis needs gmin stepping, whose cost grows faster than the deck: twelve front ends in
        one deck took about 6 CPU s a point, one front end 0.2 s."""
        table = {}
        with ThreadPoolExecutor(max_workers=self.processes) as pool:
            for part in pool.map(self.front_end, self.seeds):
                table.update(part)
        return table

    def deck(self, job):
        name = job.name
        # The operating point can fail under KLU (twelve receivers at tt), and with either
        # solver where a PD's hold latch and arbiter sit near their balance with ck0 low (seed 2
        # at tt, half A's data PD); holding ck0 high for the operating point then solves it,
        # but leaves half A's first launch without its reset, so that deck opens one launch early.
        # Seed 5 at ff needed both clocks held high. A seed that needed a clock held high once
        # needs it in every deck, so it starts there.
        attempts = [(True, ()), (True, ("ck0",)), (False, ()), (False, ("ck0",)), (True, ("ck0", "ck180")),
                    (False, ("ck0", "ck180"))]
        if job.seed in self.clock_high_seeds:
            held = self.clock_high_seeds[job.seed]
            attempts = [(True, held), (False, held)] + [entry for entry in attempts if entry[1] != held]
        for attempt, (klu, clock_high) in enumerate(attempts):
            if clock_high and not job.opened:
                job.open()
            try:
                log = spice.run(netlist(self.header, self.cells, job.setting, job.schedule, name, klu=klu,
                                        clock_high=clock_high), self.workdir, name)
                if clock_high:
                    with self.lock:
                        self.clock_high_seeds[job.seed] = clock_high
                break
            except spice.SpiceError:
                if attempt == len(attempts) - 1:
                    raise
        schedule = job.schedule
        if f"{name}_complete = 1" not in log:
            raise spice.SpiceError(f"run {name} did not reach its end; see {self.workdir}/{name}.log")
        waves = read_waves(self.workdir / f"{name}.dat", saved(schedule.seeds), schedule.stop())
        try:
            found = evaluate(waves, schedule, self.vdd, errors_required=job.kind in ("error", "pattern"),
                             skip=int(job.opened))
        except OffsetError as error:
            if job.kind != "error":
                raise
            # an error window whose error edges are lost ends that seed's error search
            return {"lost": f"{name}: {error}"}
        with self.lock:
            for entry in found.values():
                self.lost_error_edges += int(np.count_nonzero(~np.isfinite(entry["dt_err"][1:])))
        return found

    def name(self, label):
        self.runs += 1
        return f"{label}{self.runs}"

    # ---- jobs ----
    def data_job(self, setting, seed, plans, pattern=False):
        """A deck holding each planned code of both halves HOLD launches, then the slow
        pattern at the last code where asked."""
        length = max(len(codes) for codes in plans.values())
        extra = len(PATTERN) if pattern else 0
        schedule = Schedule([seed], length * HOLD + extra)
        for half in HALVES:
            codes = list(plans[half]) + [plans[half][-1]] * (length - len(plans[half]))
            schedule.codes[seed][f"trim_{half}"][:] = held(codes) + [codes[-1]] * extra
        if pattern:
            schedule.cal[length * HOLD:] = False
            schedule.pad_mv[length * HOLD:] = np.array(PATTERN) * PATTERN_MV
        label = f"trim_c{setting[0]}g{setting[1]}_s{seed}_"
        return Job(self.name(label), setting, schedule, "data", length * HOLD if pattern else None)

    def error_job(self, seed, trims, plans):
        """An error window of one seed under the calibration short, the data trims found."""
        length = max(len(codes) for codes in plans.values())
        schedule = Schedule([seed], length * HOLD)
        for half in HALVES:
            codes = list(plans[half]) + [plans[half][-1]] * (length - len(plans[half]))
            schedule.codes[seed][f"trim_{half}"][:] = trims[half]
            schedule.codes[seed][f"err_{half}"][:] = held(codes)
        return Job(self.name(f"error_s{seed}_"), BASE, schedule, "error")

    def pattern_job(self, seed, trims, errors, lost=False):
        """The slow pattern of one seed at its found trims and error codes, cal_en cleared."""
        schedule = Schedule([seed], HOLD + len(PATTERN))
        schedule.cal[HOLD:] = False
        schedule.pad_mv[HOLD:] = np.array(PATTERN) * PATTERN_MV
        for half in HALVES:
            schedule.codes[seed][f"trim_{half}"][:] = trims[half]
            schedule.codes[seed][f"err_{half}"][:] = errors[half]
        return Job(self.name(f"{'lost' if lost else ''}pattern_s{seed}_"), BASE, schedule,
                   "lostpattern" if lost else "pattern", HOLD)

    # ---- reads ----
    def absorb_data(self, found, job, searches):
        schedule = job.schedule
        for (seed, half), entry in found.items():
            trims = schedule.codes[seed][f"trim_{half}"]
            reads = require_settled(trims, opened_reads(trims, schedule.cal, job.opened), schedule.cal)
            searches[(job.setting, seed, half)].add(trims[reads], entry["dt"][reads], entry["d"][reads])
            self.first_launch = max(self.first_launch, first_launch_error(trims, entry["dt"], schedule.cal))
            self.vrx_reads.setdefault((job.setting, seed), []).extend(entry["vrx"][reads])
            if job.pattern_at is not None:
                self.absorb_gain(entry, job, seed, half)

    def absorb_gain(self, entry, job, seed, half):
        picked = pattern_reads(job.pattern_at, half)
        levels = np.array(PATTERN)[[index - job.pattern_at for index in picked]]
        gain = slice_gain(entry["dt"][picked], entry["vrx"][picked], levels)
        total = (entry["dt"][picked][levels > 0].mean() - entry["dt"][picked][levels < 0].mean()) * 1e12 / (
            entry["pad"][picked][levels > 0].mean() - entry["pad"][picked][levels < 0].mean())
        self.slice_gains[(seed, half)] = gain
        self.gain_checks.append(abs(total / (gain * self.front[(job.setting, seed)]["gain"]) - 1) * 100)
        return picked, levels

    def absorb_error(self, found, job, errors):
        schedule = job.schedule
        for (seed, half), entry in found.items():
            codes = schedule.codes[seed][f"err_{half}"]
            reads = require_settled(codes, opened_reads(codes, schedule.cal, job.opened), schedule.cal)
            errors[(seed, half)].add(codes[reads], entry["dt_err"][reads], entry["e"][reads])

    def absorb_pattern(self, found, job):
        for (seed, half), entry in found.items():
            picked, levels = self.absorb_gain(entry, job, seed, half)
            self.disagree += disagreements(entry["d"][picked], entry["e"][picked])
            self.data_wrong += int(np.count_nonzero(entry["d"][picked] != (levels > 0)))

    # ---- searches ----
    def run(self):
        """Front ends at DC, then every seed's searches, one receiver a deck, two decks at once.

        Each seed moves on as soon as its own deck has been read: a first deck of three spread
        codes and the slow pattern, then decks of the codes that the successive search may ask
        for next, until every search has ended.
        """
        self.started = clock.time()
        self.first_launch, self.vrx_reads, self.slice_gains, self.gain_checks = 0.0, {}, {}, []
        self.disagree, self.data_wrong = 0, 0
        self.front = self.front_ends()
        moves = code_moves(self.front, self.seeds)
        self.one_calibration = max(moves) <= MOVE_MV
        searched = (BASE,) if self.one_calibration else EXTREMES
        searches = {(setting, seed, half): Search() for setting in searched for seed in self.seeds
                    for half in HALVES}
        errors = {(seed, half): Search(descending=True) for seed in self.seeds for half in HALVES}
        decks = {(setting, seed): 0 for setting in searched for seed in self.seeds}
        error_decks = {seed: 0 for seed in self.seeds}
        lost, patterns = {}, set()

        def following(job, found):
            seed = job.seed
            if job.kind == "data":
                plans = {half: plan(searches[(job.setting, seed, half)], WIDTH) for half in HALVES}
                if any(plans.values()):
                    decks[(job.setting, seed)] += 1
                    if decks[(job.setting, seed)] > ROUNDS:
                        raise OffsetError(f"seed {seed} at CTLE {job.setting[0]}, gain {job.setting[1]} "
                                          f"did not end in {ROUNDS} decks after its first")
                    for half in HALVES:
                        plans[half] = plans[half] or [searches[(job.setting, seed, half)].search()[0]]
                    return [self.data_job(job.setting, seed, plans)]
                if not self.errors or job.setting != BASE:
                    return []
                trims = {half: searches[(BASE, seed, half)].search()[0] for half in HALVES}
                return [self.error_job(seed, trims, {half: list(ERROR_FIRST) for half in HALVES})]
            trims = {half: searches[(BASE, seed, half)].search()[0] for half in HALVES}
            if job.kind == "error":
                if "lost" in found:
                    lost[seed] = found["lost"]
                    aimed = {half: int(job.schedule.codes[seed][f"err_{half}"][-1]) for half in HALVES}
                    return [self.pattern_job(seed, trims, aimed, lost=True)]
                plans = {half: plan(errors[(seed, half)], WIDTH) for half in HALVES}
                if any(plans.values()):
                    error_decks[seed] += 1
                    if error_decks[seed] > ROUNDS:
                        raise OffsetError(f"the error search of seed {seed} did not end in {ROUNDS} decks")
                    for half in HALVES:
                        plans[half] = plans[half] or [errors[(seed, half)].search()[0]]
                    return [self.error_job(seed, trims, plans)]
                return [self.pattern_job(seed, trims, {half: errors[(seed, half)].search()[0] for half in HALVES})]
            return []

        first = [self.data_job(setting, seed, {half: list(FIRST) for half in HALVES}, pattern=setting == BASE)
                 for seed in self.seeds for setting in searched]
        with ThreadPoolExecutor(max_workers=self.processes) as pool:
            running = {pool.submit(self.deck, job): job for job in first}
            while running:
                done = next(iter(wait_first(running)))
                job = running.pop(done)
                found = done.result()
                if job.kind == "data":
                    self.absorb_data(found, job, searches)
                elif job.kind == "error" and "lost" not in found:
                    self.absorb_error(found, job, errors)
                elif job.kind in ("pattern", "lostpattern"):
                    self.absorb_pattern(found, job)
                    patterns.add(job.seed)
                for next_job in following(job, found):
                    running[pool.submit(self.deck, next_job)] = next_job

        figures, rows = figures_of(searches, self.front, self.slice_gains, searched, self.seeds)
        moves_mv = code_moves(self.front, self.seeds)
        gain_zero = min(self.front[(BASE, seed)]["gain"] for seed in self.seeds)
        agreement = max(abs(np.mean(values) * 1000 - self.front[(setting, seed)]["vrx_mv"])
                        for (setting, seed), values in self.vrx_reads.items())
        figures.update({
            "code_move_ctle_vrx_mv": moves_mv[0],
            "code_move_gain_vrx_mv": moves_mv[1],
            "code_move_ctle_input_mv": moves_mv[0] / gain_zero,
            "code_move_gain_input_mv": moves_mv[1] / gain_zero,
            "one_calibration": int(self.one_calibration),
            "dc_against_transient_vrx_mv": agreement,
            "first_launch_error_ps": self.first_launch * 1e12,
            "slice_gain_min_ps_per_v": min(self.slice_gains.values()),
            "front_end_gain_g0": float(np.median([self.front[(BASE, seed)]["gain"] for seed in self.seeds])),
            "front_end_gain_g7": float(np.median([self.front[((0, 7), seed)]["gain"] for seed in self.seeds])),
            "gain_check_pct": max(self.gain_checks),
            "search_error_edges_lost": self.lost_error_edges,
        })
        if self.errors:
            if patterns != set(self.seeds):
                raise OffsetError(f"the slow pattern did not run for seeds {sorted(set(self.seeds) - patterns)}")
            ended = [errors[(seed, half)].search() for seed in self.seeds if seed not in lost for half in HALVES]
            figures.update({
                "error_data_disagree": self.disagree,
                "pattern_data_errors": self.data_wrong,
                "error_limits": sum(1 for _, railed in ended if railed),
                "error_windows_lost": len(lost),
            })
            rows += [f"# seed {seed:2d}: error window lost, {text}" for seed, text in sorted(lost.items())]
            for seed in self.seeds:
                if seed not in lost:
                    rows.append(f"# seed {seed:2d}: error codes " + ", ".join(
                        f"{half} {errors[(seed, half)].search()[0]:3d}" for half in HALVES))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        figures["decks"] = self.runs + 1
        figures["cpu_s"] = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
        figures["wall_s"] = clock.time() - self.started
        return figures, rows


def wait_first(running):
    return wait(list(running), return_when=FIRST_COMPLETED)[0]


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="fixed-seed offset, trim search and residual offset")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--seeds", type=int, nargs="*", default=list(SEEDS))
    parser.add_argument("--processes", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--errors", action="store_true",
                        help="also calibrate the error PDs and check error against data decisions")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "offset")
    try:
        corner = corners.from_environment()
        header, cells = spice.sources_of_netlist(characterise.CELLS)
        bench = Bench(workdir, header, cells, corner.vdd, seeds=args.seeds, processes=args.processes,
                      errors=args.errors)
        figures, rows = bench.run()
    except (OSError, ValueError, KeyError, spice.SpiceError, characterise.CharacteriseError,
            measure.MeasureError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"# seeds {' '.join(str(seed) for seed in args.seeds)}, sigma {SIGMA_V * 1000:g} mV / sqrt(nfin), "
          f"calibrated at CTLE {BASE[0]} and gain {BASE[1]}"
          f"{'' if bench.one_calibration else ' and at every extreme code'}, {bench.runs + 1} runs")
    for row in rows:
        print(row)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
