# ------------------------------------------------------------------------------------------
# search.py   lane code and phase search at the typical corner
# ------------------------------------------------------------------------------------------
import argparse
import hashlib
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lifelinerx import frontend, isi, lane

ROOT = lane.ROOT
START = {"ctle": 8, "gain": 0, "tap1": 32, "tap2": 32, "trim_a": 128, "trim_b": 128, "err_a": 128, "err_b": 128}
STEP = {"tap1": 16, "tap2": 16, "trim": 32, "err": 32}
PHASES = 3
CTLE_CODES = (7, 11)


def short_run(codes, workdir, settle, count):
    settings = lane.Settings(settle=settle, count=count, codes=codes)
    result = lane.run(settings, workdir)
    sent, _ = lane.stream(settings)
    return result, sent


def half_offsets(differences, sent, first, fitted, lag):
    """Mean residual of each half after the cursor and post-cursors are removed.

    Sent bit k reaches launch k + lag, and half A takes the even launches.
    """
    symbols = 2.0 * np.asarray(sent) - 1.0
    model = []
    for index in range(len(differences)):
        bit = first + index
        model.append(fitted["cursor"] * symbols[bit]
                     + sum(h * symbols[bit - 1 - k] for k, h in enumerate(fitted["post"])))
    residual = np.asarray(differences) - np.array(model)
    parity = (first + lag + np.arange(len(differences))) % 2
    return {"a": float(np.nanmean(residual[parity == 0])), "b": float(np.nanmean(residual[parity == 1]))}


def score(result, sent, settle):
    fitted = isi.fit(result.differences * 1e12, sent, settle)
    margin = isi.equalised_margin(result.differences * 1e12, sent, settle, fitted["post"][:2])
    return margin, fitted


def search(workdir, jobs, settle, count):
    workdir = Path(workdir)
    os.environ["SIGNOFF_CORNER"] = "tt"
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        os.environ.pop(name, None)

    # gain code of each CTLE code: the highest whose largest sample at full swing stays inside
    # the slice's linear range
    gains = frontend.lane_gains(workdir / "gain", "long", CTLE_CODES)

    # phase and CTLE code, taps at zero
    grid = [(phase, ctle) for ctle in CTLE_CODES
            for phase in np.linspace(0, lane.UI * 1e12, PHASES, endpoint=False)]

    def grid_run(point):
        phase, ctle = point
        codes = {**START, "ctle": ctle, "gain": gains[ctle], "phase_ps": round(float(phase), 2)}
        result, sent = short_run(codes, workdir / f"grid_c{ctle}_p{phase:.0f}", settle, count)
        margin, fitted = score(result, sent, settle)
        return codes, result, sent, margin, fitted

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        table = list(pool.map(grid_run, grid))
    for codes, _, _, margin, fitted in table:
        print(f"grid ctle={codes['ctle']:2d} gain={codes['gain']} phase={codes['phase_ps']:6.2f} ps  "
              f"cursor={fitted['cursor']:6.2f} h1={fitted['post'][0]:6.2f} h2={fitted['post'][1]:6.2f} "
              f"equalised margin={margin:6.2f} ps")
    base_codes, base, base_sent, _, base_fit = max(table, key=lambda row: row[3])

    # slopes of every code from one stepped run
    stepped = {**base_codes, "tap1": START["tap1"] + STEP["tap1"], "tap2": START["tap2"] + STEP["tap2"],
               "trim_a": START["trim_a"] + STEP["trim"], "trim_b": START["trim_b"] + STEP["trim"],
               "err_a": START["err_a"] + STEP["err"], "err_b": START["err_b"] + STEP["err"]}
    moved, moved_sent = short_run(stepped, workdir / "stepped", settle, count)
    moved_fit = isi.fit(moved.differences * 1e12, moved_sent, settle)
    slope_h1 = (moved_fit["post"][0] - base_fit["post"][0]) / STEP["tap1"]
    slope_h2 = (moved_fit["post"][1] - base_fit["post"][1]) / STEP["tap2"]
    base_offsets = half_offsets(base.differences * 1e12, base_sent, settle, base_fit, base.lag)
    moved_offsets = half_offsets(moved.differences * 1e12, moved_sent, settle, moved_fit, moved.lag)
    codes = dict(base_codes)
    codes["tap1"] = clip(START["tap1"] - base_fit["post"][0] / slope_h1, 63)
    codes["tap2"] = clip(START["tap2"] - base_fit["post"][1] / slope_h2, 63)

    # each half's offset is nulled by its own reference trim
    for half in ("a", "b"):
        slope = (moved_offsets[half] - base_offsets[half]) / STEP["trim"]
        codes[f"trim_{half}"] = clip(START[f"trim_{half}"] - base_offsets[half] / slope, 255)

    # error offsets at the data level, taken as the fitted cursor
    if base.error_differences is not None and moved.error_differences is not None:
        shift = np.nanmean((moved.error_differences - moved.differences)
                           - (base.error_differences - base.differences)) * 1e12 / STEP["err"]
        level = abs(base_fit["cursor"])
        for half in ("a", "b"):
            codes[f"err_{half}"] = clip(START["err_a"] - np.sign(base_fit["cursor"]) * level / shift, 255)
    report = {"cursor_ps": base_fit["cursor"], "h1_ps": base_fit["post"][0], "h2_ps": base_fit["post"][1],
              "tap1_ps_per_code": slope_h1, "tap2_ps_per_code": slope_h2}

    # check with the chosen codes
    final, final_sent = short_run(codes, workdir / "final", settle, count)
    report["final_min_pd_dt_ps"] = final.figures["min_pd_dt_ps"]
    report["final_errors"] = final.figures["errors"]
    return codes, report


def input_files():
    """The files that decide the searched codes: cells, channels and the lane's generators."""
    files = sorted((ROOT / "spice").glob("lrx_*.sp")) + sorted((ROOT / "spice" / "channels").glob("*.sp"))
    files += [ROOT / "lifelinerx" / name for name in ("lane.py", "search.py", "frontend.py", "pattern.py")]
    return files


def input_digest():
    digest = hashlib.sha256()
    for path in input_files():
        digest.update(path.relative_to(ROOT).as_posix().encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def clip(value, top):
    return int(min(max(round(float(value)), 0), top))


def write(codes, report, path, settle, count):
    lines = [
        f"# generated by `python3 -m lifelinerx.search` (make codes) from transistor lane runs at tt,",
        f"# {settle} settling and {count} counted PRBS7 bits a run; do not edit",
        "",
        f'inputs_sha256 = "{input_digest()}"',
        "",
        "[codes]",
    ]
    for name in list(lane.CODE_FIELDS) + ["phase_ps"]:
        lines.append(f"{name:<9}= {codes[name]}")
    lines += ["", "[search]"]
    for name, value in report.items():
        lines.append(f"{name:<19}= {float(value):.4g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="search the lane codes and clock phase at tt")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--settle", type=int, default=24)
    parser.add_argument("--count", type=int, default=48)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "search"))
    parser.add_argument("--out", default=str(lane.CODES))
    args = parser.parse_args(argv)
    codes, report = search(args.workdir, args.jobs, args.settle, args.count)
    write(codes, report, args.out, args.settle, args.count)
    for name, value in {**codes, **report}.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
