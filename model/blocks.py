import math
import re

import numpy as np
from scipy import optimize

import measure
from receiver import ModelError, Tia

# lowest frequency that still reads as DC for the open-loop gain, and its phase at most
DC_FREQUENCY = 1e5
DC_PHASE_DEG = 1.0

FIT_ROUNDS = 50
FIT_TOLERANCE = 1e-6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if match is None:
        raise ModelError("%r is not a number" % text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit(netlist, name):
    """Element lines of one .subckt in a netlist, continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and body is not None:
            break
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif keyword == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(words)
    raise ModelError("the netlist holds no complete subcircuit %s" % name)


def coupling(netlist, cell, nets, other):
    """Sum of the plain capacitors in a cell from any of nets to the net other."""
    total = 0.0
    for words in subcircuit(netlist, cell):
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        ends = {words[1].lower(), words[2].lower()}
        if other in ends and ends & set(nets) and len(ends) == 2:
            total += spice_number(words[3])
    return total


def read_open_loop(path):
    """Frequency, gain, input admittance and RF from the open-loop run, all complex."""
    data = measure.read_columns(path, 7)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("%s has frequencies that do not rise" % path)
    gain = data[:, 1] + 1j * data[:, 2]
    admittance = data[:, 3] + 1j * data[:, 4]
    feedback = data[:, 5] + 1j * data[:, 6]
    return frequency, gain, admittance, feedback


def dc_value(frequency, value, what):
    """The first point of a sweep, which must be low enough and real enough to stand for DC."""
    if frequency[0] > DC_FREQUENCY:
        raise ModelError("the sweep starts at %g Hz, too high to read %s at DC" % (frequency[0], what))
    if not value[0].real > 0 or abs(math.degrees(np.angle(value[0]))) > DC_PHASE_DEG:
        raise ModelError("%s at %g Hz is %r, not a positive real number" % (what, frequency[0], value[0]))
    return float(value[0].real)


def band_mask(frequency, band):
    low, high = band
    mask = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(mask) < 5:
        raise ModelError("the sweep holds too few points from %g to %g Hz" % band)
    return mask


def fit_pole(frequency, gain, dc_gain, band):
    """Amplifier pole, in rad/s, of the one-pole gain that best matches the complex gain over
    band, its low-frequency gain held at dc_gain. Log magnitude and phase weigh alike."""
    mask = band_mask(frequency, band)
    s = 2j * np.pi * frequency[mask]
    measured = np.log(gain[mask])

    def residual(parameters):
        pole = math.exp(parameters[0])
        error = np.log(dc_gain / (1 + s / pole)) - measured
        error.imag = (error.imag + np.pi) % (2 * np.pi) - np.pi
        return np.concatenate([error.real, error.imag])

    start = math.log(2 * np.pi * math.sqrt(band[0] * band[1]) / dc_gain)
    result = optimize.least_squares(residual, [start], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ModelError("the pole fit did not converge: %s" % result.message)
    return math.exp(result.x[0])


def fit_capacitance(frequency, admittance, gain, bridge, band):
    """Input capacitance over band by least squares, after the bridge's Miller current,
    bridge times (1 + A), is taken off the admittance."""
    mask = band_mask(frequency, band)
    omega = 2 * np.pi * frequency[mask]
    own = admittance[mask] - 1j * omega * bridge * (1 + gain[mask])
    capacitance = float(np.sum(omega * own.imag) / np.sum(omega ** 2))
    if not capacitance > 0:
        raise ModelError("the input capacitance reads %g F" % capacitance)
    return capacitance


def fit(frequency, gain, admittance, dc_gain, rf, bridge_input, bridge):
    """TIA whose pole and input capacitance are fitted from half to twice its own natural
    frequency, where the closed-loop poles lie. The band follows the fit until it settles."""
    natural = None
    band = (frequency[0], frequency[-1])
    for _ in range(FIT_ROUNDS):
        pole = fit_pole(frequency, gain, dc_gain, band)
        cin = fit_capacitance(frequency, admittance, gain, bridge_input, band)
        tia = Tia(dc_gain, pole, rf, cin, bridge)
        previous, natural = natural, tia.natural_frequency() / (2 * math.pi)
        if previous is not None and abs(natural / previous - 1) < FIT_TOLERANCE:
            return tia, band
        band = (natural / 2, natural * 2)
    raise ModelError("the fit band did not settle in %d rounds" % FIT_ROUNDS)


def read_noise(mid_path, total_path):
    """Input-referred rms noise from the integrated output noise over the mid-band transimpedance."""
    midband = measure.read_value(mid_path)
    values = measure.read_raw_point(total_path)
    output = values.get("v(onoise_total)", values.get("onoise_total"))
    if output is None:
        raise ModelError("%s holds no onoise_total" % total_path)
    if not (midband > 0 and math.isfinite(output) and output > 0):
        raise ModelError("the noise run gives %g V over %g Ohm" % (output, midband))
    return output / midband
