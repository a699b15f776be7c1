# ------------------------------------------------------------------------------------------
# standin.py   stand-in sampler for logic development and tests
# ------------------------------------------------------------------------------------------
"""A linear stand-in for the receiver model, with the model's sampler interface.

It is not the project's model: the logic bench trains on lifelinerx.model. The stand-in
exists so that the RTL and its testbench can be developed and tested on their own. It
works in ps where the model works in seconds and volts; the checks use only differences
of codes, so the unit does not reach them.
"""
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MID = 128
TAP_MID = 32


class StandinError(Exception):
    pass


@dataclass(frozen=True)
class Pulse:
    h0: float
    h1: float
    h2: float
    pre: float
    h0_per_code: float
    h1_per_code: float
    pre_per_code: float


class StandinModel:
    def __init__(self, table):
        try:
            slice_ = table["slice"]
            halves = table["halves"]
            self.linear_limit_ps = float(slice_["linear_limit_ps"])
            self.compression = float(slice_["compression"])
            self.tap_step_ps = float(slice_["tap_ps"])
            self.trim_step_ps = float(slice_["trim_ps"])
            self.eoff_step_ps = float(slice_["eoff_ps"])
            self.gain_step_db = float(slice_["gain_step_db"])
            self.noise_ps = float(slice_["noise_ps"])
            self.offset_ps = (float(halves["offset_a_ps"]), float(halves["offset_b_ps"]))
            self.offset_per_ctle = float(halves["offset_per_ctle"])
            self.error_offset_ps = (float(halves["error_offset_a_ps"]),
                                    float(halves["error_offset_b_ps"]))
            self.pulses = {name: Pulse(**{key: float(value) for key, value in entry.items()})
                           for name, entry in table["channel"].items()}
        except (KeyError, TypeError, ValueError) as error:
            raise StandinError(f"stand-in parameters incomplete or garbled: {error}") from error

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise StandinError(f"no stand-in parameter file {path}")
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise StandinError(f"garbled stand-in parameter file {path}: {error}") from error
        return cls(table)

    def sampler(self, channel="long", seed=1):
        if channel not in self.pulses:
            raise StandinError(f"no channel {channel!r} in the stand-in")
        return StandinSampler(self, channel, seed)

    # ---- levels at the PD, in ps ----
    def gain(self, codes):
        return 10 ** ((codes["gain"] - 7) * self.gain_step_db / 20)

    def cursors(self, channel, codes):
        """Cursor, post-cursors and pre-cursor at the PD in ps, before the taps."""
        pulse, ctle = self.pulses[channel], codes["ctle"]
        h0 = pulse.h0 * (1 - pulse.h0_per_code * ctle) * self.gain(codes)
        return {"h0": h0,
                "h1": h0 * (pulse.h1 - pulse.h1_per_code * ctle),
                "h2": h0 * pulse.h2,
                "pre": h0 * (pulse.pre - pulse.pre_per_code * ctle)}

    # ---- the model's figures, by the model's names ----
    @property
    def limit(self):
        return self.linear_limit_ps

    def static(self, u):
        magnitude = abs(u)
        if magnitude <= self.linear_limit_ps:
            return u
        squeezed = self.linear_limit_ps + (magnitude - self.linear_limit_ps) * self.compression
        return squeezed if u > 0 else -squeezed

    def error_code(self, level):
        return int(np.clip(np.rint(MID + level / self.eoff_step_ps), 0, 255))

    def default_phase(self, channel):
        return None

    def cursor_time(self, channel, ctle, gain):
        return 0.0

    def taps_for(self, channel, codes, phase):
        levels = self.cursors(channel, codes)
        return tuple(int(np.clip(np.rint(TAP_MID + levels[name] / self.tap_step_ps), 0, 63))
                     for name in ("h1", "h2"))

    def peak_sample(self, channel, codes, phase):
        return sum(abs(value) for value in self.cursors(channel, codes).values())

    def data_level(self, channel, codes):
        return self.cursors(channel, codes)["h0"]


class StandinSampler:
    def __init__(self, model, channel, seed):
        self.model = model
        self.channel = channel
        self.rng = np.random.default_rng(seed)
        self.sent = (0.0, 0.0)
        self.decided = (0, 0)
        self.index = 0
        self.noise_left = np.zeros(0)

    def offset(self, codes, half):
        return self.model.offset_ps[half] * (1 + self.model.offset_per_ctle * codes["ctle"])

    # ---- decisions ----
    def noise(self, count):
        if self.noise_left.size < count:
            self.noise_left = np.concatenate([self.noise_left,
                                              self.rng.normal(0.0, self.model.noise_ps, 4096)])
        drawn, self.noise_left = self.noise_left[:count], self.noise_left[count:]
        return drawn.tolist()

    def decide(self, codes, symbols, following):
        model = self.model
        levels = model.cursors(self.channel, codes)
        h0, h1, h2, pre = levels["h0"], levels["h1"], levels["h2"], levels["pre"]
        tap1 = (codes["tap1"] - TAP_MID) * model.tap_step_ps
        tap2 = (codes["tap2"] - TAP_MID) * model.tap_step_ps
        shift = [self.offset(codes, half) + (codes[trim] - MID) * model.trim_step_ps
                 for half, trim in ((0, "trim_a"), (1, "trim_b"))]
        threshold = [(codes[err] - MID) * model.eoff_step_ps + model.error_offset_ps[half]
                     for half, err in ((0, "err_a"), (1, "err_b"))]
        count = len(symbols)
        d = [0] * count
        e = [0] * count
        noise = self.noise(count)
        sent1, sent2 = self.sent
        decided1, decided2 = self.decided
        for k in range(count):
            half = (self.index + k) & 1
            linear = h0 * symbols[k] + h1 * sent1 + h2 * sent2 + pre * following[k]
            x = (model.static(linear) + shift[half] - tap1 * (1 if decided1 else -1)
                 - tap2 * (1 if decided2 else -1) + noise[k])
            d[k] = 1 if x > 0 else 0
            e[k] = 1 if x > threshold[half] else 0
            sent1, sent2 = symbols[k], sent1
            decided1, decided2 = d[k], decided1
        self.sent = (sent1, sent2)
        self.decided = (decided1, decided2)
        self.index += count
        return np.array(d, dtype=np.int8), np.array(e, dtype=np.int8)

    def idle(self, codes, count):
        symbols = [0.0] * count
        return self.decide(codes, symbols, symbols)

    def data(self, codes, bits):
        symbols = [2.0 * int(bit) - 1.0 for bit in bits]
        # the bit after a call is not known yet, so the last pre-cursor is drawn at random
        following = symbols[1:] + [1.0 if self.rng.random() < 0.5 else -1.0]
        return self.decide(codes, symbols, following)
