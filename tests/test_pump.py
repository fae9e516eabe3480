import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from stophop.edges import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pump = load("pump")
pfd = load("pfd")


# pump match

def test_mismatch_sign_and_size():
    up = np.array([105e-6, 100e-6, 95e-6])
    dn = np.array([95e-6, 100e-6, 105e-6])
    assert pump.mismatch_pct(up, dn) == pytest.approx([10.0, 0.0, -10.0])


def test_mismatch_rejects_bad_currents():
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct([1e-4, 1e-4], [1e-4])
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct([1e-4, math.nan], [1e-4, 1e-4])
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct([1e-4, -1e-4], [1e-4, 1e-4])
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct([], [])


def sweep():
    return np.round(np.arange(0.20, 0.951, 0.05), 3)


def test_worst_takes_the_largest_magnitude_in_either_order():
    vcp = sweep()
    low = np.zeros(vcp.size)
    high = np.zeros(vcp.size)
    low[vcp == 0.30] = -3.0
    high[vcp == 0.80] = 2.0
    assert pump.worst_in_window(vcp, {0: low, 3: high}) == (3.0, -3.0, 0.30, 0)
    assert pump.worst_in_window(vcp, {3: high, 0: low}) == (3.0, -3.0, 0.30, 0)
    high[vcp == 0.80] = 4.0
    assert pump.worst_in_window(vcp, {0: low, 3: high}) == (4.0, 4.0, 0.80, 3)
    assert pump.worst_in_window(vcp, {3: high, 0: low}) == (4.0, 4.0, 0.80, 3)


def test_worst_ignores_points_outside_the_window():
    vcp = sweep()
    values = np.where(vcp > 0.85, -30.0, 0.5)
    assert pump.worst_in_window(vcp, {1: values})[0] == pytest.approx(0.5)


def test_worst_refuses_a_short_sweep_or_garbled_code():
    vcp = np.round(np.arange(0.40, 0.951, 0.05), 3)
    with pytest.raises(pump.BenchError):
        pump.worst_in_window(vcp, {0: np.zeros(vcp.size)})
    vcp = sweep()
    with pytest.raises(pump.BenchError):
        pump.worst_in_window(vcp, {0: np.zeros(vcp.size - 1)})
    with pytest.raises(pump.BenchError):
        pump.worst_in_window(vcp, {0: np.full(vcp.size, math.nan)})
    with pytest.raises(pump.BenchError):
        pump.worst_in_window(vcp, {})


def test_holding_window_interpolates_both_edges():
    vcp = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    size = np.array([9.0, 7.0, 3.0, 0.0, 0.0, 1.0, 4.0, 6.0])
    low, high = pump.holding_window(vcp, size, limit=5.0, centre=0.55)
    assert low == pytest.approx(0.35)
    assert high == pytest.approx(0.85)
    low, high = pump.holding_window(vcp, -size, limit=5.0, centre=0.55)
    assert (low, high) == pytest.approx((0.35, 0.85))


def test_holding_window_stops_at_the_sweep_ends():
    vcp = np.array([0.2, 0.3, 0.4])
    assert pump.holding_window(vcp, np.zeros(3), centre=0.3) == (0.2, 0.4)


def test_holding_window_fails_when_the_centre_misses():
    vcp = np.array([0.5, 0.55, 0.6])
    with pytest.raises(pump.BenchError):
        pump.holding_window(vcp, np.array([1.0, 6.0, 1.0]), limit=5.0, centre=0.55)
    with pytest.raises(pump.BenchError):
        pump.holding_window(vcp[::-1], np.zeros(3))


def test_settle_time_of_a_ringing_step():
    time = np.linspace(0, 300e-9, 3001)
    start = 20e-9
    after = np.clip(time - start, 0, None)
    current = 100e-6 * (1 - np.exp(-after / 10e-9) * np.cos(2 * np.pi * after / 40e-9))
    current[time < start] = 0.0
    settle = pump.settle_time(time, current, start, 100e-6, band=0.01)
    assert 35e-9 < settle < 47e-9


def test_settle_time_never_settled_and_wrong_final():
    time = np.linspace(0, 100e-9, 101)
    current = np.full(time.size, 90e-6)
    assert pump.settle_time(time, current, 10e-9, 100e-6) == math.inf
    assert pump.settle_time(time, current, 10e-9, 90e-6) == 0.0
    with pytest.raises(pump.BenchError):
        pump.settle_time(time, current, 10e-9, -1e-4)
    with pytest.raises(pump.BenchError):
        pump.settle_time(time, current, 200e-9, 90e-6)


def test_read_sweep_refuses_a_short_file(tmp_path):
    run = type("Run", (), {"folder": tmp_path})()
    start, stop, step = pump.SWEEP
    vcp = np.arange(start, stop + step / 2, step)
    (tmp_path / "up0.txt").write_text("".join(f"{v:.4f} {1e-4:.6e}\n" for v in vcp))
    (tmp_path / "dn0.txt").write_text("".join(f"{v:.4f} {-1e-4:.6e}\n" for v in vcp))
    (tmp_path / "up1.txt").write_text("".join(f"{v:.4f} {1e-4:.6e}\n" for v in vcp[:-3]))
    assert pump.read_sweep(run, "up0")[1] == pytest.approx(np.full(vcp.size, 1e-4))
    assert pump.read_sweep(run, "dn0")[1] == pytest.approx(np.full(vcp.size, 1e-4))
    with pytest.raises(pump.BenchError):
        pump.read_sweep(run, "up1")
    with pytest.raises(Exception):
        pump.read_sweep(run, "dn3")


# static phase offset

def test_static_offset_of_a_known_line():
    phases = [-20, -10, 0, 10, 20, 30]
    charges = [0.1 * (p - 13.8) for p in phases]
    offset, slope = pfd.static_offset(phases, charges)
    assert offset == pytest.approx(13.8)
    assert slope == pytest.approx(0.1)
    offset, _ = pfd.static_offset(phases[::-1], charges[::-1])
    assert offset == pytest.approx(13.8)


def test_static_offset_refuses_a_falling_line():
    phases = [-20, -10, 0, 10, 20]
    with pytest.raises(MeasurementError):
        pfd.static_offset(phases, [-0.1 * p for p in phases])


def test_static_offset_refuses_a_zero_outside_the_run():
    phases = [-20, -10, 0, 10, 20]
    with pytest.raises(MeasurementError):
        pfd.static_offset(phases, [0.1 * (p + 40) for p in phases])


def test_static_offset_refuses_garbled_points():
    with pytest.raises(MeasurementError):
        pfd.static_offset([0, 10], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        pfd.static_offset([0, 10, 20], [0.0, math.nan, 2.0])
    with pytest.raises(MeasurementError):
        pfd.static_offset([5, 5, 5], [0.0, 1.0, 2.0])


def test_cycle_charges_of_known_pulses():
    # ref edges at 10, 20, 30 ns; 100 uA for 100 ps after each, then -100 uA for 50 ps
    time = np.arange(0, 40e-9, 1e-12)
    ref = np.where((time % 10e-9) < 5e-9, 1.2, 0.0)
    ref[time < 10e-9] = 0.0
    phase = time % 10e-9
    current = np.where(phase < 100e-12, 100e-6, 0.0) - np.where((phase >= 100e-12) & (phase < 150e-12), 100e-6, 0.0)
    current[time < 10e-9] = 0.0
    charges = pfd.cycle_charges(time, ref, current, 1.2, 3)
    assert charges * 1e15 == pytest.approx([5.0, 5.0, 5.0], abs=0.2)
    with pytest.raises(MeasurementError):
        pfd.cycle_charges(time, ref, current, 1.2, 4)
