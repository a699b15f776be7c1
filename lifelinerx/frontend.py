# ------------------------------------------------------------------------------------------
# frontend.py   front-end linearity and headroom on both channels
# ------------------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lifelinerx import corner as corners
from lifelinerx import isi, lane, measure, pattern, spice

ROOT = corners.ROOT
UI = lane.UI
CHANNELS = ("long", "short")
CELLS = ["lrx_term", "lrx_ctle", "lrx_tia", "lrx_vcdl", "lrx_clkbuf"]
SMALL = 0.05
SETTLE = 24
COUNT = 160
TAIL = {"long": 6.5e-9, "short": 3e-9}
MAX_STEP = 2e-12
PHASES = 32

# AC grid for the pulse responses: 31.25 MHz steps over a 32 ns window
AC_STEP = 31.25e6
AC_POINTS = 1600

# slice sweep: one vrx level a clock period, both signs
SWEEP_MV = np.arange(-600, 601, 25)
SWEEP_SETTLE = 2

# static sweep of CTLE and TIA from the CTLE input. The chain is held to a 10 % loss of
# incremental gain, because a 17 % loss at the largest sample already moved the fitted cursors
# by 4.9 % at tt.
CHAIN_MV = np.arange(-150, 151, 5)
CHAIN_LOSS = 0.1

# pair and current-source devices of the front end (the tails are resistors). The TIA's
# common-mode loads are self-biased inverters at the trip point, neither pair nor source, and
# are not listed:
# (label, drain, source, instance), drain and source as the device conducts
HEADROOM = [
    ("ctle.nip", "ctle_p", "xctle.sp", "xctle.nip"),
    ("ctle.nin", "ctle_n", "xctle.sn", "xctle.nin"),
    ("tia.nsa", "xtia.ma", "xtia.stl", "xtia.nsa"),
    ("tia.nsb", "xtia.vbleed", "xtia.stl", "xtia.nsb"),
    ("tia.nbp", "xtia.bsp", "ctle_p", "xtia.nbp"),
    ("tia.nbn", "xtia.bsn", "ctle_n", "xtia.nbn"),
]


class FrontEndError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------------------
def sample(time, signal, instants):
    """The signal at the given instants, linearly interpolated; every instant inside the run."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.size < 2 or signal.shape != time.shape:
        raise FrontEndError("a waveform needs a time axis and a signal of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise FrontEndError("a waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise FrontEndError("time must increase")
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise FrontEndError("a sampling instant lies outside the run")
    return np.interp(instants, time, signal)


def fit_cursors(time, signal, sent, start, delay, first=SETTLE, count=COUNT):
    """h0, h1, h2 of a sampled waveform: sample k is taken at start + k UI + delay."""
    sent = np.asarray(sent)
    if first + count > sent.size:
        raise FrontEndError("the fitted bits lie outside the sent sequence")
    instants = start + (first + np.arange(count)) * UI + delay
    values = sample(time, signal, instants)
    try:
        fitted = isi.fit(values, sent, first)
    except isi.FitError as error:
        raise FrontEndError(str(error)) from None
    return {"h0": fitted["cursor"], "h1": fitted["post"][0], "h2": fitted["post"][1],
            "offset": fitted["offset"], "residual_rms": fitted["residual_rms"]}


def best_delay(time, signal, sent, start, delays, first=SETTLE, count=COUNT):
    """The delay whose fit gives the largest cursor."""
    delays = list(delays)
    if not delays:
        raise FrontEndError("no delay to try")
    best = None
    for delay in delays:
        try:
            fitted = fit_cursors(time, signal, sent, start, delay, first, count)
        except FrontEndError:
            continue
        if best is None or fitted["h0"] > best[1]["h0"]:
            best = (delay, fitted)
    if best is None:
        raise FrontEndError("no delay gives a fit inside the run")
    return best


def scaling_error(full, small, scale):
    """Worst |h_k(full) - scale h_k(small)| over h0..h2, over scale h0(small)."""
    try:
        reference = scale * small["h0"]
        deltas = [abs(full[key] - scale * small[key]) for key in ("h0", "h1", "h2")]
    except (KeyError, TypeError):
        raise FrontEndError("a cursor set lacks h0, h1 or h2") from None
    if not np.isfinite(reference) or reference <= 0 or not np.all(np.isfinite(deltas)):
        raise FrontEndError("the scaled cursor must be positive and finite")
    return max(deltas) / reference


def headroom(time, drain, source, vdssat, start, stop):
    """Smallest Vds - Vdsat over [start, stop] (volts); drain and source as the device conducts."""
    time = np.asarray(time, dtype=float)
    drain, source, vdssat = (np.asarray(signal, dtype=float) for signal in (drain, source, vdssat))
    if time.ndim != 1 or any(signal.shape != time.shape for signal in (drain, source, vdssat)):
        raise FrontEndError("a headroom signal does not match its time axis")
    if not all(np.all(np.isfinite(signal)) for signal in (time, drain, source, vdssat)):
        raise FrontEndError("a headroom signal holds a non-finite sample")
    window = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(window) < 2:
        raise FrontEndError("the headroom window holds no samples")
    return float(np.min((drain - source - np.abs(vdssat))[window]))


def linear_range(levels_mv, delays_ps, loss=0.2):
    """Smallest |vrx| at which the incremental delay gain falls by `loss` from its value at zero.

    levels_mv must be increasing and hold zero. Returns (range_mv, small-signal gain in ps/mV).
    A curve that never falls that far returns the largest level swept.
    """
    levels = np.asarray(levels_mv, dtype=float)
    delays = np.asarray(delays_ps, dtype=float)
    if levels.ndim != 1 or levels.shape != delays.shape or levels.size < 5:
        raise FrontEndError("a slice curve needs at least five levels and one delay each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(delays))):
        raise FrontEndError("a slice curve holds a non-finite point")
    if np.any(np.diff(levels) <= 0) or not np.any(levels == 0):
        raise FrontEndError("slice levels must increase through zero")
    middle = int(np.nonzero(levels == 0)[0][0])
    if middle == 0 or middle == levels.size - 1:
        raise FrontEndError("the slice curve needs levels on both sides of zero")
    slopes = np.diff(delays) / np.diff(levels)
    centres = (levels[1:] + levels[:-1]) / 2
    small = (delays[middle + 1] - delays[middle - 1]) / (levels[middle + 1] - levels[middle - 1])
    if small == 0:
        raise FrontEndError("the slice has no gain at zero")
    limits = []
    for side in (centres > 0, centres < 0):
        order = np.argsort(np.abs(centres[side]))
        reach = np.abs(centres[side])[order]
        ratio = (slopes[side] / small)[order]
        low = np.nonzero(ratio < 1 - loss)[0]
        if not low.size:
            limits.append(float(np.max(np.abs(levels))))
        elif low[0] == 0:
            limits.append(float(reach[0]))
        else:
            k = low[0]
            share = (ratio[k - 1] - (1 - loss)) / (ratio[k - 1] - ratio[k])
            limits.append(float(reach[k - 1] + share * (reach[k] - reach[k - 1])))
    return min(limits), small


def pulse_samples(frequency, response, phase_count=PHASES, oversample=8):
    """Pulse response of the TX symbol through a transfer function, at every phase of a UI.

    response is v(out) per volt of the differential source at frequency (an even grid from one
    step up). Returns (samples[phase, k], phases in s), k counting UIs from the start of the window.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 16 or response.shape != frequency.shape:
        raise FrontEndError("a transfer function needs one value per frequency")
    step = frequency[0]
    if step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6, atol=0):
        raise FrontEndError("the frequency grid must be even and start one step up")
    spectrum = np.concatenate([[abs(response[0])], response])
    grid = np.arange(spectrum.size) * step
    edge = lane.EDGE
    symbol = UI * np.sinc(grid * UI) * np.sinc(grid * edge) * np.exp(-1j * np.pi * grid * (UI + edge))
    total = spectrum.size * oversample
    padded = np.zeros(total, dtype=complex)
    padded[:spectrum.size] = spectrum * symbol
    dt = 1 / (2 * (total - 1) * step)
    wave = np.fft.irfft(padded, n=2 * (total - 1)) / dt
    time = np.arange(wave.size) * dt
    window = 1 / step
    phases = np.arange(phase_count) * UI / phase_count
    count = int(window / UI) - 1
    samples = np.array([np.interp(phase + np.arange(count) * UI, time, wave) for phase in phases])
    return samples, phases


def dfe_eye(samples):
    """Inner eye and largest sample of each phase after ideal two-tap feedback, per unit symbol.

    The cursor is the largest sample of the best phase; taps cancel the next two samples.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] < 4:
        raise FrontEndError("pulse samples need phases by at least four UIs")
    cursor = int(np.argmax(np.max(samples, axis=0)))
    if cursor + 2 >= samples.shape[1]:
        raise FrontEndError("the cursor lies at the end of the window")
    h0 = samples[:, cursor]
    residual = np.sum(np.abs(samples), axis=1) - np.abs(h0) - np.abs(samples[:, cursor + 1]) \
        - np.abs(samples[:, cursor + 2])
    peak = np.sum(np.abs(samples), axis=1)
    return h0 - residual, peak, cursor


def choose_codes(responses, gains, linear_mv, swing=2 * lane.TX_SWING, ctle=None):
    """CTLE and gain codes as a trained lane would pick them.

    responses[ctle] = (frequency, H) at gain code 0, gains[gain] = pad-to-vrx DC gain ratio to
    gain code 0. The CTLE code has the widest inner eye after ideal 2-tap feedback relative to
    its largest sample, unless ctle is given; the gain code is the highest whose largest sample
    at full swing stays inside the slice's linear range.
    """
    if not responses or not gains:
        raise FrontEndError("no responses to choose from")
    table = {}
    for code, (frequency, response) in sorted(responses.items()):
        samples, phases = pulse_samples(frequency, response)
        eye, peak, _ = dfe_eye(samples)
        best = int(np.argmax(eye / peak))
        table[code] = (eye[best] / peak[best], peak[best] * swing, phases[best])
    if ctle is None:
        ctle = max(table, key=lambda code: table[code][0])
    elif ctle not in table:
        raise FrontEndError(f"no response at CTLE code {ctle}")
    largest_mv = table[ctle][1] * 1000
    fitting = [code for code, ratio in sorted(gains.items()) if largest_mv * ratio <= linear_mv]
    gain = max(fitting) if fitting else min(gains)
    return {"ctle": ctle, "gain": gain, "eye_ratio": table[ctle][0],
            "largest_mv": largest_mv * gains[gain], "phase": table[ctle][2]}


# ------------------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------------------
def code_lines(name, value, width, level="{vdd}"):
    return [f"v{name}{bit} {name}{bit} 0 {level if (value >> bit) & 1 else 0}" for bit in range(width)]


def front_end_lines():
    return [
        "xterm pad_p pad_n in_p in_n 0 gain0 gain1 gain2 vdd 0 lrx_term",
        "xctle in_p in_n ctle_p ctle_n ctle0 ctle1 ctle2 ctle3 vdd 0 lrx_ctle",
        "xtia  ctle_p ctle_n vrx_p vrx_n vdd 0 lrx_tia",
        "* inter-block wires, as in lrx_rx",
        "cw_in_p   in_p   0 {0.6f*wire_scale*cap_scale}",
        "cw_in_n   in_n   0 {0.6f*wire_scale*cap_scale}",
        "cw_ctle_p ctle_p 0 {0.6f*wire_scale*cap_scale}",
        "cw_ctle_n ctle_n 0 {0.6f*wire_scale*cap_scale}",
        "cw_vrx_p  vrx_p  0 {4f*wire_scale*cap_scale}",
        "cw_vrx_n  vrx_n  0 {4f*wire_scale*cap_scale}",
    ]


def slice_lines(phase):
    """Both halves' launch stages on vrx, clocked through lrx_clkbuf."""
    return [
        *lane.clock_sources(phase),
        "xclk ck0_in ck180_in ck0 ck180 vdd 0 lrx_clkbuf",
        "xvca ck0   vrx_p vrx_n dfe_a ref_a vdd 0 lrx_vcdl",
        "xvcb ck180 vrx_p vrx_n dfe_b ref_b vdd 0 lrx_vcdl",
        "cw_ck0   ck0   0 {6f*wire_scale*cap_scale}",
        "cw_ck180 ck180 0 {6f*wire_scale*cap_scale}",
        *[f"cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}" for net in ("dfe_a", "ref_a", "dfe_b", "ref_b")],
    ]


def scaled_driver(name, bits, start, node_p, node_n, scale):
    lines = lane.driver(name, bits, start, node_p, node_n)
    positive = lane.pwl_points(bits, start, lane.TX_SWING * scale, lane.TX_CM)
    negative = [(time, 2 * lane.TX_CM - value) for time, value in positive]
    lines[0] = f"v{name}_p {name}_sp 0 pwl({lane.pwl_text(positive)})"
    lines[1] = f"v{name}_n {name}_sn 0 pwl({lane.pwl_text(negative)})"
    return lines


def ac_deck(header, cells, channel):
    """Transfer from the TX source to vrx at every CTLE code (gain 0) and every gain code (CTLE 0)."""
    path = ROOT / "spice" / "channels" / f"lrx_chan_{channel}.sp"
    quiet = [f"r{name}_{side} {name}_{side} 0 50" for name in ("nxt", "fxt") for side in ("p", "n")]
    return "\n".join([
        f"LifelineRx front-end transfer, {channel} channel",
        header,
        corners.wire_param(),
        cells,
        f".include {path}",
        "vdd vdd 0 {vdd}",
        "vtx_p tx_sp 0 dc 0.35 ac 0.5",
        "vtx_n tx_sn 0 dc 0.35 ac -0.5",
        "rtx_p tx_sp tx_p 50",
        "rtx_n tx_sn tx_n 50",
        f"ctx_p tx_p 0 {lane.TX_PAD:g}",
        f"ctx_n tx_n 0 {lane.TX_PAD:g}",
        *quiet,
        *[f"c{name}_{side} {name}_{side} 0 {lane.TX_PAD:g}" for name in ("nxt", "fxt") for side in ("p", "n")],
        f"xchan tx_p tx_n pad_p pad_n nxt_p nxt_n fxt_p fxt_n lrx_chan_{channel}",
        *code_lines("ctle", 0, 4, "0"),
        *code_lines("gain", 0, 3, "0"),
        *front_end_lines(),
        *slice_lines(0.0),
        ".control",
        "set num_threads=1",
        "op",
        "let vtrip_mv = 1000 * v(xtia.vtrip)",
        "let vcm_in_mv = 500 * (v(in_p) + v(in_n))",
        'echo "vtrip_mv = $&vtrip_mv"',
        'echo "vcm_in_mv = $&vcm_in_mv"',
        "let vhigh = v(vdd)",
        "set opplot = $curplot",
        "set wr_singlescale",
        "option numdgt=7",
        "let code = 0",
        "while code < 24",
        "  let ctle = code lt 16 ? code : 0",
        "  let gain = code lt 16 ? 0 : code - 16",
        *[f"  let b = vhigh * (floor(ctle / {2 ** bit}) - 2 * floor(ctle / {2 ** (bit + 1)}))\n"
          f"  alter vctle{bit} dc = $&b" for bit in range(4)],
        *[f"  let b = vhigh * (floor(gain / {2 ** bit}) - 2 * floor(gain / {2 ** (bit + 1)}))\n"
          f"  alter vgain{bit} dc = $&b" for bit in range(3)],
        "  set table = ac_$&code",
        f"  ac lin {AC_POINTS} {AC_STEP:g} {AC_STEP * AC_POINTS:g}",
        "  set acplot = $curplot",
        "  let h = v(vrx_p) - v(vrx_n)",
        "  let hr = real(h)",
        "  let hi = imag(h)",
        "  let fr = real(frequency)",
        "  wrdata $table fr hr hi",
        "  setplot $opplot",
        "  destroy $acplot",
        "  let code = code + 1",
        "end",
        'echo "ac_complete = 1"',
        ".endc",
        ".end",
        "",
    ])


def read_ac(path):
    path = Path(path)
    if not path.is_file():
        raise FrontEndError(f"no transfer file {path}")
    try:
        table = np.loadtxt(path)
    except ValueError:
        raise FrontEndError(f"garbled transfer file {path}") from None
    if table.ndim != 2 or table.shape[1] < 3 or table.shape[0] < 16:
        raise FrontEndError(f"garbled transfer file {path}")
    return table[:, -3], table[:, -2] + 1j * table[:, -1]


# common-mode transfer from the pad to vrx. The long channel trains to CTLE code 15 at every
# corner and the short one to code 0 at tt and ff, so both codes are run at every gain code.
CM_CTLE_CODES = (0, 15)
CM_FREQUENCIES = (1e9, 6e9)


def cm_deck(header, cells):
    """Pad-to-vrx transfer of common mode and of differential signal at each CTLE and gain code.

    The pads are driven by ideal sources at the TX common mode, so the figures are the front
    end's own, without the channel or the pad's source impedance.
    """
    runs = [(ctle, gain) for ctle in CM_CTLE_CODES for gain in range(8)]
    low, high = CM_FREQUENCIES
    lines = [
        "LifelineRx front-end common-mode transfer from the pad",
        header,
        corners.wire_param(),
        cells,
        "vdd vdd 0 {vdd}",
        f"vpp pad_p 0 dc {lane.TX_CM:g} ac 1",
        f"vpn pad_n 0 dc {lane.TX_CM:g} ac 1",
        *code_lines("ctle", 0, 4, "0"),
        *code_lines("gain", 0, 3, "0"),
        *front_end_lines(),
        *slice_lines(0.0),
        ".control",
        "set num_threads=1",
        "op",
        "let vhigh = v(vdd)",
        "set opplot = $curplot",
        "option numdgt=7",
    ]
    for ctle, gain in runs:
        lines += [f"alter vctle{bit} dc = {'$&vhigh' if (ctle >> bit) & 1 else 0}" for bit in range(4)]
        lines += [f"alter vgain{bit} dc = {'$&vhigh' if (gain >> bit) & 1 else 0}" for bit in range(3)]
        for mode, (ac_p, ac_n) in (("cm", (1, 1)), ("dm", (0.5, -0.5))):
            lines += [
                f"alter vpp ac = {ac_p}",
                f"alter vpn ac = {ac_n}",
                # 1 GHz steps, so the first point is the low frequency and the last the high one
                f"ac lin {round(high / low)} {low:g} {high:g}",
                "set acplot = $curplot",
                "let out = (v(vrx_p) + v(vrx_n)) / 2" if mode == "cm" else "let out = v(vrx_p) - v(vrx_n)",
                "let gmag = abs(out)",
                "let mlo = gmag[0]",
                f"let mhi = gmag[{round(high / low) - 1}]",
                f'echo "cmrun_{mode}_{ctle}_{gain}_lo = $&mlo"',
                f'echo "cmrun_{mode}_{ctle}_{gain}_hi = $&mhi"',
                "setplot $opplot",
                "destroy $acplot",
            ]
    lines += ['echo "cm_complete = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def cm_gains(found):
    """Common-mode and differential gains from the pad to vrx, from the cm deck's printout.

    Returns {(ctle, gain): {"cm_1g", "cm_6g", "dm_1g", "dm_6g"}}; every run must be present,
    finite and non-negative, and the differential gain positive.
    """
    table = {}
    for ctle in CM_CTLE_CODES:
        for gain in range(8):
            entry = {}
            for mode in ("cm", "dm"):
                for band, label in (("lo", "1g"), ("hi", "6g")):
                    key = f"cmrun_{mode}_{ctle}_{gain}_{band}"
                    if key not in found:
                        raise FrontEndError(f"the common-mode run lacks {key}")
                    value = float(found[key])
                    if not np.isfinite(value) or value < 0 or (mode == "dm" and value == 0):
                        raise FrontEndError(f"{key} = {value} is not a gain")
                    entry[f"{mode}_{label}"] = value
            table[(ctle, gain)] = entry
    return table


def cm_at_instants(time, vrx_p, vrx_n, instants):
    """rms about its mean and peak |deviation| (V) of the vrx common mode at the instants."""
    vrx_p, vrx_n = np.asarray(vrx_p, dtype=float), np.asarray(vrx_n, dtype=float)
    if vrx_p.shape != vrx_n.shape:
        raise FrontEndError("the two sides of vrx differ in length")
    try:
        return measure.sampled_spread(time, (vrx_p + vrx_n) / 2, instants)
    except measure.MeasureError as error:
        raise FrontEndError(f"vrx common mode: {error}") from None


def sweep_deck(header, cells, vcm):
    """One lrx_vcdl through lrx_clkbuf, vrx stepped once a clock period."""
    period = lane.PERIOD
    start = 0.5e-9
    levels = np.concatenate([np.zeros(SWEEP_SETTLE), SWEEP_MV / 1000])
    points_p, points_n = [(0.0, vcm)], [(0.0, vcm)]
    for index, level in enumerate(levels):
        # each level is set during the low half of the clock, well before the launch edge
        moment = start + index * period - 0.3 * period
        for points, sign in ((points_p, 1), (points_n, -1)):
            points += [(moment, points[-1][1]), (moment + lane.EDGE, vcm + sign * level / 2)]
    stop = start + (levels.size + 0.5) * period
    return "\n".join([
        "LifelineRx slice transfer sweep",
        header,
        corners.wire_param(),
        cells,
        "vdd vdd 0 {vdd}",
        f"vsp vrx_sp 0 pwl({lane.pwl_text(points_p)})",
        f"vsn vrx_sn 0 pwl({lane.pwl_text(points_n)})",
        "rsp vrx_sp vrx_p 100",
        "rsn vrx_sn vrx_n 100",
        "cw_vrx_p vrx_p 0 {4f*wire_scale*cap_scale}",
        "cw_vrx_n vrx_n 0 {4f*wire_scale*cap_scale}",
        *slice_lines(start),
        ".control",
        "set num_threads=1",
        f"tran 0.5p {stop:.6e} 0 1p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata sweep.dat v(ck0) v(dfe_a) v(ref_a)",
        'echo "sweep_complete = 1"',
        ".endc",
        ".end",
        "",
    ]), start, levels


def chain_deck(header, cells, vcm):
    """Static transfer of CTLE and TIA into both halves' launch stages, clocks held low."""
    return "\n".join([
        "LifelineRx CTLE and TIA static transfer",
        header,
        corners.wire_param(),
        cells,
        "vdd vdd 0 {vdd}",
        f"vcm cm 0 {vcm:.6f}",
        "vd diff 0 0",
        "* each gate sits half the difference from the common mode, behind 1 kohm",
        "bsp src_p 0 v = v(cm) + v(diff) / 2",
        "bsn src_n 0 v = v(cm) - v(diff) / 2",
        "rsp src_p in_p 1k",
        "rsn src_n in_n 1k",
        "xctle in_p in_n ctle_p ctle_n 0 0 0 0 vdd 0 lrx_ctle",
        "xtia  ctle_p ctle_n vrx_p vrx_n vdd 0 lrx_tia",
        "cw_ctle_p ctle_p 0 {0.6f*wire_scale*cap_scale}",
        "cw_ctle_n ctle_n 0 {0.6f*wire_scale*cap_scale}",
        "cw_vrx_p  vrx_p  0 {4f*wire_scale*cap_scale}",
        "cw_vrx_n  vrx_n  0 {4f*wire_scale*cap_scale}",
        "vck ck 0 0",
        "xvca ck vrx_p vrx_n dfe_a ref_a vdd 0 lrx_vcdl",
        "xvcb ck vrx_p vrx_n dfe_b ref_b vdd 0 lrx_vcdl",
        ".control",
        "set num_threads=1",
        f"dc vd {CHAIN_MV[0] / 1000:g} {CHAIN_MV[-1] / 1000:g} {(CHAIN_MV[1] - CHAIN_MV[0]) / 1000:g}",
        "let vrx = 1000 * (v(vrx_p) - v(vrx_n))",
        "set wr_singlescale",
        "option numdgt=7",
        "wrdata chain.txt vrx",
        'echo "chain_complete = 1"',
        ".endc",
        ".end",
        "",
    ])


def chain_range(levels_mv, vrx_mv, loss=CHAIN_LOSS):
    """The vrx level (mV) at which the chain's incremental gain has fallen by `loss`."""
    limit_in, _ = linear_range(levels_mv, vrx_mv, loss)
    return float(min(abs(np.interp(limit_in, levels_mv, vrx_mv)), abs(np.interp(-limit_in, levels_mv, vrx_mv))))


def read_chain(path):
    path = Path(path)
    if not path.is_file():
        raise FrontEndError(f"no chain sweep file {path}")
    try:
        table = np.loadtxt(path)
    except ValueError:
        raise FrontEndError(f"garbled chain sweep file {path}") from None
    if table.ndim != 2 or table.shape != (CHAIN_MV.size, 2):
        raise FrontEndError(f"garbled chain sweep file {path}")
    return table[:, 1]


def slice_curve(waves, start, levels, vdd):
    """T_ref - T_dfe (ps) of half A at each swept level."""
    time = waves["time"]
    launches = start + np.arange(levels.size) * lane.PERIOD
    differences = measure.pd_time_differences(time, waves["v(dfe_a)"], waves["v(ref_a)"], launches,
                                              lane.PERIOD, vdd / 2) * 1e12
    if not np.all(np.isfinite(differences[SWEEP_SETTLE:])):
        raise FrontEndError("the slice sweep lost an edge")
    return differences[SWEEP_SETTLE:]


def transient_deck(header, cells, channel, codes, scale, phase):
    sent = pattern.prbs(7, SETTLE + COUNT + 8, 0x7F)
    aggressors = [pattern.prbs(15, SETTLE + COUNT + 72, seed) for seed in (0x1D2C, 0x6A35)]
    path = ROOT / "spice" / "channels" / f"lrx_chan_{channel}.sp"
    stop = lane.IDLE + sent.size * UI + TAIL[channel]
    saved = ["v(vrx_p)", "v(vrx_n)"]
    for _, drain, source, instance in HEADROOM:
        saved += [f"v({drain})", f"v({source})", f"@n.{instance}[vdssat]"]
    saved = list(dict.fromkeys(saved))
    deck = "\n".join([
        f"LifelineRx front end, {channel} channel, swing {scale:g}",
        header,
        corners.wire_param(),
        ".options klu",
        cells,
        f".include {path}",
        "vdd vdd 0 {vdd}",
        *scaled_driver("tx", sent, lane.IDLE, "tx_p", "tx_n", scale),
        *scaled_driver("nxt", aggressors[0], lane.IDLE, "nxt_p", "nxt_n", scale),
        *scaled_driver("fxt", aggressors[1], lane.IDLE, "fxt_p", "fxt_n", scale),
        f"xchan tx_p tx_n pad_p pad_n nxt_p nxt_n fxt_p fxt_n lrx_chan_{channel}",
        *code_lines("ctle", codes["ctle"], 4),
        *code_lines("gain", codes["gain"], 3),
        *front_end_lines(),
        *slice_lines(phase),
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran 0.5p {stop:.6e} 0 {MAX_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata run.dat " + " ".join(saved),
        'echo "frontend_run_complete = 1"',
        ".endc",
        ".end",
        "",
    ])
    return deck, sent, stop


def read_waves(path):
    try:
        waves = lane.read_wrdata(path)
    except (ValueError, IndexError, measure.MeasureError) as error:
        raise FrontEndError(str(error)) from None
    if waves["time"].size < 2:
        raise FrontEndError(f"waveform file {path} holds no run")
    return waves


# ------------------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------------------
def run_checked(text, workdir, name, marker):
    log = spice.run(text, workdir, name)
    if f"{marker} = 1" not in log:
        raise spice.SpiceError(f"{name} did not reach its end; see {workdir}/{name}.log")
    return log


def channel_codes(workdir, channel, linear_mv, ctle=None):
    directory = Path(workdir) / f"ac_{channel}"
    responses = {code: read_ac(directory / f"ac_{code}") for code in range(16)}
    base = read_ac(directory / "ac_16")[1][0]
    gains = {code: abs(read_ac(directory / f"ac_{16 + code}")[1][0] / base) for code in range(8)}
    return choose_codes(responses, gains, linear_mv, ctle=ctle)


def slice_linear_range(header, cells, workdir, vtrip, vdd):
    text, start, levels = sweep_deck(header, cells, vtrip)
    run_checked(text, Path(workdir) / "sweep", "sweep", "sweep_complete")
    curve = slice_curve(read_waves(Path(workdir) / "sweep" / "sweep.dat"), start, levels, vdd)
    return linear_range(SWEEP_MV, curve)


def chain_linear_range(header, cells, workdir, vcm):
    run_checked(chain_deck(header, cells, vcm), Path(workdir) / "chain", "chain", "chain_complete")
    return chain_range(CHAIN_MV, read_chain(Path(workdir) / "chain" / "chain.txt"))


def linear_limits(header, cells, workdir, log, vdd):
    """The slice's 20 % point and the chain's 10 % point at vrx (mV), from the transfer run's op."""
    found = spice.figures(log)
    slice_mv, slice_gain = slice_linear_range(header, cells, workdir, found["vtrip_mv"] / 1000, vdd)
    chain_mv = chain_linear_range(header, cells, workdir, found["vcm_in_mv"] / 1000)
    return slice_mv, slice_gain, chain_mv


def lane_gains(workdir, channel, ctle_codes):
    """The gain code that the linear-range rule gives at each CTLE code, at the corner in use."""
    corner = corners.from_environment()
    header, cells = corner.header(), spice.cells_text(CELLS)
    log = run_checked(ac_deck(header, cells, channel), Path(workdir) / f"ac_{channel}", "ac", "ac_complete")
    slice_mv, _, chain_mv = linear_limits(header, cells, workdir, log, corner.vdd)
    linear_mv = min(slice_mv, chain_mv)
    return {ctle: channel_codes(workdir, channel, linear_mv, ctle)["gain"] for ctle in ctle_codes}


def headroom_figures(waves, stop):
    start = lane.IDLE
    found = {}
    for label, drain, source, instance in HEADROOM:
        found[label] = headroom(waves["time"], waves[f"v({drain})"], waves[f"v({source})"],
                                waves[f"@n.{instance}[vdssat]"], start, stop)
    return found


def run(workdir):
    corner = corners.from_environment()
    header, cells = spice.sources_of_netlist(CELLS)
    workdir = Path(workdir)
    figures, notes = {}, []

    # transfer at every code, then the slice's linear range at the trip point
    logs = {}
    for channel in CHANNELS:
        logs[channel] = run_checked(ac_deck(header, cells, channel), workdir / f"ac_{channel}", "ac",
                                    "ac_complete")
    slice_mv, slice_gain, chain_mv = linear_limits(header, cells, workdir, logs["long"], corner.vdd)
    linear_mv = min(slice_mv, chain_mv)
    figures["slice_linear_mv"] = slice_mv
    figures["slice_gain_ps_per_v"] = slice_gain * 1000
    figures["chain_linear_mv"] = chain_mv

    # common-mode against differential gain from the pad to vrx, at CTLE codes 0 and 15
    # (CM_CTLE_CODES) and every gain code: reported figures, not rows
    found = spice.figures(run_checked(cm_deck(header, cells), workdir / "cm", "cm", "cm_complete"))
    for (ctle, gain), entry in sorted(cm_gains(found).items()):
        for key, value in entry.items():
            figures[f"{key}_gain_ctle{ctle}_gain{gain}"] = value

    errors, margins = [], []
    for channel in CHANNELS:
        codes = channel_codes(workdir, channel, linear_mv)
        figures[f"ctle_code_{channel}"] = codes["ctle"]
        figures[f"gain_code_{channel}"] = codes["gain"]
        figures[f"largest_vrx_mv_{channel}"] = codes["largest_mv"]
        fits = {}
        for label, scale in (("small", SMALL), ("full", 1.0)):
            directory = workdir / f"{channel}_{label}"
            deck, sent, stop = transient_deck(header, cells, channel, codes, scale, 0.0)
            run_checked(deck, directory, "run", "frontend_run_complete")
            waves = read_waves(directory / "run.dat")
            if waves["time"][-1] < 0.999 * stop:
                raise spice.SpiceError(f"the {channel} {label} run stopped early")
            vrx = waves["v(vrx_p)"] - waves["v(vrx_n)"]
            if label == "small":
                delays = np.arange(0, 80 * PHASES) * UI / PHASES
                window = delays[delays < TAIL[channel]]
                delay, fits[label] = best_delay(waves["time"], vrx, sent, lane.IDLE, window)
            else:
                fits[label] = fit_cursors(waves["time"], vrx, sent, lane.IDLE, delay)
                # the aggressors' common mode at the fitted bits' sampling instants (reported)
                instants = lane.IDLE + (SETTLE + np.arange(COUNT)) * UI + delay
                rms, peak = cm_at_instants(waves["time"], waves["v(vrx_p)"], waves["v(vrx_n)"], instants)
                figures[f"vrx_cm_rms_mv_{channel}"] = rms * 1000
                figures[f"vrx_cm_peak_mv_{channel}"] = peak * 1000
                for device, value in headroom_figures(waves, stop).items():
                    figures[f"headroom_mv_{channel}_{device.replace('.', '_')}"] = value * 1000
                    margins.append(value)
        error = scaling_error(fits["full"], fits["small"], 1 / SMALL)
        errors.append(error)
        figures[f"h_error_pct_{channel}"] = error * 100
        for key in ("h0", "h1", "h2"):
            figures[f"{key}_mv_{channel}"] = fits["full"][key] * 1000
            figures[f"{key}_scaled_mv_{channel}"] = fits["small"][key] / SMALL * 1000
    figures["h_error_pct"] = max(errors) * 100
    figures["headroom_mv"] = min(margins) * 1000
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="front-end linearity and headroom on both channels")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "frontend"
    try:
        figures = run(workdir)
    except (OSError, KeyError, FrontEndError, spice.SpiceError, measure.MeasureError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
