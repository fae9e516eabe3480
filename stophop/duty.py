"""Duty cycle of a clock from the crossing times of its differential waveform."""

from typing import NamedTuple

import numpy as np

from stophop import edges
from stophop.edges import MeasurementError

# A period further than this share from the median one means a glitch or a
# missed edge, never a real clock.
PERIOD_SPREAD = 0.1


class Duty(NamedTuple):
    percent: float
    period: float
    lowest: float
    highest: float


def duty_cycle(time, values, cycles, after=0.0, threshold=0.0, spread=PERIOD_SPREAD):
    """Share of time above threshold over exactly `cycles` whole periods from the first rise at or after `after`, %.

    The mean is the summed high time over the summed periods. lowest and
    highest are the single cycles' extremes. Fewer rises than the periods
    need, or a period off the median by more than spread, fails.
    """
    if cycles < 1:
        raise MeasurementError(f"need one or more cycles, got {cycles}")
    rises = edges.crossings(time, values, threshold, "rise")
    falls = edges.crossings(time, values, threshold, "fall")
    rises = rises[rises >= after]
    if rises.size < cycles + 1:
        raise MeasurementError(f"{rises.size} rising crossings after {after:g} s, need {cycles + 1}")
    rises = rises[:cycles + 1]

    # crossings alternate, so exactly one fall lies inside each period
    index = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(index >= falls.size) or np.any(falls[np.minimum(index, falls.size - 1)] >= rises[1:]):
        raise MeasurementError("a period without its falling crossing")
    high = falls[index] - rises[:-1]
    periods = np.diff(rises)

    median = float(np.median(periods))
    off = np.abs(periods - median) / median
    if np.any(off > spread):
        worst = int(np.argmax(off))
        raise MeasurementError(f"period {worst + 1} is {periods[worst]:.4g} s against a median of {median:.4g} s")

    shares = 100 * high / periods
    return Duty(float(100 * high.sum() / periods.sum()), float(periods.mean()),
                float(shares.min()), float(shares.max()))
