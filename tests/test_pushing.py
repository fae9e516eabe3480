import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from stophop import bench, pushing

CASES = Path(__file__).parent / "cases"
CARRIER = 3.0e9
PARAMS = SimpleNamespace(reference_hz=100e6)


def flat_pushing(
    gain_vreg=0.0, gain_vvar=0.0, gain_vdd=0.0, gain_bias=0.0, divider=0.0, buffer=0.0, vreg=0.01, vvar=0.001, tail_corner=None
):
    grid = np.logspace(3, 8, 51)
    tail = np.ones(grid.size, dtype=complex) if tail_corner is None else 1 / (1 + 1j * grid / tail_corner)
    return pushing.Pushing(
        corner="tt",
        band=5,
        vtune=0.6,
        frequency_hz=CARRIER,
        gain_vreg=gain_vreg,
        gain_vvar=gain_vvar,
        gain_vdd=gain_vdd,
        gain_bias=gain_bias,
        divider_delay=divider,
        buffer_delay=buffer,
        ac_hz=grid,
        vreg_transfer=np.full(grid.size, vreg, dtype=complex),
        vvar_transfer=np.full(grid.size, vvar, dtype=complex),
        tail_transfer=tail,
    )


def first_order_loop(crossover):
    return lambda params, n, vtune, icp, f: crossover / (1j * f)


def no_loop(params, n, vtune, icp, f):
    return 0.0


def stiff_loop(params, n, vtune, icp, f):
    return 1e12


# waveforms

def test_frequency_from_sine():
    time = np.arange(0, 30e-9, 5e-12)
    wave = 0.4 * np.sin(2 * np.pi * 3.05e9 * time + 0.3)
    assert pushing.frequency_from_wave(time, wave, 8e-9) == pytest.approx(3.05e9, rel=1e-5)


def test_frequency_needs_enough_cycles():
    time = np.arange(0, 30e-9, 5e-12)
    wave = np.sin(2 * np.pi * 0.2e9 * time)
    with pytest.raises(bench.SimulationError):
        pushing.frequency_from_wave(time, wave, 8e-9)


def test_crossings_reject_garbage():
    with pytest.raises(ValueError):
        pushing.rising_crossings([0, 1, 2], [0, float("nan"), 1])
    with pytest.raises(ValueError):
        pushing.rising_crossings([0, 1], [0, 1, 2])


def test_gain_from_levels_known_slope():
    volts = [0.93, 0.95, 0.97]
    hertz = [3.0e9 + 1.5e6, 3.0e9, 3.0e9 - 1.5e6]
    assert pushing.gain_from_levels(volts, hertz) == pytest.approx(-75e6, rel=1e-9)
    assert pushing.gain_from_levels(volts[::-1], hertz[::-1]) == pytest.approx(-75e6, rel=1e-9)


@pytest.mark.parametrize(
    "volts, hertz",
    [([0.93, 0.95], [1.0, 2.0]), ([0.95, 0.95, 0.95], [1.0, 2.0, 3.0]), ([0.93, 0.95, 0.97], [1.0, float("nan"), 3.0])],
)
def test_gain_from_levels_rejects(volts, hertz):
    with pytest.raises(ValueError):
        pushing.gain_from_levels(volts, hertz)


def test_transfer_interpolation():
    grid = np.array([1e5, 1e6, 1e7])
    values = np.array([0.01, 0.001j, -0.0001])
    assert pushing.interpolate_transfer(grid, values, 1e6)[0] == pytest.approx(0.001j)
    middle = pushing.interpolate_transfer(grid, values, math.sqrt(1e5 * 1e6))[0]
    assert abs(middle) == pytest.approx(math.sqrt(0.01 * 0.001), rel=1e-9)
    assert np.angle(middle) == pytest.approx(np.pi / 4, rel=1e-9)
    with pytest.raises(ValueError):
        pushing.interpolate_transfer(grid, values, 2e7)


def test_displacement_of_modulated_edges():
    period = 1 / CARRIER
    count = np.arange(3000)
    ideal = 5e-9 + count * period
    times = ideal + 50e-15 * np.sin(2 * np.pi * 10e6 * ideal) + 1e-6 * (count * period) ** 2 / 1e-6
    amplitude = pushing.displacement_amplitude(times, 10e6)
    assert abs(amplitude) == pytest.approx(50e-15, rel=0.01)


def test_measured_deviation_of_fm_carrier():
    deviation, fm = 20e3, 10e6
    time = np.arange(0, 310e-9, 2e-12)
    phase = 2 * np.pi * CARRIER * time + deviation / fm * np.sin(2 * np.pi * fm * time)
    measured = pushing.measured_deviation(time, np.sin(phase), 10e-9, fm)
    assert measured == pytest.approx(deviation, rel=0.02)


# delays

def edge_wave(time, edges, width=1e-9):
    wave = -np.ones_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = 1.0
    return wave


def test_feedback_delay_known_and_signed():
    time = np.arange(0, 46e-9, 1e-12)
    div = edge_wave(time, [5e-9, 15e-9, 25e-9, 35e-9])
    up = edge_wave(time, [7.5e-9, 17.5e-9, 27.5e-9, 37.5e-9], 0.3e-9)
    dn = edge_wave(time, [5.3e-9, 15.3e-9, 25.3e-9, 35.3e-9], 0.3e-9)
    assert pushing.feedback_delay(time, up, dn, div) == pytest.approx(-2.2e-9, abs=2e-12)
    assert pushing.feedback_delay(time, dn, up, div) == pytest.approx(2.2e-9, abs=2e-12)


def test_unwrap_delays_across_counter_states():
    period = 1 / 3e9
    delays = [3.982e-9, 0.626e-9, 0.606e-9]
    unwrapped = pushing.unwrap_delays(delays, period)
    assert unwrapped[0] - unwrapped[1] == pytest.approx(3.982e-9 - 0.626e-9 - 10 * period, abs=1e-15)
    assert list(unwrapped[1:]) == pytest.approx(delays[1:], abs=1e-18)
    with pytest.raises(ValueError):
        pushing.unwrap_delays([1e-9, float("nan"), 1e-9], period)


def test_buffer_delay_known():
    time = np.arange(0, 12e-9, 1e-12)
    tank = np.sin(2 * np.pi * CARRIER * time)
    clock = np.sin(2 * np.pi * CARRIER * (time - 40e-12))
    assert pushing.buffer_delay(time, tank, clock) == pytest.approx(40e-12, abs=1e-12)


# jitter

def test_ldo_path_through_first_order_loop():
    # 10 mV on vdd, -40 dB to vreg, -75 MHz/V: 7.5 kHz, so 7.5 mrad at 1 MHz,
    # times |1/(1 - j)| at the crossover.
    result = pushing.supply_jitter(
        PARAMS, flat_pushing(gain_vreg=-75e6), 30, 0.6, [1e6], loop_gain=first_order_loop(1e6)
    )
    expected = 2 * 7.5e-3 / math.sqrt(2) / (2 * math.pi * CARRIER) * 1e12
    assert result.peak_to_peak_ps["ldo"] == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.5627, rel=1e-3)
    assert result.peak_to_peak_ps["total"] == pytest.approx(expected, rel=1e-6)


def test_paths_add_with_their_signs():
    # vvar at 0.001 and vreg at 0.01: -750 MHz/V on vvar matches +75 MHz/V on vreg.
    common = dict(loop_gain=first_order_loop(1e6))
    single = pushing.supply_jitter(PARAMS, flat_pushing(gain_vreg=75e6), 30, 0.6, [1e6], **common)
    opposed = pushing.supply_jitter(PARAMS, flat_pushing(gain_vreg=75e6, gain_vvar=-750e6), 30, 0.6, [1e6], **common)
    aligned = pushing.supply_jitter(PARAMS, flat_pushing(gain_vreg=75e6, gain_vvar=750e6), 30, 0.6, [1e6], **common)
    assert opposed.peak_to_peak_ps["total"] == pytest.approx(0, abs=1e-9)
    assert aligned.peak_to_peak_ps["total"] == pytest.approx(2 * single.peak_to_peak_ps["total"], rel=1e-9)


def test_frequency_rise_makes_edges_early():
    # vreg leading vdd by 90 degrees with a positive gain gives a frequency
    # that leads by 90 degrees, so the phase is in step with vdd and the
    # edges come early exactly when a positive buffer delay makes them late.
    shift = 75e6 * 0.01 / (1e6 * 2 * math.pi * CARRIER)
    pushed = flat_pushing(gain_vreg=75e6, vreg=0.01j, buffer=shift)
    result = pushing.supply_jitter(PARAMS, pushed, 30, 0.6, [1e6], loop_gain=no_loop)
    assert result.peak_to_peak_ps["buffer"] == pytest.approx(2 * shift * 0.01 * 1e12, rel=1e-9)
    assert result.peak_to_peak_ps["total"] == pytest.approx(0, abs=1e-9)


def test_divider_delay_is_tracked_and_buffer_is_not():
    # A stiff loop moves the output by the whole feedback delay, early, and
    # the buffer delay is outside the loop, late, so equal delays cancel.
    delay = 2e-12 / 0.01
    both = pushing.supply_jitter(PARAMS, flat_pushing(divider=delay, buffer=delay), 30, 0.6, [1e6], loop_gain=stiff_loop)
    alone = pushing.supply_jitter(PARAMS, flat_pushing(divider=delay), 30, 0.6, [1e6], loop_gain=stiff_loop)
    assert alone.peak_to_peak_ps["divider"] == pytest.approx(4.0, rel=1e-6)
    assert both.peak_to_peak_ps["buffer"] == pytest.approx(4.0, rel=1e-6)
    assert both.peak_to_peak_ps["total"] == pytest.approx(0, abs=1e-6)
    open_loop = pushing.supply_jitter(PARAMS, flat_pushing(divider=delay), 30, 0.6, [1e6], loop_gain=no_loop)
    assert open_loop.peak_to_peak_ps["divider"] == pytest.approx(0, abs=1e-9)


def test_error_transfer_removes_slow_pushing():
    # Well inside the loop the error transfer is f / fc, so 0.1 MHz is ten
    # times smaller than the same deviation with no loop at all.
    tracked = pushing.supply_jitter(PARAMS, flat_pushing(gain_vreg=-75e6), 30, 0.6, [1e5], loop_gain=first_order_loop(1e6))
    free = pushing.supply_jitter(PARAMS, flat_pushing(gain_vreg=-75e6), 30, 0.6, [1e5], loop_gain=no_loop)
    assert tracked.peak_to_peak_ps["ldo"] == pytest.approx(free.peak_to_peak_ps["ldo"] / math.hypot(1, 10), rel=1e-6)


def test_bias_path_follows_the_tail_filter():
    # A 100 kHz tail filter leaves 1/sqrt(101) of the quasi-static pushing
    # at 1 MHz, and the direct vdd path is not filtered.
    common = dict(loop_gain=no_loop)
    filtered = pushing.supply_jitter(PARAMS, flat_pushing(gain_bias=-20e6, tail_corner=1e5), 30, 0.6, [1e6], **common)
    direct = pushing.supply_jitter(PARAMS, flat_pushing(gain_vdd=-20e6, tail_corner=1e5), 30, 0.6, [1e6], **common)
    assert filtered.peak_to_peak_ps["vco_bias"] == pytest.approx(direct.peak_to_peak_ps["vco_vdd"] / math.sqrt(101), rel=1e-3)
    assert direct.peak_to_peak_ps["vco_vdd"] == pytest.approx(2 * 200e3 / 1e6 / (2 * math.pi * CARRIER) * 1e12, rel=1e-9)


@pytest.mark.parametrize("frequencies", [[1e5, 1e6, 1e7], [1e7, 1e6, 1e5]])
def test_worst_frequency_in_either_order(frequencies):
    result = pushing.supply_jitter(PARAMS, flat_pushing(gain_vreg=-75e6), 30, 0.6, frequencies, loop_gain=no_loop)
    assert result.worst_hz["ldo"] == 1e5
    expected = 2 * 7.5e3 / 1e5 / (2 * math.pi * CARRIER) * 1e12
    assert result.peak_to_peak_ps["ldo"] == pytest.approx(expected, rel=1e-6)


def test_jitter_rejects_bad_input():
    with pytest.raises(ValueError):
        pushing.supply_jitter(PARAMS, flat_pushing(gain_vreg=float("nan")), 30, 0.6, [1e6], loop_gain=no_loop)
    with pytest.raises(ValueError):
        pushing.supply_jitter(PARAMS, flat_pushing(), 30, 0.6, [0.0], loop_gain=no_loop)
    with pytest.raises(ValueError):
        pushing.supply_jitter(PARAMS, flat_pushing(), 30, 0.6, [1e9], loop_gain=no_loop)
    with pytest.raises(ValueError):
        pushing.supply_jitter(PARAMS, flat_pushing(gain_bias=float("inf")), 30, 0.6, [1e6], loop_gain=no_loop)
    with pytest.raises(ValueError):
        pushing.supply_jitter(PARAMS, flat_pushing(), 30, 0.6, [1e6], loop_gain=lambda *args: float("nan"))


def test_predicted_deviation():
    pushed = flat_pushing(gain_vreg=-75e6, gain_vdd=5e6, gain_bias=-4e6, tail_corner=1e5)
    expected = abs(-75e6 * 0.01 + 5e6 - 4e6 / (1 + 100j)) * 0.01
    assert pushing.predicted_deviation(pushed, 1e7) == pytest.approx(expected, rel=1e-3)


# files

def test_read_columns_rejects_missing_and_garbled():
    with pytest.raises(bench.SimulationError):
        pushing.read_columns(CASES / "pushing_missing.txt", 1)
    with pytest.raises(bench.SimulationError):
        pushing.read_columns(CASES / "pushing_garbled.txt", 1)
    with pytest.raises(bench.SimulationError):
        pushing.read_columns(CASES / "pushing_three_columns.txt", 1)
    time, (first, second) = pushing.read_columns(CASES / "pushing_three_columns.txt", 2)
    assert time[-1] == 3e-12 and second[0] == 0.2


def test_measure_fails_without_models(tmp_path):
    run = bench.Run(tmp_path, tmp_path / "missing_header.spice", tmp_path / "missing_cells.spice", "tt", 1.2, 27.0)
    with pytest.raises(bench.SimulationError):
        pushing.measure(run, 5, 0.6)
    with pytest.raises(bench.SimulationError):
        pushing.check_sine(run, flat_pushing(gain_vreg=-75e6))


# measurement with stand-in decks

NOMINAL = {"vreg": 0.95, "vvar": 0.90, "vdd": 1.2, "vddb": 1.2}
GAINS = {"vreg": -80e6, "vvar": -160e6, "vdd": -3e6, "vddb": -15e6}


def stand_in_decks(calls, divider_slope=-650e-12, buffer_slope=-20e-12, skip=()):
    """A bench.ngspice stand-in that writes each pushing deck's files from known gains and delay slopes."""
    import re

    def run_deck(run, name, text):
        calls.append((name, text))
        if name == "push_ac":
            grid = np.logspace(3, 8, 101)
            flat = np.ones_like(grid)
            table = np.column_stack([grid, 0.01 * flat, 0 * flat, 0.001 * flat, 0 * flat, flat, 0 * flat])
            np.savetxt(run.folder / "push_ac.txt", table)
            return ""
        for source, level, path in re.findall(r"alter (\S+) dc=(\S+)\n(?:.*\n)*?wrdata (\S+)", text):
            if path in skip:
                continue
            shift = float(level) - NOMINAL[source]
            if path.startswith("push_div"):
                time = np.arange(0, 36e-9, 1e-12)
                div = edge_wave(time, [1.4e-9 + 10e-9 * k for k in range(4)], 0.3e-9)
                up = edge_wave(time, [7.8e-9 + 10e-9 * k for k in range(4)], 0.3e-9)
                dn = edge_wave(time, [1.66e-9 + divider_slope * shift + 10e-9 * k for k in range(4)], 0.3e-9)
                np.savetxt(run.folder / path, np.column_stack([time, up, dn, div]))
            elif path.startswith("push_buf"):
                time = np.arange(0, 12e-9, 1e-12)
                clock = np.sin(2 * np.pi * CARRIER * (time - 40e-12 - buffer_slope * shift))
                np.savetxt(run.folder / path, np.column_stack([time, np.sin(2 * np.pi * CARRIER * time), clock]))
            else:
                time = np.arange(0, 30e-9, 5e-12)
                wave = 0.4 * np.sin(2 * np.pi * (CARRIER + GAINS[source] * shift) * time)
                np.savetxt(run.folder / path, np.column_stack([time, wave]))
        return ""

    return run_deck


def test_measure_shares_the_middle_level_and_takes_over_delays(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", stand_in_decks(calls))
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.2, 27.0)
    first = pushing.measure(run, 5, 0.6)
    assert first.gain_vreg == pytest.approx(GAINS["vreg"], rel=1e-3)
    assert first.gain_vvar == pytest.approx(GAINS["vvar"], rel=1e-3)
    assert first.gain_vdd == pytest.approx(GAINS["vdd"], rel=2e-2)
    assert first.gain_bias == pytest.approx(GAINS["vddb"], rel=1e-3)
    assert first.divider_delay == pytest.approx(-650e-12, rel=1e-3)
    assert first.buffer_delay == pytest.approx(-20e-12, rel=5e-2)
    texts = dict(calls)
    assert "push_vreg_1.txt" in texts["push_vreg"]
    assert all("_1.txt" not in texts[f"push_{node}"] for node in ("vvar", "vdd", "bias"))

    calls.clear()
    monkeypatch.setattr(bench, "ngspice", stand_in_decks(calls, divider_slope=0.0, buffer_slope=0.0))
    delays = pushing.Delays(first.divider_delay, first.buffer_delay, first.divider_bias)
    second = pushing.measure(run, 2, 0.47, delays)
    assert sorted(name for name, _ in calls) == ["push_ac", "push_bias", "push_vdd", "push_vreg", "push_vvar"]
    assert (second.divider_delay, second.buffer_delay) == (first.divider_delay, first.buffer_delay)


def test_measure_fails_without_the_shared_middle_level(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ngspice", stand_in_decks([], skip=("push_vreg_1.txt",)))
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.2, 27.0)
    with pytest.raises(bench.SimulationError):
        pushing.measure(run, 5, 0.6)


# divider split

def divider_run(tmp_path):
    return bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.2, 27.0)


def test_held_blocks_move_to_the_fixed_supply(tmp_path):
    run = divider_run(tmp_path)
    levels = [1.18, 1.2, 1.22]
    text = pushing._divider_deck(run, levels, held=("counter",), prefix="push_split_counter")
    assert "Vddh vddh 0 {vdd}" in text
    assert "Xcnt vddh 0 pclk 0 mc div counter" in text
    assert "Xpre vdd 0 inp inn" in text and "Xpfd vdd 0 ref" in text
    assert "let th = v(vdd) / 2" in text and "push_split_counter_2.txt" in text

    text = pushing._divider_deck(run, levels, standin=True, held=("bias", "pfd"))
    assert "Idiv vddh iref_div 50u" in text and "Icp vddh iref_cp 50u" in text
    assert "Xpfd vddh 0 ref" in text and "let th = v(vddh) / 2" in text
    assert "vddh" not in pushing._divider_deck(run, levels)


def test_hold_rejects_an_unknown_block(tmp_path):
    with pytest.raises(ValueError):
        pushing._divider_deck(divider_run(tmp_path), [1.18, 1.2, 1.22], held=("regulator",))
    with pytest.raises(ValueError):
        pushing._divider_deck(divider_run(tmp_path), [1.18, 1.2, 1.22], standin=True, held=("nokit",))
    with pytest.raises(ValueError):
        pushing._hold_supplies("\nXcnt vdd 0 pclk 0 mc div counter\n", ("counter",))
    with pytest.raises(ValueError):
        pushing._hold_supplies("\nVdd vdd 0 {vdd}\nXpre vdd 0 inp inn mc iref_div pclk prescaler\n", ("counter",))


@pytest.mark.parametrize("order", [("prescaler", "counter"), ("counter", "prescaler")])
def test_divider_shares_known(order):
    held = {"prescaler": -169e-12, "counter": -486e-12}
    slopes = {"all": -641e-12, **{name: held[name] for name in order}}
    shares = pushing.divider_shares(slopes)
    assert shares == pytest.approx({"prescaler": -472e-12, "counter": -155e-12}, abs=1e-16)


@pytest.mark.parametrize(
    "slopes", [{"prescaler": -169e-12}, {"all": -641e-12}, {"all": -641e-12, "counter": float("nan")}]
)
def test_divider_shares_reject(slopes):
    with pytest.raises(ValueError):
        pushing.divider_shares(slopes)


# whole picoseconds at 20 mV, the step of the stand-in waves
SHARES = {"prescaler": -450e-12, "counter": -150e-12, "pfd": 50e-12}


def split_decks(calls, fails=(), skip=()):
    """A bench.ngspice stand-in whose feedback delay moves by the shares of the blocks left on vdd.

    The calls numbered in fails (from 1) find no operating point, and an
    operating-point deck prints two node voltages.
    """
    import re

    def run_deck(run, name, text):
        calls.append((name, text))
        if len(calls) in fails:
            raise bench.SimulationError(f"{name}: no operating point, see {name}.log")
        printed = re.search(r"print all > (\S+)", text)
        if printed:
            (run.folder / printed.group(1)).write_text("xpre.q = 1.15\nxbias.nb = 0.52\n")
            return ""
        held = {block for block, (start, *_) in pushing.DIVIDER_BLOCKS.items()
                if start.replace(" vdd ", " vddh ") in text}
        slope = sum(share for block, share in SHARES.items() if block not in held)
        for level, path in re.findall(r"alter vdd dc=(\S+)\n(?:.*\n)*?wrdata (\S+)", text):
            if path in skip:
                continue
            shift = float(level) - 1.2
            time = np.arange(0, 36e-9, 1e-12)
            div = edge_wave(time, [1.4e-9 + 10e-9 * k for k in range(4)], 0.3e-9)
            up = edge_wave(time, [7.8e-9 + 10e-9 * k for k in range(4)], 0.3e-9)
            dn = edge_wave(time, [1.66e-9 + slope * shift + 10e-9 * k for k in range(4)], 0.3e-9)
            np.savetxt(run.folder / path, np.column_stack([time, up, dn, div]))
        return ""

    return run_deck


def test_divider_split_recovers_each_share(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", split_decks(calls))
    full, shares, bias = pushing.divider_split(divider_run(tmp_path))
    assert full == pytest.approx(sum(SHARES.values()), rel=1e-3)
    assert shares == pytest.approx(SHARES, abs=1e-13)
    assert bias == "bias"
    assert [name for name, _ in calls] == ["push_divider_all", "push_divider_prescaler",
                                           "push_divider_counter", "push_divider_pfd"]


def test_divider_split_falls_back_to_the_held_divider(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", split_decks(calls, fails={3}))
    full, shares, start = pushing.divider_split(divider_run(tmp_path))
    assert start == "held"
    names = [name for name, _ in calls]
    assert names[:3] == ["push_divider_all", "push_divider_prescaler", "push_divider_counter"]
    assert names[3:] == [f"push_divider_{block}_held{end}" for block in ("all", "prescaler", "counter", "pfd")
                         for end in ("_typical_op", "")]
    for name, text in calls[3:]:
        if not name.endswith("_typical_op"):
            assert ".ic v(xpre.q)=1.15" in text and ".nodeset v(xbias.nb)=0.52" in text and " uic" not in text
    assert shares["counter"] == pytest.approx(SHARES["counter"], abs=1e-13)


def test_divider_split_falls_back_to_the_stand_in(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", split_decks(calls, fails={1, 3}))
    full, shares, start = pushing.divider_split(divider_run(tmp_path))
    assert start == "standin"
    assert [name for name, _ in calls[:3]] == ["push_divider_all", "push_divider_all_held_typical_op",
                                               "push_divider_all_held"]
    assert [name for name, _ in calls[3:]] == [f"push_divider_{block}_standin"
                                               for block in ("all", "prescaler", "counter", "pfd")]
    assert len(calls) == 3 + 4
    assert all(" uic" in text for _, text in calls[3:])
    assert shares["counter"] == pytest.approx(SHARES["counter"], abs=1e-13)


def test_divider_run_takes_its_own_operating_point_first(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", split_decks(calls))
    assert pushing._run_divider(divider_run(tmp_path), [1.18, 1.2, 1.22]) == "bias"
    assert [name for name, _ in calls] == ["push_divider"]


def test_divider_run_fails_when_every_start_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ngspice", split_decks([], fails={1, 2, 3, 4}))
    with pytest.raises(bench.SimulationError, match="operating point"):
        pushing._run_divider(divider_run(tmp_path), [1.18, 1.2, 1.22])


def test_divider_run_refuses_an_unknown_start(tmp_path):
    with pytest.raises(ValueError):
        pushing._divider_run(divider_run(tmp_path), "push_divider", [1.18, 1.2, 1.22], "nostart")


def test_divider_split_fails_on_a_missing_level(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ngspice", split_decks([], skip=("push_split_counter_2.txt",)))
    with pytest.raises(bench.SimulationError):
        pushing.divider_split(divider_run(tmp_path))
