import math

import numpy as np
import pytest

from stophop.edges import MeasurementError

from bench_loader import load


pump = load("pump")
pfd = load("pfd_lock")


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


def event_current(charges, times, step=5e-12):
    """Triangular current pulses, one per event, each carrying its charge."""
    time = np.arange(0, times[-1] + 4e-9, step)
    current = np.zeros_like(time)
    for charge, at in zip(charges, times):
        current += charge / 0.5e-9 * np.clip(1 - np.abs(time - at - 0.5e-9) / 0.5e-9, 0, None)
    return time, current


def test_event_charges_known_pulses():
    times = pump.event_times()
    charges = [-6e-15, -44e-15, -17e-15, -9.4e-15, -10e-15, -10.2e-15]
    time, current = event_current(charges, times)
    assert pump.event_charges(time, current, times) == pytest.approx(charges, rel=1e-3)
    assert pump.enable_charge_ratio(pump.event_charges(time, current, times)) == pytest.approx(44 / 10.1, rel=1e-3)


def test_enable_charge_ratio_picks_the_largest_either_order_and_sign():
    assert pump.enable_charge_ratio([-10e-15, -20e-15, -30e-15, -10e-15, -10e-15]) == pytest.approx(3.0)
    assert pump.enable_charge_ratio([-30e-15, -20e-15, -10e-15, -10e-15, -10e-15]) == pytest.approx(3.0)
    assert pump.enable_charge_ratio([10e-15, 10e-15, 10e-15, 10e-15, 10e-15]) == pytest.approx(1.0)
    assert pump.enable_charge_ratio([10e-15, -10e-15, 5e-15, 10e-15, 10e-15]) == pytest.approx(1.0)


@pytest.mark.parametrize("charges", [
    [-10e-15, -10e-15, -10e-15, -10e-15],
    [-10e-15, -10e-15, -10e-15, 10e-15, -10e-15],
    [-10e-15, -10e-15, -10e-15, 0.0, 0.0],
    [-10e-15, np.nan, -10e-15, -10e-15, -10e-15],
])
def test_enable_charge_ratio_bad_input(charges):
    with pytest.raises(pump.BenchError):
        pump.enable_charge_ratio(charges)


def test_event_charges_bad_input():
    times = pump.event_times()
    time, current = event_current([-1e-14] * len(times), times)
    garbled = current.copy()
    garbled[10] = np.inf
    for args in ((time, garbled, times), (time[:-1], current, times), (time[::-1], current, times),
                 (time, current, times + [times[-1] + 10e-9])):
        with pytest.raises(pump.BenchError):
            pump.event_charges(*args)


def test_event_waves_put_dn_first_by_the_error():
    waves = pump.event_waves(1.2, times=[30e-9])
    assert waves["dn"] == f"pwl(0 0 {30e-9 - pump.EVENT_ERROR:.4e} 0 {30e-9 - pump.EVENT_ERROR + 1e-10:.4e} 1.2 " \
                          f"{30e-9 + pump.EVENT_RESET:.4e} 1.2 {30e-9 + pump.EVENT_RESET + 1e-10:.4e} 0)"
    assert waves["upb"].startswith("pwl(0 1.2 3.0000e-08 1.2 3.0100e-08 0 ")
    assert waves["en"].startswith(f"pwl(0 0 {pump.ENABLE_AT:.4e} 0 ")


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


# boost turn-on

def boost_pulse(delay=0.0, ramp=10e-9, settled=50e-6, start=50e-9, stop=130e-9):
    """A pulse that starts delay after start, ramps linearly to settled and drops at stop."""
    time = np.linspace(0, 160e-9, 16001)
    current = settled * np.clip((time - start - delay) / ramp, 0, 1)
    current[time > stop] = 0.0
    return time, current


def test_turn_on_of_a_linear_ramp():
    time, current = boost_pulse()
    assert pump.turn_on_time(time, current, 50e-9, 130e-9, 50e-6, 0.5) == pytest.approx(5e-9, abs=2e-11)
    assert pump.turn_on_time(time, current, 50e-9, 130e-9, 50e-6, 0.9) == pytest.approx(9e-9, abs=2e-11)
    time, current = boost_pulse(delay=20e-9)
    assert pump.turn_on_time(time, current, 50e-9, 130e-9, 50e-6, 0.9) == pytest.approx(29e-9, abs=2e-11)
    # half the current never reaches 90% of the settled value
    assert pump.turn_on_time(time, current / 2, 50e-9, 130e-9, 50e-6, 0.9) == math.inf


def test_turn_on_waits_for_the_last_dip():
    time, current = boost_pulse(ramp=1e-9)
    current[(time > 80e-9) & (time < 82e-9)] = 20e-6
    # the 0.2 ns mean climbs back to 45 uA a sixth of the window after the dip
    assert pump.turn_on_time(time, current, 50e-9, 130e-9, 50e-6, 0.9) == pytest.approx(32.067e-9, abs=1e-11)


def test_turn_on_ignores_step_to_step_ringing():
    time, current = boost_pulse(ramp=1e-9)
    ringing = np.where(np.arange(time.size) % 2 == 0, 0.3, -0.3) * 50e-6
    ringing[time < 50e-9] = 0.0
    assert pump.turn_on_time(time, current + ringing, 50e-9, 130e-9, 50e-6, 0.9) == pytest.approx(0.9e-9, abs=2e-11)
    assert pump.charge_share(time, current + ringing, 50e-9, 130e-9, 50e-6) == pytest.approx(79.5 / 80, abs=1e-3)


def test_turn_on_of_a_reversed_pulse_never_comes():
    time, current = boost_pulse(ramp=1e-9)
    assert pump.turn_on_time(time, -current, 50e-9, 130e-9, 50e-6, 0.5) == math.inf
    assert pump.charge_share(time, -current, 50e-9, 130e-9, 50e-6) < 0


def test_charge_share_of_known_pulses():
    time, current = boost_pulse()
    assert pump.charge_share(time, current, 50e-9, 130e-9, 50e-6) == pytest.approx(75 / 80, abs=1e-4)
    time, current = boost_pulse(delay=20e-9, ramp=20e-9)
    assert pump.charge_share(time, current, 50e-9, 130e-9, 50e-6) == pytest.approx(50 / 80, abs=1e-4)
    assert pump.charge_share(time, current, 50e-9, 130e-9, 100e-6) == pytest.approx(25 / 80, abs=1e-4)
    # nothing after the pulse
    assert pump.charge_share(time, current, 131e-9, 150e-9, 50e-6) == pytest.approx(0.0, abs=1e-6)


def test_pulse_measures_refuse_garbled_input():
    time, current = boost_pulse()
    with pytest.raises(pump.BenchError):
        pump.turn_on_time(time, current[:-1], 50e-9, 130e-9, 50e-6, 0.9)
    with pytest.raises(pump.BenchError):
        pump.charge_share(time, np.where(time > 100e-9, math.nan, current), 50e-9, 130e-9, 50e-6)
    with pytest.raises(pump.BenchError):
        pump.charge_share(time, current, 130e-9, 50e-9, 50e-6)
    with pytest.raises(pump.BenchError):
        pump.turn_on_time(time, current, 50e-9, 200e-9, 50e-6, 0.9)
    with pytest.raises(pump.BenchError):
        pump.turn_on_time(time, current, 50e-9, 130e-9, 0.0, 0.9)
    with pytest.raises(pump.BenchError):
        pump.charge_share(time[::-1], current, 50e-9, 130e-9, 50e-6)


def two_pulses(order, up=100e-6, down=50e-6, idle=1e-9):
    """ser current of a run with ramps of 2 ns (first pulse) and 1 ns (second) and a small idle current."""
    time = np.arange(0, 200e-9, 10e-12)
    ser = np.full(time.size, idle)
    for (start, stop, direction), ramp in zip(pump.boost_schedule(order), (2e-9, 1e-9)):
        start, stop = start + pump.BOOST_EDGE / 2, stop + pump.BOOST_EDGE / 2
        size = up if direction > 0 else down
        inside = (time >= start) & (time < stop)
        ser[inside] += direction * size * np.clip((time[inside] - start) / ramp, 0, 1)
    return time, ser


@pytest.mark.parametrize("order", [1, -1])
def test_boost_pulse_figures_in_both_orders(order):
    time, ser = two_pulses(order)
    first, second = pump.boost_pulse_figures(time, ser, order, {1: 100e-6, -1: 50e-6})
    assert (first["direction"], second["direction"]) == (order, -order)
    assert first["rise90"] == pytest.approx(1.8e-9, abs=2e-11)
    assert first["rise50"] == pytest.approx(1.0e-9, abs=2e-11)
    assert second["rise90"] == pytest.approx(0.9e-9, abs=2e-11)
    assert first["share"] == pytest.approx(79 / 80, abs=1e-3)
    assert second["share"] == pytest.approx(29.5 / 30, abs=1e-3)
    assert abs(first["tail"]) < 1e-3 and abs(second["tail"]) < 1e-3


def test_boost_pulse_figures_catch_swapped_currents():
    time, ser = two_pulses(1)
    first, second = pump.boost_pulse_figures(time, ser, 1, {1: 50e-6, -1: 100e-6})
    assert first["share"] == pytest.approx(2 * 79 / 80, abs=2e-3)
    assert second["rise90"] == math.inf
    with pytest.raises(pump.BenchError):
        pump.boost_pulse_figures(time, ser, 0, {1: 1e-4, -1: 1e-4})
    with pytest.raises(pump.BenchError):
        late = time > 49.5e-9
        pump.boost_pulse_figures(time[late], ser[late], 1, {1: 1e-4, -1: 1e-4})
    with pytest.raises(pump.BenchError):
        pump.boost_pulse_figures(time, ser[:-1], 1, {1: 1e-4, -1: 1e-4})


def test_read_point_wants_one_row(tmp_path):
    (tmp_path / "one.txt").write_text("0 1.5e-9 0 5e-10\n")
    (tmp_path / "two.txt").write_text("0 2e-9 0 5e-10\n1 2e-9 1 5e-10\n")
    (tmp_path / "bad.txt").write_text("0 2e-9 0\n")
    assert pump.read_point(tmp_path / "one.txt") == pytest.approx((1.5e-9, 5e-10))
    with pytest.raises(pump.BenchError):
        pump.read_point(tmp_path / "two.txt")
    with pytest.raises(Exception):
        pump.read_point(tmp_path / "bad.txt")
    with pytest.raises(Exception):
        pump.read_point(tmp_path / "missing.txt")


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
