import math
from pathlib import Path

import numpy as np
import pytest

from stophop import spur

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 10e-9


def ripple(amplitude, cycles=12, drift=0.0, second=0.0, phase=0.7):
    """A settled vtune ripple on uneven time steps: a tone, its second harmonic and a drift."""
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(5e-12, 30e-12, size=int(cycles * PERIOD / 17e-12)))
    time = time[time < cycles * PERIOD]
    wave = (0.55 + amplitude * np.cos(2 * math.pi * time / PERIOD + phase)
            + second * np.sin(4 * math.pi * time / PERIOD) + drift * time / PERIOD)
    return time, wave


# tone and dBc

def test_known_tone_gives_known_dbc():
    # 100 uV at 500 MHz/V: 20 log10(5e4 / 2e8) = -72.04 dBc
    time, wave = ripple(100e-6, drift=3e-6, second=40e-6)
    amplitudes = spur.tones(time, wave, 1e-9, 10, PERIOD)
    assert amplitudes[0] == pytest.approx(100e-6, rel=0.005)
    assert amplitudes[1] == pytest.approx(40e-6, rel=0.01)
    dbc = spur.spur_dbc(500e6, amplitudes[0], 100e6)
    assert dbc == pytest.approx(20 * math.log10(2.5e-4), abs=0.1)


def test_a_factor_of_two_shows():
    time, wave = ripple(200e-6)
    amplitude = spur.tones(time, wave, 1e-9, 10, PERIOD)[0]
    assert spur.spur_dbc(500e6, amplitude, 100e6) == pytest.approx(20 * math.log10(5e-4), abs=0.1)
    assert spur.spur_dbc(500e6, 100e-6, 200e6) == pytest.approx(20 * math.log10(1.25e-4), abs=0.01)


def test_drift_is_taken_out():
    time, wave = ripple(10e-6, drift=50e-6)
    assert spur.tones(time, wave, 1e-9, 10, PERIOD)[0] == pytest.approx(10e-6, rel=0.01)


def test_spur_refuses_bad_inputs():
    for values in ((0.0, 1e-4, 1e8), (5e8, -1e-4, 1e8), (5e8, math.nan, 1e8), (5e8, 1e-4, 0.0)):
        with pytest.raises(spur.SpurError):
            spur.spur_dbc(*values)


def test_window_outside_the_run_fails():
    time, wave = ripple(100e-6, cycles=5)
    with pytest.raises(spur.SpurError):
        spur.tones(time, wave, 1e-9, 10, PERIOD)
    with pytest.raises(spur.SpurError):
        spur.tones(time, np.where(time > 20e-9, math.nan, wave), 1e-9, 3, PERIOD)


# worse of two rates

def test_worse_rate_in_both_orders():
    assert spur.worst_rate({30: -70.0, 31: -66.0}) == (31, -66.0)
    assert spur.worst_rate({31: -66.0, 30: -70.0}) == (31, -66.0)
    assert spur.worst_rate({30: -60.0, 31: -66.0}) == (30, -60.0)
    assert spur.worst_rate({31: -66.0, 30: -60.0}) == (30, -60.0)


def test_worse_rate_refuses_a_missing_figure():
    with pytest.raises(spur.SpurError):
        spur.worst_rate({})
    with pytest.raises(spur.SpurError):
        spur.worst_rate({30: -70.0, 31: math.nan})
    with pytest.raises(spur.SpurError):
        spur.worst_rate({30: None, 31: -70.0})


# waveform files

def test_reads_a_waveform(tmp_path):
    path = tmp_path / "wave.txt"
    time, wave = ripple(100e-6, cycles=3)
    np.savetxt(path, np.column_stack([time, wave, time, 2 * wave]))
    read_time, (first, second) = spur.read_wave(path, 2)
    assert np.allclose(read_time, time) and np.allclose(second, 2 * first)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(spur.SpurError):
        spur.read_wave(tmp_path / "absent.txt", 2)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spur.SpurError):
        spur.read_wave(tmp_path / "empty.txt", 2)
    with pytest.raises(spur.SpurError):
        spur.read_wave(CASES / "spur_garbled.txt", 2)
    with pytest.raises(spur.SpurError):
        spur.read_wave(CASES / "spur_garbled.txt", 1)
    (tmp_path / "nan.txt").write_text("0 0.5\n1e-9 nan\n2e-9 0.5\n")
    with pytest.raises(spur.SpurError):
        spur.read_wave(tmp_path / "nan.txt", 1)
    (tmp_path / "back.txt").write_text("0 0.5\n2e-9 0.5\n1e-9 0.5\n")
    with pytest.raises(spur.SpurError):
        spur.read_wave(tmp_path / "back.txt", 1)


# offset search

def synthetic_drift(zero, slope=1.7e6, bend=0.0):
    calls = []

    def drift(offset):
        calls.append(offset)
        return slope * (offset - zero) + bend * (offset - zero) ** 2 * 1e12
    return drift, calls


def test_search_finds_the_known_zero():
    drift, calls = synthetic_drift(-7.3e-12, slope=1.5e6, bend=2e3)
    offset, residual, history = spur.search_offset(drift, 0.0, 1.7e6)
    assert offset == pytest.approx(-7.3e-12, abs=0.2e-12)
    assert len(history) == len(calls) <= 4
    assert history[-1][0] == offset


def test_search_finds_a_positive_zero_from_either_side():
    for first in (0.0, 30e-12):
        drift, _ = synthetic_drift(12.0e-12)
        offset, _, _ = spur.search_offset(drift, first, 1.7e6)
        assert offset == pytest.approx(12.0e-12, abs=0.2e-12)


def test_search_refuses_a_drift_of_the_wrong_sense():
    drift, _ = synthetic_drift(5e-12, slope=-1.7e6)
    with pytest.raises(spur.SpurError):
        spur.search_offset(drift, 0.0, 1.7e6)


def test_search_reaches_a_far_zero_and_stops_short_of_the_period():
    drift, _ = synthetic_drift(1.9e-9, slope=0.6e6)
    offset, _, history = spur.search_offset(drift, 0.0, 1.7e6)
    assert offset == pytest.approx(1.9e-9, abs=0.2e-12)
    drift, _ = synthetic_drift(6e-9, slope=1.7e6)
    with pytest.raises(spur.SpurError):
        spur.search_offset(drift, 0.0, 1.7e6)


def test_search_cut_at_the_reach_runs_there_and_reports_the_imbalance():
    # zero at 10.2 ns, past the 9 ns reach: the last run is at +9 ns
    drift, calls = synthetic_drift(10.2e-9, slope=14e6)
    with pytest.raises(spur.Unbalanced) as caught:
        spur.search_offset(drift, 0.0, 1.4e7, runs=8, step_limit=2e-9, reach=9e-9,
                           run_at_reach=True)
    assert caught.value.offset == pytest.approx(9e-9, abs=1e-18)
    assert calls[-1] == caught.value.offset
    assert caught.value.history[-1][1] == pytest.approx(14e6 * (9e-9 - 10.2e-9))
    # the same on the negative side
    drift, calls = synthetic_drift(-9.5e-9, slope=14e6)
    with pytest.raises(spur.Unbalanced) as caught:
        spur.search_offset(drift, 0.0, 1.4e7, runs=8, step_limit=2e-9, reach=9e-9, run_at_reach=True)
    assert caught.value.offset == pytest.approx(-9e-9, abs=1e-18)
    assert calls.count(-9e-9) == 1


def test_search_cut_at_the_reach_still_finds_a_zero_inside_it():
    drift, _ = synthetic_drift(8.6e-9, slope=14e6, bend=2e-3)
    offset, _, history = spur.search_offset(drift, 0.0, 1.4e7, runs=8, step_limit=2e-9, reach=9e-9,
                                            run_at_reach=True)
    assert offset == pytest.approx(8.6e-9, abs=0.2e-12)
    assert all(abs(o) <= 9e-9 for o, _ in history)


def test_unbalanced_is_a_spur_error_for_callers_without_the_cut():
    assert issubclass(spur.Unbalanced, spur.SpurError)


def test_search_stops_on_a_small_drift_when_noise_hides_the_slope():
    # a weak pump: 0.016 fC per ps, with 0.27 fC of noise from one run to the next
    state = {"k": 0}

    def noisy(offset):
        state["k"] += 1
        return 0.016e-15 * (offset - 5.07e-9) * 1e12 + (0.27e-15 if state["k"] % 2 else -0.27e-15) * (state["k"] > 3)
    with pytest.raises(spur.SpurError):
        spur.search_offset(noisy, 0.0, 100e-6, runs=8, step_limit=2e-9, reach=8e-9)
    state["k"] = 0
    offset, residual, _ = spur.search_offset(noisy, 0.0, 100e-6, runs=8, step_limit=2e-9, reach=8e-9,
                                             small=lambda charge: abs(charge) < 2e-15)
    assert abs(residual) < 2e-15
    assert offset == pytest.approx(5.07e-9, abs=150e-12)


def test_search_refuses_a_drift_that_never_moves():
    with pytest.raises(spur.SpurError):
        spur.search_offset(lambda offset: 3e-6, 0.0, 1.7e6)


def test_drift_per_cycle():
    time, wave = ripple(50e-6, drift=2e-6)
    assert spur.drift_per_cycle(time, wave, 1e-9, 10, PERIOD) == pytest.approx(2e-6, rel=0.01)


def test_charge_per_cycle_keeps_short_pulses():
    # 100 uA pulses of 20 ps every period on coarse steps between them: 2 fC a cycle
    edges = np.arange(12) * PERIOD + 3e-9
    time = np.unique(np.concatenate([np.arange(0, 12 * PERIOD, 0.3e-9), edges - 1e-12, edges,
                                     edges + 20e-12, edges + 21e-12]))
    current = np.zeros_like(time)
    for edge in edges:
        current[(time >= edge) & (time <= edge + 20e-12)] = 100e-6
    charge = spur.charge_per_cycle(time, current, 1e-9, 10, PERIOD)
    assert charge == pytest.approx(2.1e-15, rel=1e-3)
    with pytest.raises(spur.SpurError):
        spur.charge_per_cycle(time, current, 1e-9, 20, PERIOD)


# band and lock point

def test_nearest_band_walks_either_sense():
    falling = {band: 3.25e9 - 42e6 * band for band in range(8)}
    asked = []

    def measure(band):
        asked.append(band)
        return falling[band]
    band, known = spur.nearest_band(measure, 3.0e9, 2)
    assert band == 6 and len(asked) == len(set(asked)) <= 6
    rising = {band: 2.9e9 + 42e6 * band for band in range(8)}
    assert spur.nearest_band(rising.get, 3.1e9, 2)[0] == 5
    assert spur.nearest_band(rising.get, 3.6e9, 2)[0] == 7


def test_lock_point():
    points = [(0.53, 3.0e9 - 3.2e6), (0.57, 3.0e9 + 4.8e6), (0.45, 2.98e9)]
    vlock, kvco = spur.lock_point(points, 3.0e9)
    assert kvco == pytest.approx(200e6)
    assert vlock == pytest.approx(0.546)
    with pytest.raises(spur.SpurError):
        spur.lock_point([(0.5, 3.0e9), (0.6, 2.9e9)], 3.0e9)


def tank(band, vtune):
    """Eight bands 42 MHz apart, falling with the code, 160 MHz/V with a little curvature."""
    return 3.24e9 - 42e6 * band + 160e6 * (vtune - 0.55) + 40e6 * (vtune - 0.55) ** 2


@pytest.mark.parametrize("target", [3.0e9, 3.1e9])
def test_find_lock_lands_on_the_target_in_the_nearest_band(target):
    asked = []

    def frequencies(band, points, name):
        asked.append(name)
        return [tank(band, v) for v in points]

    band, vlock, kvco = spur.find_lock(lambda band: tank(band, 0.55), frequencies, 0.55, target, 4, "tune")
    assert band == min(range(8), key=lambda code: abs(tank(code, 0.55) - target))
    assert tank(band, vlock) == pytest.approx(target, abs=20e3)
    assert kvco == pytest.approx(160e6 + 80e6 * (vlock - 0.55), rel=0.02)
    assert asked[0] == "tune_0"


def test_find_lock_steps_toward_the_target_either_way():
    seen = []

    def frequencies(band, points, name):
        seen.append(points)
        return [tank(band, v) for v in points]

    above = tank(3, 0.55) + 10e6
    below = tank(3, 0.55) - 10e6
    spur.find_lock(lambda band: tank(band, 0.55), frequencies, 0.55, above, 3, "up")
    assert seen[0][0] == pytest.approx(0.65)
    seen.clear()
    spur.find_lock(lambda band: tank(band, 0.55), frequencies, 0.55, below, 3, "down")
    assert seen[0][0] == pytest.approx(0.45)


def test_find_lock_fails_when_the_estimate_keeps_moving():
    def frequencies(band, points, name):
        # every pair reads a different curve, so no estimate settles
        shift = 30e6 * len(name)
        return [tank(band, v) + shift * (1 if "_1" in name else -1) for v in points]

    with pytest.raises(spur.SpurError):
        spur.find_lock(lambda band: tank(band, 0.55), frequencies, 0.55, 3.1e9, 2, "tune", rounds=2)
