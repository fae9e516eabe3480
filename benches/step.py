#!/usr/bin/env python3
"""3.0 to 3.1 GHz step of the whole transistor loop with the bank switched and two boost pulses."""

import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from stophop import bench, edges, lock  # noqa: E402

C1 = 54e-12
LSB = 1.6e-6
PULSE1, GAP, PULSE2 = 8, 1, 3
BEFORE = 60e-9
AFTER = 1.2e-6
TOLERANCE = 100e3


def boost_code(step_volts):
    """Code whose first pulse overshoots and second pulse returns, one current for both.

    With one current I, the first pulse moves C1 by the step plus an overshoot and the
    second takes the overshoot back, so the overshoot is the step times
    PULSE2 / (PULSE1 - PULSE2). The widths are chosen so that this overshoot also zeroes
    the phase built up over the pulses and the gap, which is the two-pulse condition.
    """
    overshoot = abs(step_volts) * PULSE2 / (PULSE1 - PULSE2)
    current = C1 * (abs(step_volts) + overshoot) / (PULSE1 * 10e-9)
    return min(255, round(current / LSB))


def main():
    run = bench.context(loop.CELLS, description=__doc__)
    log = []
    started = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        start, final = pool.map(lambda rate: loop.calibrate(run, rate, log), (30, 31))
    step_volts = final["vlock"] - start["vlock"]
    code = boost_code(step_volts)
    first, second = ("bdn", "bup") if step_volts < 0 else ("bup", "bdn")

    anchor, delay = loop.reference_delay(run, start["waves"], 0.0)
    switch = anchor + BEFORE + 1e-9
    pulse1_end = switch + PULSE1 * 10e-9
    pulse2 = pulse1_end + GAP * 10e-9
    changes = dict(a=(0, [(switch, 1)]))
    old, new = loop.band_bits(start["band"]), loop.band_bits(final["band"])
    for bit in old:
        changes[bit] = (old[bit], [(switch, new[bit])] if old[bit] != new[bit] else [])
    changes[first] = (0, [(switch, 1), (pulse1_end, 0)])
    changes[second] = (0, [(pulse2, 1), (pulse2 + PULSE2 * 10e-9, 0)])
    for bit in range(8):
        changes[f"bst{bit}"] = code >> bit & 1

    stop = switch + AFTER
    loop.simulate(run, 30, "step", "stophop pulsed rate step", start["state"], delay, stop, True, changes)
    w = loop.waves(run, "step")
    ref = edges.crossings(w["t"], w["ref"], run.vdd / 2, "rise")
    tank = edges.crossings(w["t"], w["tank"], 0.0, "rise")
    marks = ref[(ref > loop.ENABLE) & (ref < tank[-1])]
    times, frequencies = lock.cycle_frequencies(tank, marks)

    with open(run.folder / "step.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "frequency_hz", "vtune_v", "ser_v"])
        for t, f in zip(times, frequencies):
            writer.writerow([f"{t:.6e}", f"{f:.1f}",
                             f"{lock.window_mean(w['t'], w['vtune'], t, t + 10e-9):.5f}",
                             f"{lock.window_mean(w['t'], w['ser'], t, t + 10e-9):.5f}"])

    print(f"boost_code = {code}")
    print(f"step_volts = {step_volts:.4f}")
    print(f"switch_ns = {switch * 1e9:.2f}")
    try:
        settle = lock.settling_time(times, frequencies, 31 * loop.REFERENCE, TOLERANCE, switch)
        print(f"settle_us = {settle * 1e6:.3f}")
    except edges.MeasurementError as error:
        print(f"settle_us not reached in {AFTER * 1e6:.1f} us: {error}")
    (run.folder / "step.txt").write_text("\n".join(log) + f"\nwall {time.time() - started:.0f} s\n")


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError) as error:
        print(f"step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
