#!/usr/bin/env python3
"""Output buffer duty cycle at the ADC clock input, the tank running at the 3.1 GHz lock voltage."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from stophop import bench, cosim, edges, fit, spur  # noqa: E402
from stophop.duty import duty_cycle  # noqa: E402

CELLS = ["bias", "ldo", "vco", "coil", "prescaler", "outbuf"]
RATE = 31
TARGET = RATE * fit.REFERENCE

# band where the search ends at typical, then the same walk and lock rounds as the spur bench
FIRST_BAND = 2
FIRST_STEP_V = 0.10
KVCO_SPAN_V = 0.02
LOCK_ROUNDS = 3

# The buffer's input coupling (150 fF into 20 kohm) settles its gate bias within
# a few ns of the tank's start-up, so the window starts at SETTLE.
STEP = 2e-12
SETTLE = 10e-9
CYCLES = 40
STOP = SETTLE + (CYCLES + 2) / TARGET
# the window's frequency against the target, which it must meet to count as locked
FREQUENCY_TOLERANCE = 0.005
MIN_SWING = 0.2
PROBES = ("v(outp)-v(outn)", "v(clkp)-v(clkn)", "v(clkp)", "v(clkn)")


class BenchError(RuntimeError):
    pass


def lock_voltage(run, vmid, log):
    """Band and vtune at which the tank runs at TARGET, as the band search and the loop find them."""
    at_vmid = {}

    def band_at_vmid(band):
        if band not in at_vmid:
            at_vmid[band] = fit.vmid_frequency(run, band, vmid)
        return at_vmid[band]

    def frequencies(band, points, name):
        return fit.curve_points(run, band, points, name)[1]

    band, vlock, _ = spur.find_lock(band_at_vmid, frequencies, vmid, TARGET, FIRST_BAND, "tune", log,
                                    FIRST_STEP_V, KVCO_SPAN_V, LOCK_ROUNDS)
    for code, frequency in sorted(at_vmid.items()):
        log(f"band {code} at vmid {frequency / 1e9:.5f} GHz")
    return band, vlock


def duty_deck(run, band, vtune, name):
    """The tuning deck's own circuit, so each sample keeps its mismatch, run longer and probed at the buffer."""
    text = fit.tuning_deck(run, band, (vtune,), name)
    control = (f".control\ntran {STEP:.3e} {STOP:.4e} 0 {STEP:.3e}\n"
               f"wrdata {name}.txt {' '.join(PROBES)}\n.endc\n.end\n")
    return text[:text.index(".control")] + control


def measure(path):
    """Figures of the run's window from its waveform file; a garbled file or a stalled clock fails."""
    time, (tank, clock, side_p, side_n) = spur.read_wave(path, len(PROBES))
    output = duty_cycle(time, clock, CYCLES, after=SETTLE)
    tank_duty = duty_cycle(time, tank, CYCLES, after=SETTLE)
    window = time >= SETTLE
    swing = float(np.ptp(clock[window]))
    if swing < MIN_SWING:
        raise BenchError(f"output swing {swing:.3f} V pp, the buffer does not switch")
    return dict(
        duty_pct=output.percent,
        duty_lowest_pct=output.lowest,
        duty_highest_pct=output.highest,
        tank_duty_pct=tank_duty.percent,
        frequency_ghz=1e-9 / output.period,
        swing_v=swing,
        common_mode_v=float(np.mean((side_p[window] + side_n[window]) / 2)),
    )


def main():
    run = bench.context(CELLS, description=__doc__)
    record = run.folder / "outbuf.txt"
    record.write_text("")

    def log(line):
        with open(record, "a") as out:
            out.write(line + "\n")

    vmid = cosim.bias_vmid(run, "outbuf")
    band, vlock = lock_voltage(run, vmid, log)
    if not 0.30 <= vlock <= 0.80:
        raise BenchError(f"lock voltage {vlock:.3f} V lies outside the tuning window")

    name = "duty"
    fit.simulate(run, name, lambda target: duty_deck(target, band, vlock, name))
    figures = measure(run.folder / f"{name}.txt")
    error = figures["frequency_ghz"] * 1e9 / TARGET - 1
    if abs(error) > FREQUENCY_TOLERANCE:
        raise BenchError(f"the window runs at {figures['frequency_ghz']:.4f} GHz, {100 * error:+.2f}% off the lock")

    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print(f"band = {band}")
    print(f"vtune_v = {vlock:.4f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, fit.FitError, spur.SpurError, BenchError, OSError) as exc:
        print(f"outbuf bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
