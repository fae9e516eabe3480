import math

import numpy as np
import pytest

from model_params import plain_params
from stophop import bench, noise
from stophop.edges import MeasurementError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
CARRIER = 3e9


def kicked_sine(sensitivity, drift=2e-4, step=1e-12):
    """sin of a drifting phase with a step of sensitivity(theta) * q at each kick, and the kicks."""
    period = 1 / CARRIER
    times = noise.kick_times(period)
    centres = noise.kick_centres(times)
    charges = noise.kick_charges()
    time = np.arange(0, centres[-1] + noise.KICK_CYCLES * period, step)
    stop = time[-1]
    phase = 2 * np.pi * CARRIER * (time + drift * time**2 / (2 * stop))
    for centre, charge in zip(centres, charges):
        theta = 2 * np.pi * CARRIER * (centre + drift * centre**2 / (2 * stop)) % (2 * np.pi)
        phase += np.where(time >= centre, sensitivity(theta) * charge, 0.0)
    return time, np.sin(phase), centres, charges


def test_isf_of_a_kicked_sine():
    time, wave, centres, charges = kicked_sine(lambda theta: 3e11 * np.cos(theta))
    result = noise.isf(time, wave, centres, charges)
    assert result.coefficients[1] == pytest.approx(3e11, rel=0.02)
    assert abs(result.coefficients[0]) < 0.02 * 3e11
    assert abs(result.coefficients[2]) < 0.02 * 3e11
    assert result.size_mismatch < 0.05
    assert 1 / result.period_s == pytest.approx(CARRIER, rel=1e-3)


def test_isf_sign_and_phase():
    time, wave, centres, charges = kicked_sine(lambda theta: -1.5e11 * np.sin(theta))
    result = noise.isf(time, wave, centres, charges)
    assert result.coefficients[2] == pytest.approx(-1.5e11, rel=0.02)
    assert abs(result.coefficients[1]) < 0.02 * 1.5e11


def test_isf_refuses_a_kick_that_is_not_linear():
    # the larger charge moves the phase by 1.5 of what its size predicts
    time, wave, centres, charges = kicked_sine(lambda theta: 3e11 * np.cos(theta))
    stated = np.where(charges > charges.min(), charges / 1.5, charges)
    with pytest.raises(MeasurementError):
        noise.isf(time, wave, centres, stated)


def test_isf_refuses_missing_and_garbled_input():
    time, wave, centres, charges = kicked_sine(lambda theta: 3e11 * np.cos(theta))
    with pytest.raises(MeasurementError):
        noise.isf(time, wave, centres, np.full(charges.size, charges[0]))
    with pytest.raises(MeasurementError):
        noise.isf(time, wave, centres[:-1], charges)
    with pytest.raises(MeasurementError):
        noise.isf(time[:50], wave[:50], centres, charges)
    wave[1000] = np.nan
    with pytest.raises(ValueError):
        noise.isf(time, wave, centres, charges)


def test_integrate_flat_and_falling_spectra():
    f = noise.grid()
    assert noise.integrate(f, np.full(f.size, 1e-12)) == pytest.approx(1e-12 * (50e6 - 10e3), rel=1e-9)
    assert noise.integrate(f, 1e-2 / f**2) == pytest.approx(1e-2 * (1 / 10e3 - 1 / 50e6), rel=1e-9)
    assert noise.integrate(f, 1e-6 / f) == pytest.approx(1e-6 * math.log(5000), rel=1e-9)
    # 1 mrad rms on 3 GHz is 53 fs
    flat = np.full(f.size, 1e-6 / (50e6 - 10e3))
    assert noise.rms_jitter_ps(f, flat, CARRIER) == pytest.approx(1e-3 / (2 * np.pi * CARRIER) * 1e12, rel=1e-9)


def test_integrate_refuses_a_short_grid_and_bad_values():
    f = np.logspace(4, 7, 50)
    with pytest.raises(ValueError):
        noise.integrate(f, np.ones(f.size))
    f = noise.grid()
    with pytest.raises(ValueError):
        noise.integrate(f, np.full(f.size, -1.0))
    bad = np.ones(f.size)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        noise.integrate(f, bad)


def test_loop_shaping_at_low_and_high_offsets():
    params = plain_params()
    in_band, high_pass = noise.loop_shaping(params, 30, 0.55, 0, np.array([1e3, 1e9]))
    assert in_band[0] == pytest.approx(900, rel=1e-3)
    assert in_band[1] < 1e-2
    assert high_pass[0] < 1e-4
    assert high_pass[1] == pytest.approx(1, rel=1e-2)


def test_resistor_transfers_at_low_and_high_offsets():
    params = plain_params()
    transfers = noise.resistor_transfers(params, np.array([10.0, 1e9]))
    # R1 drives vtune through the capacitive divider of C1 against C2 + C3 at low offsets
    assert abs(transfers["r1"][0]) == pytest.approx(54 / (54 + 2.5 + 0.9), rel=1e-3)
    assert abs(transfers["r3"][0]) == pytest.approx((54 + 2.5) / (54 + 2.5 + 0.9), rel=1e-3)
    assert abs(transfers["r1"][1]) < 1e-2


def test_worse_rate_in_both_orders():
    assert noise.worse_rate({30: 0.4, 31: 0.6}) == 31
    assert noise.worse_rate({30: 0.6, 31: 0.4}) == 30
    with pytest.raises(ValueError):
        noise.worse_rate({30: float("nan"), 31: 0.4})
    with pytest.raises(ValueError):
        noise.worse_rate({})


def test_coil_noise_known_answer():
    text = ".subckt coil a b ct\nL1 a ma 1n\nR1 ma ct 2\nL2 b mb 1n\nR2 mb ct 2\n.ends coil\n"
    omega = 2 * np.pi * CARRIER
    expected = 2 * 4 * 1.380649e-23 * 300.15 * 2 / (omega * 1e-9)**2
    assert noise.coil_noise(text, CARRIER, 27) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MeasurementError):
        noise.coil_noise(text.replace("R1", "X1"), CARRIER, 27)


def test_read_noise_missing_and_garbled(tmp_path):
    with pytest.raises(bench.SimulationError):
        noise.read_noise(tmp_path / "none.txt")
    with pytest.raises(bench.SimulationError):
        noise.read_noise(CASES / "noise_garbled.txt")
    good = tmp_path / "good.txt"
    good.write_text("1e3 2e-9\n1e4 1e-9\n1e5 1e-9\n")
    frequency, density = noise.read_noise(good)
    assert density[0] == pytest.approx(4e-18)


def test_oscillator_white_noise_known_answer():
    isf_value = noise.Isf(np.zeros(1), np.zeros(1), np.zeros(1), np.array([0.0, 2e11, 0.0]), 1 / CARRIER, 0, 0)
    theta = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    sweep = np.logspace(3, 8, 51)
    tank = noise.TankNoise(theta, np.full(16, 1e-21), sweep, np.zeros((16, sweep.size)))
    white, slow = noise.oscillator_phase_noise(isf_value, tank, np.array([1e6]))
    # mean of (2e11 cos)^2 is 2e22
    assert white[0] == pytest.approx(2e22 * 1e-21 / (2 * np.pi * 1e6)**2, rel=1e-9)
    assert slow[0] == 0


def test_threshold_and_slope_either_way():
    level = np.linspace(0, 1.2, 121)
    rising = np.clip((level - 0.5) * 10, 0, 1.2)
    assert noise.threshold(level, rising, 0.6) == pytest.approx(0.56, abs=1e-9)
    assert noise.threshold(level, 1.2 - rising, 0.6) == pytest.approx(0.56, abs=1e-9)
    time = np.linspace(0, 1e-9, 1001)
    edge = np.clip((time - 0.4e-9) * 3e10, 0, 1.2)
    assert noise.edge_slope(time, edge, 0.6) == pytest.approx(3e10, rel=1e-6)
    assert noise.edge_slope(time, 1.2 - edge, 0.6) == pytest.approx(3e10, rel=1e-6)
    with pytest.raises(MeasurementError):
        noise.edge_slope(time, np.zeros(time.size), 0.6)


def test_edge_jitter_known_answer():
    frequency = np.logspace(3, 12, 91)
    density = np.full(frequency.size, 1e-16)
    # 1e-16 V^2/Hz from 50 MHz to 1 THz over 1e10 V/s
    expected = math.sqrt(1e-16 * (1e12 - 5e7)) / 1e10
    assert noise.edge_jitter(frequency, density, 1e10, 5e7) == pytest.approx(expected, rel=1e-9)
    # two paths of 100 fs on 100 MHz
    assert noise.edge_phase_noise(1e-13, 1e8) == pytest.approx(2 * (2 * np.pi * 1e8)**2 * 2e-26 / 1e8, rel=1e-12)
    with pytest.raises(MeasurementError):
        noise.edge_jitter(frequency, density, 0.0, 5e7)


def test_budget_lists_sources_without_figures():
    params = plain_params()
    isf_value = noise.Isf(np.zeros(1), np.zeros(1), np.zeros(1), np.array([0.0, 2e11, 0.0]), 1 / CARRIER, 0, 0)
    theta = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    sweep = np.logspace(3, 10, 71)
    tank = noise.TankNoise(theta, np.full(16, 1e-21), sweep, np.zeros((16, sweep.size)))
    rate = noise.RateNoise(30, 0, 0.55, isf_value, tank, sweep, np.full(sweep.size, 1e-24))
    result = noise.budget(params, 30, 0, 0.55, rate, 0.03, 27)
    assert set(result.missing) == {"ldo", "pfd"}
    assert result.jitter_ps["total"] > max(result.jitter_ps[s] for s in ("vco", "pump", "filter"))
    with_pfd = noise.budget(params, 30, 0, 0.55, rate, 0.03, 27, pfd_sigma_s=1e-13)
    assert with_pfd.jitter_ps["pfd"] > 0 and "pfd" not in with_pfd.missing
    with pytest.raises(MeasurementError):
        noise.budget(params, 30, 0, 0.55, rate, 1.5, 27)


def test_curves_read_back_by_the_datasheet_plots(tmp_path):
    import sys
    sys.path.insert(0, str(CASES.parent.parent / "tools"))
    import plots

    frequency = np.logspace(3, 8, 51)
    budgets = {}
    for n, scale in ((30, 1.0), (31, 4.0)):
        shaped = {"vco": np.full(frequency.shape, 1e-14 * scale), "pump": np.full(frequency.shape, 3e-14 * scale)}
        budgets[n] = noise.Budget(**{**{k: None for k in noise.Budget.__dataclass_fields__},
                                     "frequency": frequency, "shaped": shaped})
    noise.write_curves(tmp_path, budgets)
    n, _, columns, jitter, _ = plots.noise_budget(tmp_path)
    assert n == 31
    assert list(columns) == ["vco", "pump", "total"]
    assert columns["total"][0] == pytest.approx(10 * math.log10(0.5 * 16e-14), abs=0.01)
    assert jitter["total"] ** 2 == pytest.approx(jitter["vco"] ** 2 + jitter["pump"] ** 2, rel=1e-3)
