# ------------------------------------------------------------------------------------------
# test_channel.py   channel model, realisation and pulse check
# ------------------------------------------------------------------------------------------
import re

import numpy as np
import pytest
import skrf

from lifelinerx import channel


def gaussian(times, centre, width):
    return np.exp(-0.5 * ((times - centre) / width) ** 2)


# ------------------------------------------------------------------------------------------
# line model
# ------------------------------------------------------------------------------------------
def test_pair_is_100_ohm():
    assert channel.differential_impedance() == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("name", ["short", "long"])
def test_loss_at_6ghz_in_window(name):
    target = channel.get(name).loss_db
    length = channel.solve_length(target)
    assert channel.insertion_loss(length)[0] == pytest.approx(target, abs=channel.TOLERANCE_DB)


def test_low_frequency_transfer_is_the_series_resistance():
    length = 0.5
    geometry = channel.GEOMETRY
    resistance = geometry.resistivity / (geometry.width * geometry.thickness) * length
    sdd21 = channel.responses(np.array([1e3]), length)["sdd21"][0]
    assert abs(sdd21) == pytest.approx(200 / (200 + 2 * resistance), rel=1e-4)


def test_next_arrives_at_once_and_fext_after_the_delay():
    length = channel.solve_length(4.0)
    delay = channel.realise(channel.get("short")).delay
    times = np.arange(0, 6e-9, channel.STEP)
    found = {key: channel.pulse_from_sdd21(lambda f: channel.responses(f, length)[key], times)
             for key in ("next", "fext")}
    assert times[np.argmax(np.abs(found["next"]))] < delay / 2
    assert times[np.argmax(np.abs(found["fext"]))] == pytest.approx(delay, abs=0.2e-9)


def test_fit_matches_the_line():
    model = channel.realise(channel.get("short"))
    f = np.linspace(10e6, 30e9, 300)
    exact = skrf.network.y2s(channel.y_matrix(f, model.length), channel.Z_PORT)
    fitted = skrf.network.y2s(channel.realised_y_matrix(f, model), channel.Z_PORT)
    assert np.max(np.abs(exact - fitted)) < 2e-3


def test_garbled_length_raises():
    with pytest.raises(ValueError):
        channel.insertion_loss(-0.1)
    with pytest.raises(ValueError):
        channel.y_matrix(np.array([1e9]), float("nan"))
    with pytest.raises(ValueError):
        channel.solve_length(-4.0)
    with pytest.raises(KeyError):
        channel.get("medium")


# ------------------------------------------------------------------------------------------
# pulse comparison
# ------------------------------------------------------------------------------------------
def test_deviation_known_answers():
    times = np.arange(0, 2e-9, channel.STEP)
    reference = 0.3 * gaussian(times, 0.5e-9, 30e-12)
    bump = 0.003 * gaussian(times, 1.2e-9, 30e-12)
    assert channel.deviation_pct(reference, reference) == pytest.approx(0.0, abs=1e-9)
    assert channel.deviation_pct(reference + bump, reference) == pytest.approx(1.0, rel=1e-3)
    assert channel.deviation_pct(reference / 2, reference) == pytest.approx(50.0, rel=1e-3)
    shifted = 0.3 * gaussian(times, 0.5e-9 + channel.UI, 30e-12)
    assert channel.deviation_pct(shifted, reference) > 90


def test_deviation_rejects_garbled_waveforms():
    wave = np.ones(10)
    with pytest.raises(ValueError):
        channel.deviation_pct(wave, np.ones(9))
    with pytest.raises(ValueError):
        channel.deviation_pct(wave, np.zeros(10))
    with pytest.raises(ValueError):
        channel.deviation_pct(np.r_[wave[:-1], np.nan], wave)


def test_worst_in_both_orders():
    assert channel.worst({"short": 0.4, "long": 1.5}) == ("long", 1.5)
    assert channel.worst({"long": 1.5, "short": 0.4}) == ("long", 1.5)
    assert channel.worst({"long": 0.4, "short": 1.5}) == ("short", 1.5)
    with pytest.raises(ValueError):
        channel.worst({})


def test_missing_subcircuit_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.bench_netlist({"short": tmp_path / "lrx_chan_short.sp"})


# ------------------------------------------------------------------------------------------
# realisation in ngspice
# ------------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    cells = {item.name: item.path for item in channel.CHANNELS}
    return channel.run_bench(cells, tmp_path_factory.mktemp("pulse"))


def test_pulse_check_passes(simulated):
    times, waves, _ = simulated
    lengths = {item.name: channel.solve_length(item.loss_db) for item in channel.CHANNELS}
    deviations = channel.pulse_deviations(times, waves, lengths)
    assert set(deviations) == {"short", "long"}
    assert channel.worst(deviations)[1] < channel.PULSE_LIMIT_PCT

    halved = {name: wave / 2 for name, wave in waves.items()}
    for value in channel.pulse_deviations(times, halved, lengths).values():
        assert value == pytest.approx(50.0, abs=channel.PULSE_LIMIT_PCT)


def test_pulse_check_fails_with_delay_one_ui_late(tmp_path):
    text = channel.get("short").path.read_text()
    late = re.sub(r"td=([0-9.eE+-]+)", lambda m: f"td={float(m.group(1)) + channel.UI:.10g}", text)
    assert late != text
    wrong = tmp_path / "lrx_chan_short.sp"
    wrong.write_text(late)
    deviations, _ = channel.pulse_check({"short": wrong}, tmp_path / "run")
    assert deviations["short"] > 50
