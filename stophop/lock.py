"""Lock figures of a transistor loop run, computed from edge times and supply current."""

import numpy as np

from stophop.edges import MeasurementError


def _edges(name, times, least=1):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < least:
        raise MeasurementError(f"{name}: need at least {least} edges, got {times.size}")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name}: edge times are not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name}: edge times do not increase")
    return times


def phase_errors(ref, div, after=0.0):
    """Div minus ref edge time for every ref edge after `after`, each paired with its nearest div edge.

    A positive error means div is late (the oscillator is slow). A ref edge with no div
    edge within half a reference period fails, because the loop has slipped a cycle.
    """
    ref = _edges("ref", ref, 2)
    div = _edges("div", div, 1)
    period = float(np.median(np.diff(ref)))
    ref = ref[ref >= after]
    if ref.size == 0:
        raise MeasurementError("no ref edge after the start of the window")
    index = np.clip(np.searchsorted(div, ref), 1, div.size - 1) if div.size > 1 else np.zeros(ref.size, int)
    before = div[index - 1] if div.size > 1 else div[index]
    later = div[index]
    nearest = np.where(np.abs(later - ref) < np.abs(before - ref), later, before)
    errors = nearest - ref
    if np.any(np.abs(errors) > period / 2):
        worst = errors[np.argmax(np.abs(errors))]
        raise MeasurementError(f"div edge {worst * 1e12:.0f} ps from ref: the loop slipped a cycle")
    return ref, errors


def settle_ratio(errors, preset, last=5):
    """Mean magnitude of the last `last` phase errors over the magnitude of the preset error."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < last or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"need {last} finite phase errors, got {errors.size}")
    if not np.isfinite(preset) or preset == 0:
        raise MeasurementError("the preset phase error must be finite and non-zero")
    return float(np.mean(np.abs(errors[-last:])) / abs(preset))


def frequency(edges, start, stop):
    """Mean frequency of the rising edges inside [start, stop], first to last edge."""
    edges = _edges("oscillator", edges, 2)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasurementError("fewer than two oscillator edges in the window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def ppm(measured, target):
    if not (np.isfinite(measured) and np.isfinite(target)) or target <= 0:
        raise MeasurementError("frequencies must be finite and the target positive")
    return float((measured - target) / target * 1e6)


def window_mean(time, values, start, stop):
    """Time average of a waveform over [start, stop], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise MeasurementError("time and values must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform is not finite")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than two points in the window")
    t, v = time[keep], values[keep]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def mean_power_mw(time, current, vdd, start, stop):
    """Supply power in mW from the current drawn out of the vdd source."""
    return abs(window_mean(time, current, start, stop)) * vdd * 1e3


def lock_voltage(points, target):
    """Tuning voltage for `target` Hz by linear interpolation of (vtune, frequency) points.

    The two points nearest the target in frequency are used, which may extrapolate a
    little past the ends. A flat or falling curve fails.
    """
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) < 2:
        raise MeasurementError("need two or more points of the tuning curve")
    volts = np.array([p[0] for p in points])
    freqs = np.array([p[1] for p in points])
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise MeasurementError("tuning points are not finite")
    if np.any(np.diff(freqs) <= 0):
        raise MeasurementError("frequency does not rise with vtune")
    order = np.argsort(np.abs(freqs - target))[:2]
    v0, v1 = volts[order]
    f0, f1 = freqs[order]
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def cycle_frequencies(oscillator, marks):
    """Mean oscillator frequency between consecutive marks (reference edges).

    The cycle count at each mark is interpolated between oscillator edges, so a
    window need not hold a whole number of cycles. Marks outside the edges fail.
    """
    oscillator = _edges("oscillator", oscillator, 2)
    marks = _edges("marks", marks, 2)
    if marks[0] < oscillator[0] or marks[-1] > oscillator[-1]:
        raise MeasurementError("marks reach past the oscillator edges")
    count = np.interp(marks, oscillator, np.arange(oscillator.size, dtype=float))
    return marks[:-1], np.diff(count) / np.diff(marks)


def settling_time(times, frequencies, target, tolerance, start):
    """Time from `start` until every later frequency stays within `tolerance` of `target`.

    A run whose last frequency is still outside the band fails rather than return a
    time, because the settling has not been seen.
    """
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if times.size != frequencies.size or times.size == 0:
        raise MeasurementError("times and frequencies must be equal, non-empty arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("frequencies are not finite")
    keep = times >= start
    if not np.any(keep):
        raise MeasurementError("no frequency after the start")
    times, frequencies = times[keep], frequencies[keep]
    outside = np.nonzero(np.abs(frequencies - target) > tolerance)[0]
    if outside.size and outside[-1] == times.size - 1:
        raise MeasurementError("the frequency has not settled by the end of the run")
    if outside.size == 0:
        return 0.0
    return float(times[outside[-1] + 1] - start)


def static_offset(times, errors, last=10):
    """Mean of the last `last` phase errors and their least-squares slope in seconds per second.

    An offset that has settled shows a slope near zero, while a loop still on the
    tail of its zero shows the mean moving with the slope.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasurementError("times and phase errors must be equal one-dimensional arrays")
    if times.size < last or last < 2:
        raise MeasurementError(f"need {last} phase errors, got {times.size}")
    times, errors = times[-last:], errors[-last:]
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasurementError("phase errors are not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("reference edge times do not increase")
    centred = times - times.mean()
    slope = np.sum(centred * (errors - errors.mean())) / np.sum(centred ** 2)
    return float(errors.mean()), float(slope)


def phase_agreement(transistor, model, step):
    """Largest model minus transistor phase error over the cycles, as a share of the step, and its cycle.

    Both runs are compared cycle by cycle from the same first reference edge, so
    they must hold the same number of cycles.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape or transistor.size == 0:
        raise MeasurementError(f"need equal runs of phase errors, got {transistor.size} and {model.size}")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasurementError("phase errors are not finite")
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("the phase step must be finite and non-zero")
    difference = np.abs(model - transistor)
    worst = int(np.argmax(difference))
    return float(difference[worst] / abs(step) * 100), worst


def tuning_near_lock(points, vlock, target, span=0.05, count=11, cluster=0.01):
    """Tuning curve around the lock voltage from held-run (vtune, frequency) points of one band.

    Points within `cluster` volts of each other are averaged, because the preset runs
    land a fraction of a millivolt apart and their difference is mostly noise. A
    parabola through three or more averaged points gives the slope, or a line
    through two. The curve is moved to pass exactly through (vlock, target), which
    the same points measured, and returned on `count` points over vlock ± span.
    """
    pairs = sorted((float(v), float(f)) for v, f in points)
    if not all(np.isfinite(v) and np.isfinite(f) for v, f in pairs):
        raise MeasurementError("tuning points are not finite")
    if not (np.isfinite(vlock) and np.isfinite(target)) or target <= 0:
        raise MeasurementError("lock voltage and target must be finite")
    groups = []
    for v, f in pairs:
        if groups and v - groups[-1][-1][0] <= cluster:
            groups[-1].append((v, f))
        else:
            groups.append([(v, f)])
    volts = np.array([np.mean([v for v, _ in group]) for group in groups])
    freqs = np.array([np.mean([f for _, f in group]) for group in groups])
    if volts.size < 2:
        raise MeasurementError(f"need tuning points at two or more voltages, got {volts.size}")
    if np.any(np.diff(freqs) <= 0):
        raise MeasurementError("frequency does not rise with vtune")
    fit = np.polyfit(volts, freqs, 2 if volts.size >= 3 else 1)
    grid = np.linspace(vlock - span, vlock + span, count)
    curve = np.polyval(fit, grid) - np.polyval(fit, vlock) + target
    if np.any(np.diff(curve) <= 0):
        raise MeasurementError("the fitted curve does not rise over the span")
    return grid, curve


def cycle_counts(oscillator, div):
    """Oscillator rising edges in each divided period, from one div rising edge to the next."""
    oscillator = _edges("oscillator", oscillator, 2)
    div = _edges("div", div, 2)
    if div[0] < oscillator[0] or div[-1] > oscillator[-1]:
        raise MeasurementError("div edges reach past the oscillator edges")
    return np.diff(np.searchsorted(oscillator, div))


def rate_means(time, rate, marks):
    """Mean of a sampled rate (a frequency probe) between consecutive marks, by the trapezoid rule."""
    time = _edges("time", time, 2)
    rate = np.asarray(rate, dtype=float)
    if rate.shape != time.shape or not np.all(np.isfinite(rate)):
        raise MeasurementError("the rate must be finite and sampled at every time point")
    marks = _edges("marks", marks, 2)
    if marks[0] < time[0] or marks[-1] > time[-1]:
        raise MeasurementError("marks reach past the sampled run")
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (rate[1:] + rate[:-1]) / 2)])
    area = np.interp(marks, time, running)
    # the interpolated area is exact only at samples, so add the part of the
    # trapezoid between each mark and the sample before it
    index = np.clip(np.searchsorted(time, marks, side="right") - 1, 0, time.size - 2)
    start, width = time[index], marks - time[index]
    slope = (rate[index + 1] - rate[index]) / (time[index + 1] - time[index])
    exact = running[index] + rate[index] * width + slope * width ** 2 / 2
    area = np.where(width > 0, exact, area)
    return marks[:-1], np.diff(area) / np.diff(marks)
