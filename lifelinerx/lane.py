# ------------------------------------------------------------------------------------------
# lane.py   lane bench: trained on the model, run on transistors
# ------------------------------------------------------------------------------------------
import argparse
import functools
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lifelinerx import characterise, isi, measure, pattern, rate, spice
from lifelinerx import corner as corners

ROOT = corners.ROOT
UI = 1 / 12e9
PERIOD = 2 * UI
EDGE = 25e-12            # 0 to 100 %, so 15 ps from 20 to 80 %
TX_SWING = 0.4           # per side, open circuit: 800 mVppd into a matched 100 ohm load
TX_CM = 0.35
TX_PAD = 150e-15
IDLE = 0.5e-9
RECEIVER_DELAY = 0.5e-9  # pad to the launch that decides the bit, with margin
CHANNELS = ("long", "short")
EQ_BAND = 1e-12          # error PD time differences closer to zero are not judged
TRAINING_SEED = 1

# Each decision enters its half's shift register on the next launch edge of its own phase and
# reaches the last of four stages 8 UI after its launch. The half-A load follows on the next
# ck180 edge (9 UI), and clk_1g5 rises again two periods later (13 UI), so the word sampled on
# that rising edge begins with the half-A decision launched 13 UI before the ck180 edge that
# raised it.
DESER_LATENCY = 13 * UI
WORD_BITS = 8

# probes inside the receiver
PD_DATA = {"a": ("xrx.xha.data_a", "xrx.xha.data_b"), "b": ("xrx.xhb.data_a", "xrx.xhb.data_b")}
PD_ERROR = {"a": ("xrx.xha.error_a", "xrx.xha.error_b"), "b": ("xrx.xhb.error_a", "xrx.xhb.error_b")}
# each half's clock behind lrx_clkbuf
CLOCKS = {"a": "xrx.ck0", "b": "xrx.ck180"}
VTRIP = "xrx.xtia.vtrip"

# supply meter of each lrx_rx instance
SUPPLY_BLOCKS = {"xterm": "term", "xctle": "ctle", "xtia": "tia", "xclk": "clkbuf", "xha": "half_a",
                 "xhb": "half_b", "xdes": "deser"}
# The servo and its bleeds sit in lrx_tia but carry the CTLE pair's load current, so they get
# a meter of their own, the vtrip replica included.
SERVO_HOST = "xtia"
SERVO_ELEMENTS = ("ntrp", "nma", "nmb", "rma", "rmb", "ccomp", "nbp", "nbn", "rbsp", "rbsn")
METERS = ("term", "ctle", "servo", "tia", "clkbuf", "half_a", "half_b", "deser")
METERED_RECEIVER = "lrx_rx_metered.sp"
ENERGY_TOLERANCE = 1e-3


def use_rate(gbps):
    """Bit period of the decks, the characterisation and the model of every later run.

    The channel's delay stays that of its 12 Gb/s reference pulse, which only bounds the
    search for the lane's latency and the length of the run.
    """
    global UI, PERIOD, DESER_LATENCY
    characterise.use_rate(gbps)
    UI = rate.unit_interval(gbps)
    PERIOD = 2 * UI
    DESER_LATENCY = 13 * UI


@dataclass
class Settings:
    channel: str = "long"
    settle: int = 32
    count: int = 254
    seed: int = 0x7F
    aggressor_seeds: tuple = (0x1D2C, 0x6A35)
    max_step: float = 2e-12
    channel_delay: float = None
    codes: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.channel_delay is None:
            self.channel_delay = channel_delay(self.channel)
        if not (np.isfinite(self.channel_delay) and self.channel_delay > 0):
            raise ValueError(f"the channel delay {self.channel_delay!r} is not a positive time")

    @property
    def bits(self):
        return self.settle + self.count

    @property
    def tail(self):
        """Time after the last bit is sent until its word has been sampled, with margin.

        The word clock's own delay after its ck180 edge is taken as one period at most.
        """
        return self.channel_delay + RECEIVER_DELAY + DESER_LATENCY + PERIOD


@functools.cache
def channel_delay(name):
    """Delay of the peak of the channel's pulse response, from the channel model."""
    from lifelinerx import channel

    line = channel.get(name)
    length = channel.solve_length(line.loss_db)
    times = np.arange(0.0, channel.STOP, channel.STEP)
    pulse = channel.reference_pulse(length, times)
    centre = channel.PULSE_START + (channel.UI + channel.PULSE_EDGE) / 2
    return float(times[np.argmax(pulse)] - centre)


# ------------------------------------------------------------------------------------------
# codes
# ------------------------------------------------------------------------------------------
CODE_FIELDS = {"ctle": 4, "gain": 3, "tap1": 6, "tap2": 6, "trim_a": 8, "trim_b": 8, "err_a": 8, "err_b": 8}


def check_codes(codes):
    """Codes as the lane needs them: every field within its width, and a clock phase."""
    for name, width in CODE_FIELDS.items():
        value = codes.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
            raise ValueError(f"code {name} must be an integer of {width} bits, not {value!r}")
    phase = codes.get("phase_ps")
    if isinstance(phase, bool) or not isinstance(phase, (int, float)) or not np.isfinite(phase):
        raise ValueError(f"the clock phase {phase!r} is not a number of ps")
    return {**{name: int(codes[name]) for name in CODE_FIELDS}, "phase_ps": float(phase)}


def code_sources(codes):
    nets = {"ctle": "ctle", "gain": "gain", "tap1": "w1_", "tap2": "w2_", "trim_a": "trim_a", "trim_b": "trim_b",
            "err_a": "err_a", "err_b": "err_b"}
    lines = []
    for name, width in CODE_FIELDS.items():
        for bit in range(width):
            level = "{vdd}" if (codes[name] >> bit) & 1 else "0"
            lines.append(f"v{nets[name]}{bit} {nets[name]}{bit} 0 {level}")
    return lines


# ------------------------------------------------------------------------------------------
# bench sources
# ------------------------------------------------------------------------------------------
def pwl_points(bits, start, swing, cm):
    """Per-side PWL of an NRZ stream, idling at the common mode until start."""
    points = [(0.0, cm)]
    level = cm
    for index, bit in enumerate(bits):
        target = cm + (swing if bit else -swing)
        moment = start + index * UI
        if target != level:
            points.append((moment, level))
            points.append((moment + EDGE, target))
            level = target
    return points


def pwl_text(points):
    return " ".join(f"{time:.6e} {value:.5f}" for time, value in points)


def driver(name, bits, start, node_p, node_n):
    """Bench driver: 50 ohm per side behind a PWL source, with its own 150 fF pad."""
    positive = pwl_points(bits, start, TX_SWING, TX_CM)
    negative = [(time, 2 * TX_CM - value) for time, value in positive]
    return [
        f"v{name}_p {name}_sp 0 pwl({pwl_text(positive)})",
        f"v{name}_n {name}_sn 0 pwl({pwl_text(negative)})",
        f"r{name}_p {name}_sp {node_p} 50",
        f"r{name}_n {name}_sn {node_n} 50",
        f"c{name}_p {node_p} 0 {TX_PAD:g}",
        f"c{name}_n {node_n} 0 {TX_PAD:g}",
    ]


def clock_sources(phase):
    """Two phases at half the bit rate, 15 ps edges, behind 100 ohm.

    The times are written to full double precision. Rounded to seven digits, each corner of
    ck0 lay about 0.03 fs from the coincident corner of ck180, too far apart for ngspice to
    merge the two breakpoints (below 2e-22 s), and the step after every corner restarted near
    0.01 fs.
    """
    lines = []
    for name, offset in (("ck0", 0.0), ("ck180", PERIOD / 2)):
        delay = phase + offset
        lines += [
            f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay!r} {EDGE!r} {EDGE!r} "
            f"{PERIOD / 2 - EDGE!r} {PERIOD!r})",
            f"r{name} {name}_src {name}_in 100",
        ]
    return lines


def launches(phase, stop):
    """Launch edge times of half A and half B from the first one after the idle time."""
    first = phase + np.ceil((IDLE - phase) / PERIOD) * PERIOD
    edges_a = np.arange(first, stop - PERIOD, PERIOD)
    return edges_a, edges_a + PERIOD / 2


# ------------------------------------------------------------------------------------------
# supply meters
# ------------------------------------------------------------------------------------------
class MeterError(ValueError):
    pass


def statements(text):
    """SPICE statements with comments dropped and continuation lines joined.

    A $ comment is cut from each physical line before the joining, so that a comment on a
    line that is continued does not swallow the words that follow it.
    """
    found = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise MeterError(f"a continuation line has no statement to continue: {raw.strip()}")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def subcircuit(text, name):
    """Header words and body statements of one subcircuit."""
    lines = statements(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            for end in range(start + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return words, lines[start + 1:end]
            raise MeterError(f"subcircuit {name} has no .ends")
    raise MeterError(f"no subcircuit {name}")


def on_supply(words):
    return [index for index, word in enumerate(words[1:], 1) if word.lower() == "vdd"]


def metered_tia(text):
    """lrx_tia_metered: lrx_tia with the servo's elements on a port of their own, vdd_servo."""
    header, body = subcircuit(text, "lrx_tia")
    lines = [".subckt lrx_tia_metered " + " ".join(header[2:] + ["vdd_servo"])]
    moved = set()
    for line in body:
        words = line.split()
        name = words[0].lower()
        if name in SERVO_ELEMENTS:
            touching = on_supply(words)
            if not touching:
                raise MeterError(f"servo element {words[0]} of lrx_tia is not on vdd")
            for index in touching:
                words[index] = "vdd_servo"
            moved.add(name)
        lines.append(" ".join(words))
    missing = sorted(set(SERVO_ELEMENTS) - moved)
    if missing:
        raise MeterError(f"lrx_tia lacks the servo elements {missing}")
    return lines + [".ends lrx_tia_metered"]


def metered_receiver(receiver_text, tia_text):
    """lrx_rx_metered: lrx_rx with every instance on its meter's supply port, vdd_<meter>.

    Only instances may reach vdd, so that no current leaves the supply outside a meter.
    """
    header, body = subcircuit(receiver_text, "lrx_rx")
    ports = header[2:]
    if [port.lower() for port in ports].count("vdd") != 1:
        raise MeterError("lrx_rx must have exactly one vdd port")
    supplies = [f"vdd_{meter}" for meter in METERS]
    index = [port.lower() for port in ports].index("vdd")
    lines = [".subckt lrx_rx_metered " + " ".join(ports[:index] + supplies + ports[index + 1:])]
    moved = set()
    for line in body:
        words = line.split()
        name = words[0].lower()
        touching = on_supply(words)
        if not touching:
            lines.append(line)
            continue
        if not name.startswith("x"):
            raise MeterError(f"element {words[0]} of lrx_rx is on vdd outside every meter")
        if name not in SUPPLY_BLOCKS:
            raise MeterError(f"instance {words[0]} of lrx_rx is on vdd without a meter")
        for position in touching:
            words[position] = f"vdd_{SUPPLY_BLOCKS[name]}"
        if name == SERVO_HOST:
            cell = max(position for position, word in enumerate(words) if "=" not in word)
            if words[cell].lower() != "lrx_tia":
                raise MeterError(f"instance {words[0]} of lrx_rx is not an lrx_tia")
            words[cell:cell + 1] = ["vdd_servo", "lrx_tia_metered"]
        moved.add(name)
        lines.append(" ".join(words))
    missing = sorted(set(SUPPLY_BLOCKS) - moved)
    if missing:
        raise MeterError(f"lrx_rx has no instance on vdd named {missing}")
    return lines + [".ends lrx_rx_metered"]


def write_metered_receiver(workdir):
    """The metered receiver and TIA for one run, made from the cells in spice/."""
    receiver = ROOT / "spice" / "lrx_rx.sp"
    tia = ROOT / "spice" / "lrx_tia.sp"
    lines = [f"* generated by lifelinerx.lane for the lane run in {workdir}, from spice/{receiver.name} and "
             f"spice/{tia.name}; do not edit",
             *metered_tia(tia.read_text()), "", *metered_receiver(receiver.read_text(), tia.read_text()), ""]
    path = Path(workdir) / METERED_RECEIVER
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def meter_sources():
    return [f"vm_{meter} vdd vdd_{meter} 0" for meter in METERS]


def block_energies(waves, vdd, start, stop, bits):
    """Energy per bit of each meter and of the whole supply (J/bit).

    The meters must add up to the supply within ENERGY_TOLERANCE, or current has reached a
    block outside them.
    """
    for name in ["time", "i(vdd_rx)", *(f"i(vm_{meter})" for meter in METERS)]:
        if name not in waves:
            raise measure.MeasureError(f"the waveform lacks {name}")
    time = waves["time"]
    total = measure.energy_per_bit(time, -waves["i(vdd_rx)"], vdd, start, stop, bits)
    blocks = {meter: measure.energy_per_bit(time, waves[f"i(vm_{meter})"], vdd, start, stop, bits)
              for meter in METERS}
    summed = sum(blocks.values())
    if not abs(summed - total) <= ENERGY_TOLERANCE * abs(total):
        raise measure.MeasureError(f"the meters add up to {summed * 1e12:.6g} pJ/bit, the supply gives "
                                   f"{total * 1e12:.6g} pJ/bit")
    return blocks, total


# ------------------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------------------
def stream(settings):
    sent = pattern.prbs(7, settings.bits, settings.seed)
    aggressors = [pattern.prbs(15, settings.bits + 64, seed) for seed in settings.aggressor_seeds]
    return sent, aggressors


def stop_time(settings):
    return IDLE + settings.bits * UI + settings.tail


def netlist(settings, header, cells, sent, aggressors, vdd):
    codes = settings.codes
    phase = codes["phase_ps"] * 1e-12
    stop = stop_time(settings)
    channel = ROOT / "spice" / "channels" / f"lrx_chan_{settings.channel}.sp"
    ports = " ".join([f"dq{k}" for k in range(8)] + [f"eq{k}" for k in range(8)])
    lines = [
        f"* LifelineRx lane, {settings.channel} channel",
        header,
        corners.wire_param(),
        "* switched-off bank plates and dynamic flip-flop nodes float at DC",
        ".options rshunt=1e9 klu",
        cells,
        f".include {ROOT / 'spice' / 'lrx_half.sp'}",
        f".include {METERED_RECEIVER}",
        f".include {channel}",
        "",
        "* bench transmitters",
        *driver("tx", sent, IDLE, "tx_p", "tx_n"),
        *driver("nxt", aggressors[0], IDLE, "nxt_p", "nxt_n"),
        *driver("fxt", aggressors[1], IDLE, "fxt_p", "fxt_n"),
        f"xchan tx_p tx_n pad_p pad_n nxt_p nxt_n fxt_p fxt_n lrx_chan_{settings.channel}",
        "",
        "* clocks and codes",
        *clock_sources(phase),
        *code_sources(codes),
        "vcal cal_en 0 0",
        "vdd_rx vdd 0 {vdd}",
        *meter_sources(),
        "",
        "* receiver",
        "xrx pad_p pad_n ck0_in ck180_in cal_en ctle0 ctle1 ctle2 ctle3 gain0 gain1 gain2",
        "+ " + " ".join(f"w1_{k}" for k in range(6)) + " " + " ".join(f"w2_{k}" for k in range(6)),
        "+ " + " ".join(f"trim_a{k}" for k in range(8)) + " " + " ".join(f"trim_b{k}" for k in range(8)),
        "+ " + " ".join(f"err_a{k}" for k in range(8)) + " " + " ".join(f"err_b{k}" for k in range(8)),
        f"+ {ports} clk_1g5 " + " ".join(f"vdd_{meter}" for meter in METERS) + " 0 lrx_rx_metered",
        "",
        "* word phase of the deserialiser's divider",
        f".ic v(xrx.xdes.xdiv1.qb)={vdd:g} v(xrx.xdes.xdiv2.qb)={vdd:g}",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved_vectors()),
        f"tran 0.5p {stop:.6e} 0 {settings.max_step:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata lane.dat " + " ".join(probe_vectors()),
        "echo lane_run_complete = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def probe_vectors():
    vectors = []
    for half in ("a", "b"):
        vectors += [f"v({node})" for node in PD_DATA[half] + PD_ERROR[half]]
    vectors += [f"v(dq{k})" for k in range(8)] + [f"v(eq{k})" for k in range(8)] + ["v(clk_1g5)"]
    vectors += [f"v({node})" for node in CLOCKS.values()]
    vectors += ["v(xrx.in_p)", "v(xrx.in_n)", "v(xrx.vrx_p)", "v(xrx.vrx_n)", f"v({VTRIP})"]
    vectors += ["i(vdd_rx)"] + [f"i(vm_{meter})" for meter in METERS]
    return vectors


def saved_vectors():
    """The probes as ngspice's save command names them; no other node is kept in memory."""
    return [f"{vector[2:-1]}#branch" if vector.startswith("i(") else vector for vector in probe_vectors()]


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        fields = handle.read().split()
    try:
        values = np.array(fields, dtype=float)
    except ValueError as error:
        raise measure.MeasureError(f"garbled waveform file {path}: {error}") from None
    if len(names) < 2 or values.size % len(names) or values.size < 2 * len(names):
        raise measure.MeasureError(f"garbled waveform file {path}")
    table = values.reshape(-1, len(names))
    # ngspice writes a breakpoint twice; keep the later sample of a repeated time
    time = table[:, 0]
    keep = np.append(np.diff(time) > 0, True)
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError(f"time runs backwards in {path}")
    table = table[keep]
    return {name: table[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------------------
# evaluation
# ------------------------------------------------------------------------------------------
@dataclass
class Result:
    figures: dict
    differences: np.ndarray        # data PD time difference of each counted bit (s)
    sent: np.ndarray               # the counted bits
    lag: int
    error_differences: np.ndarray  # error PD time difference of each counted bit (s)
    data: np.ndarray               # counted bits as the deserialiser captured them
    error: np.ndarray              # error bits of the same words
    instants: np.ndarray           # launch edge of each counted bit (s)
    deser_lag: int = 0             # deserialised index of a bit less its sent index


def evaluate(waves, settings, sent, vdd, deser_delay):
    time = waves["time"]
    phase = settings.codes["phase_ps"] * 1e-12
    level = vdd / 2
    edges_a, edges_b = launches(phase, time[-1])
    per_half, error_halves = [], []
    for half, edges in (("a", edges_a), ("b", edges_b)):
        data_a, data_b = (waves[f"v({node})"] for node in PD_DATA[half])
        error_a, error_b = (waves[f"v({node})"] for node in PD_ERROR[half])
        # Windows open at the half's own clock edge behind the clock buffer, because at ss with
        # doubled wire the slower data edge lands more than a period after the source edge.
        buffered = measure.clock_launches(time, waves[f"v({CLOCKS[half]})"], edges, level, PERIOD / 2)
        data = measure.pd_time_differences(time, data_a, data_b, buffered, PERIOD, level)
        # Each error edge is taken from its own data edge, because at ss the error edges of
        # the high codes arrive after the next launch.
        delay_a = measure.stage_delays(time, data_a, error_a, buffered, PERIOD, level)
        delay_b = measure.stage_delays(time, data_b, error_b, buffered, PERIOD, level)
        per_half.append(data)
        error_halves.append(data + delay_b - delay_a)
    differences = measure.interleave(*per_half)
    error_all = measure.interleave(*error_halves)
    edges = measure.interleave(edges_a, edges_b)
    decisions = np.where(np.isfinite(differences), (differences > 0).astype(float), np.nan)

    # PD decisions: launches that follow the channel's delay within the receiver's allowance
    offset = edges_a[0] - IDLE
    lowest = int(np.floor((settings.channel_delay - RECEIVER_DELAY - offset) / UI))
    highest = int(np.ceil((settings.channel_delay + RECEIVER_DELAY - offset) / UI))
    lag, _ = measure.align(decisions, sent, settings.settle, settings.count,
                           range(max(lowest, 0), highest + 1))
    counted = slice(settings.settle, settings.bits)
    window = slice(settings.settle + lag, settings.bits + lag)
    at_pd = differences[window]
    margins = measure.signed_margins(at_pd, sent[counted])
    wrong_pd = ~(margins > 0)

    # deserialiser words, placed on the PD decisions by the deserialiser's latency
    # A word-clock edge ahead of the first ck180 edge comes from the divider's start, not
    # from a clock edge, so it is dropped.
    anchors = np.arange(phase + PERIOD / 2, time[-1], PERIOD)
    word_edges = measure.crossings(time, waves["v(clk_1g5)"], level, rising=True)
    word_edges = word_edges[(word_edges > anchors[0]) & (word_edges + deser_delay <= time[-1])]
    starts, clock_delays = measure.word_launches(word_edges, anchors, DESER_LATENCY, edges_a[0], UI,
                                                 WORD_BITS)
    serial = measure.sample_words(time, [waves[f"v(dq{k})"] for k in range(WORD_BITS)],
                                  word_edges + deser_delay, level)
    serial_error = measure.sample_words(time, [waves[f"v(eq{k})"] for k in range(WORD_BITS)],
                                        word_edges + deser_delay, level)
    deser_lag = lag - int(starts[0])
    start = settings.settle + deser_lag
    if start < 0 or start + settings.count > serial.size:
        raise measure.MeasureError(
            f"the counted bits lie in deserialiser words {start // WORD_BITS} to "
            f"{(start + settings.count - 1) // WORD_BITS}, outside the {serial.size // WORD_BITS} "
            "words of the run")
    captured = serial[start:start + settings.count]
    captured_error = serial_error[start:start + settings.count]
    wrong_deser = captured != sent[counted]
    wrong = wrong_pd | wrong_deser
    error_dt = error_all[window]
    # The PD compares its inputs at its own threshold, not at vdd/2 where the time difference is
    # read, and the error stage's edge slows at high codes, so a bit within the band is not judged.
    judged = ~(np.abs(error_dt) < EQ_BAND)

    # window of the counted bits at the receiver
    first = edges_a[0] + (settings.settle + lag) * UI
    last = first + settings.count * UI
    half_count = settings.count // 2
    blocks, energy = block_energies(waves, vdd, first, last, settings.count)
    cm = (waves["v(xrx.vrx_p)"] + waves["v(xrx.vrx_n)"]) / 2 - waves[f"v({VTRIP})"]
    early, late = (first, first + half_count * UI), (last - half_count * UI, last)
    drifts = [measure.drift(time, waves[f"v(xrx.{node})"], early, late) for node in ("in_p", "in_n")]
    figures = {
        "errors": int(np.count_nonzero(wrong)),
        "bits": settings.count,
        "errors_pd": int(np.count_nonzero(wrong_pd)),
        "errors_deser": int(np.count_nonzero(wrong_deser)),
        "missing_edges": int(np.count_nonzero(~np.isfinite(at_pd))),
        "min_pd_dt_ps": float(np.nanmin(margins) * 1e12) if np.any(np.isfinite(margins)) else float("nan"),
        "eq_disagree": measure.error_disagreements(captured_error[judged], error_dt[judged]),
        "eq_disagree_all": measure.error_disagreements(captured_error, error_dt),
        "eq_unjudged": int(np.count_nonzero(~judged)),
        "energy_pj_per_bit": energy * 1e12,
        **{f"energy_{meter}_pj_per_bit": value * 1e12 for meter, value in blocks.items()},
        "vrx_cm_err_mv": abs(measure.window_mean(time, cm, first, last)) * 1e3,
        "coupling_drift_mv": max(abs(value) for value in drifts) * 1e3,
        "latency_ui": lag,
        "deser_latency_ui": float(DESER_LATENCY + np.mean(clock_delays)) / UI,
    }
    return Result(figures, at_pd, sent[counted], lag, error_dt, captured, captured_error, edges[window],
                  deser_lag)


def sampled_vrx(waves, instants, delay):
    """Largest differential vrx at the counted bits' sampling instants (V)."""
    vrx = waves["v(xrx.vrx_p)"] - waves["v(xrx.vrx_n)"]
    return measure.sampled_peak(waves["time"], vrx, np.asarray(instants) + delay)


def sampled_inner_vrx(waves, instants, delay, bits):
    """Smallest differential vrx in the direction of its counted bit at the sampling instants (V)."""
    vrx = waves["v(xrx.vrx_p)"] - waves["v(xrx.vrx_n)"]
    return measure.sampled_inner(waves["time"], vrx, np.asarray(instants) + delay, bits)


def sampled_cm(waves, instants, delay):
    """Rms and peak deviation of the vrx common mode at the counted bits' sampling instants (V)."""
    cm = (waves["v(xrx.vrx_p)"] + waves["v(xrx.vrx_n)"]) / 2
    return measure.sampled_spread(waves["time"], cm, np.asarray(instants) + delay)


# ------------------------------------------------------------------------------------------
# model against transistors
# ------------------------------------------------------------------------------------------
def compare(model, result, settings, sent, aggressors):
    """The model's PD time differences for the lane's own bits against the lane's."""
    from lifelinerx import model as models

    codes = settings.codes
    dt, _ = model.pd_times(sent, codes, settings.channel, codes["phase_ps"] * 1e-12, aggressors)
    counted = slice(settings.settle, settings.bits)
    model_margin = float(np.min(dt[counted] * (2.0 * sent[counted] - 1.0)))
    lane_margin = result.figures["min_pd_dt_ps"] * 1e-12
    figures = {"model_min_pd_dt_ps": model_margin * 1e12}
    try:
        figures["pd_margin_error_pct"] = models.margin_error_pct(model_margin, lane_margin)
    except models.ModelError:
        figures["pd_margin_error_pct"] = float("nan")
    # a bit without its PD edges leaves the residual undefined, and its row fails
    try:
        figures["pd_residual_rms_ps"] = measure.residual_rms(dt[counted], result.differences) * 1e12
    except measure.MeasureError:
        figures["pd_residual_rms_ps"] = float("nan")

    # offset, cursor, h-1, h1 and h2 of the same bits
    fits = {"model": isi.fit(dt[counted][:-1] * 1e12, sent, settings.settle, posts=3, pre=1),
            "lane": isi.fit(result.differences[:-1] * 1e12, sent, settings.settle, posts=3, pre=1)}
    for source, fitted in fits.items():
        for term, value in models.fit_terms(fitted).items():
            figures[f"fit_{source}_{term}_ps"] = float(value)
    worst, percent = models.fit_disagreement(fits["model"], fits["lane"])
    figures["fit_error_pct"] = percent
    figures["fit_worst_term"] = models.FIT_TERMS.index(worst)
    return figures, dt[counted]


# ------------------------------------------------------------------------------------------
# training on the model
# ------------------------------------------------------------------------------------------
def characterised_model(workdir):
    """Characterises the blocks at the corner and saves the model with its own eye centres."""
    from lifelinerx import model as models

    found = characterise.characterise(Path(workdir) / "blocks")
    model = models.Model(models.params_from(found))
    model.params["trained"] = {name: model.train(name)[0] for name in CHANNELS}
    path = model.save(Path(workdir) / "model.json", models.inputs_hash())
    return model, path


def train(model, model_path, channel, workdir):
    """Codes that the RTL trains on the model, and the model's eye centre at those codes."""
    from lifelinerx import logic_bench
    from lifelinerx import model as models

    start = model.params["trained"][channel]["phase_ps"]
    try:
        table = logic_bench.train(model_path, channel, Path(workdir) / f"train_{channel}",
                                  phase_ps=start, seed=TRAINING_SEED)
    except Exception as error:
        # Icarus, cocotb and the record each raise their own kinds
        raise ValueError(f"the {channel} channel's training stopped: {error}") from error
    values = table["values"]
    missing = [name for name in CODE_FIELDS if not isinstance(values.get(name), int)]
    if missing:
        raise ValueError(f"the {channel} channel's training left no codes {missing}")
    codes = {name: values[name] for name in CODE_FIELDS}
    failed = [entry["name"] for entry in table["checks"] if not entry["passed"]]
    try:
        codes["phase_ps"] = model.eye_centre(channel, codes)
        eye = model.eye(channel, codes)["width_ui"]
    except models.ModelError:
        # a closed eye leaves the training's own phase, and shows as a zero eye
        codes["phase_ps"], eye = start, 0.0
    figures = {"trained": int(values.get("state_name") == "DONE" and not failed),
               "train_failed_checks": len(failed), "train_words": int(values.get("words", -1)),
               "train_status": int(values.get("status", -1)), "model_eye_ui": float(eye),
               "train_start_phase_ps": float(start)}
    # the channel estimate and the table's start setting that adaptation began from
    for name in ("channel_estimate", "estimate_index", "begin_ctle", "begin_gain"):
        figures[f"train_{name}"] = int(values.get(name, -1))
    figures.update({f"code_{name}": codes[name] for name in CODE_FIELDS})
    figures["phase_ps"] = codes["phase_ps"]
    return check_codes(codes), figures, table


def replay(result, workdir):
    """Captured dq and eq replayed into the RTL's gearbox and PRBS7 checker.

    Returns the failed checks and the words that the checker counted after lock.
    """
    from lifelinerx import logic_bench

    try:
        record = logic_bench.replay(result.data, result.error, workdir)
        table = logic_bench.records_module().read_record(record)
    except Exception as error:
        raise ValueError(f"the replay stopped: {error}") from error
    words = table["values"].get("prbs7_words", -1)
    return sum(1 for entry in table["checks"] if not entry["passed"]), int(words) if isinstance(words, int) else -1


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
CELLS = ["lrx_term", "lrx_ctle", "lrx_tia", "lrx_vcdl", "lrx_tap", "lrx_trim", "lrx_eoff", "lrx_pd",
         "lrx_deser", "lrx_clkbuf"]
DESER_DELAY = 0.0


def run(settings, workdir):
    """One transistor deck; returns its result and waveforms."""
    corner = corners.from_environment()
    header, cells = spice.sources_of_netlist(CELLS)
    sent, aggressors = stream(settings)
    text = netlist(settings, header, cells, sent, aggressors, corner.vdd)
    write_metered_receiver(workdir)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(text, workdir, "lane")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if "lane_run_complete = 1" not in log:
        raise spice.SpiceError(f"the lane run did not reach its end; see {workdir}/lane.log")
    waves = read_wrdata(Path(workdir) / "lane.dat")
    if waves["time"][-1] < 0.999 * stop_time(settings):
        raise spice.SpiceError(f"the lane run stopped at {waves['time'][-1]:.4g} s; see {workdir}/lane.log")
    result = evaluate(waves, settings, sent, corner.vdd, DESER_DELAY)
    result.figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    np.savetxt(Path(workdir) / "pd_dt.csv", np.column_stack([result.sent, result.differences * 1e12]),
               fmt="%.4f", header="sent_bit pd_dt_ps", delimiter=",")
    return result, waves


def channel_run(model, settings, workdir):
    """Transistor deck of one channel, then its comparison with the model and its replay."""
    sent, aggressors = stream(settings)
    result, waves = run(settings, workdir)
    figures = dict(result.figures)
    centre = float(np.sum(model.tau * model.weight))
    peak = sampled_vrx(waves, result.instants, centre)
    figures["vrx_peak_mv"] = peak * 1e3
    figures["vrx_limit_mv"] = model.limit * 1e3
    figures["vrx_peak_ratio"] = peak / model.limit
    figures["vrx_inner_mv"] = sampled_inner_vrx(waves, result.instants, centre, result.sent) * 1e3
    rms, deviation = sampled_cm(waves, result.instants, centre)
    figures["vrx_cm_rms_mv"] = rms * 1e3
    figures["vrx_cm_peak_mv"] = deviation * 1e3
    compared, model_dt = compare(model, result, settings, sent, aggressors)
    figures.update(compared)
    np.savetxt(Path(workdir) / "model_pd_dt.csv", np.column_stack([result.sent, model_dt * 1e12]),
               fmt="%.4f", header="sent_bit pd_dt_ps (model)", delimiter=",")
    figures["replay_failures"], figures["replay_words"] = replay(result, Path(workdir) / "replay")
    return figures


def lane(workdir, channels=CHANNELS, settle=32, count=254, model_path=None):
    """Every step of the lane at the signoff corner; returns figures by channel."""
    from lifelinerx import model as models

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if model_path:
        model = models.Model.load(model_path)
        if model.ui != UI:
            raise ValueError(f"the model {model_path} is made for {model.rate_gbps} Gb/s, the lane "
                             f"runs at {1e-9 / UI:.0f} Gb/s")
        model.params.setdefault("trained", {name: model.train(name)[0] for name in CHANNELS})
        model_path = model.save(workdir / "model.json", models.inputs_hash())
    else:
        model, model_path = characterised_model(workdir)

    with ThreadPoolExecutor(max_workers=2) as pool:
        trainings = dict(zip(channels, pool.map(lambda name: train(model, model_path, name, workdir),
                                                channels)))
    traces = {name: (table["values"].get("trace_columns"), table["values"].get("trace"))
              for name, (_, _, table) in trainings.items()}
    (workdir / "training.json").write_text(json.dumps(traces))

    def deck(name):
        settings = Settings(channel=name, settle=settle, count=count, codes=trainings[name][0])
        return channel_run(model, settings, workdir / f"deck_{name}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        decks = dict(zip(channels, pool.map(deck, channels)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = {name: {**trainings[name][1], **decks[name]} for name in channels}
    total = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return found, total


def printed(found, total):
    """Figures as the bench prints them: the long channel bare, the short one prefixed."""
    lines = []
    for name, figures in found.items():
        prefix = "" if name == "long" else f"{name}_"
        for key, value in figures.items():
            text = f"{value:.6g}" if isinstance(value, float) else f"{value}"
            lines.append(f"{prefix}{key} = {text}")
    lines.append(f"lane_cpu_s = {total:.6g}")
    return lines


def main(argv=None):
    from lifelinerx import stateye
    from lifelinerx import model as models

    parser = argparse.ArgumentParser(description="train the lane on the model, then run it on transistors")
    parser.add_argument("--channel", action="append", choices=CHANNELS, default=None,
                        help="run only these channels (default: both)")
    parser.add_argument("--rate", type=rate.check, default=rate.DEFAULT_GBPS, metavar="GBPS",
                        help="bit rate in Gb/s: 12 or 16 (default 12)")
    parser.add_argument("--settle", type=int, default=32)
    parser.add_argument("--count", type=int, default=254)
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--model", default=None,
                        help="a model file of this corner from an earlier run, in place of characterising again")
    args = parser.parse_args(argv)
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane"
    channels = tuple(args.channel or CHANNELS)
    use_rate(args.rate)
    try:
        found, total = lane(workdir, channels, args.settle, args.count, args.model)
    except (OSError, ValueError, KeyError, spice.SpiceError, measure.MeasureError, isi.FitError,
            characterise.CharacteriseError, models.ModelError, stateye.EyeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for line in printed(found, total):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
