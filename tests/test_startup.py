import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from stophop import bench, startup
from stophop.edges import MeasurementError

RTL = Path(__file__).resolve().parent.parent / "rtl" / "stophop_ctrl.sv"
PERIOD = 1 / startup.REFERENCE_HZ
FINAL = {"vvar": 0.88, "vreg": 0.95, "tail": 0.47}
# bands 42 MHz apart, code 1 10 MHz above 3.0 GHz and code 0 32 MHz below it
BANDS = {code: 2.968e9 + 42e6 * code for code in startup.CODES}


def waves_with(vvar_deviation, stop=300e-6, step=10e-9):
    time = np.arange(0.0, stop + step / 2, step)
    waves = {node: np.full(time.size, value) for node, value in FINAL.items()}
    waves["vvar"] = waves["vvar"] + vvar_deviation(time)
    return startup.Startup(time, waves, dict(FINAL), tail_slope=1e-3)


def exponential(amplitude, tau):
    return lambda time: amplitude * np.exp(-time / tau)


def gains(vvar=-240e6, vreg=-10e6, tail=500e6):
    return {"vvar": vvar, "vreg": vreg, "tail": tail}


# count error of a settling wave

@pytest.mark.parametrize("gain", [-240e6, 120e6])
def test_count_error_of_an_exponential(gain):
    amplitude, tau = -0.3, 4.8e-6
    result = startup.search(waves_with(exponential(amplitude, tau)), gains(vvar=gain), BANDS, wait_cycles=1024)
    for row, window in zip(result.counts, startup.search_windows(1024)):
        decay = math.exp(-window.begin / tau) - math.exp(-window.end / tau)
        assert row.error == pytest.approx(gain * amplitude * tau * decay / window.n, rel=1e-4, abs=1e-9)
    first = result.counts[0]
    assert math.copysign(1, first.error) == math.copysign(1, gain * amplitude)
    assert abs(first.error) > 0.5
    assert result.worst_error == first.error


def test_settled_wave_counts_the_band():
    result = startup.search(waves_with(lambda time: 0 * time), gains(), BANDS)
    assert all(row.error == 0 for row in result.counts)
    assert result.counts[1].expected == pytest.approx(3.010e9 * 1024 / 3.0e9, rel=1e-12)
    assert result.counts[1].count == 1027
    assert result.codes == {30: 1, 31: 3}
    assert result.failed == {30: False, 31: False}


def test_time_constant_of_an_exponential():
    time = np.arange(0.0, 100e-6, 10e-9)
    for tau in (1.7e-6, 4.8e-6):
        wave = 0.9 - 0.6 * np.exp(-time / tau)
        assert startup.time_constant(time, wave, 0.9) == pytest.approx(tau, rel=1e-3)


def test_time_constant_refuses_a_wave_that_never_arrives():
    time = np.arange(0.0, 20e-6, 10e-9)
    wave = 0.9 - 0.6 * np.exp(-time / 10e-6)
    with pytest.raises(MeasurementError):
        startup.time_constant(time, wave, 0.9)


# schedule against the logic

def rtl_parameter(name):
    found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", RTL.read_text())
    assert found, f"no {name} in the logic"
    return int(found.group(1))


def test_schedule_matches_the_logic():
    assert rtl_parameter("WINDOW") == startup.WINDOW
    assert rtl_parameter("SEARCH_SETTLE") == startup.SEARCH_SETTLE
    assert rtl_parameter("WAIT_CYCLES") == startup.WAIT_CYCLES
    text = RTL.read_text()
    assert re.search(r"search_code\s*<=\s*search_code\s*\+\s*3'd1;", text)
    assert re.search(r"a_next\s*=\s*search_rate;", text) and re.search(r"bank_next\s*=\s*search_code;", text)


def test_code_order_and_window_times():
    windows = startup.search_windows(4096)
    assert [(window.n, window.code) for window in windows] == [(n, code) for n in (30, 31) for code in range(8)]
    opened = 4096 + 8 - 1.5
    assert windows[0].begin == pytest.approx(opened * PERIOD)
    assert windows[1].begin - windows[0].begin == pytest.approx(1032 * PERIOD)
    assert windows[8].begin == pytest.approx((opened + 8 * 1032) * PERIOD)
    assert all(window.end - window.begin == pytest.approx(1024 * PERIOD) for window in windows)
    assert windows[-1].end <= startup.search_stop(4096) - 4096 * PERIOD


def test_stop_covers_the_doubled_wait():
    assert startup.search_stop(4096) == pytest.approx((2 * 4096 + 16 * 1032) * PERIOD)


# stored code

def step_down(depth, until):
    return lambda time: np.where(time < until, depth, 0.0)


def test_unsettled_wave_moves_the_stored_code():
    # 0.15 V low on vvar pushes +36 MHz, 12.3 counts, over code 0's window
    # at a 1000-cycle wait and only part of it at 2000 cycles
    slow = waves_with(step_down(-0.15, 25e-6))
    result = startup.compare_waits(slow, gains(vreg=0, tail=0), BANDS, wait_cycles=1000)
    assert result.at_wait.codes[30] == 0
    assert result.at_double.codes[30] == 1
    assert result.differ == 1


def test_wave_pushing_away_leaves_the_code():
    slow = waves_with(step_down(-0.15, 25e-6))
    result = startup.compare_waits(slow, gains(vvar=240e6, vreg=0, tail=0), BANDS, wait_cycles=1000)
    assert result.at_wait.codes == result.at_double.codes == {30: 1, 31: 3}
    assert result.differ == 0


def rows(n, errors):
    return [startup.Count(n, code, 1024 + error, 0.0, 1024 + error) for code, error in enumerate(errors)]


@pytest.mark.parametrize("errors, code", [
    ([20, 9, 3, 5, -2, 30, 40, 50], 4),
    ([20, 9, 3, 5, 4, 30, 40, 50], 2),
    ([20, 9, -3, 5, 3, 30, 40, 50], 2),
    ([20, 9, 3, 5, -3, 30, 40, 50], 2),
])
def test_nearest_count_wins_and_the_first_keeps_a_tie(errors, code):
    codes, failed = startup.stored_codes(rows(30, errors) + rows(31, errors))
    assert codes == {30: code, 31: code}
    assert failed == {30: False, 31: False}


def test_search_fails_beyond_sixteen_counts():
    codes, failed = startup.stored_codes(rows(30, [-17, 20, 30, 40, 50, 60, 70, 80]) + rows(31, [16] * 8))
    assert codes == {30: 0, 31: 0}
    assert failed == {30: True, 31: False}


# gains

def test_pushing_result_gives_the_tail_per_volt_of_gate():
    result = SimpleNamespace(gain_vvar=-240e6, gain_vreg=-10e6, gain_bias=-18e6)
    found = startup.node_gains(result, tail_slope=2e-3)
    assert found == {"vvar": -240e6, "vreg": -10e6, "tail": pytest.approx(-9e9)}
    for slope in (None, 0.0, math.nan):
        with pytest.raises(MeasurementError):
            startup.node_gains(result, tail_slope=slope)


def test_plain_gains_need_every_node():
    with pytest.raises(MeasurementError):
        startup.node_gains({"vvar": -240e6, "vreg": -10e6})
    with pytest.raises(MeasurementError):
        startup.node_gains(gains(tail=math.nan))


# inputs that must fail

def test_waves_ending_before_the_search_fail():
    short = waves_with(lambda time: 0 * time, stop=100e-6)
    with pytest.raises(MeasurementError):
        startup.compare_waits(short, gains(), BANDS)


def test_drifting_wave_has_no_final_value():
    time = np.arange(0.0, 100e-6, 10e-9)
    with pytest.raises(MeasurementError):
        startup.final_values(time, {"vvar": 0.88 + 20.0 * time})


def test_missing_band_fails():
    with pytest.raises(MeasurementError):
        startup.search(waves_with(lambda time: 0 * time), gains(), {code: BANDS[code] for code in range(7)})


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_reads_a_good_table(tmp_path):
    columns = len(startup.NODES) + len(startup.EXTRA_NODES)
    time = np.linspace(0, 1e-6, 200)
    path = tmp_path / "startup.txt"
    write_table(path, [[t] + [0.5 + k for k in range(columns)] for t in time])
    read_time, waves = startup.read_startup(path)
    assert read_time.size == 200
    assert list(waves) == [*startup.NODES, *startup.EXTRA_NODES]
    assert waves["vreg"][0] == pytest.approx(1.5)


@pytest.mark.parametrize("content", [None, "", "0 1 2\n1e-9 1 2\n2e-9 1 2\n", "time vvar vreg\nx y z\n"])
def test_missing_or_garbled_table_fails(tmp_path, content):
    path = tmp_path / "startup.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(bench.SimulationError):
        startup.read_startup(path)


def test_table_with_nan_fails(tmp_path):
    columns = len(startup.NODES) + len(startup.EXTRA_NODES)
    table = [[t] + [0.5] * columns for t in np.linspace(0, 1e-6, 200)]
    table[50][2] = math.nan
    path = tmp_path / "startup.txt"
    write_table(path, table)
    with pytest.raises(bench.SimulationError):
        startup.read_startup(path)


def test_tail_slope_needs_both_points():
    printed = " v(xvco.tgate) = 4.6990e-01\n v(xvco.tgate) = 4.6994e-01\n"
    assert startup.tail_slope(printed) == pytest.approx(1e-3)
    with pytest.raises(bench.SimulationError):
        startup.tail_slope(printed.splitlines()[0])
    with pytest.raises(bench.SimulationError):
        startup.tail_slope(" v(xvco.tgate) = nan\n v(xvco.tgate) = 4.6994e-01\n")
