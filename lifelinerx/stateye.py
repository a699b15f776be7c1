# ------------------------------------------------------------------------------------------
# stateye.py   statistical eye: ISI distributions, error rate, eye width
# ------------------------------------------------------------------------------------------
import numpy as np
from scipy.special import erfc, erfcinv


class EyeError(ValueError):
    pass


def q_of(rate):
    """Gaussian argument whose one-sided tail is the given rate (7.034 at 1e-12)."""
    if not 0 < rate < 0.5:
        raise EyeError(f"an error rate must lie between 0 and 0.5, got {rate!r}")
    return float(np.sqrt(2) * erfcinv(2 * rate))


def tail(x):
    """P(N > x) of a unit Gaussian."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2))


# ------------------------------------------------------------------------------------------
# ISI and crosstalk distribution
# ------------------------------------------------------------------------------------------
def isi_pdf(amplitudes, step):
    """Distribution of sum(s_k a_k) with independent equiprobable s_k = +-1.

    amplitudes has one row per case (for example per clock phase). Each amplitude is rounded
    to the grid step. Returns the grid and one probability row per case.
    """
    amplitudes = np.atleast_2d(np.asarray(amplitudes, dtype=float))
    if step <= 0 or not np.isfinite(step):
        raise EyeError("the grid step must be positive")
    if not np.all(np.isfinite(amplitudes)):
        raise EyeError("an ISI amplitude is not finite")
    shifts = np.rint(np.abs(amplitudes) / step).astype(int)
    reach = int(shifts.sum(axis=1).max()) + 1
    size = 2 * reach + 1
    pdf = np.zeros((amplitudes.shape[0], size))
    pdf[:, reach] = 1.0
    for row, line in zip(pdf, shifts):
        for shift in line[line > 0]:
            moved = np.zeros(size)
            moved[shift:] += line_half(row[:size - shift])
            moved[:size - shift] += line_half(row[shift:])
            row[:] = moved
    grid = (np.arange(size) - reach) * step
    return grid, pdf


def line_half(values):
    return 0.5 * values


def below(grid, pdf, threshold, sigma):
    """P(X + N < threshold) for X on the grid with the given rows and N Gaussian of sigma.

    threshold and sigma broadcast over (rows, cases); pdf is (rows, bins).
    """
    threshold = np.asarray(threshold, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if np.any(sigma <= 0):
        raise EyeError("the noise sigma must be positive")
    if threshold.ndim == 1:
        threshold = threshold[:, None]
    sigma = np.broadcast_to(sigma, threshold.shape)
    # Bins more than 9 sigma below the threshold count whole, and those more than 9 sigma
    # above it not at all (a Gaussian tail of 1e-19).
    step = grid[1] - grid[0]
    rows = np.arange(pdf.shape[0])[:, None, None]
    cumulative = np.concatenate([np.zeros((pdf.shape[0], 1)), np.cumsum(pdf, axis=1)], axis=1)
    width = int(np.ceil(18 * sigma.max() / step)) + 2
    start = np.clip(np.floor((threshold - 9 * sigma - grid[0]) / step).astype(int), 0, grid.size)
    index = start[:, :, None] + np.arange(width)[None, None, :]
    inside = index < grid.size
    index = np.minimum(index, grid.size - 1)
    distance = (threshold[:, :, None] - grid[index]) / sigma[:, :, None]
    weight = np.where(inside, tail(-distance), 0.0)
    rows = np.broadcast_to(rows, index.shape)
    whole = cumulative[np.arange(pdf.shape[0])[:, None], start]
    return whole + np.sum(weight * pdf[rows, index], axis=2)


# ------------------------------------------------------------------------------------------
# eye width from the error rate against the clock phase
# ------------------------------------------------------------------------------------------
def eye_interval(phases, rate, target):
    """Edges of the open region around the lowest rate, interpolated in log rate.

    Returns (early, late); (nan, nan) when no phase meets the target. A region that
    reaches the end of the scan is cut there.
    """
    phases = np.asarray(phases, dtype=float)
    rate = np.asarray(rate, dtype=float)
    if phases.shape != rate.shape or phases.size < 3 or np.any(np.diff(phases) <= 0):
        raise EyeError("the phase scan must be increasing and match the rates")
    if not np.all(np.isfinite(rate)) or np.any(rate < 0):
        raise EyeError("an error rate is negative or not finite")
    logs = np.log10(np.maximum(rate, 1e-300))
    goal = np.log10(target)
    best = int(np.argmin(logs))
    if logs[best] > goal:
        return float("nan"), float("nan")
    first = best
    while first > 0 and logs[first - 1] <= goal:
        first -= 1
    last = best
    while last < phases.size - 1 and logs[last + 1] <= goal:
        last += 1

    def edge(inside, outside):
        span = logs[outside] - logs[inside]
        share = (goal - logs[inside]) / span if span > 0 else 0.0
        return phases[inside] + share * (phases[outside] - phases[inside])

    early = edge(first, first - 1) if first > 0 else phases[0]
    late = edge(last, last + 1) if last < phases.size - 1 else phases[-1]
    return float(early), float(late)


def eye_width(phases, rates, target, clock_jitter=0.0):
    """Width of the phase region where every half meets the target.

    rates maps a half to its error rate at each phase. Gaussian clock jitter of the given
    rms moves each edge inward by q_of(target) times the jitter. Returns (width, centre).
    """
    if not rates:
        raise EyeError("no error rates to judge")
    worst = np.max(np.stack([np.asarray(rate, dtype=float) for rate in rates.values()]), axis=0)
    early, late = eye_interval(phases, worst, target)
    if not np.isfinite(early):
        return 0.0, float("nan")
    shrink = q_of(target) * clock_jitter
    width = max(0.0, late - early - 2 * shrink)
    return width, (early + late) / 2


def worst_half(values):
    """Name and value of the smallest figure of the halves."""
    if not values:
        raise EyeError("no halves to compare")
    name = min(values, key=lambda key: values[key])
    return name, values[name]
