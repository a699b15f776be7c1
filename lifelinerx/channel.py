# ------------------------------------------------------------------------------------------
# channel.py   coupled stripline channels and their ngspice models
# ------------------------------------------------------------------------------------------
import argparse
import os
import resource
import subprocess
import sys
import tempfile
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq
from scipy.special import ellipk
from skrf.vectorFitting import VectorFitting

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_DIR = ROOT / "spice" / "channels"
PLOT = ROOT / "doc" / "channel_loss.png"
COMMAND = "python3 -m lifelinerx.channel"

C0 = 299792458.0
MU0 = 4e-7 * np.pi
EPS0 = 1.0 / (MU0 * C0 ** 2)

UI = 1.0 / 12e9
F_MARK = 6e9
Z_PORT = 50.0
TOLERANCE_DB = 0.2
PULSE_LIMIT_PCT = 2.0


# ------------------------------------------------------------------------------------------
# Cross-section
# ------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Stripline:
    """Three edge-coupled pairs centred between two planes in one dielectric.

    The width gives 100 ohm differential at 1 GHz. Capacitances come from Cohn's
    zero-thickness formulas for an edge-coupled pair, applied to each neighbouring couple of
    strips, and couplings beyond the nearest neighbour are left out of C. The thickness sets
    the resistance only. The planes are taken as lossless.
    """
    width: float = 134.1e-6          # trace width
    spacing: float = 150e-6          # edge gap inside a pair
    pair_gap: float = 200e-6         # edge gap between neighbouring pairs
    height: float = 131.25e-6        # dielectric, trace to each plane
    thickness: float = 17.5e-6       # half-ounce copper
    er: float = 3.7                  # at f_ref
    tan_delta: float = 0.01          # at f_ref
    f_ref: float = 1e9
    resistivity: float = 1.72e-8
    debye_low: float = 1e4           # Djordjevic-Sarkar band edges
    debye_high: float = 1e12

    @property
    def planes(self):
        return 2 * self.height + self.thickness


GEOMETRY = Stripline()

# Strips across the board are nxt_p, nxt_n, victim p, victim n, fxt_p, fxt_n. These are
# their node names at the transmitter end and at the receiver end.
NODES_TX = ("nxa_p", "nxa_n", "tx_p", "tx_n", "fxt_p", "fxt_n")
NODES_RX = ("nxt_p", "nxt_n", "rx_p", "rx_n", "fxb_p", "fxb_n")
PORTS = ("tx_p", "tx_n", "rx_p", "rx_n", "nxt_p", "nxt_n", "fxt_p", "fxt_n")
TERMINATED = ("nxa_p", "nxa_n", "fxb_p", "fxb_n")


def _elliptic_ratio(k):
    return ellipk(1.0 - k * k) / ellipk(k * k)


def pair_capacitance(width, gap, planes):
    """Even- and odd-mode capacitance per line of a zero-thickness pair in vacuum (F/m)."""
    if width <= 0 or gap <= 0 or planes <= 0:
        raise ValueError("stripline dimensions must be positive")
    a = np.tanh(np.pi * width / (2 * planes))
    b = np.tanh(np.pi * (width + gap) / (2 * planes))
    z_even = 30 * np.pi * _elliptic_ratio(a * b)
    z_odd = 30 * np.pi * _elliptic_ratio(a / b)
    return 1 / (C0 * z_even), 1 / (C0 * z_odd)


def capacitance_matrix(geometry=GEOMETRY):
    """Maxwell capacitance matrix of the six strips in vacuum (F/m)."""
    c_even, c_odd = pair_capacitance(geometry.width, geometry.spacing, geometry.planes)
    c_even_gap, c_odd_gap = pair_capacitance(geometry.width, geometry.pair_gap, geometry.planes)
    mutual = [(c_odd - c_even) / 2, (c_odd_gap - c_even_gap) / 2] * 2 + [(c_odd - c_even) / 2]
    matrix = np.diag(np.full(6, c_even))
    for i, value in enumerate(mutual):
        matrix[i, i] += value
        matrix[i + 1, i + 1] += value
        matrix[i, i + 1] = matrix[i + 1, i] = -value
    return matrix


def differential_impedance(geometry=GEOMETRY):
    _, c_odd = pair_capacitance(geometry.width, geometry.spacing, geometry.planes)
    return 2 / (C0 * np.sqrt(geometry.er) * c_odd)


def permittivity(f, geometry=GEOMETRY):
    """Complex relative permittivity, wideband Debye (Djordjevic-Sarkar) fitted at f_ref."""
    w1 = 2 * np.pi * geometry.debye_low
    w2 = 2 * np.pi * geometry.debye_high
    span = np.log(w2 / w1)
    shape_ref = np.log((w2 + 2j * np.pi * geometry.f_ref) / (w1 + 2j * np.pi * geometry.f_ref)) / span
    delta = -geometry.er * geometry.tan_delta / shape_ref.imag
    eps_inf = geometry.er - delta * shape_ref.real
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return eps_inf + delta * np.log((w2 + 1j * omega) / (w1 + 1j * omega)) / span


def internal_impedance(f, geometry=GEOMETRY):
    """Series impedance of one strip, DC resistance rising into the skin effect (ohm/m).

    Rdc*sqrt(1 + j*f/f_skin) is causal, and its real part and internal reactance both grow
    as sqrt(f) at high frequency, where the current flows in one skin depth around the strip.
    """
    rdc = geometry.resistivity / (geometry.width * geometry.thickness)
    perimeter = 2 * (geometry.width + geometry.thickness)
    w_skin = (rdc * perimeter) ** 2 / (MU0 * geometry.resistivity)
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return rdc * np.sqrt(1 + 1j * omega / w_skin)


# ------------------------------------------------------------------------------------------
# Modes and S-parameters
# ------------------------------------------------------------------------------------------
def modes(geometry=GEOMETRY):
    """Modal transform and vacuum capacitance of each mode.

    The medium is homogeneous and the strips are alike, so L = mu0*eps0*inv(C0), and R, G
    are scalar multiples of the unit and of C0. One real orthogonal transform then
    decouples the line at every frequency.
    """
    values, vectors = np.linalg.eigh(capacitance_matrix(geometry))
    return vectors, values


def modal_line(f, geometry=GEOMETRY):
    """Characteristic admittance and propagation constant per metre of each mode."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    _, cap = modes(geometry)
    omega = 2 * np.pi * f[:, None]
    series = internal_impedance(f, geometry)[:, None] + 1j * omega * MU0 * EPS0 / cap[None, :]
    shunt = 1j * omega * permittivity(f, geometry)[:, None] * cap[None, :]
    return np.sqrt(shunt / series), np.sqrt(series * shunt)


def check_length(length):
    if not np.isfinite(length) or length <= 0:
        raise ValueError(f"channel length must be positive, got {length!r}")


def line_matrix(transform, y_self, y_cross):
    """Twelve-port admittance from modal self and transfer admittances."""
    rotate = lambda d: np.einsum("ik,fk,jk->fij", transform, d, transform)
    top = np.concatenate([rotate(y_self), rotate(y_cross)], axis=2)
    bottom = np.concatenate([rotate(y_cross), rotate(y_self)], axis=2)
    return np.concatenate([top, bottom], axis=1)


def y_matrix(f, length, geometry=GEOMETRY):
    """Admittance matrix of the line, transmitter-end conductors first, then receiver end."""
    check_length(length)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    vectors, _ = modes(geometry)
    admittance, gamma = modal_line(f, geometry)
    theta = gamma * length
    return line_matrix(vectors, admittance / np.tanh(theta), -admittance / np.sinh(theta))


def network(f, length, geometry=GEOMETRY):
    """Single-ended S-parameters at the subcircuit's eight ports, 50 ohm each.

    The four undriven aggressor ends sit on 50 ohm, which is the reference, so they are
    simply dropped from the twelve-port.
    """
    ends = NODES_TX + NODES_RX
    full = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                        s=skrf.network.y2s(y_matrix(f, length, geometry), Z_PORT), z0=Z_PORT)
    keep = [ends.index(name) for name in PORTS]
    return skrf.network.subnetwork(full, keep)


def mixed_mode(f, length, geometry=GEOMETRY):
    """Mixed-mode network with differential ports tx, rx, nxt and fxt (0 to 3)."""
    mixed = network(f, length, geometry)
    mixed.se2gmm(p=4)
    return mixed


def responses(f, length, geometry=GEOMETRY):
    """Sdd21, NEXT and FEXT at the victim's receiver end."""
    s = mixed_mode(f, length, geometry).s
    return {"sdd21": s[:, 1, 0], "next": s[:, 1, 2], "fext": s[:, 1, 3]}


def db(value):
    return 20 * np.log10(np.abs(value))


def insertion_loss(length, f=F_MARK, geometry=GEOMETRY):
    return -db(responses(np.atleast_1d(f), length, geometry)["sdd21"])


def solve_length(loss_db, geometry=GEOMETRY):
    """Length that gives the victim's differential insertion loss at 6 GHz."""
    if not 0 < loss_db < 60:
        raise ValueError(f"target loss out of range: {loss_db!r}")
    return brentq(lambda x: insertion_loss(x, geometry=geometry)[0] - loss_db, 1e-3, 5.0, xtol=1e-7)


@dataclass(frozen=True)
class Channel:
    name: str
    loss_db: float

    @property
    def cell(self):
        return f"lrx_chan_{self.name}"

    @property
    def path(self):
        return CHANNEL_DIR / f"{self.cell}.sp"


CHANNELS = (Channel("short", 4.0), Channel("long", 14.0))


def get(name):
    for channel in CHANNELS:
        if channel.name == name:
            return channel
    raise KeyError(f"unknown channel {name!r}")


# ------------------------------------------------------------------------------------------
# Realisation: method of characteristics per mode
# ------------------------------------------------------------------------------------------
# The fit starts at 100 kHz because the admittance goes as sqrt(f) towards DC. Below that
# the model's S drifts by up to 2 % (long channel, 1 kHz), which the AC-coupled pad ignores.
FIT_POINTS = np.concatenate([np.geomspace(1e5, 2e9, 120, endpoint=False), np.linspace(2e9, 50e9, 150)])
ADMITTANCE_POLES = (8, 0)
PROPAGATION_POLES = (2, 6)
Z_SCALE = 50.0


@dataclass
class Rational:
    poles: np.ndarray
    residues: np.ndarray
    constant: float

    def __call__(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        value = np.full(s.shape, self.constant, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            value += residue / (s - pole)
            if pole.imag != 0:
                value += np.conj(residue) / (s - np.conj(pole))
        return value


@dataclass
class Realisation:
    channel: str
    length: float
    delay: float
    transform: np.ndarray
    admittance: list
    propagation: list


def vector_fit(f, data, real, complex_pairs, constant):
    sample = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=data[:, None, None])
    fitter = VectorFitting(sample)

    # The passivity warning is silenced because the data are not S-parameters.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=real, n_poles_cmplx=complex_pairs, init_pole_spacing="log",
                          fit_constant=constant, enforce_dc=False)
    return Rational(np.asarray(fitter.poles), np.asarray(fitter.residues[0]),
                    float(np.real(fitter.constant_coeff[0])))


def realise(channel, geometry=GEOMETRY):
    """Fit each mode's admittance and delay-free propagation with a rational function.

    The delay taken out is the one at the Debye model's infinite-frequency permittivity, so
    the remainder is minimum phase and fits with few poles.
    """
    length = solve_length(channel.loss_db, geometry)
    eps_high = permittivity(1e15, geometry).real
    delay = length * np.sqrt(MU0 * EPS0 * eps_high)
    transform, _ = modes(geometry)
    f = FIT_POINTS
    admittance, gamma = modal_line(f, geometry)
    fits_admittance, fits_propagation = [], []
    for k in range(6):
        propagation = np.exp(-gamma[:, k] * length + 2j * np.pi * f * delay)
        fits_admittance.append(vector_fit(f, Z_SCALE * admittance[:, k], *ADMITTANCE_POLES, True))
        fits_propagation.append(vector_fit(f, propagation, *PROPAGATION_POLES, False))
    return Realisation(channel.name, length, delay, transform, fits_admittance, fits_propagation)


def realised_y_matrix(f, model):
    """Admittance matrix of the fitted model, for checks against y_matrix."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    admittance = np.stack([fit(f) for fit in model.admittance], axis=1) / Z_SCALE
    wave = np.stack([fit(f) for fit in model.propagation], axis=1) \
        * np.exp(-2j * np.pi * f * model.delay)[:, None]
    y_self = admittance * (1 + wave ** 2) / (1 - wave ** 2)
    y_cross = -2 * admittance * wave / (1 - wave ** 2)
    return line_matrix(model.transform, y_self, y_cross)


# ------------------------------------------------------------------------------------------
# Pulse reference
# ------------------------------------------------------------------------------------------
PULSE_EDGE = 25e-12              # 0 to 100 %, so 15 ps from 20 to 80 %
PULSE_START = 100e-12
PULSE_VOLTS = 1.0                # open-circuit differential
STOP = 30e-9
STEP = 1e-12
FFT_SPAN = 64e-9
FFT_MAX = 100e9


def pulse_spectrum(f):
    """Open-circuit differential source: a 1 UI trapezoid with linear edges."""
    f = np.asarray(f, dtype=float)
    shift = np.exp(-2j * np.pi * f * (PULSE_START + (UI + PULSE_EDGE) / 2))
    return PULSE_VOLTS * UI * np.sinc(f * UI) * np.sinc(f * PULSE_EDGE) * shift


def pulse_from_sdd21(sdd21_of_f, times):
    """Received differential voltage for the 1 UI pulse, by inverse FFT of Sdd21.

    A matched 100 ohm source launches half of its open-circuit voltage, so the received
    spectrum is Sdd21 times half the source spectrum.
    """
    count = int(round(FFT_SPAN * FFT_MAX))
    f = np.arange(count + 1) / FFT_SPAN
    probe = f.copy()
    probe[0] = 1e3
    spectrum = sdd21_of_f(probe) * pulse_spectrum(f) / 2
    points = int(round(FFT_SPAN / STEP))
    wave = np.fft.irfft(spectrum, n=points) * points / FFT_SPAN
    grid = np.arange(points) * STEP
    return np.interp(times, grid, wave)


def reference_pulse(length, times, geometry=GEOMETRY):
    return pulse_from_sdd21(lambda f: responses(f, length, geometry)["sdd21"], times)


def deviation_pct(simulated, reference):
    """Worst difference between two waveforms on one time grid, in percent of the reference peak."""
    simulated = np.asarray(simulated, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if simulated.shape != reference.shape or simulated.size < 2:
        raise ValueError("waveforms must be non-empty and of equal length")
    if not (np.all(np.isfinite(simulated)) and np.all(np.isfinite(reference))):
        raise ValueError("waveform holds a non-finite value")
    peak = np.max(np.abs(reference))
    if peak <= 0:
        raise ValueError("reference waveform is zero")
    return 100 * np.max(np.abs(simulated - reference)) / peak


# ------------------------------------------------------------------------------------------
# ngspice subcircuit
# ------------------------------------------------------------------------------------------
def _number(value):
    return f"{value:.10g}"


def _rational_lines(fit, source, target, prefix):
    """State-space realisation of one fitted function, from a voltage node to a voltage node.

    Each state is scaled by its pole magnitude, so every node stays near the level of its
    input and the capacitors hold 1/|p|. Node target sits on 1 ohm and sums the outputs.
    """
    lines = [f"r{prefix} {target} 0 1"]
    if fit.constant != 0:
        lines.append(f"g{prefix}d 0 {target} {source} 0 {_number(fit.constant)}")
    for i, (pole, residue) in enumerate(zip(fit.poles, fit.residues)):
        size = abs(pole)
        cap = _number(1 / size)
        if pole.imag == 0:
            state = f"{prefix}s{i}"
            lines += [f"c{state} {state} 0 {cap}",
                      f"r{state} {state} 0 1",
                      f"g{state}i 0 {state} {source} 0 1",
                      f"g{state}o 0 {target} {state} 0 {_number(residue.real / size)}"]
            continue
        real, imag = f"{prefix}s{i}a", f"{prefix}s{i}b"
        turn = pole.imag / size
        lines += [f"c{real} {real} 0 {cap}",
                  f"r{real} {real} 0 {_number(size / -pole.real)}",
                  f"g{real}i 0 {real} {source} 0 2",
                  f"g{real}x 0 {real} {imag} 0 {_number(turn)}",
                  f"c{imag} {imag} 0 {cap}",
                  f"r{imag} {imag} 0 {_number(size / -pole.real)}",
                  f"g{imag}x 0 {imag} {real} 0 {_number(-turn)}",
                  f"g{real}o 0 {target} {real} 0 {_number(residue.real / size)}",
                  f"g{imag}o 0 {target} {imag} 0 {_number(residue.imag / size)}"]
    return lines


def subcircuit(model, channel):
    """ngspice text of one channel.

    Each mode is a method-of-characteristics line: at each end its characteristic admittance,
    and a source for the wave arriving from the other end, which is the outgoing wave
    2*Yc*v - u delayed by a matched lossless T line and shaped by the fitted propagation.
    Currents are carried as voltages scaled by Z_SCALE.
    """
    ends = {"t": NODES_TX, "r": NODES_RX}
    other = {"t": "r", "r": "t"}
    rule = "* " + "-" * 90
    lines = [f"* Generated by {COMMAND} (do not edit)",
             rule,
             f"* {channel.cell}.sp   {channel.name} stripline channel, {channel.loss_db:.1f} dB at 6 GHz",
             rule,
             f".subckt {channel.cell} {' '.join(PORTS)}",
             "",
             "* A bench model outside the receiver. It holds linear controlled sources and unscaled",
             "* R and C, and it does not move with the corners.",
             f"* length {model.length * 1e3:.2f} mm, delay {model.delay * 1e9:.4f} ns taken out of each mode",
             "",
             "* aggressor far ends"]
    lines += [f"r{node} {node} 0 {_number(Z_PORT)}" for node in TERMINATED]

    for k in range(6):
        column = model.transform[:, k]
        lines += ["", rule, f"* mode {k}", rule]
        for end, nodes in ends.items():
            tag = f"{k}{end}"
            lines += ["", f"* modal voltage, end {end}", f"rvm{tag} vm{tag} 0 1"]
            lines += [f"gvm{tag}_{j} 0 vm{tag} {node} 0 {_number(column[j])}"
                      for j, node in enumerate(nodes)]

            lines += ["", f"* admittance, end {end}"]
            lines += _rational_lines(model.admittance[k], f"vm{tag}", f"ya{tag}", f"ya{tag}")

            lines += ["", f"* port current and outgoing wave, end {end}",
                      f"rim{tag} im{tag} 0 1",
                      f"gim{tag}a 0 im{tag} ya{tag} 0 1",
                      f"gim{tag}u 0 im{tag} u{tag} 0 -1",
                      f"rwo{tag} wo{tag} 0 1",
                      f"gwo{tag}a 0 wo{tag} ya{tag} 0 2",
                      f"gwo{tag}u 0 wo{tag} u{tag} 0 -1"]
            lines += [f"gin{tag}_{j} {node} 0 im{tag} 0 {_number(column[j] / Z_SCALE)}"
                      for j, node in enumerate(nodes)]

            far = f"{k}{other[end]}"
            lines += ["", f"* delay and propagation, end {end} to end {other[end]}",
                      f"ed{tag} dl{tag} 0 wo{tag} 0 1",
                      f"td{tag} dl{tag} 0 ar{far} 0 z0=50 td={_number(model.delay)} rel=10",
                      f"rar{far} ar{far} 0 50"]
            lines += _rational_lines(model.propagation[k], f"ar{far}", f"u{far}", f"pr{far}")

    lines += ["", f".ends {channel.cell}", ""]
    return "\n".join(lines)


def write_subcircuit(model, channel, path=None):
    path = Path(path or channel.path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit(model, channel))
    return path


# ------------------------------------------------------------------------------------------
# Pulse check in ngspice
# ------------------------------------------------------------------------------------------
def bench_netlist(cells, stop=STOP):
    """Transient deck driving a 1 UI differential pulse through each channel file.

    cells maps a channel name to its subcircuit file. Every end of every channel sits on
    50 ohm per side.
    """
    edge = PULSE_START + PULSE_EDGE
    fall = PULSE_START + UI
    half = PULSE_VOLTS / 2
    lines = ["* channel pulse check", "* " + "-" * 90]
    for name, path in cells.items():
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"channel subcircuit not found: {path}")
        lines.append(f".include {path.resolve()}")
    for name in cells:
        cell = get(name).cell
        lines += ["", f"* {name} channel"]
        for side, sign in (("p", 1), ("n", -1)):
            level = _number(sign * half)
            lines += [f"v{name}_{side} {name}_src_{side} 0 pwl(0 0 {_number(PULSE_START)} 0 "
                      f"{_number(edge)} {level} {_number(fall)} {level} {_number(fall + PULSE_EDGE)} 0)",
                      f"r{name}_src_{side} {name}_src_{side} {name}_tx_{side} {_number(Z_PORT)}"]
        lines.append(f"x{name} " + " ".join(f"{name}_{port}" for port in PORTS) + f" {cell}")
        lines += [f"r{name}_{port} {name}_{port} 0 {_number(Z_PORT)}" for port in PORTS[2:]]
    probes = " ".join(f"v({name}_rx_p,{name}_rx_n)" for name in cells)
    lines += ["", f".tran {_number(STEP)} {_number(stop)} 0 {_number(STEP)}",
              ".control", "set num_threads=1", "run", "set wr_singlescale",
              f"wrdata pulse.txt {probes}", "echo pulse_check_done", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_bench(cells, workdir, stop=STOP):
    """Run the pulse deck once and return times, received waveforms and CPU seconds."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "chan.sp"
    deck.write_text(bench_netlist(cells, stop))
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    result_file = workdir / "pulse.txt"
    result_file.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(workdir / "chan.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (workdir / "chan.log").read_text(errors="replace")
    if status.returncode != 0 or "pulse_check_done" not in text or not result_file.is_file():
        raise RuntimeError(f"ngspice pulse run failed; see {workdir / 'chan.log'}")
    data = np.loadtxt(result_file, ndmin=2)
    if data.shape[1] != len(cells) + 1 or abs(data[-1, 0] - stop) > 2 * STEP:
        raise RuntimeError(f"ngspice pulse run ended early; see {workdir / 'chan.log'}")
    times = data[:, 0]
    waves = {name: data[:, i + 1] for i, name in enumerate(cells)}
    return times, waves, cpu


def pulse_deviations(times, waves, lengths, geometry=GEOMETRY):
    """Worst deviation of each simulated pulse from its S21 reference, in % of peak."""
    grid = np.arange(0.0, times[-1], STEP)
    result = {}
    for name, wave in waves.items():
        reference = reference_pulse(lengths[name], grid, geometry)
        result[name] = deviation_pct(np.interp(grid, times, wave), reference)
    return result


def pulse_check(cells, workdir, geometry=GEOMETRY):
    """Simulate the given channel files and compare each pulse with its S21 reference.

    Returns the deviation of each channel in % of peak and the CPU seconds of the run.
    """
    lengths = {name: solve_length(get(name).loss_db, geometry) for name in cells}
    times, waves, cpu = run_bench(cells, workdir)
    return pulse_deviations(times, waves, lengths, geometry), cpu


def worst(deviations):
    """Name and value of the largest deviation."""
    if not deviations:
        raise ValueError("no deviations to compare")
    name = max(deviations, key=lambda key: deviations[key])
    return name, deviations[name]


# ------------------------------------------------------------------------------------------
# Plot and command
# ------------------------------------------------------------------------------------------
def plot(lengths, path=PLOT, geometry=GEOMETRY):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    f = np.linspace(10e6, 20e9, 2000)
    figure, axes = pyplot.subplots(figsize=(7, 4.5), dpi=100)
    colours = {"short": "tab:blue", "long": "tab:red"}
    for name, length in lengths.items():
        found = responses(f, length, geometry)
        colour = colours.get(name, "black")
        axes.plot(f / 1e9, db(found["sdd21"]), color=colour, label=f"{name} Sdd21")
        axes.plot(f / 1e9, db(found["next"]), color=colour, linestyle="--", linewidth=0.6,
                  label=f"{name} NEXT")
        axes.plot(f / 1e9, db(found["fext"]), color=colour, linestyle=":", label=f"{name} FEXT")
    axes.axvline(F_MARK / 1e9, color="grey", linewidth=0.8)
    axes.text(F_MARK / 1e9 + 0.2, -86, "6 GHz", color="grey")
    axes.set_xlim(0, 20)
    axes.set_ylim(-90, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title(f"LifelineRx channels, victim at the receiver end ({COMMAND})", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, ncol=2, loc="lower right")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the channel models and check their pulses")
    parser.add_argument("--workdir", default=None, help="folder for the ngspice runs")
    args = parser.parse_args(argv)

    failed = []
    lengths = {}
    with tempfile.TemporaryDirectory(prefix="lrx_channel_") as scratch:
        workdir = Path(args.workdir or scratch)
        for channel in CHANNELS:
            model = realise(channel)
            lengths[channel.name] = model.length
            path = write_subcircuit(model, channel)

            found = responses(np.array([F_MARK]), model.length)
            loss = -db(found["sdd21"][0])
            deviations, cpu = pulse_check({channel.name: path}, workdir / channel.name)
            deviation = deviations[channel.name]

            prefix = f"chan_{channel.name}"
            print(f"{prefix}.il_6g_db = {loss:.3f}")
            print(f"{prefix}.length_mm = {model.length * 1e3:.2f}")
            print(f"{prefix}.next_6g_db = {db(found['next'][0]):.2f}")
            print(f"{prefix}.fext_6g_db = {db(found['fext'][0]):.2f}")
            print(f"{prefix}.pulse_dev_pct = {deviation:.3f}")
            print(f"{prefix}.tran_cpu_s = {cpu:.2f}")

            if abs(loss - channel.loss_db) > TOLERANCE_DB:
                failed.append(f"{channel.name}: loss {loss:.3f} dB outside {channel.loss_db} +-{TOLERANCE_DB}")
            if deviation > PULSE_LIMIT_PCT:
                failed.append(f"{channel.name}: pulse deviation {deviation:.3f} % over {PULSE_LIMIT_PCT} %")

    plot(lengths)
    for line in failed:
        print(f"FAIL {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
