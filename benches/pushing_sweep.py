#!/usr/bin/env python3
"""Transient pushing sweep: a 10 mV sine on vdd from 0.1 to 10 MHz against the quasi-static prediction."""

import argparse
import concurrent.futures
import csv
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stophop import bench, pushing  # noqa: E402

CELLS = ["bias", "ldo", "coil", "bankdrv", "vco", "prescaler", "counter", "pfd", "chargepump", "loopfilter", "outbuf"]


def sweep_frequencies(per_decade):
    count = 2 * per_decade + 1
    return np.logspace(5, 7, count)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=5)
    parser.add_argument("--vtune", type=float, default=0.63, help="lock voltage, V")
    parser.add_argument("--per-decade", type=int, default=2)
    parser.add_argument("--periods", type=int, default=2, help="sine periods a point (three at 10 MHz)")
    parser.add_argument("--shortest", type=int, default=0, help="run only this many of the highest frequencies")
    parser.add_argument("--workers", type=int, default=1, help="sine points run at once, at most 3")
    args, _ = parser.parse_known_args()
    run = bench.context(CELLS, description=__doc__)

    started = time.time()
    measured = pushing.measure(run, args.band, args.vtune)
    print(f"# quasi-static gains, band {args.band} at {args.vtune} V, {run.corner}")
    print(f"pushing.vreg_mhz_per_v = {measured.gain_vreg / 1e6:.3f}")
    print(f"pushing.vvar_mhz_per_v = {measured.gain_vvar / 1e6:.3f}")
    print(f"pushing.vdd_mhz_per_v = {measured.gain_vdd / 1e6:.3f}")
    print(f"pushing.bias_mhz_per_v = {measured.gain_bias / 1e6:.3f}")
    print(f"pushing.measure_wall_s = {time.time() - started:.0f}", flush=True)

    # Shortest points first, so an interrupted sweep still leaves its fast end.
    frequencies = sweep_frequencies(args.per_decade)[::-1]
    if args.shortest:
        frequencies = frequencies[: args.shortest]

    def point(frequency):
        periods = 3 if frequency >= 9.9e6 else args.periods
        name = f"sweep_{frequency / 1e6:.3g}mhz".replace(".", "p")
        point_start = time.time()
        try:
            result = pushing.check_sine(run, measured, frequency, periods, name=name)
        except (bench.SimulationError, ValueError) as error:
            return frequency, periods, None, str(error), time.time() - point_start
        return frequency, periods, result, "", time.time() - point_start

    failures = 0
    table = run.folder / "pushing_sweep.csv"
    with open(table, "w", newline="") as handle, concurrent.futures.ThreadPoolExecutor(min(args.workers, 3)) as pool:
        writer = csv.writer(handle)
        writer.writerow(["frequency_mhz", "periods", "measured_khz", "predicted_khz", "ratio", "wall_s", "error"])
        for frequency, periods, result, error, wall in pool.map(point, frequencies):
            if result is None:
                failures += 1
                writer.writerow([f"{frequency / 1e6:.4g}", periods, "", "", "", f"{wall:.0f}", error])
                handle.flush()
                print(f"# {frequency / 1e6:.3g} MHz failed: {error}", file=sys.stderr, flush=True)
                continue
            deviation, predicted, ratio = result
            writer.writerow(
                [f"{frequency / 1e6:.4g}", periods, f"{deviation / 1e3:.3f}", f"{predicted / 1e3:.3f}", f"{ratio:.3f}", f"{wall:.0f}", ""]
            )
            handle.flush()
            label = f"{frequency / 1e6:.3g}".replace(".", "p")
            print(f"pushing_sweep.deviation_khz_{label}mhz = {deviation / 1e3:.3f}")
            print(f"pushing_sweep.predicted_khz_{label}mhz = {predicted / 1e3:.3f}")
            print(f"pushing_sweep.ratio_{label}mhz = {ratio:.3f}", flush=True)

    if failures:
        sys.exit(f"pushing sweep: {failures} point(s) failed, see {table}")


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, ValueError) as exc:
        sys.exit(f"pushing sweep: {exc}")
