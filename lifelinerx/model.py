# ------------------------------------------------------------------------------------------
# model.py   time-domain receiver model built from block simulations
# ------------------------------------------------------------------------------------------
import hashlib
import itertools
import json
from collections import OrderedDict
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from lifelinerx import channel as channels
from lifelinerx import isi, pattern, rate, stateye

ROOT = Path(__file__).resolve().parent.parent
UI = 1 / 12e9
PERIOD = 2 * UI
TX_EDGE = 25e-12             # 0 to 100 %, as the bench driver
TX_OPEN = 0.8                # open-circuit differential level of a bit, 800 mVppd into 100 ohm
TX_PAD = 150e-15
TX_OHMS = 100.0              # differential
TX_START = 0.5e-9            # first bit of the bench driver, as in the lane
FFT_SPAN = 64e-9
FFT_STEP = 1e-12
FFT_MAX = 100e9
TARGET = 1e-12
PRE = 4                      # pre-cursors kept
CACHED = 8                   # code sets whose pulses are kept

# stated noise and jitter
CLOCK_JITTER = 0.3e-12       # rms, at the bench clock source
SLICE_JITTER = 0.25e-12      # rms, each path of a half, independent
ERROR_JITTER = 0.25e-12      # rms, each error-offset stage, independent
WANDER_TARGET = 2e-3         # rms at the pad, the budget that the computed figure is held to

PARAMS_TT = ROOT / "benches" / "model_tt.json"
PARAMS_COMMAND = "python3 -m lifelinerx.model --write benches/model_tt.json (make model-params)"
HASHED = ["spice/lrx_*.sp", "spice/channels/*.sp", "lifelinerx/characterise.py", "lifelinerx/loop.py",
          "lifelinerx/slice.py", "lifelinerx/model.py", "lifelinerx/stateye.py", "lifelinerx/channel.py",
          "lifelinerx/corner.py", "lifelinerx/spice.py", "lifelinerx/measure.py"]
CODE_WIDTHS = {"ctle": 4, "gain": 3, "tap1": 6, "tap2": 6, "trim_a": 8, "trim_b": 8,
               "err_a": 8, "err_b": 8}


class ModelError(ValueError):
    pass


def inputs_hash(root=ROOT):
    """SHA-256 over the cells and model code that the parameters are made from."""
    digest = hashlib.sha256()
    files = sorted({path for pattern_ in HASHED for path in Path(root).glob(pattern_)})
    if not files:
        raise ModelError(f"no model inputs under {root}")
    for path in files:
        digest.update(str(path.relative_to(root)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def check_codes(codes, gains):
    for name, width in CODE_WIDTHS.items():
        value = codes.get(name)
        if name == "gain" and value is None:
            value = 0
        if not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
            raise ModelError(f"code {name} must be an integer of {width} bits, got {value!r}")
    if codes.get("gain", 0) >= gains:
        raise ModelError(f"gain code {codes.get('gain')} but the front end has {gains} gain codes")


# ------------------------------------------------------------------------------------------
# parameters from the characterisation
# ------------------------------------------------------------------------------------------
def aperture_weight(tau, steps):
    """Sampling weight on a 1 ps grid from the swept-step runs of both paths.

    Each path's weight is the slope of its step response, and the paths are summed in
    proportion to their full step, so that the weight integrates to one.
    """
    grid = np.arange(tau[0], tau[-1] + 0.5e-12, 1e-12)
    total = np.zeros(grid.size)
    fulls = []
    for path in ("p", "n"):
        step = np.asarray(steps[path], dtype=float)
        full = step[0] - step[-1]
        if step.shape != tau.shape or not np.isfinite(full) or abs(full) < 1e-15:
            raise ModelError(f"the {path} path's aperture run gives no step")
        fulls.append(abs(full))
        share = np.interp(grid, tau, (step[0] - step) / full)
        total += abs(full) * np.gradient(share, grid)
    weight = total / sum(fulls)
    weight *= 1 / np.sum(weight * 1e-12)
    return grid, weight * 1e-12


def monotone(values):
    """Least-squares non-decreasing fit of a sequence (pool adjacent violators)."""
    means, counts = [], []
    for value in np.asarray(values, dtype=float):
        means.append(value)
        counts.append(1)
        while len(means) > 1 and means[-2] > means[-1]:
            count = counts[-2] + counts[-1]
            means[-2] = (means[-2] * counts[-2] + means[-1] * counts[-1]) / count
            counts[-2] = count
            del means[-1], counts[-1]
    return np.repeat(means, counts)


def path_window(tau, step, grid):
    """One path's sampling weight on the grid from its swept-step run, summing to one.

    The share is replaced by its least-squares non-decreasing fit, clipped to 0 and 1, before
    it is differentiated. At ff the DFE path's full step at 300 mV is about 0.1 ps, and the
    ripple of the runs after the window (up to 0.17 ps, equal in both paths' runs) kept its
    rising parts as weight when negative slopes were dropped, which moved the window late.
    """
    step = np.asarray(step, dtype=float)
    full = step[0] - step[-1]
    if step.shape != np.shape(tau) or not np.isfinite(full) or abs(full) < 1e-15:
        raise ModelError("an aperture run gives no step")
    share = np.clip(monotone((step[0] - step) / full), 0.0, 1.0)
    share = np.interp(grid, tau, share, left=0.0, right=1.0)
    weight = np.clip(np.gradient(share, grid), 0, None)
    if not np.sum(weight) > 0:
        raise ModelError("an aperture run gives no window")
    return weight / np.sum(weight)


def line_windows(small, strong, grid):
    """Sampling weights by the level of a path's own line, ascending.

    The DFE path (p) is measured with vrx_p at +A/2 and the reference path (n) with vrx_n
    at -A/2, so a path whose line sits at a level that was not measured on it takes the
    other path's window at that level.
    """
    levels, windows = [], []
    for base, (tau, steps) in [small, *sorted(strong.items())]:
        for path, sign in (("p", 1.0), ("n", -1.0)):
            levels.append(sign * base / 2)
            windows.append(path_window(np.asarray(tau), steps[path], grid))
    order = np.argsort(levels)
    return np.asarray(levels)[order], np.asarray(windows)[order]


def static_curve(levels, dt, previous, k2):
    """F0(v) and the PD offset, with tap 1 (held decision 1) and tap 2 taken out.

    At codes 32 the taps leave -k1/2 for a previous one on tap 1 and -k2/2 times the own
    previous symbol on tap 2; k1's share is constant and stays in the offset.
    """
    order = np.argsort(levels)
    v = np.asarray(levels, dtype=float)[order]
    corrected = (np.asarray(dt) + 0.5 * k2 * np.asarray(previous))[order]
    offset = float(np.interp(0.0, v, corrected))
    curve = np.maximum.accumulate(corrected - offset)
    return v, curve, offset


def path_curves(levels, delay_a, delay_b, previous, k2):
    """Each path's delay against its own line, zero at zero, with tap 2 taken out of path a.

    At a differential level v the DFE path (a) sees vrx_p = +v/2 and the reference path (b)
    sees vrx_n = -v/2 about the common mode. Tap 2 at code 32 slows path a by k2/2 times the
    own previous symbol.
    """
    x = np.asarray(levels, dtype=float) / 2
    a = np.asarray(delay_a, dtype=float) - 0.5 * k2 * np.asarray(previous)
    b = np.asarray(delay_b, dtype=float)
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ModelError("a path delay of the static run is missing")
    order_a, order_b = np.argsort(x), np.argsort(-x)
    va, vb = x[order_a], -x[order_b]
    a, b = a[order_a], b[order_b]
    return va, a - float(np.interp(0.0, va, a)), vb, b - float(np.interp(0.0, vb, b))


def linear_limit(v, curve, loss=0.2):
    """Largest |v| whose incremental gain is within the given loss of the gain at zero."""
    slope = np.gradient(curve, v)
    zero = float(np.interp(0.0, v, slope))
    if not zero > 0:
        raise ModelError("the static curve has no positive gain at zero")
    limit = np.inf
    for side in (v > 0, v < 0):
        outside = np.abs(v[side])[slope[side] < (1 - loss) * zero]
        if outside.size:
            inside = np.abs(v[side])[slope[side] >= (1 - loss) * zero]
            edge = inside[inside < outside.min()].max() if np.any(inside < outside.min()) else 0.0
            limit = min(limit, edge)
    return float(min(limit, np.abs(v).max())), zero


def params_from(found):
    """JSON-ready parameters of one corner from a Characterisation."""
    from lifelinerx import characterise
    front, cut = found.front_end, found.slice
    codes = sorted(front.transfer)
    tau, weight = aperture_weight(cut.aperture_tau, cut.aperture_step)
    levels, windows = line_windows((characterise.APERTURE_BASE, (cut.aperture_tau, cut.aperture_step)),
                                   cut.aperture_strong, tau)
    k1 = (cut.step_dt["tap1=0"] - cut.step_dt["tap1=63"]) / 63
    k2 = (cut.step_dt["tap2=0"] - cut.step_dt["tap2=63"]) / 63
    v, curve, offset = static_curve(cut.static_vrx, cut.static_dt, cut.static_previous, k2)
    va, path_a, vb, path_b = path_curves(cut.static_vrx, cut.static_delay_a, cut.static_delay_b,
                                         cut.static_previous, k2)
    trim_codes = list(characterise.TRIM_CODES)
    trim = [cut.step_dt[f"trim_a={c}"] - cut.step_dt["mid"] if c != 128 else 0.0 for c in trim_codes]
    errors = sorted(cut.error_offset)
    return {
        "corner": found.corner,
        "rate_gbps": found.rate_gbps,
        "vdd": found.vdd,
        "gain_codes": 2 ** found.gain_ports,
        "frequency": front.frequency.tolist(),
        "transfer": {f"{c}_{g}": [np.real(front.transfer[(c, g)]).tolist(),
                                  np.imag(front.transfer[(c, g)]).tolist()] for c, g in codes},
        "impedance": {f"{c}_{g}": [np.real(front.impedance[(c, g)]).tolist(),
                                   np.imag(front.impedance[(c, g)]).tolist()] for c, g in codes},
        "transfer_cm": {f"{c}_{g}": [np.real(front.transfer_cm[(c, g)]).tolist(),
                                     np.imag(front.transfer_cm[(c, g)]).tolist()] for c, g in codes},
        "impedance_cm": {f"{c}_{g}": [np.real(front.impedance_cm[(c, g)]).tolist(),
                                      np.imag(front.impedance_cm[(c, g)]).tolist()] for c, g in codes},
        "noise_frequency": front.noise_frequency.tolist(),
        "noise_density": {f"{c}_{g}": front.noise_density[(c, g)].tolist() for c, g in codes},
        "vrx_cm": front.vrx_cm,
        "aperture_tau": tau.tolist(),
        "aperture_weight": weight.tolist(),
        "window_levels": levels.tolist(),
        "windows": windows.tolist(),
        "aperture_step_tau": cut.aperture_tau.tolist(),
        "aperture_step": {path: list(cut.aperture_step[path]) for path in ("p", "n")},
        "static_vrx": v.tolist(),
        "static_dt": curve.tolist(),
        "pd_offset": offset,
        "path_a_vrx": va.tolist(),
        "path_a_dt": path_a.tolist(),
        "path_b_vrx": vb.tolist(),
        "path_b_dt": path_b.tolist(),
        "tap1_per_code": k1,
        "tap2_per_code": k2,
        "trim_codes": trim_codes,
        "trim_dt": trim,
        "error_codes": errors,
        "error_offset": [cut.error_offset[c] for c in errors],
        "clock_load": cut.clock_load,
        "tap1_loop": dict(cut.tap1_loop),
        "error_codes_lost": list(cut.extra.get("error_codes_lost", [])),
        "error_codes_unordered": list(cut.extra.get("error_codes_unordered", [])),
        "area": found.area,
    }


STORED_DIGITS = 5
STORED_IMPEDANCE_CTLE = 8


def compact(params):
    """What the equations need, at the resolution that they use, for the committed file.

    The front end's transfers keep every second AC point (10 a decade) and its noise every
    fourth (5 a decade). The input impedances are kept per gain code at CTLE code 8, because
    the CTLE sits behind the 2 pF coupling and moves the pad node by a few fF against
    260 fF, and so is the common-mode transfer, which is measured at that code alone. The raw
    aperture runs are left out; their weight stays.
    """
    out = dict(params)
    out["frequency"] = params["frequency"][::2]
    out["transfer"] = {key: [part[::2] for part in value] for key, value in params["transfer"].items()}
    for table in ("impedance", "impedance_cm", "transfer_cm"):
        out[table] = {key: [part[::2] for part in value] for key, value in params[table].items()
                      if key.startswith(f"{STORED_IMPEDANCE_CTLE}_")}
    out["noise_frequency"] = params["noise_frequency"][::4]
    out["noise_density"] = {key: value[::4] for key, value in params["noise_density"].items()}
    out.pop("aperture_step", None)
    out.pop("aperture_step_tau", None)

    def rounded(value):
        if isinstance(value, float):
            return float(f"{value:.{STORED_DIGITS}g}")
        if isinstance(value, list):
            return [rounded(item) for item in value]
        if isinstance(value, dict):
            return {key: rounded(item) for key, item in value.items()}
        return value
    return rounded(out)


# ------------------------------------------------------------------------------------------
# channel and pad
# ------------------------------------------------------------------------------------------
def fft_grid():
    count = int(round(FFT_SPAN * FFT_MAX))
    return np.arange(count + 1) / FFT_SPAN


@lru_cache(maxsize=4)
def channel_impedance(name):
    """Mixed-mode 8-port Z matrix of a channel on the FFT grid.

    Ports 0 to 3 are the differential tx, rx, nxt and fxt, and ports 4 to 7 their common
    modes, as scikit-rf orders them.
    """
    f = fft_grid().copy()
    f[0] = 1e3
    length = channels.solve_length(channels.get(name).loss_db)
    return channels.mixed_mode(f, length).z


def driver(f):
    """Thevenin factor and impedance of a bench driver behind its own pad (differential)."""
    pad = 1 / (2j * np.pi * np.maximum(f, 1e3) * TX_PAD / 2)
    return pad / (TX_OHMS + pad), TX_OHMS * pad / (TX_OHMS + pad)


def driver_common(f):
    """Common-mode impedance of a bench driver: both sides' 50 ohm and pads in parallel."""
    pad = 1 / (2j * np.pi * np.maximum(f, 1e3) * 2 * TX_PAD)
    return (TX_OHMS / 4) * pad / (TX_OHMS / 4 + pad)


def pad_solve(z, receiver, receiver_cm, f, port):
    """Differential and common-mode pad voltage at the receiver per open-circuit volt of one driver."""
    factor, source = driver(f)
    common = driver_common(f)
    load = np.stack([source, receiver, source, source, common, receiver_cm, common, common], axis=1)
    system = z + load[:, :, None] * np.eye(8)[None]
    drive = np.zeros((f.size, 8), dtype=complex)
    drive[:, port] = factor
    current = np.linalg.solve(system, drive[:, :, None])[:, :, 0]
    return (z[:, 1, :] * current).sum(axis=1), (z[:, 5, :] * current).sum(axis=1)


def pad_transfers(z, receiver, receiver_cm):
    """Pad voltages at the receiver per open-circuit volt of each driver (tx, nxt, fxt).

    The drivers send no common mode, but each aggressor couples to one line of the victim,
    so its common mode at the pad (keys ending in _cm) is as large as its differential part.
    """
    f = fft_grid()
    result = {}
    for name, port in (("victim", 0), ("next", 2), ("fext", 3)):
        result[name], result[f"{name}_cm"] = pad_solve(z, receiver, receiver_cm, f, port)
    return result


def bit_spectrum(f, ui=UI):
    """One bit of the driver, 1 UI with linear edges, starting at zero."""
    return ui * np.sinc(f * ui) * np.sinc(f * TX_EDGE) * np.exp(-1j * np.pi * f * (ui + TX_EDGE))


def small_pair(levels):
    """Indices of the small-signal windows of path a (lowest level at or above zero) and path b."""
    a = int(min(np.searchsorted(levels, 0.0), len(levels) - 1))
    return a, max(a - 1, 0)


def between_levels(levels, rows, estimate):
    """Each column of rows (one row a level) read at its own estimated level, clamped at the ends."""
    if len(levels) == 1:
        return rows[0]
    place = np.interp(estimate, levels, np.arange(len(levels)))
    low = np.minimum(np.floor(place).astype(int), len(levels) - 2)
    share = place - low
    column = np.arange(rows.shape[1])
    return rows[low, column] * (1 - share) + rows[low + 1, column] * share


def single_family(waves):
    """A family of one window at level zero, from pulses that already hold u and c."""
    rows = {part: np.asarray(wave, dtype=float)[None, :] for part, wave in waves.items()}
    for part in ("victim", "next", "fext"):
        rows.setdefault(f"{part}_cm", np.zeros_like(rows[part]))
    return np.array([0.0]), rows


def pulse_lags(phase, points, ui=UI):
    """Whole UIs k at which phase + k UI falls on a pulse of the given points."""
    span = (points - 1) * FFT_STEP
    return np.arange(np.ceil(-phase / ui), np.floor((span - phase) / ui) + 1).astype(int)


# ------------------------------------------------------------------------------------------
# eye scan: samples near a threshold
# ------------------------------------------------------------------------------------------
CLASS_SYMBOLS = 4          # the bit and its three previous symbols, drawn apart from the ISI


def read_levels(levels, table, estimate):
    """Rows of table (level, phase, point) read at the estimated level of each (phase, point)."""
    if levels.size == 1:
        return table[0]
    place = np.interp(estimate, levels, np.arange(levels.size))
    low = np.minimum(np.floor(place).astype(int), levels.size - 2)
    share = place - low
    low_rows = np.take_along_axis(table, low[None], axis=0)[0]
    high_rows = np.take_along_axis(table, low[None] + 1, axis=0)[0]
    return low_rows * (1 - share) + high_rows * share


class ScanReading:
    """Samples of the bits about a threshold u, as pd_times reads them.

    Lines x and y are read through the windows of +u/2 and -u/2, where u + ratio c is linear
    in the symbols (amplitudes a) and its ISI has the distribution (grid, pdf). pd_times reads
    each line of a bit through the windows of the level that the small-signal window gives
    it. For the bits of one class whose ISI sums to d, every other symbol is taken at its
    mean given d, tanh(lambda a) with lambda such that the means sum to d (the tilted
    distribution of independent symbols), and the bit is read as pd_times reads it.
    """

    # Bits further than REACH from u take the move of a bit at REACH; their tails are far
    # below any rate read.
    REACH = 40e-3

    def __init__(self, levels, theta, ratio, columns, others, grid, pdf):
        self.levels, self.theta, self.ratio = levels, theta, ratio
        self.columns = columns          # x, y: (level, phase, symbol); estimate_x, _y: (phase, symbol)
        self.others = others            # the ISI's part of each at every d of the grid: (level, phase, d)
        self.grid, self.pdf = grid, pdf

    def tails(self, signs, thresholds, sigma):
        """P(sample + N(0, sigma) below and above each threshold) of a class (bit, s1, s2, s3).

        Both are (phases, thresholds), each summed from its own tail, so that a probability
        near 1 does not cost the precision of its complement.
        """
        signs = np.asarray(signs, dtype=float)
        part = {name: column @ signs for name, column in self.columns.items()}
        phases = part["estimate_x"].size

        def isi(name, distance):
            table = self.others[name]
            flat = table.reshape(-1, phases, self.grid.size)
            found = np.stack([[np.interp(distance[phase], self.grid, flat[row, phase])
                               for phase in range(phases)] for row in range(flat.shape[0])])
            return found.reshape(table.shape[:-2] + distance.shape)

        def line(name, distance, estimate):
            return read_levels(self.levels, part[name][..., None] + isi(name, distance), estimate)

        def sample(distance, x_level, y_level):
            x, y = line("x", distance, x_level), line("y", distance, y_level)
            return x - y + self.ratio * (x + y) / 2

        zero = np.zeros((phases, 1))
        level = sample(zero, zero + self.theta / 2, zero - self.theta / 2)
        linear = level + self.grid[None, :]
        held = np.clip(linear, self.theta - self.REACH, self.theta + self.REACH) - level
        estimate_x = part["estimate_x"][:, None] + isi("estimate_x", held)
        estimate_y = part["estimate_y"][:, None] + isi("estimate_y", held)
        at_threshold = sample(held, np.full(held.shape, self.theta / 2), np.full(held.shape, -self.theta / 2))
        read = linear + sample(held, estimate_x, estimate_y) - at_threshold
        thresholds = np.asarray(thresholds, dtype=float)
        sigma = np.broadcast_to(np.asarray(sigma, dtype=float), thresholds.shape)
        below, above = np.empty((phases, thresholds.size)), np.empty((phases, thresholds.size))
        for index, (threshold, spread) in enumerate(zip(thresholds, sigma)):
            below[:, index] = np.sum(self.pdf * stateye.tail((read - threshold) / spread), axis=1)
            above[:, index] = np.sum(self.pdf * stateye.tail((threshold - read) / spread), axis=1)
        return below, above


def tilted_weights(amplitudes, sums, strong, rounds=60, tolerance=1e-9):
    """lambda of the tilted distribution of independent +-1 symbols for each sum d.

    Given sum(s a) = d, each symbol's mean is tanh(lambda a). The weak amplitudes (strong
    false) stay linear, lambda a, which holds while lambda a is small. Newton's method starts
    from the linear estimate d / sum(a^2), which lies below the root because tanh(x) <= x.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    large, weak = amplitudes[strong], np.sum(amplitudes[~strong] ** 2)
    reach = np.sum(np.abs(large)) + np.sqrt(weak) * 6
    target = np.clip(np.asarray(sums, dtype=float), -0.999 * reach, 0.999 * reach)
    power = np.sum(amplitudes ** 2)
    if power <= 0:
        return np.zeros(target.size)
    weight = target / power
    for _ in range(rounds):
        means = np.tanh(weight[:, None] * large[None, :])
        error = target - means @ large - weight * weak
        weight = weight + error / ((1 - means ** 2) @ large ** 2 + weak)
        if np.max(np.abs(error)) < tolerance * max(reach, 1e-30):
            break
    return weight


def scan_reading(lines, levels, estimate, pre, theta, ratio, copies, step):
    """ScanReading at threshold theta from lines {part: (x, y)}, each (phase, level, lag)."""
    symbols = np.arange(pre, pre + CLASS_SYMBOLS)

    def others(tables):
        return np.concatenate([np.delete(tables["victim"], symbols, axis=-1),
                               *[tables["next"], tables["fext"]] * copies], axis=-1)

    def at(side, level):
        return {part: read_levels(levels, np.moveaxis(pair[side], 1, 0),
                                  np.full((pair[side].shape[0], pair[side].shape[2]), level))
                for part, pair in lines.items()}

    x, y = at(0, theta / 2), at(1, -theta / 2)
    amplitudes = others({part: x[part] - y[part] + ratio * (x[part] + y[part]) / 2 for part in lines})
    strong = np.max(np.abs(amplitudes), axis=0) > step / 4
    grid, pdf = stateye.isi_pdf(amplitudes[:, strong], step)
    weights = np.stack([tilted_weights(row, grid, strong) for row in amplitudes])      # (phase, d)
    means = np.tanh(weights[:, :, None] * amplitudes[:, None, strong])                 # (phase, d, strong)
    weak = amplitudes[:, ~strong]

    columns, isi = {}, {}
    for side, name in ((0, "x"), (1, "y")):
        tables = {part: pair[side] for part, pair in lines.items()}                  # (phase, level, lag)
        columns[name] = np.moveaxis(tables["victim"][..., symbols], 1, 0)
        rows = others(tables)
        isi[name] = (np.einsum("pln,pdn->lpd", rows[..., strong], means)
                     + np.einsum("pln,pn->lp", rows[..., ~strong], weak)[..., None] * weights[None])
        chosen = {part: table[:, estimate[side]] for part, table in tables.items()}  # (phase, lag)
        columns[f"estimate_{name}"] = chosen["victim"][..., symbols]
        rows = others(chosen)
        isi[f"estimate_{name}"] = (np.einsum("pn,pdn->pd", rows[:, strong], means)
                                   + np.sum(rows[:, ~strong] * weak, axis=1)[:, None] * weights)
    return ScanReading(levels, theta, ratio, columns, isi, grid, pdf)


# ------------------------------------------------------------------------------------------
# the model of one corner
# ------------------------------------------------------------------------------------------
def remember(cache, key, value):
    """Stores a value in a cache of the last CACHED codes, and returns it.

    A family of one channel and code set holds about 9 MB, so training over every CTLE and
    gain code of both channels kept 2.6 GB when nothing was dropped.
    """
    cache[key] = value
    cache.move_to_end(key)
    while len(cache) > CACHED:
        cache.popitem(last=False)
    return value


class Model:
    def __init__(self, params):
        self.params = params
        try:
            self.rate_gbps = rate.check(params.get("rate_gbps", rate.DEFAULT_GBPS))
        except rate.RateError as error:
            raise ModelError(f"model parameters: {error}") from None
        self.ui = rate.unit_interval(self.rate_gbps)
        self.period = 2 * self.ui
        try:
            self.corner = params["corner"]
            self.gains = int(params["gain_codes"])
            self.f = np.asarray(params["frequency"], dtype=float)
            self.transfer = {key: np.asarray(value[0]) + 1j * np.asarray(value[1])
                             for key, value in params["transfer"].items()}
            self.impedance, self.transfer_cm, self.impedance_cm = (
                {key: np.asarray(value[0]) + 1j * np.asarray(value[1]) for key, value in params[table].items()}
                for table in ("impedance", "transfer_cm", "impedance_cm"))
            # a stored file keeps one impedance and common-mode transfer a gain code
            for table in (self.impedance, self.impedance_cm, self.transfer_cm):
                for key in list(table):
                    ctle, gain = key.split("_")
                    if int(ctle) == STORED_IMPEDANCE_CTLE and f"0_{gain}" not in table:
                        for code in range(16):
                            table[f"{code}_{gain}"] = table[key]
            self.noise_f = np.asarray(params["noise_frequency"], dtype=float)
            self.noise = {key: np.asarray(value, dtype=float) for key, value in params["noise_density"].items()}
            self.tau = np.asarray(params["aperture_tau"], dtype=float)
            self.weight = np.asarray(params["aperture_weight"], dtype=float)
            self.window_levels = np.asarray(params["window_levels"], dtype=float)
            self.windows = np.asarray(params["windows"], dtype=float)
            self.static_v = np.asarray(params["static_vrx"], dtype=float)
            self.static_dt = np.asarray(params["static_dt"], dtype=float)
            self.offset = float(params["pd_offset"])
            self.path_v_a = np.asarray(params["path_a_vrx"], dtype=float)
            self.path_a = np.asarray(params["path_a_dt"], dtype=float)
            self.path_v_b = np.asarray(params["path_b_vrx"], dtype=float)
            self.path_b = np.asarray(params["path_b_dt"], dtype=float)
            self.k1 = float(params["tap1_per_code"])
            self.k2 = float(params["tap2_per_code"])
            self.trim_codes = np.asarray(params["trim_codes"], dtype=float)
            self.trim_dt = np.asarray(params["trim_dt"], dtype=float)
            self.error_codes = np.asarray(params["error_codes"], dtype=float)
            self.error_dt = np.asarray(params["error_offset"], dtype=float)
            self.loop_weight = {(int(key[0]), int(key[1])): float(params["tap1_loop"][key])
                                for key in ("00", "01", "10", "11")}
        except (KeyError, TypeError, IndexError, ValueError) as error:
            raise ModelError(f"model parameters are incomplete: {error!r}") from None
        self._check()
        self.limit, self.gain_zero = linear_limit(self.static_v, self.static_dt)
        self._pulses = OrderedDict()
        self._families = OrderedDict()

    def _check(self):
        for name in ("f", "tau", "weight", "static_v", "static_dt", "noise_f", "path_v_a", "path_a",
                     "path_v_b", "path_b"):
            value = getattr(self, name)
            if value.ndim != 1 or value.size < 2 or not np.all(np.isfinite(value)):
                raise ModelError(f"model parameter {name} is empty or not finite")
        if any(np.any(np.diff(v) <= 0) for v in (self.static_v, self.f, self.path_v_a, self.path_v_b)):
            raise ModelError("the static curves and the frequency grid must increase")
        if self.path_a.size != self.path_v_a.size or self.path_b.size != self.path_v_b.size:
            raise ModelError("a path curve does not match its levels")
        if self.tau.size != self.weight.size or abs(self.weight.sum() - 1) > 1e-3:
            raise ModelError("the aperture weight does not integrate to one")
        if (self.windows.ndim != 2 or self.windows.shape != (self.window_levels.size, self.tau.size)
                or not np.all(np.isfinite(self.windows)) or np.any(np.abs(self.windows.sum(axis=1) - 1) > 1e-3)
                or np.any(np.diff(self.window_levels) <= 0)):
            raise ModelError("the sampling windows by level are garbled or do not sum to one")
        if not self.k1 > 0 or not self.k2 > 0:
            raise ModelError("a tap step is not positive")
        if not all(0 < weight <= 1.5 for weight in self.loop_weight.values()):
            raise ModelError(f"a tap-1 loop weight lies outside 0 to 1.5: {self.loop_weight}")
        expected = {f"{c}_{g}" for c in range(16) for g in range(self.gains)}
        for table in (self.transfer, self.impedance, self.transfer_cm, self.impedance_cm, self.noise):
            if set(table) != expected:
                raise ModelError("the front-end tables do not hold every CTLE and gain code")
            for value in table.values():
                if value.shape != (self.f.size if table is not self.noise else self.noise_f.size,):
                    raise ModelError("a front-end table does not match its frequency grid")

    # ---- loading and saving ----
    @classmethod
    def load(cls, path=PARAMS_TT):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"model parameters {path} are missing; run make model-params")
        text = path.read_text()
        body = "\n".join(line for line in text.splitlines() if not line.startswith("#"))
        try:
            params = json.loads(body)
        except json.JSONDecodeError as error:
            raise ModelError(f"model parameters {path} are garbled: {error}") from None
        if not isinstance(params, dict):
            raise ModelError(f"model parameters {path} are not a table")
        return cls(params)

    def save(self, path, inputs):
        path = Path(path)
        header = (f"# generated by {PARAMS_COMMAND} from block simulations at {self.corner}; "
                  f"do not edit\n# inputs_sha256 {inputs}\n")
        path.write_text(header + json.dumps(compact(self.params), separators=(",", ":")) + "\n")
        return path

    # ---- front end and pulses ----
    def _front(self, table, code, f):
        key = f"{code[0]}_{code[1]}"
        value = table[key]
        magnitude = np.interp(f, self.f, np.abs(value), right=0.0)
        phase = np.interp(f, self.f, np.unwrap(np.angle(value)))
        return magnitude * np.exp(1j * phase)

    def family(self, name, ctle, gain):
        """vrx pulses (victim, next, fext, and _cm) sampled through each window by line level.

        Returns the levels and, for each part, one row a window on a 1 ps grid. Time zero is
        the start of the driver's bit, and the value at t is the vrx seen by a clock source
        edge at t. Keys ending in _cm hold vrx's common mode.
        """
        key = (name, ctle, gain)
        if key in self._families:
            self._families.move_to_end(key)
            return self._families[key]
        f = fft_grid()
        # 2 us coupling left out of the pulse: its wander is a separate term
        probe = f.copy()
        probe[0] = f[1]
        front = self._front(self.transfer, (ctle, gain), probe)
        front_cm = self._front(self.transfer_cm, (ctle, gain), probe)
        receiver = self._front(self.impedance, (ctle, gain), probe)
        receiver_cm = self._front(self.impedance_cm, (ctle, gain), probe)
        pads = pad_transfers(channel_impedance(name), receiver, receiver_cm)
        points = int(round(FFT_SPAN / FFT_STEP))
        kernels = np.zeros((self.window_levels.size, points))
        taps = np.rint(self.tau / FFT_STEP).astype(int)
        kernels[:, taps % points] = self.windows
        samplers = np.conj(np.fft.rfft(kernels, axis=1))
        rows = {}
        for part, pad in pads.items():
            spectrum = TX_OPEN * bit_spectrum(f, self.ui) * pad * (front_cm if part.endswith("_cm") else front)
            wave = np.fft.irfft(spectrum, n=points) * points / FFT_SPAN
            rows[part] = np.fft.irfft(np.fft.rfft(wave)[None, :] * samplers, n=points, axis=1)
        return remember(self._families, key, (self.window_levels, rows))

    def pulses(self, name, ctle, gain):
        """Pulses (victim, next, fext, and _cm) as u and c through the small-signal windows.

        Path a samples vrx_p = c + v/2 through its window W_a and path b samples vrx_n = c - v/2
        through W_b, so u = (W_a + W_b)/2 v + (W_a - W_b) c and the common mode seen is
        (W_a + W_b)/2 c + (W_a - W_b)/4 v.
        """
        key = (name, ctle, gain)
        if key in self._pulses:
            self._pulses.move_to_end(key)
        else:
            levels, rows = self.family(name, ctle, gain)
            a, b = small_pair(levels)
            result = {}
            for part in ("victim", "next", "fext"):
                v, c = rows[part], rows[f"{part}_cm"]
                result[part] = (v[a] + v[b]) / 2 + (c[a] - c[b])
                result[f"{part}_cm"] = (c[a] + c[b]) / 2 + (v[a] - v[b]) / 4
            remember(self._pulses, key, result)
        return self._pulses[key]

    def cursor_time(self, name, ctle, gain):
        """Clock source time of the largest sampled cursor of the victim pulse."""
        return float(np.argmax(self.pulses(name, ctle, gain)["victim"]) * FFT_STEP)

    def samples(self, name, ctle, gain, phase, lags=None, by_level=False):
        """Victim and aggressor samples at phase + k UI, over the whole pulse span.

        phase is the clock source time (s) of the cursor sample of a bit sent at time zero.
        Returns the samples and the index of k = 0, so that index pre - j is the sample of a
        symbol sent j UI later. The near-end aggressor's crosstalk arrives about a channel
        delay ahead of the victim's bit, so its pulse lies mostly at large negative k. Given
        lags (ascending, from at most 0) are sampled instead, zero off the pulse span. by_level
        samples every window's row of the family instead of the pulses.
        """
        waves = self.family(name, ctle, gain)[1] if by_level else self.pulses(name, ctle, gain)
        points = waves["victim"].shape[-1]
        if lags is None:
            lags = pulse_lags(phase, points, self.ui)
        index = (phase + lags * self.ui) / FFT_STEP
        inside = (index >= 0) & (index < points - 1)
        low = np.clip(np.floor(index).astype(int), 0, points - 2)
        share = index - low
        out = {part: np.where(inside, wave[..., low] * (1 - share) + wave[..., low + 1] * share, 0.0)
               for part, wave in waves.items()}
        return out, int(-lags[0])

    # ---- sampling by line level ----
    @staticmethod
    def line_samples(levels, rows_v, rows_c):
        """u and c of each bit from every window's differential and common-mode samples.

        Each path's line level is first read through its small-signal window, and its sample
        is then taken through the windows of the levels about it, linearly between them.
        """
        x_rows, y_rows = rows_c + rows_v / 2, rows_c - rows_v / 2
        a, b = small_pair(levels)
        x = between_levels(levels, x_rows, x_rows[a])
        y = between_levels(levels, y_rows, y_rows[b])
        return x - y, (x + y) / 2

    # ---- slice ----
    def static(self, u, c=0.0):
        """F0(u) with each path moved from its own line's level to that level plus c."""
        u = np.asarray(u, dtype=float)
        path_a = lambda x: np.interp(x, self.path_v_a, self.path_a)
        path_b = lambda y: np.interp(y, self.path_v_b, self.path_b)
        return (np.interp(u, self.static_v, self.static_dt)
                + (path_b(c - u / 2) - path_b(-u / 2)) - (path_a(c + u / 2) - path_a(u / 2)))

    def common_gain(self, u):
        """d dt / dc at c = 0 (s/V): what a common-mode volt on vrx does to the PD time."""
        slope_a = np.interp(u / 2, self.path_v_a, np.gradient(self.path_a, self.path_v_a))
        slope_b = np.interp(-u / 2, self.path_v_b, np.gradient(self.path_b, self.path_v_b))
        return slope_b - slope_a

    def static_inverse(self, dt):
        """u for a PD time; beyond the curve's ends the threshold is unreachable (+-inf)."""
        dt = np.asarray(dt, dtype=float)
        strict = self.static_dt + np.arange(self.static_dt.size) * 1e-18
        u = np.interp(dt, strict, self.static_v)
        u = np.where(dt > strict[-1], np.inf, u)
        return np.where(dt < strict[0], -np.inf, u)

    def slope(self, u):
        slope = np.gradient(self.static_dt, self.static_v)
        return np.maximum(np.interp(u, self.static_v, slope), 1e-3 * self.gain_zero)

    def trim(self, code):
        return float(np.interp(code, self.trim_codes, self.trim_dt))

    def error_offset(self, code):
        """E(code); above the highest code whose edge was measured, that code's value."""
        return float(np.interp(code, self.error_codes, self.error_dt))

    def tap_terms(self, codes, s1, s2, s3=None, bit=None):
        """Both taps' share of the PD time; given s3 and the bit, tap 1 takes its loop weight."""
        weight = 1.0 if s3 is None else self.tap1_weight(bit, s1, s3)
        return (-self.k1 * (codes["tap1"] - 31.5) * np.asarray(s1) * weight
                - self.k2 * (codes["tap2"] - 31.5) * np.asarray(s2))

    def tap1_weight(self, bit, s1, s3):
        """Share of tap 1's static weight applied to a bit (+-1 or 0/1) after decisions s1 and s3.

        Tap 1 is driven by the other half's decision, which arrives late after it toggles
        (s1 against s3), so only then does the loop weight apply.
        """
        if s1 == s3:
            return 1.0
        return self.loop_weight[(int(bit > 0), int(s1 > 0))]

    def trim_code(self):
        """Trim code that cancels the PD offset, as the idle calibration settles."""
        candidates = np.arange(256)
        residual = np.abs(self.offset + np.interp(candidates, self.trim_codes, self.trim_dt))
        return int(candidates[np.argmin(residual)])

    # ---- noise ----
    def noise_sigma(self, ctle, gain):
        """rms of the front end's output noise seen through the aperture (V at vrx)."""
        density = self.noise[f"{ctle}_{gain}"]
        response = np.abs(np.sum(self.weight[None, :]
                                 * np.exp(2j * np.pi * self.noise_f[:, None] * self.tau[None, :]), axis=1))
        return float(np.sqrt(np.trapezoid(density ** 2 * response ** 2, self.noise_f)))

    def low_gain(self, ctle, gain, frequency=100e6):
        return float(np.abs(self._front(self.transfer, (ctle, gain), np.array([frequency]))[0]))

    def coupling_tau(self, ctle=0, gain=0):
        """Time constant of the AC coupling, from the front end's low-frequency corner."""
        magnitude = np.abs(self.transfer[f"{ctle}_{gain}"])
        plateau = float(np.interp(10e6, self.f, magnitude))
        low = self.f < 10e6
        below_corner = magnitude[low] < plateau / np.sqrt(2)
        if not np.any(below_corner):
            raise ModelError("the coupling corner lies below the AC sweep")
        index = np.nonzero(below_corner)[0][-1]
        corner = np.interp(plateau / np.sqrt(2), magnitude[low][index:index + 2], self.f[low][index:index + 2])
        return 1 / (2 * np.pi * corner)

    def low_level(self, name, ctle, gain):
        """Pad level of a long run of one symbol (V), the amplitude that the coupling drifts by."""
        f = fft_grid()[1:2]
        receiver = self._front(self.impedance, (ctle, gain), f)
        receiver_cm = self._front(self.impedance_cm, (ctle, gain), f)
        z = channel_impedance(name)[1:2]
        return float(TX_OPEN * np.abs(pad_transfers_single(z, receiver, receiver_cm, f))[0])

    def wander_sigma(self, name, ctle, gain):
        """Baseline wander of random data at the pad (V rms): A sqrt(UI / 2 tau)."""
        f = fft_grid()[1:2]
        receiver = self._front(self.impedance, (ctle, gain), f)
        receiver_cm = self._front(self.impedance_cm, (ctle, gain), f)
        z = channel_impedance(name)[1:2]
        pad = float(np.abs(pad_transfers_single(z, receiver, receiver_cm, f))[0])
        return float(TX_OPEN * pad * np.sqrt(self.ui / (2 * self.coupling_tau(ctle, gain))))

    # ---- per-bit PD times ----
    def pd_times(self, bits, codes, channel="long", phase=None, aggressors=None, start=TX_START,
                 noise=None):
        """PD time difference (s) of every sent bit, with decisions fed back.

        bits[k] is sent at start + k UI. The clock source's half-A edges sit at phase + m
        PERIOD, as in the lane. Returns the time differences and, for each bit, the half that
        samples it (0 for A). Bits sampled before the first complete history are computed
        with the driver idle before them.
        """
        check_codes(codes, self.gains)
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size == 0 or not np.all(np.isin(bits, (0, 1))):
            raise ModelError("bits must be a non-empty vector of 0 and 1")
        ctle, gain = codes["ctle"], codes.get("gain", 0)
        if phase is None:
            phase = codes.get("phase_ps", None)
            phase = None if phase is None else phase * 1e-12
        if phase is None:
            raise ModelError("no clock phase given")
        levels, rows = self.family(channel, ctle, gain)
        cursor = self.cursor_time(channel, ctle, gain)
        # edge that samples bit k: the launch nearest to its cursor
        lag = np.round((start + cursor - phase) / self.ui)
        first_edge = phase + lag * self.ui
        offset_in_pulse = first_edge - start
        sent = [("victim", 2.0 * bits - 1.0)]
        if aggressors is not None:
            sent += [(part, 2.0 * np.asarray(sequence[:bits.size], dtype=float) - 1.0)
                     for part, sequence in zip(("next", "fext"), aggressors)]
        rows_v = rows_c = 0.0
        for part, symbols in sent:
            rows_v = rows_v + np.array([self._convolve(row, symbols, offset_in_pulse) for row in rows[part]])
            rows_c = rows_c + np.array([self._convolve(row, symbols, offset_in_pulse) for row in rows[f"{part}_cm"]])
        u, c = self.line_samples(levels, rows_v, rows_c)
        if noise is not None:
            u = u + noise
        halves = ((lag + np.arange(bits.size)) % 2).astype(int)
        trims = np.where(halves == 0, self.trim(codes["trim_a"]), self.trim(codes["trim_b"]))
        base = self.static(u, c) + self.offset + trims
        dt = np.empty(bits.size)
        s1 = s2 = s3 = 1.0
        for k in range(bits.size):
            bit = base[k] + self.tap_terms(codes, s1, s2)
            dt[k] = base[k] + self.tap_terms(codes, s1, s2, s3, bit)
            s1, s2, s3 = (1.0 if dt[k] > 0 else -1.0), s1, s2
        return dt, halves

    def _convolve(self, wave, symbols, offset):
        """u of every bit: the sampled pulse of each sent symbol at offset + (n - j) UI.

        Symbol j is sent at j UI and bit n is sampled at offset + n UI, so later symbols
        reach it through the pre-cursors. Every lag that falls on the pulse is summed.
        """
        count = symbols.size
        span = (wave.size - 1) * FFT_STEP
        pre = int(max(np.ceil(offset / self.ui), 0))
        lags = np.arange(-pre, int(np.floor((span - offset) / self.ui)) + 1)
        index = (offset + lags * self.ui) / FFT_STEP
        inside = (index >= 0) & (index < wave.size - 1)
        low = np.floor(np.where(inside, index, 0)).astype(int)
        share = np.where(inside, index - low, 0)
        response = np.where(inside, wave[low] * (1 - share) + wave[low + 1] * share, 0.0)
        return np.convolve(symbols, response)[pre:pre + count]

    def min_margin(self, bits, codes, channel="long", phase=None, aggressors=None, skip=0):
        """Noise-free minimum of the PD time difference in the direction of each bit (s)."""
        dt, _ = self.pd_times(bits, codes, channel, phase, aggressors)
        symbols = 2.0 * np.asarray(bits) - 1.0
        return float(np.min((dt * symbols)[skip:]))

    def isi_fit(self, bits, codes, channel="long", phase=None, aggressors=None, first=8):
        """Offset, cursor, h-1 and post-cursors (ps) of the model's PD times, fitted by lifelinerx.isi."""
        dt, _ = self.pd_times(bits, codes, channel, phase, aggressors)
        return isi.fit(dt[first:-1] * 1e12, bits, first, posts=3, pre=1)

    # ---- statistical eye ----
    def eye(self, name, codes, phases=None, aggressor_copies=1, step=0.25e-3):
        """Error rate against the clock phase for each half, and the eye width at 1e-12 (UI).

        The taps cancel the sampled h1 and h2 in ps through the static curve; every other
        cursor and each aggressor's samples form the discrete ISI distribution. The common mode
        of each sample enters as the u that moves the PD time as much at the threshold.
        """
        check_codes(codes, self.gains)
        ctle, gain = codes["ctle"], codes.get("gain", 0)
        cursor = self.cursor_time(name, ctle, gain)
        if phases is None:
            phases = cursor + np.arange(-self.ui, self.ui + 0.5e-12, 1e-12)
        phases = np.asarray(phases, dtype=float)
        points = self.pulses(name, ctle, gain)["victim"].size
        lags = np.union1d(pulse_lags(phases.max(), points, self.ui), pulse_lags(phases.min(), points, self.ui))
        rows = [self.samples(name, ctle, gain, phase, lags) for phase in phases]
        pre = rows[0][1]
        table = {part: np.array([row[0][part] for row in rows]) for part in rows[0][0]}
        cursors = {}

        def distribution(ratio):
            """Cursor, h1, h2 and the ISI distribution of u + ratio c."""
            key = round(ratio, 3)
            if key not in cursors:
                seen = {part: table[part] + ratio * table.get(f"{part}_cm", 0.0)
                        for part in ("victim", "next", "fext")}
                victim = seen["victim"]
                parts = [np.delete(victim, [pre, pre + 1, pre + 2], axis=1)]
                parts += [seen["next"], seen["fext"]] * aggressor_copies
                amplitudes = np.concatenate(parts, axis=1)
                amplitudes = amplitudes[:, np.max(np.abs(amplitudes), axis=0) > step / 4]
                cursors[key] = (victim[:, pre], victim[:, pre + 1], victim[:, pre + 2],
                                *stateye.isi_pdf(amplitudes, step))
            return cursors[key]

        sigma_front = self.noise_sigma(ctle, gain)
        sigma_wander = self.wander_sigma(name, ctle, gain) * self.low_gain(ctle, gain)
        rates = {}
        for half, trim in (("a", codes["trim_a"]), ("b", codes["trim_b"])):
            residual = self.offset + self.trim(trim)
            errors = np.zeros(phases.size)
            for bit, s1, s2, s3 in itertools.product((1.0, -1.0), repeat=4):
                threshold_dt = -(self.tap_terms(codes, s1, s2, s3, bit) + residual)
                theta = float(self.static_inverse(threshold_dt))
                slope = self.slope(theta if np.isfinite(theta) else 0.0)
                ratio = float(self.common_gain(theta if np.isfinite(theta) else 0.0)) / slope
                main, h1, h2, grid, pdf = distribution(ratio)
                level = bit * main + s1 * h1 + s2 * h2
                sigma = np.sqrt(sigma_front ** 2 + sigma_wander ** 2
                                + 2 * SLICE_JITTER ** 2 / slope ** 2)
                if not np.isfinite(theta):
                    wrong = np.full(phases.size, 1.0 if (theta > 0) == (bit > 0) else 0.0)
                else:
                    low = stateye.below(grid, pdf, (theta - level)[:, None], sigma)[:, 0]
                    wrong = low if bit > 0 else 1 - low
                errors += wrong / 16
            rates[half] = np.clip(errors, 0, 1)
        width, centre = stateye.eye_width(phases, rates, TARGET, CLOCK_JITTER)
        return {"width_ui": width / self.ui, "centre": centre, "phases": phases, "rates": rates,
                "sigma_front": sigma_front, "sigma_wander": sigma_wander}

    # ---- eye scan ----
    def error_scan(self, name, codes, offsets, aggressor_copies=1, step=0.25e-3,
                   clock_jitter=CLOCK_JITTER, jitter_points=7, level_step=2e-3):
        """Each half's share of error decisions unlike their data decisions, against the error offset.

        A bit disagrees when its PD time difference lies between 0 and the offset E (s), so the
        rate is P(dt + j < E) - P(dt < 0) above zero and its negative below, with j the error
        stage's own jitter. Bits that j alone carries across both thresholds are left out; they
        need |j| > |E| and a data error at once. Noise, slice jitter, wander and the ISI of every
        cursor and aggressor are those of eye(), at the clock phase of codes["phase_ps"] (the
        lane's convention), and the clock jitter is an average over the sampling phase.

        pd_times and the sampler read each bit through the windows of the levels that its
        small-signal sample gives, so a threshold u (to level_step) takes its ISI distribution
        through the windows of its own line levels, +u/2 on path a and -u/2 on path b, and
        reads the bits about it as ScanReading does. Through the small-signal windows alone,
        as eye() reads them, the walls came 0.25 to 0.44 ps further out than in pd_times
        between 1e-4 and 5e-2 (LifelineRx design notes, note 11.1).
        """
        check_codes(codes, self.gains)
        offsets = np.asarray(offsets, dtype=float)
        if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
            raise ModelError("the error offsets must be a non-empty vector of finite times")
        phase = codes.get("phase_ps")
        if isinstance(phase, bool) or not isinstance(phase, (int, float, np.floating)) or not np.isfinite(phase):
            raise ModelError(f"the clock phase {phase!r} is not a number of ps")
        if not clock_jitter >= 0:
            raise ModelError("the clock jitter must not be negative")
        ctle, gain = codes["ctle"], codes.get("gain", 0)
        cursor = self.cursor_time(name, ctle, gain)
        centre = phase * 1e-12 + np.round((cursor - phase * 1e-12) / self.ui) * self.ui
        if clock_jitter > 0:
            nodes, chances = np.polynomial.hermite_e.hermegauss(jitter_points)
            chances = chances / chances.sum()
        else:
            nodes, chances = np.zeros(1), np.ones(1)
        phases = centre + nodes * clock_jitter

        # lines x and y of every phase, window and lag
        levels = self.family(name, ctle, gain)[0]
        points = self.pulses(name, ctle, gain)["victim"].size
        lags = np.union1d(pulse_lags(phases.max(), points, self.ui), pulse_lags(phases.min(), points, self.ui))
        rows = [self.samples(name, ctle, gain, moment, lags, by_level=True) for moment in phases]
        pre = rows[0][1]
        lines = {}
        for part in ("victim", "next", "fext"):
            v = np.array([row[0][part] for row in rows])
            c = np.array([row[0][f"{part}_cm"] for row in rows])
            lines[part] = (c + v / 2, c - v / 2)
        estimate = small_pair(levels)
        cursors = {}

        def distribution(key):
            """ScanReading at the threshold key * level_step."""
            if key not in cursors:
                cursors[key] = scan_reading(lines, levels, estimate, pre, key * level_step,
                                            float(self.common_gain(key * level_step)
                                                  / self.slope(key * level_step)),
                                            aggressor_copies, step)
            return cursors[key]

        noise = self.noise_sigma(ctle, gain) ** 2 + (self.wander_sigma(name, ctle, gain)
                                                     * self.low_gain(ctle, gain)) ** 2

        def tails(dt, signs, jitter):
            """P(PD time difference + jitter below and above each threshold dt) of one class."""
            theta = np.atleast_1d(np.asarray(self.static_inverse(dt), dtype=float))
            below = np.where(theta == np.inf, 1.0, 0.0)
            above = np.where(theta == -np.inf, 1.0, 0.0)
            finite = np.isfinite(theta)
            slope = self.slope(np.where(finite, theta, 0.0))
            keys = np.round(np.where(finite, theta, 0.0) / level_step).astype(int)
            for key in np.unique(keys[finite]):
                chosen = finite & (keys == key)
                sigma = np.sqrt(noise + jitter / slope[chosen] ** 2)
                low, high = distribution(int(key)).tails(signs, theta[chosen], sigma)
                below[chosen], above[chosen] = chances @ low, chances @ high
            return below, above

        # P(dt + j < E) - P(dt < 0), from the lower tails for ones and the upper for zeros
        rates = {}
        for half, trim in (("a", codes["trim_a"]), ("b", codes["trim_b"])):
            residual = self.offset + self.trim(trim)
            share = np.zeros(offsets.size)
            for signs in itertools.product((1.0, -1.0), repeat=CLASS_SYMBOLS):
                bit, s1, s2, s3 = signs
                taps = float(self.tap_terms(codes, s1, s2, s3, bit))
                data = tails(np.array([-(taps + residual)]), signs, 2 * SLICE_JITTER ** 2)
                error = tails(offsets - taps - residual, signs, 2 * SLICE_JITTER ** 2 + 2 * ERROR_JITTER ** 2)
                if bit > 0:
                    share += (error[0] - data[0][0]) / 2 ** CLASS_SYMBOLS
                else:
                    share += (data[1][0] - error[1]) / 2 ** CLASS_SYMBOLS
            rates[half] = np.clip(np.sign(offsets) * share, 0.0, 1.0)
        return {"offsets": offsets, "rates": rates, "phase": centre}

    @staticmethod
    def scan_opening(offsets, rate, target=TARGET):
        """Offsets (s) where the walls of a scan cross the target rate, below and above zero."""
        offsets = np.asarray(offsets, dtype=float)
        rate = np.asarray(rate, dtype=float)
        try:
            low, high = stateye.eye_interval(offsets, rate, target)
        except stateye.EyeError as error:
            raise ModelError(f"the scan cannot be read: {error}") from None
        if not np.isfinite(low) or low == offsets[0] or high == offsets[-1] or not low < 0 < high:
            raise ModelError(f"the scan does not cross {target:g} on both sides of zero")
        return low, high

    # ---- code choice ----
    def peak_sample(self, name, codes, phase, count=254):
        """Largest |u| (V) over PRBS7 with both aggressors driven, noise-free."""
        bits = pattern.prbs(7, count + 64)
        aggressors = [pattern.prbs(15, count + 64, seed) for seed in (0x1D2C, 0x6A35)]
        waves = self.pulses(name, codes["ctle"], codes.get("gain", 0))
        u = self._convolve(waves["victim"], 2.0 * bits - 1, phase)
        for part, sequence in zip(("next", "fext"), aggressors):
            u = u + self._convolve(waves[part], 2.0 * sequence - 1, phase)
        return float(np.max(np.abs(u[64:])))

    def taps_for(self, name, codes, phase):
        """Tap codes at the sampled post-cursors in ps, rounded to the tap steps."""
        bits = pattern.prbs(7, 254 + 16)
        trial = {**codes, "tap1": 32, "tap2": 32}
        dt, _ = self.pd_times(bits, trial, name, phase)
        # code 32 leaves half a step on each tap; add it back before the fit
        fitted = isi.fit(dt[16:-1] * 1e12, bits, 16, posts=3, pre=1)
        h1 = fitted["post"][0] + 0.5 * self.k1 * 1e12
        h2 = fitted["post"][1] + 0.5 * self.k2 * 1e12
        tap1 = int(np.clip(np.rint(31.5 + h1 / (self.k1 * 1e12)), 0, 63))
        tap2 = int(np.clip(np.rint(31.5 + h2 / (self.k2 * 1e12)), 0, 63))
        return tap1, tap2

    def train(self, name, aggressor_copies=1):
        """Codes as training settles them, and the eye at those codes.

        For each CTLE code the gain is the highest whose largest sample stays inside the
        slice's linear range (the lowest gain when none does); the taps sit at the sampled
        post-cursors and the trims cancel the PD offset. The CTLE code with the widest eye
        at 1e-12 is kept, and the clock phase is that eye's centre.
        """
        trim = self.trim_code()
        best = None
        for ctle in range(16):
            chosen = None
            for gain in reversed(range(self.gains)):
                phase = self.cursor_time(name, ctle, gain)
                codes = {"ctle": ctle, "gain": gain, "tap1": 32, "tap2": 32, "trim_a": trim,
                         "trim_b": trim, "err_a": 128, "err_b": 128}
                peak = self.peak_sample(name, codes, phase)
                chosen = (gain, phase, peak)
                if peak <= self.limit:
                    break
            gain, phase, peak = chosen
            codes = {"ctle": ctle, "gain": gain, "tap1": 32, "tap2": 32, "trim_a": trim,
                     "trim_b": trim, "err_a": 128, "err_b": 128}
            codes["tap1"], codes["tap2"] = self.taps_for(name, codes, phase)
            found = self.eye(name, codes, aggressor_copies=aggressor_copies,
                             phases=phase + np.arange(-self.ui, self.ui + 1e-12, 2e-12))
            score = (found["width_ui"], -peak)
            if best is None or score > best[0]:
                best = (score, codes, found, peak)
        _, codes, found, peak = best
        if np.isfinite(found["centre"]):
            codes["tap1"], codes["tap2"] = self.taps_for(name, codes, found["centre"])
            found = self.eye(name, codes, aggressor_copies=aggressor_copies)
        phase = found["centre"] if np.isfinite(found["centre"]) else self.cursor_time(name, codes["ctle"], codes["gain"])
        codes["phase_ps"] = lane_phase(phase, self.period) * 1e12
        codes["err_a"] = codes["err_b"] = self.error_code(self.data_level(name, codes))
        return codes, found, peak

    def eye_centre(self, name, codes):
        """Clock phase (ps, the lane's convention) at the centre of the eye at these codes."""
        found = self.eye(name, codes)
        if not np.isfinite(found["centre"]):
            raise ModelError(f"the {name} channel's eye is closed at these codes")
        return lane_phase(found["centre"], self.period) * 1e12

    def data_level(self, name, codes, count=254):
        """Mean PD time difference of the ones with the taps applied (dLev, s)."""
        bits = pattern.prbs(7, count + 16)
        dt, _ = self.pd_times(bits, codes, name)
        ones = dt[16:][bits[16:] == 1]
        return float(np.mean(ones) - self.offset - self.trim(codes["trim_a"]))

    def error_code(self, level):
        """Error code nearest to the level, among the codes whose offset was measured or lies between them."""
        candidates = np.arange(int(self.error_codes.min()), int(self.error_codes.max()) + 1)
        return int(candidates[np.argmin(np.abs(np.interp(candidates, self.error_codes, self.error_dt) - level))])

    def sampler(self, channel="long", seed=1):
        return Sampler(self, channel, seed)

    def default_phase(self, channel):
        """Eye-centre phase (s) stored with the parameters, if any."""
        stored = self.params.get("trained", {}).get(channel, {}).get("phase_ps")
        return None if stored is None else stored * 1e-12


def build(workdir, corner=None):
    """Characterise the blocks at the corner and return the model built from them."""
    from lifelinerx import characterise
    return Model(params_from(characterise.characterise(workdir, corner)))


def margin_error_pct(model_margin, transistor_margin):
    """Model's minimum PD margin against the transistors', in % of the transistors'."""
    for value in (model_margin, transistor_margin):
        if not np.isfinite(value):
            raise ModelError("a PD margin is not finite")
    if transistor_margin <= 0:
        raise ModelError("the transistors' PD margin is not positive, so no error can be taken")
    return 100 * abs(model_margin - transistor_margin) / transistor_margin


FIT_TERMS = ("offset", "cursor", "pre1", "post1", "post2")


def fit_terms(fitted):
    """Offset, cursor, h-1, h1 and h2 of an isi.fit result with pre=1."""
    try:
        return {"offset": fitted["offset"], "cursor": fitted["cursor"], "pre1": fitted["pre"][0],
                "post1": fitted["post"][0], "post2": fitted["post"][1]}
    except (KeyError, IndexError, TypeError):
        raise ModelError("a fit lacks the offset, cursor, h-1, h1 or h2") from None


def fit_disagreement(model_fit, transistor_fit):
    """Largest difference of the fitted terms, in % of the transistors' cursor, and its term."""
    model_terms, transistor_terms = fit_terms(model_fit), fit_terms(transistor_fit)
    cursor = transistor_terms["cursor"]
    if not np.isfinite(cursor) or abs(cursor) <= 0:
        raise ModelError("the transistors' cursor is zero or not finite")
    differences = {name: 100 * abs(model_terms[name] - transistor_terms[name]) / abs(cursor)
                   for name in FIT_TERMS}
    worst = max(differences, key=lambda name: differences[name])
    return worst, differences[worst]


def lane_phase(time, period=PERIOD):
    """Clock source phase within one period for a cursor sampled at this time.

    The lane's driver starts at TX_START, a whole number of periods, so the phase of a bit
    sent at time zero carries over unchanged.
    """
    return float(np.mod(time, period))


def pad_transfers_single(z, receiver, receiver_cm, f):
    """Victim pad transfer at a few frequencies, z given there."""
    return pad_solve(z, receiver, receiver_cm, f, 0)[0]


# ------------------------------------------------------------------------------------------
# sampler for the logic bench
# ------------------------------------------------------------------------------------------
class Sampler:
    """Data and error decisions, one continuous stream; index 0 is half A."""

    def __init__(self, model, channel, seed):
        if channel not in ("long", "short"):
            raise ModelError(f"unknown channel {channel!r}")
        self.model = model
        self.channel = channel
        self.random = np.random.default_rng(seed)
        self.aggressor_random = np.random.default_rng(seed + 0x5EED)
        self.depth = int(FFT_SPAN / model.ui)      # symbols, the whole pulse span
        self.history = np.zeros((3, self.depth))   # victim, next, fext symbols, newest last
        self.decisions = [1.0, 1.0, 1.0]            # previous three decisions, newest first
        self.coupling = 0.0                         # filter state of the coupling's charge
        self.count = 0
        self._cache = {}

    def _responses(self, codes):
        key = (codes["ctle"], codes.get("gain", 0), codes.get("phase_ps"))
        if key not in self._cache:
            model = self.model
            ctle, gain = key[0], key[1]
            phase = model.default_phase(self.channel) if key[2] is None else key[2] * 1e-12
            if phase is None:
                phase = model.cursor_time(self.channel, ctle, gain)
            else:
                cursor = model.cursor_time(self.channel, ctle, gain)
                phase = phase + np.round((cursor - phase) / model.ui) * model.ui
            rows, pre = model.samples(self.channel, ctle, gain, phase, by_level=True)
            # The victim keeps PRE pre-cursors, because its later symbols are not sent yet.
            # Each aggressor keeps its whole pulse, and its stream is drawn as its crosstalk
            # first reaches the receiver, so entry j of its row acts at age j. Each response
            # holds the differential rows of every window, then the common-mode rows.
            first = {"victim": max(pre - PRE, 0), "next": 0, "fext": 0}
            levels = model.family(self.channel, ctle, gain)[0]
            self._cache[key] = (levels, [np.concatenate([rows[part], rows[f"{part}_cm"]])
                                         [:, first[part]:first[part] + self.depth][:, ::-1]
                                         for part in ("victim", "next", "fext")])
            if len(self._cache) > 64:
                self._cache.pop(next(iter(self._cache)))
        return self._cache[key]

    def _noise(self, codes, count):
        model = self.model
        ctle, gain = codes["ctle"], codes.get("gain", 0)
        key = ("noise", ctle, gain)
        if key not in self._cache:
            self._cache[key] = (model.noise_sigma(ctle, gain),
                                model.low_level(self.channel, ctle, gain) * model.low_gain(ctle, gain),
                                float(np.exp(-model.ui / model.coupling_tau(ctle, gain))))
        front, level, decay = self._cache[key]
        return self.random.normal(0, front, count), level, decay

    def _run(self, codes, symbols, aggressors):
        check_codes(codes, self.model.gains)
        model = self.model
        count = symbols.size
        levels, responses = self._responses(codes)
        # Symbols after the end of the call are not known yet; their pre-cursors are left out.
        stream = np.concatenate([self.history, np.stack([symbols, *aggressors])], axis=1)
        rows = 0.0
        for row, response in enumerate(responses):
            lead = PRE if row == 0 else 0
            width = response.shape[1]
            padded = np.concatenate([stream[row], np.zeros(lead)])
            recent = padded[self.depth + lead - width + 1:self.depth + lead + count]
            rows = rows + response @ np.lib.stride_tricks.sliding_window_view(recent, width).T
        u, c = model.line_samples(levels, rows[:levels.size], rows[levels.size:])
        # The coupling capacitors charge towards the recent symbols, which pulls vrx back by
        # the same amount: a first-order high-pass of the sent symbols.
        noise, level, decay = self._noise(codes, count)
        baseline, state = lfilter([1 - decay], [1, -decay], symbols * level, zi=[self.coupling])
        self.coupling = float(state[0])
        u = u + noise - baseline
        base = model.static(u, c) + model.offset
        trims = (model.trim(codes["trim_a"]), model.trim(codes["trim_b"]))
        errors = (model.error_offset(codes["err_a"]), model.error_offset(codes["err_b"]))
        jitter = self.random.normal(0, SLICE_JITTER * np.sqrt(2), count)
        error_jitter = self.random.normal(0, ERROR_JITTER * np.sqrt(2), count)
        k1 = -model.k1 * (codes["tap1"] - 31.5)
        k2 = -model.k2 * (codes["tap2"] - 31.5)
        weights = {(bit, s1): model.loop_weight[(bit, s1)] for bit in (0, 1) for s1 in (0, 1)}
        d = np.empty(count, dtype=np.int8)
        e = np.empty(count, dtype=np.int8)
        s1, s2, s3 = self.decisions
        for k in range(count):
            half = (self.count + k) % 2
            dt = base[k] + trims[half] + k1 * s1 + k2 * s2 + jitter[k]
            if s1 != s3:
                dt += k1 * s1 * (weights[(int(dt > 0), int(s1 > 0))] - 1)
            d[k] = dt > 0
            e[k] = dt - errors[half] + error_jitter[k] > 0
            s1, s2, s3 = (1.0 if d[k] else -1.0), s1, s2
        self.decisions = [s1, s2, s3]
        self.history = stream[:, -self.depth:]
        self.count += count
        return d, e

    def data(self, codes, bits):
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size == 0 or not np.all(np.isin(bits, (0, 1))):
            raise ModelError("bits must be a non-empty vector of 0 and 1")
        aggressors = 2.0 * self.aggressor_random.integers(0, 2, (2, bits.size)) - 1.0
        return self._run(codes, 2.0 * bits - 1.0, aggressors)

    def idle(self, codes, count):
        """Far end idle at its common mode and cal_en set: only noise reaches the slice."""
        if not isinstance(count, (int, np.integer)) or count <= 0:
            raise ModelError("the idle count must be a positive integer")
        zeros = np.zeros(count)
        self.history[:] = 0.0
        return self._run(codes, zeros, (zeros, zeros))


# ------------------------------------------------------------------------------------------
# model bench and parameter file
# ------------------------------------------------------------------------------------------
def bench_figures(model, found=None):
    """Codes, eyes, data levels and stated terms of both channels, as the model bench prints them."""
    figures = {}
    for name in ("long", "short"):
        codes, eye, peak = model.train(name)
        figures[f"eye_{name}_ui"] = eye["width_ui"]
        forced = model.eye(name, {**codes, "tap1": 32, "tap2": 32})
        figures[f"eye_{name}_taps32_ui"] = forced["width_ui"]
        figures[f"dlev_{name}_ps"] = model.data_level(name, codes) * 1e12
        figures[f"peak_{name}_mv"] = peak * 1e3
        figures[f"phase_{name}_ps"] = codes["phase_ps"]
        for key in ("ctle", "gain", "tap1", "tap2", "trim_a", "trim_b", "err_a", "err_b"):
            figures[f"{key}_{name}"] = codes[key]
        figures[f"noise_vrx_{name}_mv"] = eye["sigma_front"] * 1e3
        figures[f"noise_pad_{name}_mv"] = eye["sigma_front"] / model.low_gain(codes["ctle"], codes["gain"]) * 1e3
        figures[f"wander_pad_{name}_mv"] = model.wander_sigma(name, codes["ctle"], codes["gain"]) * 1e3
        figures[f"peak_ratio_{name}"] = peak / model.limit
        figures[f"eoff_headroom_{name}_ps"] = (model.error_offset(255) - model.data_level(name, codes)) * 1e12
        if name == "long":
            four = model.eye(name, codes, aggressor_copies=2)
            figures["eye_long_4aggr_ui"] = four["width_ui"]
    figures["linear_limit_mv"] = model.limit * 1e3
    figures["error_offset_max_ps"] = model.error_offset(255) * 1e12
    figures["error_code_max"] = int(model.error_codes.max())
    figures["error_codes_lost"] = len(model.params.get("error_codes_lost", []))
    figures["error_codes_unordered"] = len(model.params.get("error_codes_unordered", []))
    for code, value in zip(model.error_codes, model.error_dt):
        figures[f"error_offset_{int(code)}_ps"] = value * 1e12
    figures["slice_gain_ps_per_v"] = model.gain_zero * 1e12
    figures["tap1_step_ps"] = model.k1 * 1e12
    figures["tap2_step_ps"] = model.k2 * 1e12
    figures["pd_offset_ps"] = model.offset * 1e12
    figures["coupling_tau_us"] = model.coupling_tau() * 1e6
    figures["clock_jitter_ps"] = CLOCK_JITTER * 1e12
    figures["slice_jitter_ps"] = SLICE_JITTER * 1e12
    centre = float(np.sum(model.tau * model.weight))
    figures["aperture_centre_ps"] = centre * 1e12
    for level, window in zip(model.window_levels, model.windows):
        sign = "n" if level < 0 else "p"
        figures[f"window_centre_{sign}{abs(level) * 1e3:.0f}mv_ps"] = float(np.sum(model.tau * window)) * 1e12
    area = model.params.get("area", {})
    if "area_um2" in area:
        figures["area_est_um2"] = area["area_um2"]
    return figures


def main(argv=None):
    import argparse
    import os
    import resource
    import sys

    from lifelinerx import characterise, measure, spice

    parser = argparse.ArgumentParser(description="characterise the blocks, build the model, print its eyes")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--write", default=None, help="write the parameters of the tt corner to this file")
    args = parser.parse_args(argv)
    if args.write:
        os.environ["SIGNOFF_CORNER"] = "tt"
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            os.environ.pop(name, None)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        found = characterise.characterise(workdir)
        model = Model(params_from(found))
        if args.write:
            model.params["trained"] = {name: model.train(name)[0] for name in ("long", "short")}
            path = model.save(args.write, inputs_hash())
            print(f"wrote {path} ({path.stat().st_size} bytes)")
            return 0
        figures = bench_figures(model)
    except (OSError, ValueError, characterise.CharacteriseError, spice.SpiceError,
            measure.MeasureError, ModelError, stateye.EyeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["spice_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
