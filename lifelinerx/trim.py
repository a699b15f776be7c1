# ------------------------------------------------------------------------------------------
# trim.py   data trim of one half, every code settled
# ------------------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lifelinerx import corner as corners
from lifelinerx import measure, spice
from lifelinerx.slice import (CELLS, CLOCK_DELAY, PERIOD, clock_sources, code_bits, decision_loads,
                              half_line, pwl, static_codes, vrx_sources)

ROOT = corners.ROOT
MID = 128
# every 8th code and both sides of each carry of bit 3 and above
CODES = tuple(sorted({*range(0, 256, 8), *range(7, 256, 8)}))
LAUNCHES = 3             # a code or level; the last two are read
READ = 2
SETTLE = 3               # launches before the first step
TAIL = 2
GAIN_MV = (-10, 10)      # vrx steps at mid code for the slice gain
# Codes step 0.88 of a period after the launch at the clock source, after the slowest data_b
# edge at ss has left the bank and well before the next launch reaches it.
STEP_AT = 0.88
STEP_EDGE = 20e-12
MAX_STEP = 2e-12         # as the lane (design notes, 4.1)
BALANCE_CODES = (0, 128, 255)
NODES = ("data_a", "data_b")


class TrimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# schedule and netlist
# ------------------------------------------------------------------------------------------
def schedule(codes=CODES):
    """Trim code and vrx level (mV) of every step; the gain steps come first, at mid code."""
    steps = [(MID, 0.0)] + [(MID, float(level)) for level in GAIN_MV]
    steps += [(int(code), 0.0) for code in codes]
    return steps


def step_points(values, delay=CLOCK_DELAY):
    """PWL points holding values[i] from launch SETTLE + i * LAUNCHES on."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        moment = delay + (SETTLE + index * LAUNCHES - 1 + STEP_AT) * PERIOD
        points += [(moment, values[index - 1]), (moment + STEP_EDGE, values[index])]
    return points


def launch_count(steps):
    return SETTLE + LAUNCHES * len(steps) + TAIL


def netlist(header, cells, codes=CODES):
    steps = schedule(codes)
    stop = CLOCK_DELAY + launch_count(steps) * PERIOD
    trim_lines = []
    for bit in range(8):
        points = step_points([float(code_bits(code, 8)[bit]) for code, _ in steps])
        text = " ".join(f"{float(time)!r} {{{value:g}*vdd}}" for time, value in points)
        trim_lines.append(f"vatrim{bit} atrim{bit} 0 pwl({text})")
    levels = step_points([level / 1000 for _, level in steps])
    lines = [
        "* LifelineRx trim: data trim of one half, every code settled",
        *spice.slice_preamble(header, cells, clock_sources()),
        "",
        *vrx_sources(pwl(levels)),
        "",
        "* half A, the other half's decision held low",
        *half_line("xha", "ck0", "xo", "xo_b", "d", "d_b", "e", "e_b", "a"),
        "vxo   xo   0 0",
        "vxo_b xo_b 0 {vdd}",
        *static_codes("a", skip=("trim",)),
        *trim_lines,
        *decision_loads("d", "d_b", "e", "ck0", "a"),
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved()),
        f"tran 0.5p {stop!r} 0 {MAX_STEP!r}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata trim.dat " + " ".join(saved()),
        "echo trim_run_complete = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines), stop


def saved():
    return ["v(ck0)"] + [f"v(xha.{node})" for node in NODES]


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
    if len(names) < 2 or names[0] != "time" or values.size == 0 or values.size % len(names):
        raise measure.MeasureError(f"garbled waveform file {path}")
    table = values.reshape(-1, len(names))
    if np.any(np.diff(table[:, 0]) < 0):
        raise measure.MeasureError(f"time runs backwards in {path}")
    table = table[np.append(np.diff(table[:, 0]) > 0, True)]
    return {name: table[:, index] for index, name in enumerate(names)}


def launch_delays(time, clock, signal, count, level):
    """Delay from each rising clock edge to the one rising edge of signal within its period.

    A launch whose period holds no rise or more than one fails the run.
    """
    ticks = measure.crossings(time, clock, level, rising=True)
    if ticks.size < count:
        raise TrimError(f"the clock rises {ticks.size} times, {count} launches expected")
    ticks = ticks[:count]
    rises = measure.crossings(time, signal, level, rising=True)
    delays = np.empty(count)
    for index, tick in enumerate(ticks):
        inside = rises[(rises >= tick) & (rises < tick + PERIOD)]
        if inside.size != 1:
            raise TrimError(f"launch {index} has {inside.size} rising edges, one expected")
        delays[index] = inside[0] - tick
    return delays


def reads(delay_a, delay_b, steps):
    """The last READ launches of each step: delays (s) of both inputs, by step and read."""
    first = SETTLE + LAUNCHES * np.arange(len(steps)) + LAUNCHES - READ
    picks = first[:, None] + np.arange(READ)[None, :]
    if picks.max() >= delay_a.size or delay_a.size != delay_b.size:
        raise TrimError("fewer launches than the schedule holds")
    return delay_a[picks], delay_b[picks]


def figures_from_reads(steps, read_a, read_b):
    """Gain, range, step, monotonicity and the balance delays from the settled reads.

    The time difference is data_b less data_a, so a positive vrx and a higher trim code both
    make it larger.
    """
    steps = list(steps)
    read_a, read_b = np.asarray(read_a, dtype=float), np.asarray(read_b, dtype=float)
    if read_a.shape != (len(steps), READ) or read_b.shape != read_a.shape:
        raise TrimError("the reads do not match the schedule")
    if not (np.all(np.isfinite(read_a)) and np.all(np.isfinite(read_b))):
        raise TrimError("a read has no edge")
    difference = read_b - read_a
    settled = difference.mean(axis=1)

    # slice gain at mid code
    by_level = {level: settled[index] for index, (code, level) in enumerate(steps) if code == MID}
    if any(level not in by_level for level in GAIN_MV):
        raise TrimError("the gain steps are missing")
    low, high = GAIN_MV
    gain = (by_level[high] - by_level[low]) / ((high - low) / 1000)
    if not gain > 0:
        raise TrimError(f"the slice gain {gain * 1e12:.4g} ps/V is not positive")

    # trim curve at vrx 0, in the order read
    sweep = [index for index, (_, level) in enumerate(steps) if level == 0][1:]
    codes = np.array([steps[index][0] for index in sweep])
    if codes.size < 3 or np.any(np.diff(codes) <= 0):
        raise TrimError("the trim codes must rise, three or more")
    for needed in (0, MID, 255):
        if needed not in codes:
            raise TrimError(f"code {needed} is not read")
    curve = settled[sweep]
    at = {int(code): index for index, code in enumerate(codes)}
    to_mv = 1e-3 / gain * 1e6

    jumps = np.diff(curve)
    figures = {
        "gain_ps_per_v": float(gain * 1e12),
        "trim_range_low_mv": float((curve[at[MID]] - curve[at[0]]) * to_mv),
        "trim_range_high_mv": float((curve[at[255]] - curve[at[MID]]) * to_mv),
    }
    figures["trim_range_mv"] = min(figures["trim_range_low_mv"], figures["trim_range_high_mv"])
    figures["trim_step_mv"] = float(np.max(np.abs(jumps) / np.diff(codes)) * to_mv)
    figures["trim_nonmonotonic"] = int(np.count_nonzero(jumps <= 0))
    figures["trim_settle_ps"] = float(np.max(np.abs(np.diff(difference, axis=1))) * 1e12)
    figures["trim_low_ps"] = float((curve[at[0]] - curve[at[MID]]) * 1e12)
    figures["trim_high_ps"] = float((curve[at[255]] - curve[at[MID]]) * 1e12)
    for name, values in (("data_a", read_a), ("data_b", read_b)):
        delays = values[sweep].mean(axis=1)
        for code in BALANCE_CODES:
            figures[f"delay_{name}_c{code:03d}_ps"] = float(delays[at[code]] * 1e12)
        figures[f"delay_{name}_change_ps"] = float((delays.max() - delays.min()) * 1e12)
    return figures, np.column_stack([codes, curve * 1e12])


def evaluate(waves, vdd, codes=CODES):
    for name in ["time", *saved()]:
        if name not in waves:
            raise measure.MeasureError(f"the waveform lacks {name}")
    steps = schedule(codes)
    count = launch_count(steps) - TAIL
    delay_a = launch_delays(waves["time"], waves["v(ck0)"], waves["v(xha.data_a)"], count, vdd / 2)
    delay_b = launch_delays(waves["time"], waves["v(ck0)"], waves["v(xha.data_b)"], count, vdd / 2)
    return figures_from_reads(steps, *reads(delay_a, delay_b, steps))


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def run(workdir, header, cells, vdd, codes=CODES):
    text, stop = netlist(header, cells, codes)
    log = spice.run(text, workdir, "trim")
    if "trim_run_complete = 1" not in log:
        raise spice.SpiceError(f"the trim run did not reach its end; see {workdir}/trim.log")
    waves = read_wrdata(Path(workdir) / "trim.dat")
    if waves["time"][-1] < 0.999 * stop:
        raise spice.SpiceError(f"the trim run stopped at {waves['time'][-1]:.4g} s")
    return evaluate(waves, vdd, codes)


def write_curve(curve, path, corner_name):
    header = (f"generated by python3 -m lifelinerx.trim: data trim of one half at {corner_name} "
              "(transistors), vrx 0, taps 32, error code 128\ncode,pd_dt_ps")
    np.savetxt(path, curve, fmt="%.4f", delimiter=",", header=header)


def main(argv=None):
    parser = argparse.ArgumentParser(description="data trim of one half, every code settled")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "trim")
    try:
        corner = corners.from_environment()
        header, cells = spice.sources_of_netlist(CELLS)
        figures, curve = run(workdir, header, cells, corner.vdd)
        write_curve(curve, workdir / "trim_curve.csv", corner.name)
    except (OSError, ValueError, KeyError, measure.MeasureError, spice.SpiceError, TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
