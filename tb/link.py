# ------------------------------------------------------------------------------------------
# link.py   cocotb driver between the sampler and the logic
# ------------------------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from lifelinerx import pattern

PERIOD_PS = 666
CODE_PORTS = {"ctle": "ctle_code", "gain": "gain_code", "tap1": "tap1_w", "tap2": "tap2_w",
              "trim_a": "trim_a", "trim_b": "trim_b", "err_a": "err_a", "err_b": "err_b"}
OUTPUTS = ["clk_word", "reg_rdata", "ctle_code", "gain_code", "tap1_w", "tap2_w", "trim_a",
           "trim_b", "err_a", "err_b", "cal_en", "err_en"]

# register map of lrx_regs
REG = {
    "control": 0x00, "override": 0x01, "ovr_ctle": 0x02, "ovr_gain": 0x03, "ovr_tap1": 0x04,
    "ovr_tap2": 0x05, "ovr_trim_a": 0x06, "ovr_trim_b": 0x07, "ovr_err_a": 0x08,
    "ovr_err_b": 0x09, "ovr_enables": 0x0a, "limit": 0x0b, "start": 0x0c, "settle": 0x0d,
    "window": 0x0e, "step": 0x0f, "ctle_step": 0x10, "reversals": 0x11,
    "timeout_cal_data": 0x12, "timeout_cal_error": 0x13, "timeout_gain": 0x14,
    "timeout_adapt": 0x15, "timeout_peak": 0x16, "timeout_freeze": 0x17,
    "timeout_adapt2": 0x18, "timeout_lock": 0x19, "lock_timeout": 0x1a, "timeout_probe": 0x1b,
    "ctle_quiet": 0x1c, "probe": 0x1d, "edges_lo": 0x1e, "edges_hi": 0x1f,
    "status": 0x20, "state": 0x21, "ctle": 0x23, "gain": 0x24,
    "tap1": 0x25, "tap2": 0x26, "trim_a": 0x27, "trim_b": 0x28, "err_a": 0x29, "err_b": 0x2a,
    "enables": 0x2b, "dlev": 0x2c, "zero_a": 0x2d, "zero_b": 0x2e, "data_trims": 0x2f,
    "prbs7_flags": 0x30, "prbs7_err_lo": 0x31, "prbs7_err_hi": 0x32, "prbs7_word_lo": 0x33,
    "prbs7_word_hi": 0x34, "prbs15_flags": 0x35, "prbs15_err_lo": 0x36, "prbs15_err_hi": 0x37,
    "prbs15_word_lo": 0x38, "prbs15_word_hi": 0x39, "estimate": 0x3a, "begin": 0x3b,
    "table0": 0x40, "table1": 0x41, "table2": 0x42, "table3": 0x43,
    "es_control": 0x48, "es_window": 0x49, "es_status": 0x4a, "es_words": 0x4b,
    "es_diff_a_lo": 0x4c, "es_diff_a_hi": 0x4d, "es_diff_b_lo": 0x4e, "es_diff_b_hi": 0x4f,
}
STATES = ["IDLE", "CAL_DATA", "CAL_ERROR", "GAIN", "ADAPT", "PEAK", "FREEZE", "ADAPT2", "LOCK",
          "DONE", "FAIL", "PROBE"]
STATUS_BITS = {"timed_out": 0, "data_limit_a": 1, "data_limit_b": 2, "error_limit_a": 3,
               "error_limit_b": 4, "never_locked": 5, "gain_floor": 6, "trained": 7}


class LinkError(Exception):
    pass


def pack(bits):
    value = 0
    for k, bit in enumerate(bits):
        value |= int(bit) << k
    return value


class Link:
    """Feeds dq and eq from the sampler, eight decisions every clk_1g5 cycle."""

    def __init__(self, dut, sampler, order=7, seed=0x55, phase_ps=None):
        self.dut = dut
        self.sampler = sampler
        self.phase_ps = phase_ps
        period = (1 << order) - 1
        self.pattern = pattern.prbs(order, period * 8, seed)
        self.position = 0
        self.cycles = 0
        self.idle_cycles = 0

    def codes(self):
        codes = {}
        for name, port in CODE_PORTS.items():
            value = getattr(self.dut, port).value
            if not value.is_resolvable:
                raise LinkError(f"{port} is unknown ({value})")
            codes[name] = int(value)
        codes["phase_ps"] = self.phase_ps
        return codes

    def next_bits(self):
        bits = self.pattern[self.position:self.position + 8]
        self.position = (self.position + 8) % len(self.pattern)
        return bits

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_1g5)
            codes = self.codes()
            if int(dut.cal_en.value):
                d, e = self.sampler.idle(codes, 8)
                self.idle_cycles += 1
            else:
                d, e = self.sampler.data(codes, self.next_bits())
            if len(d) != 8 or len(e) != 8:
                raise LinkError(f"the sampler returned {len(d)} and {len(e)} decisions, not 8")
            dut.dq.value = pack(d)
            dut.eq.value = pack(e) if int(dut.err_en.value) else 0
            self.cycles += 1


# ------------------------------------------------------------------------------------------
# clocks, reset and registers
# ------------------------------------------------------------------------------------------
async def start(dut):
    dut.rst_n.value = 0
    dut.dq.value = 0
    dut.eq.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    cocotb.start_soon(Clock(dut.clk_1g5, PERIOD_PS, unit="ps").start())
    for _ in range(4):
        await RisingEdge(dut.clk_1g5)
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk_word)


async def write(dut, name, value):
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = REG[name]
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk_word)
    dut.reg_we.value = 0


async def read(dut, name):
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = REG[name]
    await FallingEdge(dut.clk_word)
    value = dut.reg_rdata.value
    if not value.is_resolvable:
        raise LinkError(f"register {name} reads {value}")
    return int(value)


async def read_wide(dut, low, high):
    return await read(dut, low) | (await read(dut, high) << 16)


async def eyescan_read(dut):
    """Status, words and each half's disagreements of the eye-scan counters."""
    return {"status": await read(dut, "es_status"), "words": await read(dut, "es_words"),
            "differ_a": await read_wide(dut, "es_diff_a_lo", "es_diff_a_hi"),
            "differ_b": await read_wide(dut, "es_diff_b_lo", "es_diff_b_hi")}


async def words(dut, count):
    for _ in range(count):
        await RisingEdge(dut.clk_word)


TRACE_PORTS = ("ctle_code", "gain_code", "tap1_w", "tap2_w", "err_a", "err_b")


def traced(dut, waited, state):
    """Words, state, the code outputs and dLev, one row of the training trace."""
    row = [waited, STATES.index(state)]
    for port in TRACE_PORTS:
        value = getattr(dut, port).value
        row.append(int(value) if value.is_resolvable else -1)
    level = dut.lms.dlev.value
    row.append(int(level) if level.is_resolvable else -1)
    return row


async def run_until(dut, states, max_words, poll=64, trace=None):
    """Waits, bounded by words, until the sequencer is in one of states; returns the state.

    With a list as trace, each poll appends a row of traced().
    """
    waited = 0
    while waited < max_words:
        state = STATES[await read(dut, "state")]
        if trace is not None:
            trace.append(traced(dut, waited, state))
        if state in states:
            return state, waited
        await words(dut, poll)
        waited += poll + 2
    return STATES[await read(dut, "state")], waited


def unknown_bits(dut):
    """Output bits of the logic that are neither 0 nor 1."""
    count = 0
    for name in OUTPUTS:
        value = str(getattr(dut, name).value)
        count += sum(1 for char in value if char not in "01")
    return count


def status_names(status):
    return [name for name, bit in STATUS_BITS.items() if status >> bit & 1]


async def snapshot(dut):
    """Codes, counters and flags read through the register block."""
    values = {}
    for name in ("status", "state", "ctle", "gain", "tap1", "tap2", "trim_a", "trim_b",
                 "err_a", "err_b", "enables", "dlev", "data_trims", "zero_a", "zero_b",
                 "prbs7_flags", "prbs15_flags", "start", "estimate", "begin"):
        values[name] = await read(dut, name)
    values["prbs7_errors"] = await read_wide(dut, "prbs7_err_lo", "prbs7_err_hi")
    values["prbs7_words"] = await read_wide(dut, "prbs7_word_lo", "prbs7_word_hi")
    values["prbs15_errors"] = await read_wide(dut, "prbs15_err_lo", "prbs15_err_hi")
    values["prbs15_words"] = await read_wide(dut, "prbs15_word_lo", "prbs15_word_hi")
    values["state_name"] = STATES[values["state"]] if values["state"] < len(STATES) else "?"
    values["start_auto"] = values["start"] >> 7 & 1
    values["channel_estimate"] = values["estimate"] & 0xff
    values["estimate_index"] = values["estimate"] >> 8 & 0x3
    values["begin_ctle"] = values["begin"] & 0xf
    values["begin_gain"] = values["begin"] >> 4 & 0x7
    values["status_names"] = status_names(values["status"])
    return values
