# ------------------------------------------------------------------------------------------
# test_flop.py   known answers for the flip-flop setup and hold bench
# ------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lifelinerx import flop, measure
from lifelinerx import slice as slicebench

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
PS = 1e-12
CLOCK_PIN = 20 * PS
DATA_PIN = 10 * PS


def steps(moves, first, ramp=4 * PS):
    """PWL points of a rail-to-rail signal that flips at each move time."""
    points, level = [(0.0, first)], first
    for moment in moves:
        points += [(moment - ramp / 2, level), (moment + ramp / 2, VDD - level)]
        level = VDD - level
    return points


def ideal_waves(setup, hold):
    """Waves of an ideal flip-flop with setup and hold given per data polarity, in ps."""
    tests = flop.schedule()
    clock_rises = [flop.edge_time(edge) + CLOCK_PIN for edge in range(tests[-1][2] + 3)]
    clock_moves = sorted(clock_rises + [rise + flop.PERIOD / 2 for rise in clock_rises])
    data_moves, q_moves, held, old = [], [], 0, 0
    by_edge = {edge: (kind, offset) for kind, offset, edge in tests}
    for edge, rise in enumerate(clock_rises):
        if edge in by_edge:
            kind, offset = by_edge[edge]
            move = flop.change_time(kind, offset, edge) + DATA_PIN
            data_moves.append(move)
            new = 1 - old
            polarity = "rise" if new else "fall"
            if kind == "setup":
                captured = new if (rise - move) >= setup[polarity] * PS - 1e-15 else old
            else:
                captured = old if (move - rise) >= hold[polarity] * PS - 1e-15 else new
            old = new
        else:
            captured = old
        if captured != held:
            q_moves.append(rise + 10 * PS)
            held = captured
    signals = {"v(ck)": steps(clock_moves, 0.0), "v(d)": steps(data_moves, 0.0), "v(q)": steps(q_moves, 0.0)}
    time = np.unique(np.concatenate([[t for t, _ in points] for points in signals.values()]))
    waves = {"time": time}
    for name, points in signals.items():
        waves[name] = np.interp(time, [t for t, _ in points], [v for _, v in points])
    return waves


def test_ideal_flop_known_answer():
    waves = ideal_waves({"rise": 7, "fall": 12}, {"rise": 3, "fall": -4})
    found = flop.figures_of(flop.readings(waves, VDD))
    assert found["setup_rise_ps"] == pytest.approx(7, abs=0.01)
    assert found["setup_fall_ps"] == pytest.approx(12, abs=0.01)
    assert found["hold_rise_ps"] == pytest.approx(3, abs=0.01)
    assert found["hold_fall_ps"] == pytest.approx(-4, abs=0.01)
    assert found["setup_ps"] == pytest.approx(12, abs=0.01)
    assert found["hold_ps"] == pytest.approx(3, abs=0.01)


def test_worst_polarity_in_the_other_order():
    waves = ideal_waves({"rise": 12, "fall": 7}, {"rise": -4, "fall": 3})
    found = flop.figures_of(flop.readings(waves, VDD))
    assert found["setup_ps"] == pytest.approx(12, abs=0.01)
    assert found["hold_ps"] == pytest.approx(3, abs=0.01)
    assert found["setup_rise_ps"] == pytest.approx(12, abs=0.01)
    assert found["hold_fall_ps"] == pytest.approx(3, abs=0.01)


def test_window_edge_takes_the_last_wrong_offset():
    offsets = np.array([5, 4, 3, 2, 1, 0]) * PS
    right = [True, True, False, True, False, False]
    assert flop.window_edge(offsets, right) == pytest.approx(4 * PS)


def test_window_edge_needs_both_ends():
    offsets = np.array([2, 1, 0]) * PS
    with pytest.raises(flop.FlopError):
        flop.window_edge(offsets, [True, True, True])
    with pytest.raises(flop.FlopError):
        flop.window_edge(offsets, [False, True, False])
    with pytest.raises(flop.FlopError):
        flop.window_edge([], [])


def test_missing_data_edge_fails():
    waves = ideal_waves({"rise": 7, "fall": 12}, {"rise": 3, "fall": -4})
    cut = waves["time"] < flop.edge_time(flop.schedule()[-1][2]) - flop.PERIOD / 2
    short = {name: values[cut] for name, values in waves.items()}
    with pytest.raises(flop.FlopError):
        flop.readings(short, VDD)


def test_garbled_waveform_file_fails():
    with pytest.raises(measure.MeasureError):
        slicebench.read_wrdata(ROOT / "tests" / "cases" / "wrdata_garbled.dat")


def test_missing_signoff_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nothing.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nothing.sp"))
    assert flop.main(["--workdir", str(tmp_path)]) == 1
