import re
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bench_loader import load

bench = load("spur")


def transitions(source):
    """(time, level) of each change of a pwl source, at the middle of its edge."""
    values = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", source).group(1).split()]
    points = list(zip(values[0::2], values[1::2]))
    return [((a[0] + b[0]) / 2, b[1]) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def test_pulse_source_puts_each_edge_early_by_its_drivers_delay():
    timing = {"up": (0.37e-9, 0.81e-9), "dnb": (0.36e-9, 0.81e-9)}
    shift = {"up": (65e-12, 66e-12), "dnb": (64e-12, 61e-12)}
    refs = bench.ref_edges()
    up = transitions(bench.pulse_source("up", timing, 1.2, shift))
    assert len(up) == 2 * refs.size
    assert up[0] == pytest.approx((refs[0] + 0.37e-9 - 65e-12, 1.2))
    assert up[1] == pytest.approx((refs[0] + 0.81e-9 - 66e-12, 0.0))
    dnb = transitions(bench.pulse_source("dnb", timing, 1.2, shift))
    assert dnb[-2] == pytest.approx((refs[-1] + 0.36e-9 - 64e-12, 0.0))
    assert dnb[-1] == pytest.approx((refs[-1] + 0.81e-9 - 61e-12, 1.2))


def test_window_lies_inside_the_run():
    refs = bench.ref_edges()
    start = refs[bench.SETTLE_CYCLES] - bench.QUIET
    assert start + bench.WINDOW_CYCLES * bench.PERIOD <= refs[-1] + bench.PERIOD - bench.QUIET + 1e-15
    assert np.all(np.diff(refs) == pytest.approx(bench.PERIOD))


def run_with(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return bench.bench.Run(tmp_path, tmp_path / "header.spice", netlist, "tt", 1.2, 27.0)


def test_other_blocks_come_from_their_schematics(tmp_path):
    run = run_with(tmp_path, "* extracted\n.SUBCKT chargepump vdd vss\n.ends chargepump\n")
    added = bench.with_other_blocks(run)
    assert added == [cell for cell in bench.CELLS if cell != "chargepump"]
    text = run.netlist.read_text()
    assert text.startswith("* extracted\n")
    assert text.lower().count(".subckt chargepump ") == 1
    assert ".subckt vco " in text.lower()


def test_blocks_given_are_kept(tmp_path):
    run = run_with(tmp_path, ".subckt chargepump a\n.ends\n.subckt pfd b\n.ends\n")
    assert "pfd" not in bench.with_other_blocks(run)


def test_netlist_without_the_pump_fails(tmp_path):
    run = run_with(tmp_path, ".subckt pfd b\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.with_other_blocks(run)


# bands at vmid shared by the rates

def test_two_threads_asking_for_one_band_get_one_measurement():
    calls = []
    started, release = threading.Event(), threading.Event()

    def measure(band):
        calls.append(band)
        started.set()
        release.wait()
        return 3.05e9

    at = bench.once(measure)
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(at, 3)
        assert started.wait(timeout=10)
        second = pool.submit(at, 3)
        # the second caller must wait for the first one's deck and not start its own
        with pytest.raises(TimeoutError):
            second.result(timeout=0.2)
        release.set()
        assert first.result() == second.result() == 3.05e9
    assert at(3) == 3.05e9 and at(4) == 3.05e9
    assert calls == [3, 4]


def test_a_failed_band_fails_every_caller_and_is_not_run_again():
    calls = []

    def measure(band):
        calls.append(band)
        raise bench.fit.FitError(f"band {band}: no oscillation")

    at = bench.once(measure)
    for _ in range(2):
        with pytest.raises(bench.fit.FitError, match="band 5"):
            at(5)
    assert calls == [5]


def tank(run, band, points, name):
    """Made-up tuning: 50 MHz a band code, falling, and 180 MHz/V, with 3.0 GHz in band 4 at vmid."""
    return [3.2e9 - 50e6 * band + 180e6 * (vtune - 0.6) for vtune in points]


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """The rates' walks on made-up tuning, with every deck's name kept, and no ngspice."""
    names = []
    lock = threading.Lock()

    def frequencies(run, band, points, name):
        with lock:
            names.append(name)
        return tank(run, band, points, name)

    def settle_rate(run, rate, point, varactor, shift, log):
        assert shift == {"up": (65e-12, 66e-12)}
        return dict(offset=15e-12, drift=0.0, amplitudes=[15e-6, 1e-6, 0.5e-6], settle_db=0.0, charge=0.0,
                    pin_error={"up": (0.1e-12, -0.2e-12)}, cpu=30.0)

    monkeypatch.setattr(bench, "frequencies", frequencies)
    monkeypatch.setattr(bench.cosim, "bias_vmid", lambda run, title: 0.6)
    monkeypatch.setattr(bench, "driver_delays", lambda run, log: {"up": (65e-12, 66e-12)})
    monkeypatch.setattr(bench, "varactor_load", lambda run, rate, band, vtune: 1e-12)
    monkeypatch.setattr(bench, "settle_rate", settle_rate)
    return run_with(tmp_path, ""), names


def test_rates_side_by_side_run_each_deck_once(stubbed):
    run, names = stubbed
    lines = []
    vmid, figures = bench.all_rates(run, lines.append)
    assert vmid == 0.6 and list(figures) == list(bench.RATES)
    assert figures[30]["band"] == 4 and figures[31]["band"] == 2
    assert figures[30]["vlock"] == pytest.approx(0.6, abs=1e-6)
    assert figures[31]["kvco"] == pytest.approx(180e6)
    # both walks ask for band 3
    assert len(names) == len(set(names))
    assert sorted(name for name in names if name.startswith("band")) == [f"band{band}" for band in range(1, 6)]
    assert sum(line.startswith("band 3 at vmid") for line in lines) == 1


@pytest.mark.parametrize("failing", bench.RATES)
def test_a_failure_in_either_rate_fails_the_bench(stubbed, monkeypatch, failing):
    run, _ = stubbed
    settle = bench.settle_rate

    def settle_rate(run, rate, point, varactor, shift, log):
        if rate == failing:
            raise bench.spur.SpurError(f"N={rate}: no zero within reach")
        return settle(run, rate, point, varactor, shift, log)

    monkeypatch.setattr(bench, "settle_rate", settle_rate)
    with pytest.raises(bench.spur.SpurError, match=f"N={failing}"):
        bench.all_rates(run, lambda line: None)


# a pump that the offset search cannot balance

def lock_stub(zero, calls):
    """lock_run with a net charge of 14 fC a cycle for each ns of offset, zero at `zero`."""
    def lock_run(run, rate, offset, state, varactor, shift, tag):
        calls.append(offset)
        return dict(offset=offset, drift=0.0, amplitudes=[1e-3 * (1 + abs(offset) / 1e-9), 1e-4, 1e-5],
                    settle_db=0.0, charge=14e-15 * (offset - zero) / 1e-9, pin_error={"up": (0.0, 0.0)}, cpu=1.0)
    return lock_run


@pytest.mark.parametrize("zero, balanced", [(10.2e-9, False), (-9.6e-9, False), (6.1e-9, True)])
def test_settle_rate_reports_whether_the_pump_balances(tmp_path, monkeypatch, zero, balanced):
    calls, lines = [], []
    monkeypatch.setattr(bench, "lock_run", lock_stub(zero, calls))
    final = bench.settle_rate(run_with(tmp_path, ""), 30, dict(vlock=0.5), 1e-12, {}, lines.append)
    assert final["balanced"] is balanced
    assert final["offset"] == calls[-1]
    if balanced:
        assert final["offset"] == pytest.approx(zero, abs=bench.SEARCH_TOLERANCE)
        assert not any("unbalanced" in line for line in lines)
    else:
        assert final["offset"] == pytest.approx(np.copysign(bench.SEARCH_REACH, zero), abs=1e-18)
        assert any(line.startswith("N=30 unbalanced") for line in lines)


def test_main_prints_balanced_zero_when_one_rate_is_unbalanced(stubbed, monkeypatch, capsys):
    run, _ = stubbed
    settle = bench.settle_rate

    def settle_rate(run, rate, point, varactor, shift, log):
        return dict(settle(run, rate, point, varactor, shift, log), balanced=rate != 31)

    monkeypatch.setattr(bench, "settle_rate", settle_rate)
    monkeypatch.setattr(bench.bench, "context", lambda cells, description: run)
    monkeypatch.setattr(bench.sys, "argv", ["spur.py"])
    bench.main()
    printed = capsys.readouterr().out
    assert "\nbalanced = 0\n" in printed
    assert "balanced30 = 1" in printed and "balanced31 = 0" in printed


def square(time, starts, stops, vdd=1.2):
    wave = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        wave[(time >= start) & (time < stop)] = vdd
    return wave


def test_pin_shift_reads_each_edges_error_and_skips_pulses_past_the_run():
    refs = bench.ref_edges()
    stop = refs[-1] + bench.PERIOD - bench.QUIET + 0.1e-9
    time = np.arange(0, stop, 1e-12)
    timing = {"up": (0.4e-9, 8.6e-9), "upb": (0.4e-9, 8.6e-9), "dn": (0.5e-9, 0.9e-9), "dnb": (0.5e-9, 0.9e-9)}
    # up 3 ps late on its rise and 2 ps early on its fall; the last fall lies past the run
    up = square(time, refs + 0.403e-9, refs + 8.598e-9)
    dn = square(time, refs + 0.5e-9, refs + 0.9e-9)
    shift = bench.pin_shift(time, [up, 1.2 - up, dn, 1.2 - dn], timing, 1.2)
    assert shift["up"][0] == pytest.approx(3e-12, abs=0.6e-12)
    assert shift["up"][1] == pytest.approx(-2e-12, abs=0.6e-12)
    assert shift["upb"][1] == pytest.approx(-2e-12, abs=0.6e-12)
    assert abs(shift["dn"][0]) < 0.6e-12 and abs(shift["dn"][1]) < 0.6e-12


def test_pin_shift_without_an_edge_fails():
    refs = bench.ref_edges()
    time = np.arange(0, refs[-1] + 8e-9, 5e-12)
    flat = np.zeros_like(time)
    timing = {pin: (0.4e-9, 0.9e-9) for pin in bench.PULSES}
    with pytest.raises(bench.BenchError):
        bench.pin_shift(time, [flat, flat + 1.2, flat, flat + 1.2], timing, 1.2)
