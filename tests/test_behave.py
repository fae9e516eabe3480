import math
import shutil
import subprocess

import numpy as np
import pytest

from stophop import behave, bench, edges
from stophop.model import Curve

PS = 1e-12
NS = 1e-9
TOLERANCE = 0.05 * PS
VDD = 1.2

# three bands with different shapes, one bank bit each, so that swapping any two bits
# moves one of the tested codes onto another curve
CURVES = {
    1: [(0.3, 2.95e9), (0.45, 2.99e9), (0.6, 3.04e9), (0.8, 3.06e9)],
    2: [(0.3, 3.05e9), (0.55, 3.10e9), (0.8, 3.17e9)],
    4: [(0.3, 3.12e9), (0.8, 3.22e9)],
}


def frequency(code, vtune):
    table = np.array(CURVES[code])
    return float(Curve(table[:, 0], table[:, 1])(vtune))


def levels(code):
    return ["high" if code >> bit & 1 else "0" for bit in range(3)]


def run(folder, body, vectors, stop_s, step_s=2 * PS):
    """Run a deck in folder and return the time and the named vectors."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    names = " ".join(vectors)
    (folder / "deck.sp").write_text(bench.limited(
        "behavioural oscillator and divider\n"
        ".option method=trap\n.options klu\n"
        f"Vdd vdd 0 {VDD}\nVhigh high 0 {VDD}\n"
        f"{body}\n"
        ".control\n"
        f"tran {step_s:g} {stop_s:g}\n"
        "set numdgt=15\n"
        f"wrdata waves.txt {names}\n"
        ".endc\n.end\n"))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    waves = folder / "waves.txt"
    reason = bench.failure(log, result.returncode)
    if reason or not waves.is_file():
        raise RuntimeError(f"ngspice failed in {folder}: {reason or 'no waves written'}")
    data = np.loadtxt(waves)
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(vectors)}


def rising(time, wave):
    return edges.crossings(time, wave, VDD / 2, "rise")


def instance(label, code, a, div, extra=""):
    b0, b1, b2 = levels(code)
    return f"X{label} vdd 0 vt {b0} {b1} {b2} {a} {div} f{label} vcodiv{extra}\nC{label} {div} 0 5f"


# constant tuning

START = behave.start_cycles(frequency(1, 0.5), 31, 0.3 * NS, 7.5 * NS)


@pytest.fixture(scope="module")
def steady(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steady")
    body = "\n".join([
        behave.subcircuit(CURVES, 0.3 * NS, 0.6e-12),
        "Vt vt 0 0.5",
        instance("n30b1", 1, "0", "d1"),
        instance("n31b1", 1, "high", "d2"),
        instance("n30b2", 2, "0", "d3"),
        instance("n31b2", 2, "high", "d4"),
        # band 1, then a code without a curve from 40 ns
        "Vmissing hb 0 PWL(0 0 40n 0 40.1n 1.2)",
        "Xhold vdd 0 vt high hb hb 0 d5 fhold vcodiv\nCmissing d5 0 5f",
        f"Xstart vdd 0 vt high 0 0 high d6 fstart vcodiv cycles={START:.15g}\nCfirst d6 0 5f",
    ])
    return run(folder, body, ["v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(fn30b1)", "v(fn30b2)", "v(fhold)", "v(d6)"],
               100 * NS)


@pytest.mark.parametrize("div, code, n", [("v(d1)", 1, 30), ("v(d2)", 1, 31), ("v(d3)", 2, 30),
                                          ("v(d4)", 2, 31)])
def test_period_is_n_over_f(steady, div, code, n):
    time, waves = steady
    periods = np.diff(rising(time, waves[div]))
    assert periods.size >= 7
    assert np.all(np.abs(periods - n / frequency(code, 0.5)) < TOLERANCE)


def test_curve_is_the_model_spline_between_points(steady):
    time, waves = steady
    assert waves["v(fn30b1)"][-1] * 1e9 == pytest.approx(frequency(1, 0.5), rel=1e-12)
    assert waves["v(fn30b2)"][-1] * 1e9 == pytest.approx(frequency(2, 0.5), rel=1e-12)
    # the spline differs from the straight line through the neighbouring points
    assert abs(frequency(1, 0.5) - (2.99e9 + (3.04e9 - 2.99e9) / 3)) > 0.5e6


def test_code_without_curve_holds_the_frequency(steady):
    time, waves = steady
    probe = waves["v(fhold)"] * 1e9
    assert probe[time > 45 * NS] == pytest.approx(frequency(1, 0.5), rel=1e-9)


def test_first_edge_follows_the_start_and_the_delay(steady):
    time, waves = steady
    first = rising(time, waves["v(d1)"])[0]
    assert abs(first - (30 / frequency(1, 0.5) + 0.3 * NS)) < TOLERANCE


def test_start_cycles_place_the_first_edge(steady):
    time, waves = steady
    found = rising(time, waves["v(d6)"])
    assert abs(found[0] - 7.5 * NS) < TOLERANCE
    assert abs(found[1] - found[0] - 31 / frequency(1, 0.5)) < TOLERANCE


@pytest.mark.parametrize("args", [(3e9, 30, 0.3 * NS, 20 * NS), (3e9, 30, 0.3 * NS, 0.2 * NS),
                                  (3e9, 32, 0.3 * NS, 5 * NS), (math.nan, 30, 0.3 * NS, 5 * NS)])
def test_start_cycles_out_of_range_fail(args):
    with pytest.raises(ValueError):
        behave.start_cycles(*args)


def test_edges_hold_at_a_coarse_time_step(tmp_path):
    body = "\n".join([
        behave.subcircuit(CURVES, 0.3 * NS, 0.6e-12),
        "Vt vt 0 0.5",
        instance("coarse", 2, "high", "d1"),
    ])
    time, waves = run(tmp_path, body, ["v(d1)"], 120 * NS, step_s=40 * PS)
    found = rising(time, waves["v(d1)"])
    first = 31 / frequency(2, 0.5) + 0.3 * NS
    assert found.size >= 10
    assert np.all(np.abs(found - first - 31 / frequency(2, 0.5) * np.arange(found.size)) < TOLERANCE)


# tuning step

def test_vtune_step_moves_the_period_by_the_curve(tmp_path):
    body = "\n".join([
        behave.subcircuit(CURVES, 0.3 * NS, 0.6e-12),
        "Vt vt 0 PWL(0 0.45 60n 0.45 61n 0.65)",
        instance("up", 1, "0", "d1"),
    ])
    time, waves = run(tmp_path, body, ["v(d1)"], 130 * NS)
    found = rising(time, waves["v(d1)"])
    periods = np.diff(found)
    before = periods[found[1:] < 60 * NS]
    after = periods[found[:-1] > 62 * NS]
    assert before.size >= 4 and after.size >= 4
    slow, fast = 30 / frequency(1, 0.45), 30 / frequency(1, 0.65)
    assert fast < slow - 100 * PS
    assert np.all(np.abs(before - slow) < TOLERANCE)
    assert np.all(np.abs(after - fast) < TOLERANCE)


def test_bank_switch_moves_the_period_to_the_new_band(tmp_path):
    # code 1 to code 2 in mid count, both bits with 100 ps edges
    body = "\n".join([
        behave.subcircuit(CURVES, 0.3 * NS, 0.6e-12),
        "Vt vt 0 0.5",
        "Vb0 b0 0 PWL(0 1.2 45n 1.2 45.1n 0)",
        "Vb1 b1 0 PWL(0 0 45n 0 45.1n 1.2)",
        "Xswitch vdd 0 vt b0 b1 0 0 d1 f1 vcodiv\nC1 d1 0 5f",
    ])
    time, waves = run(tmp_path, body, ["v(d1)"], 110 * NS)
    found = rising(time, waves["v(d1)"])
    periods = np.diff(found)
    old, new = 30 / frequency(1, 0.5), 30 / frequency(2, 0.5)
    assert np.all(np.abs(periods[found[1:] < 45 * NS] - old) < TOLERANCE)
    assert np.all(np.abs(periods[found[:-1] > 45.2 * NS] - new) < TOLERANCE)

    # the count across the switch runs old cycles at the old rate and the rest at the new
    across = int(np.nonzero((found[:-1] < 45 * NS) & (found[1:] > 45 * NS))[0][0])
    done = (45.05 * NS - (found[across] - 0.3 * NS)) * frequency(1, 0.5)
    expected = found[across] + done / frequency(1, 0.5) + (30 - done) / frequency(2, 0.5)
    assert abs(found[across + 1] - expected) < 0.5 * PS


# swallow input

def test_swallow_change_acts_from_the_next_count(tmp_path):
    f = frequency(1, 0.5)
    delay = 0.3 * NS
    edge = [(k + 1) * 30 / f + delay for k in range(8)]
    mid = edge[4] + 5 * NS
    early = edge[4] + 1 * NS
    body = "\n".join([
        behave.subcircuit(CURVES, delay, 0.6e-12),
        behave.subcircuit(CURVES, delay, 0.6e-12, name="vcodiv_now", swallow_delay_s=0),
        "Vt vt 0 0.5",
        f"Vmid amid 0 PWL(0 0 {mid:.15g} 0 {mid + 100 * PS:.15g} 1.2)",
        f"Vearly aearly 0 PWL(0 0 {early:.15g} 0 {early + 100 * PS:.15g} 1.2)",
        instance("mid", 1, "amid", "d1"),
        instance("early", 1, "aearly", "d2"),
        instance("now", 1, "aearly", "d3", "_now"),
    ])
    time, waves = run(tmp_path, body, ["v(d1)", "v(d2)", "v(d3)"], 90 * NS)

    # a rises mid-count: the running count keeps 30, the next one takes 31
    periods = np.diff(rising(time, waves["v(d1)"]))
    assert np.all(np.abs(periods[:5] - 30 / f) < TOLERANCE)
    assert np.all(np.abs(periods[5:7] - 31 / f) < TOLERANCE)

    # a rises before the swallow read that follows edge 4, so that edge's count takes 31
    periods = np.diff(rising(time, waves["v(d2)"]))
    assert np.all(np.abs(periods[:4] - 30 / f) < TOLERANCE)
    assert np.all(np.abs(periods[4:7] - 31 / f) < TOLERANCE)

    # read at the edge itself, the same change waits one more count
    periods = np.diff(rising(time, waves["v(d3)"]))
    assert np.all(np.abs(periods[:5] - 30 / f) < TOLERANCE)
    assert np.all(np.abs(periods[5:7] - 31 / f) < TOLERANCE)


# divider delay

def test_divider_delay_shifts_the_edge(tmp_path):
    f = frequency(2, 0.5)
    body = "\n".join([
        behave.subcircuit(CURVES, 0.2 * NS, 0.6e-12, name="short"),
        behave.subcircuit(CURVES, 0.9 * NS, 0.6e-12, name="long"),
        "Vt vt 0 0.5",
        "Xshort vdd 0 vt 0 high 0 0 d1 f1 short cycles=5\nC1 d1 0 5f",
        "Xlong vdd 0 vt 0 high 0 0 d2 f2 long cycles=5\nC2 d2 0 5f",
    ])
    time, waves = run(tmp_path, body, ["v(d1)", "v(d2)"], 40 * NS)
    short = rising(time, waves["v(d1)"])
    long = rising(time, waves["v(d2)"])
    start = (30 - 5) / f
    assert abs(short[0] - (start + 0.2 * NS)) < TOLERANCE
    assert abs(long[0] - (start + 0.9 * NS)) < TOLERANCE
    assert np.all(np.abs(long[:3] - short[:3] - 0.7 * NS) < TOLERANCE)


# deck text

def test_deck_holds_the_subcircuit_and_the_varactor():
    text = behave.subcircuit(CURVES, 0.3 * NS, 0.6e-12)
    assert text.startswith(".subckt vcodiv vdd vss vtune b0 b1 b2 a div fghz")
    assert "Cvar vtune vss 5.9999999999999997e-13" in text
    assert text.rstrip().endswith(".ends vcodiv")


@pytest.mark.parametrize("curves, message", [
    ({1: CURVES[1], 5: []}, "band 5"),
    ({1: CURVES[1], 5: None}, "band 5"),
    ({6: [(0.5, 3.0e9)]}, "band 6"),
    ({3: [(0.3, 3.0e9), (0.6, 3.1e9), (0.5, 3.2e9)]}, "band 3"),
    ({3: [(0.3, 3.0e9), (0.3, 3.1e9)]}, "band 3"),
    ({7: [(0.3, 3.0e9), (0.6, math.nan)]}, "band 7"),
    ({7: [(0.3, 3.0e9), (math.inf, 3.1e9)]}, "band 7"),
    ({2: [(0.3, 3.0e9, 1.0), (0.6, 3.1e9, 1.0)]}, "band 2"),
    ({8: CURVES[1]}, "band code 8"),
    ({}, "curves"),
])
def test_garbled_curves_fail(curves, message):
    with pytest.raises(ValueError, match=message):
        behave.subcircuit(curves, 0.3 * NS, 0.6e-12)


@pytest.mark.parametrize("delay, varactor, swallow", [
    (-1 * PS, 0.6e-12, 2.7 * NS),
    (math.nan, 0.6e-12, 2.7 * NS),
    (0.3 * NS, 0.0, 2.7 * NS),
    (0.3 * NS, 0.6e-12, 4.9 * NS),
])
def test_garbled_settings_fail(delay, varactor, swallow):
    with pytest.raises(ValueError):
        behave.subcircuit(CURVES, delay, varactor, swallow_delay_s=swallow)
