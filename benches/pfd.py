#!/usr/bin/env python3
"""PFD bench: reset delay with coincident edges and the flip point of the early sampler."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from stophop import bench, edges  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 1e-9
EDGE = 50e-12
DIV_HIGH = 3e-9
SAMPLE_DELAY = 4e-9
SETTLE_CYCLES = 3
# The arbiter balances exactly at zero phase, so no sampled phase sits on zero.
COARSE_PS = [-40, -20, -10, -5, -2.2, -0.6, 1.0, 2.2, 5, 10, 20, 40]
FINE_STEPS = 7

# Loads: the pump's steering switch gates, and about 10 fF of logic input on early.
LOADS = """
XLup sw up sw vdd sg13_lv_pmos w=8u l=0.13u ng=2
XLupb sw upb sw vdd sg13_lv_pmos w=8u l=0.13u ng=2
XLdn sw dn sw 0 sg13_lv_nmos w=4u l=0.13u ng=1
XLdnb sw dnb sw 0 sg13_lv_nmos w=4u l=0.13u ng=1
Vsw sw 0 0.55
Cearly early 0 10f
"""


def clock_pwl(rises, vdd):
    """Trapezoids with 50 ps edges centred on each rise time, each high for its own time."""
    points = [(0.0, 0.0)]
    for rise, high in rises:
        for time, level in (
            (rise - EDGE / 2, 0.0),
            (rise + EDGE / 2, vdd),
            (rise + high - EDGE / 2, vdd),
            (rise + high + EDGE / 2, 0.0),
        ):
            points.append((time, level))
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def deck(run, offsets, name):
    """One run: a ref edge every period, div offset from it by offsets[k] in cycle k."""
    ref = [(FIRST_EDGE + k * PERIOD, PERIOD / 2) for k in range(len(offsets))]
    div = [(FIRST_EDGE + k * PERIOD + offset, DIV_HIGH) for k, offset in enumerate(offsets)]
    stop = FIRST_EDGE + (len(offsets) - 1) * PERIOD + SAMPLE_DELAY + 1e-9
    body = f"""
.option method=trap
Vdd vdd 0 {run.vdd}
Vref refs 0 pwl({clock_pwl(ref, run.vdd)})
Rref refs ref 100
Vdiv divs 0 pwl({clock_pwl(div, run.vdd)})
Rdiv divs div 100
Xpfd vdd 0 ref div up upb dn dnb early pfd
{LOADS}
.control
tran 1p {stop:.6e} 0 10p
wrdata {name}.txt v(ref) v(div) v(up) v(dn) v(early)
.endc
"""
    return run.deck(f"pfd {name}", body)


def simulate(run, offsets, name):
    bench.ngspice(run, name, deck(run, offsets, name))
    time, waves = bench.read_table(run.folder / f"{name}.txt", 5)

    # ngspice can write a breakpoint twice; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    return (time[keep], *(wave[keep] for wave in waves))


def sampler_points(run, time, ref, div, early, count):
    """(div minus ref phase in ps, early level) for each cycle, phases read at the pins."""
    half = run.vdd / 2
    ref_rises = edges.crossings(time, ref, half, "rise")
    div_rises = edges.crossings(time, div, half, "rise")
    if ref_rises.size != count or div_rises.size != count:
        raise edges.MeasurementError(
            f"expected {count} edges, got {ref_rises.size} on ref and {div_rises.size} on div"
        )
    points = []
    for ref_edge, div_edge in zip(ref_rises, div_rises):
        level = float(np.interp(ref_edge + SAMPLE_DELAY, time, early))
        points.append(((div_edge - ref_edge) * 1e12, level))
    return points


def main():
    run = bench.context(["pfd"], description=__doc__)
    half = run.vdd / 2

    # coarse run: aligned cycles first, for the reset delay
    offsets = [0.0] * SETTLE_CYCLES + [ps * 1e-12 for ps in COARSE_PS]
    time, ref, div, up, dn, early = simulate(run, offsets, "pfd_coarse")
    start = FIRST_EDGE + (SETTLE_CYCLES - 1) * PERIOD - 0.5e-9
    widths = [edges.pulse_width(time, wave, half, after=start) for wave in (up, dn)]
    reset_delay = edges.smallest(widths, "pulse width")
    points = sampler_points(run, time, ref, div, early, len(offsets))[SETTLE_CYCLES:]
    coarse = edges.flip_point(points, half)

    # fine run across the bracket that holds the flip
    phases = sorted(phase for phase, _ in points)
    low = max(phase for phase in phases if phase < coarse)
    high = min(phase for phase in phases if phase > coarse)
    step = (high - low) / FINE_STEPS
    fine_ps = [low + k * step for k in range(FINE_STEPS + 1)]
    offsets = [0.0] + [ps * 1e-12 for ps in fine_ps]
    time, ref, div, up, dn, early = simulate(run, offsets, "pfd_fine")
    points = sampler_points(run, time, ref, div, early, len(offsets))[1:]
    flip = edges.flip_point(points, half)

    print(f"reset_delay_ps = {reset_delay * 1e12:.1f}")
    print(f"up_width_ps = {widths[0] * 1e12:.1f}")
    print(f"dn_width_ps = {widths[1] * 1e12:.1f}")
    print(f"early_flip_ps = {flip:.2f}")
    print(f"early_offset_ps = {abs(flip):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, OSError) as exc:
        print(f"pfd bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
