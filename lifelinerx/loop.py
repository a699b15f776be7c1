# ------------------------------------------------------------------------------------------
# loop.py   tap-1 and tap-2 loops of both halves against held decisions
# ------------------------------------------------------------------------------------------
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lifelinerx import corner as corners
from lifelinerx import measure, spice
from lifelinerx import slice as slicebench

ROOT = corners.ROOT
PERIOD = slicebench.PERIOD
UI = PERIOD / 2
DELAY = slicebench.CLOCK_DELAY
AMPLITUDE = 0.25         # differential vrx of a bit, V: a strong bit inside the linear range
BIT_LEAD = -25e-12       # vrx settles on a bit this long before its launch edge (here after it),
                         # so that the starved stages sample its middle at every corner
SEGMENT = 5              # launches of each half in a segment of the strong tap-1 set
LEAD = 4                 # launches after a code step before the first measured one
TAIL = 2                 # launches left out before the next code step (half B's last edge)
MAX_STEP = 2e-12         # as the lane (design notes, 4.1)
# the previous bit alternates in every half: A and B both see 1100 or both 0110
PATTERNS = ((1, 1, 0, 0), (0, 1, 1, 0))
TAPS = (0, 63)
MID = 32
MODES = ("loop", "held0", "held1")
CELLS = slicebench.CELLS
HALVES = ("a", "b")

# deserialiser flip-flop, subtracted from the capture slack
# The flop bench holds both in its rows flop_setup and flop_hold at every corner (11.8 ps and
# 2.5 ps at ss, the largest of the three corners, measured in 1 ps steps), so a slower
# flip-flop fails there.
FLOP_SETUP = 14e-12
FLOP_HOLD = 3e-12

# weak previous decisions
WEAK_MARGIN = 2e-12      # PD time difference of a weak bit, s
# The judged half covers every (bit, previous bit) case while the weak half alternates, so
# that every previous decision toggles.
WEAK_PATTERNS = {"a": (0, 1, 1, 0, 1, 1, 0, 0), "b": (1, 0, 0, 1, 1, 1, 0, 0)}
WEAK_LAUNCHES = 14

# tap 2: each half runs 001011, where four of six launches see their decision of two bits
# before toggle, one in each (bit, bit n-2) case
TAP2_PATTERN = (0, 0, 0, 0, 1, 1, 0, 0, 1, 1, 1, 1)
TAP2_LAUNCHES = 18

# tap 1 at the extreme trims
# A trim at 255 sets the balance stage at 0, so the DFE edge reaches tap 1 earliest there.
# Each extreme trim's strong set runs about the vrx that brings the data PD back to its own
# zero, read from two launches at vrx 0 in the static run.
EXTREME_TRIMS = (0, 255)

# extreme trim and error codes, and the decision latency budget
CODE_PAIRS = ((0, 0), (0, 255), (255, 0), (255, 255))
CODE_LAUNCHES = 14
TOP = 255
SLICE_SIGMA = 2.8e-12                                   # slice's own offset, rms at the PD
FRONT_END_SIGMA_MV = {"tt": 21.6, "ss": 16.3, "ff": 28.5}  # front end's offset at vrx, rms
OFFSET_SIGMAS = 2.5                                     # half of the offset's 5 sigma

# static transfer and decisions of both halves, for the weak levels and the gain
STATIC_MV = (-80, -60, -40, -30, -20, -15, -10, -7.5, -5, -2.5, 0, 2.5, 5, 7.5, 10, 12.5, 15, 17.5, 20, 25,
             30, 40, 60, 80)
STATIC_TRIM_MV = 0       # level of the static run's steps at the extreme trims
STATIC_SETTLE = 2        # periods before the first level
STATIC_PERIODS = 2       # periods a level; the last launch of each half is measured
DECISION_READ = 230e-12  # decision read this long after its launch


class LoopError(RuntimeError):
    pass


def use_rate(gbps):
    """Clock period and bit period of every later deck, the slice's sources included."""
    global PERIOD, UI
    slicebench.use_rate(gbps)
    PERIOD = slicebench.PERIOD
    UI = PERIOD / 2


@dataclass(frozen=True)
class Segment:
    kind: str                 # strong, weak, tap2, codes or offset
    pattern: tuple
    launches: int = 2 * SEGMENT
    tap1: tuple = (MID, MID)  # half A, half B
    tap2: int = MID
    trim: int = 128
    err: int = 128
    weak: str = ""            # half whose bits are weak
    offset: int = 0           # sign of the static vrx offset


def label(segment):
    """Kind of a segment, with its trim where a tap-1 set runs away from mid code."""
    if segment.kind in ("strong", "weak") and segment.trim != 128:
        return f"{segment.kind}_t{segment.trim:03d}"
    return segment.kind


# ------------------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------------------
def segments(mode="loop"):
    """Segments in time order; the held runs stop after the tap-2 set."""
    found = [Segment("strong", pattern, tap1=(tap, tap)) for tap in TAPS for pattern in PATTERNS]
    for judged, weak in (("a", "b"), ("b", "a")):
        for tap in TAPS:
            codes = (tap, MID) if judged == "a" else (MID, tap)
            found.append(Segment("weak", WEAK_PATTERNS[judged], WEAK_LAUNCHES, tap1=codes, weak=weak))
    found += [Segment("tap2", TAP2_PATTERN, TAP2_LAUNCHES, tap2=tap) for tap in TAPS]
    found += [Segment("strong", pattern, tap1=(tap, tap), trim=trim)
              for trim in EXTREME_TRIMS for tap in TAPS for pattern in PATTERNS]
    if mode != "loop":
        return found
    found += [Segment("codes", PATTERNS[0], CODE_LAUNCHES, tap1=(TAPS[-1], TAPS[-1]), trim=trim, err=err)
              for trim, err in CODE_PAIRS]
    found += [Segment("offset", PATTERNS[0], CODE_LAUNCHES, tap1=(TAPS[-1], TAPS[-1]), trim=TOP, err=TOP,
                      offset=sign) for sign in (1, -1)]
    return found


def stream(mode="loop"):
    """Bit, segment index and position in the segment of every launch (even launches half A)."""
    bits, owner, position = [], [], []
    for index, segment in enumerate(segments(mode)):
        if segment.launches % 2 or segment.launches <= LEAD + TAIL:
            raise LoopError(f"segment {index} has {segment.launches} launches")
        for step in range(segment.launches):
            bits.append(segment.pattern[step % len(segment.pattern)])
            owner.append(index)
            position.append(step)
    return np.array(bits), np.array(owner), np.array(position)


def measured(mode="loop"):
    """Launches read in every segment: after the code has settled, before the next step."""
    _, owner, position = stream(mode)
    lengths = np.array([segment.launches for segment in segments(mode)])[owner]
    return (position >= LEAD) & (position < lengths - TAIL)


def launch_times(count):
    return DELAY + UI * np.arange(count)


def levels_of(mode, weak_levels, offset, centres=None):
    """Differential vrx of every launch in V: strong bits, weak bits, the static offset and the
    centre of each extreme trim's tap-1 set."""
    bits, owner, _ = stream(mode)
    table = segments(mode)
    centres = centres or {}
    values = AMPLITUDE * (2 * bits - 1.0)
    for index in range(bits.size):
        segment = table[owner[index]]
        if segment.weak and HALVES[index % 2] == segment.weak:
            values[index] = weak_levels[(segment.weak, int(bits[index]))]
        values[index] += segment.offset * offset
        if label(segment) != segment.kind:
            if segment.trim not in centres:
                raise LoopError(f"no vrx centre for trim {segment.trim}")
            values[index] += centres[segment.trim]
    return values


def level_points(levels):
    """PWL points of vrx, each level settled BIT_LEAD before its launch, 25 ps edges."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        moment = DELAY + index * UI - BIT_LEAD - slicebench.EDGE
        if levels[index] != levels[index - 1]:
            points += [(moment, levels[index - 1]), (moment + slicebench.EDGE, levels[index])]
    return points


def vrx_points(bits):
    """Differential vrx in V of strong bits, as level_points."""
    return level_points([AMPLITUDE * (2 * bit - 1) for bit in bits])


def code_lines(mode):
    """Tap, trim and error codes of both halves, stepped in the low phase of half A."""
    table = segments(mode)
    firsts = np.concatenate([[0], np.cumsum([segment.launches for segment in table])[:-1]]) // 2
    lines = []
    for side, half in enumerate(HALVES):
        lines += slicebench.code_sources(half, "w1_", [s.tap1[side] for s in table], firsts, width=6)
        lines += slicebench.code_sources(half, "w2_", [s.tap2 for s in table], firsts, width=6)
        lines += slicebench.code_sources(half, "trim", [s.trim for s in table], firsts)
        lines += slicebench.code_sources(half, "err", [s.err for s in table], firsts)
    return lines


# ------------------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------------------
def half_codes():
    """Static codes of both halves, with each half's tap-1 bits behind 1 ohm from the shared bits."""
    codes = []
    for half in HALVES:
        codes += slicebench.static_codes(half, skip=("w1_",))
        codes += [f"r{half}w1_{bit} w1_{bit} {half}w1_{bit} 1" for bit in range(6)]
    return codes


def halves(from_b=("db", "db_b"), from_a=("da", "da_b"), held=False):
    """Half A on ck0 and half B on ck180, each tap 1 fed from the given decision pair."""
    lines = ["* half A on ck0 and half B on ck180, as in lrx_rx",
             *slicebench.half_line("xha", "ck0", *from_b, "da", "da_b", "ea", "ea_b", "a"),
             *slicebench.half_line("xhb", "ck180", *from_a, "db", "db_b", "eb", "eb_b", "b")]
    if held:
        lines = [line.replace(" vdd 0 lrx_half", " vdd 0 held_x held_x_b lrx_half_held") for line in lines]
    return lines


def held_half(path=None):
    """lrx_half with tap 2's decision on two new ports, its own decision still loading a copy.

    Made from the half's netlist in every run. The copy of tap 2 keeps the bank gates of the
    real stage on the decision nets, so that d and d_b are loaded as in lrx_half.
    """
    lines = Path(path or ROOT / "spice" / "lrx_half.sp").read_text().splitlines()
    out, taps, header = [], 0, False
    for line in lines:
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", "lrx_half"]:
            out.append(line.replace("lrx_half", "lrx_half_held", 1))
            header = True
            continue
        if header and not line.startswith("+"):
            out.append("+ held_x held_x_b")
            header = False
        if words[:1] == ["xtap2"]:
            if len(words) != 14 or words[-1] != "lrx_tap":
                raise LoopError(f"tap 2 of lrx_half is not one lrx_tap line: {line.strip()}")
            taps += 1
            out.append(" ".join(words[:3] + ["held_x", "held_x_b"] + words[5:]))
            out.append(" ".join(["xtap2_load", "vss", "tap2_load_out"] + words[3:]))
            continue
        if words[:2] == [".ends", "lrx_half"]:
            out.append(".ends lrx_half_held")
            continue
        out.append(line)
    if taps != 1 or not any(line.startswith(".ends lrx_half_held") for line in out):
        raise LoopError("lrx_half has no single tap-2 stage to hold")
    return out


def flop_lines():
    """Deserialiser flip-flops on the four decisions, as lrx_deser loads them."""
    return ["* deserialiser flops on the decisions",
            "xflop_da da ck0 q_da vdd 0 lrx_deser_flop",
            "xflop_ea ea ck0 q_ea vdd 0 lrx_deser_flop",
            "xflop_db db ck180 q_db vdd 0 lrx_deser_flop",
            "xflop_eb eb ck180 q_eb vdd 0 lrx_deser_flop",
            *[f"cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}" for net in ("q_da", "q_ea", "q_db", "q_eb")]]


def control(name, stop, nodes):
    return [
        ".control",
        "set num_threads=1",
        "save " + " ".join(nodes),
        f"tran 0.5p {float(stop)!r} 0 {MAX_STEP!r}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {name}.dat " + " ".join(nodes),
        "echo loop_run_complete = 1",
        ".endc",
        ".end",
    ]


def netlist(header, cells, mode, weak_levels, offset, centres=None):
    bits, _, _ = stream(mode)
    stop = DELAY + len(bits) * UI + UI
    if mode == "loop":
        from_b, from_a, held, variant = ("db", "db_b"), ("da", "da_b"), [], []
    else:
        high = mode == "held1"
        from_b = from_a = ("xo", "xo_b")
        held = [f"vxo       xo       0 {'{vdd}' if high else '0'}",
                f"vxo_b     xo_b     0 {'0' if high else '{vdd}'}",
                "* tap 2 takes the complement of the decision",
                f"vheld_x   held_x   0 {'0' if high else '{vdd}'}",
                f"vheld_x_b held_x_b 0 {'{vdd}' if high else '0'}"]
        variant = ["* lrx_half with tap 2 held", *held_half()]
    lines = [
        f"* LifelineRx tap-1 and tap-2 loops, {mode}",
        *spice.slice_preamble(header, cells, slicebench.clock_sources()),
        *variant,
        "",
        *slicebench.vrx_sources(slicebench.pwl(level_points(levels_of(mode, weak_levels, offset, centres)))),
        "",
        *halves(from_b, from_a, held=mode != "loop"),
        *held,
        *code_lines(mode),
        "",
        *flop_lines(),
        "",
        *control(f"loop_{mode}", stop, saved()),
    ]
    return "\n".join(lines), stop


def saved():
    nodes = []
    for half in HALVES:
        nodes += [f"v(xh{half}.{node})" for node in slicebench.PD_INPUTS]
        nodes += [f"v(xh{half}.xtap1.gate5)", f"v(xh{half}.dfe_tap)",
                  f"v(xh{half}.xtap2.gate5)", f"v(xh{half}.ref_launch)"]
        nodes += [f"v(xh{half}.{pd}.grant_{side})" for pd in ("xdata", "xerrpd") for side in ("a", "b")]
    return nodes + ["v(da)", "v(db)", "v(ea)", "v(eb)", "v(level)", "v(ck0)", "v(ck180)"]


def static_steps():
    """vrx (mV) and trim of every step of the static run: the transfer at mid trim, then vrx 0
    at each extreme trim."""
    levels = list(STATIC_MV) + [STATIC_TRIM_MV] * len(EXTREME_TRIMS)
    trims = [128] * len(STATIC_MV) + list(EXTREME_TRIMS)
    return levels, trims


def static_netlist(header, cells):
    """Both halves at taps 32 and mid codes, the other half's decision held low, vrx stepped,
    then the trims stepped at vrx 0."""
    levels_mv, trims = static_steps()
    firsts = STATIC_SETTLE + STATIC_PERIODS * np.arange(len(levels_mv))
    stop = DELAY + (firsts[-1] + STATIC_PERIODS + 1) * PERIOD
    levels = [value / 1000 for value in levels_mv]
    lines = [
        "* LifelineRx static transfer of both halves",
        *spice.slice_preamble(header, cells, slicebench.clock_sources()),
        "",
        *slicebench.vrx_sources(slicebench.pwl(slicebench.held(levels, firsts))),
        "",
        *halves(("xo", "xo_b"), ("xo", "xo_b")),
        "vxo   xo   0 0",
        "vxo_b xo_b 0 {vdd}",
        *[line for half in HALVES for line in slicebench.static_codes(half, skip=("trim",))],
        *[line for half in HALVES for line in slicebench.code_sources(half, "trim", trims, firsts)],
        "",
        *flop_lines(),
        "",
        *control("loop_static", stop, [f"v(xh{half}.{node})" for half in HALVES for node in ("data_a", "data_b")]
                 + ["v(da)", "v(db)"]),
    ]
    return "\n".join(lines), stop


# ------------------------------------------------------------------------------------------
# static transfer
# ------------------------------------------------------------------------------------------
def static_differences(waves, vdd):
    """PD time difference and decision of each half at each static step, from its last launch there."""
    firsts = STATIC_SETTLE + STATIC_PERIODS * np.arange(len(static_steps()[0]))
    result = {}
    for side, half in enumerate(HALVES):
        for name in (f"v(xh{half}.data_a)", f"v(xh{half}.data_b)", f"v(d{half})"):
            if name not in waves:
                raise LoopError(f"the static run lacks {name}")
        # A level steps in half A's low phase, which is inside half B's aperture, so B's last
        # launch of a level already sees the next one and its first is read instead.
        picked = firsts + (STATIC_PERIODS - 1 if half == "a" else 0)
        launches = DELAY + side * UI + PERIOD * picked
        dt = measure.pd_time_differences(waves["time"], waves[f"v(xh{half}.data_a)"],
                                         waves[f"v(xh{half}.data_b)"], launches, PERIOD, vdd / 2)
        # a slow decision lands up to 180 ps after its launch at ss, the next one 290 ps after it
        decided = np.interp(launches + DECISION_READ, waves["time"], waves[f"v(d{half})"]) > vdd / 2
        result[half] = (dt, decided.astype(int))
    return result


def pd_zero(dt, decided):
    """PD time difference at which the half's decision turns from 0 to 1 over the rising levels."""
    dt = np.asarray(dt, dtype=float)
    decided = np.asarray(decided)
    if dt.shape != decided.shape or not np.all(np.isfinite(dt)):
        raise LoopError("the static transfer needs a time difference and a decision at every level")
    flips = np.nonzero(np.diff(decided) != 0)[0]
    if flips.size != 1 or decided[0] != 0 or decided[-1] != 1:
        raise LoopError(f"the decisions over the static levels are not one step from 0 to 1: {decided.tolist()}")
    return float((dt[flips[0]] + dt[flips[0] + 1]) / 2)


def weak_levels(levels_mv, dt, zero=0.0, margin=WEAK_MARGIN):
    """vrx (V) of a weak 0 and a weak 1 of one half, and its small-signal gain (ps/V).

    Each level is interpolated on the static transfer where the PD time difference lies margin
    below and above the PD's own zero.
    """
    levels_mv = np.asarray(levels_mv, dtype=float)
    dt = np.asarray(dt, dtype=float)
    if levels_mv.shape != dt.shape or levels_mv.size < 3 or not np.all(np.isfinite(dt)):
        raise LoopError("the static transfer needs a PD time difference at every level")
    if np.any(np.diff(levels_mv) <= 0) or np.any(np.diff(dt) <= 0):
        raise LoopError("the static transfer must rise with vrx over the weak levels")
    near = np.abs(levels_mv) <= slicebench.SMALL_SIGNAL_MV
    gain = float(np.polyfit(levels_mv[near], dt[near], 1)[0] * 1e15)
    found = {}
    for bit, target in ((0, zero - margin), (1, zero + margin)):
        if not dt[0] <= target <= dt[-1]:
            raise LoopError(f"the static levels do not reach {target * 1e12:+.1f} ps")
        found[bit] = float(np.interp(target, dt, levels_mv)) / 1000
    return found, gain


def trim_centres(dt_by_half, zeros, gains):
    """vrx (V) that brings the data PD back to its own zero at each extreme trim.

    dt_by_half holds each half's PD time difference at the extreme trims with vrx at
    STATIC_TRIM_MV, in the order of EXTREME_TRIMS. Both halves share vrx, so the centre is the
    mean of the halves' centres, each its distance from the zero over its small-signal gain.
    """
    centres = {}
    for position, trim in enumerate(EXTREME_TRIMS):
        found = []
        for half in HALVES:
            dt = np.asarray(dt_by_half[half], dtype=float)
            if dt.shape != (len(EXTREME_TRIMS),) or not np.isfinite(dt[position]):
                raise LoopError(f"half {half} has no PD time difference at trim {trim}")
            if not gains[half] > 0:
                raise LoopError(f"the gain of half {half} is not positive")
            found.append(STATIC_TRIM_MV / 1000 - (dt[position] - zeros[half]) / (gains[half] * 1e-12))
        centres[trim] = float(np.mean(found))
    return centres


def offset_at_vrx(gain_ps_per_v, process):
    """Half of the offset's 5 sigma at vrx in V: slice and front end in quadrature."""
    if not gain_ps_per_v > 0:
        raise LoopError(f"the gain {gain_ps_per_v:.3g} ps/V is not positive")
    if process not in FRONT_END_SIGMA_MV:
        raise LoopError(f"no front-end offset for corner {process}")
    slice_mv = SLICE_SIGMA * 1e12 / gain_ps_per_v * 1000
    return OFFSET_SIGMAS * float(np.hypot(slice_mv, FRONT_END_SIGMA_MV[process])) / 1000


# ------------------------------------------------------------------------------------------
# weights
# ------------------------------------------------------------------------------------------
def differences(waves, vdd, count):
    """PD data time difference of every launch, in launch order."""
    launches = launch_times(count)
    time = waves["time"]
    result = np.full(count, np.nan)
    for parity, half in enumerate(HALVES):
        result[parity::2] = measure.pd_time_differences(
            time, waves[f"v(xh{half}.data_a)"], waves[f"v(xh{half}.data_b)"], launches[parity::2], PERIOD, vdd / 2)
    return result


def cases(dt_by_mode):
    """Mean time difference per (mode, kind, code, half, bit, earlier bit) over the measured launches.

    The code is the judged tap's, and the earlier bit the other half's previous one for tap 1
    and the own half's of two bits before for tap 2. Tap 2 counts only the launches whose
    decision toggled, and a weak segment only the launches of its judged half.
    """
    bits, owner, _ = stream("held0")
    table = segments("held0")
    read = measured("held0")
    found = {}
    for mode, dt in dt_by_mode.items():
        for index in np.nonzero(read)[0]:
            segment, half = table[owner[index]], HALVES[index % 2]
            if segment.kind == "tap2":
                if index < 4 or bits[index - 2] == bits[index - 4]:
                    continue
                key = (mode, "tap2", segment.tap2, half, int(bits[index]), int(bits[index - 2]))
            else:
                if segment.kind == "weak" and half == segment.weak:
                    continue
                code = segment.tap1[HALVES.index(half)]
                key = (mode, label(segment), code, half, int(bits[index]), int(bits[index - 1]))
            found.setdefault(key, []).append(dt[index])
    return {key: float(np.mean(values)) for key, values in found.items()}


def applied_weights(dt_by_mode, kind="strong"):
    """Weight applied live as a percentage of the held one, every half and bit case of a kind."""
    count = stream("held0")[0].size
    for mode in MODES:
        if mode not in dt_by_mode:
            raise LoopError(f"no run of mode {mode}")
        if dt_by_mode[mode].size < count or not np.all(np.isfinite(dt_by_mode[mode][:count])):
            raise LoopError(f"a launch of mode {mode} has no PD time difference")
    table = cases({mode: dt[:count] for mode, dt in dt_by_mode.items()})
    percents = {}
    for half in HALVES:
        for current in (0, 1):
            for earlier in (0, 1):
                held = f"held{earlier}"
                try:
                    moved = table[("loop", kind, 63, half, current, earlier)] - table[("loop", kind, 0, half, current, earlier)]
                    static = table[(held, kind, 63, half, current, earlier)] - table[(held, kind, 0, half, current, earlier)]
                except KeyError:
                    raise LoopError(f"no {kind} launch of half {half} with bits {current}, {earlier}") from None
                if abs(static) < 0.5e-12:
                    raise LoopError(f"the {kind} tap moves half {half} by only {static * 1e12:.3g} ps when held")
                percents[(half, current, earlier)] = 100 * moved / static
    return percents


def wrong_decisions(dt_by_mode):
    """Launches whose PD time difference disagrees with the sent bit, every mode.

    The code and offset segments are left out: there the extreme trims move the PD's zero by
    more than a strong bit at some corners, which no trained lane does without the matching
    offset. So is the last launch of each segment, half B's, whose codes step while its edge
    is in the taps.
    """
    count = 0
    for mode, dt in dt_by_mode.items():
        bits, owner, position = stream(mode)
        table = segments(mode)
        kinds = np.array([segment.kind for segment in table])[owner]
        lengths = np.array([segment.launches for segment in table])[owner]
        judged = np.isin(kinds, ("strong", "weak", "tap2")) & (position < lengths - 1)
        judged[0] = False
        sign = np.where(bits == 1, 1, -1)
        count += int(np.count_nonzero(judged & ~(dt[:bits.size] * sign > 0)))
    return count


def weak_margins(dt, zeros=None):
    """|PD time difference - PD zero| of the weak half's measured launches in the loop run."""
    zeros = zeros or {half: 0.0 for half in HALVES}
    _, owner, _ = stream("loop")
    table = segments("loop")
    read = measured("loop")
    picked = [abs(dt[index] - zeros[HALVES[index % 2]]) for index in np.nonzero(read)[0]
              if table[owner[index]].weak == HALVES[index % 2]]
    if not picked:
        raise LoopError("no weak launch")
    return float(min(picked)), float(max(picked))


# ------------------------------------------------------------------------------------------
# timing
# ------------------------------------------------------------------------------------------
def decision_latency(waves, vdd, half, pair, decision, count, grants=None):
    """Latency from each launch source edge of a half to its latched decision, and lost changes.

    A change is expected where the PD's input order differs from that of the half's launch
    before, and is searched from the earlier input's rise of its own launch to that of the
    next, so that a decision landing after the next launch edge is still paired with its own
    launch. A change that is expected and not found, or a launch with a missing input edge,
    counts as lost. Returns the latency of each change (nan elsewhere), the lost launches and
    the latched time of every launch. A decision that keeps its value leaves no edge on its
    output, so its latched time is the rise of its grant (the PD's output driver input, given
    by grants) plus the median grant-to-output delay of the changes.
    """
    launches = launch_times(count)[HALVES.index(half)::2]
    time = waves["time"]
    level = vdd / 2
    inputs = [waves[f"v(xh{half}.{node})"] for node in pair]
    # the data reference path anchors both pairs, so error pulses later than a period pair up
    reference = slicebench.rise_phase(time, waves[f"v(xh{half}.data_b)"], launches, level)
    found = [slicebench.pulses(time, wave, launches, level,
                               slicebench.rise_phase(time, wave, launches, level, reference)) for wave in inputs]
    early = np.fmin(found[0][:, 0], found[1][:, 0])
    order = found[0][:, 0] > found[1][:, 0]
    complete = np.isfinite(found[0][:, 0]) & np.isfinite(found[1][:, 0])
    moves = np.sort(np.concatenate([measure.crossings(time, waves[decision], level, rising=True),
                                    measure.crossings(time, waves[decision], level, rising=False)]))
    granted = np.array([])
    if grants:
        granted = np.sort(np.concatenate([measure.crossings(time, waves[node], level, rising=True) for node in grants]))
    latency = np.full(launches.size, np.nan)
    grant = np.full(launches.size, np.nan)
    lost = np.zeros(launches.size, dtype=bool)
    for index in range(1, launches.size):
        if not (complete[index] and complete[index - 1]):
            lost[index] = True
            continue
        end = early[index + 1] if index + 1 < launches.size and np.isfinite(early[index + 1]) else early[index] + PERIOD
        rises = granted[(granted >= early[index]) & (granted < end)]
        if rises.size:
            grant[index] = rises[0] - launches[index]
        if order[index] == order[index - 1]:
            continue
        inside = moves[(moves >= early[index]) & (moves < end)]
        if inside.size:
            latency[index] = inside[0] - launches[index]
        else:
            lost[index] = True
    latched = latency.copy()
    if grants:
        both = np.isfinite(latency) & np.isfinite(grant)
        if not both.any():
            raise LoopError(f"{decision} never changes after its grant")
        kept = np.isnan(latency) & ~lost
        kept[0] = False
        lost |= kept & np.isnan(grant)
        latched = np.where(kept, grant + np.median(latency[both] - grant[both]), latency)
    return latency, lost, latched


def clock_delay(waves, vdd, node, launches):
    """Mean delay from the bench source's launch edges to the buffered clock's rising edges."""
    rises = measure.crossings(waves["time"], waves[node], vdd / 2, rising=True)
    delays = [rises[rises >= start][0] - start for start in launches if np.any(rises >= start)]
    if not delays:
        raise LoopError(f"{node} never rises")
    return float(np.median(delays))


def capture_slack(latency, delays):
    """Setup and hold slack of each decision at its deserialiser capture edge.

    Data decisions are captured on the next launch edge of their own phase, error decisions one
    phase later. The capture edge is the buffered clock; the flip-flop's own setup and hold
    are not subtracted.
    """
    slack = {}
    for half in HALVES:
        own, other = delays[half], delays[HALVES[1 - HALVES.index(half)]]
        for kind, capture in (("data", PERIOD + own), ("error", 1.5 * PERIOD + other)):
            earliest, latest = latency[f"{kind}_{half}"]
            slack[f"{kind}_{half}_setup"] = capture - latest
            slack[f"{kind}_{half}_hold"] = PERIOD + earliest - capture
    return slack


def spread(values):
    values = np.asarray(values, dtype=float)
    values = values[np.isfinite(values)]
    if values.size == 0:
        raise LoopError("no decision changed in the launches read")
    return float(values.min()), float(values.max())


def tap2_settle(waves, vdd, half, count):
    """Time from tap 2's MSB bank gate reaching 90 % of its swing to the next reference edge
    of the half, for each launch; nan where the gate does not move in that launch."""
    launches = launch_times(count)[HALVES.index(half)::2]
    time = waves["time"]
    gate = waves[f"v(xh{half}.xtap2.gate5)"]
    settled = np.sort(np.concatenate([measure.crossings(time, gate, 0.9 * vdd, rising=True),
                                      measure.crossings(time, gate, 0.1 * vdd, rising=False)]))
    starts = measure.crossings(time, gate, 0.5 * vdd, rising=True)
    starts = np.sort(np.concatenate([starts, measure.crossings(time, gate, 0.5 * vdd, rising=False)]))
    edges = measure.crossings(time, waves[f"v(xh{half}.ref_launch)"], vdd / 2, rising=True)
    result = np.full(launches.size, np.nan)
    for index, start in enumerate(launches):
        after = edges[edges >= start]
        if not after.size:
            continue
        moved = starts[(starts >= start - PERIOD / 2) & (starts < after[0] + PERIOD / 2)]
        if moved.size:
            done = settled[settled >= moved[0]]
            result[index] = after[0] - (done[0] if done.size else np.inf)
    return result


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def read_run(workdir, name, stop):
    waves = slicebench.read_wrdata(Path(workdir) / f"{name}.dat")
    if waves["time"][-1] < 0.999 * stop:
        raise spice.SpiceError(f"the {name} run stopped at {waves['time'][-1]:.4g} s")
    return waves


def simulate(text, stop, workdir, name):
    log = spice.run(text, workdir, name)
    if "loop_run_complete = 1" not in log:
        raise spice.SpiceError(f"the {name} run did not reach its end; see {workdir}/{name}.log")
    return read_run(workdir, name, stop)


def timing(waves, vdd):
    """Per-launch latencies, lost changes and tap-2 settling of the loop run, and clock delays."""
    count = stream("loop")[0].size
    found = {}
    for half in HALVES:
        for kind, pair, pd, output in (("data", ("data_b", "data_a"), "xdata", "d"),
                                        ("error", ("error_b", "error_a"), "xerrpd", "e")):
            grants = [f"v(xh{half}.{pd}.grant_{side})" for side in ("a", "b")]
            found[f"{kind}_{half}"] = decision_latency(waves, vdd, half, pair, f"v({output}{half})", count, grants)
        found[f"tap2_{half}"] = tap2_settle(waves, vdd, half, count)
    launches = launch_times(count)
    delays = {"a": clock_delay(waves, vdd, "v(ck0)", launches[0::2]),
              "b": clock_delay(waves, vdd, "v(ck180)", launches[1::2])}
    return found, delays


def run(workdir, header, cells, vdd, process):
    static = static_netlist(header, cells)
    waves = simulate(*static, workdir, "loop_static")
    levels, gains, zeros, at_trims = {}, {}, {}, {}
    count = len(STATIC_MV)
    for half, (dt, decided) in static_differences(waves, vdd).items():
        zeros[half] = pd_zero(dt[:count], decided[:count])
        found, gains[half] = weak_levels(STATIC_MV, dt[:count], zeros[half])
        for bit, value in found.items():
            levels[(half, bit)] = value
        at_trims[half] = dt[count:]
    centres = trim_centres(at_trims, zeros, gains)
    offset = offset_at_vrx(min(gains.values()), process)

    # the three runs are independent once the static run has set their levels
    def one(mode):
        text, stop = netlist(header, cells, mode, levels, offset, centres)
        waves = simulate(text, stop, workdir, f"loop_{mode}")
        return differences(waves, vdd, stream(mode)[0].size), timing(waves, vdd) if mode == "loop" else None

    with ThreadPoolExecutor(max_workers=len(MODES)) as pool:
        done = dict(zip(MODES, pool.map(one, MODES)))
    dt_by_mode = {mode: done[mode][0] for mode in MODES}
    return {"dt": dt_by_mode, "timing": done["loop"][1], "levels": levels, "gains": gains, "zeros": zeros,
            "offset": offset, "centres": centres}


def timing_figures(timed):
    """Latency, capture slack, lost decisions and tap-2 settling from the loop run."""
    found, delays = timed
    bits, owner, _ = stream("loop")
    table = segments("loop")
    read = measured("loop")
    kinds = np.array([segment.kind for segment in table])[owner]
    half_of = np.array([HALVES[index % 2] for index in range(bits.size)])
    weak_half = np.array([table[index].weak for index in owner]) == half_of
    figures = {}

    def picked(name, mask, which=0):
        half = name[-1]
        return found[name][which][(mask & (half_of == half))[HALVES.index(half)::2]]

    # capture at every code, weak data decisions included
    captured = read & (kinds != "offset")
    latency = {}
    for name in found:
        if name.startswith("tap2"):
            continue
        mask = captured & ~weak_half if name.startswith("error") else captured
        latency[name] = spread(picked(name, mask))
        figures[f"latency_{name}_min_ps"] = latency[name][0] * 1e12
        figures[f"latency_{name}_max_ps"] = latency[name][1] * 1e12
    slack = capture_slack(latency, delays)
    for name, value in slack.items():
        figures[f"slack_{name}_ps"] = value * 1e12
    setup = min(value for name, value in slack.items() if name.endswith("setup"))
    hold = min(value for name, value in slack.items() if name.endswith("hold"))
    figures["capture_setup_min_ps"] = setup * 1e12
    figures["capture_hold_min_ps"] = hold * 1e12
    figures["capture_setup_margin_ps"] = (setup - FLOP_SETUP) * 1e12
    figures["capture_hold_margin_ps"] = (hold - FLOP_HOLD) * 1e12

    # latency and lost changes at each pair of extreme codes
    for index, segment in enumerate(table):
        if segment.kind != "codes":
            continue
        mask = read & (owner == index)
        tag = f"t{segment.trim:03d}_e{segment.err:03d}"
        for kind in ("data", "error"):
            values = np.concatenate([picked(f"{kind}_{half}", mask, 2) for half in HALVES])
            if np.any(np.isfinite(values)):
                figures[f"latency_{kind}_{tag}_max_ps"] = spread(values)[1] * 1e12
        figures[f"lost_{tag}"] = int(sum(np.count_nonzero(picked(name, mask, 1)) for name in found
                                         if not name.startswith("tap2")))

    # budget: top codes and half of 5 sigma, the worse offset direction
    worst = {}
    for kind in ("data", "error"):
        for sign in (1, -1):
            mask = read & (kinds == "offset") & np.array([table[index].offset == sign for index in owner])
            values = np.concatenate([picked(f"{kind}_{half}", mask, 2) for half in HALVES])
            value = spread(values)[1] * 1e12
            figures[f"decision_latency_{kind}_{'pos' if sign > 0 else 'neg'}_ps"] = value
            worst[kind] = max(worst.get(kind, -np.inf), value)
        figures[f"decision_latency_{kind}_ps"] = worst[kind]
    figures["decision_latency_ps"] = max(worst.values())

    # lost changes over every launch read, weak error decisions aside
    lost = 0
    for name, value in found.items():
        if name.startswith("tap2"):
            continue
        missing = value[1]
        mask = read & ~weak_half if name.startswith("error") else read
        half = name[-1]
        lost += int(np.count_nonzero(missing & (mask & (half_of == half))[HALVES.index(half)::2]))
    figures["lost_decisions"] = lost

    # tap 2's bank gates against the next reference edge, where its decision toggled
    toggled = read & (kinds == "tap2") & np.array([index >= 4 and bits[index - 2] != bits[index - 4]
                                                   for index in range(bits.size)])
    settle = []
    for half in HALVES:
        values = found[f"tap2_{half}"][(toggled & (half_of == half))[HALVES.index(half)::2]]
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise LoopError(f"tap 2's gate of half {half} does not move where its decision toggles")
        settle.append(values.min())
    figures["tap2_settle_min_ps"] = float(min(settle)) * 1e12
    return figures


def figures_of(result):
    dt_by_mode = result["dt"]
    strong = applied_weights(dt_by_mode, "strong")
    weak = applied_weights(dt_by_mode, "weak")
    tap2 = applied_weights(dt_by_mode, "tap2")
    extreme = {trim: applied_weights(dt_by_mode, f"strong_t{trim:03d}") for trim in EXTREME_TRIMS}
    worst = min([min(strong.values()), min(weak.values())] + [min(values.values()) for values in extreme.values()])
    figures = {"weight_min_pct": worst,
               "weight_strong_min_pct": min(strong.values()), "weight_strong_max_pct": max(strong.values()),
               "weight_weak_min_pct": min(weak.values()), "weight_weak_max_pct": max(weak.values()),
               "tap2_weight_min_pct": min(tap2.values()), "tap2_weight_max_pct": max(tap2.values())}
    for trim, percents in extreme.items():
        figures[f"weight_t{trim:03d}_min_pct"] = min(percents.values())
        figures[f"weight_t{trim:03d}_max_pct"] = max(percents.values())
    prefixes = [("weight", strong), ("weak_weight", weak), ("tap2_weight", tap2)]
    prefixes += [(f"weight_t{trim:03d}", percents) for trim, percents in extreme.items()]
    for prefix, percents in prefixes:
        for (half, current, earlier), value in percents.items():
            figures[f"{prefix}_{half}{current}{earlier}_pct"] = value
    count = stream("held0")[0].size
    table = cases({mode: dt[:count] for mode, dt in dt_by_mode.items()})
    for kind, prefix in (("strong", "static_weight"), ("tap2", "tap2_static")):
        for half in HALVES:
            static = [table[(f"held{p}", kind, 63, half, c, p)] - table[(f"held{p}", kind, 0, half, c, p)]
                      for c in (0, 1) for p in (0, 1)]
            figures[f"{prefix}_{half}_ps"] = float(np.mean(np.abs(static)) * 1e12)
    figures["wrong_decisions"] = wrong_decisions(dt_by_mode)
    low, high = weak_margins(dt_by_mode["loop"], result.get("zeros"))
    figures["weak_margin_min_ps"], figures["weak_margin_max_ps"] = low * 1e12, high * 1e12
    for (half, bit), value in result.get("levels", {}).items():
        figures[f"weak_level_{half}{bit}_mv"] = value * 1000
    for half, value in result.get("gains", {}).items():
        figures[f"static_gain_{half}_ps_per_v"] = value
    for half, value in result.get("zeros", {}).items():
        figures[f"pd_zero_{half}_ps"] = value * 1e12
    if "offset" in result:
        figures["vrx_offset_mv"] = result["offset"] * 1000
    for trim, value in result.get("centres", {}).items():
        figures[f"vrx_centre_t{trim:03d}_mv"] = value * 1000
    if result.get("timing"):
        figures.update(timing_figures(result["timing"]))
        figures["wrong_decisions"] += figures["lost_decisions"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="tap-1 and tap-2 loops of the two halves against held decisions")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop")
    try:
        corner = corners.from_environment()
        header, cells = spice.sources_of_netlist(CELLS)
        figures = figures_of(run(workdir, header, cells, corner.vdd, corner.process))
    except (OSError, ValueError, KeyError, spice.SpiceError, LoopError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
