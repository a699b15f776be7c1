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
    """Named checks of one case, written as JSON even when the case stops early."""

    def __init__(self, path, case):
        self.path = Path(path) if path else None
        self.case = case
        self.checks = []
        self.values = {}

    def check(self, name, passed, value=None, expected=None):
        self.checks.append({"name": name, "passed": bool(passed), "value": value,
                            "expected": expected})
        return bool(passed)

    def write(self):
        if self.path is None:
            return
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.write_text(json.dumps({"case": self.case, "checks": self.checks,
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
def limit_code(model):
    """Error offset above zero at the slice's linear limit, in error-offset codes."""
    limit, step = float(model.linear_limit_ps), float(model.eoff_step_ps)
    if not (limit > 0 and step > 0 and math.isfinite(limit) and math.isfinite(step)):
        raise CheckError(f"linear limit {limit} ps or error-offset step {step} ps unusable")
    return min(255, int(math.floor(limit / step)))


def expected_taps(model, sampler, codes):
    """Tap codes that cancel the model's h1 and h2 at the codes' CTLE and gain."""
    levels = sampler.cursors(codes)
    step = float(model.tap_step_ps)
    if not step > 0:
        raise CheckError(f"tap step {step} ps unusable")
    return (TAP_MID + levels["h1"] / step, TAP_MID + levels["h2"] / step)


def largest_sample(sampler, codes):
    """Largest sample at the PD with the taps at zero: the sum of every cursor's magnitude."""
    return sum(abs(float(value)) for value in sampler.cursors(codes).values())


def expected_dlev(model, sampler, codes):
    """Data level above the error PDs' zero, in error-offset codes."""
    return sampler.cursors(codes)["h0"] / float(model.eoff_step_ps)
