import math

import numpy as np
import pytest

from stophop import bench, slip
from stophop.edges import MeasurementError

VDD = 1.2
STEP = 1e-12
REFS = [2e-9 + k * 10e-9 for k in range(5)]
RELEASE = 5e-9


def square(time, intervals, level=VDD):
    inside = np.zeros(time.size, dtype=bool)
    for start, stop in intervals:
        inside |= (time >= start) & (time < stop)
    return np.where(inside, level, 0.0)


def released(lead=0.3e-9, first_shift=0.0, extra=(), up_delay=0.1e-9, reset=0.4e-9):
    """A release at 5 ns with div leading ref by lead, pulses from 100 ps after each edge after the release.

    The first dn pulse starts first_shift earlier than the rest, and extra adds
    (start, stop) pulses on both outputs.
    """
    divs = [t - lead for t in REFS]
    ups, dns = list(extra), list(extra)
    for k, (ref, div) in enumerate((r, d) for r, d in zip(REFS, divs) if r > RELEASE):
        end = max(ref, div) + up_delay + reset
        ups.append((ref + up_delay, end))
        dns.append((div + up_delay - (first_shift if k == 0 else 0.0), end))
    time = np.arange(0.0, 50e-9, STEP)
    return slip.Release(RELEASE, np.array(REFS), np.array(divs), time, square(time, ups), square(time, dns),
                        np.ones(time.size), True, True)


# cycles after the release

def test_cycles_read_the_phase_and_the_first_against_the_later():
    result = released(first_shift=40e-12)
    nets, phases = slip.release_cycles(result, VDD)
    assert nets.size == 4
    assert phases == pytest.approx(-0.3e-9, abs=1e-15)
    assert nets[1:] == pytest.approx(-0.3e-9, abs=3e-12)
    assert nets[0] == pytest.approx(-0.34e-9, abs=3e-12)
    assert slip.release_error(nets, phases) == pytest.approx(-40e-12, abs=3e-12)


def test_release_error_keeps_its_sign():
    # div 0.3 ns late, and the first up starts 40 ps early
    result = released(lead=-0.3e-9)
    up_first = (REFS[1] + 0.1e-9 - 40e-12, REFS[1] + 0.8e-9)
    result.up = np.maximum(result.up, square(result.time, [up_first]))
    nets, phases = slip.release_cycles(result, VDD)
    assert phases == pytest.approx(0.3e-9, abs=1e-15)
    assert nets[1:] == pytest.approx(0.3e-9, abs=3e-12)
    assert slip.release_error(nets, phases) == pytest.approx(40e-12, abs=3e-12)


def test_a_pulse_from_the_idle_time_counts_in_the_first_cycle():
    # up alone set at the release by an edge kept from before it
    result = released(extra=[(RELEASE + 0.1e-9, RELEASE + 0.5e-9)])
    result.dn = square(result.time, [(d + 0.1e-9, max(r, d) + 0.5e-9) for r, d in
                                     zip(result.ref_edges[1:], result.div_edges[1:])])
    nets, phases = slip.release_cycles(result, VDD)
    assert slip.release_error(nets, phases) == pytest.approx(0.4e-9, abs=3e-12)


def test_an_edge_pair_with_no_pulses_reads_zero():
    result = released()
    result.up[result.time < REFS[1] + 2e-9] = 0.0
    result.dn[result.time < REFS[1] + 2e-9] = 0.0
    nets, phases = slip.release_cycles(result, VDD)
    assert nets[0] == 0.0
    assert slip.release_error(nets, phases) == pytest.approx(0.3e-9, abs=3e-12)


def test_cycles_refuse_too_few_edges_or_a_short_run():
    result = released()
    result.ref_edges = result.ref_edges[:-2]
    with pytest.raises(MeasurementError):
        slip.release_cycles(result, VDD)
    # the run ends inside the third cycle
    result = released()
    result.time, result.up, result.dn = (wave[result.time < 30e-9] for wave in (result.time, result.up, result.dn))
    with pytest.raises(MeasurementError):
        slip.release_cycles(result, VDD)


def lagging(release, held_again):
    """div 0.2 ns behind ref, each pair's pulses from 100 ps after its edges and reset 0.4 ns after the later one.

    With held_again, dn is set by the first div edge after the release and held on
    until the next ref edge, and every later div edge, landing in the reset that
    ref has just started, sets dn again 0.1 ns after that reset: the PFD pairs each
    div edge with the next ref edge.
    """
    refs = np.array(REFS)
    divs = refs + 0.2e-9
    time = np.arange(0.0, 50e-9, STEP)
    if held_again:
        ups = [(r + 0.1e-9, r + 0.5e-9) for r in refs if r > release]
        dns = [(divs[0] + 0.1e-9, refs[1] + 0.5e-9)] + [(r + 0.6e-9, r + 10.5e-9) for r in refs[1:]]
    else:
        ups = [(r + 0.1e-9, d + 0.5e-9) for r, d in zip(refs, divs) if r > release]
        dns = [(d + 0.1e-9, d + 0.5e-9) for r, d in zip(refs, divs) if r > release]
    return slip.Release(release, refs, divs, time, square(time, ups), square(time, dns), np.ones(time.size),
                        False, False)


def test_a_lag_is_paired_the_near_way():
    # released 5 ns after a ref edge, so div's edge 0.2 ns behind it is left out
    nets, phases = slip.release_cycles(lagging(7e-9, False), VDD)
    assert phases == pytest.approx(0.2e-9, abs=1e-15)
    assert nets == pytest.approx(0.2e-9, abs=3e-12)
    assert abs(slip.release_error(nets, phases)) < 3e-12


def test_a_lag_read_as_a_lead_of_nearly_a_period_is_the_error():
    # released between ref and the div edge 0.2 ns behind it, which the PFD pairs with the next ref edge
    result = lagging(2.1e-9, True)
    nets, phases = slip.release_cycles(result, VDD)
    assert phases == pytest.approx(0.2e-9, abs=1e-15)
    assert nets[1:] == pytest.approx(-9.5e-9, abs=3e-12)
    assert slip.release_error(nets, phases) == pytest.approx(-9.7e-9, abs=3e-12)


def test_cycles_refuse_a_ref_edge_with_no_div_edge_near_it():
    result = released()
    result.div_edges = result.div_edges[:-1]
    with pytest.raises(MeasurementError):
        slip.release_cycles(result, VDD)


def test_release_error_of_a_wrong_pairing_and_of_garbled_cycles():
    # div 0.3 ns early read as up for 9.7 ns: the error is the miss of the later cycles
    assert slip.release_error([9.7e-9] * 4, [-0.3e-9] * 4) == pytest.approx(10e-9, abs=1e-15)
    assert slip.release_error([-5.3e-9] * 4, [4.7e-9] * 4) == pytest.approx(-10e-9, abs=1e-15)
    assert slip.release_error([-0.3e-9, 2.0e-9, 2.0e-9], [-0.3e-9] * 3) == pytest.approx(-2.3e-9, abs=1e-15)
    with pytest.raises(MeasurementError):
        slip.release_error([-0.3e-9] * 2, [-0.3e-9] * 2)
    with pytest.raises(MeasurementError):
        slip.release_error([-0.3e-9, math.nan, -0.3e-9], [-0.3e-9] * 3)
    with pytest.raises(MeasurementError):
        slip.release_error([-0.3e-9] * 3, [-0.3e-9] * 4)


# reading the waves

def test_read_release_from_waves():
    time = np.arange(0.0, 45e-9, 5 * STEP)
    result = released()
    ref = square(time, [(t, t + slip.REF_HIGH) for t in result.ref_edges])
    div = square(time, [(t, t + slip.DIV_HIGH) for t in result.div_edges])
    en = square(time, [(RELEASE, 1.0)])
    up = np.interp(time, result.time, result.up)
    dn = np.interp(time, result.time, result.dn)
    branch = -square(time, [(0.0, 10e-9)], 100e-6)
    read = slip.read_release(time, ref, div, en, up, dn, branch, VDD)
    assert read.release_s == pytest.approx(RELEASE, abs=6e-12)
    assert read.ref_edges == pytest.approx(REFS, abs=6e-12)
    assert read.supply_a[0] == pytest.approx(100e-6)
    nets, _ = slip.release_cycles(read, VDD)
    assert nets == pytest.approx(-0.3e-9, abs=12e-12)

    # ref is high from 2 to 7 ns and div from 1.7 to 5 ns
    early = slip.read_release(time, ref, div, square(time, [(4e-9, 1.0)]), up, dn, branch, VDD)
    assert early.ref_high and early.div_high
    later = slip.read_release(time, ref, div, square(time, [(6e-9, 1.0)]), up, dn, branch, VDD)
    assert later.ref_high and not later.div_high
    idle = slip.read_release(time, ref, div, square(time, [(9e-9, 1.0)]), up, dn, branch, VDD)
    assert not idle.ref_high and not idle.div_high


def test_read_release_refuses_a_second_enable_edge_or_a_garbled_current():
    time = np.arange(0.0, 45e-9, 5 * STEP)
    flat = np.zeros(time.size)
    twice = square(time, [(RELEASE, 10e-9), (20e-9, 1.0)])
    with pytest.raises(MeasurementError):
        slip.read_release(time, flat, flat, twice, flat, flat, flat, VDD)
    with pytest.raises(MeasurementError):
        slip.read_release(time, flat, flat, flat, flat, flat, flat, VDD)
    en = square(time, [(RELEASE, 1.0)])
    garbled = flat.copy()
    garbled[10] = math.nan
    with pytest.raises(MeasurementError):
        slip.read_release(time, flat, flat, en, flat, flat, garbled, VDD)


def test_release_deck_puts_the_pfd_alone_on_its_supply(tmp_path):
    run = bench.context(["pfd"], ["--corner", "tt", "--dir", str(tmp_path)])
    text = slip.release_deck(run, REFS, REFS, RELEASE, 40e-9, "release")
    on_vpfd = [line.split()[0] for line in text.splitlines() if "vpfd" in line.split()]
    assert on_vpfd == ["Vpfd", "Xpfd"]
    assert "Xdre vdd 0 ens2 en driver" in text
    assert f"{RELEASE - slip.RELEASE_EDGE / 2:.6e} 0 {RELEASE + slip.RELEASE_EDGE / 2:.6e}" in text


# worst and mean

def test_largest_magnitude_in_either_order():
    assert slip.largest_magnitude([5e-12, -30e-12]) == pytest.approx(30e-12)
    assert slip.largest_magnitude([-30e-12, 5e-12]) == pytest.approx(30e-12)
    assert slip.largest_magnitude([30e-12, -5e-12]) == pytest.approx(30e-12)
    with pytest.raises(MeasurementError):
        slip.largest_magnitude([])
    with pytest.raises(MeasurementError):
        slip.largest_magnitude([1.0, math.nan])


def test_mean_current_over_whole_periods():
    time = np.arange(0.0, 40e-9, STEP)
    # 100 uA for 5 ns of every 10 ns, and 20 uA for 1 ns
    current = square(time, [(2e-9 + k * 10e-9, 7e-9 + k * 10e-9) for k in range(4)], 100e-6)
    current += square(time, [(8e-9 + k * 10e-9, 9e-9 + k * 10e-9) for k in range(4)], 20e-6)
    assert slip.mean_current(time, current, 1e-9, 21e-9) == pytest.approx(52e-6, rel=1e-3)
    assert slip.mean_current(time, current, 4.5e-9, 14.5e-9) == pytest.approx(52e-6, rel=1e-3)
    # a part of a period is no mean of the cycle
    assert slip.mean_current(time, current, 2e-9, 7e-9) == pytest.approx(100e-6, rel=1e-3)


def test_mean_current_refuses_a_sign_a_window_or_a_garbled_wave():
    time = np.arange(0.0, 40e-9, STEP)
    current = np.full(time.size, 50e-6)
    with pytest.raises(MeasurementError):
        slip.mean_current(time, -current, 1e-9, 21e-9)
    with pytest.raises(MeasurementError):
        slip.mean_current(time, current, 30e-9, 50e-9)
    with pytest.raises(MeasurementError):
        slip.mean_current(time, current, 20e-9, 10e-9)
    garbled = current.copy()
    garbled[100] = math.inf
    with pytest.raises(MeasurementError):
        slip.mean_current(time, garbled, 1e-9, 21e-9)
    with pytest.raises(MeasurementError):
        slip.mean_current(time, current[:-1], 1e-9, 21e-9)
