import math

import numpy as np
import pytest

from stophop import slip
from stophop.edges import MeasurementError

VDD = 1.2
STEP = 1e-12


def square(time, intervals, active_high=True):
    """A wave high inside each (start, stop) interval, or low there when active_high is False."""
    inside = np.zeros(time.size, dtype=bool)
    for start, stop in intervals:
        inside |= (time >= start) & (time < stop)
    level = inside if active_high else ~inside
    return np.where(level, VDD, 0.0)


def synthetic(offset_hz, up_of, dn_of):
    """Pin waves for a slip, with up and dn pulses from functions of (ref edge, div edge)."""
    ref_edges, div_edges = slip.source_rises(offset_hz)
    time = np.arange(0.0, ref_edges[-1] + 0.5e-9, 5 * STEP)
    ref = square(time, [(t, t + slip.REF_HIGH) for t in ref_edges])
    div = square(time, [(t, t + slip.DIV_HIGH) for t in div_edges])
    ups, dns = [], []
    for k, t_ref in enumerate(ref_edges[:-1]):
        ups.append(up_of(t_ref))
        if k < div_edges.size:
            dns.append(dn_of(div_edges[k]))
    upb = square(time, [(a, b) for a, b in ups if b > a], active_high=False)
    dn = square(time, [(a, b) for a, b in dns if b > a])
    return time, ref, div, upb, dn


# high time

def test_high_time_of_a_known_pulse():
    time = np.arange(0, 10e-9, STEP)
    wave = square(time, [(2e-9, 2.3e-9), (6e-9, 6.1e-9)])
    assert slip.high_time(time, wave, VDD / 2, 0, 10e-9 - STEP) == pytest.approx(400e-12, abs=3e-12)
    assert slip.high_time(time, wave, VDD / 2, 2.1e-9, 6e-9) == pytest.approx(200e-12, abs=3e-12)


def test_high_time_refuses_an_empty_window():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(MeasurementError):
        slip.high_time(time, np.zeros(time.size), VDD / 2, 5e-9, 5e-9)


# one slip

def test_measure_reads_up_and_down_in_each_window():
    # up for 300 ps from 200 ps after every ref edge, dn for 500 ps from 200 ps after every div edge
    time, ref, div, upb, dn = synthetic(1e6, lambda t: (t + 200e-12, t + 500e-12),
                                        lambda t: (t + 200e-12, t + 700e-12))
    result = slip.measure(time, ref, div, upb, dn, VDD, 1e6)
    assert result.delay_s == pytest.approx(200e-12, abs=6e-12)
    assert result.up_s[1:] == pytest.approx(300e-12, abs=6e-12)
    # while div's pulse lies inside one window
    assert result.dn_s[1:8] == pytest.approx(500e-12, abs=6e-12)
    assert result.net_s[1] == pytest.approx(-200e-12, abs=8e-12)
    # div 1 MHz fast gains 99 ps a cycle on ref
    assert result.phase_s[slip.ALIGNED_CYCLES + 1] == pytest.approx(-(2 + slip.STEP_OFFSET) * slip.phase_step(1e6),
                                                                   abs=6e-12)


def test_measure_refuses_missing_edges_and_a_zero_offset():
    time, ref, div, upb, dn = synthetic(1e6, lambda t: (t + 0.2e-9, t + 0.5e-9), lambda t: (t + 0.2e-9, t + 0.5e-9))
    with pytest.raises(MeasurementError):
        slip.measure(time, ref, div, np.full(time.size, VDD), dn, VDD, 1e6)
    with pytest.raises(MeasurementError):
        slip.measure(time, ref, np.zeros(time.size), upb, dn, VDD, 1e6)
    with pytest.raises(MeasurementError):
        slip.measure(time, ref, div, upb, dn, VDD, 0.0)
    with pytest.raises(MeasurementError):
        slip.measure(time, ref, div, upb, dn, VDD, math.nan)


def fixed_slip(offset_hz, net_ps):
    """A slip record with a given up minus down per cycle, all up when positive."""
    count = slip.cycles_for(offset_hz) - 1
    sign = -1 if offset_hz > 0 else 1
    phase = np.concatenate([np.zeros(slip.ALIGNED_CYCLES),
                            sign * slip.phase_step(offset_hz) * np.arange(1, count - slip.ALIGNED_CYCLES + 1)])
    net = np.asarray(net_ps, dtype=float) * 1e-12
    ref = slip.FIRST_EDGE + slip.PERIOD * np.arange(count + 1)
    return slip.Slip(offset_hz, ref, ref[:count] + phase, ref - slip.GUARD, phase,
                     np.maximum(net, 0.0), np.maximum(-net, 0.0))


def test_wrong_sign_width_counts_cycles_against_the_offset():
    count = slip.cycles_for(1e6) - 1
    net = np.full(count, -1000.0)
    net[50:53] = 400.0
    assert slip.wrong_sign_width(fixed_slip(1e6, net)) == pytest.approx(3 * slip.phase_step(1e6))
    # the same record read as a slow slip is wrong everywhere but those three
    wrong = slip.wrong_sign_width(fixed_slip(-1e6, net))
    assert wrong > 90 * slip.phase_step(1e6)


def test_wrong_sign_width_leaves_out_the_cycles_near_zero():
    count = slip.cycles_for(1e6) - 1
    net = np.full(count, -1000.0)
    net[:slip.ALIGNED_CYCLES] = 20.0
    assert slip.wrong_sign_width(fixed_slip(1e6, net)) == 0.0


def test_sign_error_of_the_slip_mean():
    count = slip.cycles_for(3.2e6) - 1
    mostly_down = np.full(count, -2000.0)
    mostly_down[10:12] = 3000.0
    assert slip.sign_error(fixed_slip(3.2e6, mostly_down)) == 0
    assert slip.sign_error(fixed_slip(-3.2e6, mostly_down)) == 1
    assert slip.mean_net(fixed_slip(3.2e6, mostly_down)) < 0


# model against transistors

def test_compare_allows_ten_percent_or_twenty_ps():
    count = slip.cycles_for(1e6) - 1
    measured = fixed_slip(1e6, np.full(count, -1000.0))
    assert slip.compare(measured, measured.net_s * 1.09).misses == 0
    check = slip.compare(measured, measured.net_s * 1.12)
    assert check.misses == check.points > 90
    assert check.worst_excess_s == pytest.approx(20e-12)
    small = fixed_slip(1e6, np.full(count, -50.0))
    assert slip.compare(small, small.net_s + 19e-12).misses == 0
    check = slip.compare(small, small.net_s - 21e-12)
    assert check.misses == check.points


def test_compare_finds_one_bad_cycle_wherever_it_sits():
    count = slip.cycles_for(1e6) - 1
    measured = fixed_slip(1e6, -np.linspace(100.0, 9000.0, count))
    for where in (5, slip.slipping(measured)[-1]):
        predicted = measured.net_s.copy()
        predicted[where] = -predicted[where]
        check = slip.compare(measured, predicted)
        assert check.misses == 1
        assert check.largest_s == pytest.approx(2 * abs(measured.net_s[where]))


def test_compare_refuses_short_or_garbled_predictions():
    count = slip.cycles_for(1e6) - 1
    measured = fixed_slip(1e6, np.full(count, -1000.0))
    with pytest.raises(MeasurementError):
        slip.compare(measured, measured.net_s[:10])
    garbled = measured.net_s.copy()
    garbled[4] = math.nan
    with pytest.raises(MeasurementError):
        slip.compare(measured, garbled)


def test_aligned_widths_average_the_slips():
    count = slip.cycles_for(1e6) - 1
    one = fixed_slip(1e6, np.full(count, 0.0))
    one.up_s[:] = 300e-12
    one.dn_s[:] = 320e-12
    other = fixed_slip(-1e6, np.full(count, 0.0))
    other.up_s[:] = 310e-12
    other.dn_s[:] = 330e-12
    one.delay_s, other.delay_s = 300e-12, 320e-12
    assert slip.aligned_widths([one, other]) == pytest.approx((305e-12, 325e-12, 310e-12))
    with pytest.raises(MeasurementError):
        slip.aligned_widths([])


# sources

def test_sources_carry_the_phase_across_the_period():
    for name, offset in slip.SLIPS.items():
        ref, div = slip.source_rises(offset)
        assert div[:slip.ALIGNED_CYCLES] == pytest.approx(ref[:slip.ALIGNED_CYCLES])
        assert (ref.size - slip.ALIGNED_CYCLES) * slip.phase_step(offset) > slip.PERIOD, name
        assert div[-1] < ref[-1] - slip.GUARD
        later = div[slip.ALIGNED_CYCLES] - ref[slip.ALIGNED_CYCLES]
        assert math.copysign(1, later) == -math.copysign(1, offset)


# race of a second edge on a set output

def test_race_time_is_the_lead_where_held_turns_to_dropped():
    points = [(lead * 1e-12, lead < 15) for lead in (-20, -10, 0, 10, 20, 30)]
    assert slip.race_time(points) == pytest.approx(15e-12)
    assert slip.race_time(points[::-1]) == pytest.approx(15e-12)


def test_race_time_refuses_no_turn_or_two():
    assert slip.race_time([(lead * 1e-12, False) for lead in (0, 10, 20)]) == 0.0
    with pytest.raises(MeasurementError):
        slip.race_time([])
    with pytest.raises(MeasurementError):
        slip.race_time([(lead * 1e-12, True) for lead in (0, 10, 20)])
    with pytest.raises(MeasurementError):
        slip.race_time([(0.0, True), (10e-12, False), (20e-12, True)])


def race_waves(lead, up_clear, dn_clear, dn_again=None, dn_from=6e-9):
    """Pin waves of a race run: dn set from dn_from, the racing edges, up from the racing ref to up_clear."""
    time = np.arange(0, slip.RACE_STOP, STEP)
    ref_edges = slip.RACE_REF
    div_edges = (*slip.RACE_DIV, slip.RACE_REF[1] - lead)
    ref = square(time, [(t, t + 2e-9) for t in ref_edges])
    div = square(time, [(t, t + 2e-9) for t in div_edges])
    upb = square(time, [(ref_edges[1] + 0.3e-9, up_clear)], active_high=False)
    dn = square(time, [(dn_from, dn_clear)] + ([(dn_again, slip.RACE_STOP)] if dn_again else []))
    return time, ref, div, upb, dn


def test_race_point_reads_the_lead_and_the_delay_after_the_later_clear():
    # dn clears last: the held edge sets dn 700 ps after it
    point = slip.race_point(*race_waves(40e-12, 15.6e-9, 15.7e-9, 16.4e-9), VDD)
    assert point.lead_s == pytest.approx(40e-12, abs=2e-12)
    assert point.held
    assert point.delay_s == pytest.approx(700e-12, abs=2e-12)
    # up clears last: the delay runs from up's clear
    point = slip.race_point(*race_waves(40e-12, 15.9e-9, 15.7e-9, 16.4e-9), VDD)
    assert point.delay_s == pytest.approx(500e-12, abs=2e-12)
    # div behind ref: a negative lead
    point = slip.race_point(*race_waves(-60e-12, 15.6e-9, 15.7e-9, 16.4e-9), VDD)
    assert point.lead_s == pytest.approx(-60e-12, abs=2e-12)


def test_race_point_reads_a_dropped_edge():
    point = slip.race_point(*race_waves(40e-12, 15.6e-9, 15.7e-9), VDD)
    assert not point.held
    assert math.isnan(point.delay_s)


def test_race_point_refuses_another_state_or_a_missing_edge():
    # dn not set before the racing edges: the state's own error, which the bench prints as a row
    with pytest.raises(slip.RaceStateError):
        slip.race_point(*race_waves(40e-12, 15.6e-9, 15.7e-9, 16.4e-9, dn_from=15.2e-9), VDD)
    time, ref, div, upb, dn = race_waves(40e-12, 15.6e-9, 15.7e-9, 16.4e-9)
    with pytest.raises(MeasurementError) as caught:
        slip.race_point(time, ref, np.zeros(time.size), upb, dn, VDD)
    assert not isinstance(caught.value, slip.RaceStateError)
    # dn never cleared by the racing edges' reset
    with pytest.raises(MeasurementError) as caught:
        slip.race_point(*race_waves(40e-12, 15.6e-9, slip.RACE_STOP + 1e-9), VDD)
    assert not isinstance(caught.value, slip.RaceStateError)


def test_fine_race_leads_cover_the_turn_off_the_coarse_leads():
    leads = slip.fine_race_leads(30e-12)
    assert leads[0] == pytest.approx(10e-12) and leads[-1] == pytest.approx(39e-12)
    assert len(leads) == 29
    assert all(abs(lead - 20e-12) > 0.5e-12 for lead in leads)
    assert np.diff(leads).max() == pytest.approx(2e-12) and np.diff(leads).min() == pytest.approx(1e-12)


def test_hold_table_keeps_the_held_points_in_lead_order():
    points = [slip.RacePoint(20e-12, True, 900e-12), slip.RacePoint(-20e-12, True, 600e-12),
              slip.RacePoint(40e-12, False, math.nan), slip.RacePoint(0.0, True, 650e-12)]
    assert slip.hold_table(points) == ((-20e-12, 600e-12), (0.0, 650e-12), (20e-12, 900e-12))
    assert slip.hold_table(points[::-1]) == slip.hold_table(points)
    assert slip.hold_table([slip.RacePoint(40e-12, False, math.nan)]) == ()


@pytest.mark.parametrize("points", [
    [slip.RacePoint(0.0, True, math.nan)],
    [slip.RacePoint(0.0, True, -1e-12)],
    [slip.RacePoint(0.0, True, 600e-12), slip.RacePoint(0.0, True, 650e-12)],
])
def test_hold_table_refuses_garbled_points(points):
    with pytest.raises(MeasurementError):
        slip.hold_table(points)
