# ------------------------------------------------------------------------------------------
# checks.py   expected codes and the record of checks
# ------------------------------------------------------------------------------------------
import json
import math
from pathlib import Path

MID = 128
TAP_MID = 32


class CheckError(Exception):
    pass


class Record:
    """Named checks of one case, written as JSON even when the case stops early.

    A case that never calls done() gets a failed check 'completed', so a case stopped by an
    error in another coroutine cannot leave only passing checks behind.
    """

    def __init__(self, path, case):
        self.path = Path(path) if path else None
        self.case = case
        self.checks = []
        self.values = {}
        self.completed = False

    def done(self):
        self.completed = True

    def check(self, name, passed, value=None, expected=None):
        self.checks.append({"name": name, "passed": bool(passed), "value": value,
                            "expected": expected})
        return bool(passed)

    def write(self):
        if self.path is None:
            return
        checks = self.checks + [{"name": "completed", "passed": self.completed, "value": None,
                                 "expected": None}]
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text(json.dumps({"case": self.case, "checks": checks,
                                         "values": self.values}, indent=1, default=str))


def read_record(path):
    """Checks of one case; a missing or garbled record raises CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no record {path}")
    try:
        table = json.loads(path.read_text())
        checks = table["checks"]
        if not isinstance(checks, list) or not checks:
            raise CheckError(f"record {path} holds no checks")
        for entry in checks:
            if not isinstance(entry["passed"], bool) or not isinstance(entry["name"], str):
                raise CheckError(f"record {path} has a garbled check {entry!r}")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"garbled record {path}: {error}") from error
    return table


def failures(records):
    """Failed checks over every case; a case with no record counts once."""
    count = 0
    for path in records:
        try:
            table = read_record(path)
        except CheckError:
            count += 1
            continue
        count += sum(1 for entry in table["checks"] if not entry["passed"])
    return count


# ------------------------------------------------------------------------------------------
# what the model expects at the trained codes
# ------------------------------------------------------------------------------------------
def sampling_phase(model, channel, codes):
    """The clock phase that the sampler uses when the codes give none (model units)."""
    phase = model.default_phase(channel)
    return phase if phase is not None else model.cursor_time(channel, codes["ctle"], codes["gain"])


def error_codes_above_zero(model, level):
    """Error-offset codes between the PD's zero and a PD time difference."""
    return int(model.error_code(level)) - int(model.error_code(0.0))


def limit_code(model):
    """Error offset above zero at the slice's linear limit, in error-offset codes."""
    limit = float(model.limit)
    if not (limit > 0 and math.isfinite(limit)):
        raise CheckError(f"linear limit {limit} unusable")
    code = error_codes_above_zero(model, float(model.static(limit)))
    if not 0 < code <= 255:
        raise CheckError(f"the linear limit lies {code} error-offset codes above zero")
    return code


def limit_reachable(model):
    """True when an error-offset code below 255 reaches the PD time at the linear limit."""
    return int(model.error_code(float(model.static(float(model.limit))))) < 255


def expected_taps(model, channel, codes):
    """Tap codes at the model's sampled post-cursors."""
    phase = sampling_phase(model, channel, codes)
    return tuple(float(code) for code in model.taps_for(channel, dict(codes), phase))


def largest_sample(model, channel, codes):
    """Largest sample at the trained codes and the slice's linear limit (model units)."""
    phase = sampling_phase(model, channel, codes)
    return float(model.peak_sample(channel, dict(codes), phase)), float(model.limit)


def expected_dlev(model, channel, codes):
    """Data level of the ones above the error PDs' zero, in error-offset codes."""
    # the model's phase is in seconds, and the codes carry it in ps
    phase = sampling_phase(model, channel, codes)
    level = model.data_level(channel, {**codes, "phase_ps": phase * 1e12})
    return error_codes_above_zero(model, float(level))
