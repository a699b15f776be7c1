# ------------------------------------------------------------------------------------------
# measure.py   lane measurements: PD timing, bit comparison, energy
# ------------------------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# waveform checks
# ------------------------------------------------------------------------------------------
def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must be finite and strictly increasing")
    out = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("a signal does not match its time axis")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds a non-finite sample")
        out.append(signal)
    return out


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, linearly interpolated."""
    time, signal = _checked(time, signal)
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ------------------------------------------------------------------------------------------
# phase detector timing
# ------------------------------------------------------------------------------------------
def clock_launches(time, clock, nominal, level, reach):
    """Rising edges of the clock as the cells see it, the first within reach after each nominal edge.

    The windows of a launch then start where the launch does, behind the clock buffer, so a
    path slower than one period after the source edge is still read in its own window.
    """
    if not reach > 0:
        raise MeasureError("the reach must be positive")
    nominal = np.asarray(nominal, dtype=float)
    if nominal.ndim != 1 or nominal.size == 0:
        raise MeasureError("no nominal launch edges")
    edges = crossings(time, clock, level, rising=True)
    found = np.array([first_in_window(edges, start, start + reach) for start in nominal])
    missing = np.nonzero(~np.isfinite(found))[0]
    if missing.size:
        raise MeasureError(f"no clock edge within {reach * 1e12:g} ps of launch {missing[0]}")
    return found


def first_in_window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges < stop)]
    return inside[0] if inside.size else np.nan


def pd_time_differences(time, input_a, input_b, launches, window, level):
    """t_b - t_a of the first rising edge of each PD input after every launch edge.

    Positive means a leads (a data one). A launch whose window lacks either edge gives nan.
    """
    if window <= 0:
        raise MeasureError("the window must be positive")
    launches = np.asarray(launches, dtype=float)
    if launches.size == 0:
        raise MeasureError("no launch edges")
    edges_a = crossings(time, input_a, level, rising=True)
    edges_b = crossings(time, input_b, level, rising=True)
    result = np.empty(launches.size)
    for index, start in enumerate(launches):
        t_a = first_in_window(edges_a, start, start + window)
        t_b = first_in_window(edges_b, start, start + window)
        result[index] = t_b - t_a
    return result


def stage_delays(time, source, target, launches, period, level):
    """Delay from each launch's rising edge at a stage's input to the edge it causes at its output.

    The input edge of a launch is its first rising edge within one period of the launch. The
    output edge is searched from there up to the input edge of the next launch (or the end of
    that launch's period when its input edge is missing), so the stage may take any part of the
    period. A launch with no output edge there, or with more than one, gives nan, because an
    output edge that arrives after the next input edge cannot be told from the next launch's.
    """
    launches = np.asarray(launches, dtype=float)
    if launches.ndim != 1 or launches.size == 0 or not period > 0:
        raise MeasureError("no launch edges or no period")
    if np.any(np.diff(launches) <= 0):
        raise MeasureError("the launch edges must rise")
    inputs = crossings(time, source, level, rising=True)
    outputs = crossings(time, target, level, rising=True)
    following = np.append(launches, launches[-1] + period)
    starts = np.array([first_in_window(inputs, moment, moment + period) for moment in following])
    delays = np.full(launches.size, np.nan)
    for index in range(launches.size):
        start = starts[index]
        if not np.isfinite(start):
            continue
        bound = starts[index + 1]
        if not np.isfinite(bound):
            bound = following[index + 1] + period
        caused = outputs[(outputs > start) & (outputs < bound)]
        if caused.size == 1:
            delays[index] = caused[0] - start
    return delays


def interleave(first, second):
    """Merge two halves' per-launch values into time order, first half leading."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.size != second.size:
        raise MeasureError("the two halves have different launch counts")
    merged = np.empty(first.size * 2)
    merged[0::2] = first
    merged[1::2] = second
    return merged


def signed_margins(differences, sent):
    """Time difference in the direction of the sent bit: negative or nan is a wrong bit."""
    differences = np.asarray(differences, dtype=float)
    sent = _bits(sent)
    if differences.shape != sent.shape:
        raise MeasureError("time differences and bits differ in length")
    return differences * (2 * sent.astype(float) - 1)


# ------------------------------------------------------------------------------------------
# bit comparison
# ------------------------------------------------------------------------------------------
def _bits(values):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("a bit sequence must be a non-empty vector")
    if not np.all(np.isin(values, (0, 1))):
        raise MeasureError("a bit sequence holds a value other than 0 or 1")
    return values.astype(np.int8)


def align(received, sent, first, count, lags):
    """The lag (received index = sent index + lag) with the fewest errors over sent[first:first+count].

    Ties go to the smallest lag. Returns (lag, errors).
    """
    received = np.asarray(received, dtype=float)
    sent = _bits(sent)
    if first < 0 or count <= 0 or first + count > sent.size:
        raise MeasureError("the counted bits lie outside the sent sequence")
    best = None
    for lag in lags:
        errors = count_errors(received, sent, first, count, lag)
        if errors is not None and (best is None or errors < best[1]):
            best = (lag, errors)
    if best is None:
        raise MeasureError("no lag places the counted bits inside the received sequence")
    return best


def count_errors(received, sent, first, count, lag):
    """Errors of sent[first:first+count] against received[first+lag:...]; nan counts as an error.

    None when the lag runs outside the received sequence.
    """
    start = first + lag
    if start < 0 or start + count > len(received):
        return None
    window = np.asarray(received[start:start + count], dtype=float)
    wrong = ~np.isfinite(window) | (window != sent[first:first + count])
    return int(np.count_nonzero(wrong))


def deserialise(time, lanes, clock, level, delay):
    """Serial bits from parallel outputs sampled a fixed delay after each rising clock edge.

    lanes[k] is output k, the k-th bit in time of each word.
    """
    time, clock = _checked(time, clock)
    edges = crossings(time, clock, level, rising=True) + delay
    return sample_words(time, lanes, edges[edges <= time[-1]], level)


def sample_words(time, lanes, instants, level):
    """Serial bits from parallel outputs read at the instants, output k the k-th bit of a word."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise MeasureError("no word clock edge")
    time = np.asarray(time, dtype=float)
    if time.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a word is read outside the run")
    words = []
    for signal in lanes:
        time_checked, signal = _checked(time, signal)
        words.append(np.interp(instants, time_checked, signal) >= level)
    if not words:
        raise MeasureError("no deserialiser output")
    return np.stack(words, axis=1).astype(np.int8).reshape(-1)


def word_launches(word_edges, anchors, latency, first_launch, ui, width=8):
    """Launch index of the first bit of each word, from the deserialiser's structure.

    A word taken on a word-clock edge begins with the decision launched latency before the
    last anchor edge (the clock edge that raised the word clock) at or before that word-clock
    edge. Launches of both halves are counted from first_launch, one a ui. Consecutive words
    must advance by width launches, or the word clock has skipped or doubled an edge.
    """
    word_edges = np.asarray(word_edges, dtype=float)
    anchors = np.asarray(anchors, dtype=float)
    if word_edges.ndim != 1 or word_edges.size == 0 or anchors.ndim != 1 or anchors.size == 0:
        raise MeasureError("no word-clock edges or no anchor edges")
    if not (np.all(np.isfinite(word_edges)) and np.all(np.isfinite(anchors))) or not ui > 0:
        raise MeasureError("a word-clock or anchor edge is not finite")
    if np.any(np.diff(anchors) <= 0):
        raise MeasureError("the anchor edges must rise")
    before = np.searchsorted(anchors, word_edges, side="right") - 1
    if np.any(before < 0):
        raise MeasureError("a word-clock edge comes before the first anchor edge")
    position = (anchors[before] - latency - first_launch) / ui
    index = np.rint(position)
    if np.max(np.abs(position - index)) > 1e-3:
        raise MeasureError("the anchor edges do not lie on the launch grid")
    index = index.astype(int)
    if index.size > 1 and np.any(np.diff(index) != width):
        raise MeasureError(f"the words do not advance by {width} launches")
    return index, word_edges - anchors[before]


# ------------------------------------------------------------------------------------------
# supply and bias
# ------------------------------------------------------------------------------------------
def energy_per_bit(time, current, vdd, start, stop, bits):
    """Energy from the supply over [start, stop] divided by the bits in that window (J/bit)."""
    time, current = _checked(time, current)
    if bits <= 0 or stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the energy window lies outside the run or holds no bits")
    grid = np.linspace(start, stop, 20001)
    charge = np.trapezoid(np.interp(grid, time, current), grid)
    return vdd * charge / bits


def window_mean(time, signal, start, stop):
    time, signal = _checked(time, signal)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def drift(time, signal, first, second):
    """Mean over the second window minus the mean over the first."""
    return window_mean(time, signal, *second) - window_mean(time, signal, *first)


# ------------------------------------------------------------------------------------------
# linear range and error decisions
# ------------------------------------------------------------------------------------------
def sampled_peak(time, signal, instants):
    """Largest magnitude of the signal at the given sampling instants, interpolated."""
    time, signal = _checked(time, signal)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise MeasureError("no sampling instants")
    if not np.all(np.isfinite(instants)) or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the run")
    return float(np.max(np.abs(np.interp(instants, time, signal))))


def sampled_inner(time, signal, instants, bits):
    """Smallest sample taken in the direction of its bit: the inner eye at the instants.

    A one counts its sample as it is and a zero the negative of its sample, so a sample on the
    wrong side of zero makes the result negative.
    """
    time, signal = _checked(time, signal)
    instants = np.asarray(instants, dtype=float)
    bits = _bits(bits)
    if instants.shape != bits.shape:
        raise MeasureError("sampling instants and bits differ in length")
    if not np.all(np.isfinite(instants)) or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the run")
    samples = np.interp(instants, time, signal)
    return float(np.min(samples * (2.0 * bits - 1.0)))


def sampled_spread(time, signal, instants):
    """Rms about the mean and largest deviation from it of the signal at the instants."""
    time, signal = _checked(time, signal)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size < 2:
        raise MeasureError("at least two sampling instants are needed")
    if not np.all(np.isfinite(instants)) or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the run")
    deviation = np.interp(instants, time, signal)
    deviation = deviation - deviation.mean()
    return float(np.sqrt(np.mean(deviation ** 2))), float(np.max(np.abs(deviation)))


def residual_rms(first, second):
    """Rms of the per-bit difference of two equal-length sequences."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size == 0 or first.shape != second.shape:
        raise MeasureError("the two sequences must be non-empty vectors of one length")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("a sequence holds a non-finite value")
    return float(np.sqrt(np.mean((first - second) ** 2)))


def error_disagreements(captured, differences):
    """Captured error bits that disagree with the sign of their error PD's time difference.

    A bit whose error PD lacks an edge (nan) counts as a disagreement.
    """
    captured = _bits(captured)
    differences = np.asarray(differences, dtype=float)
    if differences.shape != captured.shape:
        raise MeasureError("error bits and time differences differ in length")
    expected = differences > 0
    wrong = ~np.isfinite(differences) | (expected != captured.astype(bool))
    return int(np.count_nonzero(wrong))
