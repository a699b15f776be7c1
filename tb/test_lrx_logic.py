# ------------------------------------------------------------------------------------------
# test_lrx_logic.py   cocotb cases of the training logic
# ------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

import checks  # noqa: E402
import link  # noqa: E402
from lifelinerx import pattern  # noqa: E402

TAP_TOLERANCE = 3
DLEV_TOLERANCE = 8
CHECK_WORDS = 2048
LOCK_WORDS = 4           # clean words that lock lrx_prbs_check


# ------------------------------------------------------------------------------------------
# setup from the environment
# ------------------------------------------------------------------------------------------
def settings():
    return {"sampler": os.environ.get("LRX_SAMPLER", "standin"),
            "model": os.environ.get("LRX_MODEL", ""),
            "channel": os.environ.get("LRX_CHANNEL", "long"),
            "seed": int(os.environ.get("LRX_SEED", "1")),
            "order": int(os.environ.get("LRX_ORDER", "7")),
            "phase_ps": os.environ.get("LRX_PHASE_PS", ""),
            "start": os.environ.get("LRX_START", "table"),
            "results": os.environ.get("LRX_RESULTS", "")}


def load_model(config):
    if config["sampler"] == "standin":
        import standin
        return standin.StandinModel.load(config["model"])
    if config["sampler"] == "model":
        from lifelinerx.model import Model
        return Model.load(config["model"])
    raise checks.CheckError(f"unknown sampler kind {config['sampler']!r}")


class StuckHalf:
    """Half A decides 1 on every idle bit, as if its offset lay beyond the trim range."""

    def __init__(self, sampler):
        self.sampler = sampler

    def idle(self, codes, count):
        d, e = self.sampler.idle(codes, count)
        d = np.array(d, dtype=np.int8)
        d[0::2] = 1
        return d, e

    def data(self, codes, bits):
        return self.sampler.data(codes, bits)


class Stream:
    """Drives fixed data and error streams, eight bits a clk_1g5 cycle.

    An aligned stream starts on the gearbox's first slot, so that every four of its bytes
    make one word.
    """

    def __init__(self, dut, data, error, aligned=False):
        self.dut, self.data, self.error, self.aligned = dut, data, error, aligned
        self.position = 0

    async def run(self):
        await FallingEdge(self.dut.clk_1g5)
        while self.aligned and int(self.dut.gearbox.slot.value) != 0:
            await FallingEdge(self.dut.clk_1g5)
        while self.position + 8 <= len(self.data):
            if self.position:
                await FallingEdge(self.dut.clk_1g5)
            self.dut.dq.value = link.pack(self.data[self.position:self.position + 8])
            self.dut.eq.value = link.pack(self.error[self.position:self.position + 8])
            self.position += 8


def total_timeout():
    # default time-outs of lrx_regs, every state once, GAIN twice around PROBE, and the PEAK
    # loop back to ADAPT
    return 512 + 512 + 2 * 1024 + 512 + 8 * (16384 + 256) + 16 + 8192 + 2048


START_FIXED = 0x77       # CTLE 7, gain 7, table start off


# ------------------------------------------------------------------------------------------
# training on the sampler
# ------------------------------------------------------------------------------------------
async def train(dut, record, sampler_wrapper=None, order=None, check_limit=True):
    config = settings()
    model = load_model(config)
    sampler = model.sampler(channel=config["channel"], seed=config["seed"])
    driven = sampler_wrapper(sampler) if sampler_wrapper else sampler
    # with no phase given, the sampler uses the model's own eye centre
    phase = float(config["phase_ps"]) if config["phase_ps"] else None
    record.values["phase_ps"] = phase
    feed = link.Link(dut, driven, order=order or config["order"], phase_ps=phase)
    await link.start(dut)
    await link.write(dut, "control", 0)
    if config["start"] == "fixed":
        await link.write(dut, "start", START_FIXED)
    elif config["start"] != "table":
        raise checks.CheckError(f"unknown start {config['start']!r}")
    record.values["start_mode"] = config["start"]
    # A model without its limit or step fails this check, and training still runs on the
    # register's reset value so that the other checks show how far it gets.
    limit = expect(record, "limit_code", lambda: checks.limit_code(model))
    if limit is not None:
        await link.write(dut, "limit", limit)
        if check_limit:
            record.check("limit_in_range", checks.limit_reachable(model), limit,
                         "below error-offset code 255")
    await link.write(dut, "control", 1)
    cocotb.start_soon(feed.run())
    record.values["limit_code"] = limit
    return model, sampler, feed


MODEL_ERRORS = (AttributeError, KeyError, TypeError, ValueError, checks.CheckError)


def expect(record, name, compute):
    """The value of compute(), or a failed check when the model cannot give it."""
    try:
        return compute()
    except MODEL_ERRORS as error:
        record.check(name, False, repr(error), "a value from the model")
        return None


@cocotb.test()
async def training(dut):
    """From reset to PRBS7 lock on the sampler, with every trained code checked."""
    config = settings()
    record = checks.Record(config["results"], f"training_{config['channel']}")
    try:
        model, sampler, feed = await train(dut, record)
        trace = []
        state, waited = await link.run_until(dut, ("DONE", "FAIL"), total_timeout(), trace=trace)
        record.values["trace_columns"] = ["words", "state", *link.TRACE_PORTS, "dlev"]
        record.values["trace"] = trace
        record.check("trained", state == "DONE", state, "DONE")
        await link.words(dut, CHECK_WORDS)
        values = await link.snapshot(dut)
        record.values.update(values)
        record.values["words"] = waited + CHECK_WORDS
        record.values["clk_1g5_cycles"] = feed.cycles
        record.check("status_clean", values["status"] == 1 << link.STATUS_BITS["trained"],
                     values["status_names"], ["trained"])
        record.check("prbs7_locked", values["prbs7_flags"] == 1, values["prbs7_flags"], 1)
        record.check("prbs7_errors", values["prbs7_errors"] == 0 and values["prbs7_words"] > 0,
                     [values["prbs7_errors"], values["prbs7_words"]], "0 errors, words counted")

        codes = {name: values[name] for name in link.CODE_PORTS}
        codes["phase_ps"] = feed.phase_ps
        channel = config["channel"]
        taps = expect(record, "expected_taps", lambda: checks.expected_taps(model, channel, codes))
        if taps is not None:
            record.values["expected_taps"] = list(taps)
            for name, expected in zip(("tap1", "tap2"), taps):
                record.check(name, abs(values[name] - expected) <= TAP_TOLERANCE, values[name],
                             round(expected, 2))

        # largest sample, taps at zero, against the linear limit (F2)
        peak = expect(record, "largest_sample", lambda: checks.largest_sample(model, channel, codes))
        if peak is not None:
            record.values["largest_sample"] = peak[0]
            record.values["linear_limit"] = peak[1]
            record.check("largest_sample", peak[0] <= peak[1], f"{peak[0]:.4g}", f"at most {peak[1]:.4g}")

        # data level inside the error offset's range (R4)
        dlev = expect(record, "expected_dlev", lambda: checks.expected_dlev(model, channel, codes))
        if dlev is not None:
            record.values["expected_dlev"] = dlev
            record.check("dlev", abs(values["dlev"] - dlev) <= DLEV_TOLERANCE, values["dlev"],
                         round(dlev, 2))
        record.check("err_in_range", 0 < values["err_a"] < 255 and 0 < values["err_b"] < 255,
                     [values["err_a"], values["err_b"]], "inside 1 to 254")

        # the data trims stay those of the one calibration at the start setting
        calibrated = [values["data_trims"] & 0xff, values["data_trims"] >> 8]
        record.check("trims_held", [values["trim_a"], values["trim_b"]] == calibrated,
                     [values["trim_a"], values["trim_b"]], calibrated)

        # adaptation began at the table's setting for the estimate, or at START
        if config["start"] == "table":
            entry = await link.read(dut, f"table{values['estimate_index']}")
            expected = [entry & 0xf, entry >> 4 & 0x7]
        else:
            expected = [START_FIXED & 0xf, START_FIXED >> 4 & 0x7]
        record.values["table_entry"] = expected
        record.check("start_setting", [values["begin_ctle"], values["begin_gain"]] == expected,
                     [values["begin_ctle"], values["begin_gain"]], expected)
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


@cocotb.test()
async def calibration_limit(dut):
    """A half whose offset lies beyond the trim range raises its calibration status bit."""
    config = settings()
    record = checks.Record(config["results"], "calibration_limit")
    try:
        await train(dut, record, sampler_wrapper=StuckHalf, check_limit=False)
        await link.words(dut, 8 * 24 + 16)
        values = await link.snapshot(dut)
        record.values.update(values)
        record.check("data_limit_a", "data_limit_a" in values["status_names"], values["status_names"],
                     "data_limit_a")
        record.check("data_limit_b_clear", "data_limit_b" not in values["status_names"],
                     values["status_names"], "no data_limit_b")
        # half A's search keeps no bit and ends at code 0, half B's finds its crossing
        calibrated = [values["data_trims"] & 0xff, values["data_trims"] >> 8]
        record.check("data_trim_a_rail", calibrated[0] == 0, calibrated[0], 0)
        record.check("data_trim_b_inside", 0 < calibrated[1] < 255, calibrated[1], "inside 1 to 254")
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


@cocotb.test()
async def never_locked(dut):
    """PRBS15 sent where the lock check expects PRBS7: the never-locked bit rises."""
    config = settings()
    record = checks.Record(config["results"], "never_locked")
    try:
        await train(dut, record, order=15, check_limit=False)
        state, _ = await link.run_until(dut, ("DONE", "FAIL"), total_timeout())
        values = await link.snapshot(dut)
        record.values.update(values)
        record.check("failed", state == "FAIL", state, "FAIL")
        record.check("never_locked", values["status_names"] == ["never_locked"],
                     values["status_names"], ["never_locked"])
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


@cocotb.test()
async def timeout(dut):
    """A calibration time-out shorter than the search raises the time-out bit and its state."""
    config = settings()
    record = checks.Record(config["results"], "timeout")
    try:
        model = load_model(config)
        sampler = model.sampler(channel=config["channel"], seed=config["seed"])
        await link.start(dut)
        await link.write(dut, "control", 0)
        await link.write(dut, "timeout_cal_data", 100)
        await link.write(dut, "control", 1)
        cocotb.start_soon(link.Link(dut, sampler).run())
        state, _ = await link.run_until(dut, ("FAIL", "CAL_ERROR"), 600, poll=16)
        values = await link.snapshot(dut)
        record.values.update(values)
        record.check("failed", state == "FAIL", state, "FAIL")
        record.check("timed_out", values["status_names"] == ["timed_out"], values["status_names"],
                     ["timed_out"])
        record.check("timed_out_state", values["status"] >> 8 & 0xf == 1, values["status"] >> 8 & 0xf, 1)
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


# ------------------------------------------------------------------------------------------
# gearbox and checkers on fixed streams
# ------------------------------------------------------------------------------------------
async def collect(dut, count):
    data, error = [], []
    for _ in range(count):
        await RisingEdge(dut.clk_word)
        data.append(int(dut.gearbox.data_word.value))
        error.append(int(dut.gearbox.error_word.value))
    return data, error


def unpack(words):
    return np.array([(word >> k) & 1 for word in words for k in range(32)], dtype=np.int8)


@cocotb.test()
async def gearbox_order(dut):
    """Words hold the stream in time order, first bit at bit 0, data and error apart."""
    config = settings()
    record = checks.Record(config["results"], "gearbox_order")
    try:
        sent_data = pattern.prbs(15, 32 * 64)
        sent_error = pattern.prbs(7, 32 * 64)
        await link.start(dut)
        await link.write(dut, "control", 0)
        await RisingEdge(dut.clk_word)
        cocotb.start_soon(Stream(dut, sent_data, sent_error).run())
        data, error = await collect(dut, 40)
        serial_data, serial_error = unpack(data[4:]), unpack(error[4:])
        text = "".join(map(str, sent_data))
        where = text.find("".join(map(str, serial_data)))
        record.values["offset"] = where
        record.check("data_in_order", where >= 0, where, "found")
        record.check("error_in_order", where >= 0 and np.array_equal(
            serial_error, sent_error[where:where + len(serial_error)]), where, "same offset")
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


@cocotb.test()
async def checkers(dut):
    """Both checkers lock on their own pattern, count bit errors, and never lock on the other."""
    config = settings()
    record = checks.Record(config["results"], "checkers")
    try:
        sent = pattern.prbs(15, 32 * 1200).copy()
        # one flipped bit gives three mismatches in a self-synchronising checker
        sent[32 * 500 + 5] ^= 1
        await link.start(dut)
        await link.write(dut, "control", 0)
        await link.write(dut, "lock_timeout", 100)
        cocotb.start_soon(Stream(dut, sent, np.zeros_like(sent)).run())
        await link.write(dut, "control", 0b1010)
        await link.words(dut, 150)
        values = await link.snapshot(dut)
        record.check("prbs15_locked", values["prbs15_flags"] == 1, values["prbs15_flags"], 1)
        record.check("prbs15_clean", values["prbs15_errors"] == 0, values["prbs15_errors"], 0)
        record.check("prbs7_never_locked", values["prbs7_flags"] == 2, values["prbs7_flags"], 2)
        await link.words(dut, 500)
        values = await link.snapshot(dut)
        record.values.update(values)
        record.check("prbs15_one_error", values["prbs15_errors"] == 3, values["prbs15_errors"], 3)
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


@cocotb.test()
async def prbs7_checker(dut):
    """The PRBS7 checker locks on PRBS7 and counts a flipped bit."""
    config = settings()
    record = checks.Record(config["results"], "prbs7_checker")
    try:
        sent = pattern.prbs(7, 32 * 1000).copy()
        sent[32 * 400 + 17] ^= 1
        await link.start(dut)
        await link.write(dut, "control", 0)
        cocotb.start_soon(Stream(dut, sent, np.zeros_like(sent)).run())
        await link.write(dut, "control", 0b1000)
        await link.words(dut, 150)
        values = await link.snapshot(dut)
        record.check("prbs7_locked", values["prbs7_flags"] == 1, values["prbs7_flags"], 1)
        record.check("prbs7_clean", values["prbs7_errors"] == 0, values["prbs7_errors"], 0)
        await link.words(dut, 500)
        values = await link.snapshot(dut)
        record.values.update(values)
        record.check("prbs7_one_error", values["prbs7_errors"] == 3, values["prbs7_errors"], 3)
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


@cocotb.test()
async def eyescan_counters(dut):
    """Disagreements of error and data bits counted per half over a window of words."""
    config = settings()
    record = checks.Record(config["results"], "eyescan_counters")
    try:
        # In every byte, bits 0, 2 and 4 (half A) and bit 1 (half B) of the error stream
        # differ from the data, so a word holds 12 and 4 disagreements.
        sent = pattern.prbs(15, 32 * 400)
        flips = np.zeros(sent.size, dtype=np.int8)
        for bit in (0, 2, 4, 1):
            flips[bit::8] = 1
        await link.start(dut)
        await link.write(dut, "control", 0)
        cocotb.start_soon(Stream(dut, sent, sent ^ flips).run())
        await link.write(dut, "es_window", 50)
        await link.write(dut, "es_control", 1)
        await link.words(dut, 60)
        counted = await link.eyescan_read(dut)
        record.values["counted"] = counted
        record.check("done", counted["status"] == 0b10, counted["status"], 0b10)
        record.check("words", counted["words"] == 50, counted["words"], 50)
        record.check("differ_a", counted["differ_a"] == 600, counted["differ_a"], 600)
        record.check("differ_b", counted["differ_b"] == 200, counted["differ_b"], 200)

        # a new window restarts the counts and reads busy until its end
        await link.write(dut, "es_window", 20)
        await link.write(dut, "es_control", 1)
        busy = await link.read(dut, "es_status")
        await link.words(dut, 30)
        again = await link.read_wide(dut, "es_diff_a_lo", "es_diff_a_hi")
        record.check("busy", busy == 0b01, busy, 0b01)
        record.check("restarted", again == 240, again, 240)
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


async def eyescan_count(dut, words):
    """One count of the eye-scan counters over the given words; returns what they read."""
    await link.write(dut, "es_window", words)
    await link.write(dut, "es_control", 1)
    await link.words(dut, words + 2)
    status = await link.read(dut, "es_status")
    for _ in range(8):
        if status == 0b10:
            break
        await link.words(dut, 4)
        status = await link.read(dut, "es_status")
    return await link.eyescan_read(dut)


ERROR_OVERRIDES = (1 << 6) | (1 << 7) | (1 << 9)       # err_a, err_b and err_en


class Blocks:
    """Decisions of the sampler on the case's own PRBS15, taken a block at a time.

    The sampler leaves out the pre-cursors of symbols after the end of a call. Called eight
    bits at a time, the last bit of every byte (half B) lost h-1, and half B's counts came out
    20 to 40 % below half A's, so each call here covers a block and only its last bits lose
    them. New codes drop the rest of the block.
    """

    def __init__(self, sampler, size=8192):
        self.sampler, self.size = sampler, size
        self.pattern = pattern.prbs(15, (1 << 15) - 1)
        self.position = 0
        self.codes = None
        self.decided = (np.zeros(0, dtype=np.int8), np.zeros(0, dtype=np.int8))
        self.used = 0

    def idle(self, codes, count):
        self.codes = None
        return self.sampler.idle(codes, count)

    def data(self, codes, bits):
        count = len(bits)
        if codes != self.codes or self.used + count > self.decided[0].size:
            sent = np.take(self.pattern, np.arange(self.position, self.position + self.size), mode="wrap")
            self.position = (self.position + self.size) % self.pattern.size
            self.decided = self.sampler.data(codes, sent)
            self.codes, self.used = dict(codes), 0
        d, e = (stream[self.used:self.used + count] for stream in self.decided)
        self.used += count
        return d, e


@cocotb.test()
async def eyescan_model(dut):
    """Trained on the model, then err_a and err_b swept on one side of their zeros."""
    config = settings()
    side = os.environ.get("LRX_SCAN_SIDE", "above")
    record = checks.Record(config["results"], f"eyescan_{config['channel']}_{side}")
    try:
        from lifelinerx import eyescan

        model, sampler, feed = await train(dut, record)
        state, waited = await link.run_until(dut, ("DONE", "FAIL"), total_timeout())
        record.check("trained", state == "DONE", state, "DONE")
        values = await link.snapshot(dut)
        codes = {name: values[name] for name in link.CODE_PORTS}
        record.values.update({"words": waited, "codes": dict(codes), "zero_a": values["zero_a"],
                              "zero_b": values["zero_b"], "status": values["status"], "side": side})

        # the lane's clock phase, the model's eye centre at the trained codes
        codes["phase_ps"] = model.eye_centre(config["channel"], codes)
        record.values["phase_ps"] = codes["phase_ps"]
        plan = eyescan.model_plan(model, config["channel"], codes, side)

        # PRBS7 repeats every 127 bits, and its own ISI distribution moved the counts by up to
        # 40 % from those of random data, so the scan runs on PRBS15.
        feed.sampler = Blocks(sampler)
        feed.phase_ps = codes["phase_ps"]

        counted = []
        for index, point in enumerate(plan):
            await link.write(dut, "ovr_err_a", point["err_a"])
            await link.write(dut, "ovr_err_b", point["err_b"])
            await link.write(dut, "ovr_enables", 0b10)
            await link.write(dut, "override", ERROR_OVERRIDES)
            await link.words(dut, eyescan.SCAN_SETTLE)
            ports = [int(dut.err_a.value), int(dut.err_b.value), int(dut.err_en.value)]
            found = await eyescan_count(dut, point["words"])
            counted.append({**point, **found})
            record.check(f"codes_{index}", ports == [point["err_a"], point["err_b"], 1], ports,
                         [point["err_a"], point["err_b"], 1])
            record.check(f"count_{index}", found["status"] == 0b10 and found["words"] == point["words"],
                         [found["status"], found["words"]], [0b10, point["words"]])
        record.values["points"] = counted
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


@cocotb.test()
async def eyescan_replay(dut):
    """Recorded decisions replayed with the eye-scan counters running over all of them."""
    config = settings()
    record = checks.Record(config["results"], "eyescan_replay")
    try:
        stream = np.load(os.environ["LRX_REPLAY"])
        data, error = np.asarray(stream["data"], dtype=np.int8), np.asarray(stream["error"], dtype=np.int8)
        if data.ndim != 1 or data.shape != error.shape or data.size % 32 or data.size == 0:
            raise checks.CheckError(f"replay streams of {data.shape} and {error.shape} bits unusable")
        words = data.size // 32
        await link.start(dut)
        await link.write(dut, "control", 0)

        # The count starts on idle words and ends on the stream's own idle word, which agree,
        # so that the window holds every recorded word whatever the gearbox's latency.
        window = words + 16
        await link.write(dut, "es_window", window)
        await link.write(dut, "es_control", 1)
        await Stream(dut, data, error, aligned=True).run()
        await link.words(dut, window)
        found = await link.eyescan_read(dut)
        record.values.update({**found, "bits": int(data.size), "window": window})
        record.check("replay_count_done", found["status"] == 0b10 and found["words"] == window,
                     [found["status"], found["words"]], [0b10, window])
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


@cocotb.test()
async def zero_words(dut):
    """All-zero words after lock raise the checker's zero-word bit and count 32 errors each."""
    config = settings()
    order = config["order"]
    record = checks.Record(config["results"], f"zero_words_{order}")
    try:
        name = f"prbs{order}"
        enable = 0b1000 if order == 7 else 0b0010
        sent = np.concatenate([pattern.prbs(order, 32 * 300), np.zeros(32 * 200, dtype=np.int8)])
        await link.start(dut)
        await link.write(dut, "control", 0)
        cocotb.start_soon(Stream(dut, sent, np.zeros_like(sent)).run())
        await link.write(dut, "control", enable)
        await link.words(dut, 150)
        values = await link.snapshot(dut)
        record.check("locked_clean", values[f"{name}_flags"] == 1 and values[f"{name}_errors"] == 0,
                     [values[f"{name}_flags"], values[f"{name}_errors"]], [1, 0])
        await link.words(dut, 250)
        values = await link.snapshot(dut)
        record.values.update(values)
        flags, errors = values[f"{name}_flags"], values[f"{name}_errors"]
        record.check("zero_word_flag", flags == 0b101, flags, 0b101)
        record.check("zero_word_errors", errors >= 32 * 100 and errors % 32 == 0, errors,
                     "32 a word, over 100 words")
        # cleared on the zeros, the checker neither locks nor counts
        await link.write(dut, "control", enable | 0b0100)
        await link.words(dut, 20)
        values = await link.snapshot(dut)
        record.check("cleared", values[f"{name}_flags"] == 0 and values[f"{name}_errors"] == 0,
                     [values[f"{name}_flags"], values[f"{name}_errors"]], [0, 0])
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


@cocotb.test()
async def replay(dut):
    """Recorded decisions replayed into the gearbox: PRBS7 locks inside them and counts the rest."""
    config = settings()
    record = checks.Record(config["results"], "replay")
    try:
        stream = np.load(os.environ["LRX_REPLAY"])
        data, error = np.asarray(stream["data"], dtype=np.int8), np.asarray(stream["error"], dtype=np.int8)
        words = data.size // 32
        if data.ndim != 1 or data.shape != error.shape or words < LOCK_WORDS + 2:
            raise checks.CheckError(f"replay streams of {data.shape} and {error.shape} bits unusable")
        usable = 32 * words
        await link.start(dut)
        await link.write(dut, "control", 0b1000)
        await Stream(dut, data[:usable], error[:usable], aligned=True).run()

        # The gearbox loads the last word on the next clk_1g5 edge, the checker compares it on
        # the next rising clk_word and counts it on the one after. Its outputs are read there,
        # at the register block's inputs, because the words after it are not recorded.
        await RisingEdge(dut.clk_1g5)
        await RisingEdge(dut.clk_word)
        await RisingEdge(dut.clk_word)
        await ReadOnly()
        flags = int(dut.regs.prbs7_flags.value)
        errors = int(dut.regs.prbs7_errors.value)
        counted = int(dut.regs.prbs7_words.value)
        record.values.update({"prbs7_flags": flags, "prbs7_errors": errors, "prbs7_words": counted,
                              "bits": usable, "words": words})

        # the first word is predicted from the idle zeros before it, so lock follows four more
        expected = words - LOCK_WORDS - 1
        record.check("replay_locked", flags & 1 == 1, flags & 1, 1)
        record.check("replay_counted", counted == expected, counted, expected)
        record.check("replay_errors", errors == 0 and counted > 0, [errors, counted],
                     "0 errors, words counted")
        record.check("replay_zero_words", flags >> 2 & 1 == 0, flags >> 2 & 1, 0)
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


@cocotb.test()
async def overrides(dut):
    """Every code output takes its override value and reads back through the registers."""
    config = settings()
    record = checks.Record(config["results"], "overrides")
    wanted = {"ctle": 11, "gain": 5, "tap1": 45, "tap2": 19, "trim_a": 77, "trim_b": 201,
              "err_a": 166, "err_b": 90}
    try:
        await link.start(dut)
        await link.write(dut, "control", 0)
        for name, value in wanted.items():
            await link.write(dut, f"ovr_{name}", value)
        await link.write(dut, "ovr_enables", 0b10)
        await link.write(dut, "override", 0x3ff)
        await link.words(dut, 3)
        for name, value in wanted.items():
            port = int(getattr(dut, link.CODE_PORTS[name]).value)
            record.check(f"{name}_port", port == value, port, value)
            read_back = await link.read(dut, name)
            record.check(f"{name}_register", read_back == value, read_back, value)
        enables = await link.read(dut, "enables")
        record.check("enables", enables == 0b10 and int(dut.err_en.value) == 1
                     and int(dut.cal_en.value) == 0, enables, 2)
        calibrated = await link.read(dut, "data_trims")
        record.check("data_trims_untouched", calibrated == 0x8080, hex(calibrated), "0x8080")

        # released, the codes return to the sequencer's (IDLE: the start codes)
        await link.write(dut, "override", 0)
        await link.words(dut, 3)
        record.check("released", int(dut.ctle_code.value) == 7 and int(dut.tap1_w.value) == 32,
                     [int(dut.ctle_code.value), int(dut.tap1_w.value)], [7, 32])
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()


# ------------------------------------------------------------------------------------------
# reset
# ------------------------------------------------------------------------------------------
@cocotb.test()
async def reset(dut):
    """Every output is known in reset, with and without clocks, and just after it."""
    config = settings()
    record = checks.Record(config["results"], "reset")
    try:
        dut.rst_n.value = 0
        dut.dq.value = 0
        dut.eq.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        await Timer(1, unit="ns")
        held = link.unknown_bits(dut)
        cocotb.start_soon(Clock(dut.clk_1g5, link.PERIOD_PS, unit="ps").start())
        for _ in range(8):
            await RisingEdge(dut.clk_1g5)
        clocked = link.unknown_bits(dut)
        dut.rst_n.value = 1
        for _ in range(16):
            await RisingEdge(dut.clk_1g5)
        released = link.unknown_bits(dut)
        record.values["unknown_outputs"] = {"held": held, "clocked": clocked, "released": released}
        record.values["reset_unknown_outputs"] = max(held, clocked, released)
        record.check("reset_known", max(held, clocked, released) == 0,
                     record.values["reset_unknown_outputs"], 0)
        record.done()
    except Exception as error:
        record.check("ran", False, repr(error))
        raise
    finally:
        record.write()
