# ------------------------------------------------------------------------------------------
# test_trim_bench.py   known answers for the data trim bench
# ------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lifelinerx import measure, trim

CASES = Path(__file__).parent / "cases"
PS = 1e-12
GAIN = 80e-12 / 1.0      # s/V, 80 ps/V
UNIT = 0.1e-12           # s a code on each stage


# ------------------------------------------------------------------------------------------
# synthetic reads
# ------------------------------------------------------------------------------------------
def synthetic(codes=trim.CODES, unit_a=UNIT, unit_b=UNIT, gain=GAIN, extra=None):
    """Reads of a trim that moves data_b later and data_a earlier by a unit a code each.

    extra maps a code to an added time difference (s) on data_b.
    """
    steps = trim.schedule(codes)
    read_a = np.empty((len(steps), trim.READ))
    read_b = np.empty_like(read_a)
    for index, (code, level) in enumerate(steps):
        offset = (extra or {}).get(code, 0.0) if level == 0 else 0.0
        read_a[index] = 60 * PS - unit_a * (code - 128) - gain * level / 2000
        read_b[index] = 60 * PS + unit_b * (code - 128) + gain * level / 2000 + offset
    return steps, read_a, read_b


def test_known_trim():
    figures, curve = trim.figures_from_reads(*synthetic())
    assert figures["gain_ps_per_v"] == pytest.approx(80.0)
    # 128 codes of 0.2 ps down, 127 up, through 80 ps/V
    assert figures["trim_range_low_mv"] == pytest.approx(128 * 0.2 / 80 * 1000)
    assert figures["trim_range_high_mv"] == pytest.approx(127 * 0.2 / 80 * 1000)
    assert figures["trim_range_mv"] == pytest.approx(127 * 0.2 / 80 * 1000)
    assert figures["trim_step_mv"] == pytest.approx(0.2 / 80 * 1000)
    assert figures["trim_nonmonotonic"] == 0
    assert figures["trim_low_ps"] == pytest.approx(-25.6)
    assert figures["trim_high_ps"] == pytest.approx(25.4)
    assert figures["delay_data_a_c000_ps"] == pytest.approx(72.8)
    assert figures["delay_data_b_c255_ps"] == pytest.approx(72.7)
    assert figures["delay_data_a_c128_ps"] == pytest.approx(60.0)
    assert figures["delay_data_a_change_ps"] == pytest.approx(25.5)
    assert curve.shape == (len(trim.CODES), 2)


def test_twice_the_gain_halves_the_range():
    single, _ = trim.figures_from_reads(*synthetic())
    double, _ = trim.figures_from_reads(*synthetic(gain=2 * GAIN))
    assert double["gain_ps_per_v"] == pytest.approx(160.0)
    assert double["trim_range_mv"] == pytest.approx(single["trim_range_mv"] / 2)


def test_one_stage_moving_gives_half_the_range():
    both, _ = trim.figures_from_reads(*synthetic())
    one, _ = trim.figures_from_reads(*synthetic(unit_a=0.0))
    assert one["trim_range_low_mv"] == pytest.approx(both["trim_range_low_mv"] / 2)
    assert one["delay_data_a_change_ps"] == pytest.approx(0.0)


def test_swapped_inputs_fail():
    steps, read_a, read_b = synthetic()
    with pytest.raises(trim.TrimError):
        trim.figures_from_reads(steps, read_b, read_a)


def test_falling_trim_counts_every_step():
    steps, read_a, read_b = synthetic(unit_a=-UNIT, unit_b=-UNIT)
    figures, _ = trim.figures_from_reads(steps, read_a, read_b)
    assert figures["trim_nonmonotonic"] == len(trim.CODES) - 1
    assert figures["trim_range_mv"] < 0


@pytest.mark.parametrize("low, high", [(0.5, 2.0), (2.0, 0.5)])
def test_unequal_sides_in_both_orders(low, high):
    # scale each side of mid code on its own
    steps, read_a, read_b = synthetic()
    for index, (code, level) in enumerate(steps):
        if level == 0 and code != 128:
            scale = low if code < 128 else high
            read_b[index] = 60 * PS + scale * 2 * UNIT * (code - 128) + read_a[index] - 60 * PS
    figures, _ = trim.figures_from_reads(steps, read_a, read_b)
    assert figures["trim_range_low_mv"] == pytest.approx(low * 128 * 0.2 / 80 * 1000)
    assert figures["trim_range_high_mv"] == pytest.approx(high * 127 * 0.2 / 80 * 1000)
    assert figures["trim_range_mv"] == pytest.approx(min(low * 128, high * 127) * 0.2 / 80 * 1000)


@pytest.mark.parametrize("code", [39, 207])
def test_largest_step_in_both_orders(code):
    # a 1 ps jump at one carry, the other steps 0.2 ps
    extra = {c: 1.0 * PS for c in trim.CODES if c >= code + 1}
    figures, _ = trim.figures_from_reads(*synthetic(extra=extra))
    assert figures["trim_step_mv"] == pytest.approx(1.2 / 80 * 1000)
    assert figures["trim_nonmonotonic"] == 0


@pytest.mark.parametrize("code", [15, 239])
def test_reversal_is_counted(code):
    extra = {c: -0.5 * PS for c in trim.CODES if c >= code + 1}
    figures, _ = trim.figures_from_reads(*synthetic(extra=extra))
    assert figures["trim_nonmonotonic"] == 1
    assert figures["trim_step_mv"] == pytest.approx(0.3 / 80 * 1000)


@pytest.mark.parametrize("read", [0, 1])
def test_settle_in_both_reads(read):
    steps, read_a, read_b = synthetic()
    read_b[40, read] += 0.3 * PS
    read_b[10, 1 - read] += 0.1 * PS
    figures, _ = trim.figures_from_reads(steps, read_a, read_b)
    assert figures["trim_settle_ps"] == pytest.approx(0.3)


def test_reads_pick_the_last_two_launches():
    steps = trim.schedule((0, 128, 255))
    count = trim.SETTLE + trim.LAUNCHES * len(steps)
    delays = np.arange(count, dtype=float)
    read_a, read_b = trim.reads(delays, delays + 1, steps)
    assert read_a[0].tolist() == [trim.SETTLE + 1, trim.SETTLE + 2]
    assert read_a[-1].tolist() == [count - 2, count - 1]


# ------------------------------------------------------------------------------------------
# missing or garbled input
# ------------------------------------------------------------------------------------------
def test_missing_read_fails():
    steps, read_a, read_b = synthetic()
    read_b[20, 0] = np.nan
    with pytest.raises(trim.TrimError):
        trim.figures_from_reads(steps, read_a, read_b)


def test_short_reads_fail():
    steps, read_a, read_b = synthetic()
    with pytest.raises(trim.TrimError):
        trim.figures_from_reads(steps, read_a[:-1], read_b[:-1])
    with pytest.raises(trim.TrimError):
        trim.reads(np.zeros(10), np.zeros(10), steps)


def test_unread_end_code_fails():
    codes = [code for code in trim.CODES if code != 255]
    with pytest.raises(trim.TrimError):
        trim.figures_from_reads(*synthetic(codes=codes))


def test_falling_codes_fail():
    with pytest.raises(trim.TrimError):
        trim.figures_from_reads(*synthetic(codes=tuple(reversed(trim.CODES))))


@pytest.mark.parametrize("name", ["trim_wave_garbled.dat", "trim_wave_header_only.dat", "no_such_file.dat"])
def test_garbled_waves_fail(name):
    with pytest.raises(measure.MeasureError):
        trim.read_wrdata(CASES / name)


def test_wave_without_data_b_fails():
    waves = trim.read_wrdata(CASES / "trim_wave_no_data_b.dat")
    with pytest.raises(measure.MeasureError):
        trim.evaluate(waves, 0.7)


# ------------------------------------------------------------------------------------------
# edges
# ------------------------------------------------------------------------------------------
def square_waves(delays_ps, count, extra_rise=None):
    """Clock and one input on a 0.1 ps grid, the input rising delays_ps after each clock rise."""
    step = 0.1 * PS
    time = np.arange(0, (count + 1) * trim.PERIOD, step)
    clock = np.where(np.mod(time, trim.PERIOD) >= trim.PERIOD / 2, 0.7, 0.0)
    signal = np.zeros_like(time)
    for index in range(count):
        start = (index + 0.5) * trim.PERIOD + delays_ps[index] * PS
        signal[(time >= start) & (time < start + 60 * PS)] = 0.7
    if extra_rise is not None:
        signal[(time >= extra_rise) & (time < extra_rise + 5 * PS)] = 0.7
    return time, clock, signal


def test_known_delays():
    delays = [40.0, 55.0, 70.0, 45.0]
    time, clock, signal = square_waves(delays, 4)
    found = trim.launch_delays(time, clock, signal, 4, 0.35) / PS
    assert found == pytest.approx(delays, abs=0.2)


def test_missing_edge_fails():
    time, clock, signal = square_waves([40.0, 55.0, 70.0, 45.0], 4)
    signal[(time > 1.5 * trim.PERIOD) & (time < 2.5 * trim.PERIOD)] = 0.0
    with pytest.raises(trim.TrimError):
        trim.launch_delays(time, clock, signal, 4, 0.35)


def test_second_edge_in_a_period_fails():
    time, clock, signal = square_waves([40.0, 55.0, 70.0, 45.0], 4, extra_rise=2.5 * trim.PERIOD + 140 * PS)
    with pytest.raises(trim.TrimError):
        trim.launch_delays(time, clock, signal, 4, 0.35)


# ------------------------------------------------------------------------------------------
# netlist and command
# ------------------------------------------------------------------------------------------
def test_codes_follow_the_schedule():
    text, stop = trim.netlist("* header", "* cells", (0, 128, 255))
    assert stop > 0 and "lrx_half" in text and "set num_threads=1" in text
    line = next(entry for entry in text.splitlines() if entry.startswith("vatrim7 "))
    values = [entry.strip("{}").split("*")[0] for entry in line.split("pwl(")[1].rstrip(")").split()[1::2]]
    # mid code for the gain steps, then 0, 128 and 255
    assert values == ["1", "1", "1", "1", "1", "1", "0", "0", "1", "1", "1"]


def test_every_eighth_code_and_both_sides_of_each_carry():
    assert len(trim.CODES) == 64
    assert {0, 7, 8, 127, 128, 247, 248, 255} <= set(trim.CODES)


def test_missing_signoff_header_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nokit_header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nokit_netlist.sp"))
    assert trim.main(["--workdir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
