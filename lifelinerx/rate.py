# ------------------------------------------------------------------------------------------
# rate.py   bit rates of the lane and their bit period
# ------------------------------------------------------------------------------------------
import math
import numbers

RATES_GBPS = (12, 16)
DEFAULT_GBPS = 12


class RateError(ValueError):
    pass


def check(gbps):
    """A bit rate in Gb/s (a whole number, or its text) as one of RATES_GBPS."""
    value = gbps
    if isinstance(value, str):
        try:
            value = int(value.strip())
        except ValueError:
            raise RateError(f"the bit rate {gbps!r} is not a whole number of Gb/s") from None
    if (isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value)
            or value != int(value)):
        raise RateError(f"the bit rate {gbps!r} is not a whole number of Gb/s")
    if int(value) not in RATES_GBPS:
        raise RateError(f"no lane runs at {gbps!r} Gb/s; known: {', '.join(map(str, RATES_GBPS))}")
    return int(value)


def unit_interval(gbps):
    """Bit period (s); at 12 Gb/s exactly 1 / 12e9."""
    return 1 / (check(gbps) * 1e9)
