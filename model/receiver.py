import math
from dataclasses import dataclass

import numpy as np
from scipy import signal, special

import measure
import prbs

CHARGE = 1.602176634e-19
MIDBAND = 50e6
NOISE_BAND = (1e6, 1e9)

# transit-time section of the photodiode bench model
TRANSIT_OHM = 1e3
TRANSIT_FARAD = 352e-15


class ModelError(Exception):
    pass


def photodiode_pole():
    return 1 / (TRANSIT_OHM * TRANSIT_FARAD)


@dataclass
class Tia:
    """Shunt-feedback TIA of "A High-Speed CMOS Integrated Optical Receiver With an Under-Damped
    TIA", section II-B, with a bridge capacitance Cb across RF.

    gain is the half's low-frequency gain with RF's input end at AC ground, so RF loads the
    output as it does in the loop, and pole is its amplifier pole in rad/s. With
    A(s) = gain / (1 + s / pole) and ZF = RF / (1 + s RF Cb), the transimpedance is
    A ZF / (1 + A + s Cin ZF), whose denominator is second order.
    """

    gain: float
    pole: float
    rf: float
    cin: float
    bridge: float = 0.0

    def __post_init__(self):
        for name in ("gain", "pole", "rf", "cin"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError("%s must be a positive number, not %r" % (name, value))
        if not (math.isfinite(self.bridge) and self.bridge >= 0):
            raise ModelError("bridge must not be negative, not %r" % self.bridge)

    def denominator(self):
        """Coefficients of s^2, s and 1."""
        a0, w0, rf = self.gain, self.pole, self.rf
        return (rf * (self.cin + self.bridge) / w0,
                (a0 + 1) * rf * self.bridge + 1 / w0 + rf * self.cin,
                a0 + 1)

    def natural_frequency(self):
        second, _, constant = self.denominator()
        return math.sqrt(constant / second)

    def damping(self):
        second, first, constant = self.denominator()
        return first / (2 * math.sqrt(constant * second))

    def dc_ohm(self):
        return self.gain * self.rf / (self.gain + 1)

    def transimpedance(self, frequency):
        """Photocurrent drawn from the input to the output; positive, since the half inverts."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        second, first, constant = self.denominator()
        return self.gain * self.rf / (second * s ** 2 + first * s + constant)

    def system(self):
        """The receiver, photodiode pole and TIA, normalised to 1 at DC."""
        second, first, constant = self.denominator()
        tau = 1 / photodiode_pole()
        return signal.lti([constant], np.polymul([tau, 1], [second, first, constant]))


def photodiode_response(frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 + s / photodiode_pole())


def response(tia, frequency):
    return photodiode_response(frequency) * tia.transimpedance(frequency)


def sweep(points_per_decade=400):
    return np.logspace(6, 10, 4 * points_per_decade + 1)


def bandwidth(tia, frequency=None):
    frequency = sweep() if frequency is None else frequency
    return measure.bandwidth(frequency, np.abs(response(tia, frequency)), MIDBAND)


def peaking_db(tia, frequency=None):
    frequency = sweep() if frequency is None else frequency
    return measure.peaking_db(frequency, np.abs(response(tia, frequency)), MIDBAND)


def plateau_error_db(frequency, model, transistors, upper):
    """Largest difference in dB between two responses, each over its mid-band value, from
    the mid-band point to upper; signed, positive where the model lies above."""
    _, model_relative = measure.normalised(frequency, model, MIDBAND)
    _, transistor_relative = measure.normalised(frequency, transistors, MIDBAND)
    band = (frequency >= MIDBAND) & (frequency <= upper)
    if np.count_nonzero(band) < 2:
        raise ModelError("no plateau between %g and %g Hz" % (MIDBAND, upper))
    difference = 20 * np.log10(model_relative[band] / transistor_relative[band])
    return float(difference[np.argmax(np.abs(difference))])


def photodiode_noise(mean):
    """Rms shot noise, 2q times the mean photocurrent, through the photodiode pole, over the noise band."""
    if not mean >= 0:
        raise ModelError("the mean photocurrent must not be negative")
    pole_hz = photodiode_pole() / (2 * math.pi)
    low, high = NOISE_BAND
    return math.sqrt(2 * CHARGE * mean * pole_hz * (math.atan(high / pole_hz) - math.atan(low / pole_hz)))


def snr(peak_to_peak, *noises):
    total = math.sqrt(sum(noise ** 2 for noise in noises))
    if not total > 0:
        raise ModelError("no noise to divide by")
    return peak_to_peak / total


def pattern_current(peak_to_peak, step):
    """The eye bench's PRBS7 light on a uniform grid, about its mean and scaled to peak_to_peak.
    The last level is held for a few bits past the pattern, as the eye bench's run goes on."""
    points = np.array(prbs.pwl_points(prbs.pattern()))
    time = np.arange(0, points[-1, 0] + 4 * prbs.UNIT_INTERVAL, step)
    current = np.interp(time, points[:, 0], points[:, 1])
    scale = peak_to_peak / (prbs.HIGH - prbs.LOW)
    return time, (current - prbs.mean_current(prbs.prbs7())) * scale


def eye(tia, peak_to_peak, step=2e-12):
    """Input-referred eye of the receiver for PRBS7 at 1.25 Gb/s, read as the eye bench reads it.

    The balancing loop is left out, since it only removes the mean, which the pattern starts at.
    """
    time, current = pattern_current(peak_to_peak, step)
    _, output, _ = signal.lsim(tia.system(), current, time)
    bits = prbs.pattern()[len(prbs.prbs7()):]
    start = prbs.START + len(prbs.prbs7()) * prbs.UNIT_INTERVAL
    return measure.eye(time, output, bits, start, prbs.UNIT_INTERVAL)


def ber_log10(opening, noise):
    """Decimal logarithm of the bit-error ratio of a slicer in the middle of the eye, with
    Gaussian noise of the given rms on each sample."""
    if not noise > 0:
        raise ModelError("no noise to divide by")
    if opening <= 0:
        return math.log10(0.5)
    return float(special.log_ndtr(-opening / (2 * noise)) / math.log(10))
