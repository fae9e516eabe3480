"""Reference spur from the settled tuning ripple, and the static offset search that settles it."""

import math
from pathlib import Path

import numpy as np


class SpurError(RuntimeError):
    pass


class Unbalanced(SpurError):
    """The offset search ran at its reach and the drift there still points further out."""

    def __init__(self, offset, history):
        self.offset = offset
        self.history = history
        super().__init__(f"the drift is still {history[-1][1]:.3g} at the reach, {offset * 1e12:.2f} ps: " +
                         ", ".join(f"{o * 1e12:.2f} ps {d:.3g}" for o, d in history))


# samples a period for the Fourier sums
SAMPLES = 2000


def read_wave(path, columns):
    """Time and `columns` vectors from an ngspice wrdata file (time and value pairs).

    A missing or empty file, a line that does not parse, a wrong column count, a value
    that is not finite, or time that runs backwards fails. A time written twice (a
    breakpoint) keeps its later sample.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SpurError(f"no waveform in {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpurError(f"{path}: unparsed waveform ({error})") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SpurError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise SpurError(f"{path}: the waveform holds values that are not finite")
    for k in range(1, columns):
        if not np.array_equal(data[:, 2 * k], data[:, 0]):
            raise SpurError(f"{path}: the columns do not share one time axis")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SpurError(f"{path}: time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [data[keep, 2 * k + 1] for k in range(columns)]


def _window(time, wave, start, cycles, period):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise SpurError("time and wave must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise SpurError("the wave is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time must increase")
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 2 and period > 0):
        raise SpurError(f"need two or more whole periods, got {cycles!r} of {period!r} s")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise SpurError(f"the window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + (np.arange(cycles * SAMPLES) + 0.5) * period / SAMPLES
    return grid, np.interp(grid, time, wave)


def tones(time, wave, start, cycles, period, harmonics=3):
    """Amplitudes (V, peak) of the wave's components at 1 to `harmonics` times 1/period.

    The window holds `cycles` whole periods from start. A straight line is fitted
    together with the harmonics, because a drift that is left in puts a component of
    slope * period / (pi * k) on the k-th harmonic, and a line fitted alone takes part
    of the tone with it.
    """
    grid, values = _window(time, wave, start, cycles, period)
    if not (isinstance(harmonics, (int, np.integer)) and 1 <= harmonics < SAMPLES // 4):
        raise SpurError(f"harmonics must be a count from 1, got {harmonics!r}")
    span = (grid - start) / period
    columns = [np.ones_like(span), span - cycles / 2]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * k * span), np.sin(2 * math.pi * k * span)]
    weights, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return np.hypot(weights[2::2], weights[3::2])


def spur_dbc(kvco_hz_per_v, amplitude_v, offset_hz):
    """Sideband of narrow-band FM against the carrier, dBc: 20 log10(Kvco * V / (2 f))."""
    values = (kvco_hz_per_v, amplitude_v, offset_hz)
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
        raise SpurError(f"spur inputs must be finite numbers, got {values}")
    if kvco_hz_per_v <= 0 or amplitude_v <= 0 or offset_hz <= 0:
        raise SpurError(f"Kvco, ripple and offset must be positive, got {values}")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * offset_hz))


def worst_rate(figures):
    """(rate, dBc) of the larger spur among the rates; a missing or non-finite figure fails."""
    if not figures:
        raise SpurError("no rate to judge")
    for rate, value in figures.items():
        if value is None or not math.isfinite(value):
            raise SpurError(f"rate {rate}: spur {value!r} is not a number")
    rate = max(figures, key=lambda key: figures[key])
    return rate, figures[rate]


def cycle_means(time, wave, start, cycles, period):
    """Mean of the wave over each of `cycles` periods from start."""
    grid, values = _window(time, wave, start, cycles, period)
    return values.reshape(cycles, SAMPLES).mean(axis=1)


def charge_per_cycle(time, current, start, cycles, period):
    """Mean charge a period that current carries over `cycles` periods from start, C.

    The trapezoidal sum runs on the simulator's own points, because the pump's
    pulses have edges of a few ps that a resampled grid would cut.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    _window(time, current, start, cycles, period)
    area = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    first, last = np.interp([start, start + cycles * period], time, area)
    return float((last - first) / cycles)


def drift_per_cycle(time, wave, start, cycles, period):
    """Slope of a straight line through the cycle means, V per cycle."""
    means = cycle_means(time, wave, start, cycles, period)
    return float(np.polyfit(np.arange(cycles), means, 1)[0])


def next_offset(history, first_slope, step_limit=1e-9):
    """The next offset of the search for zero drift, by the secant through the last two runs.

    history holds (offset s, drift per cycle) in run order. With one run the step
    takes first_slope, the expected drift per second of offset. A step is never
    longer than step_limit. A slope of the wrong sign or of zero fails, because
    then more offset does not bring the drift back.
    """
    if not history:
        raise SpurError("the search has no run yet")
    for offset, drift in history:
        if not (math.isfinite(offset) and math.isfinite(drift)):
            raise SpurError(f"a run of the search gave offset {offset!r} and drift {drift!r}")
    offset, drift = history[-1]
    slope = first_slope
    if len(history) > 1:
        before, drift_before = history[-2]
        if offset == before:
            raise SpurError("two runs of the search at one offset")
        slope = (drift - drift_before) / (offset - before)
    if not (math.isfinite(slope) and slope * first_slope > 0):
        raise SpurError(f"drift moves by {slope:.4g} per second of offset, against the expected {first_slope:.4g}")
    step = -drift / slope
    return offset + max(-step_limit, min(step_limit, step))


def search_offset(drift_at, first, first_slope, tolerance=0.2e-12, runs=6, step_limit=1e-9, reach=4e-9,
                  small=None, run_at_reach=False):
    """Offset at which drift_at(offset) is zero: (offset, drift, history).

    The search stops once the next step would be shorter than tolerance, or once
    small(drift) says that the drift left is too small to matter, and that last
    run's offset is returned, so its run is the one measured. small is there for a
    weak pump, whose run-to-run noise in drift can be worth more than tolerance of
    offset. The search fails after `runs` runs, or when it would go past reach
    either side of zero, where the PFD's pulses start to run into the next
    reference edge. With run_at_reach, a step past reach is cut to it, and once
    the run at the reach still points further out the search raises Unbalanced,
    whose history ends with that run.
    """
    history = []
    offset = first
    for _ in range(runs):
        history.append((offset, drift_at(offset)))
        if small is not None and small(history[-1][1]):
            return offset, history[-1][1], history
        following = next_offset(history, first_slope, step_limit)
        if abs(following - offset) < tolerance:
            return offset, history[-1][1], history
        if abs(following) > reach and run_at_reach:
            edge = math.copysign(reach, following)
            if offset == edge:
                raise Unbalanced(offset, history)
            following = edge
        elif abs(following) > reach:
            raise SpurError(f"the drift reaches zero beyond {reach * 1e9:.1f} ns of offset, if at all: " +
                            ", ".join(f"{o * 1e12:.2f} ps {d:.3g}" for o, d in history))
        offset = following
    raise SpurError(f"no zero drift within {runs} runs: " +
                    ", ".join(f"{o * 1e12:.2f} ps {d:.3g}" for o, d in history))


def nearest_band(frequency_at, target, first, bands=range(8)):
    """The band whose frequency at vmid lies nearest the target, measuring as few bands as it can.

    frequency_at(band) gives a band's frequency at vmid and may be slow, so each band
    is asked once. The frequency must be monotonic in the band code in either sense.
    The walk goes from first toward the target until two neighbours straddle it or
    the code runs out.
    """
    bands = sorted(bands)
    if first not in bands:
        raise SpurError(f"first band {first} is not among {bands}")
    known = {}

    def at(band):
        if band not in known:
            known[band] = float(frequency_at(band))
            if not (math.isfinite(known[band]) and known[band] > 0):
                raise SpurError(f"band {band}: frequency {known[band]!r}")
        return known[band]

    neighbour = first + 1 if first + 1 in bands else first - 1
    rising = at(max(first, neighbour)) > at(min(first, neighbour))
    band = first
    while True:
        above = at(band) > target
        # toward the target, by the code's own sense
        step = -1 if above == rising else 1
        if band + step not in bands:
            break
        band += step
        if (at(band) > target) != above:
            break
    return min(known, key=lambda code: abs(known[code] - target)), known


def lock_point(points, target):
    """(lock voltage, Kvco in Hz/V) from two or more (vtune, frequency) points around the target.

    Kvco is the slope of the two points nearest the lock voltage, which must lie
    between or next to them, so the gain is the one around the lock voltage.
    """
    points = sorted((float(v), float(f)) for v, f in points)
    if len(points) < 2 or not all(math.isfinite(v) and math.isfinite(f) for v, f in points):
        raise SpurError(f"need two or more finite tuning points, got {points}")
    volts = np.array([v for v, _ in points])
    freqs = np.array([f for _, f in points])
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise SpurError(f"frequency must rise with vtune at distinct points: {points}")
    k = int(np.clip(np.searchsorted(freqs, target), 1, freqs.size - 1))
    kvco = (freqs[k] - freqs[k - 1]) / (volts[k] - volts[k - 1])
    vlock = volts[k - 1] + (target - freqs[k - 1]) / kvco
    return float(vlock), float(kvco)


def find_lock(band_at_vmid, frequencies, vmid, target, first_band, tag, log=lambda line: None,
              step_v=0.10, span_v=0.02, rounds=3):
    """(band, lock voltage, Kvco in Hz/V) for one target, as the band search and the loop find them.

    band_at_vmid(band) gives a band's frequency with vtune at vmid, and
    frequencies(band, points, name) the tank's frequency at each vtune point. The
    band is the one nearest the target at vmid. A point step_v toward the target
    gives the first estimate, and then a pair span_v either side of each estimate,
    until the lock voltage stays within span_v of it.
    """
    band, _ = nearest_band(band_at_vmid, target, first_band)
    points = [(vmid, band_at_vmid(band))]
    toward = step_v if points[0][1] < target else -step_v
    points += zip([vmid + toward], frequencies(band, (vmid + toward,), f"{tag}_0"))
    for attempt in range(rounds):
        estimate, _ = lock_point(points, target)
        pair = (estimate - span_v, estimate + span_v)
        measured = frequencies(band, pair, f"{tag}_{attempt + 1}")
        vlock, kvco = lock_point(list(zip(pair, measured)), target)
        points += zip(pair, measured)
        log(f"band {band} pair {pair[0]:.4f} {pair[1]:.4f} V "
            f"{measured[0] / 1e9:.5f} {measured[1] / 1e9:.5f} GHz vlock {vlock:.4f} V")
        if abs(vlock - estimate) <= span_v:
            return band, vlock, kvco
    raise SpurError(f"the lock voltage left the measured pair in {rounds} rounds")
