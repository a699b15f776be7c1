# ------------------------------------------------------------------------------------------
# flop.py   setup and hold of the deserialiser flip-flop
# ------------------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lifelinerx import corner as corners
from lifelinerx import measure, spice
from lifelinerx import slice as slicebench

ROOT = corners.ROOT
PERIOD = slicebench.PERIOD
EDGE = slicebench.EDGE
CLOCK_DELAY = 40e-12
SETTLE = 4                 # clock edges before the first test
STEP = 1e-12
# Source offsets of the data edge from the clock edge. The sweeps reach past both ends of
# the flip-flop's window at every corner, because the data and clock paths differ in delay.
SETUP_OFFSETS = np.arange(40, -21, -1) * STEP
HOLD_OFFSETS = np.arange(-25, 36) * STEP
READ_AT = 0.6              # q is read this fraction of a period after its capture edge
MAX_STEP = 1e-12
CELLS = ["lrx_deser", "lrx_clkbuf", "lrx_vcdl", "lrx_tap"]
SAVED = ["v(ck)", "v(d)", "v(q)"]


class FlopError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------------------
def schedule():
    """(kind, source offset, clock edge) of every test, in time order.

    Each test edge is followed by a settling edge, so the flip-flop holds the old value before
    every test. A setup test moves the data the offset before its edge and must capture the new
    value; a hold test moves it the offset after its edge and must capture the old one.
    """
    tests, edge = [], SETTLE
    for kind, offsets in (("setup", SETUP_OFFSETS), ("hold", HOLD_OFFSETS)):
        for offset in offsets:
            for _ in range(2):
                tests.append((kind, float(offset), edge))
                edge += 2
    return tests


def edge_time(edge):
    """Source crossing of a rising clock edge."""
    return CLOCK_DELAY + EDGE / 2 + edge * PERIOD


def change_time(kind, offset, edge):
    return edge_time(edge) - offset if kind == "setup" else edge_time(edge) + offset


def data_points(tests, high=1.0):
    """PWL points of the data source, starting low and flipping at every test."""
    points, level = [(0.0, 0.0)], 0.0
    for kind, offset, edge in tests:
        middle = change_time(kind, offset, edge)
        points += [(middle - EDGE / 2, level), (middle + EDGE / 2, high - level)]
        level = high - level
    return points


def stop_time(tests):
    return edge_time(tests[-1][2] + 2)


# ------------------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------------------
def pwl_of(points, scale):
    return "pwl(" + " ".join(f"{time!r} {{{value:g}*{scale}}}" for time, value in points) + ")"


def netlist(header, cells):
    tests = schedule()
    stop = stop_time(tests)
    points = data_points(tests)
    inverse = [(time, 1.0 - value) for time, value in points]
    lines = [
        "* LifelineRx deserialiser flip-flop, setup and hold",
        header,
        corners.wire_param(),
        "* dynamic flip-flop nodes float at DC",
        ".options rshunt=1e9",
        cells,
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* clock as ck0: clock buffer, 30 um spine, half A's launch stages and the other flops",
        f"vck ck_src 0 pulse(0 {{vdd}} {CLOCK_DELAY!r} {EDGE!r} {EDGE!r} {PERIOD / 2 - EDGE!r} {PERIOD!r})",
        "rck ck_src ck_in 100",
        "xclk ck_in 0 ck ck_unused vdd 0 lrx_clkbuf",
        "cw_ck ck 0 {6f*wire_scale*cap_scale}",
        "vbias bias 0 {vdd/2}",
        "xvcdl ck bias bias launch_dfe launch_ref vdd 0 lrx_vcdl",
        "cw_launch_dfe launch_dfe 0 {0.4f*wire_scale*cap_scale}",
        "cw_launch_ref launch_ref 0 {0.4f*wire_scale*cap_scale}",
        *[f"xck{index} 0 ck q_ck{index} vdd 0 lrx_deser_flop" for index in range(8)],
        "",
        "* data and its complement as the PD drives them",
        f"vdata data_src 0 {pwl_of(points, 'vdd')}",
        f"vdata_b data_b_src 0 {pwl_of(inverse, 'vdd')}",
        "rdata data_src data_in 100",
        "rdata_b data_b_src data_b_in 100",
        "Nlead_p  lead   data_in    vdd vdd pmos_slvt nfin=2   $ as the PD's predriver",
        "Nlead_n  lead   data_in    0   0   nmos_slvt nfin=1   $ as the PD's predriver",
        "Nd_p     d      lead       vdd vdd pmos_slvt nfin=8   $ as the PD's output driver",
        "Nd_n     d      lead       0   0   nmos_slvt nfin=8   $ as the PD's output driver",
        "Nlead_bp lead_b data_b_in  vdd vdd pmos_slvt nfin=2   $ as the d side",
        "Nlead_bn lead_b data_b_in  0   0   nmos_slvt nfin=1   $ as the d side",
        "Nd_bp    d_b    lead_b     vdd vdd pmos_slvt nfin=8   $ as the d side",
        "Nd_bn    d_b    lead_b     0   0   nmos_slvt nfin=8   $ as the d side",
        "cw_lead   lead   0 {0.15f*wire_scale*cap_scale}",
        "cw_lead_b lead_b 0 {0.15f*wire_scale*cap_scale}",
        "",
        "* d as lrx_half loads it: the other half's tap 1 at code 0, the tap-2 copies, 10 um",
        "xtap1 tap_in tap_out d d_b 0 0 0 0 0 0 vdd 0 lrx_tap",
        "vtap_in tap_in 0 0",
        "cw_tap_out tap_out 0 {0.6f*wire_scale*cap_scale}",
        "Ncopy_n  tap2_x   d    0   0   nmos_slvt nfin=4   $ as in lrx_half",
        "Ncopy_p  tap2_x   d    vdd vdd pmos_slvt nfin=4   $ as in lrx_half",
        "Ncopy_bn tap2_x_b d_b  0   0   nmos_slvt nfin=4   $ as in lrx_half",
        "Ncopy_bp tap2_x_b d_b  vdd vdd pmos_slvt nfin=4   $ as in lrx_half",
        "cw_tap2_x   tap2_x   0 {0.4f*wire_scale*cap_scale}",
        "cw_tap2_x_b tap2_x_b 0 {0.4f*wire_scale*cap_scale}",
        "cw_d   d   0 {2f*wire_scale*cap_scale}",
        "cw_d_b d_b 0 {2f*wire_scale*cap_scale}",
        "",
        "* flip-flop under test as the first shift stage, loaded by the next stage and the word register",
        "xflop d ck q vdd 0 lrx_deser_flop",
        "xnext q ck q_next vdd 0 lrx_deser_flop",
        "xword q 0 q_word vdd 0 lrx_deser_flop",
        "cw_q q 0 {0.15f*wire_scale*cap_scale}",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(SAVED),
        f"tran 0.5p {stop!r} 0 {MAX_STEP!r}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata flop.dat " + " ".join(SAVED),
        "echo flop_run_complete = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines), stop


# ------------------------------------------------------------------------------------------
# evaluation
# ------------------------------------------------------------------------------------------
def readings(waves, vdd, tests=None):
    """(kind, polarity, offset at the pins, right) of every test.

    The offset is taken between the crossings at the flip-flop's own pins: data before the
    clock edge for setup, data after it for hold.
    """
    tests = schedule() if tests is None else tests
    time, level = waves["time"], vdd / 2
    clock = measure.crossings(time, waves["v(ck)"], level, rising=True)
    moves = np.sort(np.concatenate([measure.crossings(time, waves["v(d)"], level, rising=True),
                                    measure.crossings(time, waves["v(d)"], level, rising=False)]))
    if len(moves) != len(tests):
        raise FlopError(f"d moved {len(moves)} times for {len(tests)} tests")
    found, old = [], 0
    for (kind, offset, edge), move in zip(tests, moves):
        source = edge_time(edge)
        near = clock[np.abs(clock - source) < PERIOD / 2]
        if near.size != 1:
            raise FlopError(f"no single clock edge near {source:.4g} s")
        captured_at = near[0] + READ_AT * PERIOD
        if captured_at > time[-1]:
            raise FlopError("the run ends before the last capture")
        q = float(np.interp(captured_at, time, waves["v(q)"])) > level
        new = 1 - old
        pins = near[0] - move if kind == "setup" else move - near[0]
        wanted = new if kind == "setup" else old
        found.append((kind, "rise" if new else "fall", pins, q == bool(wanted)))
        old = new
    return found


def window_edge(offsets, right):
    """Smallest offset from which every larger offset captures right.

    A sweep that is right at its smallest offset, or wrong at its largest, has not found the
    edge and fails.
    """
    order = np.argsort(offsets)
    offsets, right = np.asarray(offsets)[order], np.asarray(right, dtype=bool)[order]
    if offsets.size == 0:
        raise FlopError("no test in the sweep")
    if not right[-1]:
        raise FlopError(f"wrong even at the largest offset, {offsets[-1] * 1e12:.1f} ps")
    if right[0]:
        raise FlopError(f"right even at the smallest offset, {offsets[0] * 1e12:.1f} ps")
    wrong = np.nonzero(~right)[0]
    return float(offsets[wrong[-1] + 1])


def figures_of(found):
    figures = {}
    for kind in ("setup", "hold"):
        for polarity in ("rise", "fall"):
            picked = [(pins, right) for k, p, pins, right in found if k == kind and p == polarity]
            offsets = [pins for pins, _ in picked]
            figures[f"{kind}_{polarity}_ps"] = window_edge(offsets, [right for _, right in picked]) * 1e12
        figures[f"{kind}_ps"] = max(figures[f"{kind}_rise_ps"], figures[f"{kind}_fall_ps"])
    return figures


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def run(workdir, header, cells, vdd):
    text, stop = netlist(header, cells)
    log = spice.run(text, workdir, "flop")
    if "flop_run_complete = 1" not in log:
        raise spice.SpiceError(f"the run did not reach its end; see {workdir}/flop.log")
    waves = slicebench.read_wrdata(Path(workdir) / "flop.dat")
    if waves["time"][-1] < 0.999 * stop:
        raise spice.SpiceError(f"the run stopped at {waves['time'][-1]:.4g} s")
    return figures_of(readings(waves, vdd))


def main(argv=None):
    parser = argparse.ArgumentParser(description="setup and hold of the deserialiser flip-flop")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flop")
    try:
        corner = corners.from_environment()
        header, cells = spice.sources_of_netlist(CELLS)
        figures = run(workdir, header, cells, corner.vdd)
    except (OSError, ValueError, KeyError, spice.SpiceError, measure.MeasureError, FlopError) as error:
        print(f"flop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
