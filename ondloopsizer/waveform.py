import dataclasses
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from spicelib import RawRead

PERIODS = 40                   # periods of out0 that every figure is taken over
AMPLITUDE_FLOOR_V = 5e-3       # fundamental peak below which an output is not oscillating
HYSTERESIS = 0.2               # share of the half swing below the mean that re-arms a crossing
SAMPLES_PER_PERIOD = 20        # least mean sample density for linear crossing times
POINTS_PER_PERIOD = 64         # uniform resampling of the DFT
SETTLE_AMPLITUDE = 0.02        # largest relative change of a fundamental from the first half to the second
SETTLE_QUADRATURE_DEG = 1.0    # largest change of the quadrature error between halves
SETTLE_PERIOD = 1e-3           # largest relative change of the period between halves


class MeasureError(ValueError):
    pass


class MissingVector(MeasureError):
    def __init__(self, path, names):
        self.names = list(names)
        super().__init__(f"{path} has no vector {', '.join(self.names)}")


@dataclasses.dataclass
class Oscillation:
    bounds: np.ndarray         # rising crossings of out0 that bound the measured periods
    frequency: float           # Hz
    lags: tuple                # deg after out0, of out90, out180 and out270
    sequence: int              # +1 when out90 lags out0
    error: float               # deg
    amplitudes: tuple          # V, fundamental peak of out0, out90, out180 and out270

    @property
    def start(self):
        return float(self.bounds[0])

    @property
    def stop(self):
        return float(self.bounds[-1])


# READING

def read(path, names):
    """The time vector and the named vectors of an ngspice raw file, matched without regard to case."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    try:
        raw = RawRead(path, "*", dialect="ngspice", verbose=False)
        plots = raw.get_nr_plots()
        traces = raw.get_trace_names() if plots else []
    # spicelib raises several exception types on a damaged file
    except Exception as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    if plots != 1:
        raise MeasureError(f"{path} holds {plots} plots, not one")
    if not traces or traces[0].lower() != "time":
        raise MeasureError(f"{path} is not a transient")

    lookup = {}
    for trace in traces:
        lookup.setdefault(trace.lower(), trace)
    missing = [name for name in names if name.lower() not in lookup]
    if missing:
        raise MissingVector(path, missing)

    time = np.asarray(raw.get_axis(), dtype=float)
    if time.size < 2:
        raise MeasureError(f"{path} holds {time.size} samples")
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path} has a time axis that does not increase")
    vectors = {}
    for name in names:
        values = np.asarray(raw.get_wave(lookup[name.lower()]))
        if np.iscomplexobj(values):
            raise MeasureError(f"{path} holds complex {name}")
        values = values.astype(float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"{path} holds a damaged {name}")
        vectors[name] = values
    return time, vectors


# CROSSINGS AND AVERAGES

def rising_crossings(time, values, level=None):
    """Times at which values rise through level (by default the mean), by linear interpolation.
    A crossing counts only after the signal has fallen the HYSTERESIS share of its half swing below the level."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if level is not None:
        return crossings_through(time, values, level)

    # A record of a fractional number of periods biases its own average by a share of the swing
    # that depends on the phase, so the mean is taken again between the first and last crossing.
    crossings = crossings_through(time, values, average(time, values))
    if crossings.size < 2:
        return crossings
    return crossings_through(time, values, average(time, values, crossings[0], crossings[-1]))


def crossings_through(time, values, level):
    band = HYSTERESIS * (values.max() - values.min()) / 2

    below = np.flatnonzero(values < level - band)
    candidates = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    crossings = []
    armed_after = -1
    for i in candidates:
        last_below = np.searchsorted(below, i, side="right") - 1
        if last_below < 0 or below[last_below] <= armed_after:
            continue
        step = values[i + 1] - values[i]
        crossings.append(time[i] + (level - values[i]) / step * (time[i + 1] - time[i]))
        armed_after = i
    return np.array(crossings)


def resample(time, values, start, stop, points):
    """Values at points uniform instants from start, the last one a step before stop."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"{start:.6g} to {stop:.6g} s is outside the data")
    first = max(np.searchsorted(time, start) - 3, 0)
    last = min(np.searchsorted(time, stop) + 3, time.size)
    spline = CubicSpline(time[first:last], np.asarray(values, dtype=float)[first:last])
    return spline(start + (stop - start) * np.arange(points) / points)


def average(time, values, start=None, stop=None):
    """Time average of values between start and stop, by default over the whole record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"{start:.6g} to {stop:.6g} s is outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


# HARMONICS AND POWER

def harmonic(time, values, bounds, n):
    """Peak amplitude of harmonic n of the fundamental whose periods the bounds delimit."""
    periods = len(bounds) - 1
    if periods < 1:
        raise MeasureError("a harmonic needs at least one period")
    if n < 1 or n >= POINTS_PER_PERIOD // 2:
        raise MeasureError(f"harmonic {n} is outside 1 to {POINTS_PER_PERIOD // 2 - 1}")
    points = periods * POINTS_PER_PERIOD
    samples = resample(time, values, bounds[0], bounds[-1], points)
    term = np.sum(samples * np.exp(-2j * np.pi * n * periods * np.arange(points) / points))
    return float(2 * abs(term) / points)


def power_dbm(peak_v, ohms):
    """Power of a sine of the given peak voltage into a resistance, in dBm."""
    if not peak_v > 0 or not ohms > 0:
        raise MeasureError(f"no power in dBm for {peak_v:.6g} V peak into {ohms:.6g} ohm")
    return 10 * math.log10(peak_v ** 2 / (2 * ohms) / 1e-3)


# WORST OF

def largest(values):
    values = list(values)
    if not values:
        raise MeasureError("largest of nothing")
    return max(values)


def smallest(values):
    values = list(values)
    if not values:
        raise MeasureError("smallest of nothing")
    return min(values)


# PHASES AND QUADRATURE

def period_bounds(time, reference, periods=PERIODS):
    """Rising crossings of the reference that bound its last full periods, leaving the last period
    of the record free so that a lagging output still crosses inside the data."""
    time = np.asarray(time, dtype=float)
    swing = (np.max(reference) - np.min(reference)) / 2
    if swing < AMPLITUDE_FLOOR_V:
        raise MeasureError(f"no oscillation, the swing is {swing * 1e3:.3g} mV peak")
    crossings = rising_crossings(time, reference)
    if crossings.size < periods + 2:
        raise MeasureError(f"{max(crossings.size - 1, 0)} periods in the data, {periods + 1} are needed")
    found = crossings[-(periods + 2):-1]
    density = np.count_nonzero((time >= found[0]) & (time <= found[-1])) / periods
    if density < SAMPLES_PER_PERIOD:
        raise MeasureError(f"{density:.3g} samples a period, {SAMPLES_PER_PERIOD} are needed")
    return found


def lags(time, values, bounds):
    """Lag in degrees of the first rising crossing of values after each bound, over each period."""
    crossings = rising_crossings(time, values)
    inside = np.count_nonzero((crossings >= bounds[0]) & (crossings < bounds[-1]))
    if abs(inside - (len(bounds) - 1)) > 1:
        raise MeasureError(f"{inside} rising crossings in {len(bounds) - 1} periods of out0")
    position = np.searchsorted(crossings, bounds[:-1])
    if position[-1] >= crossings.size:
        raise MeasureError("the record ends before the last crossing")
    return 360 * (crossings[position] - bounds[:-1]) / np.diff(bounds)


def mean_lag(degrees):
    """Circular mean in [0, 360), so that lags around 0 and 360 do not average to 180."""
    angle = np.radians(np.asarray(degrees, dtype=float))
    mean = math.degrees(math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))))
    return mean % 360


def quadrature(lag90, lag180, lag270):
    """Sequence and quadrature error from the lags of out90, out180 and out270 behind out0."""
    if lag90 < 180:
        sequence, order = 1, (0, lag90, lag180, lag270, 360)
    else:
        sequence, order = -1, (0, lag270, lag180, lag90, 360)
    error = max(abs(b - a - 90) for a, b in zip(order, order[1:]))
    return sequence, error


def oscillation(time, outputs, periods=PERIODS):
    """Frequency, quadrature and fundamental amplitudes of out0, out90, out180 and out270 over the
    last periods of out0. A run whose halves disagree has not settled and raises."""
    if len(outputs) != 4:
        raise MeasureError("four outputs are needed")
    time = np.asarray(time, dtype=float)
    bounds = period_bounds(time, outputs[0], periods)
    for k, values in enumerate(outputs[1:], 1):
        if (np.max(values) - np.min(values)) / 2 < AMPLITUDE_FLOOR_V:
            raise MeasureError(f"no oscillation on out{90 * k}")

    per_period = [lags(time, values, bounds) for values in outputs[1:]]
    amplitudes = tuple(harmonic(time, values, bounds, 1) for values in outputs)
    for k, amplitude in enumerate(amplitudes):
        if amplitude < AMPLITUDE_FLOOR_V:
            raise MeasureError(f"no oscillation on out{90 * k}, {amplitude * 1e3:.3g} mV peak")
    sequence, error = quadrature(*(mean_lag(each) for each in per_period))

    # SETTLING
    half = periods // 2
    first, second = bounds[:half + 1], bounds[half:]
    first_period = (first[-1] - first[0]) / half
    second_period = (second[-1] - second[0]) / (len(second) - 1)
    drift = abs(second_period / first_period - 1)
    if drift > SETTLE_PERIOD:
        raise MeasureError(f"not settled, the period moves {drift * 100:.3g}% between the halves of the window")
    for k, values in enumerate(outputs):
        early = harmonic(time, values, first, 1)
        late = harmonic(time, values, second, 1)
        change = abs(late / early - 1) if early > 0 else math.inf
        if change > SETTLE_AMPLITUDE:
            raise MeasureError(f"not settled, the amplitude of out{90 * k} moves {change * 100:.3g}% "
                               f"between the halves of the window")
    halves = [quadrature(*(mean_lag(each[:half]) for each in per_period)),
              quadrature(*(mean_lag(each[half:]) for each in per_period))]
    if halves[0][0] != halves[1][0] or halves[0][0] != sequence:
        raise MeasureError("not settled, the sequence changes within the window")
    if abs(halves[1][1] - halves[0][1]) > SETTLE_QUADRATURE_DEG:
        raise MeasureError(f"not settled, the quadrature error moves from {halves[0][1]:.3g} to "
                           f"{halves[1][1]:.3g} deg between the halves of the window")

    frequency = periods / (bounds[-1] - bounds[0])
    return Oscillation(bounds, frequency, tuple(mean_lag(each) for each in per_period), sequence, error, amplitudes)
