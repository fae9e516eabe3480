import sys
from pathlib import Path

import numpy as np
import pytest

from stophop import lock, model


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


def test_static_offset_flat_and_sloped():
    times = np.arange(50) * 10e-9 + 31e-9
    errors = np.full(50, 13.8e-12)
    errors[:40] = np.linspace(-100e-12, 40e-12, 40)
    mean, slope = lock.static_offset(times, errors)
    assert mean == pytest.approx(13.8e-12, abs=1e-16)
    assert slope == pytest.approx(0.0, abs=1e-9)

    centre = times[-10:].mean()
    errors[-10:] = 40e-12 - 2e-12 / 100e-9 * (times[-10:] - centre)
    mean, slope = lock.static_offset(times, errors)
    assert mean == pytest.approx(40e-12, abs=1e-16)
    assert slope * 1e12 * 100e-9 == pytest.approx(-2.0, rel=1e-9)
    mean, slope = lock.static_offset(times, -errors)
    assert mean == pytest.approx(-40e-12, abs=1e-16)
    assert slope * 1e12 * 100e-9 == pytest.approx(2.0, rel=1e-9)


def test_static_offset_uses_last_cycles_only():
    times = np.arange(20) * 10e-9
    errors = np.where(np.arange(20) < 10, 50e-12, 5e-12)
    assert lock.static_offset(times, errors)[0] == pytest.approx(5e-12)
    assert lock.static_offset(times, errors, last=20)[0] == pytest.approx(27.5e-12)


@pytest.mark.parametrize("times, errors", [
    (np.arange(9) * 1e-8, np.zeros(9)),
    (np.arange(10) * 1e-8, np.zeros(11)),
    (np.arange(10) * 1e-8, np.r_[np.zeros(9), np.nan]),
    (np.arange(10)[::-1] * 1e-8, np.zeros(10)),
    ([], []),
])
def test_static_offset_bad_input(times, errors):
    with pytest.raises(lock.MeasurementError):
        lock.static_offset(times, errors)


def test_phase_agreement_worst_cycle_either_sign():
    transistor = np.array([-100, -80, -50, -20, 0, 10, 12, 13], dtype=float) * 1e-12
    model = transistor.copy()
    model[2] += 15e-12
    model[5] -= 7e-12
    assert lock.phase_agreement(transistor, model, 100e-12) == (pytest.approx(15.0), 2)
    assert lock.phase_agreement(model, transistor, -100e-12) == (pytest.approx(15.0), 2)
    model[2] -= 30e-12
    assert lock.phase_agreement(transistor, model, 100e-12) == (pytest.approx(15.0), 2)
    model[5] += 30e-12
    assert lock.phase_agreement(transistor, model, 100e-12) == (pytest.approx(23.0), 5)
    assert lock.phase_agreement(transistor, model, 50e-12) == (pytest.approx(46.0), 5)


@pytest.mark.parametrize("transistor, model, step", [
    ([1e-12, 2e-12], [1e-12], 1e-10),
    ([], [], 1e-10),
    ([1e-12, np.nan], [1e-12, 2e-12], 1e-10),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
])
def test_phase_agreement_bad_input(transistor, model, step):
    with pytest.raises(lock.MeasurementError):
        lock.phase_agreement(transistor, model, step)


def test_tuning_near_lock_slope_and_anchor():
    def band(v):
        return 3.0e9 + 160e6 * (v - 0.55) - 100e6 * (v - 0.55) ** 2

    volts = [0.50, 0.60, 0.6310, 0.6313]
    points = [(v, band(v)) for v in volts]
    grid, curve = lock.tuning_near_lock(points, 0.63, 3.0126e9)
    assert grid[0] == pytest.approx(0.58) and grid[-1] == pytest.approx(0.68)
    assert np.interp(0.63, grid, curve) == pytest.approx(3.0126e9, abs=1.0)
    slope = (curve[6] - curve[4]) / (grid[6] - grid[4])
    assert slope == pytest.approx(144e6, rel=2e-3)
    assert lock.tuning_near_lock(list(reversed(points)), 0.63, 3.0126e9)[1] == pytest.approx(curve)


def test_tuning_near_lock_two_voltages_is_a_line():
    points = [(0.50, 2.990e9), (0.60, 3.006e9), (0.6005, 3.00608e9)]
    grid, curve = lock.tuning_near_lock(points, 0.55, 2.998e9)
    assert np.diff(curve) / np.diff(grid) == pytest.approx(np.full(10, 160e6), rel=2e-3)
    assert curve[5] == pytest.approx(2.998e9)


@pytest.mark.parametrize("points, vlock", [
    ([(0.5, 3.0e9), (0.505, 3.001e9)], 0.5),
    ([(0.5, 3.0e9), (0.6, 2.9e9)], 0.55),
    ([(0.5, 3.0e9), (0.6, np.nan)], 0.55),
    ([(0.5, 3.0e9), (0.6, 3.016e9)], np.nan),
    ([], 0.55),
])
def test_tuning_near_lock_bad_input(points, vlock):
    with pytest.raises(lock.MeasurementError):
        lock.tuning_near_lock(points, vlock, 3.0e9)


def loop_bench():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import loop

    return loop


def model_run(params, band, start, error, cycles):
    """A model run as the loop bench reads a transistor run, with its state 1.3 ns after the first edge."""
    run = model.Loop(params, n=30, band=band, vcp=start, ser=start, vtune=start, phase_error_s=error)
    run.advance(run.period + 1.3e-9)
    after_first = dict(vcp=run.vcp, ser=run.ser, vtune=run.vtune)
    run.run_cycles(cycles)
    times, _, errors, _ = run.cycle_arrays()
    return dict(times=times, errors=errors, initial=dict(vcp=start, ser=start, vtune=start), after_first=after_first,
                start_after_s=1.3e-9)


def test_model_phase_lines_up_with_the_run():
    loop = loop_bench()
    params = model.nominal_params()
    start = model.Curve(*params.bands[5]).voltage(3.0e9)
    result = model_run(params, 5, start, -100e-12, 40)
    assert result["times"].size == 40
    assert result["errors"][0] == pytest.approx(-100e-12, abs=1e-15)
    modelled = loop.model_phase(params, 30, dict(band=5), result)
    assert modelled.size == 39
    assert lock.phase_agreement(result["errors"][1:], modelled, 100e-12)[0] < 1e-3

    late = dict(result, times=result["times"][:-1], errors=result["errors"][1:])
    modelled = loop.model_phase(params, 30, dict(band=5), late)
    assert lock.phase_agreement(late["errors"][1:], modelled, 100e-12)[0] > 1

    away = model_run(params, 5, start + 5e-3, -100e-12, 40)
    away["after_first"] = result["after_first"]
    modelled = loop.model_phase(params, 30, dict(band=5), away)
    assert lock.phase_agreement(away["errors"][1:], modelled, 100e-12)[0] > 10

    with pytest.raises(lock.MeasurementError):
        loop.model_phase(params, 30, dict(band=5), dict(result, times=result["times"][:2], errors=result["errors"][:2]))


def test_cycle_counts_find_the_modulus():
    tank = np.arange(400) / 3.0e9
    div = tank[5::30][:8]
    assert list(lock.cycle_counts(tank, div)) == [30] * 7
    div = np.concatenate([tank[5:200:30], tank[185 + 31::31][:3]])
    counts = lock.cycle_counts(tank, div)
    assert counts[0] == 30 and counts[-1] == 31


@pytest.mark.parametrize("tank, div", [
    (np.arange(10) * 1e-9, [0.5e-9]),
    (np.arange(10) * 1e-9, [2e-9, 20e-9]),
    (np.arange(10)[::-1] * 1e-9, [1e-9, 3e-9]),
])
def test_cycle_counts_bad_input(tank, div):
    with pytest.raises(lock.MeasurementError):
        lock.cycle_counts(tank, div)


def test_rate_means_follow_a_ramp_and_a_step():
    time = np.linspace(0, 100e-9, 1001)
    ramp = 3.0e9 + time * 1e15
    marks = np.array([10e-9, 20.05e-9, 35e-9])
    starts, means = lock.rate_means(time, ramp, marks)
    assert list(starts) == list(marks[:-1])
    assert means[0] == pytest.approx(3.0e9 + 15.025e-9 * 1e15, rel=1e-12)
    assert means[1] == pytest.approx(3.0e9 + 27.525e-9 * 1e15, rel=1e-12)
    step = np.where(time < 50e-9, 3.0e9, 3.1e9)
    _, means = lock.rate_means(time, step, [40e-9, 50e-9, 60e-9])
    # the sampled step rises over the one 0.1 ns interval before 50 ns
    assert means[0] == pytest.approx(3.0e9 + 0.05e9 * 0.01, rel=1e-9)
    assert means[1] == pytest.approx(3.1e9, rel=1e-9)


@pytest.mark.parametrize("time, rate, marks", [
    (np.linspace(0, 1e-7, 11), np.ones(10), [0, 5e-8]),
    (np.linspace(0, 1e-7, 11), np.full(11, np.nan), [0, 5e-8]),
    (np.linspace(0, 1e-7, 11), np.ones(11), [0, 2e-7]),
    (np.linspace(0, 1e-7, 11), np.ones(11), [5e-8]),
])
def test_rate_means_bad_input(time, rate, marks):
    with pytest.raises(lock.MeasurementError):
        lock.rate_means(time, rate, marks)
