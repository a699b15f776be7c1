# ------------------------------------------------------------------------------------------
# flow.py   OpenROAD flow of the logic and its sign-off figures
# ------------------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from lifelinerx import corner as corners

ROOT = corners.ROOT
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lrx_logic.sdc"
READ_TIMING = ROOT / "flow" / "read_timing.tcl"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
RESULTS = Path("results") / "asap7" / "lrx_logic" / "base"
ROUTE_LOG = Path("logs") / "asap7" / "lrx_logic" / "base" / "5_2_route.log"
THREADS = 2

ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)"
                      r" \((MET|VIOLATED)\)$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")
SECTIONS = ("setup", "hold", "unconstrained", "size")
# The word clock leaves at its port as a clock, which check_setup lists as an endpoint.
FORWARDED_CLOCKS = {"clk_word"}


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# report parsing
# ------------------------------------------------------------------------------------------
def split_sections(text):
    """{section: [lines]} of a read_timing.tcl report, with the corner and time unit."""
    sections, header, current = {}, {}, None
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("== "):
            words = line[3:].split()
            if not words:
                raise FlowError(f"empty section mark: {raw!r}")
            if words[0] in ("corner", "time_unit"):
                if len(words) != 2:
                    raise FlowError(f"unreadable header line: {raw!r}")
                header[words[0]] = words[1]
                current = None
                continue
            current = words[0]
            if current in sections:
                raise FlowError(f"section {current} appears twice")
            sections[current] = []
            continue
        if current is not None:
            sections[current].append(line)
    if "end" not in sections:
        raise FlowError("the report stops early (no end mark)")
    for name in SECTIONS:
        if name not in sections:
            raise FlowError(f"the report has no {name} section")
    for name in ("corner", "time_unit"):
        if name not in header:
            raise FlowError(f"the report has no {name} line")
    return header, sections


def time_unit_ns(text):
    """Nanoseconds per unit of the report's times, from OpenSTA's unit scale in seconds."""
    try:
        scale = float(text)
    except ValueError:
        raise FlowError(f"unreadable time unit {text!r}") from None
    for unit in (1e-12, 1e-9):
        if abs(scale / unit - 1) < 1e-6:
            return unit / 1e-9
    raise FlowError(f"time unit {text} s is neither ps nor ns")


def worst_slack(lines, check):
    """Smallest slack of the endpoint lines of one report_checks -format end section."""
    slacks = []
    for line in lines:
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        if stripped.startswith(("max_delay/", "min_delay/", "Endpoint", "Required", "Delay")):
            continue
        if stripped.startswith("No paths found"):
            continue
        match = ENDPOINT.match(stripped)
        if not match:
            raise FlowError(f"unparsed {check} line: {stripped!r}")
        required, actual, slack = (float(match.group(k)) for k in (3, 4, 5))
        violated = match.group(6) == "VIOLATED"
        if violated != (slack < 0):
            raise FlowError(f"{check} slack {slack} marked {match.group(6)}: {stripped!r}")
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > 0.02 + 1e-4 * abs(slack):
            raise FlowError(f"{check} slack {slack} is not the difference of its delays: {stripped!r}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"no {check} path in the report")
    return min(slacks)


def unconstrained_endpoints(lines):
    """Endpoints that check_setup lists without a constraint, less the forwarded clock."""
    count, names = 0, []
    for line in lines:
        match = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?", line)
        if match:
            count += int(match.group(1))
        elif line.startswith("  ") and line.strip():
            names.append(line.strip())
    if len(names) != count:
        raise FlowError(f"check_setup counts {count} unconstrained endpoints and lists {len(names)}")
    return [name for name in names if name not in FORWARDED_CLOCKS]


def size_figures(lines):
    """cell_count, area_um2 and flip_flops of the size section."""
    names = {"cells": "cell_count", "area_um2": "area_um2", "flip_flops": "flip_flops"}
    found = {}
    for line in lines:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in names:
            raise FlowError(f"unparsed size line: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise FlowError(f"unparsed size line: {line!r}") from None
        found[names[words[0]]] = value
    for name in names.values():
        if name not in found:
            raise FlowError(f"the size section has no {name}")
    if found["cell_count"] <= 0 or found["flip_flops"] <= 0 or found["area_um2"] <= 0:
        raise FlowError(f"empty design: {found}")
    return found


def parse_timing(text, corner):
    """Setup and hold slack in ns and the design's size, from one corner's report."""
    header, sections = split_sections(text)
    if header["corner"] != corner:
        raise FlowError(f"report of corner {header['corner']}, expected {corner}")
    scale = time_unit_ns(header["time_unit"])
    figures = {
        f"setup_slack_{corner}_ns": worst_slack(sections["setup"], "setup") * scale,
        f"hold_slack_{corner}_ns": worst_slack(sections["hold"], "hold") * scale,
    }
    unconstrained = unconstrained_endpoints(sections["unconstrained"])
    if unconstrained:
        raise FlowError(f"unconstrained endpoints at the {corner} corner: {' '.join(unconstrained)}")
    return figures, size_figures(sections["size"])


def route_violations(text):
    """Violations after the detailed router's last iteration, from its log."""
    counts = [int(match.group(1)) for match in map(VIOLATIONS.search, text.splitlines()) if match]
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if "Elapsed time" not in text:
        raise FlowError("the detailed router's log stops early")
    return counts[-1]


# ------------------------------------------------------------------------------------------
# flow and timing runs
# ------------------------------------------------------------------------------------------
def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    return Path(home)


def make_command(workdir, *targets):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={workdir}",
            f"NUM_CORES={THREADS}", *targets]


def run_flow(workdir):
    """The whole flow in a fresh workdir; wall and CPU seconds."""
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    log = workdir / "flow.log"
    start = time.monotonic()
    before = os.times()
    with open(log, "w") as stream:
        result = subprocess.run(make_command(workdir), stdout=stream, stderr=subprocess.STDOUT)
    after = os.times()
    wall = time.monotonic() - start
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (exit {result.returncode}); see {log}")
    for name in ("6_final.odb", "6_final.spef"):
        if not (workdir / RESULTS / name).is_file():
            raise FlowError(f"the flow wrote no {name}; see {log}")
    return wall, cpu


def corner_libraries(workdir, variable):
    result = subprocess.run(make_command(workdir, f"print-{variable}"), capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith(f"{variable}:"):
            libraries = line.split(":", 1)[1].split()
            if libraries and all(Path(library).is_file() for library in libraries):
                return libraries
    raise FlowError(f"the flow gives no Liberty files for {variable}")


def read_corner(workdir, corner):
    report = workdir / f"timing_{corner}.rpt"
    report.unlink(missing_ok=True)
    environment = dict(os.environ,
                       LRX_LIBS=" ".join(corner_libraries(workdir, CORNERS[corner])),
                       LRX_ODB=str(workdir / RESULTS / "6_final.odb"),
                       LRX_SPEF=str(workdir / RESULTS / "6_final.spef"),
                       LRX_SDC=str(SDC), LRX_CORNER=corner, LRX_REPORT=str(report))
    log = workdir / f"timing_{corner}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", "-threads", str(THREADS),
                                 str(READ_TIMING)], stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=workdir)
    if result.returncode != 0:
        raise FlowError(f"OpenROAD stopped reading the {corner} corner; see {log}")
    if not report.is_file():
        raise FlowError(f"no timing report at the {corner} corner; see {log}")
    return parse_timing(report.read_text(), corner)


def run(workdir):
    wall, cpu = run_flow(workdir)
    figures, size = {}, None
    for corner in CORNERS:
        slacks, size = read_corner(workdir, corner)
        figures.update(slacks)
    route_log = workdir / ROUTE_LOG
    if not route_log.is_file():
        raise FlowError(f"no detailed-route log at {route_log}")
    figures["route_violations"] = route_violations(route_log.read_text())
    figures.update(size)
    return figures, wall, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD flow of the logic and its figures")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    if args.workdir:
        workdir = Path(args.workdir)
    elif os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        workdir = ROOT / "build" / "flow_bench"
    workdir = workdir.resolve()
    try:
        figures, wall, cpu = run(workdir)
    except (OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"# flow wall {wall / 60:.1f} min, CPU {cpu / 60:.1f} min, {workdir}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
