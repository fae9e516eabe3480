import json
import math

import numpy as np
import pytest
from scipy.linalg import expm

from stophop import model
from stophop.edges import MeasurementError

from model_params import linear_band, plain_params

CASE = model.NOMINAL_CASE


# filter

def test_filter_step_matches_the_two_capacitor_closed_form():
    # With R3 and C3 made negligible the network is C2 at vcp and R1 with C1, whose
    # response to a current step I is I t / Ct + I R1 (C1 / Ct)^2 (1 - exp(-t / tau)).
    params = plain_params(r3=1.0, c3=1e-17,
                          boost_up_ser=np.zeros(2), boost_up_vcp=np.array([0.0, 100e-6]))
    loop = model.Loop(params, n=30, band=0, vcp=0.4)
    loop.pump_enabled = False
    loop.boost, loop.boost_code = 1, 255
    c1, c2, r1, current = params.c1, params.c2, params.r1, 100e-6
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    for t in (5e-9, 23e-9, 60e-9):
        loop.advance(t)
        decay = 1 - math.exp(-t / tau)
        vcp = 0.4 + current * t / total + current * r1 * (c1 / total) ** 2 * decay
        ser = 0.4 + current * t / total - current * r1 * c1 * c2 / total ** 2 * decay
        assert loop.vcp == pytest.approx(vcp, abs=2e-5)
        assert loop.ser == pytest.approx(ser, abs=2e-5)


def test_filter_matches_the_matrix_exponential_and_keeps_charge():
    params = plain_params()
    loop = model.Loop(params, n=30, band=0, vcp=0.50, ser=0.45, vtune=0.60)
    loop.pump_enabled = False
    loop.boost, loop.boost_code = -1, 200
    i_ser, i_vcp = -200 * 1.6e-6, -200 * 0.1e-6
    loop.advance(37e-9)

    c = np.array([params.c2, params.c1, params.c3])
    g1, g3 = 1 / params.r1, 1 / params.r3
    g = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0], [-g3, 0, g3]])
    a = np.zeros((4, 4))
    a[:3, :3] = -g / c[:, None]
    a[:3, 3] = np.array([i_vcp, i_ser, 0.0]) / c
    x = expm(a * 37e-9) @ np.array([0.50, 0.45, 0.60, 1.0])
    assert loop.voltages == pytest.approx(x[:3], abs=1e-9)

    charge = c @ loop.voltages - c @ np.array([0.50, 0.45, 0.60])
    assert charge == pytest.approx((i_ser + i_vcp) * 37e-9, rel=1e-9)


def test_preset_holds_vcp_and_ser_and_lets_vtune_follow_r3_c3():
    params = plain_params()
    loop = model.Loop(params, n=30, band=0, vcp=0.3, ser=0.7, vtune=0.3)
    loop.preset = True
    loop.advance(9e-9)
    tau = params.r3 * params.c3
    assert loop.vcp == pytest.approx(0.55, abs=1e-12)
    assert loop.ser == pytest.approx(0.55, abs=1e-12)
    assert loop.vtune == pytest.approx(0.55 - 0.25 * math.exp(-9e-9 / tau), abs=1e-9)


# divider, PFD and sampler

def test_constant_vtune_gives_edges_n_over_f_apart():
    params = plain_params()
    loop = model.Loop(params, n=31, band=0, vcp=0.62)
    loop.pump_enabled = False
    edges = np.array(loop.advance(200e-9))
    frequency = 3.0e9 + 160e6 * (0.62 - 0.55)
    assert edges.size >= 18
    assert np.allclose(np.diff(edges), 31 / frequency, rtol=0, atol=1e-16)
    assert loop.frequency() == pytest.approx(frequency, rel=1e-12)


def test_first_cycle_holds_the_starting_phase_error():
    params = plain_params()
    for error in (-150e-12, 80e-12):
        loop = model.Loop(params, n=30, band=0, phase_error_s=error)
        loop.pump_enabled = False
        loop.run_cycles(3)
        assert loop.records[0].phase_error_s == pytest.approx(error, abs=1e-16)
        assert loop.records[1].phase_error_s == pytest.approx(error, abs=1e-16)


def test_leading_reference_pumps_up_and_raises_vtune():
    params = plain_params()
    loop = model.Loop(params, n=30, band=0, phase_error_s=200e-12)
    v0 = loop.vtune
    loop.run_cycles(1)
    assert loop.up and not loop.dn
    loop.advance(loop.time + 100e-12)
    assert loop.up and not loop.dn and loop.vcp > v0
    loop.run_cycles(3)
    assert loop.vtune > v0 and loop.ser > v0
    assert loop.records[1].phase_error_s < 200e-12


def test_leading_divider_pumps_down_and_lowers_vtune():
    params = plain_params()
    loop = model.Loop(params, n=30, band=0, phase_error_s=-200e-12)
    v0 = loop.vtune
    loop.advance(10e-9 - 100e-12)
    assert loop.dn and not loop.up and loop.vcp < v0
    loop.run_cycles(3)
    assert loop.vtune < v0 and loop.ser < v0
    assert loop.records[1].phase_error_s > -200e-12


def test_unequal_pulse_widths_give_the_static_offset():
    # charge balance: Iup (e + up_width) = Idn dn_width, so e = 95 ps for equal currents
    for up, dn, offset in ((265e-12, 360e-12, 95e-12), (360e-12, 265e-12, -95e-12)):
        params = plain_params(up_width_s=up, dn_width_s=dn)
        loop = model.Loop(params, n=30, band=0, phase_error_s=0.0)
        loop.run_cycles(600)
        errors = np.array([cycle.phase_error_s for cycle in loop.records[-10:]])
        assert np.mean(errors) == pytest.approx(offset, abs=1e-12)


def test_early_follows_which_edge_came_first():
    params = plain_params()
    for error, expected in ((-30e-12, True), (30e-12, False)):
        loop = model.Loop(params, n=30, band=0, phase_error_s=error)
        loop.pump_enabled = False
        loop.run_cycles(1)
        loop.advance(loop.time + 1e-9)
        assert loop.early() is expected
    late = model.Loop(plain_params(early_offset_s=50e-12), n=30, band=0, phase_error_s=30e-12)
    late.pump_enabled = False
    late.run_cycles(1)
    late.advance(late.time + 1e-9)
    assert late.early() is True


def test_swallow_input_is_read_after_the_divided_edge():
    # n written at the reference edge applies to the division period that started at
    # the divided edge just before it, because the counter reads a later
    params = plain_params()
    loop = model.Loop(params, n=30, band=0, phase_error_s=-50e-12)
    loop.pump_enabled = False
    loop.run_cycles(2)
    loop.n = 31
    edges = loop.advance(loop.time + 10.5e-9)
    assert edges[0] - loop.div_edges[-2] == pytest.approx(31 / 3.0e9, abs=1e-16)


def test_boost_source_raises_ser_and_sink_lowers_it():
    params = plain_params()
    for boost in (1, -1):
        loop = model.Loop(params, n=30, band=0)
        loop.pump_enabled = False
        loop.boost, loop.boost_code = boost, 100
        loop.run_cycles(8)
        assert np.sign(loop.ser - 0.55) == boost
        # 160 uA into about 57 pF for 80 ns
        assert abs(loop.ser - 0.55) == pytest.approx(170e-6 * 80e-9 / 57.4e-12, rel=0.01)


def test_cycle_frequency_is_the_mean_over_the_cycle():
    params = plain_params()
    loop = model.Loop(params, n=30, band=0, vcp=0.60)
    loop.pump_enabled = False
    loop.run_cycles(4)
    times, _, _, frequency = loop.cycle_arrays()
    assert np.allclose(np.diff(times), 10e-9, atol=1e-18)
    assert np.allclose(frequency, 3.0e9 + 160e6 * 0.05, rtol=1e-12)


# linear loop

def test_crossover_of_a_proportional_loop_worked_by_hand():
    # C1 huge and C2, C3 negligible leave Icp Kvco R1 / (N s) with the half-period delay:
    # fc = 100 uA * 160 MHz/V * 12.5 kohm / (2 pi 30) = 1.0610 MHz,
    # margin = 90 - 360 fc T / 2 = 88.09 degrees
    params = plain_params(c1=1e-6, c2=1e-18, r3=1.0, c3=1e-18)
    bandwidth, margin = model.crossover(params, 30, 0.55, 1, 0)
    assert bandwidth == pytest.approx(1.0610e6, rel=1e-3)
    assert margin == pytest.approx(88.09, abs=0.02)
    bandwidth, _ = model.crossover(params, 30, 0.55, 3, 0)
    assert bandwidth == pytest.approx(2 * 1.0610e6, rel=2e-3)


def test_crossover_of_the_plan_filter_matches_its_ac_run():
    # the loop filter design note gives 0.992 MHz, 59.2 degrees (N = 30) and
    # 0.964 MHz, 59.3 degrees (N = 31) at typical, 160 MHz/V and 100 uA
    params = plain_params()
    for n, bandwidth, margin in ((30, 0.992e6, 59.2), (31, 0.964e6, 59.3)):
        result = model.crossover(params, n, 0.55, 1, 0)
        assert result[0] == pytest.approx(bandwidth, rel=0.005)
        assert result[1] == pytest.approx(margin, abs=0.3)


def test_crossover_takes_kvco_from_the_curve_slope_at_vtune():
    vtune = np.array([0.3, 0.5, 0.7, 0.9])
    curve = 2.9e9 + 100e6 * vtune + 200e6 * vtune ** 2
    params = plain_params(bands={0: (vtune, curve)})
    low, _ = model.crossover(params, 30, 0.4, 1, 0)
    high, _ = model.crossover(params, 30, 0.8, 1, 0)
    assert model.kvco(params, 0.4, 0) == pytest.approx(260e6, rel=0.02)
    assert model.kvco(params, 0.8, 0) == pytest.approx(420e6, rel=0.02)
    assert high / low == pytest.approx(1.5, rel=0.1)


def test_open_loop_gain_has_the_delay_and_the_right_size():
    params = plain_params(c1=1e-6, c2=1e-18, r3=1.0, c3=1e-18)
    gain = model.open_loop_gain(params, 30, 0.55, 1, 1e6, band=0)
    expected = 100e-6 * 160e6 * 12.5e3 / (30 * 2j * math.pi * 1e6) * np.exp(-1j * math.pi * 1e6 * 10e-9)
    assert complex(gain) == pytest.approx(complex(expected), rel=1e-4)


# settling

def test_settling_of_an_exponential():
    times = np.arange(0, 5e-6, 10e-9)
    tau = 0.5e-6
    frequency = 3.1e9 + 2e6 * np.exp(-times / tau)
    # 2 MHz exp(-t / tau) reaches 100 kHz at tau ln 20 = 1.498 us
    assert model.settling_time(times, frequency, 3.1e9) == pytest.approx(1.50e-6, abs=10e-9)
    assert model.settling_time(times + 1e-6, frequency, 3.1e9, start=1e-6) == pytest.approx(1.50e-6, abs=10e-9)
    assert model.settling_time(times, 3.1e9 - (frequency - 3.1e9), 3.1e9) == pytest.approx(1.50e-6, abs=10e-9)


def test_settling_counts_from_the_last_exit_whichever_comes_first():
    times = np.arange(100) * 10e-9
    frequency = np.full(100, 3.0e9)
    frequency[10] += 300e3
    frequency[40] -= 150e3
    assert model.settling_time(times, frequency, 3.0e9) == pytest.approx(410e-9, abs=1e-15)
    frequency = np.full(100, 3.0e9)
    frequency[10] += 150e3
    frequency[40] -= 300e3
    assert model.settling_time(times, frequency, 3.0e9) == pytest.approx(410e-9, abs=1e-15)
    assert model.settling_time(times, frequency, 3.0e9, start=200e-9) == pytest.approx(210e-9, abs=1e-15)


def test_settling_fails_on_bad_or_unsettled_input():
    times = np.arange(10) * 10e-9
    with pytest.raises(MeasurementError):
        model.settling_time(times, np.full(10, 3.0e9 + 200e3), 3.0e9)
    with pytest.raises(MeasurementError):
        model.settling_time(times, np.full(9, 3.0e9), 3.0e9)
    with pytest.raises(MeasurementError):
        model.settling_time([], [], 3.0e9)
    bad = np.full(10, 3.0e9)
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        model.settling_time(times, bad, 3.0e9)
    with pytest.raises(MeasurementError):
        model.settling_time(times, np.full(10, 3.0e9), 3.0e9, start=1e-6)


# a loop step against the behavioural loop

def behavioural_step(code):
    """The rate step of the behavioural loop note: stand-in bands, 150 ps resets, 8 2 2 pulses."""
    params = plain_params(up_width_s=150e-12, dn_width_s=150e-12,
                          bands={5: linear_band(3.008e9, vmid=0.55), 3: linear_band(3.092e9, vmid=0.55)})
    loop = model.Loop(params, n=30, band=5, vcp=0.50)
    loop.run_cycles(20)
    write = loop.time
    loop.advance(write + 200e-12)
    loop.n, loop.band, loop.boost_code = 31, 3, code
    if code:
        for boost, until in ((1, 80e-9), (0, 100e-9), (-1, 120e-9)):
            loop.boost = boost
            loop.advance(write + 200e-12 + until)
        loop.boost = 0
    loop.advance(write + 3.2e-6)
    times, _, errors, frequency = loop.cycle_arrays()
    settle = model.settling_time(times, frequency, 3.1e9, start=write)
    return settle, errors[np.searchsorted(times, write) + 81]


def test_rate_step_matches_the_behavioural_loop():
    # ngspice with the real filter and stand-ins: 2.31, 1.55 and 0.77 us, and 326, 70
    # and 10 ps at cycle 102, for no pulses and codes 42 and 52
    for code, settle, phase in ((0, 2.31e-6, 326e-12), (42, 1.55e-6, 70e-12), (52, 0.77e-6, 10e-12)):
        modelled, at_102 = behavioural_step(code)
        assert modelled == pytest.approx(settle, rel=0.08)
        assert at_102 == pytest.approx(phase, abs=6e-12)


# parameters

def test_nominal_case_loads_and_names_its_run():
    data = json.loads(CASE.read_text())
    assert "vco" in data["band_curves_from"]
    assert data["generator"].startswith("python3 -m stophop.model")
    params = model.nominal_params()
    assert sorted(params.bands) == list(range(8))
    assert params.c1 == pytest.approx(54e-12)


@pytest.mark.parametrize("change", [
    dict(bands={0: (np.array([]), np.array([]))}),
    dict(bands={}),
    dict(bands={0: (np.array([0.3, 0.8]), np.array([3.0e9]))}),
    dict(bands={0: (np.array([0.3, 0.8]), np.array([3.1e9, 3.0e9]))}),
    dict(bands={0: (np.array([0.3, np.nan]), np.array([3.0e9, 3.1e9]))}),
    dict(c1=-54e-12),
    dict(c3=0.0),
    dict(r1=float("nan")),
    dict(reference_hz=None),
    dict(pump_up={1: np.array([100e-6])}),
    dict(pump_dn={2: np.array([100e-6, 100e-6])}),
    dict(boost_up_ser=np.array([0.0, -1e-6])),
    dict(up_width_s=-1e-12),
    dict(swallow_delay_s=11e-9),
])
def test_garbled_parameters_raise(change):
    with pytest.raises(model.ParameterError):
        model.Loop(plain_params(**change))


def test_garbled_controls_raise():
    loop = model.Loop(plain_params())
    for name, value in (("band", 3), ("icp_code", 7), ("boost", 2), ("boost_code", 300), ("n", 0)):
        other = loop.copy()
        setattr(other, name, value)
        with pytest.raises(model.ParameterError):
            other.advance(20e-9)


def test_missing_or_garbled_case_file_raises(tmp_path):
    with pytest.raises(model.ParameterError):
        model.nominal_params(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text("{ not json")
    with pytest.raises(model.ParameterError):
        model.nominal_params(broken)
    data = json.loads(CASE.read_text())
    del data["filter"]["c1_f"]
    missing = tmp_path / "missing.json"
    missing.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.nominal_params(missing)
    data = json.loads(CASE.read_text())
    data["bands"]["3"]["frequency_hz"] = []
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.nominal_params(empty)


def test_copy_is_independent():
    loop = model.Loop(plain_params(), phase_error_s=100e-12)
    loop.run_cycles(5)
    other = loop.copy()
    other.run_cycles(5)
    assert len(loop.records) == 4 and len(other.records) == 9
    loop.run_cycles(5)
    assert loop.records[-1] == other.records[-1]


# bank settling and boost turn-on

def test_profile_interpolates_and_integrates_exactly():
    ramp = model.Profile(([0.0, 10e-9], [1.0, 0.0]), "ramp", zero_after=True)
    assert float(ramp(5e-9)) == pytest.approx(0.5)
    assert float(ramp(20e-9)) == 0.0
    assert float(ramp.integral(10e-9)) == pytest.approx(5e-9, rel=1e-12)
    assert float(ramp.integral(30e-9)) == pytest.approx(5e-9, rel=1e-12)
    assert float(ramp.integral(4e-9)) == pytest.approx(4e-9 - 0.8e-9, rel=1e-12)

    # a late first point is held back to the event, and a kept tail goes on
    held = model.Profile(([2e-9, 4e-9], [0.25, 1.0]), "share")
    assert float(held(0.0)) == 0.25
    assert float(held.integral(6e-9)) == pytest.approx(0.5e-9 + 1.25e-9 + 2e-9, rel=1e-12)
    assert held.mean(4e-9, 6e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("table", [None, ([0.0, 1e-9],), ([1e-9, 1e-9], [0.0, 1.0]), ([-1e-9, 1e-9], [0, 1]),
                                   ([0.0, 1e-9], [0.0, math.nan]), ([0.0, 1e-9], [1.0])])
def test_profile_refuses_a_garbled_table(table):
    with pytest.raises(model.ParameterError):
        model.Profile(table, "bad")


def bank_loops(offset_hz, hold_s):
    """Two loops through the same band change, one with a flat bank_step offset."""
    table = (np.array([0.0, hold_s]), np.array([offset_hz, offset_hz]))
    loops = []
    for bank_step in (None, table):
        params = plain_params(bands={0: linear_band(), 1: linear_band(3.1e9)}, bank_step=bank_step)
        loop = model.Loop(params, n=30, band=0, vcp=0.55)
        loop.pump_enabled = False
        loop.run_cycles(2)
        loop.band, loop.n = 1, 31
        loop.run_cycles(4)
        loops.append(loop)
    return loops


def test_bank_step_adds_its_offset_over_the_switch_cycle_only():
    plain, settling = bank_loops(40e6, 5e-9)
    plain_hz = np.array([cycle.frequency_hz for cycle in plain.records])
    settling_hz = np.array([cycle.frequency_hz for cycle in settling.records])
    # 40 MHz for 5 ns of a 10 ns cycle adds 20 MHz to that cycle's mean
    assert settling_hz - plain_hz == pytest.approx([0.0, 20e6, 0.0, 0.0, 0.0], abs=1e3)
    assert settling.frequency() == pytest.approx(plain.frequency(), rel=1e-12)

    down = bank_loops(-40e6, 5e-9)[1]
    assert down.records[1].frequency_hz == pytest.approx(plain_hz[1] - 20e6, abs=1e3)


def flat(offset_hz, hold_s=5e-9):
    return np.array([0.0, hold_s]), np.array([offset_hz, offset_hz])


def switch_cycle_hz(bank_step, before, after, **changes):
    """Mean frequency of the cycle that holds a change from band before to band after, less the plain switch."""
    means = []
    for table in (None, bank_step):
        params = plain_params(bands={0: linear_band(), 1: linear_band(3.1e9)}, bank_step=table, **changes)
        loop = model.Loop(params, n=30 + before, band=before, vcp=0.55)
        loop.pump_enabled = False
        loop.run_cycles(2)
        loop.band, loop.n = after, 30 + after
        loop.run_cycles(4)
        means.append(loop.records[1].frequency_hz)
    return means[1] - means[0]


@pytest.mark.parametrize("up_hz, down_hz", [(40e6, -10e6), (-10e6, 40e6)])
def test_each_direction_takes_its_own_table(up_hz, down_hz):
    tables = {"up": flat(up_hz), "down": flat(down_hz)}
    # half of the 10 ns cycle under the offset
    assert switch_cycle_hz(tables, 0, 1) == pytest.approx(up_hz / 2, abs=1e3)
    assert switch_cycle_hz(tables, 1, 0) == pytest.approx(down_hz / 2, abs=1e3)


def test_direction_follows_the_curves_not_the_codes():
    tables = {"up": flat(40e6), "down": flat(-10e6)}
    params = plain_params(bands={0: linear_band(3.1e9), 1: linear_band()}, bank_step=tables)
    loop = model.Loop(params, n=31, band=0, vcp=0.55)
    assert loop.bank_direction(0, 1) == "down" and loop.bank_direction(1, 0) == "up"


def test_one_table_serves_both_directions():
    assert switch_cycle_hz(flat(30e6), 0, 1) == pytest.approx(15e6, abs=1e3)
    assert switch_cycle_hz(flat(30e6), 1, 0) == pytest.approx(15e6, abs=1e3)


def start_cycle_hz(band_before, tables):
    params = plain_params(bands={0: linear_band(), 1: linear_band(3.1e9)}, bank_step=tables,
                          band_before=band_before)
    loop = model.Loop(params, n=31, band=1, vcp=0.55)
    loop.pump_enabled = False
    loop.run_cycles(3)
    return [cycle.frequency_hz - 3.1e9 for cycle in loop.records]


def test_a_loop_starts_with_the_change_from_band_before():
    tables = {"up": flat(40e6, 15e-9), "down": flat(-10e6, 15e-9)}
    # the offset covers the first 15 ns, so the first recorded cycle (10 to 20 ns) holds half of it
    assert start_cycle_hz(0, tables) == pytest.approx([20e6, 0.0], abs=1e3)
    # a band with no curve is placed by its code, a higher code being a lower band
    assert start_cycle_hz(7, tables) == pytest.approx([20e6, 0.0], abs=1e3)
    assert start_cycle_hz(1, tables) == pytest.approx([0.0, 0.0], abs=1e3)
    params = plain_params(bands={0: linear_band(), 1: linear_band(3.1e9)}, bank_step=tables, band_before=7)
    assert model.Loop(params, n=30, band=0, vcp=0.55).bank_direction(7, 0) == "up"
    assert model.Loop(params, n=30, band=0, vcp=0.55).bank_direction(0, 7) == "down"


def test_no_bank_step_is_an_instant_switch():
    plain, _ = bank_loops(0.0, 5e-9)
    params = plain_params(bands={0: linear_band(), 1: linear_band(3.1e9)})
    loop = model.Loop(params, n=30, band=0, vcp=0.55)
    loop.pump_enabled = False
    loop.run_cycles(2)
    loop.band, loop.n = 1, 31
    loop.run_cycles(4)
    assert [c.frequency_hz for c in loop.records] == [c.frequency_hz for c in plain.records]


def rise(first_up, first_dn, second_up, second_dn, gap_s=20e-9):
    flat = lambda share: (np.array([0.0, 100e-9]), np.array([share, share]))
    return model.BoostRise(first={1: flat(first_up), -1: flat(first_dn)},
                           second={1: flat(second_up), -1: flat(second_dn)}, gap_s=gap_s)


def pulse_pair(boost_rise, first, gap=20e-9, widths=(40e-9, 30e-9)):
    """ser after a pulse of direction first, the gap and a pulse the other way, pump off."""
    params = plain_params(boost_rise=boost_rise)
    loop = model.Loop(params, n=30, band=0, vcp=0.5)
    loop.pump_enabled = False
    loop.boost_code = 100
    start = loop.ser
    loop.boost = first
    loop.advance(widths[0])
    loop.boost = 0
    loop.advance(widths[0] + gap)
    after_first = loop.ser
    loop.boost = -first
    loop.advance(widths[0] + gap + widths[1])
    loop.boost = 0
    loop.advance(widths[0] + gap + widths[1] + 1e-9)
    charge = (params.c1 + params.c2 + params.c3)
    return (after_first - start) * charge, (loop.ser - after_first) * charge


def test_boost_rise_scales_each_pulse_by_its_own_table():
    unit = 100 * 1.7e-6
    first, second = pulse_pair(rise(0.5, 0.25, 0.75, 1.0), +1)
    assert first == pytest.approx(0.5 * unit * 40e-9, rel=0.03)
    assert second == pytest.approx(-1.0 * unit * 30e-9, rel=0.03)

    first, second = pulse_pair(rise(0.5, 0.25, 0.75, 1.0), -1)
    assert first == pytest.approx(-0.25 * unit * 40e-9, rel=0.03)
    assert second == pytest.approx(0.75 * unit * 30e-9, rel=0.03)


def test_a_pulse_long_after_the_last_one_starts_from_idle():
    _, second = pulse_pair(rise(0.5, 0.25, 0.75, 1.0), +1, gap=200e-9)
    assert second == pytest.approx(-0.25 * 100 * 1.7e-6 * 30e-9, rel=0.03)


def test_boost_rise_follows_a_rising_share_within_the_pulse():
    ramp = (np.array([0.0, 40e-9]), np.array([0.0, 1.0]))
    params = plain_params(boost_rise=model.BoostRise(first={1: ramp, -1: ramp}, second={1: ramp, -1: ramp},
                                                    gap_s=20e-9))
    loop = model.Loop(params, n=30, band=0, vcp=0.5)
    loop.pump_enabled = False
    loop.boost, loop.boost_code = 1, 100
    start = loop.ser
    loop.advance(40e-9)
    charge = (loop.ser - start) * (params.c1 + params.c2 + params.c3)
    assert charge == pytest.approx(0.5 * 100 * 1.7e-6 * 40e-9, rel=0.03)


@pytest.mark.parametrize("boost_rise", [
    "table",
    model.BoostRise(first={1: ([0.0, 1e-9], [0.0, 1.0])}, second={1: ([0.0, 1e-9], [0, 1]), -1: ([0.0, 1e-9], [0, 1])},
                    gap_s=20e-9),
    model.BoostRise(first={1: ([0.0, 1e-9], [0.0, 1.0]), -1: ([0.0, 1e-9], [0, 1])},
                    second={1: ([0.0, 1e-9], [0, 1]), -1: ([0.0, 1e-9], [0, 1])}, gap_s=-1e-9),
])
def test_garbled_boost_rise_raises(boost_rise):
    with pytest.raises(model.ParameterError):
        model.check(plain_params(boost_rise=boost_rise))


@pytest.mark.parametrize("changes", [
    dict(bank_step=([2e-9, 1e-9], [0.0, 1.0])),
    dict(bank_step={"up": ([0.0, 1e-9], [1.0, 0.0])}),
    dict(bank_step={"up": ([0.0, 1e-9], [1.0, 0.0]), "down": ([0.0, 1e-9], [1.0, math.nan])}),
    dict(bank_step={"up": ([0.0, 1e-9], [1.0, 0.0]), "down": ([0.0, 1e-9], [1.0])}),
    dict(bank_step={"up": ([0.0, 1e-9], [1.0, 0.0]), "down": ([0.0, 1e-9], [1.0, 0.0]), 1: ([0.0, 1e-9], [0, 0])}),
    dict(bank_step={1: ([0.0, 1e-9], [1.0, 0.0]), -1: ([0.0, 1e-9], [1.0, 0.0])}),
    dict(band_before="7"),
    dict(band_before=2.5),
])
def test_garbled_bank_step_raises(changes):
    with pytest.raises(model.ParameterError):
        model.check(plain_params(**changes))


# detector over an edge list

PERIOD = 10e-9
REF = np.arange(1, 21) * PERIOD
MARKS = np.r_[REF - 1e-9, REF[-1] + 9e-9]


def widths(up, dn, ref_high=0.0, div_high=0.0):
    """Detector widths. Inputs high for no time hold no edge, as a PFD that drops every edge it cannot take."""
    return plain_params(up_width_s=up, dn_width_s=dn, ref_high_s=ref_high, div_high_s=div_high)


@pytest.mark.parametrize("shift, net", [(0.0, 100e-12), (2e-9, 2.1e-9), (-2e-9, -1.9e-9)])
def test_net_times_of_a_fixed_phase(shift, net):
    # up 300 ps, dn 200 ps: a div late by 2 ns adds 2 ns of up to the 100 ps difference
    result = model.detector_net_times(widths(300e-12, 200e-12), REF, REF + shift, MARKS)
    assert result.shape == (20,)
    assert result[1:-1] == pytest.approx(np.full(18, net), abs=1e-15)


def test_net_times_of_a_div_twice_as_fast_favour_dn():
    # dn rises at the first div after each reset and holds to the next ref, so a
    # window starting 1 ns before ref holds 1 ns + 200 ps + (9 ns - a) of dn and 300 ps of up
    params = widths(300e-12, 200e-12)
    for offset in (0.5e-9, 2e-9, 3e-9, 4.5e-9):
        div = np.sort(np.r_[REF + offset, REF + offset + 5e-9])
        result = model.detector_net_times(params, REF, div, MARKS)
        assert result[2:] == pytest.approx(np.full(18, 100e-12 - PERIOD + offset), abs=1e-15)


def test_net_times_keep_their_sign_across_a_slip():
    # div at 1.92 times the reference walks through every phase in the run
    params = widths(300e-12, 200e-12)
    div = np.arange(1, 41) * PERIOD / 1.92 + 0.3e-9
    fast = model.detector_net_times(params, REF, div, MARKS)
    assert np.all(fast < -4e-9)

    # the same edges with the pins and widths swapped: a slow div, up throughout
    swapped = model.detector_net_times(widths(200e-12, 300e-12), div, REF, MARKS)
    assert swapped == pytest.approx(-fast, abs=1e-15)


def test_net_times_take_the_edges_in_either_order():
    params = widths(300e-12, 200e-12)
    late = model.detector_net_times(params, REF, REF + 1.5e-9, MARKS)
    early = model.detector_net_times(widths(200e-12, 300e-12), REF + 1.5e-9, REF, MARKS)
    assert late[1:-1] == pytest.approx(np.full(18, 1.6e-9), abs=1e-15)
    assert early == pytest.approx(-late, abs=1e-15)


def test_net_times_hold_an_edge_during_reset():
    # the second div comes 100 ps after the reset started. It is held, and sets dn
    # once up has cleared at 10.8 ns, so dn stays high to the end of the window.
    params = widths(300e-12, 200e-12, 5e-9, 3.3e-9)
    ref, div = np.array([10e-9]), np.array([10.5e-9, 10.6e-9])
    result = model.detector_net_times(params, ref, div, [9e-9, 19e-9])
    assert result == pytest.approx([0.8e-9 - 0.2e-9 - 8.2e-9], abs=1e-15)
    # with div high for no time the held edge is gone by then
    result = model.detector_net_times(widths(300e-12, 200e-12), ref, div, [9e-9, 19e-9])
    assert result == pytest.approx([0.8e-9 - 0.2e-9], abs=1e-15)


def test_net_times_drop_an_edge_on_a_set_output():
    # dn is set at 10 ns and the second div at 12 ns finds it set with no reset
    # under way, so it is lost, as in a saturating detector
    params = widths(300e-12, 200e-12, 5e-9, 3.3e-9)
    result = model.detector_net_times(params, np.array([13e-9]), np.array([10e-9, 12e-9]), [9e-9, 19e-9])
    assert result == pytest.approx([0.3e-9 - 3.2e-9], abs=1e-15)


def test_net_times_hold_an_edge_on_a_set_output_within_the_race():
    # dn is set at 10 ns, the second div at 12.99 ns finds it set, and ref follows
    # 10 ps later: within a 15 ps race the edge is held and sets dn after the reset
    params = widths(300e-12, 200e-12, 5e-9, 3.3e-9)
    params.pfd_race_s = 15e-12
    ref, div, marks = np.array([13e-9]), np.array([10e-9, 12.99e-9]), [9e-9, 19e-9]
    assert model.detector_net_times(params, ref, div, marks) == pytest.approx([0.3e-9 - 3.2e-9 - 5.7e-9], abs=1e-15)
    # 20 ps before ref it is dropped
    div = np.array([10e-9, 12.98e-9])
    assert model.detector_net_times(params, ref, div, marks) == pytest.approx([0.3e-9 - 3.2e-9], abs=1e-15)


HOLD_TABLE = ((-100e-12, 400e-12), (0.0, 500e-12), (20e-12, 1500e-12))


def held_params(div_high=3.3e-9, ref_high=5e-9):
    params = widths(300e-12, 200e-12, ref_high, div_high)
    params.pfd_race_s = 30e-12
    params.pfd_hold_table = HOLD_TABLE
    return params


def test_net_times_set_a_held_edge_after_its_delay():
    # the second div leads ref by 10 ps: held, and set 1 ns after both outputs clear at 13.3 ns
    marks = [9e-9, 19e-9]
    result = model.detector_net_times(held_params(), np.array([13e-9]), np.array([10e-9, 12.99e-9]), marks)
    assert result == pytest.approx([0.3e-9 - 3.2e-9 - 4.7e-9], abs=1e-15)
    # the same with the pins swapped: the held ref edge sets up 1 ns after the clears
    result = model.detector_net_times(held_params(ref_high=2e-9), np.array([10e-9, 12.99e-9]),
                                      np.array([13e-9]), marks)
    assert result == pytest.approx([(3.3e-9 + 4.7e-9) - 0.2e-9], abs=1e-15)
    # beyond the table's last lead the delay stays level (1.5 ns)
    result = model.detector_net_times(held_params(), np.array([13e-9]), np.array([10e-9, 12.975e-9]), marks)
    assert result == pytest.approx([0.3e-9 - 3.2e-9 - 4.2e-9], abs=1e-15)


def test_net_times_give_an_edge_during_reset_a_negative_lead():
    # the second div comes 100 ps after the edge that started the reset: 400 ps after the clears
    params = held_params()
    ref, div = np.array([10e-9]), np.array([10.5e-9, 10.6e-9])
    result = model.detector_net_times(params, ref, div, [9e-9, 19e-9])
    assert result == pytest.approx([0.8e-9 - 0.2e-9 - 7.8e-9], abs=1e-15)


def test_net_times_lose_a_held_edge_whose_input_falls_before_its_set():
    # div high for 1 ns falls at 13.99 ns, before the set at 14.3 ns
    params = held_params(div_high=1e-9)
    result = model.detector_net_times(params, np.array([13e-9]), np.array([10e-9, 12.99e-9]), [9e-9, 19e-9])
    assert result == pytest.approx([0.3e-9 - 3.2e-9], abs=1e-15)


def test_detector_reports_a_held_edge_set_as_its_next_change():
    detector = model.PhaseDetector(300e-12, 200e-12, race_s=30e-12, hold_table=HOLD_TABLE)
    detector.div_edge(10e-9)
    detector.div_edge(12.99e-9)
    detector.ref_edge(13e-9)
    assert detector.next_clear() == pytest.approx(13.2e-9)
    detector.clear(13.2e-9)
    detector.clear(13.3e-9)
    assert not detector.dn and detector.next_clear() == pytest.approx(14.3e-9)
    detector.clear(14.3e-9)
    assert detector.dn and not detector.up and detector.next_clear() is None


@pytest.mark.parametrize("table", [
    ((0.0, 500e-12), (-100e-12, 400e-12)),
    ((0.0, 500e-12), (0.0, 600e-12)),
    ((0.0, -1e-12),),
    ((0.0, math.nan),),
    ((0.0,),),
    "table",
])
def test_garbled_hold_table_raises(table):
    with pytest.raises(model.ParameterError):
        model.check(plain_params(pfd_hold_table=table))
    with pytest.raises(model.ParameterError):
        model.PhaseDetector(300e-12, 200e-12, hold_table=table)


def test_net_times_hold_edges_on_both_pins_during_reset():
    # both held edges set their outputs at 10.8 ns and reset again at once
    params = widths(300e-12, 200e-12, 5e-9, 3.3e-9)
    ref, div = np.array([10e-9, 10.65e-9]), np.array([10.5e-9, 10.6e-9])
    result = model.detector_net_times(params, ref, div, [9e-9, 19e-9])
    assert result == pytest.approx([(0.8e-9 + 0.3e-9) - (0.2e-9 + 0.2e-9)], abs=1e-15)


@pytest.mark.parametrize("ref, div, marks", [
    (REF[::-1], REF, MARKS),
    (REF, np.r_[REF[1], REF[0], REF[2:]], MARKS),
    (REF, REF, MARKS[::-1]),
    (np.r_[REF[:-1], np.nan], REF, MARKS),
    (REF, np.r_[REF[:-1], np.inf], MARKS),
    ([], REF, MARKS),
    (REF, [], MARKS),
    (REF, REF, [1e-9]),
    (REF, REF, [[1e-9, 2e-9]]),
    ("ref", REF, MARKS),
])
def test_net_times_refuse_garbled_edges(ref, div, marks):
    with pytest.raises(model.ParameterError):
        model.detector_net_times(widths(300e-12, 200e-12), ref, div, marks)


def test_net_times_refuse_garbled_widths():
    for up, dn in ((-1e-12, 200e-12), (300e-12, math.nan)):
        with pytest.raises(model.ParameterError):
            model.detector_net_times(widths(up, dn), REF, REF, MARKS)


def test_loop_pumps_as_the_detector_reports():
    # a div 1.2 ns late in the loop is 1.2 ns of up, the sign of phase_error_s
    params = plain_params(up_width_s=300e-12, dn_width_s=200e-12)
    loop = model.Loop(params, n=30, band=0, phase_error_s=1.2e-9)
    loop.pump_enabled = False
    loop.run_cycles(4)
    ref, div = np.array(loop.ref_edges), np.array(loop.div_edges)
    marks = np.r_[ref - 1e-9, ref[-1] + 4e-9]
    net = model.detector_net_times(params, ref, div, marks)
    assert net[:3] == pytest.approx(np.full(3, 1.2e-9 + 100e-12), abs=1e-14)
