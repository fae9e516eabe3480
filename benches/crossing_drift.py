#!/usr/bin/env python3
"""VCO bands at both ends of the temperature range: the range at the corner's own temperature, and the lock
voltage of each rate with the bank code found at one end and held at the other."""

import csv
from concurrent.futures import ThreadPoolExecutor
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from stophop import bench  # noqa: E402
from stophop.lock import MeasurementError, lock_voltage  # noqa: E402
import vco  # noqa: E402

TEMPS = (-40, 105)
RATES = {30: 3.0e9, 31: 3.1e9}
WINDOW = (0.30, 0.80)

# vmid is an rppd divider of the supply, 0.55 V at 1.2 V
VMID_SHARE = 0.55 / 1.2


def header_at(text, temp):
    """The corner's header with its temperature replaced; exactly one .temp line must be there."""
    pattern = re.compile(r"^\s*\.temp\s+\S+\s*$", re.I | re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"expected one .temp line in the header, found {len(found)}")
    return pattern.sub(f".temp {temp:g}", text)


def search_band(curves, vmid, target):
    """The band whose frequency at vmid is nearest target, as the band search picks it.

    curves maps band code to (vtune list, frequency list).
    """
    if not curves:
        raise MeasurementError("no tuning curves")
    at_vmid = {}
    for code, (volts, freqs) in curves.items():
        if len(volts) != len(freqs) or len(volts) < 2:
            raise MeasurementError(f"band {code}: tuning curve needs two or more equal-length columns")
        at_vmid[code] = frequency_at(volts, freqs, vmid)
    return min(at_vmid, key=lambda code: abs(at_vmid[code] - target))


def frequency_at(volts, freqs, vtune):
    """Frequency of a rising tuning curve at vtune, by the two nearest points."""
    points = sorted(zip(map(float, volts), map(float, freqs)))
    v = [p[0] for p in points]
    f = [p[1] for p in points]
    if any(b <= a for a, b in zip(f, f[1:])):
        raise MeasurementError("frequency does not rise with vtune")
    order = sorted(range(len(v)), key=lambda k: abs(v[k] - vtune))[:2]
    (v0, f0), (v1, f1) = ((v[k], f[k]) for k in order)
    return f0 + (vtune - v0) * (f1 - f0) / (v1 - v0)


def held_cases(curves_by_temp, vmid):
    """One row per rate, search temperature and lock temperature: the band and its lock voltage."""
    temps = sorted(curves_by_temp)
    if len(temps) != 2:
        raise MeasurementError(f"need curves at two temperatures, got {len(temps)}")
    cases = []
    for rate, target in RATES.items():
        for found in temps:
            band = search_band(curves_by_temp[found], vmid, target)
            for held in temps:
                volts, freqs = curves_by_temp[held][band]
                vlock = lock_voltage(list(zip(volts, freqs)), target)
                cases.append(dict(rate=rate, found=found, held=held, band=band, vlock=vlock))
    return cases


def corner_curves(curves_by_temp, temp):
    """Each band's frequencies at the corner's own temperature, as the vco bench measures them there."""
    if temp not in curves_by_temp:
        raise MeasurementError(f"no tuning curves at the corner's {temp:g} C")
    return [freqs for _, freqs in curves_by_temp[temp].values()]


def extremes(cases):
    """Lowest and highest lock voltage over the cases."""
    if not cases:
        raise MeasurementError("no cases")
    volts = [case["vlock"] for case in cases]
    return min(volts), max(volts)


def main():
    run = bench.context(["vco", "coil", "prescaler", "outbuf"], description=__doc__)
    load_text = vco.loads(run.netlist.read_text())
    base = run.header.read_text()

    # The corner's own temperature is one end of the range at every crossing, so
    # its bands also give the vco bench's figures there.
    curves_by_temp = {}
    for temp in sorted(set(TEMPS) | {run.temp}):
        header = run.folder / f"header_{temp:+g}.spice"
        header.write_text(header_at(base, temp))
        at_temp = bench.Run(run.folder, header, run.netlist, run.corner, run.vdd, temp)

        # Bands run side by side, as in the vco bench. One band after another at
        # nice 10 under a loaded CI took 90 minutes of wall time for 400 s of CPU.
        with ThreadPoolExecutor(max_workers=vco.WORKERS) as pool:
            measured = list(pool.map(lambda code: vco.measure_band(at_temp, code, load_text), range(8)))
        curves = {}
        for code, freqs in enumerate(measured):
            curves[code] = (list(vco.VTUNE), freqs)
            (run.folder / f"vco_band{code}.log").rename(run.folder / f"vco_band{code}_{temp:+g}.log")
        curves_by_temp[temp] = curves

    vmid = VMID_SHARE * run.vdd
    cases = held_cases({temp: curves_by_temp[temp] for temp in TEMPS}, vmid)
    own = corner_curves(curves_by_temp, run.temp)

    with open(run.folder / "drift_cases.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["rate", "search_temp", "held_temp", "band", "vlock_v"])
        for case in cases:
            writer.writerow([case["rate"], case["found"], case["held"], case["band"], f"{case['vlock']:.4f}"])

    for case in cases:
        found = "cold" if case["found"] < 0 else "hot"
        held = "cold" if case["held"] < 0 else "hot"
        print(f"vlock_{case['rate']}_{found}_{held}_v = {case['vlock']:.4f}")
        if found == held:
            print(f"band_{case['rate']}_{found} = {case['band']}")
    low, high = extremes(cases)
    print(f"vlock_low_v = {low:.4f}")
    print(f"vlock_high_v = {high:.4f}")
    vco.print_coverage(own)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, MeasurementError, ValueError, OSError) as exc:
        sys.exit(f"crossing drift bench: {exc}")
