import math
from pathlib import Path

import numpy as np
import pytest

from model_params import plain_params
from stophop import bench, noise
from stophop.edges import MeasurementError

CASES = Path(__file__).parent / "cases"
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


def test_threshold_either_way():
    level = np.linspace(0, 1.2, 121)
    rising = np.clip((level - 0.5) * 10, 0, 1.2)
    assert noise.threshold(level, rising, 0.6) == pytest.approx(0.56, abs=1e-9)
    assert noise.threshold(level, 1.2 - rising, 0.6) == pytest.approx(0.56, abs=1e-9)
    with pytest.raises(MeasurementError):
        noise.threshold(level, np.full(level.size, 0.4), 0.6)


def test_zero_crossings_times_and_signed_slopes():
    time = np.linspace(0, 1e-9, 1001)
    edge = np.clip((time - 0.4e-9) * 3e10, 0, 1.2) - 0.6
    times, slopes = noise.zero_crossings(time, edge)
    assert times == pytest.approx([0.42e-9], abs=1e-15)
    assert slopes == pytest.approx([3e10], rel=1e-6)
    times, slopes = noise.zero_crossings(time, -edge)
    assert slopes == pytest.approx([-3e10], rel=1e-6)
    assert noise.zero_crossings(time, np.full(time.size, 0.3))[0].size == 0


def test_edge_jitter_known_answer():
    frequency = np.logspace(3, 12, 91)
    density = np.full(frequency.size, 1e-16)
    # 1e-16 V^2/Hz from 50 MHz to 1 THz over 1e10 V/s
    expected = math.sqrt(1e-16 * (1e12 - 5e7)) / 1e10
    assert noise.edge_jitter(frequency, density, 1e10, 5e7) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MeasurementError):
        noise.edge_jitter(frequency, density, 0.0, 5e7)


def test_edge_phase_noise_known_answer():
    # 100 fs rms a cycle on 100 MHz: (2 pi 1e8)^2 (1e-13)^2 rad^2 over 50 MHz
    assert noise.edge_phase_noise(1e-13, 1e8) == pytest.approx((2 * np.pi * 1e8 * 1e-13)**2 / 5e7, rel=1e-12)
    with pytest.raises(ValueError):
        noise.edge_phase_noise(-1e-13, 1e8)


def test_stage_sum_known_answer():
    assert noise.stage_sum({"input": 30e-15, "clock": 40e-15}) == pytest.approx(50e-15, rel=1e-12)
    assert noise.stage_sum([120e-15]) == pytest.approx(120e-15, rel=1e-12)
    for bad in ({}, {"input": float("nan")}, {"input": -1e-15}):
        with pytest.raises(ValueError):
            noise.stage_sum(bad)


def three_stage_path():
    """Ramps through the crossings at 1.0, 1.1 and 1.25 ns with slopes 2e10, -1e10 and 4e10 V/s; the output
    falls at 2.5 ns and rises again at 3 ns."""
    stages = (noise.Stage("first", ("a",), swept=("in",)),
              noise.Stage("second", ("b",), frozen=("a", "side")),
              noise.Stage("third", ("p", "n"), swept=("b",)))
    time = np.linspace(0, 4e-9, 4001)
    knots = np.array([1.2425, 1.2575, 2.4925, 2.5075, 2.9925, 3.0075]) * 1e-9
    waves = {
        "in": np.zeros(time.size),
        "side": 1e9 * time,
        "a": np.clip(0.6 + 2e10 * (time - 1.0e-9), 0, 1.2),
        "b": np.clip(0.6 - 1e10 * (time - 1.1e-9), 0, 1.2),
        "p": np.interp(time, knots, [-0.3, 0.3, 0.3, -0.3, -0.3, 0.3]),
        "n": np.zeros(time.size),
    }
    return stages, time, waves


def test_path_edges_walk_back_from_the_output():
    stages, time, waves = three_stage_path()
    first = noise.path_edges(time, waves, stages, 1.2)
    assert [first[s.name].time_s for s in stages] == pytest.approx([1.0e-9, 1.1e-9, 1.25e-9], abs=1e-15)
    assert [first[s.name].slope for s in stages] == pytest.approx([2e10, 1e10, 4e10], rel=1e-6)
    assert first["second"].values["side"] == pytest.approx(1.1, abs=1e-6)
    # the output's last rise at 3 ns finds no later edge of b, so b's edge at 1.1 ns is kept
    last = noise.path_edges(time, waves, stages, 1.2, index=-1)
    assert last["third"].time_s == pytest.approx(3e-9, abs=1e-15)
    assert last["second"].time_s == pytest.approx(1.1e-9, abs=1e-15)
    with pytest.raises(MeasurementError):
        noise.path_edges(time, waves, stages, 1.2, index=2)


def test_path_edges_refuse_an_output_that_never_crosses():
    stages, time, waves = three_stage_path()
    waves["a"] = np.full(time.size, 0.5)
    with pytest.raises(MeasurementError):
        noise.path_edges(time, waves, stages, 1.2)
    stages, time, waves = three_stage_path()
    waves["p"] = np.full(time.size, -0.1)
    with pytest.raises(MeasurementError):
        noise.path_edges(time, waves, stages, 1.2)


def test_check_division():
    time = np.linspace(0, 25e-9, 25001)
    div = np.where((time % 10e-9) > 3.8e-9, 0.6, -0.6)
    noise.check_division(time, div)
    early = np.where((time > 3e-9) & (time < 3.1e-9) | (time > 3.8e-9) & (time < 7e-9), 0.6, -0.6)
    with pytest.raises(MeasurementError):
        noise.check_division(time, early)
    with pytest.raises(MeasurementError):
        noise.check_division(time, np.where(time > 3.8e-9, 0.6, -0.6))


def test_read_noise_refuses_zero_and_non_finite_densities(tmp_path):
    for text in ("1e3 2e-9\n1e4 0\n1e5 1e-9\n", "1e3 2e-9\n1e4 nan\n1e5 1e-9\n", "1e3 2e-9\n1e4 -1e-9\n1e5 1e-9\n"):
        path = tmp_path / "noise.txt"
        path.write_text(text)
        with pytest.raises(bench.SimulationError):
            noise.read_noise(path)


def test_read_printed(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i(vout0) = -1.25e-04\nv(xpfd.yr) = 6.0e-01\n")
    assert noise.read_printed(path, ["v(xpfd.yr)", "i(vout0)"]) == [0.6, -1.25e-4]
    with pytest.raises(bench.SimulationError):
        noise.read_printed(path, ["i(vout1)"])
    path.write_text("i(vout0) = garbled\n")
    with pytest.raises(bench.SimulationError):
        noise.read_printed(path, ["i(vout0)"])
    with pytest.raises(bench.SimulationError):
        noise.read_printed(tmp_path / "none.txt", ["i(vout0)"])


FLAT_NOISE = 1e-8  # V/rtHz from 1 kHz to 1 THz


class FakeNgspice:
    """Writes what each deck of a held stage would: the sweep, the holding current, the noise and the DC."""

    def __init__(self, crossing=0.55, held=0.6, noise_text=None, current=-1.25e-4):
        self.crossing, self.held, self.noise_text, self.current = crossing, held, noise_text, current
        self.decks = {}

    def __call__(self, run, name, text):
        self.decks[name] = text
        folder = Path(run.folder)
        if name.endswith("_dc"):
            level = np.linspace(0, 1.2, 1201)
            output = np.clip((self.crossing - level) * 20, -0.6, 0.6)
            np.savetxt(folder / f"{name}.txt", np.column_stack([level, output]))
        elif name.endswith("_hold"):
            (folder / f"{name}.txt").write_text(f"i(vout0) = {self.current:.9e}\n")
        else:
            frequency = np.logspace(3, 12, 91)
            if self.noise_text is None:
                np.savetxt(folder / f"{name}.txt", np.column_stack([frequency, np.full(91, FLAT_NOISE)]))
            elif self.noise_text:
                (folder / f"{name}.txt").write_text(self.noise_text)
            (folder / f"{name}_op.txt").write_text(f"v(out) = {self.held:.9e}\n")
        return ""


def stage_run(tmp_path):
    return bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.2, 27.0)


STATIC = noise.Stage("static", ("out",), swept=("in",), frozen=("side",))
FROZEN = noise.Stage("frozen", ("out",), frozen=("in", "side"))
EDGE = noise.Edge(1e-9, 2e10, {"in": 1.1, "side": 0.9, "out": 0.6})
FIXTURE = noise.Fixture("Vdd vdd 0 dc {vdd} ac 1\n", {"in": 0.0, "other": 0.0})
EXPECTED = math.sqrt(FLAT_NOISE**2 * (1e12 - 5e7)) / 2e10


def test_static_stage_known_answer(tmp_path, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(noise.bench, "ngspice", fake)
    sigma = noise.stage_jitter(stage_run(tmp_path), FIXTURE, STATIC, EDGE, 5e7, "st")
    assert sigma == pytest.approx(EXPECTED, rel=1e-9)
    # the sweep found 0.55 V, the side node sits at its edge value, and the default on in gives way
    assert "Vsweep in 0 0.550000" in fake.decks["st"]
    assert "Vfz0 side 0 0.900000" in fake.decks["st"]
    assert "Vdef0" not in fake.decks["st"] and "Vdef1 other 0 0.0" in fake.decks["st"]


def test_frozen_stage_holds_its_output_by_the_current_found(tmp_path, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(noise.bench, "ngspice", fake)
    sigma = noise.stage_jitter(stage_run(tmp_path), FIXTURE, FROZEN, EDGE, 5e7, "fr")
    assert sigma == pytest.approx(EXPECTED, rel=1e-9)
    assert "Vout0 out 0 0.600000" in fake.decks["fr_hold"]
    assert "Iout0 out 0 -1.250000000e-04" in fake.decks["fr"] and "Vout0" not in fake.decks["fr"]
    assert "Vfz0 in 0 1.100000" in fake.decks["fr"]


def test_stage_refuses_garbled_and_missing_noise(tmp_path, monkeypatch):
    monkeypatch.setattr(noise.bench, "ngspice", FakeNgspice(noise_text=(CASES / "noise_garbled.txt").read_text()))
    with pytest.raises(bench.SimulationError):
        noise.stage_jitter(stage_run(tmp_path), FIXTURE, STATIC, EDGE, 5e7, "garbled")
    monkeypatch.setattr(noise.bench, "ngspice", FakeNgspice(noise_text=""))
    with pytest.raises(bench.SimulationError):
        noise.stage_jitter(stage_run(tmp_path), FIXTURE, STATIC, EDGE, 5e7, "missing")


def test_stage_refuses_an_output_that_never_crosses(tmp_path, monkeypatch):
    # the sweep's output stays on one side of its crossing
    monkeypatch.setattr(noise.bench, "ngspice", FakeNgspice(crossing=1.5))
    with pytest.raises(MeasurementError):
        noise.stage_jitter(stage_run(tmp_path), FIXTURE, STATIC, EDGE, 5e7, "never")
    # the held output drifts 50 mV off its crossing
    monkeypatch.setattr(noise.bench, "ngspice", FakeNgspice(held=0.65))
    with pytest.raises(MeasurementError):
        noise.stage_jitter(stage_run(tmp_path), FIXTURE, FROZEN, EDGE, 5e7, "off")


def budget_rate():
    isf_value = noise.Isf(np.zeros(1), np.zeros(1), np.zeros(1), np.array([0.0, 2e11, 0.0]), 1 / CARRIER, 0, 0)
    theta = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    sweep = np.logspace(3, 10, 71)
    tank = noise.TankNoise(theta, np.full(16, 1e-21), sweep, np.zeros((16, sweep.size)))
    return noise.RateNoise(30, 0, 0.55, isf_value, tank, sweep, np.full(sweep.size, 1e-24))


def test_budget_lists_sources_without_figures():
    params = plain_params()
    rate = budget_rate()
    result = noise.budget(params, 30, 0, 0.55, rate, 0.03, 27)
    assert set(result.missing) == {"ldo", "pfd", "divider"}
    assert result.jitter_ps["total"] > max(result.jitter_ps[s] for s in ("vco", "pump", "filter"))
    with_edges = noise.budget(params, 30, 0, 0.55, rate, 0.03, 27, pfd_sigma_s=1e-13, divider_sigma_s=1e-13)
    assert with_edges.jitter_ps["pfd"] > 0 and with_edges.jitter_ps["divider"] > 0
    assert not set(with_edges.missing) & {"pfd", "divider"}
    with pytest.raises(MeasurementError):
        noise.budget(params, 30, 0, 0.55, rate, 1.5, 27)


def test_budget_edge_sources_in_band_known_answer():
    # Far inside the loop's band the output carries N^2 times the white phase
    # noise at the PFD's input: 200 fs a cycle on 100 MHz is (2 pi 1e8 2e-13)^2 / 5e7 rad^2/Hz.
    params = plain_params()
    result = noise.budget(params, 30, 0, 0.55, budget_rate(), 0.03, 27, pfd_sigma_s=noise.stage_sum([120e-15, 160e-15]),
                          divider_sigma_s=200e-15)
    at_input = (2 * np.pi * 1e8 * 2e-13)**2 / 5e7
    assert result.shaped["divider"][0] == pytest.approx(900 * at_input, rel=0.01)
    # the PFD's two paths of 120 and 160 fs add to the same 200 fs
    assert result.shaped["pfd"] == pytest.approx(result.shaped["divider"], rel=1e-12)
    assert result.jitter_ps["pfd"] == pytest.approx(result.jitter_ps["divider"], rel=1e-12)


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
