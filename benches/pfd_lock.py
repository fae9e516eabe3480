#!/usr/bin/env python3
"""PFD, pump and filter in lock: the static phase offset where the net charge per cycle is zero."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from stophop import bench, cosim, edges  # noqa: E402
from stophop import slip  # noqa: E402
from stophop.slip import clock_pwl  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 1e-9
DIV_HIGH = 3e-9

LOCK_PHASES_PS = [-20, -10, 0, 10, 20, 30]
LOCK_SETTLE = 4
LOCK_GROUP = 6
LOCK_COUNTED = 3
LOCK_VCP = 0.55
LOCK_CELLS = ["pfd", "chargepump", "loopfilter", "bias"]


def lock_deck(run, offsets, name):
    """PFD into pump into filter, with 0 V ammeters between pump and filter on vcp and ser."""
    ref = [FIRST_EDGE + k * PERIOD for k in range(len(offsets))]
    div = [FIRST_EDGE + k * PERIOD + offset for k, offset in enumerate(offsets)]
    stop = FIRST_EDGE + len(offsets) * PERIOD - 1e-9
    vdd = run.vdd
    controls = dict(en=1, icp0=1, icp1=0, bup=0, bdn=0, preset=0, **{f"bst{k}": 0 for k in range(8)})
    sources = "\n".join(f"V{pin} {pin}_src 0 {vdd if level else 0}\nR{pin} {pin}_src {pin} 1k"
                         for pin, level in controls.items())
    body = f"""
.option method=trap
Vdd vdd 0 {vdd}
Vref refs 0 pwl({clock_pwl(ref, PERIOD / 2, vdd)})
Rref refs ref 100
Vdiv divs 0 pwl({clock_pwl(div, DIV_HIGH, vdd)})
Rdiv divs div 100
{sources}
{cosim.BIAS_LOADS.strip()}
Xpfd vdd 0 ref div en up upb dn dnb early pfd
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
    ref_rises, div_rises = slip.pin_edges(run, time, ref, div, len(offsets))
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
    offset, slope = lock_offset(run)
    print(f"static_offset_ps = {offset:.2f}")
    print(f"charge_slope_fc_per_ps = {slope:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, OSError) as exc:
        print(f"pfd lock bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
