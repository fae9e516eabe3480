#!/usr/bin/env python3
"""Phase that the oscillator's bank switch adds, both directions between the two step bands."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stophop import bankstep, bench  # noqa: E402
from stophop.cosim import DRIVERS  # noqa: E402
from stophop.edges import MeasurementError, crossings  # noqa: E402

CELLS = bankstep.CELLS
RATES = {30: 3.0e9, 31: 3.1e9}
SOURCE_OHMS = bankstep.SOURCE_OHMS

# band runs: 20 cycles from the 8th rising crossing, read as the vco bench does
BAND_STOP_S = 12e-9
BAND_STEP_S = 5e-12
FIRST_RISE = 8
CYCLES = 20
CURVE = (0.30, 0.40, 0.50, 0.60, 0.70, 0.80)
# vtune held at a point of the curve through the filter from vcp
HOLD_OHMS = 10e3

# The switch comes after the tank's start-up, and the run holds the 20 ns
# window and a settled tail of 10 ns after it.
SWITCH_S = 30e-9
STOP_S = 65e-9


def band_deck_body(vdd, cases, preset):
    """The oscillator with its supply, bias and loads, one held run for each (band, vtune) case.

    With preset the filter holds vtune at the bias's own vmid as the band search
    does, and the cases' vtune is ignored. Otherwise a bench source drives vcp
    through HOLD_OHMS, so the filter sits at the case's vtune.
    """
    if not cases:
        raise MeasurementError("no band runs")
    text = [DRIVERS, f"Vdd vdd 0 {vdd}", f"Vbench vbench 0 {vdd}",
            *bankstep.OSCILLATOR]
    held = {"preset": vdd if preset else 0.0, "b0": 0.0, "b1": 0.0, "b2": 0.0}
    for name, level in held.items():
        text.append(f"V{name} {name}_src 0 {level}")
        text.append(f"R{name} {name}_src {name}_in {SOURCE_OHMS}")
        text.append(f"Xdrive_{name} vbench 0 {name}_in {name} driver")
    if not preset:
        text.append(f"Vhold hold 0 {cases[0][1]:.4f}\nRhold hold vcp {HOLD_OHMS:.0f}")
    text.append(".ic v(outp)=1.05 v(outn)=0.85")
    text.append(".option method=trap klu")

    control = [".control", "set wr_singlescale"]
    for index, (band, vtune) in enumerate(cases):
        for bit, level in bankstep.band_bits(band).items():
            control.append(f"alter v{bit} dc = {level * vdd}")
        if not preset:
            if not 0.0 < vtune < vdd:
                raise MeasurementError(f"vtune {vtune!r} V lies outside the supply")
            control.append(f"alter vhold dc = {vtune:.4f}")
        control.append(f"tran 1p {BAND_STOP_S:.3e} 0 {BAND_STEP_S:.1e}")
        control.append(f"wrdata band{index}.dat v(outp)-v(outn) v(vtune)")
        control.append("destroy all")
    control += ["rusage time", ".endc"]
    return "\n".join(text + control)


def band_point(path):
    """Frequency and mean vtune of one held band run (a band*.dat)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasurementError(f"{path}: {exc}") from exc
    if data.shape[1] != 3 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: {data.shape} is no band run")
    time, tank, vtune = data[:, 0], data[:, 1], data[:, 2]
    edges = crossings(time, tank, 0.0, "rise")
    if edges.size < FIRST_RISE + CYCLES + 1 or np.ptp(tank[time > time[-1] / 2]) < 0.2:
        raise MeasurementError(f"{path}: the tank does not oscillate")
    start, stop = edges[FIRST_RISE], edges[FIRST_RISE + CYCLES]
    inside = (time >= start) & (time <= stop)
    return CYCLES / (stop - start), float(np.trapezoid(vtune[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def nearest_bands(at_vmid, rates=RATES):
    """Each rate's band, the one whose frequency at vmid is nearest the rate's target."""
    if sorted(at_vmid) != list(range(8)):
        raise MeasurementError(f"band frequencies for {sorted(at_vmid)}, need all eight")
    return {rate: min(at_vmid, key=lambda band: abs(at_vmid[band] - target)) for rate, target in rates.items()}


def lock_voltage(points, target):
    """vtune at which a band's curve of (vtune, frequency) points crosses target, linear between points."""
    points = sorted(points)
    if len(points) < 2:
        raise MeasurementError("a curve needs two points")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if not f1 > f0:
            raise MeasurementError(f"the curve does not rise between {v0:.3f} and {v1:.3f} V")
        if f0 <= target <= f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    raise MeasurementError(f"{target / 1e9:.4f} GHz lies outside the curve "
                           f"({points[0][1] / 1e9:.4f} to {points[-1][1] / 1e9:.4f} GHz)")


def run_bands(run, name, cases, preset):
    for stale in run.folder.glob("band*.dat"):
        stale.unlink()
    bench.ngspice(run, name, run.deck(f"stophop bank bands, {name}", band_deck_body(run.vdd, cases, preset)))
    found = []
    for index in range(len(cases)):
        path = run.folder / f"band{index}.dat"
        target = run.folder / f"{name}_{index}.dat"
        if not path.is_file():
            raise MeasurementError(f"{name}: no {path.name}")
        path.rename(target)
        found.append(band_point(target))
    return found


def pair(run, jobs):
    """Band decks two at a time, each its own folder so that their data files stay apart."""
    def one(job):
        name, cases, preset = job
        folder = run.folder / name
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text((run.folder / ".spiceinit").read_text())
        return run_bands(bench.Run(folder.resolve(), run.header.resolve(), run.netlist.resolve(), run.corner, run.vdd,
                                   run.temp),
                         name, cases, preset)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, jobs))


def step(run, name, ser, band_from, band_to):
    """Phase and 1 ns offset of one bank switch, from a run started at ser on the filter."""
    body = bankstep.deck_body(run.vdd, ser, band_from, band_to, switch=SWITCH_S, stop=STOP_S)
    body = body.replace("bankstep.dat", f"{name}.dat")
    bench.ngspice(run, name, run.deck(f"stophop bank switch, band {band_from} to band {band_to}", body))
    time, tank, bits, _ = bankstep.read(run.folder / f"{name}.dat")
    return bankstep.kick(time, tank, bankstep.switch_time(time, bits, run.vdd))


def main():
    run = bench.context(CELLS, description=__doc__)
    run.folder.mkdir(parents=True, exist_ok=True)

    # every band at vmid, as the search sees it
    codes = list(range(8))
    halves = [("vmid_low", [(band, 0.0) for band in codes[:4]], True),
              ("vmid_high", [(band, 0.0) for band in codes[4:]], True)]
    at_vmid = dict(zip(codes, [frequency for half in pair(run, halves) for frequency, _ in half]))
    bands = nearest_bands(at_vmid)
    for band in codes:
        print(f"band {band} at vmid {at_vmid[band] / 1e9:.4f} GHz", file=sys.stderr)

    # the two bands' curves and each rate's lock voltage
    curves = pair(run, [(f"curve_{rate}", [(bands[rate], vtune) for vtune in CURVE], False) for rate in RATES])
    vlock = {}
    for (rate, target), curve in zip(RATES.items(), curves):
        vlock[rate] = lock_voltage([(vtune, frequency) for frequency, vtune in curve], target)
        print(f"band_{rate} = {bands[rate]}")
        print(f"vlock_{rate}_v = {vlock[rate]:.4f}")

    # both switches at the old rate's lock voltage
    with ThreadPoolExecutor(max_workers=2) as pool:
        up = pool.submit(step, run, "switch_up", vlock[30], bands[30], bands[31])
        down = pool.submit(step, run, "switch_down", vlock[31], bands[31], bands[30])
        results = {"up": up.result(), "down": down.result()}

    for direction, (phase, offset, settled) in results.items():
        print(f"kick_{direction}_ps = {phase * 1e12:.2f}")
        print(f"offset_1ns_{direction}_mhz = {offset / 1e6:.2f}")
        print(f"settled_{direction}_ghz = {settled / 1e9:.5f}")
    print(f"kick_ps = {bankstep.worst(phase * 1e12 for phase, _, _ in results.values()):.2f}")
    print(f"offset_1ns_mhz = {bankstep.worst(offset / 1e6 for _, offset, _ in results.values()):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.SimulationError, MeasurementError, ValueError) as exc:
        sys.exit(f"bank bench: {exc}")
