# ------------------------------------------------------------------------------------------
# slice.py   static vrx-to-PD-time transfer of one half
# ------------------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lifelinerx import corner as corners
from lifelinerx import measure, rate, spice

ROOT = corners.ROOT
PERIOD = 1 / 6e9
EDGE = 25e-12            # 0 to 100 %, so 15 ps from 20 to 80 %
CLOCK_DELAY = 40e-12
SOURCE_OHMS = 100        # closed-loop output resistance of the TIA, about
SETTLE = 3               # launches before the first level
PER_LEVEL = 2            # launches a level; the last one is measured
STEP_AT = 0.6            # level steps in the low clock phase, as a fraction of the period
STEP_EDGE = 20e-12
MAX_STEP = 2e-12         # as the lane (design notes, 4.1)
GAIN_TOLERANCE = 0.2
SMALL_SIGNAL_MV = 20
SEGMENT_MV = 20
TAIL = 3                 # launches of the last level after the last measured one

# differential levels of vrx in mV; fine about zero for the small-signal gain
GRID_MV = np.concatenate([np.arange(-700, -20, 20), [-20, -10, -5, 0, 5, 10, 20], np.arange(40, 720, 20)])
# vrx common mode about the trip point that the servo leaves, mV; the offset sweeps skip the
# saturated ends, which set neither the gain nor the linear range
COMMON_MODES_MV = (0, -30, 30)
CM_SPAN_MV = 400
# lost edges at the rails of vrx and at 0, every pair of extreme trim and error codes
EXTREME_MV = (-700, 0, 700)
EXTREME_CODES = (255, 0, 128)
# error offset at vrx 0, every 16th code and both sides of each major carry
EOFF_CODES = tuple(sorted({*range(0, 256, 16), 63, 64, 127, 128, 191, 192, 255}))
# The codes step in the low clock phase, while the error edges of the launch before are still
# in flight, so each code gets three launches and the middle one is measured.
EOFF_LAUNCHES = 3

CELLS = ["lrx_vcdl", "lrx_tap", "lrx_trim", "lrx_eoff", "lrx_pd", "lrx_deser", "lrx_clkbuf"]
PD_INPUTS = ("data_a", "data_b", "error_a", "error_b")


class SliceError(RuntimeError):
    pass


def use_rate(gbps):
    """Clock period of every later deck: two phases at half the bit rate."""
    global PERIOD
    PERIOD = 2 * rate.unit_interval(gbps)


# ------------------------------------------------------------------------------------------
# bench sources
# ------------------------------------------------------------------------------------------
def clock_sources(delay=CLOCK_DELAY):
    """Both 6 GHz phases behind 100 ohm, with corners at full precision."""
    lines = []
    for name, offset in (("ck0", 0.0), ("ck180", PERIOD / 2)):
        lines += [
            f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay + offset!r} {EDGE!r} {EDGE!r} "
            f"{PERIOD / 2 - EDGE!r} {PERIOD!r})",
            f"r{name} {name}_src {name}_in 100",
        ]
    return lines


def launch_times(count, delay=CLOCK_DELAY):
    return delay + PERIOD * np.arange(count)


def pwl(points):
    return "pwl(" + " ".join(f"{float(time)!r} {float(value)!r}" for time, value in points) + ")"


def stepped(values, first_launch, per_level, delay=CLOCK_DELAY):
    """PWL points holding values[i] from launch first_launch + i * per_level on."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        moment = delay + (first_launch + index * per_level - 1 + STEP_AT) * PERIOD
        points += [(moment, values[index - 1]), (moment + STEP_EDGE, values[index])]
    return points


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def vrx_sources(level_pwl, cm_pwl=None):
    """vrx_p and vrx_n about the trip point of a replica TIA inverter, behind the TIA's impedance.

    cm_pwl, where given, moves the common mode of both lines away from the trip point.
    """
    centre = "v(trip)" if cm_pwl is None else "v(trip) + v(cm)"
    return [
        "Ntrip_n  trip trip 0   0   nmos_slvt nfin=4   $ TIA inverter at 1/16 scale, sets the trip point",
        "Ntrip_p  trip trip vdd vdd pmos_slvt nfin=4   $ as the nmos",
        f"vlevel   level 0 {level_pwl}",
        *([] if cm_pwl is None else [f"vcm      cm 0 {cm_pwl}"]),
        f"bvrx_p   vrx_p_src 0 v = {centre} + v(level) / 2",
        f"bvrx_n   vrx_n_src 0 v = {centre} - v(level) / 2",
        f"rvrx_p   vrx_p_src vrx_p {SOURCE_OHMS}",
        f"rvrx_n   vrx_n_src vrx_n {SOURCE_OHMS}",
        "cw_vrx_p vrx_p 0 {4f*wire_scale*cap_scale}    $ 20 um to both halves",
        "cw_vrx_n vrx_n 0 {4f*wire_scale*cap_scale}    $ 20 um to both halves",
    ]


def half_line(name, ck, xo, xo_b, d, d_b, e, e_b, prefix):
    """One lrx_half with its codes on nets named prefix + field."""
    codes = ([f"{prefix}w1_{k}" for k in range(6)] + [f"{prefix}w2_{k}" for k in range(6)]
             + [f"{prefix}trim{k}" for k in range(8)] + [f"{prefix}err{k}" for k in range(8)])
    return [f"{name} {ck} vrx_p vrx_n {xo} {xo_b} {d} {d_b} {e} {e_b}", "+ " + " ".join(codes) + " vdd 0 lrx_half"]


def static_codes(prefix, tap1=32, tap2=32, trim=128, err=128, skip=()):
    lines = []
    for field, value, width in (("w1_", tap1, 6), ("w2_", tap2, 6), ("trim", trim, 8), ("err", err, 8)):
        if field in skip:
            continue
        for bit, level in enumerate(code_bits(value, width)):
            lines.append(f"v{prefix}{field}{bit} {prefix}{field}{bit} 0 {'{vdd}' if level else '0'}")
    return lines


def decision_loads(d, d_b, e, ck, tag):
    """The next stages of a half's decisions: the other half's tap 1 and the deserialiser's flops."""
    return [
        f"xtap_{tag} tap_in_{tag} tap_out_{tag} {d} {d_b} 0 0 0 0 0 vdd vdd 0 lrx_tap   $ other half's tap 1",
        f"vtap_in_{tag} tap_in_{tag} 0 0",
        f"cw_tap_{tag} tap_out_{tag} 0 {{0.15f*wire_scale*cap_scale}}",
        f"xflop_d_{tag} {d} {ck} q_d_{tag} vdd 0 lrx_deser_flop",
        f"xflop_e_{tag} {e} {ck} q_e_{tag} vdd 0 lrx_deser_flop",
        f"cw_q_d_{tag} q_d_{tag} 0 {{0.15f*wire_scale*cap_scale}}",
        f"cw_q_e_{tag} q_e_{tag} 0 {{0.15f*wire_scale*cap_scale}}",
    ]


# ------------------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------------------
def schedule():
    """Level (V), common mode (V), trim and error codes and kind of every step, its first
    launch and its measured one.

    The kinds are "sweep" (the transfer curve at codes 128, once at each common mode),
    "extreme" (lost edges at the rails of vrx and the extreme codes) and "eoff" (the error
    offset curve at vrx 0).
    """
    levels, cms, trims, errs, kinds = [], [], [], [], []

    def add(level_mv, cm_mv, trim, err, kind):
        levels.append(level_mv / 1000)
        cms.append(cm_mv / 1000)
        trims.append(trim)
        errs.append(err)
        kinds.append(kind)

    # transfer curves
    for cm in COMMON_MODES_MV:
        grid = GRID_MV if cm == 0 else GRID_MV[np.abs(GRID_MV) <= CM_SPAN_MV]
        for value in grid:
            add(value, cm, 128, 128, "sweep")

    # extreme codes
    for trim in EXTREME_CODES:
        for err in EXTREME_CODES:
            for value in EXTREME_MV:
                add(value, 0, trim, err, "extreme")

    # error offset curve
    for code in EOFF_CODES:
        add(0, 0, 128, code, "eoff")

    kinds = np.array(kinds)
    counts = np.where(kinds == "eoff", EOFF_LAUNCHES, PER_LEVEL)
    firsts = SETTLE + np.concatenate([[0], np.cumsum(counts)[:-1]])
    measured = np.where(kinds == "eoff", firsts + 1, firsts + counts - 1)
    return {"level": np.array(levels), "cm": np.array(cms), "trim": np.array(trims),
            "err": np.array(errs), "kind": kinds, "first": firsts, "measured": measured}


def held(values, firsts, delay=CLOCK_DELAY):
    """PWL points holding values[i] from launch firsts[i] on."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        moment = delay + (firsts[index] - 1 + STEP_AT) * PERIOD
        points += [(moment, values[index - 1]), (moment + STEP_EDGE, values[index])]
    return points


def launch_count():
    steps = schedule()
    return int(steps["first"][-1] + (EOFF_LAUNCHES if steps["kind"][-1] == "eoff" else PER_LEVEL))


def code_sources(prefix, field, codes, firsts, width=8):
    """One PWL source a code bit, each code held from its first launch on."""
    lines = []
    for bit in range(width):
        values = [float((int(code) >> bit) & 1) for code in codes]
        text = " ".join(f"{float(time)!r} {{{value:g}*vdd}}" for time, value in held(values, firsts))
        lines.append(f"v{prefix}{field}{bit} {prefix}{field}{bit} 0 pwl({text})")
    return lines


def netlist(header, cells):
    steps = schedule()
    firsts = steps["first"]
    stop = CLOCK_DELAY + (launch_count() + TAIL) * PERIOD
    lines = [
        "* LifelineRx slice: static vrx-to-PD-time transfer of one half",
        *spice.slice_preamble(header, cells, clock_sources()),
        "",
        *vrx_sources(pwl(held(list(steps["level"]), firsts)), pwl(held(list(steps["cm"]), firsts))),
        "",
        "* half A, the other half's decision held low",
        *half_line("xha", "ck0", "xo", "xo_b", "d", "d_b", "e", "e_b", "a"),
        "vxo   xo   0 0",
        "vxo_b xo_b 0 {vdd}",
        *static_codes("a", skip=("trim", "err")),
        *code_sources("a", "trim", steps["trim"], firsts),
        *code_sources("a", "err", steps["err"], firsts),
        *decision_loads("d", "d_b", "e", "ck0", "a"),
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved()),
        f"tran 0.5p {stop!r} 0 {MAX_STEP!r}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata slice.dat " + " ".join(saved()),
        "echo slice_run_complete = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines), stop


def saved():
    return [f"v(xha.{node})" for node in PD_INPUTS] + ["v(d)", "v(e)", "v(level)", "v(ck0_src)"]


# ------------------------------------------------------------------------------------------
# evaluation
# ------------------------------------------------------------------------------------------
def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            values = np.array(handle.read().split(), dtype=float)
        except ValueError as error:
            raise measure.MeasureError(f"garbled waveform file {path}: {error}") from None
    if len(names) < 2 or values.size == 0 or values.size % len(names):
        raise measure.MeasureError(f"garbled waveform file {path}")
    table = values.reshape(-1, len(names))
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError(f"time runs backwards in {path}")
    keep = np.append(np.diff(time) > 0, True)
    table = table[keep]
    return {name: table[:, index] for index, name in enumerate(names)}


def rise_phase(time, signal, launches, level, reference=None):
    """Mean latency of the rising edges after their launches, from their circular mean phase.

    The latency is known only up to whole periods; with a reference it is taken within half a
    period of the reference, so that the two inputs of one PD pair up by launch.
    """
    rises = measure.crossings(time, signal, level, rising=True)
    rises = rises[(rises >= launches[0]) & (rises < launches[-1] + PERIOD)]
    if rises.size == 0:
        raise measure.MeasureError("a PD input never rises")
    angle = 2 * np.pi * (rises - launches[0]) / PERIOD
    phase = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * PERIOD / (2 * np.pi)
    if reference is not None:
        phase += PERIOD * np.round((reference - phase) / PERIOD)
    return phase


def pulses(time, signal, launches, level, phase):
    """Rise and fall of the pulse in each launch's window about the mean latency.

    A window holds one period centred on the launch plus the latency. A window with no rise, or
    with more than one, gives nan for that launch.
    """
    rises = measure.crossings(time, signal, level, rising=True)
    falls = measure.crossings(time, signal, level, rising=False)
    result = np.full((len(launches), 2), np.nan)
    for index, start in enumerate(launches):
        low, high = start + phase - PERIOD / 2, start + phase + PERIOD / 2
        inside = rises[(rises >= low) & (rises < high)]
        if inside.size == 1:
            later = falls[falls > inside[0]]
            result[index] = inside[0], later[0] if later.size else np.nan
    return result


def pair_margins(first, second):
    """Time from the rise of the later input to the fall of the earlier one, each launch.

    The arbiter holds its decision only while the earlier input is still high when the later
    one rises. A launch with a missing pulse gives nan.
    """
    early = np.where(first[:, 0] <= second[:, 0], first[:, 1], second[:, 1])
    late = np.maximum(first[:, 0], second[:, 0])
    return early - late


def transfer(levels_mv, dt_ps):
    """Small-signal gain at 0, the linear range each side, and the saturated values.

    The small-signal gain is the slope fitted over the levels within 20 mV of 0. The linear
    range on a side is the span from 0 over which the gain of every 20 mV segment stays within
    20 % of the small-signal gain.
    """
    levels_mv = np.asarray(levels_mv, dtype=float)
    dt_ps = np.asarray(dt_ps, dtype=float)
    if levels_mv.shape != dt_ps.shape or levels_mv.size < 5:
        raise SliceError("the transfer curve needs matching levels and times, five or more")
    if not np.all(np.isfinite(dt_ps)):
        raise SliceError("the transfer curve has a level without a PD time difference")
    if np.any(np.diff(levels_mv) <= 0):
        raise SliceError("the levels must rise")
    near = np.abs(levels_mv) <= SMALL_SIGNAL_MV
    if np.count_nonzero(near) < 3 or levels_mv[near].min() >= 0 or levels_mv[near].max() <= 0:
        raise SliceError("the levels must lie on both sides of 0")
    gain = np.polyfit(levels_mv[near], dt_ps[near], 1)[0] * 1000
    if not gain > 0:
        raise SliceError(f"the small-signal gain {gain:.3g} ps/V is not positive")
    coarse = np.isclose(np.mod(levels_mv, SEGMENT_MV), 0) | np.isclose(np.mod(levels_mv, SEGMENT_MV), SEGMENT_MV)
    levels_mv, dt_ps = levels_mv[coarse], dt_ps[coarse]
    zero = int(np.nonzero(levels_mv == 0)[0][0])
    segments = np.diff(dt_ps) / np.diff(levels_mv) * 1000
    inside = np.abs(segments / gain - 1) <= GAIN_TOLERANCE
    upper = zero
    while upper < levels_mv.size - 1 and inside[upper]:
        upper += 1
    lower = zero
    while lower > 0 and inside[lower - 1]:
        lower -= 1
    return {
        "gain_ps_per_v": float(gain),
        "linear_pos_ps": float(dt_ps[upper]),
        "linear_pos_mv": float(levels_mv[upper]),
        "linear_neg_mv": float(-levels_mv[lower]),
        "linear_mv": float(min(levels_mv[upper], -levels_mv[lower])),
        "sat_pos_ps": float(dt_ps[-1]),
        "sat_neg_ps": float(-dt_ps[0]),
    }


def error_offsets(found, codes):
    """E of each launch: the error stage's delay at its code less the reference stage's.

    The error PD sees the data PD's time difference less E, so E is the threshold that the
    error code sets on the data time difference. Returns the mean E per code (s) and the
    codes whose error edge is missing in a measured launch.
    """
    delay_a = found["error_a"][:, 0] - found["data_a"][:, 0]
    delay_b = found["error_b"][:, 0] - found["data_b"][:, 0]
    offsets = delay_a - delay_b
    result, lost = {}, []
    for code in sorted(set(int(c) for c in codes)):
        values = offsets[np.asarray(codes) == code]
        if values.size == 0 or not np.all(np.isfinite(values)):
            lost.append(code)
            continue
        result[code] = float(np.mean(values))
    return result, lost


def eoff_figures(offsets, lost):
    """Error offset figures: E at each code, range, largest step and reversals.

    A code that lost its error edge is counted (and in edge_faults), not printed.
    """
    codes = sorted(offsets)
    if len(codes) < 3:
        raise SliceError(f"the error offset curve needs three codes or more; codes lost: {lost}")
    values = np.array([offsets[c] for c in codes]) * 1e12
    steps = np.diff(values) / np.diff(codes)
    figures = {f"eoff_ps_c{code:03d}": float(value) for code, value in zip(codes, values)}
    figures["eoff_min_ps"] = float(values.min())
    figures["eoff_max_ps"] = float(values.max())
    figures["eoff_reversals"] = int(np.count_nonzero(np.diff(values) <= 0))
    figures["eoff_step_max_ps"] = float(steps.max())
    figures["eoff_codes_lost"] = len(lost)
    return figures


def worst_transfer(curves):
    """Transfer figures at each common mode, and the worst gain and linear range over them.

    curves maps the common mode in mV to its levels (mV) and PD time differences (ps). The
    saturated and positive-side figures are those at the trip point.
    """
    if 0 not in curves:
        raise SliceError("no transfer curve at the trip point")
    figures, found = {}, {}
    for cm in sorted(curves):
        found[cm] = transfer(*curves[cm])
        tag = f"cm_{'m' if cm < 0 else 'p'}{abs(cm):02.0f}"
        figures[f"gain_ps_per_v_{tag}"] = found[cm]["gain_ps_per_v"]
        figures[f"linear_mv_{tag}"] = found[cm]["linear_mv"]
    figures.update(found[0])
    figures["gain_ps_per_v"] = min(entry["gain_ps_per_v"] for entry in found.values())
    figures["linear_mv"] = min(entry["linear_mv"] for entry in found.values())
    return figures


def launch_faults(found):
    """Lost or doubled PD edges, and pairs whose later input rises after the earlier one fell, each launch."""
    missing = np.zeros(found["data_a"].shape[0], dtype=bool)
    for node in PD_INPUTS:
        missing |= ~np.isfinite(found[node][:, 0])
    late = ~(pair_margins(found["data_a"], found["data_b"]) > 0) | ~(pair_margins(found["error_a"], found["error_b"]) > 0)
    return missing, late


def figures_of(steps, found):
    """Every figure of the run from the pulses of the counted launches (rows from SETTLE on)."""
    kinds, measured = steps["kind"], steps["measured"] - SETTLE
    for node in PD_INPUTS:
        if node not in found or found[node].shape != (launch_count() - SETTLE, 2):
            raise SliceError(f"no pulses of {node} for every counted launch")

    # transfer curve at each common mode from the last launch of each level
    dt = (found["data_b"][:, 0] - found["data_a"][:, 0])[measured]
    curves = {}
    for cm in COMMON_MODES_MV:
        picked = (kinds == "sweep") & np.isclose(steps["cm"] * 1000, cm)
        order = np.argsort(steps["level"][picked])
        curves[cm] = (np.round(steps["level"][picked][order] * 1000, 6), dt[picked][order] * 1e12)
    figures = worst_transfer(curves)

    # faults over every counted launch
    missing, late = launch_faults(found)
    margins = np.concatenate([pair_margins(found["data_a"], found["data_b"]),
                              pair_margins(found["error_a"], found["error_b"])])
    widths = np.concatenate([found[node][:, 1] - found[node][:, 0] for node in PD_INPUTS])
    figures["launches"] = int(missing.size)
    figures["edge_faults"] = int(np.count_nonzero(missing))
    figures["hold_faults"] = int(np.count_nonzero(~(margins > 0)))
    figures["min_pulse_ps"] = float(np.nanmin(widths) * 1e12) if np.any(np.isfinite(widths)) else 0.0
    figures["min_overlap_ps"] = float(np.nanmin(margins) * 1e12) if np.any(np.isfinite(margins)) else 0.0

    # faulty launches of each pair of extreme codes
    owner = np.repeat(np.arange(kinds.size), np.diff(np.append(steps["first"], launch_count())))
    for trim in EXTREME_CODES:
        for err in EXTREME_CODES:
            mine = (kinds == "extreme") & (steps["trim"] == trim) & (steps["err"] == err)
            inside = np.isin(owner, np.nonzero(mine)[0])
            figures[f"faults_t{trim:03d}_e{err:03d}"] = int(np.count_nonzero((missing | late) & inside))

    # error offset curve at vrx 0, from the measured launch of each code
    eoff = kinds == "eoff"
    picked = {node: values[measured][eoff] for node, values in found.items()}
    figures.update(eoff_figures(*error_offsets(picked, steps["err"][eoff])))
    return figures, np.column_stack(curves[0])


def evaluate(waves, vdd):
    for name in ["time", *saved()]:
        if name not in waves:
            raise measure.MeasureError(f"the waveform lacks {name}")
    time = waves["time"]
    launches = launch_times(launch_count() + TAIL)
    half = vdd / 2

    # pulses of every launch after settling, data and error alike
    counted = launches[SETTLE:launch_count()]
    reference = rise_phase(time, waves["v(xha.data_b)"], counted, half)
    found = {}
    for node in PD_INPUTS:
        wave = waves[f"v(xha.{node})"]
        found[node] = pulses(time, wave, counted, half, rise_phase(time, wave, counted, half, reference))
    return figures_of(schedule(), found)


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def run(workdir, header, cells, vdd):
    text, stop = netlist(header, cells)
    log = spice.run(text, workdir, "slice")
    if "slice_run_complete = 1" not in log:
        raise spice.SpiceError(f"the slice run did not reach its end; see {workdir}/slice.log")
    waves = read_wrdata(Path(workdir) / "slice.dat")
    if waves["time"][-1] < 0.999 * stop:
        raise spice.SpiceError(f"the slice run stopped at {waves['time'][-1]:.4g} s")
    return evaluate(waves, vdd)


def write_curve(curve, path, corner_name):
    header = (f"static vrx-to-PD-time transfer of one half at {corner_name} (transistors), "
              "taps 32, trims and error offset 128, vrx common mode at the trip point\nvrx_mv,pd_dt_ps")
    np.savetxt(path, curve, fmt="%.4f", delimiter=",", header=header)


def main(argv=None):
    parser = argparse.ArgumentParser(description="static vrx-to-PD-time transfer of one half")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "slice")
    try:
        corner = corners.from_environment()
        header, cells = spice.sources_of_netlist(CELLS)
        figures, curve = run(workdir, header, cells, corner.vdd)
        write_curve(curve, workdir / "slice_curve.csv", corner.name)
    except (OSError, ValueError, KeyError, spice.SpiceError, SliceError) as error:
        print(f"slice: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for level, value in curve:
        print(f"dt_ps_{'m' if level < 0 else 'p'}{abs(level):03.0f}mv = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
