# ------------------------------------------------------------------------------------------
# ramp.py   ramp-lock search of the slow-node bank code
# ------------------------------------------------------------------------------------------
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lifelinerx import corner as corners
from lifelinerx import spice

ROOT = corners.ROOT
DECK = ROOT / "benches" / "ramp.sp"
CELLS = ["lrx_ramp", "lrx_pd", "lrx_clkbuf"]
WIDTH = 6
TOP = (1 << WIDTH) - 1
NEEDED = ("half_period_ps", "slow_reads", "slow_late", "slow_early", "slow_invalid", "replica_fired",
          "ramp_start_v", "ramp_run_complete")


class RampError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------------------
def bisect(is_late, width=WIDTH):
    """First code at which the replica is late, 0 to 2^width, in width calls (one more when
    the answer is 0 or 1).

    is_late(code) must rise with the code. The lock dithers between the result and the code
    below it; 2^width means every code is early, and 0 that every code is late.
    """
    low, high = 0, 1 << width
    while low < high:
        middle = (low + high) // 2
        if is_late(middle):
            high = middle
        else:
            low = middle + 1
    return low


def lock_figures(first_late, width=WIDTH):
    """Locked code and the codes to spare below and above the two codes it dithers over.

    A spare below 0 means the lock sits on a rail.
    """
    top = (1 << width) - 1
    if not 0 <= first_late <= top + 1:
        raise RampError(f"first late code {first_late} outside 0 to {top + 1}")
    return {"locked_code": min(first_late, top), "spare_low": first_late - 1, "spare_high": top - first_late}


# ------------------------------------------------------------------------------------------
# one code
# ------------------------------------------------------------------------------------------
def code_parameters(code, vcm_offset=0.0):
    if not 0 <= code <= TOP:
        raise RampError(f"code {code} outside 0 to {TOP}")
    values = {f"r{bit}": (code >> bit) & 1 for bit in range(WIDTH)}
    values["vcm_offset"] = vcm_offset
    return values


def netlist(deck_text, header, cells, values):
    """The deck with signoff's header and cells in place of its includes, and the run's values.

    Every parameter in values must be set by one .param line of the deck, so a renamed bit
    fails here rather than running at a default.
    """
    lines = deck_text.splitlines()
    if not lines:
        raise RampError("the ramp deck is empty")
    body, found = [], set()
    for line in lines[1:]:
        if re.match(r"^\s*\.include\b", line, re.I):
            continue
        if re.match(r"^\s*\.param\s+wire_scale\s*=", line, re.I):
            continue
        match = re.match(r"^\s*\.param\s+(.*)$", line, re.I)
        if match:
            pairs = re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1))
            if any(name in values for name, _ in pairs):
                found.update(name for name, _ in pairs if name in values)
                line = ".param " + " ".join(f"{name}={values[name]:g}" if name in values else f"{name}={value}"
                                            for name, value in pairs)
        body.append(line)
    missing = sorted(set(values) - found)
    if missing:
        raise RampError(f"the ramp deck sets no .param {', '.join(missing)}")
    return "\n".join([lines[0], header, corners.wire_param(), cells, *body, ""])


def reading(figures):
    """Decision and delays of one run; a missing or inconsistent reading fails."""
    absent = [name for name in NEEDED if name not in figures]
    if absent:
        raise RampError(f"the run printed no {', '.join(absent)}")
    if figures["ramp_run_complete"] != 1:
        raise RampError("the run did not reach its end")
    counts = [figures[name] for name in ("slow_reads", "slow_late", "slow_early", "slow_invalid")]
    if any(value != int(value) or value < 0 for value in counts):
        raise RampError(f"garbled decision counts: {counts}")
    reads, late, early, invalid = (int(value) for value in counts)
    if reads < 1 or late + early + invalid != reads:
        raise RampError(f"garbled decision counts: {late} late, {early} early, {invalid} unresolved of {reads}")

    # A race at the dither point may stay unresolved in a read; the resolved reads decide.
    if late == early:
        raise RampError(f"no decision: {late} late, {early} early, {invalid} unresolved of {reads}")
    fired = int(figures["replica_fired"])
    if fired and "replica_delay_ps" not in figures:
        raise RampError("the replica fired but no delay was printed")
    return {"late": late > early, "unresolved": invalid, "fired": fired,
            "delay_ps": figures.get("replica_delay_ps", float("nan")),
            "race_ps": figures.get("race_ps", float("nan")),
            "half_period_ps": figures["half_period_ps"], "start_v": figures["ramp_start_v"]}


def run_code(code, workdir, header, cells, deck_text, vcm_offset=0.0):
    name = f"ramp_c{code:02d}"
    text = spice.run(netlist(deck_text, header, cells, code_parameters(code, vcm_offset)), workdir, name)
    return reading(spice.figures(text))


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def search(workdir, header, cells, deck_text, vcm_offset=0.0):
    """The bisection, each code's reading, and the figures to print."""
    found = {}

    def is_late(code):
        found[code] = run_code(code, workdir, header, cells, deck_text, vcm_offset)
        return found[code]["late"]

    first_late = bisect(is_late)
    figures = lock_figures(first_late)
    locked = found.get(figures["locked_code"])
    if locked is None:
        raise RampError(f"the locked code {figures['locked_code']} was not run")

    # On the low rail the replica may not cross at all, and the spares tell the miss.
    if locked["fired"]:
        figures["replica_delay_ps"] = locked["delay_ps"]
        figures["race_ps"] = locked["race_ps"]
    figures["half_period_ps"] = locked["half_period_ps"]
    figures["ramp_start_v"] = locked["start_v"]
    return figures, found


def sweep(workdir, header, cells, deck_text, codes, processes=1, vcm_offset=0.0):
    """Reading of every listed code, on up to processes ngspice runs at once."""
    with ThreadPoolExecutor(max_workers=processes) as pool:
        results = pool.map(lambda code: run_code(code, workdir, header, cells, deck_text, vcm_offset), codes)
        return dict(zip(codes, results))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ramp-lock search of the slow-node bank code")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--vcm-mv", type=float, default=0.0, help="vrx common mode about the trip point")
    parser.add_argument("--sweep", action="store_true", help="read every code instead of searching")
    parser.add_argument("--processes", type=int, default=1)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ramp")
    try:
        header, cells = spice.sources_of_netlist(CELLS)
        deck_text = DECK.read_text()
        if args.sweep:
            found = sweep(workdir, header, cells, deck_text, list(range(TOP + 1)), args.processes,
                          args.vcm_mv / 1000)
            figures = {}
        else:
            figures, found = search(workdir, header, cells, deck_text, args.vcm_mv / 1000)
    except (OSError, ValueError, KeyError, spice.SpiceError, RampError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for code in sorted(found):
        entry = found[code]
        if entry["fired"]:
            print(f"delay_ps_c{code:02d} = {entry['delay_ps']:.4f}")
        print(f"late_c{code:02d} = {int(entry['late'])}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
