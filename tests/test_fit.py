import math
from pathlib import Path

import numpy as np
import pytest

from stophop import bench, fit, loopgain, model


def square(time, period, delay, high, vdd=1.2, edge=20e-12):
    """A clock with linear edges, rising at delay + k * period and high for `high`."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return vdd * (rising - falling)


# tuning curves

def test_tank_frequency_reads_a_known_sine():
    time = np.arange(0, 11e-9, 2e-12)
    tank = 0.8 * np.sin(2 * np.pi * 3.05e9 * time)
    assert fit.tank_frequency(time, tank) == pytest.approx(3.05e9, rel=2e-4)


def test_tank_frequency_refuses_a_dead_tank_and_a_short_run():
    time = np.arange(0, 11e-9, 2e-12)
    with pytest.raises(fit.FitError):
        fit.tank_frequency(time, 0.05 * np.sin(2 * np.pi * 3e9 * time))
    with pytest.raises(fit.FitError):
        fit.tank_frequency(time[:2000], 0.8 * np.sin(2 * np.pi * 1e9 * time[:2000]))


def test_unique_times_keeps_the_later_repeat():
    time, wave = fit.unique_times([0.0, 1.0, 1.0, 2.0], [5.0, 6.0, 7.0, 8.0])
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(wave) == [5.0, 7.0, 8.0]


# pump

def write_sweep(path, grid, *columns):
    rows = [[value for column in columns for value in (x, column[k])] for k, x in enumerate(grid)]
    np.savetxt(path, np.array(rows))


def test_pump_currents_take_the_ser_current_out_and_sign_each_direction(tmp_path):
    grid = fit.pump_grid(1.2)
    ser = np.full(grid.size, 2e-9)
    write_sweep(tmp_path / "up.dat", grid, 100e-6 + 2e-9 + 1e-6 * grid, ser)
    write_sweep(tmp_path / "dn.dat", grid, -98e-6 + 2e-9 * np.ones(grid.size), ser)
    vcp, up = fit.pump_currents(tmp_path / "up.dat", "up")
    _, down = fit.pump_currents(tmp_path / "dn.dat", "dn")
    assert np.allclose(vcp, grid)
    assert up[0] == pytest.approx(100.05e-6, rel=1e-6)
    assert down == pytest.approx(np.full(grid.size, 98e-6), rel=1e-6)


def test_pump_currents_refuse_a_swapped_direction_and_a_missing_file(tmp_path):
    grid = fit.pump_grid(1.2)
    write_sweep(tmp_path / "up.dat", grid, np.full(grid.size, 100e-6), np.zeros(grid.size))
    with pytest.raises(fit.FitError):
        fit.pump_currents(tmp_path / "up.dat", "dn")
    with pytest.raises(bench.SimulationError):
        fit.pump_currents(tmp_path / "none.dat", "up")
    (tmp_path / "short.dat").write_text("0.3 1e-4 0.3\n")
    with pytest.raises(bench.SimulationError):
        fit.pump_currents(tmp_path / "short.dat", "up")


def test_parse_value_reads_the_last_print_and_refuses_a_missing_one():
    output = "v(vmid) = 5.4e-01\nOSDI warning\nv(vmid) = 5.5058333539e-01\n"
    assert fit.parse_value(output, "v(vmid)") == pytest.approx(0.55058333539)
    with pytest.raises(fit.FitError):
        fit.parse_value(output, "v(vref)")
    with pytest.raises(fit.FitError):
        fit.parse_value("v(vmid) = nan\n", "v(vmid)")
    with pytest.raises(ValueError):
        fit.parse_value("v(vmid) = 0.5x\n", "v(vmid)")


# tables from rail to rail

def test_rail_points_keep_the_window_and_reach_near_each_rail():
    points = fit.rail_points(1.2, fit.VTUNE, 0.05)
    assert points[0] == 0.05 and points[-1] == 1.15
    assert np.diff(points) == pytest.approx(np.full(len(points) - 1, 0.05))
    assert tuple(v for v in points if 0.3 <= v <= 0.8) == fit.VTUNE
    assert (fit.VTUNE[0], fit.VTUNE[-1]) == model.TUNING_WINDOW_V
    # vdd less the margin falls between two steps at the slow corner
    assert fit.rail_points(1.14, fit.VTUNE, 0.05)[-3:] == (1.0, 1.05, 1.09)
    with pytest.raises(fit.FitError):
        fit.rail_points(0.75, fit.VTUNE, 0.05)


def test_pump_grid_keeps_the_window_points_and_sits_on_the_sweep():
    for vdd in (1.14, 1.2, 1.26):
        grid, sweep = fit.pump_grid(vdd), fit.pump_sweep(vdd)
        assert grid[0] == pytest.approx(0.05) and grid[-1] == pytest.approx(vdd - 0.05)
        window = grid[(grid > 0.3 - 1e-9) & (grid < 0.8 + 1e-9)]
        assert window == pytest.approx(np.arange(21) * 0.025 + 0.3)
        assert sweep[fit.pump_picks(sweep, vdd)] == pytest.approx(grid, abs=1e-9)


def rolling_pump(folder, vdd=1.2, full=100e-6, knee=0.12):
    """Sweeps whose sink fails towards ground and source towards vdd, as a cascode out of headroom."""
    sweep = fit.pump_sweep(vdd)
    sink = full * (1 - np.exp(-sweep / knee))
    source = full * (1 - np.exp(-(vdd - sweep) / knee))
    ser = np.full(sweep.size, 1e-9)
    for code in fit.ICP_CODES:
        write_sweep(folder / f"pump{code}up.dat", sweep, (code + 1) * source + ser, ser)
        write_sweep(folder / f"pump{code}dn.dat", sweep, -(code + 1) * sink + ser, ser)
    return sink, source


def test_pump_table_follows_a_known_roll_off_towards_either_rail(tmp_path):
    rolling_pump(tmp_path)
    grid, up, down = fit.read_pump_tables(tmp_path, 1.2)
    assert grid[0] == pytest.approx(0.05) and grid[-1] == pytest.approx(1.15)
    assert down[1][0] == pytest.approx(200e-6 * (1 - math.exp(-0.05 / 0.12)), rel=1e-6)
    assert up[1][-1] == pytest.approx(200e-6 * (1 - math.exp(-0.05 / 0.12)), rel=1e-6)
    assert up[3][0] == pytest.approx(400e-6 * (1 - math.exp(-1.15 / 0.12)), rel=1e-6)
    # a 25 mV step resolves the roll-off to 1%, where holding the window's end current is 50% out
    fine = np.arange(0.05, 0.3, 0.005)
    true = 200e-6 * (1 - np.exp(-fine / 0.12))
    assert np.max(np.abs(np.interp(fine, grid, down[1]) / true - 1)) < 0.01
    assert np.interp(0.1, grid[grid >= 0.3], down[1][grid >= 0.3]) / true[10] > 1.5


def test_pump_table_refuses_a_short_sweep_and_a_missing_file(tmp_path):
    rolling_pump(tmp_path)
    with pytest.raises(fit.FitError):
        fit.read_pump_tables(tmp_path, 1.14)
    path = tmp_path / "pump2dn.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(fit.FitError):
        fit.read_pump_tables(tmp_path, 1.2)
    path.unlink()
    with pytest.raises(bench.SimulationError):
        fit.read_pump_tables(tmp_path, 1.2)


def s_curve(vtune):
    """A band that flattens towards either rail, as the varactor does."""
    return 3.0e9 + 200e6 * np.tanh((np.asarray(vtune) - 0.55) / 0.3)


def test_joined_curve_sorts_its_parts_in_either_order():
    window = (np.array(fit.VTUNE), s_curve(fit.VTUNE))
    outside = np.array([0.05, 0.1, 0.15, 0.2, 0.25, 0.85, 0.9, 1.15])
    rails = (outside, s_curve(outside))
    for parts in ((window, rails), (rails, window)):
        vtune, frequency = fit.joined_curve(4, *parts)
        assert vtune[0] == 0.05 and vtune[-1] == 1.15 and vtune.size == 19
        assert frequency == pytest.approx(s_curve(vtune))


def test_joined_curve_refuses_a_repeat_a_fall_and_garbage():
    window = (np.array(fit.VTUNE), s_curve(fit.VTUNE))
    with pytest.raises(fit.FitError):
        fit.joined_curve(4, window, (np.array([0.8, 0.9]), s_curve([0.8, 0.9])))
    with pytest.raises(fit.FitError):
        fit.joined_curve(4, window, (np.array([0.25]), s_curve([0.35])))
    with pytest.raises(fit.FitError):
        fit.joined_curve(4, window, (np.array([0.25]), np.array([math.nan])))
    with pytest.raises(fit.FitError):
        fit.joined_curve(4, window, (np.array([0.2, 0.25]), s_curve([0.25])))


def test_wide_curve_keeps_the_window_spline_and_follows_the_points_outside():
    wide = np.array(fit.rail_points(1.2, fit.VTUNE, 0.05))
    inner = model.Curve(np.array(fit.VTUNE), s_curve(fit.VTUNE))
    outer = model.Curve(wide, s_curve(wide))
    inside = np.linspace(0.3, 0.8, 41)
    assert outer(inside) == pytest.approx(inner(inside), rel=1e-12)
    # at 0.8 V itself the slope is the outer piece's
    assert outer.slope(inside[:-1]) == pytest.approx(inner.slope(inside[:-1]), rel=1e-9)
    assert outer.voltage(3.02e9) == pytest.approx(inner.voltage(3.02e9), abs=1e-9)
    # the straight line beyond the window is 20 MHz out at 0.125 V, the points are not
    assert abs(float(inner(0.125)) - float(s_curve(0.125))) > 15e6
    for v in (0.075, 0.125, 0.975, 1.125):
        assert float(outer(v)) == pytest.approx(float(s_curve(v)), abs=1e6)
    assert outer.low == 0.05 and outer.high == 1.15


# boost

LSB_SER, LSB_VCP = 1.6e-6, 0.1e-6


def dac_points(sink=1.1, leak=3e-9, weights=None, direct=None):
    """Operating points of a binary DAC, (total into vcp, into ser) keyed by (direction, code).

    Each direction has its own leakage. weights maps a bit to a factor on its weight in every point. direct maps
    (direction, code) to extra (ser, vcp) current in LSB of each leg, in the
    direction's own sense, on that point alone.
    """
    weights = {k: 2 ** k * (weights or {}).get(k, 1.0) for k in range(8)}
    points = {}
    for direction, sign in (("up", 1.0), ("dn", -sink)):
        for code in fit.boost_point_codes():
            size = sum(weights[k] for k in range(8) if code >> k & 1)
            extra_ser, extra_vcp = (direct or {}).get((direction, code), (0.0, 0.0))
            ser = sign * LSB_SER * (size + extra_ser)
            vcp = sign * LSB_VCP * (size + extra_vcp)
            own = leak if direction == "up" else -2 * leak
            points[(direction, code)] = (own + vcp + ser, own / 3 + ser)
    return points


def test_boost_currents_sum_each_leg_and_direction():
    codes, result, errors = fit.boost_currents(dac_points())
    ser_up, vcp_up = result["up"]
    ser_dn, vcp_dn = result["dn"]
    assert codes[0] == 0 and codes[-1] == 255 and codes.size == 256
    assert ser_up[0] == 0.0 and vcp_dn[0] == 0.0
    assert ser_up[255] == pytest.approx(408e-6)
    assert vcp_up[16] == pytest.approx(1.6e-6)
    assert ser_dn[100] == pytest.approx(1.1 * 160e-6)
    assert vcp_dn[255] == pytest.approx(1.1 * 25.5e-6)
    assert sorted(errors) == [("dn", 85), ("dn", 170), ("dn", 255), ("up", 85), ("up", 170), ("up", 255)]
    assert all(np.all(np.abs(error) < 1e-9) for error in errors.values())
    # each direction's own leakage leaves code 0 at exactly zero, as the model wants
    tables = dict(boost_codes=codes, boost_up_ser=ser_up, boost_up_vcp=vcp_up, boost_dn_ser=ser_dn, boost_dn_vcp=vcp_dn)
    model.check(model.Params(**{**vars(model.nominal_params()), **tables}))


def test_boost_currents_follow_a_bit_of_twice_its_weight():
    _, result, _ = fit.boost_currents(dac_points(weights={3: 2.0}))
    ser_up, vcp_up = result["up"]
    assert ser_up[8] == pytest.approx(16 * LSB_SER)
    assert ser_up[7] == pytest.approx(7 * LSB_SER)
    assert vcp_up[9] == pytest.approx(17 * LSB_VCP)
    assert result["dn"][0][8] == pytest.approx(1.1 * 16 * LSB_SER)


@pytest.mark.parametrize("direction", ["up", "dn"])
@pytest.mark.parametrize("code", [85, 170, 255])
def test_boost_currents_refuse_a_check_beyond_a_quarter_lsb(direction, code):
    _, _, errors = fit.boost_currents(dac_points(direct={(direction, code): (0.2, 0.0)}))
    assert errors[(direction, code)][0] == pytest.approx(0.2, abs=1e-6)
    other = ("dn" if direction == "up" else "up", code)
    assert errors[other][0] == pytest.approx(0.0, abs=1e-9)
    for extra in ((0.3, 0.0), (-0.3, 0.0), (0.0, 0.3), (0.0, -0.3)):
        with pytest.raises(fit.FitError, match=f"code {code}"):
            fit.boost_currents(dac_points(direct={(direction, code): extra}))


def test_boost_currents_refuse_swapped_directions_and_missing_points():
    points = dac_points()
    swapped = {("dn" if direction == "up" else "up", code): value for (direction, code), value in points.items()}
    with pytest.raises(fit.FitError, match="bit 0"):
        fit.boost_currents(swapped)
    for key in (("up", 0), ("up", 16), ("dn", 170)):
        with pytest.raises(fit.FitError, match="no operating point"):
            fit.boost_currents({other: value for other, value in points.items() if other != key})
    garbled = dict(points)
    garbled[("up", 4)] = (math.nan, points[("up", 4)][1])
    with pytest.raises(fit.FitError, match="finite"):
        fit.boost_currents(garbled)


def test_boost_currents_refuse_a_dac_that_drops_at_the_major_carry():
    with pytest.raises(fit.FitError, match="falls"):
        fit.boost_currents(dac_points(weights={7: 0.5}))
    # a dead bit adds nothing
    with pytest.raises(fit.FitError, match="bit 5"):
        fit.boost_currents(dac_points(weights={5: 0.0}))


def point_steps(deck):
    """(bup, bdn, code) of each operating point in a boost deck, from the alters before it."""
    import re

    levels, steps = {}, []
    for line in deck.splitlines():
        found = re.match(r"alter V(\w+) dc = (\S+)", line)
        if found:
            levels[found.group(1)] = float(found.group(2)) > 0.6
        elif line == "op":
            code = sum(1 << k for k in range(8) if levels[f"bst{k}"])
            steps.append((levels["bup"], levels["bdn"], code))
    return steps


def test_boost_deck_runs_each_bit_alone_and_the_checks():
    run = bench.Run(Path("."), Path("header.spice"), Path("cells.spice"), "tt", 1.2, 27.0)
    deck = fit.boost_deck(run)
    steps = point_steps(deck)
    codes = [0, 1, 2, 4, 8, 16, 32, 64, 128, 85, 170, 255]
    assert steps == [(True, False, c) for c in codes] + [(False, True, c) for c in codes]
    assert deck.count("destroy all\nop\nwrdata ") == len(steps)
    assert "wrdata boost_dn170.dat i(Vcp) i(Vser)" in deck


def test_read_boost_points_wants_every_file_with_one_row(tmp_path):
    for k, (direction, code) in enumerate(fit.boost_points()):
        (tmp_path / fit.boost_point_name(direction, code)).write_text(f"0 {k * 1e-6:.6e} 0 {k * 1e-7:.6e}\n")
    points = fit.read_boost_points(tmp_path)
    assert points[("up", 16)] == pytest.approx((5e-6, 5e-7))
    assert points[("dn", 255)] == pytest.approx((23e-6, 2.3e-6))
    (tmp_path / "boost_up8.dat").write_text("0 1e-6 0 1e-7\n1 1e-6 1 1e-7\n")
    with pytest.raises(fit.FitError):
        fit.read_boost_points(tmp_path)
    (tmp_path / "boost_up8.dat").write_text("0 1e-6 0\n")
    with pytest.raises(bench.SimulationError):
        fit.read_boost_points(tmp_path)
    (tmp_path / "boost_up8.dat").unlink()
    with pytest.raises(bench.SimulationError):
        fit.read_boost_points(tmp_path)


def test_boost_table_fails_without_models(tmp_path):
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.2, 27.0)
    with pytest.raises(bench.SimulationError):
        fit.boost_table(run)


# phase detector

def pfd_waves(up_width=265e-12, dn_width=360e-12, skew=0.0):
    time = np.arange(0, 30e-9, 1e-12)
    ref = square(time, 10e-9, 2e-9, 5e-9)
    div = square(time, 10e-9, 2e-9 + skew, 5e-9)
    up = square(time, 10e-9, 2.05e-9, up_width)
    down = square(time, 10e-9, 2.05e-9, dn_width)
    return time, ref, div, up, down


def test_pulse_widths_keep_up_and_down_apart():
    up, down = fit.pulse_widths(*pfd_waves(), 1.2)
    assert up == pytest.approx(265e-12, abs=0.5e-12)
    assert down == pytest.approx(360e-12, abs=0.5e-12)
    up, down = fit.pulse_widths(*pfd_waves(360e-12, 265e-12), 1.2)
    assert (up, down) == (pytest.approx(360e-12, abs=0.5e-12), pytest.approx(265e-12, abs=0.5e-12))


def test_pulse_widths_refuse_skewed_inputs_and_a_missing_pulse():
    with pytest.raises(fit.FitError):
        fit.pulse_widths(*pfd_waves(skew=20e-12), 1.2)
    time, ref, div, up, down = pfd_waves()
    with pytest.raises(fit.FitError):
        fit.pulse_widths(time, ref, div, up, np.zeros_like(down), 1.2)


# divider

def divider_waves(prescaler=40e-12, counter=60e-12, jump=0.0):
    period = 1 / 3e9
    time = np.arange(0, 25e-9, 1e-12)
    tank = 0.8 * np.sin(2 * np.pi * time / period)
    clock = square(time, 2 * period, prescaler, period)
    div = square(time, 20 * period, 2 * period * 3 + prescaler + counter, 10 * period)
    if jump:
        late = time > 14e-9
        div = np.where(late, square(time, 20 * period, 2 * period * 3 + prescaler + counter + jump, 10 * period), div)
    return time, tank, clock, div


def test_divider_delay_adds_prescaler_and_counter():
    # div crosses half swing half an edge (10 ps) after its nominal start
    assert fit.divider_delay(*divider_waves(), 1.2) == pytest.approx(110e-12, abs=1e-12)
    assert fit.divider_delay(*divider_waves(70e-12, 90e-12), 1.2) == pytest.approx(170e-12, abs=1e-12)


def test_divider_delay_refuses_disagreeing_edges_and_a_short_run():
    with pytest.raises(fit.FitError):
        fit.divider_delay(*divider_waves(jump=30e-12), 1.2)
    time, tank, clock, div = divider_waves()
    keep = time < 8e-9
    with pytest.raises(fit.FitError):
        fit.divider_delay(time[keep], tank[keep], clock[keep], div[keep], 1.2)


# filter

FILTER_OUTPUT = """
i(vser_r) = -4.0e-06
i(vtune_r) = -1.0e-05
imag(i(vser_ser)) = {c1}
imag(i(vvcp_vcp)) = {c2}
imag(i(vvtune_vtune)) = {c3}
"""


def filter_output(c1=54e-12, c2=2.5e-12, c3=0.3e-12):
    omega = 2 * math.pi * fit.FILTER_HZ
    return FILTER_OUTPUT.format(c1=-omega * c1, c2=-omega * c2, c3=-omega * c3)


def test_filter_values_from_known_currents():
    values = fit.filter_values(filter_output())
    assert values["r1"] == pytest.approx(12.5e3)
    assert values["r3"] == pytest.approx(5e3)
    assert values["c1"] == pytest.approx(54e-12)
    assert values["c2"] == pytest.approx(2.5e-12)
    assert values["c3"] == pytest.approx(0.3e-12)


def test_filter_values_refuse_a_missing_line_and_a_negative_element():
    with pytest.raises(fit.FitError):
        fit.filter_values(filter_output().replace("i(vtune_r)", "i(vother)"))
    with pytest.raises(fit.FitError):
        fit.filter_values(filter_output(c2=-2.5e-12))


def test_varactor_load_from_the_imaginary_current():
    omega = 2 * math.pi * fit.FILTER_HZ
    assert fit.varactor_load(f"imag(i(vtune)) = {-omega * 0.6e-12}\n") == pytest.approx(0.6e-12)
    with pytest.raises(fit.FitError):
        fit.varactor_load(f"imag(i(vtune)) = {omega * 0.6e-12}\n")
    with pytest.raises(fit.FitError):
        fit.varactor_load("")


# band choice of the model bench

def curves(centres, kvco=160e6):
    vtune = np.linspace(0.3, 0.8, 11)
    return {band: (vtune, centre + kvco * (vtune - 0.55)) for band, centre in centres.items()}


def test_search_bands_pick_the_band_nearest_the_rate_in_either_order():
    params = model.nominal_params()
    for centres in ({0: 3.09e9, 1: 3.04e9, 2: 3.005e9}, {2: 3.005e9, 1: 3.04e9, 0: 3.09e9}):
        params.bands = curves(centres)
        assert loopgain.search_bands(params) == {30: 2, 31: 0}


def test_nearest_bands_from_points_at_vmid_in_either_order():
    for at_vmid in ({0: 3.09e9, 1: 3.04e9, 2: 3.005e9}, {2: 3.005e9, 1: 3.04e9, 0: 3.09e9}):
        assert fit.nearest_bands(at_vmid) == {30: 2, 31: 0}
    assert fit.nearest_bands({4: 3.02e9, 5: 2.98e9}) == {30: 4, 31: 4}
    with pytest.raises(fit.FitError):
        fit.nearest_bands({})
    with pytest.raises(fit.FitError):
        fit.nearest_bands({0: 3.09e9, 1: float("nan"), 2: 3.005e9})


def test_search_and_lock_range_take_measured_points_at_vmid():
    params = model.nominal_params()
    params.bands = curves({1: 3.06e9})
    at_vmid = {0: 3.10e9, 1: 3.06e9, 2: 3.00e9}
    assert loopgain.search_bands(params, at_vmid) == {30: 2, 31: 0}
    low, high = loopgain.lock_range(params, 1, at_vmid)
    assert low == pytest.approx(0.55 - 30e6 / 160e6)
    assert high == pytest.approx(0.55 + 20e6 / 160e6)
    with pytest.raises(KeyError):
        loopgain.lock_range(params, 3, at_vmid)


def test_lock_range_is_halfway_to_each_neighbour():
    params = model.nominal_params()
    params.bands = curves({0: 3.10e9, 1: 3.06e9, 2: 3.00e9})
    low, high = loopgain.lock_range(params, 1)
    assert low == pytest.approx(0.55 - 30e6 / 160e6)
    assert high == pytest.approx(0.55 + 20e6 / 160e6)
    low, high = loopgain.lock_range(params, 2)
    assert (low, high) == (pytest.approx(0.55 - 30e6 / 160e6), pytest.approx(0.55 + 30e6 / 160e6))



def test_loop_figures_cover_each_rate_at_lock_and_both_range_ends():
    params = model.nominal_params()
    params.bands = curves({0: 3.10e9, 1: 3.06e9, 2: 3.00e9})
    bands = loopgain.search_bands(params)
    rows = loopgain.loop_figures(params, bands)
    assert [(row["n"], row["where"]) for row in rows] == [
        (n, where) for n in (30, 31) for where in ("lock", "range_low", "range_high")]
    lock30 = rows[0]
    assert lock30["band"] == 2 and lock30["vtune"] == pytest.approx(0.55)
    assert lock30["bandwidth"] == pytest.approx(model.crossover(params, 30, 0.55, band=2)[0])
    assert 0.5e6 < lock30["bandwidth"] < 2e6 and 40 < lock30["margin"] < 80


def test_half_the_zero_resistor_lowers_every_margin():
    params = model.nominal_params()
    params.bands = curves({0: 3.10e9, 1: 3.06e9, 2: 3.00e9})
    bands = loopgain.search_bands(params)
    before = loopgain.loop_figures(params, bands)
    params.r1 /= 2
    after = loopgain.loop_figures(params, bands)
    for was, now in zip(before, after):
        assert now["margin"] < was["margin"] - 5
        assert now["bandwidth"] < was["bandwidth"]


def test_lock_range_needs_a_neighbour():
    params = model.nominal_params()
    params.bands = curves({1: 3.06e9})
    with pytest.raises(model.ParameterError):
        loopgain.lock_range(params, 1, {1: 3.06e9})

# operating-point hints

def test_node_hints_keep_node_voltages_only():
    text = ("a = 1.5e-08\nxbias.nb = 5.2e-01\nl.xcoil.l1#branch = -2.3e-03\n"
            "n.xbias.xma.nsg13_lv_nmos#gp = 5.4e-01\nvdd#branch = -1e-2\n")
    hints = fit.node_hints(text)
    assert hints == [".nodeset v(a)=1.5e-08 v(xbias.nb)=0.52"]
    many = "".join(f"n{k} = {k / 10}\n" for k in range(10))
    lines = fit.node_hints(many)
    assert len(lines) == 2 and lines[1].startswith("+ v(n8)=0.8")


def test_node_hints_hold_the_divider_nodes():
    text = "a = 0.1\nxpre.q = 1.15\nxcnt.d0 = 0.02\nxbias.nb = 0.52\nn.xcnt.xm1.di = 0.3\n"
    assert fit.node_hints(text, fit.HELD) == [".nodeset v(a)=0.1 v(xbias.nb)=0.52",
                                              ".ic v(xpre.q)=1.15 v(xcnt.d0)=0.02"]
    assert fit.node_hints("xcnt.d0 = 0.02\n", fit.HELD) == [".ic v(xcnt.d0)=0.02"]


def test_node_hints_refuse_an_empty_or_garbled_print():
    with pytest.raises(bench.SimulationError):
        fit.node_hints("vdd#branch = -1e-2\n")
    with pytest.raises(bench.SimulationError):
        fit.node_hints("xbias.nb = 0.5 volts\n")
    with pytest.raises(bench.SimulationError):
        fit.node_hints("xbias.nb = nan\n")


def pump_waves(pulses, leak=1e-9, stop=15e-9):
    """Time, ref and pump current with ref rising at 2 and 12 ns and the given (start, width, amps) pulses."""
    time = np.arange(0.0, stop, 1e-12)
    ref = np.where(((time - 2e-9) % 10e-9 < 5e-9) & (time >= 2e-9), 1.2, 0.0)
    current = np.full(time.size, leak)
    for start, width, amps in pulses:
        current[(time >= start) & (time < start + width)] += amps
    return time, ref, current


def test_cycle_charge_known_answer_and_sign():
    time, ref, current = pump_waves([(12.1e-9, 300e-12, 100e-6), (12.1e-9, 250e-12, -100e-6)])
    assert fit.cycle_charge(time, ref, current, 1.2) == pytest.approx(5e-15 + 1e-17, rel=2e-3)
    time, ref, current = pump_waves([(12.1e-9, 250e-12, 100e-6), (12.1e-9, 300e-12, -100e-6)])
    assert fit.cycle_charge(time, ref, current, 1.2) == pytest.approx(-5e-15 + 1e-17, rel=2e-3)


def test_cycle_charge_short_or_garbled_run_fails():
    time, ref, current = pump_waves([(12.1e-9, 300e-12, 100e-6)], stop=13e-9)
    with pytest.raises(fit.FitError):
        fit.cycle_charge(time, ref, current, 1.2)
    time, ref, current = pump_waves([(12.1e-9, 300e-12, 100e-6)])
    current[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.cycle_charge(time, ref, current, 1.2)


def test_charge_widths_give_the_charge_and_keep_the_mean():
    up, dn = fit.charge_widths(263e-12, 360e-12, 0.0, 100e-6, 100e-6)
    assert up == pytest.approx(311.5e-12) and dn == pytest.approx(311.5e-12)
    up, dn = fit.charge_widths(263e-12, 360e-12, 2e-15, 100e-6, 110e-6)
    assert 100e-6 * up - 110e-6 * dn == pytest.approx(2e-15, rel=1e-9)
    # swapped inputs give swapped widths
    dn2, up2 = fit.charge_widths(360e-12, 263e-12, -2e-15, 110e-6, 100e-6)
    assert (up2, dn2) == pytest.approx((up, dn), rel=1e-12)


@pytest.mark.parametrize("args", [
    (263e-12, 360e-12, 0.0, 0.0, 100e-6),
    (263e-12, 360e-12, float("nan"), 100e-6, 100e-6),
    (263e-12, 360e-12, 1e-13, 100e-6, 100e-6),
])
def test_charge_widths_refuse_garbage(args):
    with pytest.raises(fit.FitError):
        fit.charge_widths(*args)
