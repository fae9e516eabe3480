"""Coverage and overlap of the VCO bands, from each band's frequency at the two ends of the tuning window."""

import math
from dataclasses import dataclass

CENTRE_HZ = 3.05e9
WINDOW_HZ = (2.98e9, 3.12e9)


@dataclass(frozen=True)
class Coverage:
    low_hz: float
    high_hz: float
    overlap_hz: float


def _checked(bands):
    if bands is None or len(bands) == 0:
        raise ValueError("no bands")
    checked = []
    for index, band in enumerate(bands):
        try:
            low, high = (float(value) for value in band)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"band {index}: expected a (low, high) pair, got {band!r}") from exc
        if not (math.isfinite(low) and math.isfinite(high)):
            raise ValueError(f"band {index}: frequency is not finite ({low}, {high})")
        if high <= low:
            raise ValueError(f"band {index}: high end {high} is not above low end {low}")
        checked.append((low, high))
    return sorted(checked)


def coverage(bands, centre=CENTRE_HZ, window=WINDOW_HZ):
    """Covered span around centre and the worst overlap of adjacent bands reaching into window.

    bands holds (low, high) pairs in Hz, in any order. The covered span is the
    union of overlapping bands that contains centre. When centre falls in a gap,
    the span is empty and both ends are centre, so a limit on either end fails.
    A negative overlap is a gap between neighbours.
    """
    bands = _checked(bands)

    low = high = None
    for band_low, band_high in bands:
        if high is not None and band_low <= high:
            high = max(high, band_high)
            continue
        if low is not None and low <= centre <= high:
            break
        low, high = band_low, band_high
    if not low <= centre <= high:
        low = high = centre

    inside = [band for band in bands if band[1] > window[0] and band[0] < window[1]]
    if len(inside) < 2:
        raise ValueError(f"{len(inside)} band(s) reach into {window[0]:g} to {window[1]:g} Hz, need two")
    inside.sort(key=lambda band: band[0] + band[1])
    overlap = min(
        min(lower[1], upper[1]) - max(lower[0], upper[0]) for lower, upper in zip(inside, inside[1:])
    )

    return Coverage(low, high, overlap)
