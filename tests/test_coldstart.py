import math

import numpy as np
import pytest

from model_params import plain_params
from stophop import coldstart, model
from stophop.edges import MeasurementError

COUNT_HZ = 3.0e9 / 1024


def band(f_mid, slope=160e6, vmid=0.55):
    vtune = np.array([0.30, 0.45, 0.55, 0.65, 0.80])
    return vtune, f_mid + slope * (vtune - vmid) + 20e6 * (vtune - vmid) ** 2


def params_with(bands):
    return plain_params(bands=bands)


# band 2 is 70 MHz above band 3 and 40 MHz below band 1, codes out of frequency order
BANK = params_with({3: band(2.92e9), 0: band(3.08e9), 2: band(2.99e9), 1: band(3.03e9)})
AT_VMID = {3: 2.92e9, 0: 3.08e9, 2: 2.99e9, 1: 3.03e9}


# worst residual

def test_worst_residual_takes_half_the_step_beyond_the_target_plus_a_count():
    residuals = coldstart.worst_residuals(BANK, 30, 2)
    assert residuals[1] == pytest.approx(35e6 + COUNT_HZ, abs=1.0)
    assert residuals[-1] == pytest.approx(-(20e6 + COUNT_HZ), abs=1.0)


def test_worst_residual_count_follows_the_rate():
    residuals = coldstart.worst_residuals(BANK, 31, 1)
    # band 1 is 40 MHz above band 2 and 50 MHz below band 0
    assert residuals[1] == pytest.approx(20e6 + 3.1e9 / 1024, abs=1.0)
    assert residuals[-1] == pytest.approx(-(25e6 + 3.1e9 / 1024), abs=1.0)


def test_band_at_the_end_of_the_bank_takes_its_one_step_both_ways():
    residuals = coldstart.worst_residuals(BANK, 30, 3)
    assert residuals[1] == pytest.approx(35e6 + COUNT_HZ, abs=1.0)
    assert residuals[-1] == pytest.approx(-(35e6 + COUNT_HZ), abs=1.0)


def test_worst_residual_takes_the_neighbours_from_the_search_frequencies():
    # curves of the chosen bands only, as the fit keeps them, and every band at vmid
    chosen = params_with({2: band(2.99e9), 0: band(3.08e9)})
    at_vmid = {0: 3.08e9, 1: 3.03e9, 2: 2.99e9, 3: 2.92e9}
    residuals = coldstart.worst_residuals(chosen, 30, 2, at_vmid)
    assert residuals[1] == pytest.approx(35e6 + COUNT_HZ, abs=1.0)
    assert residuals[-1] == pytest.approx(-(20e6 + COUNT_HZ), abs=1.0)
    moved = coldstart.at_residual(chosen, 30, 2, -1, at_vmid)
    assert float(model.Curve(*moved.bands[2])(0.55)) == pytest.approx(3.0e9 - 20e6 - COUNT_HZ, abs=1e-3)


def test_worst_residual_refuses_a_missing_band_or_a_single_band():
    with pytest.raises(model.ParameterError):
        coldstart.worst_residuals(BANK, 30, 7)
    with pytest.raises(model.ParameterError):
        coldstart.worst_residuals(params_with({2: band(2.99e9)}), 30, 2)
    with pytest.raises(model.ParameterError):
        coldstart.worst_residuals(BANK, 30, 2, {2: 2.99e9, 3: math.nan})


# shifted curve

def test_shifted_curve_gives_the_asked_frequency_at_vmid():
    for asked in (3.0e9 + 37.93e6, 3.0e9 - 22.93e6):
        moved = coldstart.shifted(BANK, 2, asked)
        curve = model.Curve(*moved.bands[2])
        assert float(curve(0.55)) == pytest.approx(asked, abs=1e-3)
        assert float(curve.slope(0.62)) == pytest.approx(float(model.Curve(*BANK.bands[2]).slope(0.62)), rel=1e-9)
        assert moved.bands[1] is BANK.bands[1]
    assert float(model.Curve(*BANK.bands[2])(0.55)) == pytest.approx(2.99e9, abs=1e-3)


def test_each_side_starts_the_vco_on_its_own_side_of_the_rate():
    fast = coldstart.at_residual(BANK, 30, 2, 1)
    slow = coldstart.at_residual(BANK, 30, 2, -1)
    assert float(model.Curve(*fast.bands[2])(0.55)) == pytest.approx(3.0e9 + 35e6 + COUNT_HZ, abs=1e-3)
    assert float(model.Curve(*slow.bands[2])(0.55)) == pytest.approx(3.0e9 - 20e6 - COUNT_HZ, abs=1e-3)


# settling of a record list

def records(count=500, frequency=None, phase=None, target=3.0e9):
    times = np.arange(1, count + 1) * 10e-9
    frequency = np.full(count, target) if frequency is None else frequency
    phase = np.zeros(count) if phase is None else phase
    return [model.Cycle(t, t + e, e, f) for t, e, f in zip(times, phase, frequency)]


def test_settle_time_counts_from_the_last_exit_of_either_window():
    for late_frequency in (True, False):
        frequency = np.full(500, 3.0e9)
        phase = np.zeros(500)
        frequency[199 if late_frequency else 99] += 101e3
        phase[99 if late_frequency else 199] = -101e-12
        # cycle 200 opens at 2.01 us
        settle = coldstart.settle_time(records(frequency=frequency, phase=phase), 3.0e9)
        assert settle == pytest.approx(2.01e-6, abs=1e-15)


def test_settle_time_keeps_the_window_edges_inside():
    frequency = np.full(500, 3.0e9 - 99e3)
    phase = np.full(500, 99e-12)
    frequency[49] = 3.0e9 + 101e3
    assert coldstart.settle_time(records(frequency=frequency, phase=phase), 3.0e9) == pytest.approx(0.51e-6)
    assert coldstart.settle_time(records(frequency=frequency, phase=phase), 3.0e9, start_s=0.2e-6) == \
        pytest.approx(0.31e-6)


def test_settle_time_counts_a_cycle_without_div_as_outside():
    phase = np.zeros(500)
    phase[299] = math.nan
    assert coldstart.settle_time(records(phase=phase), 3.0e9) == pytest.approx(3.01e-6, abs=1e-15)


def test_settle_time_of_a_run_inside_throughout_is_its_first_cycle():
    assert coldstart.settle_time(records(), 3.0e9) == pytest.approx(10e-9)


def test_settle_time_raises_when_not_seen_to_settle():
    never = np.full(500, 3.0e9 + 1e6)
    with pytest.raises(MeasurementError):
        coldstart.settle_time(records(frequency=never), 3.0e9)
    late = np.full(500, 3.0e9)
    late[450] = 3.0e9 - 200e3
    with pytest.raises(MeasurementError):
        coldstart.settle_time(records(frequency=late), 3.0e9)
    assert coldstart.settle_time(records(frequency=late), 3.0e9, hold=49) == pytest.approx(4.52e-6)


def test_settle_time_refuses_garbled_records():
    with pytest.raises(MeasurementError):
        coldstart.settle_time([], 3.0e9)
    bad = np.full(500, 3.0e9)
    bad[10] = math.nan
    with pytest.raises(MeasurementError):
        coldstart.settle_time(records(frequency=bad), 3.0e9)
    with pytest.raises(MeasurementError):
        coldstart.settle_time(records()[::-1], 3.0e9)
    with pytest.raises(MeasurementError):
        coldstart.settle_time([(1e-8, 3.0e9)] * 3, 3.0e9)
    with pytest.raises(MeasurementError):
        coldstart.settle_time(records(), math.nan)


# short loops

def test_phases_cover_the_period_evenly():
    phases = coldstart.phases(BANK)
    assert len(phases) == 16
    assert phases[0] == pytest.approx(-5e-9)
    assert np.diff(phases) == pytest.approx(np.full(15, 0.625e-9))


def test_loop_started_in_lock_is_settled_at_its_first_cycle():
    params = coldstart.shifted(BANK, 2, 3.0e9)
    settle, _ = coldstart.run(params, 30, 2, 0.0, cycles=200)
    assert settle == pytest.approx(10e-9, abs=1e-15)


def test_start_is_released_from_vmid():
    loop = coldstart.start(BANK, 30, 2, -2e-9)
    assert loop.voltages == pytest.approx([0.55, 0.55, 0.55])
    assert loop.icp_code == 1 and loop.pump_enabled and not loop.preset and loop.boost == 0
    loop.run_cycles(2)
    assert loop.records[0].phase_error_s == pytest.approx(-2e-9, abs=1e-15)
    assert loop.vtune < 0.55


def test_worst_phase_is_the_longest_settle_in_either_order():
    for settle, worst in (((1e-6, 3e-6, 2e-6), (0.0, 3e-6)), ((3e-6, 1e-6, 2e-6), (-5e-9, 3e-6))):
        case = coldstart.ColdStart(30, 2, 1, 35e6, (-5e-9, 0.0, 2e-9), settle)
        assert case.worst == worst


def test_cold_start_settles_from_both_sides_and_fails_when_cut_short():
    results = coldstart.cold_start(BANK, {30: 2}, AT_VMID, rates=(30,), count=2, cycles=600)
    assert [(result.n, result.side) for result in results] == [(30, 1), (30, -1)]
    for result in results:
        assert result.phases_s == pytest.approx((-5e-9, 0.0))
        assert all(0.5e-6 < settle < 4.9e-6 for settle in result.settle_s)
        assert result.worst[1] == max(result.settle_s)
        assert result.reach["vcp"][0] < 0.55 < result.reach["vcp"][1]
        assert result.reach["vtune"][0] < 0.55 < result.reach["vtune"][1]
    with pytest.raises(MeasurementError):
        coldstart.cold_start(BANK, {30: 2}, AT_VMID, rates=(30,), count=2, cycles=100)


# reach against the tables

WIDE = np.round(0.05 + 0.05 * np.arange(23), 2)


def wide_band(f_mid, slope=160e6, vmid=0.55):
    return WIDE, f_mid + slope * (WIDE - vmid) + 20e6 * (WIDE - vmid) ** 2


WIDE_BANK = params_with({3: wide_band(2.92e9), 0: wide_band(3.08e9), 2: wide_band(2.99e9), 1: wide_band(3.03e9)})


def reach(vcp, vtune):
    return {"vcp": vcp, "vtune": vtune}


def test_reach_joins_the_lowest_and_highest_in_either_order():
    first = reach((0.12, 0.70), (0.14, 0.66))
    second = reach((0.20, 0.91), (0.10, 0.60))
    for order in ((first, second), (second, first)):
        assert coldstart.joined_reach(order) == reach((0.12, 0.91), (0.10, 0.66))


def test_reach_refuses_a_missing_or_garbled_run():
    good = reach((0.12, 0.70), (0.14, 0.66))
    garbled = (None, {"vcp": (0.1, 0.7)}, reach((0.1, math.nan), (0.2, 0.6)), reach((0.7, 0.1), (0.2, 0.6)),
               reach([math.inf, -math.inf], (0.2, 0.6)), reach((0.1,), (0.2, 0.6)))
    for bad in garbled:
        with pytest.raises(MeasurementError):
            coldstart.joined_reach([good, bad])
    with pytest.raises(MeasurementError):
        coldstart.joined_reach([])


def case_reaching(vcp, vtune, band=2):
    return coldstart.ColdStart(30, band, 1, 35e6, (0.0,), (1e-6,), reach(vcp, vtune))


def test_outside_tables_is_zero_inside_and_takes_the_farthest_end_in_either_order():
    params = params_with({2: wide_band(2.99e9)})
    params.pump_vcp = np.array([0.05, 1.15])
    inside = case_reaching((0.05, 1.15), (0.14, 0.80))
    assert coldstart.outside_tables(params, [inside]) == 0.0
    low_vcp = case_reaching((0.03, 0.90), (0.14, 0.80))
    high_vtune = case_reaching((0.12, 0.90), (0.20, 1.18))
    for order in ([inside, low_vcp, high_vtune], [high_vtune, low_vcp, inside]):
        assert coldstart.outside_tables(params, order) == pytest.approx(0.03, abs=1e-12)
    assert coldstart.outside_tables(params, [low_vcp]) == pytest.approx(0.02, abs=1e-12)
    # the window's own tables, as the fit kept them before
    assert coldstart.outside_tables(BANK, [case_reaching((0.12, 0.90), (0.14, 0.80))]) == pytest.approx(0.16)


def test_outside_tables_refuses_no_case_no_reach_and_a_band_without_a_curve():
    with pytest.raises(MeasurementError):
        coldstart.outside_tables(WIDE_BANK, [])
    unknown = coldstart.ColdStart(30, 2, 1, 35e6, (0.0,), (1e-6,))
    with pytest.raises(MeasurementError):
        coldstart.outside_tables(WIDE_BANK, [unknown])
    with pytest.raises(model.ParameterError):
        coldstart.outside_tables(WIDE_BANK, [case_reaching((0.1, 0.9), (0.1, 0.9), band=6)])


def test_bounded_loop_refuses_to_run_off_the_window_curve_and_runs_on_the_wide_one():
    # the fast side from the rate's phase takes vtune to about 0.26 V
    narrow = coldstart.start(coldstart.at_residual(BANK, 30, 2, 1, AT_VMID), 30, 2, 0.0)
    narrow.bounded = True
    with pytest.raises(model.TableError):
        narrow.run_cycles(600)
    free = coldstart.start(coldstart.at_residual(BANK, 30, 2, 1, AT_VMID), 30, 2, 0.0)
    free.run_cycles(600)
    assert 0.2 < free.reach["vtune"][0] < 0.3
    wide = coldstart.start(coldstart.at_residual(WIDE_BANK, 30, 2, 1, AT_VMID), 30, 2, 0.0)
    wide.bounded = True
    wide.run_cycles(600)
    assert wide.reach["vtune"][0] == pytest.approx(free.reach["vtune"][0], abs=0.02)
    assert wide.reach["vcp"][1] == pytest.approx(0.55, abs=1e-3)


def test_pump_that_fails_near_ground_keeps_vcp_above_it():
    # a flat pump table drives vcp below ground from the worst phase; a sink that rolls off cannot
    grid = np.linspace(0.0, 1.2, 49)
    sink = 100e-6 * (1 - np.exp(-grid / 0.12))
    source = 100e-6 * (1 - np.exp(-(1.2 - grid) / 0.12))
    rolling = params_with(dict(WIDE_BANK.bands))
    rolling.pump_vcp = grid
    rolling.pump_up = {code: (code + 1) * source for code in range(4)}
    rolling.pump_dn = {code: (code + 1) * sink for code in range(4)}
    _, flat = coldstart.run(coldstart.at_residual(WIDE_BANK, 30, 2, 1, AT_VMID), 30, 2, -5e-9, cycles=600)
    _, rolled = coldstart.run(coldstart.at_residual(rolling, 30, 2, 1, AT_VMID), 30, 2, -5e-9, cycles=600)
    assert flat["vcp"][0] < 0.0
    assert 0.02 < rolled["vcp"][0] < 0.1
