# ==============================================================================
# measure.py  measurements on simulated converter waveforms
# ==============================================================================

import math

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (time, [vectors])."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                if len(words) != 2 * columns:
                    raise MeasureError(f"{path}:{number}: {len(words)} fields, expected {2 * columns}")
                try:
                    rows.append([float(word) for word in words])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number row") from None
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be one-dimensional and of one length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


# ------------------------------------------------------------------------------
# Sampling and averaging
# ------------------------------------------------------------------------------

def sample_at(time, value, instants):
    """Values at the given instants, by linear interpolation; every instant must lie inside the record."""
    time, value = _series(time, value)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0:
        raise MeasureError("no instant to sample")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, value)


def crossings(time, value, level, rising):
    """Instants at which the waveform crosses level upward (rising) or downward, interpolated."""
    time, value = _series(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def time_average(time, value, start, stop):
    """Mean of a waveform over [start, stop], trapezoidal on the simulator's own time steps."""
    time, value = _series(time, value)
    if not stop > start:
        raise MeasureError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (stop - start))


def cycle_samples(time, value, first_edge, period, count):
    """One sample a cycle, at first_edge + k * period for k = 0 .. count - 1."""
    if count < 1 or period <= 0:
        raise MeasureError("need a positive period and at least one cycle")
    return sample_at(time, value, first_edge + period * np.arange(count))


def startup_cycles(samples, final, tolerance):
    """Cycles until every later sample lies within tolerance of final; the record must settle before it ends."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasureError("no usable samples")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    outside = np.nonzero(np.abs(samples - final) > tolerance)[0]
    cycles = 0 if outside.size == 0 else int(outside[-1]) + 1
    if cycles >= samples.size:
        raise MeasureError("the level never settles within the record")
    return cycles


def locked_average(time, value, period, lock_time, stop, cycles):
    """Mean over the last `cycles` whole periods before stop; a window that begins before lock fails."""
    start = stop - cycles * period
    if start < lock_time:
        raise MeasureError(f"the window begins at {start:.4g} s, before lock at {lock_time:.4g} s")
    return time_average(time, value, start, stop)


# ------------------------------------------------------------------------------
# Transfer curves
# ------------------------------------------------------------------------------

def best_fit(inputs, outputs):
    """Least-squares line through the points: (slope, intercept, nonlinearity in percent of the span)."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 3:
        raise MeasureError("need three points or more, inputs and outputs of one length")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasureError("a point is not finite")
    if np.ptp(inputs) == 0:
        raise MeasureError("the inputs do not span a range")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    span = abs(slope) * np.ptp(inputs)
    if span <= 1e-9 * max(1.0, float(np.max(np.abs(outputs)))):
        raise MeasureError("the outputs do not move with the input")
    residual = outputs - (slope * inputs + intercept)
    return float(slope), float(intercept), float(100 * np.max(np.abs(residual)) / span)


def relative_error_pct(measured, ideal):
    """Error of a measured figure against its ideal value, in percent."""
    if ideal == 0 or not (math.isfinite(measured) and math.isfinite(ideal)):
        raise MeasureError("the ideal value must be finite and non-zero")
    return 100 * (measured / ideal - 1)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to choose from")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Comparator trip point
# ------------------------------------------------------------------------------

def trip_point(ramp, decisions, threshold):
    """Ramp value at the single change of a decision sampled once a cycle, halfway between the two samples."""
    ramp = np.asarray(ramp, dtype=float)
    states = np.asarray(decisions, dtype=float) > threshold
    if ramp.shape != states.shape or ramp.size < 2:
        raise MeasureError("ramp and decisions must be of one length, two or more")
    if np.any(np.diff(ramp) == 0) or not (np.all(np.diff(ramp) > 0) or np.all(np.diff(ramp) < 0)):
        raise MeasureError("the ramp must be strictly monotonic")
    changes = np.nonzero(states[1:] != states[:-1])[0]
    if changes.size != 1:
        raise MeasureError(f"the decision changes {changes.size} times, not once")
    index = changes[0]
    return float((ramp[index] + ramp[index + 1]) / 2)


# ------------------------------------------------------------------------------
# Resolution
# ------------------------------------------------------------------------------

def band_rms(samples, rate, band):
    """RMS of a sampled record, mean removed, within 0 < f <= band, from its DFT with a Hann window."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16 or not np.all(np.isfinite(samples)):
        raise MeasureError("need sixteen or more finite samples")
    if not 0 < band <= rate / 2:
        raise MeasureError("the band must lie between zero and half the sample rate")
    window = np.hanning(samples.size)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    frequency = np.fft.rfftfreq(samples.size, 1 / rate)
    # one-sided power, scaled so that a full-record sine keeps its rms
    power = 2 * np.abs(spectrum) ** 2 / (np.sum(window ** 2) * samples.size)
    inside = (frequency > 0) & (frequency <= band)
    return float(math.sqrt(np.sum(power[inside])))
