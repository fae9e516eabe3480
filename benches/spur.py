#!/usr/bin/env python3
"""Reference spur of the pump and filter in lock at 3.0 and 3.1 GHz, with the oscillator's measured gain."""

import re
import resource
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from stophop import bench, cosim, edges, fit, slip, spur  # noqa: E402

CELLS = ["chargepump", "bias", "loopfilter", "pfd", "ldo", "vco", "coil", "prescaler", "outbuf"]
OTHER_BLOCKS = "--other-blocks-from-schematic"
REFERENCE = 100e6
PERIOD = 1 / REFERENCE
RATES = (30, 31)
ICP_CODE = 1

# Bands where the band search ends at typical; the walk starts there at every corner.
FIRST_BAND = {30: 4, 31: 2}
# second tuning point, away from vmid toward the target, then a pair around the estimate
FIRST_STEP_V = 0.10
KVCO_SPAN_V = 0.02
LOCK_ROUNDS = 3

# PFD deck: the pulses repeat from the second aligned edge on
PFD_FIRST = 2e-9
PFD_CYCLES = 3
PFD_TAIL = 3e-9

# Pump deck. The filter starts at the lock voltage, and the ripple's slowest mode, vcp
# against ser through R1, decays in about 30 ns, so the window starts after 12 cycles.
# The first reference edge leaves room for pulses up to 9 ns ahead of it.
FIRST_EDGE = 10e-9
SETTLE_CYCLES = 12
WINDOW_CYCLES = 8
QUIET = 2e-9
MAX_STEP = 100e-12
SOURCE_EDGE = 50e-12
SOURCE_OHMS = 100
DRIVER_TIMES = (2e-9, 4e-9)
HARMONICS = 3

# Offset search on the net charge a cycle into the filter, which code 1's 100 uA
# moves by 0.1 fC for each ps of offset. vcp's own drift is printed beside it.
# Over the window it still carries the filter's slow mode from the start, which
# is small in a balanced pump and not in a broken one. A pump that is far off
# balance needs an offset of several ns, and the PFD still pumps the right way
# there, so the search goes up to 9 ns either side of zero: with the reset delay,
# at most 621 ps (slow, CI of 4382648), the pulses end 0.38 ns before the next
# reference edge. A pump that still leaves charge at the reach has no lock
# point inside the period: the bench then prints the spur of the run at the
# reach and balanced = 0.
FIRST_SLOPE = 100e-6
SEARCH_TOLERANCE = 0.2e-12
SEARCH_RUNS = 8
SEARCH_STEP = 2e-9
SEARCH_REACH = 9e-9
# A weak pump's charge a cycle can vary by 0.3 fC from run to run, worth tens of ps
# of its offset. The search then also stops once the charge left would move the
# 100 MHz ripple by under 2%, through at most 250 ohm from pump to vtune (the
# filter's largest at 100 MHz, at fast).
RIPPLE_SHARE = 0.02
FILTER_OHMS = 250

PINS = ["up", "upb", "dn", "dnb", "en", "icp0", "icp1", "bup", "bdn", "preset"] + [f"bst{k}" for k in range(8)]
# each pulse pin, its idle level and its two transitions in a cycle
PULSES = {"up": (0, "rise", "fall"), "upb": (1, "fall", "rise"), "dn": (0, "rise", "fall"), "dnb": (1, "fall", "rise")}
LEVELS = dict(en=1, icp0=ICP_CODE & 1, icp1=ICP_CODE >> 1 & 1)



class BenchError(RuntimeError):
    pass


# oscillator

def frequencies(run, band, points, name):
    """Tank frequency at each vtune point of one band, the chip's bias and regulator feeding it."""
    fit.simulate(run, name, lambda target: fit.tuning_deck(target, band, points, name))
    found = []
    for k in range(len(points)):
        time, (tank,) = bench.read_table(run.folder / f"{name}_{k}.dat", 1)
        found.append(fit.tank_frequency(*fit.unique_times(time, tank)))
    return found


def once(measure):
    """measure(band) for every thread, each band measured once even when two threads ask for it together."""
    lock = threading.Lock()
    found = {}

    def at(band):
        with lock:
            first = band not in found
            if first:
                found[band] = Future()
            result = found[band]
        if first:
            try:
                result.set_result(measure(band))
            except Exception as error:
                result.set_exception(error)
        return result.result()

    return at


def band_measure(run, vmid, log):
    """A band's frequency at vmid, for once()."""
    def measure(band):
        frequency = frequencies(run, band, (vmid,), f"band{band}")[0]
        log(f"band {band} at vmid {frequency / 1e9:.5f} GHz")
        return frequency

    return measure


def oscillator(run, rate, vmid, band_at_vmid, log):
    """Band, lock voltage and Kvco of one rate, as the band search and the loop find them."""
    band, vlock, kvco = spur.find_lock(band_at_vmid, lambda code, points, name: frequencies(run, code, points, name),
                                       vmid, rate * REFERENCE, FIRST_BAND[rate], f"tune{rate}",
                                       lambda line: log(f"N={rate} {line}"), FIRST_STEP_V, KVCO_SPAN_V, LOCK_ROUNDS)
    if not 0.30 <= vlock <= 0.80:
        raise BenchError(f"N={rate}: lock voltage {vlock:.3f} V lies outside the tuning window")
    return dict(band=band, vlock=vlock, kvco=kvco)


def varactor_load(run, rate, band, vtune):
    """The oscillator's capacitance on vtune in its band at the lock voltage."""
    lines = [fit.CHIP_SUPPLIES, fit.band_levels(band, run.vdd), f"Vtune vtune 0 {vtune:.4f} ac 1",
             "Xvco vreg 0 vtune vvar b0 b1 b2 iref_vco outp outn vco",
             "Xcoil outp outn vreg coil",
             fit.level("mc", 0, run.vdd), fit.TANK_LOADS, "Cpclk pclk 0 10f",
             f".control\nac lin 1 {fit.FILTER_HZ:g} {fit.FILTER_HZ:g}\nprint imag(i(Vtune))\n.endc"]
    deck = run.deck("* spur: varactor load on vtune", "\n".join(lines))
    return fit.varactor_load(bench.ngspice(run, f"varactor{rate}", deck))


# phase detector

def pfd_edges(run, offset, name):
    """Edge times of up, upb, dn and dnb after the last ref edge at the PFD's pins, div late by offset."""
    first = PFD_FIRST + max(0.0, -offset)
    ref = [first + k * PERIOD for k in range(PFD_CYCLES)]
    div = [edge + offset for edge in ref]
    stop = ref[-1] + max(0.0, offset) + PFD_TAIL
    bench.ngspice(run, name, slip.edge_deck(run, ref, div, stop, name, "v(ref) v(div) v(up) v(upb) v(dn) v(dnb)"))
    time, waves = spur.read_wave(run.folder / f"{name}.txt", 6)
    ref_pin, div_pin = (edges.crossings(time, wave, run.vdd / 2, "rise") for wave in waves[:2])
    if ref_pin.size != PFD_CYCLES or div_pin.size != PFD_CYCLES:
        raise BenchError(f"{name}: {ref_pin.size} ref and {div_pin.size} div edges, expected {PFD_CYCLES}")
    found = {}
    for pin, wave in zip(PULSES, waves[2:]):
        _, first, second = PULSES[pin]
        start = edges.first_crossing(time, wave, run.vdd / 2, first, after=min(ref_pin[-1], div_pin[-1]) - 0.5e-9)
        stop_edge = edges.first_crossing(time, wave, run.vdd / 2, second, after=start)
        found[pin] = (start - ref_pin[-1], stop_edge - ref_pin[-1])
    return found


# pump and filter in lock

def ref_edges():
    return FIRST_EDGE + PERIOD * np.arange(SETTLE_CYCLES + WINDOW_CYCLES)


def pulse_source(pin, timing, vdd, shift):
    """pwl of one pin: its two transitions each cycle, centred where the PFD puts them."""
    idle, _, _ = PULSES[pin]
    busy = 1 - idle
    points = [(0.0, idle)]
    for ref in ref_edges():
        for at, level in zip(timing[pin], (busy, idle)):
            centre = ref + at - shift[pin][level == idle]
            points += [(centre - SOURCE_EDGE / 2, points[-1][1]), (centre + SOURCE_EDGE / 2, level)]
    return "pwl(" + " ".join(f"{t:.9e} {vdd if v else 0}" for t, v in points) + ")"


def driver_deck(run, name):
    """Each pulse pin's source, driver and switch gates, one transition each way."""
    vdd = run.vdd
    text = [".option method=trap", cosim.DRIVERS, f"Vbench vbench 0 {vdd}", slip.LOADS]
    for pin, (idle, _, _) in PULSES.items():
        points = [(0.0, idle)]
        for centre, level in zip(DRIVER_TIMES, (1 - idle, idle)):
            points += [(centre - SOURCE_EDGE / 2, points[-1][1]), (centre + SOURCE_EDGE / 2, level)]
        source = "pwl(" + " ".join(f"{t:.9e} {vdd if v else 0}" for t, v in points) + ")"
        text += [f"V{pin} {pin}_src 0 {source}", f"R{pin} {pin}_src {pin}_in {SOURCE_OHMS}",
                 f"Xdrive_{pin} vbench 0 {pin}_in {pin} driver"]
    text.append(f".control\ntran 1p {DRIVER_TIMES[-1] + 1e-9:.4e} 0 5p\nwrdata {name}.txt "
                + " ".join(f"v({pin})" for pin in PULSES) + "\n.endc")
    return run.deck("* spur: driver delays to the pump's switch gates", "\n".join(text))


def driver_delays(run, log):
    """Delay from each pulse source's centre to its pin at vdd/2, by pin and transition."""
    name = "drivers"
    bench.ngspice(run, name, driver_deck(run, name))
    time, waves = spur.read_wave(run.folder / f"{name}.txt", len(PULSES))
    delays = {}
    for (pin, (_, first, second)), wave in zip(PULSES.items(), waves):
        found = [edges.first_crossing(time, wave, run.vdd / 2, direction, after=centre - SOURCE_EDGE)
                 for direction, centre in zip((first, second), DRIVER_TIMES)]
        delays[pin] = tuple(edge - centre for edge, centre in zip(found, DRIVER_TIMES))
    log("driver delays " + " ".join(f"{pin} {d[0] * 1e12:.2f}/{d[1] * 1e12:.2f}" for pin, d in delays.items()) + " ps")
    return delays


def pump_deck(run, timing, shift, state, varactor, name):
    vdd = run.vdd
    # Near balance the net charge is the small difference of two pulses, and at the
    # default trtol of 7 the switch edges moved by up to 3 ps from one run to the
    # next, so the offset search wandered and the ripple read 4.5 dB high at slow.
    # trtol=1 holds the edges within 0.2 ps at about the same CPU time.
    text = [".option method=trap trtol=1", cosim.DRIVERS, f"Vdd vdd 0 {vdd}", f"Vbench vbench 0 {vdd}", cosim.BIAS_LOADS,
            "Xcp vdd 0 up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 iref "
            "vcp_pump ser_pump chargepump",
            "Vmeter_vcp vcp_pump vcp 0", "Vmeter_ser ser_pump ser 0",
            "Xlf vcp ser vtune 0 preset vmid loopfilter",
            "* the oscillator's varactors at the lock voltage",
            f"Cvar vtune 0 {varactor:.4e}"]
    for pin in PINS:
        value = pulse_source(pin, timing, vdd, shift) if pin in PULSES else f"{vdd if LEVELS.get(pin, 0) else 0}"
        text += [f"V{pin} {pin}_src 0 {value}", f"R{pin} {pin}_src {pin}_in {SOURCE_OHMS}",
                 f"Xdrive_{pin} vbench 0 {pin}_in {pin} driver"]
    text.append(f".ic v(vcp)={state:.5f} v(ser)={state:.5f} v(vtune)={state:.5f}")
    stop = ref_edges()[-1] + PERIOD - QUIET + 0.1e-9
    text.append(f".control\ntran 1p {stop:.6e} 0 {MAX_STEP:.1e}\n"
                f"wrdata {name}.txt v(vcp) v(ser) v(vtune) i(Vmeter_vcp) i(Vmeter_ser) "
                "v(up) v(upb) v(dn) v(dnb)\nrusage time\n.endc")
    return run.deck(f"* spur: pump and filter in lock ({name})", "\n".join(text))


def pin_shift(time, waves, timing, vdd):
    """Mean error of each pin's edges against the PFD's timing over the window, by pin and transition.

    A pulse longer than the run's last 8 ns ends after the run, so only the
    edges due inside it are compared.
    """
    refs = ref_edges()[SETTLE_CYCLES:]
    shift = {}
    for pin, wave in zip(PULSES, waves):
        idle, first, second = PULSES[pin]
        errors = []
        for direction, at in zip((first, second), timing[pin]):
            found = edges.crossings(time, wave, vdd / 2, direction)
            due = [ref + at for ref in refs if ref + at < time[-1] - SOURCE_EDGE]
            if not due or found.size == 0:
                raise BenchError(f"{pin}: no {direction} edge due inside the run")
            errors.append(np.mean([found[np.argmin(np.abs(found - edge))] - edge for edge in due]))
        shift[pin] = tuple(errors)
    return shift


def lock_run(run, rate, offset, state, varactor, shift, tag):
    """PFD timing at offset, then the pump run and its figures."""
    timing = pfd_edges(run, offset, f"pfd{rate}_{tag}")
    name = f"lock{rate}_{tag}"
    output = bench.ngspice(run, name, pump_deck(run, timing, shift, state, varactor, name))
    time, waves = spur.read_wave(run.folder / f"{name}.txt", 9)
    vcp, _, vtune, into_vcp, into_ser = waves[:5]
    start = ref_edges()[SETTLE_CYCLES] - QUIET
    drift = spur.drift_per_cycle(time, vcp, start, WINDOW_CYCLES, PERIOD)
    amplitudes = spur.tones(time, vtune, start, WINDOW_CYCLES, PERIOD, HARMONICS)
    half = WINDOW_CYCLES // 2
    early = spur.tones(time, vtune, start, half, PERIOD, 1)[0]
    late = spur.tones(time, vtune, start + half * PERIOD, half, PERIOD, 1)[0]
    charge = spur.charge_per_cycle(time, into_vcp + into_ser, start, WINDOW_CYCLES, PERIOD)
    errors = pin_shift(time, waves[5:], timing, run.vdd)
    return dict(offset=offset, drift=drift, amplitudes=amplitudes, settle_db=20 * np.log10(late / early),
                charge=charge, pin_error=errors, cpu=bench.analysis_seconds(output))


def settle_rate(run, rate, point, varactor, shift, log):
    """Static offset search at one rate; the run at the offset found, and its spur."""
    runs = []

    def drift_at(offset):
        result = lock_run(run, rate, offset, point["vlock"], varactor, shift, str(len(runs)))
        runs.append(result)
        log(f"N={rate} offset {offset * 1e12:+.3f} ps drift {result['drift'] * 1e6:+.4f} uV/cycle "
            f"charge {result['charge'] * 1e15:+.4f} fC/cycle ripple "
            + " ".join(f"{a * 1e6:.3f}" for a in result["amplitudes"]) + " uV pins "
            + " ".join(f"{pin} {e[0] * 1e12:+.2f}/{e[1] * 1e12:+.2f}" for pin, e in result["pin_error"].items())
            + f" ps cpu {result['cpu']:.1f} s")
        return result["charge"]

    def small(charge):
        return 2 * abs(charge) * REFERENCE * FILTER_OHMS < RIPPLE_SHARE * runs[-1]["amplitudes"][0]

    try:
        offset, drift, _ = spur.search_offset(drift_at, 0.0, FIRST_SLOPE, SEARCH_TOLERANCE, SEARCH_RUNS,
                                              SEARCH_STEP, SEARCH_REACH, small, run_at_reach=True)
        balanced = True
    except spur.Unbalanced as unbalanced:
        # No offset within the reach balances the pump, so the loop holds no lock
        # with pulses that end before the next reference edge. The run at the
        # reach stands for the spur: any balance lies further out, with a longer
        # pulse. The row spur_balance fails on it.
        offset, balanced = unbalanced.offset, False
        log(f"N={rate} unbalanced: {unbalanced}")
    final = runs[-1]
    if final["offset"] != offset:
        raise BenchError(f"N={rate}: the search's last run is not at its offset")
    return dict(final, balanced=balanced)


def one_rate(run, rate, vmid, band_at_vmid, drivers, log):
    """Lock point, varactor load and settled pump run of one rate, and its spurs."""
    point = oscillator(run, rate, vmid, band_at_vmid, log)
    varactor = varactor_load(run, rate, point["band"], point["vlock"])
    final = settle_rate(run, rate, point, varactor, drivers.result(), log)
    spurs = [spur.spur_dbc(point["kvco"], amplitude, k * REFERENCE)
             for k, amplitude in enumerate(final["amplitudes"], start=1)]
    return dict(point, varactor=varactor, spurs=spurs, **final)


def all_rates(run, log):
    """vmid and the figures of every rate, the rates side by side.

    The driver deck needs neither vmid nor a lock point, so it starts first, and
    each rate waits for its delays only before its first pump run.
    """
    with ThreadPoolExecutor(max_workers=1 + len(RATES)) as pool:
        drivers = pool.submit(driver_delays, run, log)
        vmid = cosim.bias_vmid(run, "spur")
        band_at_vmid = once(band_measure(run, vmid, log))
        jobs = {rate: pool.submit(one_rate, run, rate, vmid, band_at_vmid, drivers, log) for rate in RATES}
        return vmid, {rate: job.result() for rate, job in jobs.items()}


def with_other_blocks(run):
    """Netlist with the pump as signoff gives it and every other block from its schematic."""
    text = run.netlist.read_text()
    present = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)}
    if "chargepump" not in present:
        raise BenchError(f"no chargepump in {run.netlist}")
    added = [cell for cell in CELLS if cell not in present]
    combined = run.folder / "spur_cells.spice"
    combined.write_text(text + "".join((bench.SPICE / f"{cell}.sp").read_text() for cell in added))
    run.netlist = combined
    return added


def main():
    run = bench.context(CELLS, description=__doc__)

    # The pump's own configuration has the pump as its only cell.
    if OTHER_BLOCKS in sys.argv[1:]:
        added = with_other_blocks(run)
        print(f"schematic blocks: {' '.join(added)}", file=sys.stderr)
    record = run.folder / "spur.txt"
    record.write_text("")
    writing = threading.Lock()

    def log(line):
        with writing, open(record, "a") as out:
            out.write(line + "\n")

    vmid, figures = all_rates(run, log)

    worst_rate, worst = spur.worst_rate({rate: max(values["spurs"]) for rate, values in figures.items()})
    print(f"spur_dbc = {worst:.2f}")
    print(f"spur_rate = {worst_rate}")
    # 1 when the offset search balanced the pump's charge at every rate within its reach
    print(f"balanced = {int(all(values['balanced'] for values in figures.values()))}")
    print(f"vmid_v = {vmid:.4f}")
    for rate, values in figures.items():
        print(f"# N={rate}, band {values['band']}")
        print(f"spur{rate}_dbc = {max(values['spurs']):.2f}")
        for k, value in enumerate(values["spurs"], start=1):
            print(f"spur{rate}_h{k}_dbc = {value:.2f}")
        print(f"ripple{rate}_uv = {values['amplitudes'][0] * 1e6:.3f}")
        print(f"offset{rate}_ps = {values['offset'] * 1e12:.2f}")
        print(f"balanced{rate} = {int(values['balanced'])}")
        print(f"drift{rate}_uv = {values['drift'] * 1e6:.4f}")
        print(f"charge{rate}_fc = {values['charge'] * 1e15:.4f}")
        print(f"settle{rate}_db = {values['settle_db']:.3f}")
        print(f"kvco{rate}_mhz_per_v = {values['kvco'] / 1e6:.2f}")
        print(f"vlock{rate}_v = {values['vlock']:.4f}")
        print(f"band{rate} = {values['band']}")
        print(f"varactor{rate}_ff = {values['varactor'] * 1e15:.1f}")
        print(f"pin_error{rate}_ps = {max(abs(e) for pair in values['pin_error'].values() for e in pair) * 1e12:.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, fit.FitError, spur.SpurError, BenchError, OSError) as exc:
        print(f"spur bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
