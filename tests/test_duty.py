import math

import numpy as np
import pytest

from stophop.duty import duty_cycle
from stophop.edges import MeasurementError

PERIOD = 1 / 3.1e9


def sine(share, cycles=30, points=97, phase=0.3):
    """A differential sine whose share of time above zero is `share`, sampled unevenly."""
    rng = np.random.default_rng(7)
    steps = PERIOD / points * rng.uniform(0.5, 1.5, cycles * points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    offset = math.sin(math.pi * (share - 0.5))
    return time, 0.7 * (np.sin(2 * math.pi * time / PERIOD + phase) + offset)


def square(share, cycles=30, edge=20e-12):
    """Trapezoid with a rise from its start and a high time of share times the period at mid-level."""
    high = share * PERIOD
    corners = []
    for k in range(cycles):
        start = k * PERIOD
        corners += [(start, -0.6), (start + edge, 0.6), (start + high, 0.6), (start + high + edge, -0.6)]
    time, values = zip(*corners)
    return np.array(time) + 5e-12, np.array(values)


@pytest.mark.parametrize("share", [0.40, 0.60])
def test_sine_known_duty(share):
    time, wave = sine(share)
    found = duty_cycle(time, wave, cycles=25)
    assert found.percent == pytest.approx(100 * share, abs=0.05)
    assert found.period == pytest.approx(PERIOD, rel=1e-3)


@pytest.mark.parametrize("share", [0.40, 0.60])
def test_square_known_duty_and_inverted(share):
    time, wave = square(share)
    assert duty_cycle(time, wave, cycles=25).percent == pytest.approx(100 * share, abs=1e-6)
    assert duty_cycle(time, -wave, cycles=25).percent == pytest.approx(100 * (1 - share), abs=1e-6)


def test_period_is_not_halved_or_doubled():
    time, wave = square(0.40)
    found = duty_cycle(time, wave, cycles=20)
    assert found.period == pytest.approx(PERIOD, rel=1e-9)


def test_window_starts_after():
    early_time, early = square(0.30, cycles=10)
    late_time, late = square(0.60, cycles=30)
    time = np.concatenate([early_time, late_time + 10 * PERIOD])
    wave = np.concatenate([early, late])
    assert duty_cycle(time, wave, cycles=25).percent == pytest.approx(100 * (10 * 0.3 + 15 * 0.6) / 25, abs=1e-6)
    assert duty_cycle(time, wave, cycles=25, after=10 * PERIOD).percent == pytest.approx(60.0, abs=1e-6)


def test_cycle_extremes_in_either_order():
    first_time, first = square(0.48, cycles=10)
    second_time, second = square(0.53, cycles=10)
    for a, b in ((first, second), (second, first)):
        time = np.concatenate([first_time, second_time + 10 * PERIOD])
        found = duty_cycle(time, np.concatenate([a, b]), cycles=19)
        assert found.lowest == pytest.approx(48.0, abs=1e-6)
        assert found.highest == pytest.approx(53.0, abs=1e-6)


def test_threshold_moves_the_crossings():
    time, wave = sine(0.5)
    assert duty_cycle(time, wave, cycles=25, threshold=0.7 * math.sin(math.pi * 0.1)).percent \
        == pytest.approx(40.0, abs=0.05)


def test_too_few_crossings_fail():
    time, wave = square(0.5, cycles=10)
    with pytest.raises(MeasurementError):
        duty_cycle(time, wave, cycles=10)
    with pytest.raises(MeasurementError):
        duty_cycle(time, np.full_like(wave, 0.3), cycles=2)


def test_glitch_fails():
    time, wave = sine(0.5)
    wave = wave.copy()
    near = int(np.argmin(np.abs(time - 10.5 * PERIOD)))
    wave[near - 1:near + 2] = -wave[near - 1:near + 2]
    with pytest.raises(MeasurementError):
        duty_cycle(time, wave, cycles=25)


@pytest.mark.parametrize("garble", ["nan", "backwards", "length"])
def test_garbled_waveform_fails(garble):
    time, wave = sine(0.5)
    time, wave = time.copy(), wave.copy()
    if garble == "nan":
        wave[50] = math.nan
    elif garble == "backwards":
        time[50], time[51] = time[51], time[50]
    else:
        wave = wave[:-1]
    with pytest.raises(MeasurementError):
        duty_cycle(time, wave, cycles=25)


def test_no_cycles_fails():
    time, wave = sine(0.5)
    with pytest.raises(MeasurementError):
        duty_cycle(time, wave, cycles=0)
