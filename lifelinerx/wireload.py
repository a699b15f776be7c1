# ------------------------------------------------------------------------------------------
# wireload.py   every sign-off row with the wire loads doubled
# ------------------------------------------------------------------------------------------
import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from lifelinerx.reporting import rst_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lifelinerx.toml"
BASELINE = ROOT / "build" / "signoff" / "lifelinerx" / "spec" / "values.csv"
SCALE = 2.0

# banks whose unit weight is mostly wire, also run at half the wire load
HALF_SCALE = 0.5
HALF_BENCHES = ("tap", "trim")

# ngspice runs that a bench keeps going at once
BENCH_PROCESSES = {"lane": 2, "offset": 2, "model": 2, "aperture": 2}

# order of start, longest first
BENCH_ORDER = ("offset", "lane", "loop", "model", "slice", "frontend", "servo", "flop", "trim",
               "tap", "pd", "ctle", "term")

ROW_LINE = re.compile(r"^row (?P<row>[A-Za-z0-9_]+), (?P<status>[^:]+): (?P<value>\S+) (?P<unit>.*?) "
                      r"\((?P<limit>[^)]*)\) at (?P<where>.+)$")

STOP_LINE = re.compile(r"^row [A-Za-z0-9_]+, not measured: .*? exited with \d+: (?P<reason>.+?)(?:; see .*)?$")


class StudyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# configuration
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple
    stretch: bool
    at: tuple

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts)

    def margin(self, value):
        """Distance to the nearer limit in the row's unit, negative when the limit is missed.

        A reported row has no limit and no margin.
        """
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins) if margins else None

    def scale(self):
        """A size against which margins of this row are compared across rows."""
        limits = [abs(x) for x in (self.minimum, self.maximum) if x is not None and x != 0]
        return max(limits) if limits else 1.0


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    scale: float

    @property
    def label(self):
        return f"{self.bench}_{self.corner}_x{self.scale:g}"

    @property
    def processes(self):
        return BENCH_PROCESSES.get(self.bench, 1)


def load_config(path=CONFIG):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include")
    limits = {}
    if included:
        with open(Path(path).parent.parent / included, "rb") as handle:
            limits = tomllib.load(handle)
    return config, limits


def rows_of(config, limits):
    corners = [entry["name"] for entry in limits.get("corner", config.get("corner", []))]
    if not corners:
        raise StudyError("the configuration names no corner")
    rows = {}
    for entry in limits.get("spec", []) + config.get("spec", []):
        name, figure = entry["name"], entry["figure"]
        bench = figure.split(".", 1)[0]
        rows[name] = Row(name, bench, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                         tuple(entry.get("corners", corners)), bool(entry.get("stretch", False)),
                         tuple(sorted(entry.get("at", {}).items())))
    return rows


def studied_benches(config, rows, study_bench="wireload2x"):
    """Benches with rows at a transistor corner, and the reason for every bench left out."""
    studied, skipped = {}, {}
    for bench in config.get("bench", []):
        name = bench["name"]
        own = [row for row in rows.values() if row.bench == name]
        if name == study_bench:
            skipped[name] = "its rows are the slow-corner lane at 2x, which the lane runs of this study repeat"
        elif "no_corners" in bench:
            skipped[name] = f"no transistor corner bears on it ({bench['no_corners']})"
        elif not own:
            skipped[name] = "no row reads its figures"
        else:
            corners = sorted({corner for row in own for corner in row.corners})
            studied[name] = corners
    return studied, skipped


def plan(studied):
    order = {bench: position for position, bench in enumerate(BENCH_ORDER)}
    runs = []
    for bench in sorted(studied, key=lambda name: order.get(name, len(order))):
        runs += [Run(bench, corner, SCALE) for corner in studied[bench]]
    for bench in HALF_BENCHES:
        if bench in studied:
            runs += [Run(bench, corner, HALF_SCALE) for corner in studied[bench]]
    return runs


# ------------------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------------------
def split_where(where):
    """Corner and wire-load factor of a values.csv 'where' field ('ss', 'tt wire_scale=2.0')."""
    words = where.split()
    if not words:
        raise StudyError(f"empty place in {where!r}")
    scale = 1.0
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key == "wire_scale":
            scale = float(value)
        elif not value:
            raise StudyError(f"cannot read the place {where!r}")
    return words[0], scale, tuple(word for word in words[1:] if not word.startswith("wire_scale="))


def read_values(path):
    """Figures of a sign-off or sim run: {(row, corner, scale): value}, only rows at plain corners."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path} lacks the columns row, where, value")
        for record in reader:
            corner, scale, other = split_where(record["where"])
            if other:
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise StudyError(f"{path}: row {record['row']} has no number: {record['value']!r}") from None
            values[(record["row"], corner, scale)] = value
    return values


def parse_rows(text):
    """Judgements that signoff printed: {(row, corner, scale): status}."""
    found = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            corner, scale, _ = split_where(match["where"])
            found[(match["row"], corner, scale)] = match["status"].strip()
    return found


# ------------------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------------------
@dataclass
class Outcome:
    run: Run
    folder: Path
    returncode: int = 0
    cpu_s: float = 0.0
    wall_s: float = 0.0
    values: dict = field(default_factory=dict)
    status: dict = field(default_factory=dict)
    error: str = ""
    commit: str = ""


class Slots:
    """A count of free cores, taken by each run as it starts and given back as it ends."""

    def __init__(self, total):
        self.total = total
        self.free = total
        self.condition = threading.Condition()

    def __enter__(self):
        return self

    def take(self, count):
        count = min(count, self.total)
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count
        return count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()

    def __exit__(self, *exc):
        return False


def command_of(run, folder, config=CONFIG):
    return ["signoff", "sim", str(config), run.bench, "--corner", run.corner,
            "--at", f"wire_scale={run.scale:g}", "-j", "1", "--out", str(folder)]


def collect(outcome, stdout, returncode):
    outcome.returncode = returncode
    outcome.status = parse_rows(stdout)
    try:
        outcome.values = read_values(outcome.folder / "out" / "spec" / "values.csv")
    except StudyError as error:
        outcome.error = str(error)
    # signoff sim exits 1 on a missed row, which is a finding of the study and not a failed run
    missed = any(not status.startswith(("met", "measured")) for status in outcome.status.values())
    if returncode != 0 and not outcome.error and not (returncode == 1 and missed):
        outcome.error = f"signoff sim exited with {returncode}"
    reasons = [match["reason"] for match in map(STOP_LINE.match, stdout.splitlines()) if match]
    if reasons and returncode != 0:
        outcome.error = f"the bench stopped: {reasons[0]}"
    return outcome


def recollect(run, workdir):
    """The outcome of a run that an earlier study left in its folder."""
    folder = Path(workdir) / run.label
    outcome = Outcome(run, folder)
    try:
        record = json.loads((folder / "run.json").read_text())
        stdout = (folder / "sim.log").read_text()
    except (OSError, ValueError) as error:
        outcome.error = f"no earlier run: {error}"
        outcome.returncode = -1
        return outcome
    outcome.cpu_s, outcome.wall_s = record["cpu_s"], record["wall_s"]
    outcome.commit = record.get("commit", "")
    if not outcome.commit:
        outcome.error = "the earlier run records no commit"
        outcome.returncode = -1
        return outcome
    return collect(outcome, stdout, record["returncode"])


def one_commit(outcomes):
    """The commit that every run recorded; runs from more than one commit are refused."""
    commits = {}
    for outcome in outcomes:
        commits.setdefault(outcome.commit or "no recorded commit", []).append(outcome.run.label)
    if len(commits) != 1:
        named = "; ".join(f"{commit}: {', '.join(sorted(labels))}" for commit, labels in sorted(commits.items()))
        raise StudyError(f"the runs come from more than one commit ({named})")
    return next(iter(commits))


def execute(run, workdir, slots, config=CONFIG):
    folder = Path(workdir) / run.label
    folder.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(folder / "out", ignore_errors=True)
    outcome = Outcome(run, folder, commit=git_commit())
    command = command_of(run, folder / "out", config)
    taken = slots.take(run.processes)
    try:
        start = clock.monotonic()
        with open(folder / "sim.log", "w") as log:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True)
            # wait4 gives this run's own CPU time, children included, beside the other runs
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        outcome.wall_s = clock.monotonic() - start
        outcome.cpu_s = usage.ru_utime + usage.ru_stime
    finally:
        slots.give(taken)
    (folder / "run.json").write_text(json.dumps({"command": command, "returncode": process.returncode,
                                                 "cpu_s": outcome.cpu_s, "wall_s": outcome.wall_s,
                                                 "commit": outcome.commit}))
    return collect(outcome, (folder / "sim.log").read_text(), process.returncode)


# ------------------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------------------
@dataclass
class Entry:
    row: Row
    corner: str
    scale: float
    base: float | None
    value: float | None
    status: str
    run: str

    @property
    def base_margin(self):
        return None if self.base is None else self.row.margin(self.base)

    @property
    def margin(self):
        return None if self.value is None else self.row.margin(self.value)

    @property
    def judged(self):
        return self.row.minimum is not None or self.row.maximum is not None

    @property
    def change(self):
        if self.base is None or self.value is None or not self.judged:
            return None
        return self.margin - self.base_margin


def entries_of(rows, runs, outcomes, baseline):
    by_run = {outcome.run: outcome for outcome in outcomes}
    entries = []
    for run in runs:
        outcome = by_run[run]
        for row in rows.values():
            if row.bench != run.bench or run.corner not in row.corners or row.at:
                continue
            key = (row.name, run.corner, run.scale)
            value = outcome.values.get(key)
            status = outcome.status.get(key, "no figure" if value is None else "not printed")
            entries.append(Entry(row, run.corner, run.scale, baseline.get((row.name, run.corner, 1.0)),
                                 value, status, outcome.folder.name))
    return entries


def number(value, digits=4):
    if value is None:
        return "none"
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def failures(entries):
    """Entries at 2x that lack a figure, miss the limit or are not met as signoff judged, stretch rows apart."""
    return [entry for entry in entries
            if entry.scale == SCALE and not entry.row.stretch
            and (entry.value is None or (entry.judged and (entry.margin < 0 or not entry.status.startswith("met"))))]


def render(entries, outcomes, skipped, baseline_run, study_run, plot_name=None):
    doubled = [entry for entry in entries if entry.scale == SCALE]
    halved = [entry for entry in entries if entry.scale == HALF_SCALE]
    missed = failures(entries)
    cpu = sum(outcome.cpu_s for outcome in outcomes)
    lines = [
        f".. generated by python3 -m lifelinerx.wireload ({study_run}); do not edit",
        "",
        "=====================================",
        "LifelineRx wire loads doubled",
        "=====================================",
        "",
        "1. Design",
        "=========",
        "",
        "No analog block of the receiver is drawn on ASAP7, so every net carries an estimated wire",
        "capacitance written as C*wire_scale*cap_scale. This study reruns every bench of the sign-off",
        "configuration at every corner of its rows with wire_scale = 2, and the lanes are trained again",
        "at 2x. The 1x figures are those of the baseline sign-off run named below. Margin is the distance",
        "to the nearer limit in the row's unit, negative when the limit is missed, and the change is the",
        "2x margin less the 1x margin.",
        "",
        f"* 1x figures: {baseline_run}.",
        f"* 2x and 0.5x figures: {study_run}, {len(outcomes)} runs of signoff sim, "
        f"{cpu / 60:.0f} CPU minutes.",
        "",
        "2. Rows at 2x",
        "=============",
        "",
        "The table below gives each row at each corner of its rows. The run column names the study's",
        "run folder under build/wireload2x.",
        "",
    ]
    header = ("Row", "Corner", "Limit", "Unit", "1x", "2x", "Margin 1x", "Margin 2x", "Change", "Status 2x", "Run")
    table = []
    for entry in doubled:
        table.append((entry.row.name + (" (stretch)" if entry.row.stretch else ""), entry.corner,
                      entry.row.limit_text() or "reported", entry.row.unit or "-", number(entry.base), number(entry.value),
                      number(entry.base_margin), number(entry.margin), number(entry.change),
                      entry.status, entry.run))
    lines += rst_table(header, table) + [""]
    lines += ["3. Findings at 2x", "=================", ""]
    if missed:
        lines += ["The rows below miss their limit or give no figure with the wire loads doubled.", ""]
        lines += rst_table(("Row", "Corner", "1x", "2x", "Limit", "Unit"),
                           [(entry.row.name, entry.corner, number(entry.base), number(entry.value),
                             entry.row.limit_text(), entry.row.unit or "-") for entry in missed]) + [""]
    else:
        lines += ["Every row holds its limit with the wire loads doubled.", ""]
    lines += [
        "4. Banks at half the wire load",
        "==============================",
        "",
        "The unit weights of lrx_tap and lrx_trim are mostly wire capacitance (lrx_tap draws 0.02 fF a",
        "unit against 0.05 fF of wire, lrx_trim 0.016 fF against 0.05 fF), so their benches also run at",
        "wire_scale = 0.5, as a wire shorter than estimated would leave them. The table below gives their",
        "rows at 0.5x.",
        "",
    ]
    lines += rst_table(("Row", "Corner", "Limit", "Unit", "1x", "0.5x", "Margin 0.5x", "Status 0.5x", "Run"),
                       [(entry.row.name, entry.corner, entry.row.limit_text(), entry.row.unit or "-",
                         number(entry.base), number(entry.value), number(entry.margin), entry.status,
                         entry.run) for entry in halved]) + [""]
    lines += ["5. Benches left out", "===================", "",
              "The benches below are not rerun by this study.", ""]
    lines += rst_table(("Bench", "Reason"), sorted(skipped.items())) + [""]
    failed = [outcome for outcome in outcomes if outcome.error]
    if failed:
        lines += ["6. Runs that failed", "===================", "",
                  "The runs below gave no usable figures.", ""]
        lines += rst_table(("Run", "Error"), [(outcome.folder.name, outcome.error) for outcome in failed]) + [""]
    if plot_name:
        lines[lines.index("3. Findings at 2x"):lines.index("3. Findings at 2x")] = [
            "The figure below gives the margin at 1x and 2x of every row that moved by 2 % of its",
            "limit or more, or misses it at 2x.", "", f".. image:: {plot_name}", ""]
    return "\n".join(lines)


def plotted(entries, least=2.0):
    """Rows at 2x whose margin moved by at least least % of the limit, or which miss it."""
    doubled = [entry for entry in entries if entry.scale == SCALE and entry.change is not None]
    moved = {entry.row.name for entry in doubled
             if abs(100 * entry.change / entry.row.scale()) >= least or entry.margin < 0}
    return [entry for entry in doubled if entry.row.name in moved]


def plot(entries, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = plotted(entries)
    names = list(dict.fromkeys(entry.row.name for entry in shown))
    corners = sorted({entry.corner for entry in shown}, key=["tt", "ss", "ff"].index) or ["tt"]
    height = max(3.0, 0.2 * len(names) + 1.2)
    figure, axes = plt.subplots(1, len(corners), figsize=(8.0, height), dpi=80, sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for entry in (entry for entry in shown if entry.corner == corner):
            y = names.index(entry.row.name)
            before = 100 * entry.base_margin / entry.row.scale()
            after = 100 * entry.margin / entry.row.scale()
            axis.plot([before, after], [y, y], color="0.7", linewidth=0.8)
            axis.scatter([before], [y], s=12, color="0.5", zorder=3)
            axis.scatter([after], [y], s=12, color="tab:red", zorder=3)
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_xscale("symlog", linthresh=10)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("margin, % of limit", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_yticks(range(len(names)))
    axes[0][0].set_yticklabels(names, fontsize=7)
    axes[0][0].set_ylim(len(names) - 0.5, -0.5)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------------------
def git_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--baseline", default=str(BASELINE), help="values.csv of a sign-off run at 1x")
    parser.add_argument("--baseline-run", default=None, help="words naming the baseline run")
    parser.add_argument("--workdir", default="build/wireload2x")
    parser.add_argument("--jobs", type=int, default=6, help="cores, counted in ngspice runs")
    parser.add_argument("--doc", default="doc/wireload2x.rst")
    parser.add_argument("--plot", default="doc/wireload2x.png")
    parser.add_argument("--only", nargs="*", default=None, help="benches to run, while working")
    parser.add_argument("--study-run", default=None, help="words naming the runs, with --collect")
    parser.add_argument("--collect", action="store_true",
                        help="write the report from the runs left in the workdir, running nothing")
    args = parser.parse_args(argv)

    config, limits = load_config()
    rows = rows_of(config, limits)
    studied, skipped = studied_benches(config, rows)
    runs = plan(studied)
    if args.only:
        runs = [run for run in runs if run.bench in args.only]
    if not runs:
        raise StudyError("nothing to run")

    workdir = ROOT / args.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    slots = Slots(max(1, args.jobs))
    print(f"wireload2x: {len(runs)} runs on {args.jobs} cores", flush=True)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        if args.collect:
            futures = [pool.submit(recollect, run, workdir) for run in runs]
        else:
            futures = [pool.submit(execute, run, workdir, slots) for run in runs]
        outcomes = []
        for future in futures:
            outcome = future.result()
            outcomes.append(outcome)
            print(f"{outcome.run.label}: exit {outcome.returncode}, {outcome.cpu_s:.0f} CPU s"
                  + (f", {outcome.error}" if outcome.error else ""), flush=True)

    baseline = read_values(args.baseline)
    entries = entries_of(rows, runs, outcomes, baseline)
    study_run = args.study_run or f"make wireload2x on {one_commit(outcomes)}"
    baseline_run = args.baseline_run or f"the sign-off run whose figures are in {args.baseline}"
    plot_path = ROOT / args.plot
    plot(entries, plot_path, "Margin at 1x (grey) and 2x (red) wire load, rows that moved by 2 % of their limit or more")
    text = render(entries, outcomes, skipped, baseline_run, study_run,
                  plot_name=os.path.relpath(plot_path, (ROOT / args.doc).parent))
    (ROOT / args.doc).write_text(text + "\n")

    for entry in failures(entries):
        print(f"wireload2x: {entry.row.name} at {entry.corner}: {number(entry.value)} {entry.row.unit} "
              f"({entry.row.limit_text()}), 1x {number(entry.base)}", flush=True)
    missing = [entry for entry in entries if entry.base is None]
    for entry in missing:
        print(f"wireload2x: {entry.row.name} at {entry.corner} has no 1x figure in the baseline", flush=True)
    failed = [outcome for outcome in outcomes if outcome.error]
    print(f"wireload2x: {len(failures(entries))} rows missed at 2x, {len(failed)} runs failed, "
          f"{sum(o.cpu_s for o in outcomes) / 60:.0f} CPU min; wrote {args.doc}", flush=True)
    return 1 if failed or missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"wireload2x: {error}", file=sys.stderr)
        sys.exit(2)
