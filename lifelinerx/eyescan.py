# ------------------------------------------------------------------------------------------
# eyescan.py   error-offset bathtub on the model and the lane
# ------------------------------------------------------------------------------------------
import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.stats import beta

from lifelinerx import corner as corners
from lifelinerx.reporting import commit, rst_table

ROOT = corners.ROOT
COMMAND = "make eyescan"
CHANNEL = "long"
TARGET = 1e-12
HALVES = ("a", "b")
SIDES = ("below", "above")
CURVE_STEP = 0.1e-12
CONFIDENCE = 0.9973            # two-sided, the +-3 sigma of a Gaussian

# RTL points on the model: the rates aimed at on each side, and the words of each count
MODEL_RATES = (0.3, 0.1, 3e-2, 1e-2, 3e-3, 1e-3, 3e-4, 1e-4)
MODEL_COUNT = 100              # disagreements a count aims at in the slower half
MODEL_WORDS = (256, 32768)
SCAN_SETTLE = 8                # words between new error codes and the count

# transistor decks: one rate each, half A on one side and half B on the other
LANE_RATES = (0.3, 0.12, 0.05, 0.02)
LANE_JOBS = 3
WORD_BITS = 32


class ScanError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# curve and points on the model
# ------------------------------------------------------------------------------------------
def code_offsets(model):
    """Offset (s) of every error code that the model's measured range covers."""
    codes = np.arange(int(model.error_codes.min()), int(model.error_codes.max()) + 1)
    return codes, np.array([model.error_offset(code) for code in codes])


def model_curve(model, channel, codes, step=CURVE_STEP):
    """Each half's disagreement rate on a grid of offsets, its walls and opening at TARGET."""
    _, reach = code_offsets(model)
    offsets = np.arange(np.ceil(reach.min() / step), np.floor(reach.max() / step) + 1) * step
    found = model.error_scan(channel, codes, offsets)
    walls = {half: model.scan_opening(offsets, found["rates"][half], TARGET) for half in HALVES}
    return {"offsets": offsets, "rates": found["rates"], "walls": walls,
            "opening": {half: walls[half][1] - walls[half][0] for half in HALVES}}


def nearest_codes(codes, rates, offsets, targets, side):
    """Codes on one side of zero whose rates lie nearest each target in log, one a target.

    A code already taken for a higher target is not taken again.
    """
    codes, rates, offsets = (np.asarray(value) for value in (codes, rates, offsets))
    if side not in SIDES:
        raise ScanError(f"unknown side {side!r}")
    if not (codes.shape == rates.shape == offsets.shape) or codes.ndim != 1:
        raise ScanError("codes, rates and offsets must be vectors of one length")
    if not np.all(np.isfinite(rates)) or np.any(rates < 0):
        raise ScanError("a rate is negative or not finite")
    on_side = offsets > 0 if side == "above" else offsets < 0
    if not np.any(on_side):
        raise ScanError(f"no error code lies {side} zero")
    chosen = []
    for target in targets:
        distance = np.where(on_side, np.abs(np.log10(np.maximum(rates, 1e-300)) - np.log10(target)), np.inf)
        for code in (codes[index] for index in np.argsort(distance, kind="stable")):
            if code not in chosen:
                chosen.append(int(code))
                break
    return chosen


def count_words(rate):
    """Words of a count that holds about MODEL_COUNT disagreements at this rate, within MODEL_WORDS."""
    return int(np.clip(np.ceil(MODEL_COUNT / (WORD_BITS / 2 * max(rate, 1e-12))), *MODEL_WORDS))


def model_plan(model, channel, codes, side):
    """Error codes of both halves and the words of each count, for the RTL's scan on one side."""
    scan_codes, offsets = code_offsets(model)
    rates = model.error_scan(channel, codes, offsets)["rates"]
    picks = {half: nearest_codes(scan_codes, rates[half], offsets, MODEL_RATES, side) for half in HALVES}
    points = []
    for code_a, code_b in zip(picks["a"], picks["b"]):
        slowest = min(rates["a"][code_a - scan_codes[0]], rates["b"][code_b - scan_codes[0]])
        points.append({"err_a": code_a, "err_b": code_b, "words": count_words(slowest)})
    return points


def lane_plan(model, channel, codes):
    """Error codes of the decks: half A and half B on opposite sides, swapped deck by deck."""
    scan_codes, offsets = code_offsets(model)
    rates = model.error_scan(channel, codes, offsets)["rates"]
    decks = []
    for index, target in enumerate(LANE_RATES):
        side_a, side_b = SIDES[(index + 1) % 2], SIDES[index % 2]
        decks.append({"err_a": nearest_codes(scan_codes, rates["a"], offsets, [target], side_a)[0],
                      "err_b": nearest_codes(scan_codes, rates["b"], offsets, [target], side_b)[0],
                      "target": target})
    return decks


def point_rates(model, channel, codes, error_codes):
    """Model rate of each half at the offsets of the given codes {half: [code]}."""
    offsets = {half: np.array([model.error_offset(code) for code in error_codes[half]]) for half in HALVES}
    together = np.concatenate([offsets["a"], offsets["b"]])
    found = model.error_scan(channel, codes, together)["rates"]
    count = offsets["a"].size
    return {"a": found["a"][:count], "b": found["b"][count:]}


# ------------------------------------------------------------------------------------------
# counting
# ------------------------------------------------------------------------------------------
def bit_vector(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isin(values, (0, 1))):
        raise ScanError(f"the {name} bits must be a non-empty vector of 0 and 1")
    return values.astype(np.int8)


def count_halves(data, error, first_half):
    """Bits and disagreements of each half, the first bit from half first_half (0 for A)."""
    data, error = bit_vector(data, "data"), bit_vector(error, "error")
    if data.size != error.size:
        raise ScanError(f"{data.size} data bits against {error.size} error bits")
    if first_half not in (0, 1):
        raise ScanError(f"the first bit's half must be 0 (A) or 1 (B), got {first_half!r}")
    differ = data != error
    found = {}
    for half, index in zip(HALVES, (0, 1)):
        own = differ[(index - first_half) % 2::2]
        found[half] = {"bits": int(own.size), "differ": int(np.count_nonzero(own))}
    return found


def replay_stream(data, error, first_half):
    """Streams for the gearbox: the first bit on half A, whole words, and an idle word after.

    Each bit added agrees with its error bit, so the counts do not change, and the idle word
    leaves dq and eq at zero when the stream ends.
    """
    data, error = bit_vector(data, "data"), bit_vector(error, "error")
    if data.size != error.size or first_half not in (0, 1):
        raise ScanError("unequal streams or an unknown first half")
    lead = np.zeros(first_half, dtype=np.int8)
    body = np.concatenate([lead, data]), np.concatenate([lead, error])
    tail = (-body[0].size) % WORD_BITS + WORD_BITS
    return tuple(np.concatenate([stream, np.zeros(tail, dtype=np.int8)]) for stream in body)


def interval(count, bits, confidence=CONFIDENCE):
    """Clopper-Pearson interval of a rate from count disagreements in bits."""
    if not (isinstance(count, (int, np.integer)) and isinstance(bits, (int, np.integer))) or not 0 <= count <= bits or bits < 1:
        raise ScanError(f"{count!r} disagreements in {bits!r} bits cannot be read")
    tail = (1 - confidence) / 2
    low = 0.0 if count == 0 else float(beta.ppf(tail, count, bits - count + 1))
    high = 1.0 if count == bits else float(beta.ppf(1 - tail, count + 1, bits - count))
    return low, high


def agrees(count, bits, rate, confidence=CONFIDENCE):
    """True when the rate lies inside the counting interval of count in bits."""
    low, high = interval(count, bits, confidence)
    return low <= rate <= high


# ------------------------------------------------------------------------------------------
# runs: RTL on the model, transistor decks
# ------------------------------------------------------------------------------------------
def scan_side(model_path, side, start_phase, workdir):
    """The RTL trained on the model, then swept on one side; returns its record table."""
    from lifelinerx import logic_bench

    build = Path(workdir).resolve() / f"scan_{side}"
    runner = logic_bench.build(build)
    record = logic_bench.run_case(runner, build, f"eyescan_{side}", "eyescan_model", CHANNEL, "model",
                                  Path(model_path).resolve(), seed=1, phase_ps=start_phase,
                                  extra_env={"LRX_SCAN_SIDE": side})
    table = logic_bench.records_module().read_record(record)
    failed = [entry["name"] for entry in table["checks"] if not entry["passed"]]
    if failed:
        raise ScanError(f"the RTL's scan {side} zero failed {failed}; see {build}")
    return table["values"]


def replay_counts(data, error, first_half, workdir):
    """Disagreements of each half as the RTL's eye-scan counters count the replayed decisions."""
    from lifelinerx import logic_bench

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    stream = workdir / "replay.npz"
    data, error = replay_stream(data, error, first_half)
    np.savez(stream, data=data, error=error)
    runner = logic_bench.build(workdir / "sim")
    record = logic_bench.run_case(runner, workdir / "sim", "eyescan_replay", "eyescan_replay", CHANNEL,
                                  "standin", "", extra_env={"LRX_REPLAY": str(stream)})
    table = logic_bench.records_module().read_record(record)
    failed = [entry["name"] for entry in table["checks"] if not entry["passed"]]
    if failed:
        raise ScanError(f"the replay of {workdir} failed {failed}")
    return {half: int(table["values"][f"differ_{half}"]) for half in HALVES}


def deck_run(codes, deck, workdir):
    """One transistor deck at the deck's error codes; each half's count, in Python and the RTL."""
    from lifelinerx import lane

    settings = lane.Settings(channel=CHANNEL, codes={**codes, "err_a": deck["err_a"], "err_b": deck["err_b"]})
    result, _ = lane.run(settings, workdir)
    first_half = (settings.settle + result.lag) % 2
    counted = count_halves(result.data, result.error, first_half)
    replayed = replay_counts(result.data, result.error, first_half, Path(workdir) / "replay")
    measured = result.differences - result.error_differences
    found = {"figures": {key: value for key, value in result.figures.items() if isinstance(value, (int, float))},
             "first_half": first_half, "halves": {}}
    for half, index in zip(HALVES, (0, 1)):
        own = measured[(index - first_half) % 2::2]
        offset = float(np.nanmean(own)) if np.any(np.isfinite(own)) else float("nan")
        found["halves"][half] = {"code": deck[f"err_{half}"], **counted[half], "rtl_differ": replayed[half],
                                 "measured_offset": offset, "measured_edges": int(np.count_nonzero(np.isfinite(own)))}
    return found


def check_halves(model, deck):
    """The measured offset of each half lies on the side of its code's offset."""
    for half, entry in deck["halves"].items():
        expected = model.error_offset(entry["code"])
        if not np.isfinite(entry["measured_offset"]) or np.sign(entry["measured_offset"]) != np.sign(expected):
            raise ScanError(f"half {half} of a deck measures {entry['measured_offset'] * 1e12:.3g} ps at error code "
                            f"{entry['code']}, whose offset is {expected * 1e12:.3g} ps: halves swapped or edges lost")


def run(workdir, model_path=None, jobs=LANE_JOBS):
    """Every step of make eyescan; returns the results as one JSON-ready table."""
    from lifelinerx import lane
    from lifelinerx import model as models

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if model_path:
        model = models.Model.load(model_path)
        model.params.setdefault("trained", {CHANNEL: model.train(CHANNEL)[0]})
        model_path = model.save(workdir / "model.json", models.inputs_hash())
    else:
        _, model_path = lane.characterised_model(workdir)
    # the cocotb cases read the saved file, whose figures are rounded, so every step here does too
    model = models.Model.load(model_path)
    start_phase = model.params["trained"][CHANNEL]["phase_ps"]
    codes, figures, _ = lane.train(model, model_path, CHANNEL, workdir)
    if not figures["trained"]:
        raise ScanError(f"the RTL's training did not reach DONE with every check passed: {figures}")

    curve = model_curve(model, CHANNEL, codes)
    decks = lane_plan(model, CHANNEL, codes)
    jobs_list = [("scan", side) for side in SIDES] + [("deck", index) for index in range(len(decks))]

    def job(entry):
        kind, key = entry
        if kind == "scan":
            return scan_side(model_path, key, start_phase, workdir)
        return deck_run(codes, decks[key], workdir / f"deck_{key}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(job, jobs_list))
    scans = dict(zip(SIDES, done[:len(SIDES)]))
    lane_decks = done[len(SIDES):]

    # the scans train again and must land on the deck's codes
    for side, values in scans.items():
        trained = {name: values["codes"][name] for name in lane.CODE_FIELDS}
        if trained != {name: codes[name] for name in lane.CODE_FIELDS} or abs(values["phase_ps"] - codes["phase_ps"]) > 1e-6:
            raise ScanError(f"the scan {side} zero trained to {trained} at {values['phase_ps']} ps, not to "
                            f"the lane's {codes}")
    for deck in lane_decks:
        check_halves(model, deck)

    points = [{**point, "side": side} for side in SIDES for point in scans[side]["points"]]
    rates = point_rates(model, CHANNEL, codes, {half: [point[f"err_{half}"] for point in points] for half in HALVES})
    model_points = []
    for index, point in enumerate(points):
        for half in HALVES:
            model_points.append({"code": point[f"err_{half}"], "offset": model.error_offset(point[f"err_{half}"]),
                                 "half": half, "bits": point["words"] * WORD_BITS // 2,
                                 "differ": point[f"differ_{half}"], "model_rate": float(rates[half][index])})
    measured = {half: [deck["halves"][half]["measured_offset"] for deck in lane_decks] for half in HALVES}
    at_measured = model.error_scan(CHANNEL, codes, np.concatenate([measured["a"], measured["b"]]))["rates"]
    lane_points = []
    for index, deck in enumerate(lane_decks):
        for column, half in enumerate(HALVES):
            entry = deck["halves"][half]
            lane_points.append({"deck": index, "code": entry["code"], "offset": model.error_offset(entry["code"]),
                                "measured_offset": entry["measured_offset"], "half": half, "bits": entry["bits"],
                                "differ": entry["differ"], "rtl_differ": entry["rtl_differ"],
                                "model_rate": float(at_measured[half][column * len(lane_decks) + index]),
                                "errors": deck["figures"].get("errors")})
    return {"corner": model.corner, "channel": CHANNEL, "codes": codes,
            "zeros": {half: scans[SIDES[0]][f"zero_{half}"] for half in HALVES},
            "model_zero": model.error_code(0.0), "training_words": figures["train_words"],
            "curve": {"offsets": curve["offsets"].tolist(),
                      "rates": {half: curve["rates"][half].tolist() for half in HALVES},
                      "walls": {half: list(curve["walls"][half]) for half in HALVES}},
            "model_points": model_points, "lane_points": lane_points}


# ------------------------------------------------------------------------------------------
# report and plot
# ------------------------------------------------------------------------------------------
def paragraph(text, width=96):
    import textwrap
    return textwrap.wrap(" ".join(text.split()), width)


def rate_text(value):
    if value == 0:
        return "0"
    return f"{value:.3g}" if value >= 1e-3 else f"{value:.2e}"


def number_text(count):
    words = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")
    return words[count] if 0 <= count < len(words) else str(count)


def inside(point):
    return agrees(int(point["differ"]), int(point["bits"]), float(point["model_rate"]))


def check_results(results):
    """The figures that the report needs, or ScanError on a missing or garbled table."""
    try:
        curve = results["curve"]
        offsets = np.asarray(curve["offsets"], dtype=float)
        for half in HALVES:
            if np.asarray(curve["rates"][half], dtype=float).shape != offsets.shape or len(curve["walls"][half]) != 2:
                raise ScanError(f"the curve of half {half} does not match its offsets")
        for point in results["model_points"] + results["lane_points"]:
            if point["half"] not in HALVES or not 0 <= int(point["differ"]) <= int(point["bits"]):
                raise ScanError(f"a point is garbled: {point!r}")
        for name in ("codes", "zeros", "corner", "channel", "run", "wall_s", "cpu_s"):
            results[name]
    except (KeyError, TypeError, ValueError) as error:
        raise ScanError(f"the results are incomplete or garbled: {error!r}") from None
    if not results["model_points"] or not results["lane_points"]:
        raise ScanError("the results hold no counted points")
    return results


def report(results):
    """doc/eyescan.rst text."""
    from lifelinerx import model as models

    results = check_results(results)
    codes, walls = results["codes"], results["curve"]["walls"]
    run_name = results["run"]
    lines = [f".. generated by {COMMAND} (python3 -m lifelinerx.eyescan) on commit {results['commit']}; do not edit",
             "", "LifelineRx eye scan", "===================", ""]
    lines += paragraph(
        "The error PD of each half compares the DFE edge, delayed by lrx_eoff at code err, with the reference, "
        "so a sweep of err about its calibrated zero moves the error threshold in time. A bit whose error "
        "decision differs from its data decision has its PD time difference between 0 and the offset, and the "
        "share of such bits against the offset is the bathtub of the eye in time offset, as the in-situ BER "
        "monitor of the time-based DFE measures it (P.-W. Chiu, S. Kundu, Q. Tang, C. H. Kim, \"A 10Gb/s 10mm "
        "On-Chip Serial Link in 65nm CMOS Featuring a Half-Rate Time-Based Decision Feedback Equalizer\", "
        "Symposium on VLSI Circuits 2017, Fig. 5 and 6). The logic counts these bits per half with its "
        "eye-scan counters (doc/logic.rst, section 10).")
    lines += [""]
    lines += paragraph(
        f"Every figure below comes from one run, {run_name}: the blocks characterised at {results['corner']}, "
        f"the RTL trained on that model from the table start, and the {results['channel']} channel with both "
        f"aggressors at the lane's clock phase, the model's eye centre at the trained codes "
        f"({codes['phase_ps']:.2f} ps). The scan is shown in doc/bathtub.png.")
    lines += ["", "1. Trained codes", "----------------", ""]
    lines += ["The codes that the RTL trained, which every point below uses apart from the error codes, are "
              "listed below.", ""]
    lines += rst_table(["CTLE", "Gain", "Tap 1", "Tap 2", "Trim A", "Trim B", "Error A", "Error B", "Zero A",
                        "Zero B", "Phase (ps)"],
                       [[codes["ctle"], codes["gain"], codes["tap1"], codes["tap2"], codes["trim_a"],
                         codes["trim_b"], codes["err_a"], codes["err_b"], results["zeros"]["a"],
                         results["zeros"]["b"], f"{codes['phase_ps']:.2f}"]])
    lines += [""]
    lines += paragraph(
        f"Error A and B are the trained dLev codes, and the zeros are those that the RTL calibrated. The code "
        f"whose offset is zero in the model is {results['model_zero']}.")

    lines += ["", "2. Eye opening at 1e-12", "-----------------------", ""]
    lines += paragraph(
        "The curve is the model's statistical estimate (Model.error_scan), with the noise and jitter that the "
        "model states: the front end's noise through the aperture, 0.25 ps rms of slice jitter a path and of "
        "error-stage jitter, 0.3 ps rms of clock jitter and the baseline wander of the 2 us coupling, over the "
        "ISI of every cursor and of each aggressor's whole pulse. The opening is where both walls cross 1e-12, "
        "as listed below.")
    lines += [""]
    rows = []
    for half in HALVES:
        low, high = walls[half]
        rows.append([half.upper(), f"{low * 1e12:.2f}", f"{high * 1e12:.2f}", f"{(high - low) * 1e12:.2f}",
                     f"{(high - low) / models.UI:.3f}"])
    lines += rst_table(["Half", "Lower wall (ps)", "Upper wall (ps)", "Opening (ps)", "Opening (UI)"], rows)

    model_points = results["model_points"]
    agreed = sum(1 for point in model_points if inside(point))
    lines += ["", "3. Points counted by the logic on the model", "-------------------------------------------", ""]
    lines += paragraph(
        "A cocotb case (eyescan_model in tb/test_lrx_logic.py) trains the RTL on the model's sampler, then "
        "overrides err_a, err_b and err_en and counts each half's disagreements over a window of words at "
        "eight codes on each side of the zeros. The counts run on PRBS15, because the ISI of PRBS7's 127-bit "
        "period differs from that of random data. The model rate is the curve's at the code's offset, and a "
        f"point agrees when that rate lies inside the {CONFIDENCE * 100:.2f} % Clopper-Pearson interval of "
        f"its count. {agreed} of the {len(model_points)} points below agree.")
    lines += [""]
    rows = []
    for point in sorted(model_points, key=lambda entry: (entry["offset"], entry["half"])):
        rows.append([point["code"], f"{point['offset'] * 1e12:.2f}", point["half"].upper(), point["bits"],
                     point["differ"], rate_text(point["differ"] / point["bits"]), rate_text(point["model_rate"]),
                     "yes" if inside(point) else "no"])
    lines += rst_table(["Code", "Offset (ps)", "Half", "Bits", "Disagreements", "Rate", "Model rate", "Agrees"],
                       rows)

    lane_points = results["lane_points"]
    same = all(point["differ"] == point["rtl_differ"] for point in lane_points)
    lane_agreed = sum(1 for point in lane_points if inside(point))
    lines += ["", "4. Points on the transistor lane", "--------------------------------", ""]
    lines += paragraph(
        f"Each of the {number_text(len(lane_points) // 2)} decks runs the whole transistor receiver on the "
        f"{results['channel']} channel with both aggressors, with the trained codes and one error code a half, "
        "half A on one side of the zero and half B on the other, and counts the captured dq and eq of its "
        f"{lane_points[0]['bits']} bits a half (PRBS7). The offset in ps is the model's for the code, and the "
        "measured offset is the mean of the error stage's delay less the reference stage's over the deck's "
        "bits. The model rate is the curve's at the measured offset. The disagreements are counted in Python "
        "and by the RTL's eye-scan counters on the replayed dq and eq, which "
        + ("give the same count on every half of every deck." if same else "do not give the same count on "
           "every half, which fails the run.")
        + f" {lane_agreed} of the {len(lane_points)} points agree with the model within the same interval "
        "as section 3.")
    lines += [""]
    rows = []
    for point in sorted(lane_points, key=lambda entry: (entry["offset"], entry["half"])):
        rows.append([point["deck"], point["code"], f"{point['offset'] * 1e12:.2f}",
                     f"{point['measured_offset'] * 1e12:.2f}", point["half"].upper(), point["bits"],
                     f"{point['differ']} / {point['rtl_differ']}", rate_text(point["differ"] / point["bits"]),
                     rate_text(point["model_rate"]), "yes" if inside(point) else "no"])
    lines += rst_table(["Deck", "Code", "Offset (ps)", "Measured (ps)", "Half", "Bits", "Python / RTL", "Rate",
                        "Model rate", "Agrees"], rows)

    lines += ["", "5. Run", "------", ""]
    lines += paragraph(
        f"{COMMAND} took {results['wall_s'] / 60:.1f} minutes of wall time and {results['cpu_s'] / 60:.1f} CPU "
        f"minutes on commit {results['commit']}, with at most {number_text(LANE_JOBS)} ngspice processes at once (two while "
        "the blocks are characterised) and the two cocotb scans beside the first deck.")
    return "\n".join(lines) + "\n"


def plot(results, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    results = check_results(results)
    curve = results["curve"]
    offsets = np.asarray(curve["offsets"]) * 1e12
    colours = {"a": "tab:blue", "b": "tab:orange"}
    figure, axis = plt.subplots(figsize=(8, 5), dpi=90)
    floor = 1e-14
    for half in HALVES:
        rate = np.maximum(np.asarray(curve["rates"][half], dtype=float), floor / 10)
        low, high = (wall * 1e12 for wall in curve["walls"][half])
        axis.semilogy(offsets, rate, color=colours[half], linewidth=1.2,
                      label=f"model, half {half.upper()} (opening {high - low:.2f} ps)")
        for wall in (low, high):
            axis.axvline(wall, color=colours[half], linestyle=":", linewidth=0.8)
    axis.axhline(TARGET, color="grey", linestyle="--", linewidth=0.8)
    low, high = (wall * 1e12 for wall in curve["walls"]["a"])
    axis.annotate("", xy=(low, TARGET), xytext=(high, TARGET),
                  arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 0.8})
    axis.text((low + high) / 2, TARGET * 4, f"{high - low:.2f} ps at 1e-12 (half A)", fontsize=7,
              ha="center")

    for key, marker, name in (("model_points", "o", "RTL on the model"), ("lane_points", "s", "transistor lane")):
        for half in HALVES:
            points = [point for point in results[key] if point["half"] == half]
            if not points:
                continue
            spot = np.array([point["measured_offset" if key == "lane_points" else "offset"] for point in points]) * 1e12
            rate = np.array([point["differ"] / point["bits"] for point in points])
            bounds = np.array([interval(int(point["differ"]), int(point["bits"])) for point in points])
            counted = rate > 0
            filled = colours[half] if key == "lane_points" else "none"
            axis.errorbar(spot[counted], rate[counted],
                          yerr=[rate[counted] - np.maximum(bounds[counted, 0], floor), bounds[counted, 1] - rate[counted]],
                          fmt=marker, markersize=5, markerfacecolor=filled, color=colours[half], elinewidth=0.7,
                          capsize=2, label=f"{name}, half {half.upper()}")
            if np.any(~counted):
                axis.plot(spot[~counted], bounds[~counted, 1], "v", color=colours[half], markersize=5,
                          markerfacecolor=filled, label=f"{name}, half {half.upper()}, none counted (upper bound)")
    reach = max(abs(wall) for half in HALVES for wall in curve["walls"][half]) * 1e12
    axis.set_xlim(-reach - 11, reach + 11)
    axis.set_ylim(floor, 1)
    axis.text(-reach - 10.5, TARGET * 2, "1e-12", fontsize=7, color="grey")
    axis.set_xlabel("error offset (ps)")
    axis.set_ylabel("disagreements of error and data decisions a bit")
    axis.grid(alpha=0.3, which="both", linewidth=0.4)
    axis.legend(fontsize=6.5, loc="center")
    axis.set_title(f"LifelineRx eye scan, {results['channel']} channel with both aggressors at {results['corner']}\n"
                   f"{results['run']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def printed(results):
    """One line a figure or point, as the command prints them."""
    lines = []
    for half in HALVES:
        low, high = results["curve"]["walls"][half]
        lines.append(f"opening_{half}_ps = {(high - low) * 1e12:.4g}  (walls {low * 1e12:.3f} and {high * 1e12:.3f} ps)")
    for key in ("model_points", "lane_points"):
        for point in results[key]:
            rtl = f" rtl {point['rtl_differ']}" if "rtl_differ" in point else ""
            lines.append(f"{key[:-7]} half {point['half']} code {point['code']} offset "
                         f"{point.get('measured_offset', point['offset']) * 1e12:.2f} ps: {point['differ']} of "
                         f"{point['bits']}{rtl}, model {point['model_rate']:.3g}, "
                         f"{'agrees' if inside(point) else 'OUTSIDE'}")
    lines.append(f"wall_s = {results['wall_s']:.0f}")
    lines.append(f"cpu_s = {results['cpu_s']:.0f}")
    return lines


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="bathtub of the error sampler on the model and the transistor lane")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "eyescan"))
    parser.add_argument("--model", default=None,
                        help="a tt model file of an earlier run, in place of characterising again (not for the docs)")
    parser.add_argument("--report", default=str(ROOT / "doc" / "eyescan.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "bathtub.png"))
    parser.add_argument("--results", default=None,
                        help="write the report and plot from the results.json of an earlier run")
    args = parser.parse_args(argv)
    os.environ["SIGNOFF_CORNER"] = "tt"
    # The sampler's products ran on two BLAS threads in each cocotb process, one core more
    # each than the run is allowed.
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ.setdefault(name, "1")
    workdir = Path(args.workdir)
    try:
        if args.results:
            results = json.loads(Path(args.results).read_text())
        else:
            made_on = commit()
            began, before = time.monotonic(), resource.getrusage(resource.RUSAGE_SELF)
            children = resource.getrusage(resource.RUSAGE_CHILDREN)
            results = run(workdir, args.model)
            after, after_children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
            results["wall_s"] = time.monotonic() - began
            results["cpu_s"] = sum(getattr(end, field) - getattr(start, field)
                                   for end, start in ((after, before), (after_children, children))
                                   for field in ("ru_utime", "ru_stime"))
            results["commit"] = made_on
            results["run"] = f"{COMMAND} on commit {made_on}" + (f", model {args.model}" if args.model else "")
            (workdir / "results.json").write_text(json.dumps(results, indent=1))
        plot(results, args.plot)
        Path(args.report).write_text(report(results))
    except Exception as error:
        # characterisation, ngspice, Icarus and the records each raise their own kinds
        print(f"eyescan: {error}", file=sys.stderr)
        return 1
    for line in printed(results):
        print(line)
    same = all(point["differ"] == point["rtl_differ"] for point in results["lane_points"])
    print(f"rtl_python_counts_equal = {int(same)}")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
