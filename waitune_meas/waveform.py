"""ngspice wrdata files and the measurements taken from them."""
import math

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path, names, sweeps=1):
    """Columns of a wrdata file: time, then one vector per name, in order. A nested dc
    sweep gives sweeps equal blocks, each with the same rising scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise MeasurementError(f"{path}: unreadable wrdata ({err})") from err
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: expected {2 * len(names)} columns for {names}, got {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    time = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], time):
            raise MeasurementError(f"{path}: time columns disagree")
    if time.size % sweeps:
        raise MeasurementError(f"{path}: {time.size} rows do not split into {sweeps} sweeps")
    blocks = time.reshape(sweeps, -1)
    if np.any(np.diff(blocks, axis=1) < 0) or np.any(blocks != blocks[0]):
        raise MeasurementError(f"{path}: the scale is not {sweeps} equal rising sweeps")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def sample(time, value, instants):
    """Linear interpolation at each instant, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasurementError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError(
            f"instants {instants.min():.4g}..{instants.max():.4g} s outside the record "
            f"{time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(instants, time, value)


def bits(time, value, first, period, count, threshold):
    """Logic level of a bit stream sampled once a period from first."""
    levels = sample(time, value, first + period * np.arange(count))
    margin = np.abs(levels - threshold)
    if np.any(margin < 0.25 * threshold):
        worst = int(np.argmin(margin))
        raise MeasurementError(
            f"bit {worst} at {levels[worst]:.3f} V is too near the threshold {threshold:.3f} V")
    return (levels > threshold).astype(int)


def crossings(time, value, threshold):
    """Level at the first point, the times at which value crosses threshold, interpolated
    linearly, and the level after each crossing. A value that never crosses fails."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError(f"{time.shape} times against {value.shape} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("non-finite time or value")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not rise")
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size == 0:
        raise MeasurementError(f"no crossing of {threshold:.3f} V")
    before, after = value[index], value[index + 1]
    at = time[index] + (threshold - before) / (after - before) * (time[index + 1] - time[index])
    return int(above[0]), at, above[index + 1].astype(int)


def fraction_of_ones(stream):
    stream = np.asarray(stream)
    if stream.size == 0:
        raise MeasurementError("empty bit stream")
    if not np.all((stream == 0) | (stream == 1)):
        raise MeasurementError("bit stream holds values other than 0 and 1")
    return float(stream.mean())


def tone_amplitude(stream, tone_hz, sample_hz):
    """Least-squares sine amplitude of a +-1 stream over whole tone periods."""
    stream = 2.0 * np.asarray(stream, dtype=float) - 1.0
    periods = stream.size * tone_hz / sample_hz
    if stream.size == 0 or abs(periods - round(periods)) > 1e-9 or round(periods) < 1:
        raise MeasurementError(
            f"{stream.size} samples hold {periods:.4f} tone periods, not a whole number")
    phase = 2.0 * math.pi * tone_hz / sample_hz * np.arange(stream.size)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coeff, *_ = np.linalg.lstsq(basis, stream, rcond=None)
    return float(math.hypot(coeff[0], coeff[1]))


def gain_db(stream, tone_hz, sample_hz, amplitude):
    if amplitude <= 0:
        raise MeasurementError("input amplitude must be positive")
    return 20.0 * math.log10(tone_amplitude(stream, tone_hz, sample_hz) / amplitude)


def average(time, value, start, stop):
    """Time average over [start, stop] by the trapezoidal rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g}..{stop:.4g} s outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([sample(time, value, [start]), value[inside], sample(time, value, [stop])])
    return float(np.trapezoid(v, t) / (stop - start))


def cycle_average(time, value, period, start=None):
    """Mean over each whole period from start; returns the period ends and means."""
    start = time[0] if start is None else start
    count = int((time[-1] - start) // period)
    if count < 1:
        raise MeasurementError("record shorter than one period")
    ends = start + period * np.arange(1, count + 1)
    means = np.array([average(time, value, end - period, end) for end in ends])
    return ends, means


def settling_time(ends, values, final, tolerance):
    """Time of the first point from which values stay within tolerance of final.

    The record must end settled, so a run that is still moving at its end fails.
    """
    error = np.abs(np.asarray(values) - final)
    if error.size == 0:
        raise MeasurementError("no points to judge")
    if error[-1] > tolerance:
        raise MeasurementError(
            f"not settled at the end of the record: {error[-1]:.4g} from final, "
            f"tolerance {tolerance:.4g}")
    outside = np.nonzero(error > tolerance)[0]
    return float(ends[0] if outside.size == 0 else ends[outside[-1] + 1])


def source_power(time, volts, current, windows):
    """Power a source delivers, averaged over the windows; ngspice's i(v) flows into n+."""
    if not windows:
        raise MeasurementError("no windows to average power over")
    return float(np.mean([-volts * average(time, current, *w) for w in windows]))


def drawn_power(powers):
    """Total power the IP draws from its sources. A source that absorbs power counts as
    zero: vrefn takes back the charge that vrefp gives the dac lines, and the IP draws
    nothing from it."""
    if not powers:
        raise MeasurementError("no sources")
    values = np.array(list(powers.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"non-finite source power in {powers}")
    return float(np.sum(np.clip(values, 0.0, None)))
