import sys
from pathlib import Path

import numpy as np
import pytest

from stophop import lock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

VDD = 1.14
EDGE = 40.27e-9


def pulse(t, rise, fall, edge=20e-12):
    """A logic pulse with linear edges, its 50% points at rise and fall."""
    return VDD * np.clip(np.minimum((t - rise) / edge + 0.5, (fall - t) / edge + 0.5), 0, 1)


def waves(up, dn, step=1e-12):
    t = np.arange(30e-9, 50e-9, step)
    return t, pulse(t, EDGE + up[0], EDGE + up[1]), pulse(t, EDGE + dn[0], EDGE + dn[1])


@pytest.mark.parametrize("up, dn, end", [
    ((0.15e-9, 0.71e-9), (0.05e-9, 1.16e-9), 1.16e-9),
    ((0.05e-9, 1.16e-9), (0.15e-9, 0.71e-9), 1.16e-9),
    ((0.30e-9, 0.60e-9), (0.20e-9, 0.58e-9), 0.60e-9),
])
def test_pulses_end_takes_the_later_fall(up, dn, end):
    t, u, d = waves(up, dn)
    assert loop.pulses_end(t, u, d, EDGE, VDD) - EDGE == pytest.approx(end, abs=1e-12)


def test_pulses_end_skips_other_cycles():
    t, u, d = waves((0.15e-9, 0.71e-9), (0.05e-9, 1.16e-9))
    d = d + pulse(t, EDGE - 9.95e-9, EDGE - 8.9e-9) + pulse(t, EDGE + 9.95e-9, EDGE + 11e-9)
    assert loop.pulses_end(t, u, d, EDGE, VDD) - EDGE == pytest.approx(1.16e-9, abs=1e-12)


def test_pulses_end_bad_input():
    t, u, d = waves((0.15e-9, 0.71e-9), (0.05e-9, 1.16e-9))
    garbled = u.copy()
    garbled[100] = np.nan
    with pytest.raises(lock.MeasurementError):
        loop.pulses_end(t, garbled, d, EDGE, VDD)
    with pytest.raises(lock.MeasurementError):
        loop.pulses_end(t, u[:-1], d, EDGE, VDD)
    with pytest.raises(lock.MeasurementError):
        loop.pulses_end(t[::-1], u, d, EDGE, VDD)
    with pytest.raises(lock.MeasurementError):
        loop.pulses_end(t, np.zeros_like(u), np.zeros_like(d), EDGE, VDD)
    with pytest.raises(lock.MeasurementError):
        loop.pulses_end(t, u, d, 70e-9, VDD)
    stuck = pulse(t, EDGE - 0.1e-9, EDGE + 6e-9)
    with pytest.raises(lock.MeasurementError):
        loop.pulses_end(t, u, stuck, EDGE, VDD)


def test_model_start_refuses_a_start_outside_the_cycle():
    result = dict(times=np.arange(5) * 10e-9, errors=np.zeros(5), after_first={}, start_after_s=0.0)
    for after in (0.0, -1e-9, 6e-9):
        with pytest.raises(lock.MeasurementError):
            loop.model_phase(None, 30, dict(band=5), dict(result, start_after_s=after))
