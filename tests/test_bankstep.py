import math

import numpy as np
import pytest

from stophop import bankstep, model
from stophop.edges import MeasurementError


def settling_tank(before=3.0e9, after=3.09e9, kick=60e6, tau=3e-9, switch=15e-9, stop=60e-9, step=2e-12):
    """A tank whose frequency jumps at switch and then decays onto after with tau."""
    time = np.arange(0.0, stop, step)
    age = np.maximum(time - switch, 0.0)
    frequency = np.where(time < switch, before, after + kick * np.exp(-age / tau))
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    return time, np.sin(2 * math.pi * phase)


# bank step

def test_offset_table_follows_a_known_decay():
    time, tank = settling_tank()
    times, offsets, settled, before = bankstep.offset_table(time, tank, 15e-9)
    assert before == pytest.approx(3.0e9, rel=2e-4)
    assert settled == pytest.approx(3.09e9, rel=2e-4)
    # the jump is at the switch itself here, so the table opens on the new band's kick
    assert times[0] == 0.0 and offsets[0] == pytest.approx(60e6, abs=3e6)
    # 60 MHz exp(-t / 3 ns) after the switch, within a few MHz where it is smooth
    for at in (2.0e-9, 4.5e-9, 9.5e-9):
        k = int(np.argmin(np.abs(times - at)))
        assert times[k] == pytest.approx(at, abs=1e-15)
        assert offsets[k] == pytest.approx(60e6 * math.exp(-at / 3e-9), abs=3e6)


def test_offset_table_keeps_the_phase_of_the_switch_cycle():
    """The model's integral of the table gives the tank's own excess cycles, the jump's interval too."""
    time, tank = settling_tank()
    times, offsets, settled, before = bankstep.offset_table(time, tank, 15e-9)
    profile = model.Profile((times, offsets), "bank_step", zero_after=True)
    for at in (0.5e-9, 1.0e-9, 3.0e-9, 12.0e-9):
        exact = 60e6 * 3e-9 * (1 - math.exp(-at / 3e-9))
        assert float(profile.integral(at)) == pytest.approx(exact, abs=5e-4)
    # a 10 ns reference cycle that opens 0.3 ns before the switch, as in the loop
    for lead in (0.1e-9, 0.3e-9, 0.6e-9):
        true = (0.3e-9 * 0 + lead * 3.0e9 + (10e-9 - lead) * 3.09e9
                + 60e6 * 3e-9 * (1 - math.exp(-(10e-9 - lead) / 3e-9))) / 10e-9
        modelled = (before * lead + settled * (10e-9 - lead) + float(profile.integral(10e-9 - lead))) / 10e-9
        assert modelled == pytest.approx(true, abs=0.1e6)


def test_offset_table_keeps_the_sign_of_the_offset():
    time, tank = settling_tank(kick=-60e6)
    times, offsets, _, _ = bankstep.offset_table(time, tank, 15e-9)
    assert offsets[2] < -30e6
    assert np.all(offsets[times > 20e-9] == pytest.approx(0.0, abs=1e6))


def test_offset_table_refuses_a_dead_tank_or_a_short_run():
    time = np.arange(0.0, 60e-9, 2e-12)
    with pytest.raises(MeasurementError):
        bankstep.offset_table(time, np.full(time.size, 0.3), 15e-9)
    time, tank = settling_tank(stop=30e-9)
    with pytest.raises(MeasurementError):
        bankstep.offset_table(time, tank, 15e-9)


def bits_moving(edges, vdd=1.2):
    time = np.linspace(0.0, 40e-9, 4001)
    bits = np.zeros((time.size, 3))
    for column, moves in enumerate(edges):
        level = 0.0
        for when in moves:
            level = vdd - level
            bits[time >= when, column] = level
    return time, bits


def test_switch_time_is_the_first_bit_to_move():
    time, bits = bits_moving([[], [15.2e-9], [15.0e-9]])
    assert bankstep.switch_time(time, bits, 1.2) == pytest.approx(15.0e-9, abs=20e-12)
    time, bits = bits_moving([[15.6e-9], [15.1e-9], []])
    assert bankstep.switch_time(time, bits, 1.2) == pytest.approx(15.1e-9, abs=20e-12)


@pytest.mark.parametrize("moves", [[[], [], []], [[15e-9, 20e-9], [], []], [[15e-9], [17e-9], []]])
def test_switch_time_refuses_missing_repeated_or_split_moves(moves):
    time, bits = bits_moving(moves)
    with pytest.raises(MeasurementError):
        bankstep.switch_time(time, bits, 1.2)


def test_read_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "bankstep.dat"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasurementError):
        bankstep.read(path)
    with pytest.raises(MeasurementError):
        bankstep.read(tmp_path / "missing.dat")


def test_deck_sets_the_bits_of_both_bands():
    body = bankstep.deck_body(1.2, 0.47, 4, 2)
    assert "Vb2 b2_src 0 pwl(0 1.2 1.5000e-07 1.2 1.5010e-07 0.0)" in body
    assert "Vb1 b1_src 0 pwl(0 0.0 1.5000e-07 0.0 1.5010e-07 1.2)" in body
    assert "Vb0 b0_src 0 pwl(0 0.0 1.5000e-07 0.0 1.5010e-07 0.0)" in body
    assert "v(ser)=0.47000" in body and "Vser" not in body
    # the pins reach the oscillator through the bank driver, as in the top level
    assert "Xbankdrv vdd 0 b0 b1 b2 bg0 bg1 bg2 bankdrv" in body
    assert "Xvco vreg 0 vtune vvar bg0 bg1 bg2 " in body
    for bad in (dict(ser=1.3), dict(band_to=8), dict(band_from=True)):
        args = dict(vdd=1.2, ser=0.47, band_from=4, band_to=2) | bad
        with pytest.raises(MeasurementError):
            bankstep.deck_body(**args)


# boost turn-on

def test_pulse_deck_drives_bst_only_at_the_code_bits():
    body = bankstep.pulse_deck_body(1.2, 0.49, 39, 1)
    lines = {line.split()[0]: line for line in body.splitlines() if line.startswith("V")}
    for bit in range(8):
        pulsed = "pwl(0 0 5.0000e-08 0 5.0100e-08 1.2" in lines[f"Vbst{bit}"]
        assert pulsed == bool(39 >> bit & 1)
    assert "5.0100e-08 1.2" in lines["Vbup"] and "1.5010e-07 1.2" in lines["Vbdn"]
    body = bankstep.pulse_deck_body(1.2, 0.49, 39, -1)
    lines = {line.split()[0]: line for line in body.splitlines() if line.startswith("V")}
    assert "5.0100e-08 1.2" in lines["Vbdn"] and "1.5010e-07 1.2" in lines["Vbup"]
    for code in (0, 256, 3.0):
        with pytest.raises(MeasurementError):
            bankstep.pulse_deck_body(1.2, 0.49, code, 1)
    with pytest.raises(MeasurementError):
        bankstep.pulse_deck_body(1.2, 0.49, 39, 0)


def delayed_current(time, start, stop, dead, settled):
    return np.where((time >= start + dead) & (time < stop), settled, 0.0)


def test_rise_table_counts_from_the_pulse_start():
    time = np.linspace(0.0, 200e-9, 20001)
    current = delayed_current(time, 50e-9, 130e-9, 10e-9, 60e-6)
    times, shares = bankstep.rise_table(time, current, 50e-9, 130e-9, 60e-6)
    assert times[0] == pytest.approx(0.5e-9) and times.size == 80
    assert np.all(shares[times < 9.5e-9] == pytest.approx(0.0, abs=1e-9))
    assert np.all(shares[(times > 10.5e-9) & (times < 79e-9)] == pytest.approx(1.0, abs=1e-9))
    _, halved = bankstep.rise_table(time, current, 50e-9, 130e-9, 120e-6)
    assert halved[-2] == pytest.approx(0.5)
    for settled in (0.0, -60e-6, math.nan):
        with pytest.raises(MeasurementError):
            bankstep.rise_table(time, current, 50e-9, 130e-9, settled)
    with pytest.raises(MeasurementError):
        bankstep.rise_table(time, current, 150e-9, 230e-9, 60e-6)


def pulse_run(order, dead_first, dead_second, up=60e-6, down=70e-6):
    time = np.linspace(0.0, 220e-9, 22001)
    (s1, e1, d1), (s2, e2, d2) = bankstep.schedule(order)
    ser = np.zeros(time.size)
    for start, stop, direction, dead in ((s1, e1, d1, dead_first), (s2, e2, d2, dead_second)):
        ser += direction * delayed_current(time, start, stop, dead, up if direction > 0 else down)
    return time, ser.copy(), ser


def dead(table):
    """Time from a pulse's start until its share first passes one half."""
    times, shares = table
    return times[np.argmax(shares > 0.5)] - 0.5e-9


def test_rise_tables_put_each_pulse_under_its_order_and_direction():
    runs = {1: pulse_run(1, 20e-9, 4e-9), -1: pulse_run(-1, 36e-9, 2e-9)}
    rise = bankstep.rise_tables(runs, {1: 60e-6, -1: 70e-6})
    assert isinstance(rise, model.BoostRise) and rise.gap_s == 20e-9

    assert dead(rise.first[1]) == pytest.approx(20e-9, abs=0.2e-9)
    assert dead(rise.first[-1]) == pytest.approx(36e-9, abs=0.2e-9)
    assert dead(rise.second[-1]) == pytest.approx(4e-9, abs=0.2e-9)
    assert dead(rise.second[1]) == pytest.approx(2e-9, abs=0.2e-9)
    assert rise.first[-1][1][-2] == pytest.approx(1.0, abs=1e-6)
    model.check(model.Params(**{**vars(plain_case()), "boost_rise": rise}))

    with pytest.raises(MeasurementError):
        bankstep.rise_tables({1: runs[1]}, {1: 60e-6, -1: 70e-6})


def test_rise_tables_take_second_pulses_from_the_second_runs():
    runs = {1: pulse_run(1, 20e-9, 4e-9), -1: pulse_run(-1, 36e-9, 2e-9)}
    later = {1: pulse_run(1, 25e-9, 8e-9), -1: pulse_run(-1, 30e-9, 6e-9)}
    rise = bankstep.rise_tables(runs, {1: 60e-6, -1: 70e-6}, second_runs=later)

    assert dead(rise.first[1]) == pytest.approx(20e-9, abs=0.2e-9)
    assert dead(rise.first[-1]) == pytest.approx(36e-9, abs=0.2e-9)
    assert dead(rise.second[-1]) == pytest.approx(8e-9, abs=0.2e-9)
    assert dead(rise.second[1]) == pytest.approx(6e-9, abs=0.2e-9)
    with pytest.raises(MeasurementError):
        bankstep.rise_tables(runs, {1: 60e-6, -1: 70e-6}, second_runs={1: later[1]})


def plain_case():
    return model.nominal_params()


def test_rise_table_of_a_dac_that_turns_on_within_a_window():
    time = np.linspace(0.0, 200e-9, 20001)
    current = delayed_current(time, 50e-9, 130e-9, 0.3e-9, 60e-6)
    times, shares = bankstep.rise_table(time, current, 50e-9, 130e-9, 60e-6)
    assert shares[0] == pytest.approx(0.7, abs=0.01)
    assert np.all(shares[1:-1] == pytest.approx(1.0, abs=1e-9))
    profile = model.Profile((times, shares), "rise")
    assert profile.mean(0.0, 80e-9) == pytest.approx(79.7 / 80, abs=2e-3)
