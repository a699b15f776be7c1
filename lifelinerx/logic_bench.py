# ------------------------------------------------------------------------------------------
# logic_bench.py   training logic trained on the model in Icarus
# ------------------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOP = "lrx_logic"
SOURCES = ["lrx_gearbox.sv", "lrx_prbs_check.sv", "lrx_offset_search.sv",
           "lrx_lms_filter.sv", "lrx_lms.sv", "lrx_sequencer.sv", "lrx_regs.sv", "lrx_eyescan.sv",
           "lrx_logic.sv"]

# cases of the bench: (case, testcase, channel, start)
BENCH_CASES = [("training_long", "training", "long", "table"),
               ("training_short", "training", "short", "table"),
               ("training_long_fixed", "training", "long", "fixed"),
               ("training_short_fixed", "training", "short", "fixed"),
               ("calibration_limit", "calibration_limit", "long", "table"),
               ("reset", "reset", "long", "table")]
STARTS = ("table", "fixed")


class BenchError(Exception):
    pass


def build(build_dir):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[RTL / name for name in SOURCES], hdl_toplevel=TOP,
                 build_args=["-g2012"], build_dir=build_dir, always=True, timescale=("1ps", "1ps"),
                 log_file=Path(build_dir) / "build.log")
    return runner


def run_case(runner, build_dir, case, testcase, channel, sampler, model, seed=1, order=7,
             phase_ps=None, extra_env=None, start="table"):
    """Runs one cocotb case; returns the path of its record of checks."""
    if start not in STARTS:
        raise ValueError(f"unknown training start {start!r}")
    build_dir = Path(build_dir)
    record = build_dir / "records" / f"{case}.json"
    if record.exists():
        record.unlink()
    env = {"LRX_SAMPLER": sampler, "LRX_MODEL": str(model), "LRX_CHANNEL": channel,
           "LRX_SEED": str(seed), "LRX_ORDER": str(order), "LRX_RESULTS": str(record),
           "LRX_PHASE_PS": "" if phase_ps is None else repr(float(phase_ps)), "LRX_START": start,
           "PYTHONPATH": os.pathsep.join([str(ROOT), str(TB), os.environ.get("PYTHONPATH", "")]),
           **(extra_env or {})}
    try:
        runner.test(test_module="test_lrx_logic", hdl_toplevel=TOP, testcase=testcase,
                    build_dir=build_dir, test_dir=TB, extra_env=env,
                    results_xml=str(build_dir / f"{case}.xml"), log_file=build_dir / f"{case}.log")
    except SystemExit:
        # The runner exits when a case raises. The case's record still holds its failed
        # checks, and a missing record fails wherever it is read.
        pass
    return record


def train(model, channel, workdir, phase_ps=None, seed=1, start="table"):
    """Trains the RTL on a model file for one channel; returns the case's record table."""
    workdir = Path(workdir).resolve()
    runner = build(workdir / "sim")
    record = run_case(runner, workdir / "sim", f"training_{channel}", "training", channel, "model",
                      Path(model).resolve(), seed=seed, phase_ps=phase_ps, start=start)
    return records_module().read_record(record)


def replay(data, error, workdir):
    """Replays recorded decisions (time order, half A first) into the RTL; returns the record."""
    import numpy as np
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    stream = workdir / "replay.npz"
    np.savez(stream, data=np.asarray(data, dtype=np.int8), error=np.asarray(error, dtype=np.int8))
    runner = build(workdir / "sim")
    return run_case(runner, workdir / "sim", "replay", "replay", "long", "standin", "",
                    extra_env={"LRX_REPLAY": str(stream)})


def records_module():
    sys.path.insert(0, str(TB))
    import checks
    return checks


def main(argv=None):
    parser = argparse.ArgumentParser(description="train the logic on the model in Icarus")
    parser.add_argument("--model", required=True, help="model file of one corner")
    parser.add_argument("--sampler", default="model", choices=["model", "standin"])
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--phase-ps", type=float, default=None,
                        help="bench clock phase handed to the sampler (default: the model's own)")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--case", action="append", default=None,
                        help="run only these cases (default: every case)")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    checks = records_module()
    cases = [entry for entry in BENCH_CASES if args.case is None or entry[0] in args.case]
    if not cases:
        print("logic_bench: no case selected", file=sys.stderr)
        return 1

    records, broken = [], 0
    try:
        runner = build(workdir / "sim")
    except Exception as error:
        print(f"logic_bench: the RTL did not build: {error}", file=sys.stderr)
        runner = None
    for case, testcase, channel, start in cases:
        record = workdir / "sim" / "records" / f"{case}.json"
        if runner is not None:
            try:
                record = run_case(runner, workdir / "sim", case, testcase, channel, args.sampler,
                                  Path(args.model).resolve(), seed=args.seed,
                                  phase_ps=args.phase_ps, start=start)
            except Exception as error:
                print(f"logic_bench: case {case} stopped: {error}", file=sys.stderr)
        records.append(record)
        try:
            table = checks.read_record(record)
        except checks.CheckError as error:
            broken += 1
            print(f"logic_bench: {case}: {error}", file=sys.stderr)
            continue
        if any(entry["name"] in ("ran", "completed") and not entry["passed"] for entry in table["checks"]):
            broken += 1
            print(f"logic_bench: case {case} did not complete; see {workdir / 'sim' / (case + '.log')}",
                  file=sys.stderr)
        for entry in table["checks"]:
            verdict = "pass" if entry["passed"] else "FAIL"
            print(f"# {case:18s} {entry['name']:20s} {verdict}  {entry['value']}  "
                  f"(expected {entry['expected']})")
        if case == "reset" and "reset_unknown_outputs" in table["values"]:
            print(f"reset_unknown_outputs = {int(table['values']['reset_unknown_outputs'])}")

    print(f"failures = {checks.failures(records)}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
