import numpy as np
import pytest

from stophop import lock


def test_phase_errors_sign_and_size():
    ref = np.arange(10) * 10e-9
    div = ref + 30e-12
    div[-3:] = ref[-3:] - 20e-12
    times, errors = lock.phase_errors(ref, div)
    assert times.size == 10
    assert errors[0] == pytest.approx(30e-12, abs=1e-15)
    assert errors[-1] == pytest.approx(-20e-12, abs=1e-15)


def test_phase_errors_window_and_pairing():
    ref = np.arange(20) * 10e-9 + 1e-9
    div = np.arange(21) * 10e-9 + 1e-9 - 100e-12
    times, errors = lock.phase_errors(ref, div, after=100e-9)
    assert times[0] > 100e-9
    assert np.allclose(errors, -100e-12, atol=1e-15)


def test_phase_errors_slip_fails():
    ref = np.arange(10) * 10e-9
    div = ref.copy()
    div[5:] += 6e-9
    with pytest.raises(lock.MeasurementError):
        lock.phase_errors(ref, div)


@pytest.mark.parametrize("ref, div", [([], [1e-9]), ([0, 1e-8], []), ([0, np.nan], [1e-9]), ([1e-8, 0], [1e-9])])
def test_phase_errors_bad_input(ref, div):
    with pytest.raises(lock.MeasurementError):
        lock.phase_errors(ref, div)


def test_settle_ratio_uses_last_cycles_and_magnitude():
    errors = [100e-12, 80e-12, 40e-12, -10e-12, 10e-12, -20e-12, 20e-12, 0.0]
    assert lock.settle_ratio(errors, 100e-12) == pytest.approx(0.12)
    assert lock.settle_ratio(errors, -100e-12) == pytest.approx(0.12)
    assert lock.settle_ratio(errors, 50e-12) == pytest.approx(0.24)


@pytest.mark.parametrize("errors, preset", [([1e-12] * 4, 1e-10), ([1e-12] * 5, 0.0), ([np.nan] * 5, 1e-10)])
def test_settle_ratio_bad_input(errors, preset):
    with pytest.raises(lock.MeasurementError):
        lock.settle_ratio(errors, preset)


def test_frequency_and_ppm():
    edges = np.arange(400) / 3.1e9 + 1e-12
    measured = lock.frequency(edges, 0, 100e-9)
    assert measured == pytest.approx(3.1e9, rel=1e-9)
    assert lock.ppm(3.1e9 * (1 + 250e-6), 3.1e9) == pytest.approx(250, rel=1e-6)
    assert lock.ppm(3.1e9 * (1 - 250e-6), 3.1e9) == pytest.approx(-250, rel=1e-6)


def test_frequency_window_too_short():
    with pytest.raises(lock.MeasurementError):
        lock.frequency(np.arange(10) * 1e-9, 2.5e-9, 3.2e-9)


def test_mean_power():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -10e-3, -20e-3)
    assert lock.mean_power_mw(time, current, 1.2, 0, 50e-9) == pytest.approx(12.0, rel=2e-3)
    assert lock.mean_power_mw(time, current, 1.2, 60e-9, 100e-9) == pytest.approx(24.0, rel=1e-3)
    assert lock.mean_power_mw(time, -current, 1.2, 60e-9, 100e-9) == pytest.approx(24.0, rel=1e-3)


@pytest.mark.parametrize("time, current", [([0.0], [1.0]), ([0, 1e-9], [1.0]), ([0, 1e-9], [np.nan, 1.0])])
def test_mean_power_bad_input(time, current):
    with pytest.raises(lock.MeasurementError):
        lock.mean_power_mw(time, current, 1.2, 0, 1)


def test_lock_voltage_interpolates_either_order():
    points = [(0.45, 2.984e9), (0.65, 3.016e9), (0.30, 2.96e9)]
    assert lock.lock_voltage(points, 3.0e9) == pytest.approx(0.55, abs=1e-9)
    assert lock.lock_voltage(list(reversed(points)), 3.0e9) == pytest.approx(0.55, abs=1e-9)


@pytest.mark.parametrize("points", [[(0.5, 3e9)], [(0.4, 3.0e9), (0.6, 2.9e9)], [(0.4, np.nan), (0.6, 3e9)]])
def test_lock_voltage_bad_curve(points):
    with pytest.raises(lock.MeasurementError):
        lock.lock_voltage(points, 3.0e9)


def test_window_mean_picks_window():
    time = np.linspace(0, 10e-9, 101)
    values = np.where(time < 5e-9, 0.5, 0.6)
    assert lock.window_mean(time, values, 5.5e-9, 10e-9) == pytest.approx(0.6)
    assert lock.window_mean(time, values, 0, 4.5e-9) == pytest.approx(0.5)
    ramp = 2 * time / 10e-9
    assert lock.window_mean(time, ramp, 0, 10e-9) == pytest.approx(1.0)


def test_cycle_frequencies_follow_a_step():
    period = np.where(np.arange(4000) < 1500, 1 / 3.0e9, 1 / 3.1e9)
    edges = np.concatenate([[0.0], np.cumsum(period)])
    marks = np.arange(1, 100) * 10e-9
    times, freqs = lock.cycle_frequencies(edges, marks)
    step = 1500 / 3.0e9
    assert freqs[times + 10e-9 < step] == pytest.approx(3.0e9, rel=1e-6)
    assert freqs[times > step + 1e-12] == pytest.approx(3.1e9, rel=1e-6)


def test_cycle_frequencies_marks_outside_fail():
    with pytest.raises(lock.MeasurementError):
        lock.cycle_frequencies(np.arange(100) * 1e-9, [0.5e-9, 200e-9])


def test_settling_time_last_excursion():
    times = np.arange(20) * 10e-9
    freqs = np.full(20, 3.1e9)
    freqs[:5] = 3.0e9
    freqs[8] = 3.1e9 + 150e3
    assert lock.settling_time(times, freqs, 3.1e9, 100e3, 20e-9) == pytest.approx(70e-9)
    freqs[8] = 3.1e9 - 150e3
    assert lock.settling_time(times, freqs, 3.1e9, 100e3, 20e-9) == pytest.approx(70e-9)
    freqs[8] = 3.1e9 + 50e3
    assert lock.settling_time(times, freqs, 3.1e9, 100e3, 20e-9) == pytest.approx(30e-9)


def test_settling_time_unsettled_fails():
    times = np.arange(10) * 10e-9
    freqs = np.full(10, 3.1e9)
    freqs[-1] = 3.0e9
    with pytest.raises(lock.MeasurementError):
        lock.settling_time(times, freqs, 3.1e9, 100e3, 0)
    with pytest.raises(lock.MeasurementError):
        lock.settling_time([], [], 3.1e9, 100e3, 0)
