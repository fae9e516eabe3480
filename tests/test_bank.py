import math

import numpy as np
import pytest

from stophop import bankstep
from stophop.edges import MeasurementError

from bench_loader import load


bank = load("bank")


def switched_tank(before=3.0e9, after=3.1e9, kick=60e6, tau=3e-9, late=0.0, switch=10e-9, stop=50e-9, step=2e-12):
    """A tank that holds before until late after the switch, then decays onto after from after + kick with tau."""
    time = np.arange(0.0, stop, step)
    age = time - switch - late
    frequency = np.where(age < 0, before, after + kick * np.exp(-np.maximum(age, 0.0) / tau))
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    return time, np.sin(2 * math.pi * phase)


# phase of the switch

def test_kick_integrates_a_known_decay():
    time, tank = switched_tank()
    phase, offset, settled = bankstep.kick(time, tank, 10e-9)
    assert settled == pytest.approx(3.1e9, rel=1e-5)
    # 60 MHz for 3 ns is 0.18 cycles, 58.1 ps at 3.1 GHz
    assert phase == pytest.approx(60e6 * 3e-9 * (1 - math.exp(-20 / 3)) / 3.1e9, rel=0.02)
    # mean of the decay from 0.5 to 1.5 ns
    assert offset == pytest.approx(60e6 * 3 * (math.exp(-0.5 / 3) - math.exp(-1.5 / 3)), abs=1e6)


def test_kick_keeps_the_sign_and_counts_a_late_switch():
    time, tank = switched_tank(kick=-60e6)
    phase, offset, _ = bankstep.kick(time, tank, 10e-9)
    assert phase == pytest.approx(-58.1e-12, rel=0.02) and offset < -40e6

    # 0.4 ns late on a 100 MHz step up: 0.04 cycles short, -12.9 ps
    time, tank = switched_tank(kick=0.0, late=0.4e-9)
    phase, offset, _ = bankstep.kick(time, tank, 10e-9)
    assert phase == pytest.approx(-100e6 * 0.4e-9 / 3.1e9, rel=0.03)
    # 0.9 ns late, 0.4 ns of the old band in the 1 ns window of the offset
    _, offset, _ = bankstep.kick(*switched_tank(kick=0.0, late=0.9e-9), 10e-9)
    assert offset == pytest.approx(-100e6 * 0.4, abs=5e6)

    # and the step down the other way
    time, tank = switched_tank(before=3.1e9, after=3.0e9, kick=0.0, late=0.4e-9)
    phase, _, settled = bankstep.kick(time, tank, 10e-9)
    assert settled == pytest.approx(3.0e9, rel=1e-5)
    assert phase == pytest.approx(100e6 * 0.4e-9 / 3.0e9, rel=0.03)


def test_kick_refuses_a_dead_tank_or_a_short_run():
    time, tank = switched_tank()
    with pytest.raises(MeasurementError):
        bankstep.kick(time, np.full(time.size, 0.3), 10e-9)
    # the window and the settled tail do not fit after the switch
    with pytest.raises(MeasurementError):
        bankstep.kick(time, tank, 25e-9)
    with pytest.raises(MeasurementError):
        bankstep.kick(time, tank, 0.0)


def test_worst_takes_the_larger_magnitude_in_either_order():
    assert bankstep.worst([3.0, -7.5]) == 7.5
    assert bankstep.worst([-7.5, 3.0]) == 7.5
    assert bankstep.worst([9.0, -2.0]) == 9.0
    assert bankstep.worst([-2.0, 9.0]) == 9.0
    for bad in ([], [1.0, float("nan")], [1.0, None], ["4"]):
        with pytest.raises(MeasurementError):
            bankstep.worst(bad)


# bands and lock voltages

def test_nearest_bands_picks_each_rate_in_either_order():
    at_vmid = {code: 3.2e9 - 44e6 * code for code in range(8)}
    assert bank.nearest_bands(at_vmid) == {30: 5, 31: 2}
    shuffled = {code: at_vmid[code] for code in (7, 3, 0, 5, 1, 6, 2, 4)}
    assert bank.nearest_bands(shuffled) == {30: 5, 31: 2}
    del at_vmid[4]
    with pytest.raises(MeasurementError):
        bank.nearest_bands(at_vmid)


def test_lock_voltage_on_a_straight_curve():
    curve = [(v, 2.95e9 + 180e6 * (v - 0.30)) for v in (0.30, 0.40, 0.50, 0.60, 0.70, 0.80)]
    assert bank.lock_voltage(curve, 3.0e9) == pytest.approx(0.30 + 50e6 / 180e6, abs=1e-6)
    assert bank.lock_voltage(list(reversed(curve)), 3.0e9) == pytest.approx(0.5778, abs=1e-4)
    with pytest.raises(MeasurementError):
        bank.lock_voltage(curve, 3.1e9)
    bent = curve[:3] + [(0.60, 2.9e9)] + curve[4:]
    with pytest.raises(MeasurementError):
        bank.lock_voltage(bent, 3.0e9)


def test_band_point_reads_frequency_and_vtune(tmp_path):
    time = np.arange(0.0, 12e-9, 2e-12)
    table = np.column_stack([time, 0.5 * np.sin(2 * math.pi * 3.05e9 * time + 0.3), 0.47 + 0 * time])
    path = tmp_path / "band0.dat"
    np.savetxt(path, table)
    frequency, vtune = bank.band_point(path)
    assert frequency == pytest.approx(3.05e9, rel=1e-5)
    assert vtune == pytest.approx(0.47, abs=1e-9)

    np.savetxt(path, table[:, :2])
    with pytest.raises(MeasurementError):
        bank.band_point(path)
    np.savetxt(path, np.column_stack([time, 0.01 * np.sin(2 * math.pi * 3.05e9 * time), 0.47 + 0 * time]))
    with pytest.raises(MeasurementError):
        bank.band_point(path)
    path.write_text("0 1 x\n")
    with pytest.raises(MeasurementError):
        bank.band_point(path)
    with pytest.raises(MeasurementError):
        bank.band_point(tmp_path / "missing.dat")


def test_band_deck_runs_each_case():
    body = bank.band_deck_body(1.2, [(4, 0.40), (2, 0.60)], preset=False)
    assert body.count("\ntran ") == 2 and "wrdata band1.dat" in body
    assert "alter vb2 dc = 1.2" in body and "alter vb1 dc = 1.2" in body
    assert "alter vhold dc = 0.6000" in body and "Vpreset preset_src 0 0.0" in body
    assert "Xbankdrv vdd 0 b0 b1 b2 bg0 bg1 bg2 bankdrv" in body and "vtune vvar bg0 bg1 bg2 " in body
    body = bank.band_deck_body(1.2, [(0, 0.0)], preset=True)
    assert "Vpreset preset_src 0 1.2" in body and "vhold" not in body.lower()
    with pytest.raises(MeasurementError):
        bank.band_deck_body(1.2, [(8, 0.5)], preset=True)
    with pytest.raises(MeasurementError):
        bank.band_deck_body(1.2, [(3, 1.5)], preset=False)
    with pytest.raises(MeasurementError):
        bank.band_deck_body(1.2, [], preset=True)
