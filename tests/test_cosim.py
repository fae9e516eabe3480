import math
import os
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from stophop import bench, corners, cosim, edges, model
from stophop.edges import MeasurementError

P = cosim.PERIOD
VDD = 1.2


# logic build and register port

def test_wrapper_packs_ports_in_order():
    text = cosim.wrapper_source()
    assert "`timescale 1ps/1ps" in text.splitlines()[0]
    assert "input logic [17:0] din" in text and "output logic [26:0] dout" in text
    assert ".clk(din[17])" in text and ".we(din[0])" in text and ".addr(din[13:10])" in text
    assert ".rdata(dout[26:18])" in text and ".a(dout[17])" in text and ".bst(dout[7:0])" in text
    assert cosim.bits(cosim.LOGIC_INPUTS)[:5] == ["clk", "rst_n", "div", "early", "addr3"]
    assert cosim.bits(cosim.LOGIC_OUTPUTS)[9:13] == ["a", "bank2", "bank1", "bank0"]
    assert len(cosim.bits(cosim.LOGIC_OUTPUTS)) == 27


@pytest.mark.parametrize("code, word", [(-102, 256 + 102), (102, 102), (0, 0), (-255, 511), (255, 255)])
def test_boost_word(code, word):
    assert cosim.boost_word(code) == word


@pytest.mark.parametrize("code", [256, -256, 1.5, True, None, "12"])
def test_boost_word_refuses_garbage(code):
    with pytest.raises(MeasurementError):
        cosim.boost_word(code)


def test_register_writes_order_and_values():
    writes = cosim.register_writes(5, 2, -102, 102)
    assert writes[0] == (3, 5) and writes[1] == (4, 2)
    assert (8, 358) in writes and (9, 102) in writes
    assert writes[-1] == (0, cosim.PULSES | cosim.WARM)
    assert [data for address, data in writes if address in (5, 6, 7)] == [8, 2, 3]


def test_register_writes_back_start_at_the_3_1_ghz_band():
    up = cosim.register_writes(5, 2, -102, 102)
    back = cosim.register_writes(5, 2, -102, 102, direction="back")
    assert back != up and sorted(back) != sorted(up)
    # the bank sees BANK30 until the warm start selects 3.1 GHz, so BANK30 holds band 2 till then
    assert back[:4] == [(3, 2), (4, 2), (0, cosim.RATE | cosim.PULSES | cosim.WARM), (3, 5)]
    assert back[4:] == up[2:-1]


def test_schedule_rate_write_selects_the_second_rate():
    for direction, data in (("up", cosim.RATE | cosim.PULSES), ("back", cosim.PULSES)):
        writes = cosim.register_writes(5, 2, -102, 102, direction=direction)
        states, cycles = cosim.schedule(writes, direction=direction)
        assert states[-2] == (cycles["rate"] - 1, 1, 0, data, 1)
        assert states[-1][1:] == (1, 0, 0, 0)


@pytest.mark.parametrize("direction", ["down", "", None, 31, ("up",)])
def test_wrong_direction_fails(direction):
    with pytest.raises(MeasurementError):
        cosim.step_rates(direction)
    with pytest.raises(MeasurementError):
        cosim.register_writes(5, 2, -102, 102, direction=direction)
    with pytest.raises(MeasurementError):
        cosim.schedule(cosim.register_writes(5, 2, -102, 102), direction=direction)
    with pytest.raises(MeasurementError):
        cosim.step_events(step_waves(), VDD, 90e-9, -102, direction=direction)


@pytest.mark.parametrize("bank30, bank31, icp", [(8, 2, 1), (5, -1, 1), (5, 2, 4), (None, 2, 1)])
def test_register_writes_refuse_garbage(bank30, bank31, icp):
    with pytest.raises(MeasurementError):
        cosim.register_writes(bank30, bank31, -102, 102, icp=icp)


def test_stimulus_bits_and_times():
    states, cycles = cosim.schedule(cosim.register_writes(5, 2, -102, 102))
    assert cycles == dict(warm=13, rate=18)
    lines = cosim.stimulus(states, 1e-9).splitlines()[1:]
    table = {round(float(line.split()[0]) * 1e9, 3): line.split()[1:] for line in lines}
    assert table[0.0][0] == "0s"
    # BANK30 = 5, set half a cycle after edge 4
    bank30 = table[1 + 4 * 10 + 5]
    assert bank30 == ["1s", "0s", "0s", "1s", "1s"] + ["0s"] * 6 + ["1s", "0s", "1s", "1s"]
    # BOOST_UP = -102 carries the sign in wdata8
    assert table[1 + 6 * 10 + 5][5:14] == ["1s", "0s", "1s", "1s", "0s", "0s", "1s", "1s", "0s"]
    # rate write in cycle 17, sampled at edge 18, without warm_start
    rate = table[1 + 17 * 10 + 5]
    assert rate[1:5] == ["0s"] * 4 and rate[5:14] == ["0s"] * 7 + ["1s", "1s"] and rate[14] == "1s"
    assert table[1 + 18 * 10 + 5][14] == "0s"


def test_stimulus_refuses_out_of_range():
    with pytest.raises(MeasurementError):
        cosim.stimulus([(0, 0, 0, 0, 0), (4, 1, 3, 600, 1)], 1e-9)
    with pytest.raises(MeasurementError):
        cosim.stimulus([(0, 0, 16, 0, 0)], 1e-9)


def test_compile_logic_missing_source_fails(tmp_path):
    with pytest.raises(bench.SimulationError):
        cosim.compile_logic(tmp_path, tmp_path / "nokit_ctrl.sv")


def test_compile_logic_ports_mismatch_fails(tmp_path):
    source = tmp_path / "wrong.sv"
    source.write_text("module stophop_ctrl (input logic clk, output logic a);\nendmodule\n")
    with pytest.raises(bench.SimulationError):
        cosim.compile_logic(tmp_path, source)


def test_compile_logic_builds_the_rtl(tmp_path):
    assert cosim.compile_logic(tmp_path).is_file()


# glue in ngspice with the real logic and drivers

def glue_deck(header, delay, stop, reference=None, logic=None):
    """The logic with its bridges and drivers, ref and div at 100 MHz from delay; reference and logic replace lines."""
    ports = "\n".join(f"Cload_{port} {port} 0 20f" for port in cosim.PORTS.values())
    probes = " ".join(f"v({name})" for name in GLUE_WAVES)
    reference = reference or f"Vrefsrc ref_src 0 pulse(0 {VDD} {delay} 50p 50p 4.95n 10n)"
    return f"""stophop_ctrl through d_cosim
.include {header}
{cosim.DRIVERS}
Vbench vbench 0 {VDD}
{reference}
Rref ref_src ref_in 100
Xrefdrv vbench 0 ref_in ref driver
Vdivsrc div_src 0 pulse(0 {VDD} {delay + 20e-12} 50p 50p 3.3n 10n)
Rdiv div_src div_in 100
Xdivdrv vbench 0 div_in div driver
Vearly early 0 0
{logic or cosim.logic_lines(VDD)}
{ports}
.option method=trap klu
.tran 1p {stop:.6e} 0 50p
.control
set wr_singlescale
run
wrdata glue.dat {probes}
rusage time
.endc
.end
"""


GLUE_WAVES = ["ref", "a", "b0", "b1", "b2", "en", "preset", "bup", "bdn"] + [f"bst{bit}" for bit in range(8)]


def test_glue_runs_the_logic_through_the_bridges(tmp_path):
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("the glue test needs ngspice and the kit")
    header = corners.write_run_folder("tt", tmp_path)
    cosim.compile_logic(tmp_path)
    states, cycles = cosim.schedule(cosim.register_writes(5, 2, -102, 102))
    delay = 1e-9
    (tmp_path / cosim.STIMULUS).write_text(cosim.stimulus(states, delay))
    stop = delay + (cycles["rate"] + 15) * P
    run = bench.Run(tmp_path, header, tmp_path / "none", "tt", VDD, 27)
    bench.ngspice(run, "glue", glue_deck(header, delay, stop))
    waves = cosim.read_waves(tmp_path / "glue.dat", GLUE_WAVES)
    t = waves["t"]

    def level(name, at):
        return float(np.interp(at, t, waves[name])) > VDD / 2

    warm = delay + cycles["warm"] * P
    write = delay + cycles["rate"] * P
    # before the warm start: preset held, pump off, bank already BANK30
    assert level("preset", warm - 5e-9) and not level("en", warm - 5e-9)
    assert [level(b, warm - 5e-9) for b in ("b2", "b1", "b0")] == [True, False, True]
    # after it: preset released, pump on, still 3.0 GHz
    assert not level("preset", write - 5e-9) and level("en", write - 5e-9) and not level("a", write - 5e-9)

    # The edge after the one that samples the warm start releases the loop, and preset and en follow
    # it on the falling edge of the reference, half a period later.
    ref = edges.crossings(t, waves["ref"], VDD / 2, "rise")
    release = ref[cycles["warm"] + 1]
    for name, kind in (("en", "rise"), ("preset", "fall")):
        change = edges.crossings(t, waves[name], VDD / 2, kind)
        assert change.size == 1, f"{name} changed {change.size} times"
        assert change[0] - release == pytest.approx(P / 2 + cosim.LOGIC_DELAY, abs=0.3e-9), name

    sampled = float(ref[np.argmin(np.abs(ref - write))])
    switch, pulses = cosim.step_events(waves, VDD, sampled, -102)
    assert switch - sampled == pytest.approx(P, abs=1e-9)
    assert [direction for _, _, direction in pulses] == [-1, 1]
    assert [level(b, switch + 5e-9) for b in ("b2", "b1", "b0")] == [False, True, False]
    during = [level(f"bst{bit}", switch + 5e-9) for bit in range(8)]
    assert sum(bit << k for k, bit in enumerate(during)) == 102
    assert not any(level(f"bst{bit}", pulses[0][1] + 5e-9) for bit in range(8))


# events

def pulse_wave(t, start, stop):
    return np.where((t >= start) & (t < stop), VDD, 0.0)


def step_waves(switch=100e-9, first="bdn", widths=(8, 2, 3), bank_lag=0.0, drop=None):
    t = np.arange(0, 400e-9, 20e-12)
    waves = {"t": t, "a": pulse_wave(t, switch, 1)}
    second = "bup" if first == "bdn" else "bdn"
    end1 = switch + widths[0] * P
    start2 = end1 + widths[1] * P
    waves[first] = pulse_wave(t, switch, end1)
    waves[second] = pulse_wave(t, start2, start2 + widths[2] * P)
    if drop:
        waves[drop] = np.zeros_like(t)
    waves["b0"] = pulse_wave(t, 0, switch + bank_lag)
    waves["b1"] = pulse_wave(t, switch + bank_lag, 1)
    waves["b2"] = pulse_wave(t, 0, switch + bank_lag)
    return waves


def test_step_events_known_pulses():
    switch, pulses = cosim.step_events(step_waves(), VDD, 90e-9, -102)
    assert switch == pytest.approx(100e-9, abs=30e-12)
    assert pulses[0][2] == -1 and pulses[1][2] == 1
    assert pulses[0][1] - pulses[0][0] == pytest.approx(80e-9, abs=50e-12)
    assert pulses[1][0] - pulses[0][1] == pytest.approx(20e-9, abs=50e-12)
    assert pulses[1][1] - pulses[1][0] == pytest.approx(30e-9, abs=50e-12)


def test_step_events_positive_code_fires_bup_first():
    switch, pulses = cosim.step_events(step_waves(first="bup"), VDD, 90e-9, 40)
    assert [direction for _, _, direction in pulses] == [1, -1]


@pytest.mark.parametrize("waves, code", [
    (step_waves(first="bup"), -102),
    (step_waves(first="bdn"), 102),
    (step_waves(widths=(4, 2, 3)), -102),
    (step_waves(widths=(8, 5, 3)), -102),
    (step_waves(bank_lag=3e-9), -102),
    (step_waves(drop="bup"), -102),
])
def test_step_events_refuse_wrong_steps(waves, code):
    with pytest.raises(MeasurementError):
        cosim.step_events(waves, VDD, 90e-9, code)


def test_step_events_back_take_the_fall_of_a():
    waves = step_waves(first="bup")
    waves["a"] = VDD - waves["a"]
    waves["b0"], waves["b1"], waves["b2"] = waves["b1"], waves["b0"], waves["b0"].copy()
    switch, pulses = cosim.step_events(waves, VDD, 90e-9, 40, direction="back")
    assert switch == pytest.approx(100e-9, abs=30e-12)
    assert [direction for _, _, direction in pulses] == [1, -1]
    # a step up finds no rise of a, and a step back on the step up's waves finds no fall
    with pytest.raises(MeasurementError):
        cosim.step_events(waves, VDD, 90e-9, 40)
    with pytest.raises(MeasurementError):
        cosim.step_events(step_waves(), VDD, 90e-9, -102, direction="back")


def test_step_events_no_switch_fails():
    waves = step_waves()
    waves["a"] = np.zeros_like(waves["t"])
    with pytest.raises(MeasurementError):
        cosim.step_events(waves, VDD, 90e-9, -102)


def test_phase_at_sign_and_nearest():
    ref = np.arange(10) * P + 1e-9
    div = ref + 40e-12
    div[4] = ref[4] - 70e-12
    assert cosim.phase_at(ref, div, ref[2] + 1e-9) == pytest.approx((ref[2], 40e-12), abs=1e-15)
    assert cosim.phase_at(ref, div, ref[4])[1] == pytest.approx(-70e-12, abs=1e-15)
    with pytest.raises(MeasurementError):
        cosim.phase_at(ref, [], ref[2])
    with pytest.raises(MeasurementError):
        cosim.phase_at(ref, div, ref[-1] + 8e-9)


# comparison

def step_case(worst_at=None, worst=2e6):
    times = 181e-9 + np.arange(50) * P
    switch = times[1] + 0.3e-9
    target = 3.1e9
    transistor = target + 20e6 * np.exp(-(times - times[2]) / 100e-9)
    transistor[0] = 3.0e9
    transistor[1] = 3.12e9
    model_hz = transistor + 0.5e6
    if worst_at is not None:
        model_hz[worst_at] = transistor[worst_at] + worst
    return times, transistor, model_hz, target, switch


def test_rate_step_pct_known_answer():
    times, transistor, model_hz, target, switch = step_case(worst_at=10)
    pct, difference, deviation, when = cosim.rate_step_pct(times, transistor, model_hz, target, switch, times[0])
    assert deviation == pytest.approx(20e6, rel=1e-9)
    assert difference == pytest.approx(2e6, rel=1e-9)
    assert pct == pytest.approx(10.0, rel=1e-9)
    assert when == times[10]


@pytest.mark.parametrize("index, size", [(5, 3e6), (40, -3e6), (40, 3e6), (5, -3e6)])
def test_rate_step_pct_finds_the_worst_in_either_order(index, size):
    times, transistor, model_hz, target, switch = step_case(worst_at=index, worst=size)
    other = 45 if index < 25 else 3
    model_hz[other] = transistor[other] - 1.5e6
    pct, difference, _, when = cosim.rate_step_pct(times, transistor, model_hz, target, switch, times[0])
    assert difference == pytest.approx(3e6, rel=1e-9)
    assert when == times[index]
    assert pct == pytest.approx(15.0, rel=1e-9)


def test_rate_step_pct_counts_no_deviation_before_the_switch():
    # the first cycle sits 100 MHz under the new target and the switch cycle is mixed
    times, transistor, model_hz, target, switch = step_case(worst_at=10)
    transistor[1] = 3.2e9
    model_hz[1] = 3.2e9
    pct, _, deviation, _ = cosim.rate_step_pct(times, transistor, model_hz, target, switch, times[0])
    assert deviation == pytest.approx(20e6, rel=1e-9)
    assert pct == pytest.approx(10.0, rel=1e-9)


def test_rate_step_pct_ignores_cycles_outside_the_window():
    times, transistor, model_hz, target, switch = step_case(worst_at=10)
    times = np.append(times, times[-1] + P)
    transistor = np.append(transistor, target)
    model_hz = np.append(model_hz, target + 50e6)
    pct, _, _, _ = cosim.rate_step_pct(times, transistor, model_hz, target, switch, times[0])
    assert pct == pytest.approx(10.0, rel=1e-9)


def test_rate_step_pct_refuses_garbage():
    times, transistor, model_hz, target, switch = step_case()
    bad = model_hz.copy()
    bad[3] = np.nan
    cases = [
        (times, transistor, bad, target, switch, times[0]),
        (times[:-1], transistor, model_hz, target, switch, times[0]),
        (times[::-1], transistor, model_hz, target, switch, times[0]),
        (times[:30], transistor[:30], model_hz[:30], target, switch, times[0]),
        (times, transistor, model_hz, target, times[0] - 1e-9, times[0]),
        (times, transistor, model_hz, 0.0, switch, times[0]),
        (times, np.full(50, target), model_hz, target, switch, times[0]),
        (times, transistor, model_hz, target, math.nan, times[0]),
    ]
    for case in cases:
        with pytest.raises(MeasurementError):
            cosim.rate_step_pct(*case)


def test_transistor_cycles_known_frequencies():
    t = np.arange(0, 42e-9, 5e-12)
    frequency = np.where(t < 20e-9, 3.0e9, 3.1e9)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(t))])
    waves = {"t": t, "tank": np.sin(2 * np.pi * phase),
             "ref": np.where((t % P) < P / 2, VDD, 0.0)}
    times, cycles = cosim.transistor_cycles(waves, VDD, 10e-9, 40e-9)
    assert times == pytest.approx([10e-9, 20e-9, 30e-9], abs=10e-12)
    assert cycles[0] == pytest.approx(3.0e9, rel=2e-4)
    assert cycles[1] == pytest.approx(3.1e9, rel=2e-4)


def test_behavioural_cycles_agree_with_the_tank():
    t = np.arange(0, 42e-9, 5e-12)
    frequency = np.where(t < 20e-9, 3.0e9, 3.1e9)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(t))])
    ref = np.where((t % P) < P / 2, VDD, 0.0)
    tank = {"t": t, "tank": np.sin(2 * np.pi * phase), "ref": ref}
    probe = {"t": t, "fghz": frequency / 1e9, "ref": ref}
    _, from_tank = cosim.transistor_cycles(tank, VDD, 10e-9, 40e-9)
    times, from_probe = cosim.transistor_cycles(probe, VDD, 10e-9, 40e-9)
    assert times == pytest.approx([10e-9, 20e-9, 30e-9], abs=10e-12)
    assert from_probe == pytest.approx(from_tank, rel=2e-4)
    assert from_probe[1] == pytest.approx(3.1e9, rel=1e-5)
    assert cosim.mean_frequency(probe, 25e-9, 35e-9) == pytest.approx(3.1e9, rel=1e-9)
    assert cosim.mean_frequency(tank, 25e-9, 35e-9) == pytest.approx(3.1e9, rel=2e-3)


def test_wave_names_follow_the_top():
    assert "tank" in cosim.wave_names(cosim.TRANSISTORS)
    names = cosim.wave_names(cosim.Top("stophop_behave", "", "fghz", cosim.BEHAVIOURAL_STEP, False))
    assert "fghz" in names and "tank" not in names and len(names) == len(cosim.WAVES)


def test_matched_pairs_by_edge():
    a = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-8
    b = a[1:] + 10e-12
    times, left, right = cosim.matched(a, [1, 2, 3, 4], b, [20, 30, 40])
    assert list(times) == list(a[1:]) and list(left) == [2, 3, 4] and list(right) == [20, 30, 40]
    with pytest.raises(MeasurementError):
        cosim.matched(a, [1, 2, 3, 4], a + 3e-9, [1, 2, 3, 4])


def test_read_waves_garbled(tmp_path):
    with pytest.raises(bench.SimulationError):
        cosim.read_waves(tmp_path / "none.dat", ["a"])
    path = tmp_path / "short.dat"
    path.write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(bench.SimulationError):
        cosim.read_waves(path, ["a", "b", "c"])
    path.write_text("0 1\n1e-9 oops\n")
    with pytest.raises(bench.SimulationError):
        cosim.read_waves(path, ["a"])
    path.write_text("0 1 2\n1e-9 3 4\n")
    assert cosim.read_waves(path, ["a", "b"])["b"][1] == 4


# model side

def test_model_step_moves_the_right_way():
    params = model.nominal_params()
    vlock = model.Curve(*params.bands[5]).voltage(3.0e9)
    write = 181e-9
    switch = write + P + 0.3e-9
    start = dict(ref=write, error=0.0, vcp=vlock, ser=vlock, vtune=vlock)
    pulses = [(switch, switch + 8 * P, -1), (switch + 10 * P, switch + 13 * P, 1)]
    times, frequency = cosim.model_step(params, start, 5, 2, switch, pulses, -102, write + 205e-9)
    assert times[0] == pytest.approx(write, abs=1e-12)
    assert frequency[0] == pytest.approx(3.0e9, abs=0.3e6)
    band2 = float(model.Curve(*params.bands[2])(vlock))
    # the switch cycle runs in band 2, already pulled down a little by the sink
    assert 3.11e9 < frequency[1] < band2
    # the sink pulse pulls the frequency through the target
    assert frequency[9] < 3.1e9
    plain_times, plain = cosim.model_step(params, start, 5, 2, switch, [], 0, write + 205e-9)
    assert plain[9] > 3.1e9
    with pytest.raises(MeasurementError):
        cosim.model_step(params, start, 5, 2, write - 20e-9, [], 0, write + 205e-9)


def test_model_step_back_moves_the_other_way():
    params = model.nominal_params()
    vlock = model.Curve(*params.bands[2]).voltage(3.1e9)
    write = 181e-9
    switch = write + P + 0.3e-9
    start = dict(ref=write, error=0.0, vcp=vlock, ser=vlock, vtune=vlock)
    pulses = [(switch, switch + 8 * P, 1), (switch + 10 * P, switch + 13 * P, -1)]
    times, frequency = cosim.model_step(params, start, 2, 5, switch, pulses, 102, write + 205e-9, rates=(31, 30))
    assert frequency[0] == pytest.approx(3.1e9, abs=0.3e6)
    band5 = float(model.Curve(*params.bands[5])(vlock))
    # the switch cycle runs in band 5 below 3.0 GHz, and the source pulse lifts it through the target
    assert band5 < frequency[1] < 2.99e9
    assert frequency[9] > 3.0e9
    _, plain = cosim.model_step(params, start, 2, 5, switch, [], 0, write + 205e-9, rates=(31, 30))
    assert plain[9] < 3.0e9
    # the same bands with the rates of a step up pull on towards 3.1 GHz
    _, wrong = cosim.model_step(params, start, 2, 5, switch, [], 0, write + 205e-9)
    assert wrong[19] - plain[19] > 30e6
    for rates in ((30, 30), (31, 32), "up"):
        with pytest.raises(MeasurementError):
            cosim.model_step(params, start, 2, 5, switch, [], 0, write + 205e-9, rates=rates)


def start_waves(error=200e-12, before_hz=3.2e9, after_hz=3.0e9, change=61.5e-9, enable=141.4e-9):
    t = np.arange(0, 175e-9, 5e-12)
    frequency = np.where(t < change, before_hz, after_hz)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(t))])
    ref_edges = 1e-9 + np.arange(18) * P
    return {
        "t": t,
        "tank": np.sin(2 * np.pi * phase),
        "ref": np.where(((t - 1e-9) % P) < P / 2, VDD, 0.0),
        "div": np.where(((t - 1e-9 - error) % P) < P / 3, VDD, 0.0),
        "en": np.where(t >= enable, VDD, 0.0),
        "b2": np.where(t < change, 0.0, VDD),
        "b1": np.zeros_like(t),
        "b0": np.zeros_like(t),
        "ser": np.where(t < enable, 0.4615 + 0.0123 * t / enable, 0.4738),
        "vmid": np.where(t < enable + 1e-9, 0.47, 0.545),
    }, ref_edges


def test_enable_state_reads_the_first_edge_after_the_enable():
    waves, ref_edges = start_waves()
    first = cosim.enable_state(waves, VDD, 131e-9)
    assert first["enable"] == pytest.approx(141.4e-9, abs=10e-12)
    assert first["edge"] == pytest.approx(151e-9, abs=10e-12)
    assert first["error"] == pytest.approx(200e-12, abs=10e-12)
    assert first["ser"] == pytest.approx(0.4738, abs=1e-4)
    assert first["vmid"] == pytest.approx(0.545, abs=1e-6)
    late, _ = start_waves(error=-300e-12)
    assert cosim.enable_state(late, VDD, 131e-9)["error"] == pytest.approx(-300e-12, abs=10e-12)


OPERATING_PRINT = """vdd = 1.2
vreg = 9.5581e-01
xdut.xpre.q = 1.1500e+00
n.xdut.xpre.xm1.di = 1.0e-01
xdut.xcnt.d0 = 2.0e-02
xdut.xcp.pg = 6.0e-01
xdut.xpre.vx#branch = 1.0e-05
vdd#branch = -1.2e-02
"""


def test_operating_start_holds_the_divider_nodes_and_reads_vreg():
    start = cosim.operating_start(OPERATING_PRINT)
    assert start.vreg == pytest.approx(0.95581)
    assert start.hold == ("v(xdut.xpre.q)=1.15", "v(xdut.xcnt.d0)=0.02")


def test_operating_start_refuses_a_garbled_or_short_print():
    with pytest.raises(bench.SimulationError):
        cosim.operating_start(OPERATING_PRINT.replace("vreg = 9.5581e-01", "vreg = 0.95 volts"))
    with pytest.raises(bench.SimulationError):
        cosim.operating_start(OPERATING_PRINT.replace("vreg = 9.5581e-01\n", ""))
    with pytest.raises(bench.SimulationError):
        cosim.operating_start("vdd = 1.2\nvreg = 0.95\n")
    with pytest.raises(bench.SimulationError):
        cosim.operating_start(OPERATING_PRINT.replace("xdut.xcnt.d0 = 2.0e-02", "xdut.xcnt.d0 = nan"))
    with pytest.raises(bench.SimulationError):
        cosim.operating_start(OPERATING_PRINT + "no operating point\n")


def test_kick_is_centred_on_the_regulator_level():
    assert cosim.kick_terms(0.10, 0.9558) == "v(xdut.outp)=1.0558 v(xdut.outn)=0.8558"
    assert cosim.kick_terms(0.05, 0.9558) == "v(xdut.outp)=1.0058 v(xdut.outn)=0.9058"
    assert cosim.kick_terms(0.10, 0.90) == "v(xdut.outp)=1.0000 v(xdut.outn)=0.8000"


def test_initial_lines_carry_the_filter_kick_and_held_divider():
    start = cosim.Start(tuple(f"v(xdut.xcnt.n{k})=0.{k}" for k in range(1, 10)), 0.95)
    lines = cosim.initial_lines(dict(vcp=0.46, ser=0.47, vtune=0.48), 0.10, start)
    assert lines[0].startswith(".ic v(vcp)=0.46000 v(ser)=0.47000 v(vtune)=0.48000 v(xdut.outp)=1.0500 v(xdut.outn)=0.8500")
    assert all(line.startswith("+ ") for line in lines[1:])
    terms = " ".join(lines).replace(".ic ", "").replace("+ ", "").split()
    assert terms[5:] == list(start.hold)
    assert all(len(line.split()) <= 9 for line in lines)
    # the behavioural top has no tank and no transistor divider
    assert cosim.initial_lines(dict(vcp=0.46, ser=0.47, vtune=0.48)) == [
        ".ic v(vcp)=0.46000 v(ser)=0.47000 v(vtune)=0.48000"]




# the step from the calibrated preset: burst of logic clock edges, then the reference

def test_preset_edges_known_answers():
    burst, first, write, clock = cosim.preset_edges(3.3e-9, 30e-9, 100e-9)
    assert burst.size == cosim.BURST_EDGES
    assert burst[0] == pytest.approx(0.2e-9) and burst[-1] == pytest.approx(6.2e-9)
    # the first reference edge kept is the first a guard after the burst
    assert first == pytest.approx(13.3e-9)
    # reference edges after the enable at 30 ns: 33.3, 43.3, 53.3 ns; the third samples the write
    assert clock[write] == pytest.approx(53.3e-9) and write == cosim.BURST_EDGES + 4
    assert np.all(np.diff(clock) > 0)
    _, first, write, clock = cosim.preset_edges(9.0e-9, 30e-9, 100e-9)
    assert first == pytest.approx(9.0e-9) and clock[write] == pytest.approx(59.0e-9)


@pytest.mark.parametrize("delay, enable, stop", [(3.3e-9, 5e-9, 100e-9), (3.3e-9, 30e-9, 45e-9),
                                                 (math.nan, 30e-9, 100e-9), (3.3e-9, -1.0, 100e-9)])
def test_preset_edges_refuse(delay, enable, stop):
    with pytest.raises(MeasurementError):
        cosim.preset_edges(delay, enable, stop)


def test_burst_source_has_one_pulse_an_edge():
    burst = np.array([0.2e-9, 0.6e-9, 1.0e-9])
    words = cosim.burst_source(burst, VDD)[4:-1].split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    rises = [t for (t, v), (_, before) in zip(points[1:], points[:-1]) if v > before]
    assert np.allclose(rises, burst + 50e-12)
    assert points[-1, 1] == 0.0


def test_stimulus_on_clock_edges_sets_each_state_halfway():
    clock = np.array([0.2, 0.6, 1.0, 1.4, 11.4, 21.4]) * 1e-9
    states = [(0, 0, 0, 0, 0), (1, 1, 0, 0, 0), (3, 1, 3, 5, 1), (4, 1, 0, 0, 0)]
    lines = cosim.stimulus(states, 0.0, clock_edges=clock).splitlines()[1:]
    times = [float(line.split()[0]) for line in lines]
    assert times == pytest.approx([0.0, 0.8e-9, 6.4e-9, 16.4e-9])
    with pytest.raises(MeasurementError):
        cosim.stimulus(states + [(5, 1, 0, 0, 0)], 0.0, clock_edges=clock)


def test_logic_lines_hold_only_the_named_bits():
    text = cosim.logic_lines(VDD, held={"bank2": (1, 3e-9), "bank0": (0, 3e-9)})
    assert "Alevel_bank2 [d_bank2] [b2_logic] level" in text
    assert "Bhold_bank2 b2_level 0 v = time < 3.0000e-09 ? 1.2000 : v(b2_logic)" in text
    assert "Bhold_bank0 b0_level 0 v = time < 3.0000e-09 ? 0.0000 : v(b0_logic)" in text
    assert "Alevel_bank1 [d_bank1] [b1_level] level" in text and "Bhold_bank1" not in text


def burst_deck(header, table, burst, first, stop, held):
    reference = (f"Vrefburst ref_src ref_mid {cosim.burst_source(burst, VDD)}\n"
                 f"Vrefsrc ref_mid 0 pulse(0 {VDD} {first} 50p 50p 4.95n 10n)")
    return glue_deck(header, first, stop, reference, cosim.logic_lines(VDD, table, held=held))


def test_burst_warm_starts_the_logic_before_the_enable(tmp_path):
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("the glue test needs ngspice and the kit")
    header = corners.write_run_folder("tt", tmp_path)
    cosim.compile_logic(tmp_path)
    burst, first, write, clock = cosim.preset_edges(3.3e-9, 30e-9, 100e-9)
    writes = cosim.register_writes(5, 2, 40, -40)
    states, cycles = cosim.schedule(writes, idle=write - cosim.FIRST_WRITE - len(writes))
    assert cycles["rate"] == write
    (tmp_path / "burst.txt").write_text(cosim.stimulus(states, 0.0, clock_edges=clock))
    out = clock[cosim.FIRST_WRITE + 2] + cosim.LOGIC_DELAY + 2 * cosim.LEVEL_EDGE
    held = {f"bank{bit}": (5 >> bit & 1, out) for bit in range(3)}
    run = bench.Run(tmp_path, header, tmp_path / "none", "tt", VDD, 27)
    bench.ngspice(run, "glue", burst_deck(header, "burst.txt", burst, first, clock[write] + 150e-9, held))
    waves = cosim.read_waves(tmp_path / "glue.dat", GLUE_WAVES)
    t = waves["t"]

    def level(name, at):
        return float(np.interp(at, t, waves[name])) > VDD / 2

    # band 5 from the start, first from the bench and then from the logic, with no glitch between
    for at in (0.5e-9, out + 1e-9, 20e-9, clock[write] + 5e-9):
        assert [level(b, at) for b in ("b2", "b1", "b0")] == [True, False, True]
    for bit in ("b0", "b2"):
        assert edges.crossings(t, waves[bit], VDD / 2, "fall")[0] > clock[write]
    # warm-started in the burst: the logic's pump enable is up before the first reference edge
    assert level("en", first - 0.5e-9)
    switch, pulses = cosim.step_events(waves, VDD, clock[write], 40)
    assert switch - clock[write] == pytest.approx(P, abs=1e-9)
    assert [direction for _, _, direction in pulses] == [1, -1]
    assert [level(b, switch + 5e-9) for b in ("b2", "b1", "b0")] == [False, True, False]


def test_burst_warm_starts_the_step_back_at_the_3_1_ghz_band(tmp_path):
    if not os.environ.get("PDK_ROOT") or shutil.which("ngspice") is None:
        pytest.fail("the glue test needs ngspice and the kit")
    header = corners.write_run_folder("tt", tmp_path)
    cosim.compile_logic(tmp_path)
    burst, first, write, clock = cosim.preset_edges(3.3e-9, 30e-9, 100e-9)
    writes = cosim.register_writes(5, 2, 40, -40, direction="back")
    states, cycles = cosim.schedule(writes, idle=write - cosim.FIRST_WRITE - len(writes), direction="back")
    assert cycles["rate"] == write
    (tmp_path / "burst.txt").write_text(cosim.stimulus(states, 0.0, clock_edges=clock))
    out = clock[cosim.FIRST_WRITE + 2] + cosim.LOGIC_DELAY + 2 * cosim.LEVEL_EDGE
    held = {f"bank{bit}": (2 >> bit & 1, out) for bit in range(3)}
    held["a"] = (1, clock[cosim.FIRST_WRITE + 4] + cosim.LOGIC_DELAY + 2 * cosim.LEVEL_EDGE)
    run = bench.Run(tmp_path, header, tmp_path / "none", "tt", VDD, 27)
    bench.ngspice(run, "glue", burst_deck(header, "burst.txt", burst, first, clock[write] + 150e-9, held))
    waves = cosim.read_waves(tmp_path / "glue.dat", GLUE_WAVES)
    t = waves["t"]

    def level(name, at):
        return float(np.interp(at, t, waves[name])) > VDD / 2

    # band 2 from the start until the write, with no glitch to BANK30's band when the logic takes over
    for at in (0.5e-9, out + 1e-9, 20e-9, clock[write] + 5e-9):
        assert [level(b, at) for b in ("b2", "b1", "b0")] == [False, True, False]
    for bit in ("b0", "b2"):
        assert edges.crossings(t, waves[bit], VDD / 2, "rise")[0] > clock[write]
    assert edges.crossings(t, waves["b1"], VDD / 2, "fall")[0] > clock[write]
    assert level("en", first - 0.5e-9) and level("a", 0.5e-9)
    assert edges.crossings(t, waves["a"], VDD / 2, "fall")[0] > clock[write]

    # the step fires BOOST_DN, sink first, and a falls with the bank
    switch, pulses = cosim.step_events(waves, VDD, clock[write], -40, direction="back")
    assert switch - clock[write] == pytest.approx(P, abs=1e-9)
    assert [direction for _, _, direction in pulses] == [-1, 1]
    assert [level(b, switch + 5e-9) for b in ("b2", "b1", "b0")] == [True, False, True]
    with pytest.raises(MeasurementError):
        cosim.step_events(waves, VDD, clock[write], -40)


def test_preset_deck_starts_as_the_held_runs_did(tmp_path):
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", VDD, 27)
    top = cosim.Top("stophop_behave", "", "fghz", cosim.BEHAVIOURAL_STEP, False)
    state = dict(vcp=0.45, ser=0.46, vtune=0.47)
    deck = cosim.preset_deck(run, state, 3.3e-9, 30e-9, 260e-9, "s.dat", "s.txt", 6, top=top)
    lines = deck.splitlines()
    # enable and preset from the bench through 1 kohm, as in the held runs; the logic drives neither
    assert "Ven en_src 0 pulse(0 1.2 3.000000e-08 100p 100p 1 2)" in lines and "Ren en_src en 1k" in lines
    assert "Vpreset preset_src 0 0" in lines
    assert not any(line.startswith(("Alevel_preset", "Alevel_pump_en")) for line in lines)
    # band 6 held on the bank pins until the logic's own BANK30 is out
    assert sum(line.startswith("Bhold_bank") for line in lines) == 3
    assert any(line.startswith("Bhold_bank2 b2_level 0 v = time <") and "? 1.2000" in line for line in lines)
    assert any(line.startswith("Bhold_bank0 b0_level 0 v = time <") and "? 0.0000" in line for line in lines)
    assert ".ic v(vcp)=0.45000 v(ser)=0.46000 v(vtune)=0.47000" in lines
    assert "Vrefsrc ref_mid 0 pulse(0 1.2 1.330000e-08 50p 50p 4.95n 10n)" in lines
    assert ".option xtrtol=7" in lines
    assert not any(line.startswith("Bhold_a ") for line in lines)
    with pytest.raises(ValueError):
        cosim.preset_deck(run, state, 3.3e-9, 30e-9, 260e-9, "s.dat", "s.txt", 6)


def test_preset_deck_back_holds_a_high_until_the_warm_start(tmp_path):
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", VDD, 27)
    top = cosim.Top("stophop_behave", "", "fghz", cosim.BEHAVIOURAL_STEP, False)
    state = dict(vcp=0.6, ser=0.6, vtune=0.6)
    lines = cosim.preset_deck(run, state, 3.3e-9, 30e-9, 260e-9, "s.dat", "s.txt", 2, top=top,
                              direction="back").splitlines()
    _, _, _, clock = cosim.preset_edges(3.3e-9, 30e-9, 260e-9)
    bank = clock[cosim.FIRST_WRITE + 2] + cosim.LOGIC_DELAY + 2 * cosim.LEVEL_EDGE
    rate = clock[cosim.FIRST_WRITE + 4] + cosim.LOGIC_DELAY + 2 * cosim.LEVEL_EDGE
    assert f"Bhold_a a_level 0 v = time < {rate:.4e} ? 1.2000 : v(a_logic)" in lines
    assert f"Bhold_bank1 b1_level 0 v = time < {bank:.4e} ? 1.2000 : v(b1_logic)" in lines
    assert f"Bhold_bank2 b2_level 0 v = time < {bank:.4e} ? 0.0000 : v(b2_logic)" in lines
    with pytest.raises(MeasurementError):
        cosim.preset_deck(run, state, 3.3e-9, 30e-9, 260e-9, "s.dat", "s.txt", 2, top=top, direction="down")


# the loop bench's steps in each direction

def loop_bench():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import loop

    return loop


def test_step_code_and_model_settling_follow_the_direction():
    loop = loop_bench()
    trimmed = SimpleNamespace(up=SimpleNamespace(code=31), down=SimpleNamespace(code=-33))
    assert loop.step_code(trimmed, "up") == 31 and loop.step_code(trimmed, "back") == -33
    with pytest.raises(MeasurementError):
        loop.step_code(trimmed, "down")

    params = model.nominal_params()
    bands = {30: 5, 31: 2}
    up = loop.model_settling(params, bands, 0, "up")
    back = loop.model_settling(params, bands, 0, "back")
    assert 0 < up < 4e-6 and 0 < back < 4e-6 and up != pytest.approx(back, rel=1e-3)
    with pytest.raises(MeasurementError):
        loop.model_settling(params, bands, 0, "sideways")
