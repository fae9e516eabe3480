"""Edge times, pulse widths and flip points from sampled waveforms."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasurementError("time and values must be one-dimensional")
    if time.size < 2 or time.size != values.size:
        raise MeasurementError(f"need two or more points of equal length, got {time.size} and {values.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds NaN or infinite points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, values


def crossings(time, values, threshold, direction="rise"):
    """Times where values cross threshold, by linear interpolation between samples.

    A sample exactly on the threshold counts once, at the sample time.
    """
    if direction not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown direction {direction!r}")
    if not math.isfinite(threshold):
        raise MeasurementError("threshold must be finite")
    time, values = _waveform(time, values)

    above = values >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction == "rise":
        index = index[rising]
    elif direction == "fall":
        index = index[~rising]

    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, threshold, direction="rise", after=None):
    """The first crossing in direction, at or after the time after."""
    found = crossings(time, values, threshold, direction)
    if after is not None:
        found = found[found >= after]
    if found.size == 0:
        where = "" if after is None else f" after {after:g}"
        raise MeasurementError(f"no {direction} crossing of {threshold:g}{where}")
    return float(found[0])


def high_pulses(time, values, threshold):
    """(start, width) of every complete high pulse."""
    rises = crossings(time, values, threshold, "rise")
    falls = crossings(time, values, threshold, "fall")
    pulses = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            pulses.append((float(start), float(later[0] - start)))
    return pulses


def pulse_width(time, values, threshold, after=None):
    """Width of the first complete high pulse that starts at or after the time after."""
    for start, width in high_pulses(time, values, threshold):
        if after is None or start >= after:
            return width
    where = "" if after is None else f" after {after:g}"
    raise MeasurementError(f"no complete pulse above {threshold:g}{where}")


def smallest(values, name="value"):
    """The smallest of a list of measurements, refusing an empty list or a NaN."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError(f"no {name} to compare")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return min(values)


def flip_point(points, threshold):
    """Phase where a sampled level changes state, midway between the two bracketing phases.

    points is a list of (phase, level) pairs in any order. The levels, read against
    threshold, must change state exactly once along the phase axis.
    """
    if not math.isfinite(threshold):
        raise MeasurementError("threshold must be finite")
    pairs = sorted((float(phase), float(level)) for phase, level in points)
    if len(pairs) < 2:
        raise MeasurementError("need two or more points to find a flip")
    if not all(math.isfinite(phase) and math.isfinite(level) for phase, level in pairs):
        raise MeasurementError("points hold NaN or infinity")
    phases = [phase for phase, _ in pairs]
    if len(set(phases)) != len(phases):
        raise MeasurementError("repeated phase")

    states = [level >= threshold for _, level in pairs]
    changes = [k for k in range(1, len(states)) if states[k] != states[k - 1]]
    if not changes:
        raise MeasurementError("level never flips over the phases given")
    if len(changes) > 1:
        raise MeasurementError(f"level flips {len(changes)} times, expected once")
    k = changes[0]
    return 0.5 * (phases[k - 1] + phases[k])
