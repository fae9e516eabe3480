#!/usr/bin/env python3
"""Crossover and phase margin at each rate, from the corner's fitted blocks alone."""

import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stophop import bench, edges, fit, loopgain, model  # noqa: E402

# the model bench's fit, which this bench repeats without the steps, pushing and noise
CELLS = ["bias", "ldo", "coil", "bankdrv", "vco", "prescaler", "counter", "pfd", "chargepump", "loopfilter", "outbuf"]
FIT_WORKERS = 3


def main():
    started = time.time()
    run = bench.context(CELLS, description=__doc__)
    measured = fit.measure(run, workers=FIT_WORKERS)
    params = model.check(fit.params(measured))
    bands = loopgain.search_bands(params, measured.at_vmid)

    print(f"fit_r1_kohm = {params.r1 / 1e3:.3f}")
    print(f"fit_c1_pf = {params.c1 * 1e12:.3f}")
    print(f"fit_c2_pf = {params.c2 * 1e12:.3f}")
    for n in loopgain.RATES:
        vlock = model.Curve(*params.bands[bands[n]]).voltage(n * params.reference_hz)
        print(f"band_n{n} = {bands[n]}")
        print(f"lock_vtune_n{n}_v = {vlock:.4f}")
        print(f"kvco_n{n}_mhz_per_v = {model.kvco(params, vlock, bands[n]) / 1e6:.1f}")
    for row in loopgain.loop_figures(params, bands, measured.at_vmid):
        print(f"# N={row['n']} band {row['band']} {row['where']} vtune {row['vtune']:.4f} V")
        print(f"bandwidth_mhz = {row['bandwidth'] / 1e6:.4f}")
        print(f"phase_margin_deg = {row['margin']:.2f}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_wall_s = {time.time() - started:.0f}")
    print(f"cpu of every child process {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, fit.FitError, edges.MeasurementError, model.ParameterError, OSError,
            ValueError) as error:
        print(f"margin bench failed: {error}", file=sys.stderr)
        sys.exit(1)
