#!/usr/bin/env python3
"""VCO band tuning curves with the prescaler and output buffer on the tank."""

import csv
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stophop import bench  # noqa: E402
from stophop.bands import coverage  # noqa: E402

VTUNE = (0.30, 0.40, 0.50, 0.60, 0.70, 0.80)
VREG = 0.95
VVAR = 0.90
IREF = 50e-6

# The kick starts the tank near its final swing, which it reaches within
# about 3 ns, so 20 cycles from the 6th rising crossing read within 1 MHz of
# a 60 ns run. 11 ns holds 26 cycles down to 2.5 GHz, and 5.5 ps steps keep
# 50 steps a cycle up to 3.6 GHz.
FIRST_RISE = 6
CYCLES = 20
TSTOP = 11e-9
TSTEP = 5.5e-12
WORKERS = 4

LOADS_STANDIN = """\
* stated input loads of the prescaler and output buffer
Cpre_p outp 0 10f
Cpre_n outn 0 10f
Cbuf_p outp 0 25f
Cbuf_n outn 0 25f
"""

LOADS_REAL = {
    "prescaler": """\
Ipre vdd ipre dc 50u
Xpre vdd 0 outp outn 0 ipre pclk prescaler
Cpclk pclk 0 10f
""",
    "outbuf": """\
Ibuf vdd ibuf dc 50u
Xbuf vdd 0 outp outn ibuf clkp clkn outbuf
Cclkp clkp 0 200f
Cclkn clkn 0 200f
""",
}


def loads(netlist_text):
    present = [cell for cell in LOADS_REAL if re.search(rf"^\s*\.subckt\s+{cell}\b", netlist_text, re.I | re.M)]
    if not present:
        return LOADS_STANDIN
    text = "".join(LOADS_REAL[cell] for cell in present)
    if "prescaler" not in present:
        text += "Cpre_p outp 0 10f\nCpre_n outn 0 10f\n"
    if "outbuf" not in present:
        text += "Cbuf_p outp 0 25f\nCbuf_n outn 0 25f\n"
    return text


def band_deck(run, code, load_text):
    bits = [(code >> k) & 1 for k in range(3)]
    points = " ".join(f"{v:.2f}" for v in VTUNE)
    body = f"""
Vdd vdd 0 {{vdd}}
Vreg vreg 0 {VREG}
Vvar vvar 0 {VVAR}
Vtune vtune 0 {VTUNE[0]}
Vb0 b0 0 {{{bits[0]}*vdd}}
Vb1 b1 0 {{{bits[1]}*vdd}}
Vb2 b2 0 {{{bits[2]}*vdd}}
Iref vdd iref dc {IREF}
Xvco vreg 0 vtune vvar b0 b1 b2 iref outp outn vco
Xcoil outp outn vreg coil
{load_text}
* start-up kick: 100 ps of 6 mA across the tank
Ikick outp outn pwl(0 0 10p 6m 110p 6m 120p 0)

.option method=trap
.control
foreach vt {points}
  alter vtune dc = $vt
  tran {TSTEP} {TSTOP} 0 {TSTEP}
  let vd = v(outp) - v(outn)
  meas tran period_sum trig vd val=0 rise={FIRST_RISE} targ vd val=0 rise={FIRST_RISE + CYCLES}
  meas tran swing max vd from={TSTOP / 2:.3g}
  echo "point $vt $&period_sum $&swing"
end
.endc
"""
    return run.deck(f"* vco band {code} tuning curve", body)


def measure_band(run, code, load_text):
    out = bench.ngspice(run, f"vco_band{code}", band_deck(run, code, load_text))
    curve = {}
    for line in out.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "point":
            vtune, period_sum, swing = (float(field) for field in fields[1:])
            if not period_sum > 0 or swing < 0.1:
                raise bench.SimulationError(f"band {code} at {vtune} V: no oscillation (swing {swing} V)")
            curve[round(vtune, 2)] = CYCLES / period_sum
    missing = [v for v in VTUNE if round(v, 2) not in curve]
    if missing:
        raise bench.SimulationError(f"band {code}: no measurement at vtune {missing}")
    return [curve[round(v, 2)] for v in VTUNE]


def print_coverage(curves):
    """Range and overlap of the bands, each curve a list of frequencies from the lowest vtune up."""
    result = coverage([(curve[0], curve[-1]) for curve in curves])
    print(f"covered_low_ghz = {result.low_hz / 1e9:.4f}")
    print(f"covered_high_ghz = {result.high_hz / 1e9:.4f}")
    print(f"overlap_mhz = {result.overlap_hz / 1e6:.2f}")


def main():
    run = bench.context(
        ["vco", "coil"] + [cell for cell in ("prescaler", "outbuf") if (bench.SPICE / f"{cell}.sp").is_file()],
        description=__doc__,
    )
    load_text = loads(run.netlist.read_text())

    # The bands are independent decks, so they run side by side. In CI the loop
    # bench at the third corner waits for a bench slot that this bench frees.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        curves = dict(zip(range(8), pool.map(lambda code: measure_band(run, code, load_text), range(8))))

    with open(run.folder / "vco_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "frequency_ghz"])
        for code, curve in curves.items():
            for vtune, frequency in zip(VTUNE, curve):
                writer.writerow([code, f"{vtune:.2f}", f"{frequency / 1e9:.6f}"])

    print_coverage(curves.values())
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, ValueError) as exc:
        sys.exit(f"vco bench: {exc}")
