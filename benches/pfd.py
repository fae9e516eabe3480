#!/usr/bin/env python3
"""PFD bench: reset delay, the early sampler's flip point, and the static phase offset of PFD, pump and filter in lock."""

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

# lock run: PFD, pump and filter at a fixed phase error per group of cycles
LOCK_PHASES_PS = [-20, -10, 0, 10, 20, 30]
LOCK_SETTLE = 4
LOCK_GROUP = 6
LOCK_COUNTED = 3
LOCK_VCP = 0.55
LOCK_CELLS = ["pfd", "chargepump", "loopfilter", "bias"]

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


def pin_edges(run, time, ref, div, count):
    """Rising edges of ref and div at the PFD pins, exactly count of each."""
    half = run.vdd / 2
    ref_rises = edges.crossings(time, ref, half, "rise")
    div_rises = edges.crossings(time, div, half, "rise")
    if ref_rises.size != count or div_rises.size != count:
        raise edges.MeasurementError(
            f"expected {count} edges, got {ref_rises.size} on ref and {div_rises.size} on div"
        )
    return ref_rises, div_rises


def sampler_points(run, time, ref, div, early, count):
    """(div minus ref phase in ps, early level) for each cycle, phases read at the pins."""
    points = []
    for ref_edge, div_edge in zip(*pin_edges(run, time, ref, div, count)):
        level = float(np.interp(ref_edge + SAMPLE_DELAY, time, early))
        points.append(((div_edge - ref_edge) * 1e12, level))
    return points


def lock_deck(run, offsets, name):
    """PFD into pump into filter, with 0 V ammeters between pump and filter on vcp and ser."""
    ref = [(FIRST_EDGE + k * PERIOD, PERIOD / 2) for k in range(len(offsets))]
    div = [(FIRST_EDGE + k * PERIOD + offset, DIV_HIGH) for k, offset in enumerate(offsets)]
    stop = FIRST_EDGE + len(offsets) * PERIOD - 1e-9
    vdd = run.vdd
    controls = dict(en=1, icp0=1, icp1=0, bup=0, bdn=0, preset=0, **{f"bst{k}": 0 for k in range(8)})
    sources = "\n".join(f"V{pin} {pin}_src 0 {vdd if level else 0}\nR{pin} {pin}_src {pin} 1k"
                         for pin, level in controls.items())
    body = f"""
.option method=trap
Vdd vdd 0 {vdd}
Vref refs 0 pwl({clock_pwl(ref, vdd)})
Rref refs ref 100
Vdiv divs 0 pwl({clock_pwl(div, vdd)})
Rdiv divs div 100
{sources}
Xbias vdd 0 iref iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias
XDldo iref_ldo iref_ldo 0 0 sg13_lv_nmos w=2u l=1u
XDvco iref_vco iref_vco 0 0 sg13_lv_nmos w=2u l=1u
XDdiv iref_div iref_div 0 0 sg13_lv_nmos w=2u l=1u
XDbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=2u l=1u
Xpfd vdd 0 ref div up upb dn dnb early pfd
Cearly early 0 10f
Xcp vdd 0 up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 iref vcpp serp chargepump
Vamv vcpp vcp 0
Vams serp ser 0
Xlf vcp ser vtune 0 preset vmid loopfilter
Cvar vtune 0 0.6p
.ic v(vcp)={LOCK_VCP} v(ser)={LOCK_VCP} v(vtune)={LOCK_VCP}
.control
tran 1p {stop:.6e} 0 5p
wrdata {name}.txt v(ref) v(div) i(Vamv) i(Vams)
.endc
"""
    return run.deck(f"pfd pump filter {name}", body)


def cycle_charges(time, ref, current, vdd, count):
    """Charge in C delivered in each reference cycle, from 2 ns before one ref edge to 2 ns before the next."""
    rises = edges.crossings(time, ref, vdd / 2, "rise")
    if rises.size != count:
        raise edges.MeasurementError(f"expected {count} ref edges, got {rises.size}")
    marks = list(rises - 2e-9) + [rises[-1] + PERIOD - 2e-9]
    if marks[-1] > time[-1]:
        raise edges.MeasurementError("the run ends before the last cycle")
    total = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    at = np.interp(marks, time, total)
    return np.diff(at)


def static_offset(phases_ps, charges_fc, slope_range=(0.02, 1.0)):
    """Phase (div minus ref, ps) where the net charge per cycle is zero, by a straight-line fit.

    The charge must rise with the phase error (a late div gives net up charge), at a
    slope in fC per ps inside slope_range, which brackets 50 to 200 uA of pump current.
    """
    phases = np.asarray(phases_ps, dtype=float)
    charges = np.asarray(charges_fc, dtype=float)
    if phases.shape != charges.shape or phases.ndim != 1 or phases.size < 3:
        raise edges.MeasurementError("need three or more (phase, charge) points of equal length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise edges.MeasurementError("phases or charges are not finite")
    if np.ptp(phases) <= 0:
        raise edges.MeasurementError("the phases do not spread")
    slope, intercept = np.polyfit(phases, charges, 1)
    if not slope_range[0] <= slope <= slope_range[1]:
        raise edges.MeasurementError(f"charge slope {slope:.4f} fC/ps is outside {slope_range}")
    offset = -intercept / slope
    if not phases.min() <= offset <= phases.max():
        raise edges.MeasurementError(f"zero charge at {offset:.1f} ps lies outside the phases run")
    return float(offset), float(slope)


def lock_offset(run):
    """Static offset in ps and the charge slope in fC/ps, from one run of PFD, pump and filter."""
    offsets = [0.0] * LOCK_SETTLE
    for phase in LOCK_PHASES_PS:
        offsets += [phase * 1e-12] * LOCK_GROUP
    name = "pfd_lock"
    bench.ngspice(run, name, lock_deck(run, offsets, name))
    time, (ref, div, ivcp, iser) = bench.read_table(run.folder / f"{name}.txt", 4)
    keep = np.append(np.diff(time) > 0, True)
    time, ref, div, ivcp, iser = time[keep], ref[keep], div[keep], ivcp[keep], iser[keep]
    charges = cycle_charges(time, ref, ivcp + iser, run.vdd, len(offsets))
    ref_rises, div_rises = pin_edges(run, time, ref, div, len(offsets))
    points = (div_rises - ref_rises) * 1e12
    phases, totals = [], []
    for group in range(len(LOCK_PHASES_PS)):
        last = LOCK_SETTLE + (group + 1) * LOCK_GROUP
        counted = range(last - LOCK_COUNTED, last)
        phases.append(np.mean([points[k] for k in counted]))
        totals.append(np.mean([charges[k] for k in counted]) * 1e15)
    with open(run.folder / "pfd_lock.csv", "w") as out:
        out.write("phase_ps,charge_fc\n")
        out.writelines(f"{p:.3f},{q:.5f}\n" for p, q in zip(phases, totals))
    return static_offset(phases, totals)


def main():
    run = bench.context(LOCK_CELLS, description=__doc__)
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

    # PFD, pump and filter in lock
    offset, slope = lock_offset(run)
    print(f"static_offset_ps = {offset:.2f}")
    print(f"charge_slope_fc_per_ps = {slope:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, OSError) as exc:
        print(f"pfd bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
