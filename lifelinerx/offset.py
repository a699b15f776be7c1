# ------------------------------------------------------------------------------------------
# offset.py   fixed-seed mismatch, trim calibration and residual offset
# ------------------------------------------------------------------------------------------
import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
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
MAX_STEP = 2e-12         # as the lane (design notes, 4.1)
TX_CM = 0.35
TX_PAD = 150e-15
AC_HZ = 10e6             # low-frequency gain, as the ctle bench: far above the 80 kHz coupling corner

# mismatch: a threshold offset a device, sigma 30 mV / sqrt(nfin), one fixed seed a die
SIGMA_V = 0.030
SEEDS = tuple(range(1, 13))
CTLE_CODES = (0, 15)
GAIN_CODE = 0            # lowest gain step, where the input-referred trim step is largest
TAP_CODE = 32
RESET_CODE = 128
HALVES = ("a", "b")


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
    deck that places the same tree.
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


def launch_times(count, half):
    return DELAY + PERIOD * np.arange(count) + (PERIOD / 2 if half == "b" else 0.0)


def stepped_pwl(values, half, unit="vdd", at=TRIM_AT):
    """PWL text holding values[k] at launch k of the half, moving at the given phase before it."""
    offset = PERIOD / 2 if half == "b" else 0.0
    values = [float(value) for value in values]
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        moment = DELAY + offset + (index - 1 + at) * PERIOD
        points += [(moment, values[index - 1]), (moment + LEVEL_EDGE, values[index])]
    if unit:
        return "pwl(" + " ".join(f"{time!r} {{{value!r}*{unit}}}" for time, value in points) + ")"
    return "pwl(" + " ".join(f"{time!r} {value!r}" for time, value in points) + ")"


def code_sources(name, codes, half, at):
    lines = []
    for bit in range(8):
        values = [float((int(code) >> bit) & 1) for code in codes]
        if all(value == values[0] for value in values):
            lines.append(f"v{name}{bit} {name}{bit} 0 {'{vdd}' if values[0] else '0'}")
        else:
            lines.append(f"v{name}{bit} {name}{bit} 0 {stepped_pwl(values, half, at=at)}")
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
    """cal_en as scheduled; 0 at DC, so that the AC analysis sees the open input."""
    values = [1.0 if value else 0.0 for value in schedule.cal]
    return [f"vcal cal_en 0 dc 0 {stepped_pwl(values, 'a', at=PAD_STEP_AT)}"]


# ------------------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------------------
def half_nodes(seed, half):
    return {node: f"xr{seed}h{half}.{node}" for node in slicebench.PD_INPUTS}


def receiver(seed, names):
    """One receiver as in lrx_rx up to the decisions, each block its own mismatch copy.

    The deserialiser is represented by its flip-flops on the four decisions, as in the loop
    bench.
    """
    k = f"r{seed}"
    taps = " ".join(f"w1_{bit}" for bit in range(6)) + " " + " ".join(f"w2_{bit}" for bit in range(6))
    lines = [
        f"* receiver of seed {seed}",
        f"rtxp{k} tx_p {k}_pad_p 50",
        f"rtxn{k} tx_n {k}_pad_n 50",
        f"ctxp{k} {k}_pad_p 0 {TX_PAD!r}",
        f"ctxn{k} {k}_pad_n 0 {TX_PAD!r}",
        f"rck0{k} ck0_src {k}_ck0_in 100",
        f"rck180{k} ck180_src {k}_ck180_in 100",
        f"x{k}term {k}_pad_p {k}_pad_n {k}_in_p {k}_in_n cal_en gain0 gain1 gain2 vdd 0 {names['lrx_term']}",
        f"x{k}ctle {k}_in_p {k}_in_n {k}_ctle_p {k}_ctle_n ctle0 ctle1 ctle2 ctle3 vdd 0 {names['lrx_ctle']}",
        f"x{k}tia {k}_ctle_p {k}_ctle_n {k}_vrx_p {k}_vrx_n vdd 0 {names['lrx_tia']}",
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
    for net, load, note in (("in_p", 0.6, "3 um"), ("in_n", 0.6, "3 um"), ("ctle_p", 0.6, "3 um"),
                            ("ctle_n", 0.6, "3 um"), ("vrx_p", 4, "20 um"), ("vrx_n", 4, "20 um"),
                            ("ck0", 6, "30 um"), ("ck180", 6, "30 um")):
        lines.append(f"cw{k}{net} {k}_{net} 0 {{{load}f*wire_scale*cap_scale}}   $ {note}, as lrx_rx")
    return lines


def mismatch_copies(cells, seed):
    """Renamed copies of every block of one receiver, with the seed's threshold offsets."""
    draw = Mismatch(cells, seed)
    k = f"r{seed}"
    names = {name: draw.copy(name, f"{name}_{k}") for name in ("lrx_term", "lrx_ctle", "lrx_tia", "lrx_clkbuf")}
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


def netlist(header, cells, ctle_code, schedule, name, ac=True, klu=True):
    """One deck of every seed of the schedule at one CTLE code, gain code 0, taps at 32."""
    blocks, lines, probes = [], [], []
    for seed in schedule.seeds:
        names, draw = mismatch_copies(cells, seed)
        blocks += draw.blocks
        lines += receiver(seed, names)
        k = f"r{seed}"
        for half in HALVES:
            lines += code_sources(f"{k}_trim_{half}", schedule.codes[seed][f"trim_{half}"], half, TRIM_AT)
            lines += code_sources(f"{k}_err_{half}", schedule.codes[seed][f"err_{half}"], half, ERROR_AT)
        probes += [
            f"let g{k} = mag((v({k}_vrx_p) - v({k}_vrx_n)) / (v({k}_pad_p) - v({k}_pad_n)))",
            f'echo "{k}.fe_gain = $&g{k}"',
        ]
    codes = []
    for bit in range(4):
        codes.append(f"vctle{bit} ctle{bit} 0 {'{vdd}' if (ctle_code >> bit) & 1 else '0'}")
    for bit in range(3):
        codes.append(f"vgain{bit} gain{bit} 0 {'{vdd}' if (GAIN_CODE >> bit) & 1 else '0'}")
    for bit in range(6):
        codes.append(f"vw1_{bit} w1_{bit} 0 {'{vdd}' if (TAP_CODE >> bit) & 1 else '0'}")
        codes.append(f"vw2_{bit} w2_{bit} 0 {'{vdd}' if (TAP_CODE >> bit) & 1 else '0'}")
    text = "\n".join([
        f"* LifelineRx offset bench, CTLE code {ctle_code}, gain code {GAIN_CODE}, seeds "
        + " ".join(str(seed) for seed in schedule.seeds),
        header,
        ".param wire_scale=1",
        "* switched-off bank plates and dynamic flip-flop nodes float at DC",
        ".options rshunt=1e9" + (" klu" if klu else ""),
        *blocks,
        "",
        "vdd vdd 0 {vdd}",
        *slicebench.clock_sources(),
        *driver_sources(schedule),
        *cal_source(schedule),
        *codes,
        "",
        *lines,
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved(schedule.seeds)),
        *([f"ac lin 1 {AC_HZ!r} {AC_HZ!r}", *probes] if ac else []),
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
    return text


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


def evaluate(waves, schedule, vdd, errors_required=True):
    """Per seed and half: PD time differences (s), decisions, vrx and pad over each aperture (V).

    In a data deck the error reads only aim the error search, so with errors_required False a
    launch whose error edge is lost gives a nan error time difference and an error decision of
    -1, and the data reads stand; in an error or pattern deck a lost edge fails.
    """
    time = waves["time"]
    found = {}
    for seed in schedule.seeds:
        k = f"r{seed}"
        vrx = waves[f"v({k}_vrx_p)"] - waves[f"v({k}_vrx_n)"]
        pad = waves[f"v({k}_pad_p)"] - waves[f"v({k}_pad_n)"]
        for half in HALVES:
            nodes = half_nodes(seed, half)
            launches = launch_times(schedule.count, half)
            following = launch_times(schedule.count + 1, half)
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

    def offset(self, code):
        """Largest distance in s from the code's time difference to the threshold bracket."""
        dt = self.difference(code)
        low, high = self.threshold()
        return max(abs(dt - low), abs(dt - high))

    def step(self, code):
        """Time-difference step from the code to its upper neighbour (lower one at 255)."""
        other = code + 1 if code < 255 else code - 1
        return abs(self.difference(other) - self.difference(code))


def asked(search):
    """The code whose decision the search needs next, or None when it has ended.

    An ended search has its end code read and, unless it railed, the code above it, so that
    the step at the end code is known.
    """
    try:
        code, railed = search.search()
        search.difference(code)
        if not railed:
            search.step(code)
        return None
    except Unmeasured as missing:
        return missing.code


def to_read(search):
    """Codes a search still needs read, none when it has ended: the code it asks for and the
    unread codes whose decision the reads so far leave open."""
    code = asked(search)
    return [] if code is None else sorted(set(search.uncertain()) | {code})


def probes(codes, count, fine):
    """Codes to read next: a wide gap gets count codes spread over it and read once, a
    narrow one up to fine codes read twice each.

    Each half's own decision moves its next time difference through tap 2 and the other
    half's tap 1, so near the threshold the decisions can alternate; two reads of a code
    then count as the ones-density search would.
    """
    codes = sorted(codes)
    if not codes:
        raise OffsetError("no code to read")
    if len(codes) <= fine:
        return [code for code in codes for _ in range(2)]
    if len(codes) <= count:
        return codes
    return [codes[int(round(index))] for index in np.linspace(0, len(codes) - 1, count)]


def including(plan, code):
    """The plan with the code in it: where the spread left it out, it takes the nearest read.

    On a trim whose time difference is not monotonic (trim-range-ss) the open codes can move
    from round to round, and a spread that missed the code the search needs next would leave
    the search where it was.
    """
    plan = list(plan)
    if code is None or code in plan:
        return plan
    plan[int(np.argmin([abs(value - code) for value in plan]))] = code
    return plan


def window(centre, width):
    """width codes from one below the centre, kept inside the 8-bit range."""
    first = int(np.clip(centre - 1, 0, 256 - width))
    return list(range(first, first + width))


def widened(codes, width):
    """A few codes to read, filled up to a window of width codes from one below the lowest.

    Where a half's decisions alternate near its threshold (note 7.4 of the design notes), each
    read of a code can leave the search one code further on, so a run that read only the codes
    asked for would move one code a round; the window reads the codes the search can ask next.
    """
    codes = sorted(set(int(code) for code in codes))
    if not codes or len(codes) > width:
        return codes
    filled = sorted(set(codes) | set(window(codes[0], width)))
    return filled if len(filled) <= width else codes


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


def code_for(known, target):
    """Code (0 to 255) at which a straight line fitted to the measured values meets the target."""
    if len(known) < 2:
        raise OffsetError("two measured codes are needed to aim a code")
    codes = np.array(sorted(known), dtype=float)
    values = np.array([known[int(value)] for value in codes])
    slope, intercept = np.polyfit(codes, values, 1)
    if slope == 0:
        raise OffsetError("the measured values do not move with the code")
    return int(np.clip(np.round((target - intercept) / slope), 0, 255))


def threshold_targets(reads, count, reach):
    """Time differences (s) spread over the still-open bracket of a PD's own threshold."""
    zeros = [dt for dt, value in reads if value == 0]
    ones = [dt for dt, value in reads if value == 1]
    low = max(max(zeros, default=-reach), -reach)
    high = min(min(ones, default=reach), reach)
    if low > high:
        low, high = high, low
    return list(np.linspace(low, high, count + 2)[1:-1])


def aim_error(data_search, trim, reads, steps):
    """First error window and pattern code from the threshold bracket and the error steps.

    The error PD's time difference is the data PD's at the found trim plus the error stage's
    own difference, which the probes of the data passes measured at several error codes.
    """
    zeros = [dt for dt, value in reads if value == 0]
    ones = [dt for dt, value in reads if value == 1]
    threshold = (max(zeros) + min(ones)) / 2 if zeros and ones else 0.0
    known = {code: float(np.mean(values)) for code, values in steps.items()}
    centre = code_for(known, threshold - data_search.difference(trim))
    return [code for code in window(centre, ERROR_WIDTH) for _ in range(2)], centre


def next_aim(search, aim):
    """The next error window and pattern code once a window has been read."""
    codes = to_read(search)
    if not codes:
        return aim[0], search.search()[0]
    codes = including(probes(widened(codes, ERROR_WIDTH), ERROR_WIDTH * 2, ERROR_WIDTH), asked(search))
    return codes, codes[len(codes) // 2]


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
# bench
# ------------------------------------------------------------------------------------------
PROBES = 10              # reads a search pass makes for each PD, after one settling launch
FINE = 5                 # a gap of this many codes or fewer is read twice a code
THRESHOLD_PS = 2.0       # reach of a PD's own threshold beyond its reads on one side only
MARGIN = 0.05e-12        # an unread code decides by its time difference this far from the bracket
ERROR_WIDTH = 4          # error codes of the final window, each read twice
PATTERN_MV = 100         # open-circuit differential of the slow pattern, about 50 mV at the pad
PATTERN = (1, 1, -1, -1)  # each level held two launches, one of them read in each half
ROUNDS = 16            # rounds of decks after the reset decks; a straggler runs alone
LEAD = (RESET_CODE, RESET_CODE)  # opening launches of the first deck at code 15


class Bench:
    def __init__(self, workdir, header, cells, vdd, seeds=SEEDS, processes=2):
        self.workdir = Path(workdir)
        self.header = header
        self.cells = library(cells + "\n" + (ROOT / "spice" / "lrx_half.sp").read_text())
        self.vdd = vdd
        self.seeds = tuple(seeds)
        self.processes = processes
        self.runs = 0
        self.lost_error_edges = 0
        self.lock = threading.Lock()

    # ---- decks ----
    def deck(self, job):
        name, ctle_code, schedule, ac = job
        try:
            log = spice.run(netlist(self.header, self.cells, ctle_code, schedule, name, ac=ac),
                            self.workdir, name)
        except spice.SpiceError:
            # An operating point can fail under KLU (tran op of twelve receivers at tt); the
            # deck is run once more with the default solver.
            log = spice.run(netlist(self.header, self.cells, ctle_code, schedule, name, ac=ac, klu=False),
                            self.workdir, name)
        if f"{name}_complete = 1" not in log:
            raise spice.SpiceError(f"run {name} did not reach its end; see {self.workdir}/{name}.log")
        waves = read_waves(self.workdir / f"{name}.dat", saved(schedule.seeds), schedule.stop())
        gains = {}
        if ac:
            found = spice.figures(log)
            for seed in schedule.seeds:
                key = f"r{seed}.fe_gain"
                if key not in found or not found[key] > 0:
                    raise OffsetError(f"run {name} printed no front-end gain for seed {seed}")
                gains[seed] = found[key]
        try:
            found = evaluate(waves, schedule, self.vdd,
                             errors_required=not name.startswith(("reset", "trim", "lost")))
        except OffsetError as error:
            if not name.startswith("error"):
                raise
            # an error window whose error edges are lost ends that seed's error search
            return {"lost": f"{name}: {error}"}, gains
        with self.lock:
            for entry in found.values():
                self.lost_error_edges += int(np.count_nonzero(~np.isfinite(entry["dt_err"][1:])))
        return found, gains

    def decks(self, jobs):
        with ThreadPoolExecutor(max_workers=self.processes) as pool:
            return list(pool.map(self.deck, jobs))

    def name(self, label):
        self.runs += 1
        return f"{label}{self.runs}"

    # ---- passes ----
    def data_job(self, label, code, searches, plans, lead=(), errs=None, ac=False):
        """A deck trying each planned code list; halves without a plan hold their found code."""
        seeds = sorted({seed for (c, seed, _) in plans if c == code})
        count = len(lead) + 1 + PROBES
        schedule = Schedule(seeds, count)
        for seed in seeds:
            for half in HALVES:
                key = (code, seed, half)
                tried = plans.get(key) or [searches[key].search()[0]]
                tried = list(tried) + [tried[-1]] * (PROBES - len(tried))
                schedule.codes[seed][f"trim_{half}"][:] = list(lead) + [tried[0]] + tried
                if errs is not None:
                    schedule.codes[seed][f"err_{half}"][:] = errs(seed, half, schedule.codes[seed][f"trim_{half}"])
        return (self.name(label), code, schedule, ac)

    def absorb_data(self, results, job, searches, error_reads=None, error_map=None, lead=0):
        _, code, schedule, _ = job
        for (seed, half), entry in results.items():
            trims = schedule.codes[seed][f"trim_{half}"]
            errs = schedule.codes[seed][f"err_{half}"]
            # the first launch of a deck, and of the probes after a lead, settles latches and taps
            read = [index for index in range(schedule.count) if index not in (0, lead)]
            searches[(code, seed, half)].add(trims[read], entry["dt"][read], entry["d"][read])
            if error_reads is not None:
                # launches whose error edge was lost aim nothing
                arrived = [index for index in read if np.isfinite(entry["dt_err"][index])]
                error_reads[(seed, half)] += list(zip(entry["dt_err"][arrived], entry["e"][arrived]))
                for index in arrived:
                    error_map[(seed, half)].setdefault(int(errs[index]), []).append(
                        entry["dt_err"][index] - entry["dt"][index])

    def error_codes(self, searches, error_reads, error_map):
        """Error codes for the probes of a data pass, aimed to bracket each error PD's threshold."""
        def codes(seed, half, trims):
            search = searches[(0, seed, half)]
            known = {code: search.difference(code) for code in search.points}
            targets = threshold_targets(error_reads[(seed, half)], len(trims), THRESHOLD_PS * 1e-12)
            steps = {code: float(np.mean(values)) for code, values in error_map[(seed, half)].items()}
            return [code_for(steps, target - value_at(known, trim)) for trim, target in zip(trims, targets)]
        return codes

    def run(self):
        """Every seed's searches, one receiver a deck, in rounds of decks run side by side.

        The first round reads the reset code and one code on each side at CTLE code 0. In each
        later round a seed runs a data deck at code 0 while that search is open. Once it has
        ended, the seed searches code 15 from a window about the code-0 trims (the CTLE code
        moves only capacitors, so the offset at DC barely moves), and runs its error window
        and then its slow pattern.
        """
        searches = {(code, seed, half): Search() for code in CTLE_CODES for seed in self.seeds for half in HALVES}
        error_reads = {(seed, half): [] for seed in self.seeds for half in HALVES}
        error_map = {(seed, half): {} for seed in self.seeds for half in HALVES}
        errors = {(seed, half): Search(descending=True) for seed in self.seeds for half in HALVES}
        gains, aims, reads, lost = {}, {}, {}, {}

        first = [RESET_CODE, RESET_CODE, RESET_CODE + 32, RESET_CODE - 32]
        jobs = []
        for seed in self.seeds:
            schedule = Schedule([seed], len(first))
            for field in Schedule.FIELDS:
                schedule.codes[seed][field][:] = first
            jobs.append((self.name("reset0_"), 0, schedule, True))
        for (results, part_gains), job in zip(self.decks(jobs), jobs):
            gains.update({(0, seed): value for seed, value in part_gains.items()})
            self.absorb_data(results, job, searches, error_reads, error_map)

        for attempt in range(ROUNDS):
            jobs = []
            errs = self.error_codes(searches, error_reads, error_map)
            plans = {code: self.plans(searches, code) for code in CTLE_CODES}
            for seed in self.seeds:
                mine = {code: {key: value for key, value in plans[code].items() if key[1] == seed}
                        for code in CTLE_CODES}
                if mine[0]:
                    jobs.append(self.data_job("trim0_", 0, searches, mine[0], errs=errs))
                    continue
                keys = [(seed, half) for half in HALVES]
                found = {(0,) + key: searches[(0,) + key].search()[0] for key in keys}
                if not any(searches[(15,) + key].points for key in keys):
                    start = {(15,) + key: [code for code in window(found[(0,) + key], FINE) for _ in range(2)]
                             for key in keys}
                    # two launches at the reset code first: a settling one and the read of the
                    # offset before trim
                    jobs.append(self.data_job("trim15_", 15, searches, start, lead=LEAD, ac=True))
                elif mine[15]:
                    jobs.append(self.data_job("trim15_", 15, searches, mine[15]))
                for key in keys:
                    if key not in aims:
                        aims[key] = aim_error(searches[(0,) + key], found[(0,) + key],
                                              error_reads[key], error_map[key])
                if seed in lost:
                    # no error code was found: the pattern reads the data path at the aimed code
                    if any(key not in reads for key in keys):
                        jobs.append(self.pattern_job(found, {key: aims[key][1] for key in keys}, seed,
                                                     label="lostpattern"))
                elif any(not errors[key].points or to_read(errors[key]) for key in keys):
                    jobs.append(self.error_job(found, aims, seed))
                elif any(key not in reads for key in keys):
                    jobs.append(self.pattern_job(found, {key: errors[key].search()[0] for key in keys}, seed))
            if not jobs:
                break
            for (results, part_gains), job in zip(self.decks(jobs), jobs):
                gains.update({(job[1], seed): value for seed, value in part_gains.items()})
                if job[0].startswith("error") and "lost" in results:
                    lost[job[2].seeds[0]] = results["lost"]
                elif job[0].startswith("error"):
                    self.absorb_error(results, job, errors)
                    for key in results:
                        aims[key] = next_aim(errors[key], aims[key])
                elif job[0].startswith(("pattern", "lostpattern")):
                    self.absorb_pattern(results, job, reads)
                elif job[1] == 0:
                    self.absorb_data(results, job, searches, error_reads, error_map)
                else:
                    first15 = job[3]
                    self.absorb_data(results, job, searches, lead=len(LEAD) if first15 else 0)
        else:
            raise OffsetError(f"the searches did not end in {ROUNDS} rounds after the reset decks")
        trims = {key: searches[key].search() for key in searches}
        self.lost_error_windows = lost
        ended = {key: errors[key].search() for key in errors if key[0] not in lost}
        figures, rows = figures_of(searches, trims, ended, reads, gains, self.seeds)
        figures["error_windows_lost"] = len(lost)
        rows += [f"# seed {seed:2d}: error window lost, {text}" for seed, text in sorted(lost.items())]
        return figures, rows

    def plans(self, searches, code):
        plans = {}
        for key, search in searches.items():
            # a search not started yet has nothing to ask
            codes = to_read(search) if key[0] == code and search.points else []
            if codes:
                plans[key] = including(probes(widened(codes, FINE), PROBES, FINE), asked(search))
        return plans

    def error_job(self, found, aims, seed):
        """The error window of one seed under the calibration short, the data trims found."""
        schedule = Schedule([seed], 1 + 2 * ERROR_WIDTH)
        for half in HALVES:
            tried = list(aims[(seed, half)][0])
            tried = tried + [tried[-1]] * (2 * ERROR_WIDTH - len(tried))
            schedule.codes[seed][f"trim_{half}"][:] = found[(0, seed, half)]
            schedule.codes[seed][f"err_{half}"][:] = [tried[0]] + tried
        return (self.name("error"), 0, schedule, False)

    def absorb_error(self, results, job, errors):
        schedule = job[2]
        for (seed, half), entry in results.items():
            errs = schedule.codes[seed][f"err_{half}"]
            errors[(seed, half)].add(errs[1:], entry["dt_err"][1:], entry["e"][1:])

    def pattern_job(self, found, error_found, seed, label="pattern"):
        """The slow pattern of one seed at its found trims and error codes, cal_en cleared."""
        schedule = Schedule([seed], 1 + len(PATTERN))
        schedule.cal[1:] = False
        schedule.pad_mv[1:] = np.array(PATTERN) * PATTERN_MV
        for half in HALVES:
            schedule.codes[seed][f"trim_{half}"][:] = found[(0, seed, half)]
            schedule.codes[seed][f"err_{half}"][:] = error_found[(seed, half)]
        return (self.name(label), 0, schedule, False)

    def absorb_pattern(self, results, job, reads):
        schedule = job[2]
        for (seed, half), entry in results.items():
            picked = pattern_reads(1, half)
            levels = np.array(PATTERN)[[index - 1 for index in picked]]
            errs = schedule.codes[seed][f"err_{half}"]
            reads[(seed, half)] = (int(errs[1]), {name: values[picked] for name, values in entry.items()}, levels)


def figures_of(searches, trims, errors, reads, gains, seeds):
    slice_gains, disagree, data_wrong, checks = {}, 0, 0, []
    for seed in seeds:
        for half in HALVES:
            _, entry, levels = reads[(seed, half)]
            slice_gains[(seed, half)] = slice_gain(entry["dt"], entry["vrx"], levels)
            disagree += disagreements(entry["d"], entry["e"])
            data_wrong += int(np.count_nonzero(entry["d"] != (levels > 0)))
            total = (entry["dt"][levels > 0].mean() - entry["dt"][levels < 0].mean()) * 1e12 / (
                entry["pad"][levels > 0].mean() - entry["pad"][levels < 0].mean())
            checks.append(abs(total / (slice_gains[(seed, half)] * gains[(0, seed)]) - 1) * 100)
    residual, untrimmed, steps, rows = [], [], [], []
    limits = 0
    for (code, seed, half), search in sorted(searches.items()):
        code_found, railed = trims[(code, seed, half)]
        scale = (slice_gains[(seed, half)], gains[(code, seed)])
        label = (seed, code, half)
        if railed:
            limits += 1
            value = input_referred_mv(search.difference(code_found), *scale)
        else:
            value = input_referred_mv(search.offset(code_found), *scale)
            steps.append((input_referred_mv(search.step(code_found), *scale), label))
        residual.append((value, label))
        before = input_referred_mv(search.difference(RESET_CODE) if railed else search.offset(RESET_CODE), *scale)
        untrimmed.append((before, label))
        rows.append(f"# seed {seed:2d} code {code:2d} half {half}: trim {code_found:3d}, "
                    f"untrimmed {before:6.2f} mV, residual {value:5.2f} mV, slice {scale[0]:.1f} ps/V, "
                    f"front end {scale[1]:.3f} V/V")
    error_limits = sum(1 for _, railed in errors.values() if railed)
    worst_residual = worst(residual)
    figures = {
        "residual_mv": worst_residual[0],
        "untrimmed_mv": worst(untrimmed)[0],
        "trim_step_mv": worst(steps)[0] if steps else float("nan"),
        "worst_seed": worst_residual[1][0],
        "worst_code": worst_residual[1][1],
        "worst_half_b": int(worst_residual[1][2] == "b"),
        "error_data_disagree": disagree,
        "pattern_data_errors": data_wrong,
        "search_limits": limits + error_limits,
        "trim_limits": limits,
        "error_limits": error_limits,
        "slice_gain_min_ps_per_v": min(slice_gains.values()),
        "front_end_gain_c0": float(np.median([gains[(0, seed)] for seed in seeds])),
        "front_end_gain_c15": float(np.median([gains[(15, seed)] for seed in seeds])),
        "gain_check_pct": max(checks),
    }
    return figures, rows


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="fixed-seed offset, trim search and residual offset")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--seeds", type=int, nargs="*", default=list(SEEDS))
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "offset")
    try:
        corner = corners.from_environment()
        header, cells = spice.sources_of_netlist(characterise.CELLS)
        bench = Bench(workdir, header, cells, corner.vdd, seeds=args.seeds)
        figures, rows = bench.run()
    except (OSError, ValueError, KeyError, spice.SpiceError, characterise.CharacteriseError,
            measure.MeasureError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"# seeds {' '.join(str(seed) for seed in args.seeds)}, sigma {SIGMA_V * 1000:g} mV / sqrt(nfin), "
          f"gain code {GAIN_CODE}, CTLE codes {CTLE_CODES[0]} and {CTLE_CODES[1]}, {bench.runs} runs")
    for row in rows:
        print(row)
    figures["search_error_edges_lost"] = bench.lost_error_edges
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
