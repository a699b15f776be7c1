# ------------------------------------------------------------------------------------------
# adapt.py   training from the fixed and the table start
# ------------------------------------------------------------------------------------------
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lifelinerx import corner as corners
from lifelinerx.reporting import commit, rst_table

ROOT = corners.ROOT
CORNERS = ("tt", "ss", "ff")
CHANNELS = ("long", "short")
STARTS = ("table", "fixed")
DONE = 9                       # state number of DONE in lrx_sequencer
PLOTTED = (("ctle_code", "CTLE", "tab:blue"), ("gain_code", "gain", "tab:orange"),
           ("tap1_w", "tap 1", "tab:green"), ("tap2_w", "tap 2", "tab:red"),
           ("dlev", "dLev", "tab:purple"))
COMMAND = "make adapt"


class AdaptError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# one corner: model, then four trainings
# ------------------------------------------------------------------------------------------
def corner_model(name, workdir, reuse=False):
    """Characterises the blocks at a corner; returns the model and its saved file.

    With reuse, a model file of an earlier run is taken when its recorded inputs hash is
    that of the present cells and model code.
    """
    from lifelinerx import characterise
    from lifelinerx import model as models

    path = Path(workdir) / "model.json"
    if reuse and path.is_file():
        recorded = [line.split()[-1] for line in path.read_text().splitlines()[:3]
                    if line.startswith("# inputs_sha256")]
        if recorded == [models.inputs_hash()]:
            model = models.Model.load(path)
            if model.corner == name and "trained" in model.params:
                model.params["reused"] = True
                return model, path
    found = characterise.characterise(Path(workdir) / "blocks", corners.get(name))
    model = models.Model(models.params_from(found))
    model.params["trained"] = {channel: model.train(channel)[0] for channel in CHANNELS}
    return model, model.save(Path(workdir) / "model.json", models.inputs_hash())


def training(model, model_path, channel, start, workdir):
    """One RTL training on the model; returns its summary and trace."""
    from lifelinerx import logic_bench

    phase = model.params["trained"][channel]["phase_ps"]
    table = logic_bench.train(model_path, channel, Path(workdir) / f"{channel}_{start}",
                              phase_ps=phase, start=start)
    return summary(table, channel, start)


def summary(table, channel, start):
    """Outcome, words to lock, estimate, start and trained codes of one training record."""
    values = table.get("values", {})
    columns, rows = values.get("trace_columns"), values.get("trace")
    if not isinstance(columns, list) or not isinstance(rows, list) or not rows:
        raise AdaptError(f"the {channel} training from the {start} start left no trace")
    try:
        trace = np.asarray(rows, dtype=float)
    except ValueError:
        raise AdaptError(f"the {channel} training from the {start} start left a garbled trace") from None
    if trace.ndim != 2 or trace.shape[1] != len(columns) or "words" not in columns or "state" not in columns:
        raise AdaptError(f"the {channel} training from the {start} start left a garbled trace")
    words, states = trace[:, columns.index("words")], trace[:, columns.index("state")]
    done = np.flatnonzero(states == DONE)
    failed = [entry["name"] for entry in table["checks"] if not entry["passed"]]
    found = {"channel": channel, "start": start, "locked": bool(done.size) and not failed,
             "lock_words": int(words[done[0]]) if done.size else None, "failed": failed}
    for name in ("channel_estimate", "estimate_index", "begin_ctle", "begin_gain", "ctle", "gain",
                 "tap1", "tap2", "dlev"):
        value = values.get(name)
        found[name] = int(value) if isinstance(value, int) else None
    found["trace"] = {name: trace[:, index].tolist() for index, name in enumerate(columns)}
    return found


def run_corner(name, workdir, reuse=False):
    """Model of the corner and its four trainings."""
    workdir = Path(workdir)
    os.environ["SIGNOFF_CORNER"] = name
    model, path = corner_model(name, workdir, reuse)
    jobs = [(channel, start) for channel in CHANNELS for start in STARTS]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = list(pool.map(lambda job: training(model, path, *job, workdir / "train"), jobs))
    for entry in found:
        entry["corner"] = name
        entry["model"] = "reused" if model.params.get("reused") else "characterised"
    return found


# ------------------------------------------------------------------------------------------
# report and plot
# ------------------------------------------------------------------------------------------
def lock_table(results):
    """Words to lock by corner and channel from each start, and the table start's estimate."""
    table = {}
    for entry in results:
        key = (entry["corner"], entry["channel"])
        table.setdefault(key, {})[entry["start"]] = entry
    for key, starts in table.items():
        missing = [start for start in STARTS if start not in starts]
        if missing:
            raise AdaptError(f"{key[0]} {key[1]}: no training from the {missing} start")
    return table


def report(results, run_name):
    """doc/training.rst text: words to lock from each start, estimate and trained codes."""
    table = lock_table(results)
    lines = [f".. generated by {COMMAND} (python3 -m lifelinerx.adapt); do not edit",
             "", "LifelineRx training starts", "==========================", "",
             f"The table below holds the RTL's training on the model of each corner ({run_name}).",
             model_sentence(results),
             "Both starts train on it with the same sampler seed. Words count from reset in",
             "steps of 66 words, the poll of the trace, to the first word at which the sequencer",
             "reads DONE. The estimate is the share of ones below three eighths of the linear",
             "limit at CTLE code 0, scaled to 0 to 255, and the index picks the start entry.", ""]
    header = ["Corner", "Channel", "Fixed start", "Table start", "Estimate", "Index",
              "Table entry", "Codes, fixed", "Codes, table"]
    rows = []
    for (corner, channel), starts in sorted(table.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        fixed, chosen = starts["fixed"], starts["table"]
        rows.append([corner, channel, words_text(fixed), words_text(chosen),
                     str(chosen["channel_estimate"]), str(chosen["estimate_index"]),
                     f"{chosen['begin_ctle']} / {chosen['begin_gain']}",
                     codes_text(fixed), codes_text(chosen)])
    lines += rst_table(header, rows)
    lines += ["", "Codes are CTLE / gain / tap 1 / tap 2 / dLev at DONE, and the table entry is its",
              "CTLE / gain start. A training that does not reach DONE with every check passed is",
              "marked not locked, with its failed checks.", ""]
    missed = [entry for entry in results if not entry["locked"]]
    for entry in missed:
        lines.append(f"{entry['corner']} {entry['channel']} from the {entry['start']} start did not lock: "
                     f"{', '.join(entry['failed']) or 'no DONE'}.")
    return "\n".join(lines).rstrip() + "\n"


def model_sentence(results):
    reused = sorted({entry["corner"] for entry in results if entry.get("model") == "reused"},
                    key=CORNERS.index)
    if not reused:
        return "Each corner's model is built from block simulations at that corner in the same run."
    return (f"The models of {', '.join(reused)} are those of an earlier run of the same command whose "
            "recorded inputs hash matches the present cells and model code; the others are built "
            "from block simulations at their corner in this run.")


def words_text(entry):
    if not entry["locked"]:
        return "not locked"
    return str(entry["lock_words"])


def codes_text(entry):
    return " / ".join("-" if entry[name] is None else str(entry[name])
                      for name in ("ctle", "gain", "tap1", "tap2", "dlev"))


def plot(results, target, run_name):
    table = lock_table(results)
    figure, axes = plt.subplots(len(CHANNELS), len(CORNERS), figsize=(11, 6), dpi=90,
                                sharex=True, sharey=True)
    for row, channel in enumerate(CHANNELS):
        for column, corner in enumerate(CORNERS):
            axis = axes[row, column]
            starts = table.get((corner, channel))
            if starts is None:
                axis.set_title(f"{corner}, {channel}: not run", fontsize=9)
                continue
            for start, style in (("table", "-"), ("fixed", "--")):
                trace = starts[start]["trace"]
                for name, label, colour in PLOTTED:
                    axis.step(trace["words"], trace[name], style, color=colour, where="post",
                              linewidth=1.0, label=f"{label}, {start}")
                if starts[start]["lock_words"] is not None:
                    axis.axvline(starts[start]["lock_words"], color="black", linestyle=style, linewidth=0.6)
            axis.set_title(f"{corner}, {channel}: lock at {words_text(starts['table'])} "
                           f"(table) and {words_text(starts['fixed'])} (fixed)", fontsize=8)
            axis.grid(alpha=0.3)
            if row == len(CHANNELS) - 1:
                axis.set_xlabel("words of 32 bits")
            if column == 0:
                axis.set_ylabel("code")
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=5, fontsize=7)
    figure.suptitle(f"Codes and dLev over the RTL's training on the model, table start (solid) "
                    f"and fixed start (dashed)\n{run_name}", fontsize=9)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(target)
    plt.close(figure)


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="train the RTL from the fixed and the table start at every corner")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "adapt"))
    parser.add_argument("--corner", action="append", choices=CORNERS, default=None)
    parser.add_argument("--plot", default=str(ROOT / "doc" / "training.png"))
    parser.add_argument("--report", default=str(ROOT / "doc" / "training.rst"))
    parser.add_argument("--reuse-models", action="store_true",
                        help="take each corner's model from an earlier run when its inputs hash matches")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir)
    chosen = args.corner or list(CORNERS)
    run_name = f"{COMMAND} on commit {commit()}"
    results = []
    try:
        for name in chosen:
            results += run_corner(name, workdir / name, args.reuse_models)
        (workdir / "results.json").write_text(json.dumps(results))
        plot(results, args.plot, run_name)
        Path(args.report).write_text(report(results, run_name))
    except Exception as error:
        # characterisation, Icarus and the records each raise their own kinds
        print(f"adapt: {error}", file=sys.stderr)
        return 1
    for entry in results:
        print(f"{entry['corner']} {entry['channel']:5s} {entry['start']:5s} locked={int(entry['locked'])} "
              f"words={entry['lock_words']} estimate={entry['channel_estimate']} index={entry['estimate_index']} "
              f"codes={codes_text(entry)}")
    print(f"wrote {args.plot} and {args.report}")
    return 0 if all(entry["locked"] for entry in results) else 1


if __name__ == "__main__":
    sys.exit(main())
