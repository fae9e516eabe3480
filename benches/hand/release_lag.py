#!/usr/bin/env python3
"""Closed loop released near lock with div just behind the ref edge, en after ref's rising or falling edge."""

import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

import loop  # noqa: E402
from stophop import bench, cosim, edges, lock, slip  # noqa: E402

PERIOD = 1 / loop.REFERENCE
CYCLES = 50
MARKS = (30, 50)
FIRST_EDGES = 5
NET_CYCLES = 3
WINDOW = 100e-9

# en after the ref edge R at the sources, one logic delay after ref's rising or falling edge
LOGIC = cosim.SENSE_DELAY + cosim.LOGIC_DELAY
TIMINGS = {"rise": LOGIC, "fall": PERIOD / 2 + LOGIC}
LAGS = (0.2e-9, 0.6e-9)

# body() gives each source's delay at the start of its ramp, 50 ps on ref and
# 100 ps on en, so both are shifted to line up the ramps' midpoints.
REF_HALF_EDGE = 25e-12
EN_HALF_EDGE = 50e-12

# body() reads loop.ENABLE, so each deck is written under this lock and the
# held runs keep the bench's own enable.
HELD_ENABLE = loop.ENABLE
ENABLE_LOCK = threading.Lock()

def placement(run, held, timing, lag):
    """R at the pins, the ref pulse delay, en's source delay and the stop, from a div edge of the held run."""
    w = held["waves"]
    div = edges.crossings(w["t"], w["div"], run.vdd / 2, "rise")
    ref = edges.crossings(w["t"], w["ref"], run.vdd / 2, "rise")
    path = ref[0] - 1e-9
    anchor = div[div > HELD_ENABLE][0]
    released = anchor - lag
    start = released - path
    delay = start % PERIOD
    if delay < 0.5e-9:
        delay += PERIOD
    enable = start + REF_HALF_EDGE + TIMINGS[timing] - EN_HALF_EDGE
    stop = released + CYCLES * PERIOD + PERIOD / 2 + 0.5e-9
    return dict(anchor=anchor, released=released, delay=delay, enable=enable, stop=stop)


def simulate(run, rate, name, calibration, top, where):
    with ENABLE_LOCK:
        loop.ENABLE = where["enable"]
        try:
            deck = loop.body(run, rate, calibration["state"], where["delay"], where["stop"], True, f"{name}.dat",
                             loop.band_bits(calibration["band"]), top=top)
        finally:
            loop.ENABLE = HELD_ENABLE
    deck = deck.replace("rusage time", f"wrdata {name}_en.dat v(en)\nrusage time")
    output = bench.ngspice(run, name, run.deck(f"stophop release N={rate}", deck))
    loop.CPU[name] = bench.analysis_seconds(output)


def near_way(ref, div, after):
    """Each ref edge after `after`, the index of its nearest div edge and div minus ref within half a period.

    lock.phase_errors refuses a ref edge whose nearest div edge lies more than half
    a period away, which a slipping loop gives, so such an error is wrapped by one
    period here and the slip is read from the jump.
    """
    ref = ref[ref >= after]
    later = np.clip(np.searchsorted(div, ref), 1, div.size - 1)
    paired = np.where(np.abs(div[later] - ref) < np.abs(div[later - 1] - ref), later, later - 1)
    errors = div[paired] - ref
    return ref, paired, errors - PERIOD * np.round(errors / PERIOD)


def nearest(times, moment):
    return float(times[np.argmin(np.abs(times - moment))])


def measure(run, rate, name, top, where):
    w = loop.waves(run, name, top)
    t, (en,) = bench.read_table(run.folder / f"{name}_en.dat", 1)
    half = run.vdd / 2
    releases = edges.crossings(t, en, half, "rise")
    if releases.size != 1:
        raise edges.MeasurementError(f"{name}: en rose {releases.size} times")
    release = float(releases[0])
    ref = edges.crossings(w["t"], w["ref"], half, "rise")
    div = edges.crossings(w["t"], w["div"], half, "rise")
    first_ref = nearest(ref, where["released"])
    first_div = nearest(div, where["anchor"])

    times, paired, errors = near_way(ref, div, release)
    if times.size < CYCLES:
        raise edges.MeasurementError(f"{name}: {times.size} ref edges after en, expected {CYCLES}")
    jumps = np.nonzero(np.abs(np.diff(errors)) > PERIOD / 2)[0]
    counts = np.diff(paired)
    miscounts = np.nonzero(counts != 1)[0]
    with open(run.folder / f"phase_{name}.csv", "w") as out:
        out.write("time_s,phase_error_s\n")
        out.writelines(f"{moment:.6e},{error:.6e}\n" for moment, error in zip(times, errors))

    marks = {}
    for cycles in MARKS:
        moment = times[cycles - 1]
        frequency = cosim.mean_frequency(w, moment - WINDOW, moment)
        marks[cycles] = (errors[cycles - 1], lock.ppm(frequency, rate * loop.REFERENCE))

    # up minus dn per cycle as the PFD bench reads a release
    keep = np.append(np.diff(w["t"]) > 0, True)
    pins = slip.Release(release, ref, div, w["t"][keep], w["up"][keep], w["dn"][keep], np.zeros(np.count_nonzero(keep)),
                        bool(np.interp(release, w["t"], w["ref"]) > half),
                        bool(np.interp(release, w["t"], w["div"]) > half))
    nets, _ = slip.release_cycles(pins, run.vdd)
    return dict(en_after_ref=release - first_ref, div_after_ref=first_div - first_ref, first=errors[:FIRST_EDGES],
                jumps=[(k + 2, errors[k + 1] - errors[k]) for k in jumps],
                miscounts=[(k + 2, int(counts[k])) for k in miscounts], marks=marks, nets=nets[:NET_CYCLES])


def case(run, rate, calibration, top, held, timing, lag):
    name = f"release{rate}_{timing}_{lag * 1e12:.0f}ps"
    where = placement(run, held, timing, lag)
    simulate(run, rate, name, calibration, top, where)
    return measure(run, rate, name, top, where)


def report(rate, timing, lag, found):
    print(f"# N={rate}, en after the {'rising' if timing == 'rise' else 'falling'} ref edge, "
          f"div {lag * 1e9:.1f} ns behind R")
    if isinstance(found, Exception):
        print(f"  failed: {type(found).__name__}: {found}")
        return
    print(f"  at the pins: en {found['en_after_ref'] * 1e12:.0f} ps and div {found['div_after_ref'] * 1e12:.0f} ps "
          "after R")
    print("  phase error at the first 5 ref edges after en, ps: "
          + " ".join(f"{error * 1e12:.1f}" for error in found["first"]))
    slipped = found["jumps"] or found["miscounts"]
    text = "yes" if slipped else "no"
    if found["jumps"]:
        text += ", phase jumps at ref edges " + ", ".join(f"{k} ({step * 1e9:+.2f} ns)" for k, step in found["jumps"])
    if found["miscounts"]:
        text += ", div edges per ref cycle " + ", ".join(f"{count} at ref edge {k}" for k, count in found["miscounts"])
    print(f"  slipped: {text}")
    for cycles, (error, ppm) in found["marks"].items():
        print(f"  after {cycles} cycles: phase error {error * 1e12:.1f} ps, frequency error {ppm:.1f} ppm")
    print("  up minus dn of the first 3 cycles, ns: " + " ".join(f"{net * 1e9:.3f}" for net in found["nets"]))


def main():
    run = bench.context(loop.CELLS, description=__doc__)
    wall = time.time()

    # calibration and block runs
    with ThreadPoolExecutor(max_workers=3) as pool:
        blocks = pool.submit(loop.block_measurements, run)
        calibrations = dict(zip(loop.RATES, pool.map(lambda rate: loop.calibrate_rate(run, rate), loop.RATES)))
        blocks = blocks.result()

    # behavioural held runs from the lock voltage
    tops, starts = {}, {}
    for rate, calibration in calibrations.items():
        vlock = calibration["vlock"]
        tops[rate] = loop.behavioural_top(blocks, [calibration])
        starts[rate] = dict(calibration, state=dict(vcp=vlock, ser=vlock, vtune=vlock))
    with ThreadPoolExecutor(max_workers=2) as pool:
        helds = dict(zip(loop.RATES, pool.map(
            lambda rate: loop.free_run(run, rate, starts[rate]["band"], starts[rate]["state"], "behave", tops[rate]),
            loop.RATES)))

    # closed loop runs
    cases = [(rate, timing, lag) for lag in LAGS for rate in loop.RATES for timing in TIMINGS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {key: pool.submit(case, run, key[0], starts[key[0]], tops[key[0]], helds[key[0]], *key[1:])
                   for key in cases}
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (bench.SimulationError, edges.MeasurementError) as error:
                results[key] = error

    netlist = os.environ.get("SIGNOFF_NETLIST") or "spice/chargepump.sp (schematic)"
    print(f"# {run.corner}, behavioural oscillator and divider, charge pump from {netlist}")
    for rate, calibration in calibrations.items():
        print(f"# N={rate}: band {calibration['band']}, lock voltage {calibration['vlock']:.4f} V")
    for key in sorted(results, key=lambda key: (key[2], key[0], key[1] != "rise")):
        report(*key, results[key])

    print("# ngspice analysis time, s: "
          + ", ".join(f"{name} {seconds:.0f}" for name, seconds in sorted(loop.CPU.items())))
    print(f"# cpu of every child process {loop.children_cpu():.0f} s, wall {time.time() - wall:.0f} s")
    if any(isinstance(found, Exception) for found in results.values()):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, loop.fit.FitError) as error:
        print(f"release study failed: {error}", file=sys.stderr)
        sys.exit(1)
