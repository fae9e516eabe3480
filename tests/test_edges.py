import math

import numpy as np
import pytest

from stophop import edges
from stophop.edges import MeasurementError


def trapezoid():
    # rises 0 to 1.2 V over 1.0..1.2 ns, falls over 2.0..2.1 ns
    time = np.array([0.0, 1.0, 1.2, 2.0, 2.1, 3.0]) * 1e-9
    values = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    return time, values


def test_crossing_times_known():
    time, values = trapezoid()
    assert edges.crossings(time, values, 0.3, "rise") == pytest.approx([1.05e-9], abs=1e-15)
    assert edges.crossings(time, values, 0.3, "fall") == pytest.approx([2.075e-9], abs=1e-15)
    both = edges.crossings(time, values, 0.3, "both")
    assert both == pytest.approx([1.05e-9, 2.075e-9], abs=1e-15)


def test_first_crossing_after():
    time, values = trapezoid()
    assert edges.first_crossing(time, values, 0.6, "fall", after=1.5e-9) == pytest.approx(2.05e-9, abs=1e-15)
    with pytest.raises(MeasurementError):
        edges.first_crossing(time, values, 0.6, "rise", after=1.5e-9)


def test_pulse_width_known():
    time, values = trapezoid()
    # 2.075 - 1.05 at 0.3 V, 2.05 - 1.1 at 0.6 V
    assert edges.pulse_width(time, values, 0.3) == pytest.approx(1.025e-9, abs=1e-15)
    assert edges.pulse_width(time, values, 0.6) == pytest.approx(0.95e-9, abs=1e-15)


def test_pulse_width_skips_unfinished_pulse():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert edges.high_pulses(time, values, 0.5) == [(0.5, 1.0)]
    with pytest.raises(MeasurementError):
        edges.pulse_width(time, values, 0.5, after=2.0)


def test_smallest_either_order():
    assert edges.smallest([290e-12, 291e-12]) == 290e-12
    assert edges.smallest([291e-12, 290e-12]) == 290e-12


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_smallest_refuses(values):
    with pytest.raises(MeasurementError):
        edges.smallest(values)


def test_flip_point_known_and_sign():
    # early is high while div leads (negative phase)
    points = [(-10.0, 1.2), (-5.0, 1.2), (0.0, 0.0), (5.0, 0.0)]
    assert edges.flip_point(points, 0.6) == pytest.approx(-2.5)
    assert edges.flip_point(list(reversed(points)), 0.6) == pytest.approx(-2.5)
    mirrored = [(-phase, level) for phase, level in points]
    assert edges.flip_point(mirrored, 0.6) == pytest.approx(2.5)


@pytest.mark.parametrize(
    "points",
    [
        [],
        [(0.0, 1.2)],
        [(-1.0, 1.2), (0.0, 1.2), (1.0, 1.2)],
        [(-1.0, 1.2), (0.0, 0.0), (1.0, 1.2)],
        [(-1.0, 1.2), (math.nan, 0.0)],
        [(-1.0, 1.2), (1.0, math.nan)],
        [(0.0, 1.2), (0.0, 0.0)],
    ],
)
def test_flip_point_refuses(points):
    with pytest.raises(MeasurementError):
        edges.flip_point(points, 0.6)


@pytest.mark.parametrize(
    "time, values",
    [
        ([], []),
        ([0.0, 1.0], [0.0]),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ],
)
def test_crossings_refuse_bad_waveforms(time, values):
    with pytest.raises(MeasurementError):
        edges.crossings(time, values, 0.5)


def test_no_crossing_raises():
    time = np.linspace(0.0, 1.0, 11)
    values = np.full(11, 0.2)
    assert edges.crossings(time, values, 0.5).size == 0
    with pytest.raises(MeasurementError):
        edges.first_crossing(time, values, 0.5)
    with pytest.raises(MeasurementError):
        edges.pulse_width(time, values, 0.5)
