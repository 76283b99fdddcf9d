import math
import os

import numpy as np


class MeasurementError(Exception):
    pass


def load_table(path):
    if not os.path.isfile(path):
        raise MeasurementError("no result file %s" % path)
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError("unreadable result file %s: %s" % (path, error))


def read_columns(path, columns):
    """Rows of a wrdata file with wr_singlescale set: time, then the named vectors."""
    data = load_table(path)
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasurementError("%s holds %d rows of %d columns, expected %d columns"
                               % (path, data.shape[0], data.shape[1], columns))
    if not np.all(np.isfinite(data)):
        raise MeasurementError("%s holds a value that is not a number" % path)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError("%s has time running backwards" % path)
    return data


def eye(time, signal, bits, start, unit_interval, steps=80, span=2):
    """Best sampling delay after each bit's start, the vertical eye there and the bit errors.

    The eye is the lowest sample of a 1 less the highest sample of a 0, so a closed eye is
    negative. Errors count the samples that a slicer at zero reads against the pattern.
    """
    bits = np.asarray(bits, dtype=bool)
    if bits.all() or not bits.any():
        raise MeasurementError("the pattern needs both ones and zeros")
    last = start + (len(bits) + span) * unit_interval
    if time[0] > start or time[-1] < last:
        raise MeasurementError("the waveform does not cover the pattern")
    best = None
    for step in range(steps * span):
        delay = step * unit_interval / steps
        samples = np.interp(start + np.arange(len(bits)) * unit_interval + delay, time, signal)
        opening = samples[bits].min() - samples[~bits].max()
        if best is None or opening > best[1]:
            errors = int(np.count_nonzero(samples[bits] <= 0) + np.count_nonzero(samples[~bits] > 0))
            best = (delay, opening, errors)
    return best


def pulses(time, signal, threshold):
    """Start and end times of the pulses of a logic waveform above the threshold."""
    high = signal > threshold
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falling = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    edges = []
    for index in rising:
        after = falling[falling > index]
        if len(after) == 0:
            raise MeasurementError("a strobe never falls")
        edges.append((crossing(time, signal, index, threshold), crossing(time, signal, after[0], threshold)))
    return edges


def crossing(time, signal, index, threshold):
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def code_slope(time, output, strobe, threshold, currents, period):
    """Transimpedance from the output at each strobe against the code currents, and settling.

    The output is read in the middle of each strobe. Settling is the change over the cycle
    before that, as a percentage of one code step at the fitted slope.
    """
    strobes = pulses(time, strobe, threshold)
    if len(strobes) != len(currents):
        raise MeasurementError("%d strobes for %d codes" % (len(strobes), len(currents)))
    middle = np.array([(begin + end) / 2 for begin, end in strobes])
    if middle[0] - period < time[0]:
        raise MeasurementError("the first strobe comes before the waveform")
    values = np.interp(middle, time, output)
    earlier = np.interp(middle - period, time, output)
    currents = np.asarray(currents, dtype=float)
    slope, _ = np.polyfit(currents, values, 1)
    unit = np.diff(currents).mean()
    settling = 100 * (values - earlier) / (slope * unit)
    return slope, values, settling


def code_steps(values, currents):
    """Transimpedance of each code step, from the outputs read at consecutive strobes."""
    values = np.asarray(values, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(values) != len(currents) or np.any(np.diff(currents) == 0):
        raise MeasurementError("the code currents do not step")
    return np.diff(values) / np.diff(currents)


def gain_at(frequency, gain, point):
    """Magnitude of a swept gain at one frequency, interpolated in log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasurementError("%g Hz lies outside the sweep" % point)
    return float(np.interp(np.log(point), np.log(frequency), np.abs(gain)))


def relative_error_pct(measured, reference):
    if reference == 0 or not math.isfinite(reference) or not math.isfinite(measured):
        raise MeasurementError("no reference transimpedance")
    return 100 * abs(measured / reference - 1)


def read_probe(path):
    """Frequency, voltage at the loop's output side and probe current from a loop run."""
    data = read_columns(path, 5)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def return_ratio(voltage_run, current_run):
    """Loop gain from the two injections of a probe, after Middlebrook's general feedback theorem.

    The probe is a voltage source from the loop's input side (+) to its output side (-), and a
    current source into the output side. Each run gives the output side's voltage and the probe
    source's current; negative feedback reads positive at low frequency.
    """
    frequency, vx_v, current_v = voltage_run
    frequency_i, _, current_i = current_run
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise MeasurementError("the two probe runs have different frequencies")
    gain_v = -vx_v / (vx_v + 1)
    wire = -current_i
    gain_i = (1 - wire) / wire
    return frequency, (gain_v * gain_i - 1) / (gain_v + gain_i + 2)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin, at the last downward crossing of unity.

    The phase is unwrapped from the start of the sweep, which must show negative feedback
    (within 90 degrees of zero), so a loop that is positive at low frequency fails.
    """
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise MeasurementError("the loop starts at %.0f degrees, not negative feedback" % np.degrees(phase[0]))
    below = magnitude < 1
    crossings = np.flatnonzero(~below[:-1] & below[1:])
    if len(crossings) == 0:
        raise MeasurementError("the loop gain never falls through unity")
    index = crossings[-1]
    weight = (np.log(magnitude[index])) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    log_f = np.log(frequency[index]) + weight * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    angle = phase[index] + weight * (phase[index + 1] - phase[index])
    return float(np.exp(log_f)), float(180 + np.degrees(angle))


def read_row(path, columns):
    """The one row of a wrdata file written from a single-point analysis, scale first."""
    data = load_table(path)
    if data.shape != (1, columns) or not np.all(np.isfinite(data)):
        raise MeasurementError("%s does not hold one row of %d numbers" % (path, columns))
    return data[0]


def read_value(path):
    return float(read_row(path, 2)[1])


def first_crossing(time, signal, level):
    above = np.flatnonzero(signal >= level)
    if len(above) == 0:
        raise MeasurementError("the signal never reaches %g" % level)
    index = above[0]
    if index == 0:
        return float(time[0])
    return float(crossing(time, signal, index, level))


def settle_time(time, current, settled, fraction=0.9, tolerance=0.1):
    """Time after which a bias current stays at or above 90% of its operating-point value.

    A run that does not end within 10% of that value has not started, and reads infinite,
    so a bias stuck in its zero-current state fails instead of reading as an instant start.
    """
    if not settled > 0:
        raise MeasurementError("the operating point has no bias current (%g A)" % settled)
    if abs(current[-1] / settled - 1) > tolerance:
        return math.inf
    low = np.flatnonzero(current < fraction * settled)
    if len(low) == 0:
        return float(time[0])
    index = low[-1] + 1
    return float(crossing(time, current, index, fraction * settled))


def read_raw_point(path):
    """Names and values of a one-point ASCII rawfile, as ngspice writes the integrated noise."""
    if not os.path.isfile(path):
        raise MeasurementError("no rawfile %s" % path)
    with open(path) as stream:
        lines = stream.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        fields = " ".join(lines[values_at:]).split()
        values = [float(field) for field in fields[1:1 + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError("unreadable rawfile %s: %s" % (path, error))
    if len(values) != count:
        raise MeasurementError("%s holds %d of %d values" % (path, len(values), count))
    return dict(zip(names, values))


def noise_contributors(values, transimpedance):
    """Input-referred rms noise of each instance, largest first, from the integrated output noise.

    Only leaf noise sources are summed, since ngspice also lists each device's total, and the
    sources are grouped by the instance path above the kit's own device.
    """
    prefix = "v(onoise_total"
    sources = {name[len(prefix) + 1:-1]: value for name, value in values.items()
               if name.startswith(prefix) and name[len(prefix)] in "._"}
    if not sources:
        raise MeasurementError("no output noise sources")
    groups = {}
    for name, value in sources.items():
        if any(other.startswith(name + ".") or other.startswith(name + "_") for other in sources):
            continue
        parts = name.split(".")
        path = [part for part in parts[1:] if part.startswith("x")]
        instance = ".".join(path) if path else name
        groups[instance] = groups.get(instance, 0.0) + value ** 2
    ranked = sorted(((total ** 0.5 / transimpedance, instance) for instance, total in groups.items()), reverse=True)
    return [(instance, noise) for noise, instance in ranked]


def normalised(frequency, gain, point):
    """Magnitude of a swept response over its value at the mid-band point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the sweep's frequencies do not rise")
    if not np.all(np.isfinite(magnitude)):
        raise MeasurementError("the response holds a value that is not a number")
    middle = gain_at(frequency, magnitude, point)
    if not middle > 0:
        raise MeasurementError("no response at %g Hz" % point)
    return frequency, magnitude / middle


def bandwidth(frequency, gain, point):
    """First frequency above the mid-band point where the response falls through -3 dB.

    A response that dips below -3 dB and recovers reads its first crossing, since the data
    between the dip and the later peak would be lost.
    """
    frequency, relative = normalised(frequency, gain, point)
    level = 1 / math.sqrt(2)
    above = np.flatnonzero(frequency > point)
    below = above[relative[above] < level]
    if len(below) == 0:
        raise MeasurementError("the response never falls 3 dB above %g Hz" % point)
    index = below[0]
    if index == 0:
        raise MeasurementError("the sweep starts above the mid-band point")
    return float(np.exp(crossing(np.log(frequency), relative, index, level)))


def low_cutoff(frequency, gain, point):
    """Highest frequency below the mid-band point where the response is 3 dB down."""
    frequency, relative = normalised(frequency, gain, point)
    level = 1 / math.sqrt(2)
    under = np.flatnonzero((frequency < point) & (relative < level))
    if len(under) == 0:
        raise MeasurementError("the response is never 3 dB down below %g Hz" % point)
    index = under[-1] + 1
    return float(np.exp(crossing(np.log(frequency), relative, index, level)))


def peaking_db(frequency, gain, point):
    """Largest rise of the response above its mid-band value, anywhere in the sweep; 0 when flat."""
    _, relative = normalised(frequency, gain, point)
    return float(20 * np.log10(max(relative.max(), 1.0)))


def window_mean(time, signal, begin, end):
    """Time average of a waveform on an uneven grid from begin to end, with both ends interpolated."""
    if not begin < end:
        raise MeasurementError("the window is empty")
    if time[0] > begin or time[-1] < end:
        raise MeasurementError("the waveform does not cover %g to %g s" % (begin, end))
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (end - begin))


def release_step(time, control, node, threshold, before, after):
    """Change of a node across the last falling edge of a control line, read before and after it."""
    high = control > threshold
    falling = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if len(falling) == 0:
        raise MeasurementError("the control line never falls")
    edge = crossing(time, control, falling[-1], threshold)
    if edge - before < time[0] or edge + after > time[-1]:
        raise MeasurementError("the waveform does not cover the release at %g s" % edge)
    if np.any(high[falling[-1]:]):
        raise MeasurementError("the control line rises again after its release")
    return edge, float(np.interp(edge + after, time, node) - np.interp(edge - before, time, node))
