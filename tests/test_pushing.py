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
SNAPSHOT_NODES = ("xpre.q1p", "xcnt.s1", "pclk", "mc", "div", "xbias.nb", "n.xcnt.xmf1p1.nsg13_lv_pmos#GP",
                  "xpre.xrbc.dt")


# div's first rise in a deck that starts from its own operating point
DIV_FIRST = 1.4e-9


def write_snapshot(run, text, skip=()):
    """Write the files that a snapshot deck asks for; False for any other deck.

    div over the stretch that the deck stores, rising at DIV_FIRST and every
    10 ns after, and each node table at its last points, ending at the lin-tstop
    before it. Files named in skip are not written.
    """
    import re

    found = re.search(r"tran \S+ (\S+) (\S+) .*\n(?:.*\n)*?wrdata (\S+) v\(div\)-th\n", text)
    tables = re.findall(r"let lin-tstop = (\S+)\n(?:.*\n)*?wrdata (\S+) all", text)
    if not found or not tables:
        return False
    stop, start, div_file = float(found.group(1)), float(found.group(2)), found.group(3)
    if div_file not in skip:
        time = np.arange(start, stop, 1e-12)
        np.savetxt(run.folder / div_file, np.column_stack([time, ramp_wave(time, DIV_FIRST + 10e-9 * np.arange(4))]))
    for table_stop, table_file in tables:
        if table_file in skip:
            continue
        table_stop = float(table_stop)
        rows = [[table_stop - 1e-11] + [0.5] * len(SNAPSHOT_NODES), [table_stop] + [0.6] * len(SNAPSHOT_NODES)]
        lines = [" ".join(("time",) + SNAPSHOT_NODES)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
        (run.folder / table_file).write_text("\n".join(lines) + "\n")
    return True


def ramp_wave(time, edges, width=0.3e-9, rise=10e-12):
    """Pulses with linear 10 ps edges, so an interpolated crossing lands exactly on each edge time."""
    wave = -np.ones_like(time)
    for edge in edges:
        rising = np.clip((time - edge) / rise * 2, -1, 1)
        falling = np.clip((edge + width - time) / rise * 2, -1, 1)
        wave = np.maximum(wave, np.minimum(rising, falling))
    return wave


def write_divider_level(path, shift, spread=0.0, text=""):
    """One level of a divider deck: div on the start's tank cycle, dn moved by shift, up a fixed delay after ref.

    The files of a deck resumed from a snapshot (its text writes ref) also
    carry ref, at the delay and stop that the deck's text gives, and their div
    goes on from where write_snapshot's stopped, CYCLES tank cycles on
    (push_divCYCLES_K.txt, the first start for the split's files). spread
    moves dn by that much more in each later cycle.
    """
    import re

    started = "v(ref)-th" in text or re.fullmatch(r"push_div\d+_\d\.txt", path.name) is not None
    count = re.fullmatch(r"push_div(\d+)_\d\.txt", path.name)
    cycles = int(count.group(1)) if count else pushing.DIVIDER_START_CYCLES[0]
    stop = float(re.search(r"tran \S+ (\S+) 0", text).group(1)) if text else (46e-9 if started else 36e-9)
    found = re.search(r"pulse\(0 \{vdd\} (\S+) ", text)
    delay = float(found.group(1)) if found else 7.5e-9
    first = (DIV_FIRST - cycles / CARRIER) % 10e-9 if started else DIV_FIRST
    time = np.arange(0, stop, 1e-12)
    div_edges = [edge for edge in first + 10e-9 * np.arange(6) if edge < stop - 0.5e-9]
    ref_edges = [edge for edge in delay + 10e-9 * np.arange(6) if edge < stop - 0.5e-9]
    div = ramp_wave(time, div_edges)
    up = ramp_wave(time, [edge + (0.4e-9 if started else 0.3e-9) for edge in ref_edges])
    dn = ramp_wave(time, [edge + 0.26e-9 + shift + spread * k for k, edge in enumerate(div_edges)])
    columns = [time, up, dn, div] + ([ramp_wave(time, ref_edges, 5e-9)] if started else [])
    np.savetxt(path, np.column_stack(columns))
GAINS = {"vreg": -80e6, "vvar": -160e6, "vdd": -3e6, "vddb": -15e6}


def stand_in_decks(calls, divider_slope=-650e-12, buffer_slope=-20e-12, skip=()):
    """A bench.ngspice stand-in that writes each pushing deck's files from known gains and delay slopes."""
    import re

    def run_deck(run, name, text):
        calls.append((name, text))
        if name.endswith("_ac"):
            grid = np.logspace(3, 8, 101)
            flat = np.ones_like(grid)
            table = np.column_stack([grid, 0.01 * flat, 0 * flat, 0.001 * flat, 0 * flat, flat, 0 * flat])
            np.savetxt(run.folder / f"{name}.txt", table)
            return ""
        if write_snapshot(run, text):
            return ""
        for source, level, path in re.findall(r"alter (\S+) dc=(\S+)\n(?:.*\n)*?wrdata (\S+)", text):
            if path in skip:
                continue
            shift = float(level) - NOMINAL[source]
            if path.startswith("push_div"):
                write_divider_level(run.folder / path, divider_slope * shift, text=text)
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


def test_measure_with_a_prefix_keeps_its_own_files_and_waits_for_the_delays(tmp_path, monkeypatch):
    from concurrent.futures import Future

    calls = []
    monkeypatch.setattr(bench, "ngspice", stand_in_decks(calls))
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.2, 27.0)
    # files of another rate's call, with other gains, stand beside this one's
    for k in range(3):
        time = np.arange(0, 30e-9, 5e-12)
        np.savetxt(tmp_path / f"push_vreg_{k}.txt", np.column_stack([time, np.sin(2 * np.pi * 2e9 * time)]))
    delays = Future()
    delays.set_result(pushing.Delays(-600e-12, -25e-12, "bias"))
    result = pushing.measure(run, 5, 0.6, delays, prefix="push31")
    assert sorted(name for name, _ in calls) == ["push31_ac", "push31_bias", "push31_vdd", "push31_vreg",
                                                 "push31_vvar"]
    assert "push31_vreg_1.txt" in dict(calls)["push31_vreg"]
    assert result.gain_vreg == pytest.approx(GAINS["vreg"], rel=1e-3)
    assert (result.divider_delay, result.buffer_delay) == (-600e-12, -25e-12)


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


def divider_decks(calls, slope=None, fails=(), skip=(), moved=None, spread=0.0):
    """A bench.ngspice stand-in for the divider decks: the split's, the snapshot and the started ones.

    The feedback delay moves by slope, or by default by the shares of the
    blocks left on vdd. The calls numbered in fails (from 1) find no operating
    point, an operating-point deck prints two node voltages, files named in
    skip are not written, and the level file named in moved lands one tank
    period late.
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
        if write_snapshot(run, text, skip):
            return ""
        held = {block for block, (start, *_) in pushing.DIVIDER_BLOCKS.items()
                if start.replace(" vdd ", " vddh ") in text}
        gain = sum(share for block, share in SHARES.items() if block not in held) if slope is None else slope
        for level, path in re.findall(r"alter vdd dc=(\S+)\n(?:.*\n)*?wrdata (\S+)", text):
            if path in skip:
                continue
            shift = gain * (float(level) - 1.2) + (1 / CARRIER if path == moved else 0.0)
            write_divider_level(run.folder / path, shift, spread=spread, text=text)
        return ""

    return run_deck


SPLIT = ["push_divider_all", "push_divider_prescaler", "push_divider_counter", "push_divider_pfd"]


def test_divider_split_recovers_each_share(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", divider_decks(calls))
    full, shares, bias = pushing.divider_split(divider_run(tmp_path))
    assert full == pytest.approx(sum(SHARES.values()), rel=1e-3)
    assert shares == pytest.approx(SHARES, abs=0.5e-12)
    assert bias == "bias"
    assert calls[0][0] == "push_split_snap" and sorted(name for name, _ in calls[1:]) == sorted(SPLIT)
    decks = dict(calls)
    # every deck resumes the same state, the held block on the fixed supply
    for name in SPLIT:
        assert ".ic v(xpre.q1p)=0.6 v(xcnt.s1)=0.6" in decks[name] and "v(ref)-th" in decks[name]
    assert "Xcnt vddh 0 pclk 0 mc div counter" in decks["push_divider_counter"]
    assert "vddh" not in decks["push_divider_all"]


def test_divider_split_falls_back_to_the_held_divider(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", divider_decks(calls, fails={1}))
    full, shares, start = pushing.divider_split(divider_run(tmp_path))
    assert start == "held"
    names = [name for name, _ in calls]
    assert names[:3] == ["push_split_snap", "push_split_snap_held_typical_op", "push_split_snap_held"]
    assert sorted(names[3:]) == sorted(f"{name}_held" for name in SPLIT)
    assert ".ic v(xpre.q)=1.15" in calls[2][1] and " uic" not in calls[2][1]
    assert shares["counter"] == pytest.approx(SHARES["counter"], abs=0.5e-12)


def test_divider_split_falls_back_to_the_stand_in(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", divider_decks(calls, fails={1, 2}))
    full, shares, start = pushing.divider_split(divider_run(tmp_path))
    assert start == "standin"
    names = [name for name, _ in calls]
    assert names[:3] == ["push_split_snap", "push_split_snap_held_typical_op", "push_split_snap_standin"]
    assert " uic" in calls[2][1]
    assert sorted(names[3:]) == sorted(f"{name}_standin" for name in SPLIT)
    assert shares["counter"] == pytest.approx(SHARES["counter"], abs=0.5e-12)


def test_measure_divider_takes_its_own_operating_point_first(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", divider_decks(calls))
    assert pushing.measure_divider(divider_run(tmp_path), (73,))[1] == "bias"
    assert [name for name, _ in calls][0] == "push_snap"
    assert sorted(name for name, _ in calls[1:]) == ["push_divider73_0", "push_divider73_2"]


def test_measure_divider_runs_one_snapshot_for_both_starts(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", divider_decks(calls, slope=-650e-12))
    slopes, start = pushing.measure_divider(divider_run(tmp_path))
    assert start == "bias"
    assert sorted(slopes) == [60, 73]
    assert slopes[60] == pytest.approx(-650e-12, rel=0.01) and slopes[73] == pytest.approx(-650e-12, rel=0.01)
    assert calls[0][0] == "push_snap"
    assert sorted(name for name, _ in calls[1:]) == [f"push_divider{count}_{k}" for count in (60, 73) for k in (0, 2)]
    snapshot = calls[0][1]
    first, last = 60 / pushing.DIVIDER_INPUT_HZ, 73 / pushing.DIVIDER_INPUT_HZ
    assert f"tran 1e-11 {last:.9e} {first - pushing.DIVIDER_SNAPSHOT_WINDOW:.9e} 1e-11\n" in snapshot
    assert snapshot.count("setplot $snapplot\n") == 2 and "set snapplot = $curplot\n" in snapshot
    assert snapshot.index("wrdata push_snap_60.txt all") < snapshot.index("wrdata push_snap_73.txt all")


@pytest.mark.parametrize("cycles", [(), (60, 60), (0, 73)])
def test_snapshot_deck_refuses_bad_counts(tmp_path, cycles):
    with pytest.raises(ValueError):
        pushing._snapshot_deck(divider_run(tmp_path), cycles)


def test_measure_divider_fails_when_every_start_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ngspice", divider_decks([], fails={1, 2, 3, 4}))
    with pytest.raises(bench.SimulationError, match="operating point"):
        pushing.measure_divider(divider_run(tmp_path))


def test_snapshot_run_refuses_an_unknown_start(tmp_path):
    with pytest.raises(ValueError):
        pushing._snapshot_run(divider_run(tmp_path), "push_snap", (60,), "nostart")


def test_divider_split_fails_on_a_missing_level(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ngspice", divider_decks([], skip=("push_split_counter_2.txt",)))
    with pytest.raises(bench.SimulationError, match="no data"):
        pushing.divider_split(divider_run(tmp_path))


# divider started from a snapshot of its own running

LEVELS = [1.18, 1.2, 1.22]


@pytest.mark.parametrize("slope", [-650e-12, 300e-12])
@pytest.mark.parametrize("cycles", [60, 73])
def test_measure_divider_recovers_the_slope_from_either_start(tmp_path, monkeypatch, slope, cycles):
    calls = []
    monkeypatch.setattr(bench, "ngspice", divider_decks(calls, slope=slope))
    found, start = pushing.measure_divider(divider_run(tmp_path), (cycles,))
    assert found[cycles] == pytest.approx(slope, rel=0.01)
    assert start == "bias"
    # one deck for each outer level, each from the same state, writing only its own level
    decks = dict(calls)
    assert f"push_divider{cycles}_1" not in decks
    for k in (0, 2):
        assert f"wrdata push_div{cycles}_{k}.txt" in decks[f"push_divider{cycles}_{k}"]
        assert decks[f"push_divider{cycles}_{k}"].count("wrdata") == 1
    assert "alter vdd dc=1.180000\n" in decks[f"push_divider{cycles}_0"]
    assert "alter vdd dc=1.220000\n" in decks[f"push_divider{cycles}_2"]
    deck = decks[f"push_divider{cycles}_2"]
    assert ".ic v(xpre.q1p)=0.6 v(xcnt.s1)=0.6 v(pclk)=0.6 v(mc)=0.6 v(div)=0.6" in deck
    assert ".ic v(xpfd.yd)=1.2 v(xpfd.yr)=1.2 v(xpfd.xfd.x)=0 v(xpfd.xfr.x)=0" in deck
    assert "xbias.nb" not in deck and "#GP" not in deck and ".dt" not in deck and " uic" not in deck
    assert f"tran 1e-11 {pushing.DIVIDER_RUN_STOP:g} 0 1e-11" in deck and "v(ref)-th" in deck
    stop = cycles / pushing.DIVIDER_INPUT_HZ
    snapshot = dict(calls)["push_snap"]
    assert f"tran 1e-11 {stop:.9e} {stop - pushing.DIVIDER_SNAPSHOT_WINDOW:.9e} 1e-11\n" in snapshot
    assert "wrdata push_snap_div.txt v(div)-th\n" in snapshot
    assert f"let lin-tstop = {stop:.9e}\nlet lin-tstep = 1e-11\nlinearize\nwrdata push_snap_{cycles}.txt all" in snapshot
    # ref's first mid-rise on the resumed div's first edge: the snapshot's
    # edges less 60 tank cycles (20 ns) or 73 (20 ns and 13 tank cycles)
    delay = {60: DIV_FIRST, 73: DIV_FIRST - 13 / CARRIER + 10e-9}[cycles] - 25e-12
    assert f"pulse(0 {{vdd}} {delay:.6g} 5e-11" in deck


def test_reference_delay_meets_the_first_resumed_div_edge():
    time = np.arange(9e-9, 20e-9, 1e-12)
    assert pushing.reference_delay(time, ramp_wave(time, [15.7e-9]), 20e-9) == pytest.approx(5.675e-9, abs=1e-15)
    assert pushing.reference_delay(time, ramp_wave(time, [11.4e-9]), 20e-9) == pytest.approx(1.375e-9, abs=1e-15)
    # the last edge, from any stop
    time = np.arange(9e-9, 24.5e-9, 1e-12)
    edges = ramp_wave(time, [11.4e-9, 21.4e-9])
    assert pushing.reference_delay(time, edges, 24.4e-9) == pytest.approx(6.975e-9, abs=1e-15)
    with pytest.raises(bench.SimulationError, match="no div edge"):
        pushing.reference_delay(time, -np.ones_like(time), 24.4e-9)


def test_reference_delay_refuses_a_div_edge_at_the_start():
    # the edge seen 9.8 ns before the stop comes again 0.2 ns after it
    time = np.arange(9e-9, 20e-9, 1e-12)
    with pytest.raises(bench.SimulationError, match="cannot pair"):
        pushing.reference_delay(time, ramp_wave(time, [10.2e-9]), 20e-9)
    # an edge just before the stop is long past at the next
    assert pushing.reference_delay(time, ramp_wave(time, [19.9e-9]), 20e-9) == pytest.approx(9.875e-9, abs=1e-15)


def test_div_edge_without_its_ref_edge_fails(tmp_path):
    # ref's first edge a period late, as when the first div edge came alone
    text = f"tran 1e-11 {pushing.DIVIDER_RUN_STOP:g} 0 1e-11\nVref refs 0 pulse(0 {{vdd}} 11.375e-09 5e-11"
    write_divider_level(tmp_path / "push_div60_0.txt", 0.0, text=text)
    time, waves = pushing.read_columns(tmp_path / "push_div60_0.txt", 4)
    with pytest.raises(bench.SimulationError, match="without its partner"):
        pushing.cycle_delays(time, *waves)


def test_cycle_delays_known_and_signed(tmp_path):
    write_divider_level(tmp_path / "push_div73_0.txt", 20e-12, spread=0.5e-12)
    time, (up, dn, div, ref) = pushing.read_columns(tmp_path / "push_div73_0.txt", 4)
    delays = pushing.cycle_delays(time, up, dn, div, ref)
    # div 13 tank cycles (4.333 ns) before DIV_FIRST, dn 0.26 ns after it, up 0.4 ns after ref at 7.5 ns
    expected = DIV_FIRST - 13 / CARRIER + 10e-9 + 0.26e-9 + 20e-12 - 7.9e-9
    assert list(delays) == pytest.approx([expected + k * 0.5e-12 for k in (1, 2, 3)], abs=0.05e-12)


def test_divider_slope_known_in_either_order():
    delays = [13e-12, 0.0, -13e-12]
    assert pushing.divider_slope(LEVELS, delays) == pytest.approx(-650e-12, rel=1e-9)
    assert pushing.divider_slope(LEVELS[::-1], delays[::-1]) == pytest.approx(-650e-12, rel=1e-9)
    assert pushing.divider_slope(LEVELS, delays[::-1]) == pytest.approx(650e-12, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_level_slope_known_in_either_order(order):
    levels = [LEVELS[0], LEVELS[2]]
    delays = [13e-12, -13e-12]
    chosen = [levels[k] for k in order], [delays[k] for k in order]
    assert pushing.divider_slope(*chosen) == pytest.approx(-650e-12, rel=1e-9)
    assert pushing.two_level_slope(*chosen) == pytest.approx(-650e-12, rel=1e-9)
    assert pushing.divider_slope(chosen[0], chosen[1][::-1]) == pytest.approx(650e-12, rel=1e-9)


@pytest.mark.parametrize("middle", [-13e-12, 0.0, 4e-12, 40e-12])
def test_two_level_slope_is_the_three_level_fit(middle):
    # the middle level's delay, whatever it is, leaves the fit's slope alone
    outer = pushing.divider_slope([1.18, 1.22], [21e-12, -5e-12])
    assert outer == pytest.approx(-650e-12, rel=1e-9)
    assert pushing.divider_slope(LEVELS, [21e-12, middle, -5e-12]) == pytest.approx(outer, rel=1e-12)


@pytest.mark.parametrize(
    "volts, values",
    [([1.18], [1.0]), ([1.18, 1.22], [1.0]), ([1.2, 1.2], [1.0, 2.0]), ([1.18, 1.22], [1.0, float("nan")]),
     ([1.18, float("inf")], [1.0, 2.0])],
)
def test_two_level_slope_rejects(volts, values):
    with pytest.raises(ValueError):
        pushing.two_level_slope(volts, values)


def write_level_pair(folder, slope):
    """Files push_div73_0.txt and push_div73_2.txt of a resumed deck whose delay moves by slope."""
    for k, level in ((0, LEVELS[0]), (2, LEVELS[2])):
        write_divider_level(folder / f"push_div73_{k}.txt", slope * (level - 1.2))


@pytest.mark.parametrize("slope", [-650e-12, 300e-12])
def test_written_slope_reads_the_outer_levels(tmp_path, slope):
    write_level_pair(tmp_path, slope)
    run = divider_run(tmp_path)
    assert pushing._written_slope(run, LEVELS, "push_div73") == pytest.approx(slope, rel=1e-3)


def test_written_slope_fails_on_a_missing_or_garbled_level(tmp_path):
    run = divider_run(tmp_path)
    write_level_pair(tmp_path, -650e-12)
    (tmp_path / "push_div73_2.txt").unlink()
    with pytest.raises(bench.SimulationError, match="no data"):
        pushing._written_slope(run, LEVELS, "push_div73")
    write_level_pair(tmp_path, -650e-12)
    (tmp_path / "push_div73_0.txt").write_text("0 0.1 0.2 0.3 0.4\n1e-12 0.1 garbled 0.3 0.4\n2e-12 0.1 0.2 0.3 0.4\n")
    with pytest.raises(bench.SimulationError, match="unreadable"):
        pushing._written_slope(run, LEVELS, "push_div73")


def test_level_on_another_tank_cycle_fails(tmp_path, monkeypatch):
    with pytest.raises(bench.SimulationError, match="tank cycle"):
        pushing.divider_slope(LEVELS, [13e-12, 1 / CARRIER, -13e-12])
    with pytest.raises(bench.SimulationError, match="tank cycle"):
        pushing.divider_slope([1.18, 1.22], [13e-12 + 1 / CARRIER, -13e-12])
    monkeypatch.setattr(bench, "ngspice", divider_decks([], moved="push_div60_2.txt"))
    with pytest.raises(bench.SimulationError, match="tank cycle"):
        pushing.measure_divider(divider_run(tmp_path))


def test_unsettled_cycles_fail(tmp_path, monkeypatch):
    assert pushing.level_delay([1e-12, 2e-12, 3e-12]) == pytest.approx(2e-12)
    with pytest.raises(bench.SimulationError, match="settled"):
        pushing.level_delay([1e-12, 8e-12, 3e-12])
    with pytest.raises(ValueError):
        pushing.level_delay([1e-12])
    monkeypatch.setattr(bench, "ngspice", divider_decks([], spread=4e-12))
    with pytest.raises(bench.SimulationError, match="settled"):
        pushing.measure_divider(divider_run(tmp_path))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worse_start_and_spread_in_either_order(order):
    figures = [(60, 13.84), (73, 14.05)]
    starts = dict(figures[k] for k in order)
    assert pushing.worse_start(starts) == 73
    first, second = (starts[cycles] for cycles in starts)
    assert pushing.start_spread_pct(first, second) == pytest.approx(100 * 0.21 / 14.05, rel=1e-9)
    with pytest.raises(ValueError):
        pushing.worse_start({60: 13.84, 73: float("nan")})
    with pytest.raises(ValueError):
        pushing.start_spread_pct(0.0, 0.0)
    with pytest.raises(ValueError):
        pushing.start_spread_pct(13.84, float("inf"))


def test_snapshot_missing_garbled_or_short_fails(tmp_path):
    stop = 60 / pushing.DIVIDER_INPUT_HZ
    with pytest.raises(bench.SimulationError):
        pushing.read_snapshot(tmp_path / "push_snap60.txt", stop)
    (tmp_path / "garbled.txt").write_text("time xcnt.s1\n1e-9 0.5 0.6\nnot numbers\n")
    with pytest.raises(bench.SimulationError):
        pushing.read_snapshot(tmp_path / "garbled.txt", stop)
    (tmp_path / "short.txt").write_text(f"time xcnt.s1\n{stop / 2:.6e} 0.6\n")
    with pytest.raises(bench.SimulationError, match="ends at"):
        pushing.read_snapshot(tmp_path / "short.txt", stop)
    with pytest.raises(bench.SimulationError, match="misses"):
        pushing.divider_state_lines({"xpre.q1p": 0.6, "pclk": 0.6, "mc": 0.0, "div": 1.2})


@pytest.mark.parametrize("missing", ["push_div60_0.txt", "push_div73_2.txt", "push_snap_div.txt", "push_snap_60.txt",
                                     "push_snap_73.txt"])
def test_measure_divider_fails_on_a_missing_file(tmp_path, monkeypatch, missing):
    monkeypatch.setattr(bench, "ngspice", divider_decks([], skip=(missing,)))
    with pytest.raises(bench.SimulationError, match="no data"):
        pushing.measure_divider(divider_run(tmp_path))


def test_measure_divider_falls_back_to_the_held_snapshot(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", divider_decks(calls, fails={1}))
    slopes, start = pushing.measure_divider(divider_run(tmp_path))
    assert start == "held"
    names = [name for name, _ in calls]
    assert names[:3] == ["push_snap", "push_snap_held_typical_op", "push_snap_held"]
    assert sorted(names[3:]) == [f"push_divider{count}_held_{k}" for count in (60, 73) for k in (0, 2)]
    assert ".ic v(xpre.q)=1.15" in calls[2][1]
    assert slopes[60] == pytest.approx(sum(SHARES.values()), rel=0.01)
    assert slopes[73] == pytest.approx(sum(SHARES.values()), rel=0.01)


def test_measure_divider_at_fast_starts_at_the_stand_in(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "ngspice", divider_decks(calls, slope=-650e-12))
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "fast", 1.2, 27.0)
    slopes, start = pushing.measure_divider(run, (60,))
    assert start == "standin"
    assert calls[0][0] == "push_snap_standin" and " uic" in calls[0][1]
    assert sorted(name for name, _ in calls[1:]) == [f"push_divider60_standin_{k}" for k in (0, 2)]
    assert slopes[60] == pytest.approx(-650e-12, rel=0.01)


def test_measure_divider_at_fast_fails_when_the_stand_in_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ngspice", divider_decks([], fails={1}))
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "fast", 1.2, 27.0)
    with pytest.raises(bench.SimulationError, match="operating point"):
        pushing.measure_divider(run, (60,))
