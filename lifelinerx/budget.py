# ------------------------------------------------------------------------------------------
# budget.py   block energies and slow-corner margins against the plan
# ------------------------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lifelinerx import corner as corners
from lifelinerx.reporting import commit
from lifelinerx import lane

ROOT = corners.ROOT
BIT_RATE = 12e9
COMMAND = "python3 -m lifelinerx.budget"
WIDTH = 96
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class BudgetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# budgets
# ------------------------------------------------------------------------------------------
# First-cut budgets of the LifelineRx architecture, section 4 (Budgets), with the slice gain
# from the lrx_vcdl row of its section 2 (Blocks and ports). Power is at 12 Gb/s, and the
# 1.6 mW of both halves is split equally between them.
BUDGETS = {
    "energy_ctle":   (2.0,   "mW",   "max"),
    "energy_tia":    (1.5,   "mW",   "max"),
    "energy_half_a": (0.8,   "mW",   "max"),
    "energy_half_b": (0.8,   "mW",   "max"),
    "energy_deser":  (1.4,   "mW",   "max"),
    "energy_clocks": (2.4,   "mW",   "max"),
    "energy_bias":   (0.7,   "mW",   "max"),
    "energy_total":  (9.6,   "mW",   "max"),
    "pd_margin":     (12.0,  "ps",   "min"),
    "slice_gain":    (50.0,  "ps/V", "min"),
    "trim_step":     (1.9,   "mV",   "max"),
    "loop_weight":   (95.0,  "%",    "min"),
    "data_latency":  (140.0, "ps",   "max"),
    "error_latency": (140.0, "ps",   "max"),
    "capture_setup": (0.0,   "ps",   "min"),
    "capture_hold":  (0.0,   "ps",   "min"),
}
ENERGY_LIMIT_PJ = 1.0    # the specification's, at typical

# energy rows and the lane meters that each one adds up
ENERGY_ROWS = (
    ("energy_ctle",   "CTLE with its servo", ("ctle", "servo")),
    ("energy_tia",    "TIA",                 ("tia",)),
    ("energy_half_a", "half A",              ("half_a",)),
    ("energy_half_b", "half B",              ("half_b",)),
    ("energy_deser",  "deserialiser",        ("deser",)),
    ("energy_clocks", "clock buffers",       ("clkbuf",)),
    ("energy_bias",   "bias",                ("term",)),
)


def within(value, budget):
    """True when the value meets its budget, a (value, unit, bound) row of BUDGETS."""
    level, _, bound = budget
    if not np.isfinite(value):
        return False
    return value <= level if bound == "max" else value >= level


def pj_per_bit(milliwatts):
    return milliwatts * 1e-3 / BIT_RATE * 1e12


# ------------------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    name: str
    module: str
    corner: str
    figures: tuple
    arguments: tuple = ()

    def command(self, workdir):
        folder = Path(workdir) / self.name
        if folder.is_absolute() and folder.is_relative_to(ROOT):
            folder = folder.relative_to(ROOT)
        return ["python3", "-m", self.module, *self.arguments, "--workdir", str(folder)]


LANE_FIGURES = ("errors", "bits", "min_pd_dt_ps", "vrx_inner_mv", "vrx_peak_mv", "vrx_limit_mv",
                "code_ctle", "code_gain", "code_tap1", "code_tap2", "energy_pj_per_bit",
                *(f"energy_{meter}_pj_per_bit" for meter in lane.METERS))
RUNS = (
    Run("lane_tt", "lifelinerx.lane", "tt", LANE_FIGURES, ("--channel", "long")),
    Run("lane_ss", "lifelinerx.lane", "ss", LANE_FIGURES, ("--channel", "long")),
    Run("slice_ss", "lifelinerx.slice", "ss", ("gain_ps_per_v", "linear_mv")),
    Run("trim_ss", "lifelinerx.trim", "ss", ("trim_step_mv", "gain_ps_per_v")),
    Run("loop_ss", "lifelinerx.loop", "ss",
        ("weight_min_pct", "weight_strong_min_pct", "weight_weak_min_pct", "decision_latency_data_ps",
         "decision_latency_error_ps", "capture_setup_margin_ps", "capture_hold_margin_ps")),
)
# The lanes run one after the other beside the block benches. A lane runs two ngspice
# processes while it characterises its blocks and a bench one, so three at most run at once.
STREAMS = (("lane_tt", "lane_ss"), ("slice_ss", "trim_ss", "loop_ss"))


def execute(run, workdir):
    """Runs one bench at its corner; returns its record and writes its printed figures."""
    folder = Path(workdir) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_CORNER"] = run.corner
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    command = run.command(workdir)
    made_on = commit()
    started = time.monotonic()
    with open(folder / "printed.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        process = subprocess.Popen([sys.executable, *command[1:]], cwd=ROOT, stdout=out, stderr=err,
                                   env=environment)
        # wait4 gives this child's CPU time alone, with the other stream's children still running
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return {"command": f"SIGNOFF_CORNER={run.corner} " + " ".join(command), "corner": run.corner,
            "commit": made_on, "exit": process.returncode, "cpu_s": usage.ru_utime + usage.ru_stime,
            "wall_s": time.monotonic() - started}


def execute_all(workdir, runs=RUNS, streams=STREAMS):
    """Every run, the streams side by side; the records go to runs.json in the workdir."""
    by_name = {run.name: run for run in runs}
    if sorted(name for stream in streams for name in stream) != sorted(by_name):
        raise BudgetError("the streams must hold every run exactly once")

    def stream_of(names):
        return {name: execute(by_name[name], workdir) for name in names}

    with ThreadPoolExecutor(max_workers=len(streams)) as pool:
        records = {}
        for found in pool.map(stream_of, streams):
            records.update(found)
    path = Path(workdir) / "runs.json"
    path.write_text(json.dumps(records, indent=1))
    return records


# ------------------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------------------
def parse_figures(text, names, source):
    """The named figures of a bench's printout, each exactly once and a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BudgetError(f"{source} printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BudgetError(f"{source} printed a garbled {name}: {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"{source} printed no {', '.join(missing)}")
    invalid = [name for name in names if not np.isfinite(found[name])]
    if invalid:
        raise BudgetError(f"{source} printed {', '.join(invalid)} as no number")
    return {name: found[name] for name in names}


def read_runs(workdir, runs=RUNS):
    """Records and figures of every run from the workdir; a failed or missing run fails."""
    workdir = Path(workdir)
    path = workdir / "runs.json"
    if not path.is_file():
        raise BudgetError(f"no run records in {path}")
    try:
        records = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"garbled run records in {path}: {error}") from None
    figures = {}
    for run in runs:
        record = records.get(run.name)
        if not isinstance(record, dict) or not {"command", "corner", "commit", "exit", "cpu_s"} <= set(record):
            raise BudgetError(f"no record of run {run.name} in {path}")
        if record["exit"] != 0:
            tail = (workdir / run.name / "stderr.txt")
            message = tail.read_text().strip().splitlines()[-3:] if tail.is_file() else []
            raise BudgetError(f"run {run.name} exited with {record['exit']}: {' '.join(message)}")
        printed = workdir / run.name / "printed.txt"
        if not printed.is_file():
            raise BudgetError(f"run {run.name} left no printout")
        figures[run.name] = parse_figures(printed.read_text(), run.figures, f"run {run.name}")
    return records, figures


def energies(figures):
    """pJ/bit of each energy row and of the whole supply from one lane's figures."""
    found = {}
    for key, _, meters in ENERGY_ROWS:
        found[key] = sum(figures[f"energy_{meter}_pj_per_bit"] for meter in meters)
    found["energy_total"] = figures["energy_pj_per_bit"]
    return found


# ------------------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------------------
def table(header, rows):
    """An RST simple table, columns as wide as their widest entry."""
    columns = list(zip(header, *rows))
    widths = [max(len(str(entry)) for entry in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)

    def line(entries):
        return "  ".join(str(entry).ljust(width) for entry, width in zip(entries, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def bound_text(key):
    level, unit, bound = BUDGETS[key]
    return f"{'at most' if bound == 'max' else 'at least'} {level:g} {unit}"


def verdict(value, key):
    return "yes" if within(value, BUDGETS[key]) else "no"


def energy_rows(tt, ss):
    rows = []
    for key, label, _ in (*ENERGY_ROWS, ("energy_total", "total", ())):
        budget = pj_per_bit(BUDGETS[key][0])
        rows.append((label, f"{tt[key]:.4f}", f"{ss[key]:.4f}", f"{budget:.4f} ({BUDGETS[key][0]:.1f} mW)",
                     "yes" if tt[key] <= budget else "no"))
    return rows


def margin_rows(figures):
    lane_ss, slice_ss, trim_ss, loop_ss = (figures[name] for name in ("lane_ss", "slice_ss", "trim_ss", "loop_ss"))
    step_ps = trim_ss["trim_step_mv"] * trim_ss["gain_ps_per_v"] / 1000
    peak_inside = lane_ss["vrx_peak_mv"] <= lane_ss["vrx_limit_mv"]
    return [
        ("largest sampled vrx", f"{lane_ss['vrx_peak_mv']:.1f} mV",
         f"inside the linear limit, {lane_ss['vrx_limit_mv']:.1f} mV", "yes" if peak_inside else "no", "lane_ss"),
        ("sampled vrx of the inner eye", f"{lane_ss['vrx_inner_mv']:.1f} mV", "none set", "no budget", "lane_ss"),
        ("slice gain, worst common mode", f"{slice_ss['gain_ps_per_v']:.1f} ps/V", bound_text("slice_gain"),
         verdict(slice_ss["gain_ps_per_v"], "slice_gain"), "slice_ss"),
        ("minimum PD time difference", f"{lane_ss['min_pd_dt_ps']:.2f} ps", "about 12 ps",
         verdict(lane_ss["min_pd_dt_ps"], "pd_margin"), "lane_ss"),
        ("trim step at vrx", f"{trim_ss['trim_step_mv']:.2f} mV ({step_ps:.3f} ps)", bound_text("trim_step"),
         verdict(trim_ss["trim_step_mv"], "trim_step"), "trim_ss"),
        ("tap-1 weight applied, worst case", f"{loop_ss['weight_min_pct']:.1f} %", bound_text("loop_weight"),
         verdict(loop_ss["weight_min_pct"], "loop_weight"), "loop_ss"),
        ("data decision latency", f"{loop_ss['decision_latency_data_ps']:.1f} ps", bound_text("data_latency"),
         verdict(loop_ss["decision_latency_data_ps"], "data_latency"), "loop_ss"),
        ("error decision latency", f"{loop_ss['decision_latency_error_ps']:.1f} ps", bound_text("error_latency"),
         verdict(loop_ss["decision_latency_error_ps"], "error_latency"), "loop_ss"),
        ("capture setup slack", f"{loop_ss['capture_setup_margin_ps']:.1f} ps", bound_text("capture_setup"),
         verdict(loop_ss["capture_setup_margin_ps"], "capture_setup"), "loop_ss"),
        ("capture hold slack", f"{loop_ss['capture_hold_margin_ps']:.1f} ps", bound_text("capture_hold"),
         verdict(loop_ss["capture_hold_margin_ps"], "capture_hold"), "loop_ss"),
    ]


def paragraph(*sentences):
    return [*textwrap.wrap(" ".join(sentences), WIDTH, break_on_hyphens=False), ""]


def report(records, figures, runs=RUNS):
    """doc/budget.rst from the run records and their figures."""
    tt, ss = energies(figures["lane_tt"]), energies(figures["lane_ss"])
    lane_tt, lane_ss, loop_ss = figures["lane_tt"], figures["lane_ss"], figures["loop_ss"]
    commits = sorted({records[run.name]["commit"] for run in runs})
    codes = "CTLE {code_ctle:.0f}, gain {code_gain:.0f}, tap 1 at {code_tap1:.0f} and tap 2 at {code_tap2:.0f}"
    total_verdict = "within" if tt["energy_total"] <= ENERGY_LIMIT_PJ else "over"
    lines = [
        f".. generated by {COMMAND} (make budget) from the runs of section 3 on commit "
        f"{' and '.join(commits)}; do not edit",
        "..",
        "   " + "-" * 90,
        "   budget.rst   block energies and slow-corner margins against the plan",
        "   " + "-" * 90,
        "",
        "LifelineRx budgets",
        "==================",
        "",
        *paragraph(
            "Every block of the receiver draws its supply through a 0 V source of its own in the lane's",
            "transistor deck, so the energy of each block is measured in the same run as the bit errors.",
            "The common-mode servo and its bleeds sit inside lrx_tia but supply the CTLE pair's load",
            "current, so they are metered apart from the TIA and counted with the CTLE, as the plan counts",
            "them. The figures below come from one lane run a corner on the long channel with aggressors",
            "and from the slice, trim and loop benches at ss, all on transistors. They are compared with",
            "the first-cut budgets of the LifelineRx architecture, section 4."),
        "1. Energy per block",
        "-------------------",
        "",
        *paragraph(
            f"The table below gives the energy of each block over the {lane_tt['bits']:.0f} counted bits of",
            "the long channel, at the codes that the logic trained at each corner. The plan's budgets are",
            "typical, so a block is within its budget when its tt figure is."),
        *table(("Block", "tt (pJ/bit)", "ss (pJ/bit)", "Budget (pJ/bit)", "Within at tt"), energy_rows(tt, ss)),
        "",
        *paragraph(
            f"The total of {tt['energy_total']:.3f} pJ/bit at tt is {total_verdict} the specification's limit",
            f"of {ENERGY_LIMIT_PJ:.1f} pJ/bit. The lane checks that the blocks add up to the supply's total",
            f"within {lane.ENERGY_TOLERANCE * 100:g} %, or it fails."),
        *paragraph(
            f"The servo alone takes {lane_tt['energy_servo_pj_per_bit']:.4f} pJ/bit at tt and",
            f"{lane_ss['energy_servo_pj_per_bit']:.4f} pJ/bit at ss, with the vtrip replica that it",
            "compares against. The bias row is lrx_term's supply: the input bias reference and its replica",
            "of the CTLE pair, the gain-code decoder, the calibration switch's inverter and the leakage of",
            "the ESD clamps to vdd. Its budget is the plan's bias and margin. The halves share the plan's",
            "1.6 mW for both equally. The clock buffers' figure includes the charge of every clock pin and",
            "spine that they drive, so the halves and the deserialiser count no clock input. The bench's",
            "clock sources and transmitters are outside the receiver and are not counted."),
        *paragraph(f"The trained codes were {codes.format(**lane_tt)} at tt, and {codes.format(**lane_ss)} at ss."),
        "2. Margin chain at ss",
        "---------------------",
        "",
        *paragraph(
            "The table below follows a bit from vrx to its capture in the deserialiser at the slow corner,",
            "each figure with the plan's budget and the run that measured it."),
        *table(("Quantity", "Figure", "Budget", "Within", "Run"), margin_rows(figures)),
        "",
        *paragraph(
            "The sampled vrx is the differential voltage at each counted bit's sampling instant (the",
            "model's aperture centre after the launch edge at the clock source), taken in the direction of",
            "the bit sent. It is read ahead of the DFE, whose taps act on the delay, so the inner eye",
            "includes the post-cursors that the taps cancel. The plan sets no budget on it. The PD time",
            "difference is the smallest over the counted bits in the direction of the bit sent, against",
            "the plan's estimate of about 12 ps. The specification's limit for it is 2 ps. The trim step is",
            "also given in ps at the trim bench's own slice gain at mid code."),
        *paragraph(
            "The tap-1 loop is given as the weight that it applies, the worst of every half and bit case",
            f"with the previous decision strong ({loop_ss['weight_strong_min_pct']:.1f} %) or 2 ps from the",
            f"PD's decision point ({loop_ss['weight_weak_min_pct']:.1f} %). The plan budgets 83.3 ps for",
            "the loop, so that at least 95 % of tap 1's static weight is applied. The loop bench prints no",
            "time for this loop, so no slack in ps is given for it."),
        *paragraph(
            "The latencies run from the launch edge to the latched decision with the trims and error codes",
            "at their top codes and half of 5 sigma of offset at vrx. The capture slacks are the",
            "deserialiser's, after the flip-flop's own setup and hold, over trims and error codes 0, 128",
            "and 255."),
        "3. Runs",
        "-------",
        "",
        *paragraph(
            "The runs that made every figure above are listed below, each in its own folder under",
            "build/budget/. CPU time includes every ngspice and Icarus process of the run."),
        *table(("Run", "Command", "Commit", "CPU (s)"),
               [(run.name, f"``{records[run.name]['command']}``", records[run.name]["commit"],
                 f"{records[run.name]['cpu_s']:.0f}") for run in runs]),
        "",
        *paragraph(
            f"Each lane counts {lane_tt['bits']:.0f} PRBS7 bits, which prove no low error rate. The errors",
            f"were {lane_tt['errors']:.0f} of {lane_tt['bits']:.0f} at tt and {lane_ss['errors']:.0f} of",
            f"{lane_ss['bits']:.0f} at ss. The short channel, the fast corner and mismatch were not run",
            "for this report."),
    ]
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="block energies and the slow corner's margins against the plan")
    parser.add_argument("--workdir", default="build/budget")
    parser.add_argument("--write", default=str(ROOT / "doc" / "budget.rst"))
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the runs already in the workdir")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir).resolve()
    try:
        if not args.report_only:
            workdir.mkdir(parents=True, exist_ok=True)
            execute_all(workdir)
        records, figures = read_runs(workdir)
        text = report(records, figures)
        Path(args.write).write_text(text)
    except (OSError, KeyError, BudgetError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
