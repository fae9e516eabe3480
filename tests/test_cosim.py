import math
import os
import shutil
from pathlib import Path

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

    ref = edges.crossings(t, waves["ref"], VDD / 2, "rise")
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


# start in lock

def test_reference_shift_known_answers():
    # div late by 100 ps with no band change: the reference moves 100 ps later
    assert cosim.reference_shift(100e-12, 0.0, 3e9, 3e9, 0.0, 2e-9) == pytest.approx(2.1e-9, abs=1e-15)
    assert cosim.reference_shift(-100e-12, 0.0, 3e9, 3e9, 0.0, 2e-9) == pytest.approx(1.9e-9, abs=1e-15)
    # a bank change moves div with the logic, so the shift grows by f_after / f_before
    assert cosim.reference_shift(100e-12, 0.0, 3.0e9, 3.15e9, 0.0, 2e-9) == pytest.approx(2.105e-9, abs=1e-15)
    # past the end of the first period a whole period comes off
    assert cosim.reference_shift(200e-12, 0.0, 3e9, 3e9, 0.0, 10.4e-9) == pytest.approx(0.6e-9, abs=1e-15)


@pytest.mark.parametrize("args", [(math.nan, 0, 3e9, 3e9, 0, 2e-9), (0, 0, -3e9, 3e9, 0, 2e-9),
                                  (0, 0, 3e9, 0.0, 0, 2e-9), (0, 0, 3e9, 3e9, math.inf, 2e-9)])
def test_reference_shift_refuses_garbage(args):
    with pytest.raises(MeasurementError):
        cosim.reference_shift(*args)


def test_preset_correction_known_answers():
    # 10 mV of an 80 mV distance to vmid lost by the enable: alpha 0.875
    assert cosim.preset_correction(0.63, 0.62, 0.55, 0.63) == pytest.approx(0.63 + 0.01 / 0.875, abs=1e-9)
    # above vmid and high at the enable: start lower
    assert cosim.preset_correction(0.63, 0.64, 0.55, 0.63) < 0.63
    # below vmid the drift is upward and the start moves down
    assert cosim.preset_correction(0.47, 0.48, 0.55, 0.47) == pytest.approx(0.47 - 0.01 / 0.875, abs=1e-9)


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


def test_start_correction_known_answer():
    waves, _ = start_waves()
    state = dict(vcp=0.4615, ser=0.4615, vtune=0.4615)
    kvco = 160e6
    new, delay, note = cosim.start_correction(waves, VDD, 131e-9, state, 0.4619, kvco, 1e-9)
    alpha = 1 + 0.0123 / (0.4615 - 0.545)
    assert new["ser"] == pytest.approx(0.4615 + (0.4619 - 0.4738) / alpha, abs=2e-4)
    assert new["vtune"] == new["ser"] == new["vcp"]
    moved = (0.4619 - 0.4738) * kvco * (151e-9 - 61.5e-9) / 3.0e9
    assert delay == pytest.approx(1e-9 + (200e-12 - moved) * 3.0 / 3.2, abs=5e-12)
    assert "reference delay" in note


def test_start_correction_without_enable_fails():
    waves, _ = start_waves()
    waves["en"] = np.zeros_like(waves["t"])
    with pytest.raises(MeasurementError):
        cosim.start_correction(waves, VDD, 131e-9, dict(vcp=0.46, ser=0.46, vtune=0.46), 0.46, 160e6, 1e-9)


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




# the resumed start from a snapshot of the running loop

CASES = Path(__file__).parent / "cases"


def snapshot_folder(tmp_path, running="snapshot_running.txt", tank="snapshot_tank.txt"):
    for source, name in ((running, "snapshot.txt"), (tank, "snapshot_tank.txt")):
        if source is not None:
            shutil.copy(CASES / source, tmp_path / name)
    return tmp_path


def test_tank_crossing_is_the_smallest_swing(tmp_path):
    assert cosim.tank_crossing(CASES / "snapshot_tank.txt") == pytest.approx(29.824e-9, abs=0.1e-12)
    # the crossing nearest zero, not the first or the last, with an offset tank
    time = np.arange(0, 0.4e-9 + 0.5e-12, 1e-12)
    tank = 0.8 * np.sin(2 * np.pi * 3.1e9 * (time - 0.2e-9)) + 0.0004
    np.savetxt(tmp_path / "offset.txt", np.column_stack([time, tank]))
    assert cosim.tank_crossing(tmp_path / "offset.txt") == pytest.approx(0.2e-9, abs=0.6e-12)


def test_tank_crossing_refuses_a_short_still_or_missing_tank(tmp_path):
    time = np.arange(0, 0.2e-9, 1e-12)
    np.savetxt(tmp_path / "short.txt", np.column_stack([time, np.cos(2 * np.pi * 3e9 * time)]))
    with pytest.raises(bench.SimulationError):
        cosim.tank_crossing(tmp_path / "short.txt")
    time = np.arange(0, 0.4e-9 + 0.5e-12, 1e-12)
    np.savetxt(tmp_path / "still.txt", np.column_stack([time, 0.1 + 0 * time]))
    with pytest.raises(bench.SimulationError):
        cosim.tank_crossing(tmp_path / "still.txt")
    with pytest.raises(bench.SimulationError):
        cosim.tank_crossing(tmp_path / "missing.txt")


def test_read_resumed_keeps_the_running_blocks_at_the_crossing(tmp_path):
    start = cosim.read_resumed(snapshot_folder(tmp_path), "snapshot", 4)
    assert start.band == 4 and start.time == pytest.approx(29.824e-9, abs=0.1e-12)
    # each tank node starts at its coil's inner node, so the coil keeps its current
    assert start.voltages["xdut.outp"] == pytest.approx(0.9497)
    assert start.voltages["xdut.outn"] == pytest.approx(0.9610)
    assert start.voltages["vreg"] == pytest.approx(0.9558)
    assert start.voltages["xdut.xcnt.d0"] == pytest.approx(0.02)
    assert start.voltages["div"] == pytest.approx(1.2)
    # the filter, pump, PFD, bias, reference, thermal, internal and branch values stay out
    for name in ("vcp", "ser", "vtune", "ref", "time", "xdut.xcoil.ma", "xdut.xcoil.mb", "xdut.xbias.n1", "xdut.vref", "xdut.xcp.pg", "xdut.xpfd.q",
                 "xdut.xlf.n1", "xdut.xvco.xrb0p.dt", "n.xdut.xpre.xm1.di", "l.xdut.xcoil.l1#branch"):
        assert name not in start.voltages


def test_read_resumed_refuses_a_missing_garbled_or_misplaced_snapshot(tmp_path):
    folders = {name: tmp_path / name for name in ("missing", "garbled", "moved", "notank")}
    for folder in folders.values():
        folder.mkdir()
    snapshot_folder(folders["missing"], running=None)
    snapshot_folder(folders["garbled"], running="snapshot_garbled.txt")
    snapshot_folder(folders["notank"], tank=None)
    # a state written 30 ps away from the tank's crossing
    snapshot_folder(folders["moved"])
    tank = np.loadtxt(CASES / "snapshot_tank.txt")
    tank[:, 1] = np.roll(tank[:, 1], 30)
    np.savetxt(folders["moved"] / "snapshot_tank.txt", tank)
    for folder in folders.values():
        with pytest.raises(bench.SimulationError):
            cosim.read_resumed(folder, "snapshot", 4)


def test_resumed_start_refuses_a_snapshot_without_a_block_or_net():
    voltages = {net: 0.5 for net in cosim.SNAPSHOT_NETS + tuple(cosim.COIL.values())}
    voltages.update({f"{block}n1": 0.5 for block in cosim.SNAPSHOT_BLOCKS})
    assert cosim.resumed_start(voltages, 4, 30e-9).band == 4
    with pytest.raises(bench.SimulationError):
        cosim.resumed_start({k: v for k, v in voltages.items() if k != "div"}, 4, 30e-9)
    with pytest.raises(bench.SimulationError):
        cosim.resumed_start({k: v for k, v in voltages.items() if k != "xdut.xcoil.mb"}, 4, 30e-9)
    with pytest.raises(bench.SimulationError):
        cosim.resumed_start({k: v for k, v in voltages.items() if not k.startswith("xdut.xcnt.")}, 4, 30e-9)
    with pytest.raises(bench.SimulationError):
        cosim.resumed_start(dict(voltages, vreg=math.nan), 4, 30e-9)
    with pytest.raises(bench.SimulationError):
        cosim.resumed_start(voltages, 8, 30e-9)


def test_resumed_terms_leave_out_the_switches_of_changed_bits(tmp_path):
    start = cosim.read_resumed(snapshot_folder(tmp_path), "snapshot", 5)
    same = cosim.resumed_terms(start, 5)
    assert len(same) == len(start.voltages)
    assert "v(xdut.outp)=0.9497" in same and "v(xdut.xcnt.d0)=0.02" in same

    # band 5 to 4 turns bit 0 off: its switch, inverter and capacitor nodes go, bit 2's stay
    terms = cosim.resumed_terms(start, 4)
    names = {term[2:term.index(")")] for term in terms}
    assert not names & {"xdut.xvco.x0", "xdut.xvco.y0", "xdut.xvco.bb0", "xdut.xvco.xcb0p.1"}
    assert {"xdut.xvco.x2", "xdut.xvco.y2", "xdut.xvco.bb2", "xdut.xvco.xcb2n.1", "xdut.xvco.g1p"} <= names
    assert len(terms) == len(same) - 4

    # band 5 to 1 turns bit 2 off, and leaves bit 0
    names = {term[2:term.index(")")] for term in cosim.resumed_terms(start, 1)}
    assert "xdut.xvco.x0" in names and "xdut.xvco.x2" not in names and "xdut.xvco.bb2" not in names
    with pytest.raises(ValueError):
        cosim.resumed_terms(start, None)


def test_resumed_terms_match_every_device_of_a_bank_bit_and_nothing_else():
    voltages = {net: 0.5 for net in cosim.SNAPSHOT_NETS + tuple(cosim.COIL.values())}
    voltages.update({f"{block}n1": 0.5 for block in cosim.SNAPSHOT_BLOCKS})
    bit1 = ["xdut.xvco.x1", "xdut.xvco.y1", "xdut.xvco.bb1", "xdut.xvco.xcb1p.1", "xdut.xvco.xcb1n.1",
            "xdut.xvco.xd1p.di", "xdut.xvco.xu1n.si", "xdut.xvco.xs1.di", "xdut.xvco.xip1.di", "xdut.xvco.xin1.di"]
    others = ["xdut.xvco.g1p", "xdut.xvco.xcc1p.1", "xdut.xvco.x2", "xdut.xvco.xd2p.di", "xdut.xvco.xcb0n.1",
              "xdut.xvco.x10", "xdut.xpre.x1"]
    voltages.update({name: 0.7 for name in bit1 + others})
    start = cosim.resumed_start(voltages, 2, 30e-9)
    names = {term[2:term.index(")")] for term in cosim.resumed_terms(start, 0)}
    assert not names & set(bit1)
    assert set(others) <= names


def test_initial_lines_from_a_snapshot_take_the_deck_filter(tmp_path):
    start = cosim.read_resumed(snapshot_folder(tmp_path), "snapshot", 4)
    lines = cosim.initial_lines(dict(vcp=0.46, ser=0.47, vtune=0.48), 0.10, start, 4)
    assert lines[0].startswith(".ic v(vcp)=0.46000 v(ser)=0.47000 v(vtune)=0.48000 v(vreg)=0.9558 ")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert all(len(line.split()) <= 9 for line in lines)
    terms = " ".join(lines).replace(".ic ", "").replace("+ ", "").split()
    assert terms[3:] == cosim.resumed_terms(start, 4)
    # no kick on a resumed tank
    assert "v(xdut.outp)=0.9497" in terms and "v(xdut.outp)=1.0558" not in terms


def test_snapshot_control_writes_the_tank_then_the_state_at_its_crossing():
    control = cosim.snapshot_control("snapshot", 30e-9)
    lines = control.splitlines()
    assert "let lin-tstart = 2.960000000e-08" in lines and "let lin-tstop = 3.000000000e-08" in lines
    # the tank file has no names line, the state file has
    assert lines.index("wrdata snapshot_tank.txt tank") < lines.index("set wr_vecnames")
    assert lines.index("set wr_vecnames") < lines.index("wrdata snapshot.txt all")
    assert "let lin-tstop = $cross" in lines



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
    with pytest.raises(ValueError):
        cosim.preset_deck(run, state, 3.3e-9, 30e-9, 260e-9, "s.dat", "s.txt", 6)
