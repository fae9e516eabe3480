#!/usr/bin/env python3
"""Whole stophop loop on transistors at 3.0 and 3.1 GHz, started near lock with a phase error."""

import dataclasses
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stophop import bench, corners, edges, lock  # noqa: E402

CELLS = ["bias", "ldo", "coil", "vco", "prescaler", "counter", "pfd", "chargepump", "loopfilter", "outbuf"]
REFERENCE = 100e6
PRESET_ERROR = 100e-12
CYCLES = 50
ENABLE = 30e-9
SETTLED = 12e-9
STEP = 6e-12
START_LIMIT = 5e-3
START_AIM = 0.5e-3

# bank code for each rate at typical, where the band choice starts
RATES = {30: dict(a=0, band=5), 31: dict(a=1, band=2)}
HINTS = {}
SECONDS = {}
VMID = 0.55
BAND_STEP = 42e6

DRIVERS = """
.subckt driver vdd vss in out
XMN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
XMP1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u
XMP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends driver
"""


def level(name, value, vdd):
    """A control input through 1 kohm: 0 or 1, or (first level, [(time, level), ...]) with 100 ps edges."""
    if isinstance(value, tuple):
        first, steps = value
        points = [(0.0, first)]
        for when, state in steps:
            points += [(when, points[-1][1]), (when + 100e-12, state)]
        source = "pwl(" + " ".join(f"{t:.6e} {vdd if v else 0}" for t, v in points) + ")"
    else:
        source = f"{vdd if value else 0}"
    return f"V{name} {name}_src 0 {source}\nR{name} {name}_src {name} 1k\n"


def band_bits(band):
    return dict(b0=band & 1, b1=band >> 1 & 1, b2=band >> 2 & 1)


def body(run, rate, state, ref_delay, stop, enable, wave, changes=None, hints=None):
    vdd = run.vdd
    controls = dict(a=RATES[rate]["a"], **band_bits(RATES[rate]["band"]),
                    icp0=1, icp1=0, preset=0, bup=0, bdn=0, **{f"bst{k}": 0 for k in range(8)})
    controls.update(changes or {})
    text = [DRIVERS, "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vbench vbench 0 {vdd}"]
    text += [level(name, value, vdd) for name, value in controls.items()]

    # reference through 100 ohm and a two-inverter driver on the bench supply
    text.append(f"Vrefsrc ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 50p 50p 4.95n 10n)")
    text.append("Rref ref_src ref_in 100")
    text.append("Xrefdrv vbench 0 ref_in ref driver")

    # pump enable, late enough for the bias, regulator and oscillator to settle
    if enable:
        text.append(f"Ven en_src 0 pulse(0 {vdd} {ENABLE:.6e} 100p 100p 1 2)")
    else:
        text.append("Ven en_src 0 0")
    text.append("Ren en_src en 1k")

    text.append("Xdut vdd vss ref a b0 b1 b2 en preset icp0 icp1 bup bdn "
                "bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 clkp clkn div early vtune vcp ser vreg stophop")
    text.append("Cclkp clkp 0 200f\nCclkn clkn 0 200f\nCearly early 0 5f")

    # filter preset and tank kick
    text.append(" ".join([".ic"] + [f"v({node})={value:.5f}" for node, value in state.items()]
                         + ["v(xdut.outp)=1.05 v(xdut.outn)=0.85"]))
    # KLU cuts the run time by a third here and no .noise runs from this deck
    if hints:
        # KLU cannot take a .nodeset, so a corner that needs hints runs on the default solver
        text.append(".option method=trap")
        text += hints
    else:
        text.append(".option method=trap klu")
    text.append(f".tran 1p {stop:.6e} 0 {STEP:.1e}")
    text.append(".control\nrun\n"
                f"wrdata {wave} v(ref) v(div) v(xdut.outp)-v(xdut.outn) i(vdd) v(vtune) v(vcp) v(ser)\n"
                "rusage time\n.endc")
    return "\n".join(text)


def waves(run, name):
    t, (ref, div, tank, supply, vtune, vcp, ser) = bench.read_table(run.folder / f"{name}.dat", 7)
    return dict(t=t, ref=ref, div=div, tank=tank, supply=supply, vtune=vtune, vcp=vcp, ser=ser)


def typical_hints(run, rate, state):
    """.nodeset lines from the operating point of the same deck on typical models.

    At the fast corner the divider's operating point does not converge from the
    default start, and the typical solution is a close enough first guess.
    """
    header = run.folder / "header_typical.spice"
    header.write_text(corners.header("tt"))
    typical = dataclasses.replace(run, header=header, vdd=corners.CORNERS["tt"]["vdd"])
    values = run.folder / f"typical_op{rate}.txt"
    deck = body(typical, rate, state, 1e-9, 1e-9, False, "unused.dat")
    deck = deck[:deck.index(".tran")] + f".control\nop\nprint all > {values.name}\n.endc"
    bench.ngspice(run, f"typical_op{rate}", typical.deck("stophop operating point on typical models", deck))
    hints = []
    for line in values.read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if value and "#" not in name and not name.startswith("n.") and "branch" not in name:
            hints.append(f"v({name})={float(value):.5g}")
    if not hints:
        raise bench.SimulationError(f"no node voltages in {values}")
    return [".nodeset " + " ".join(hints[k:k + 8]) if k == 0 else "+ " + " ".join(hints[k:k + 8])
            for k in range(0, len(hints), 8)]


def simulate(run, rate, name, title, state, ref_delay, stop, enable, changes=None):
    """One transient, retried with operating-point hints if the default start fails."""
    hints = HINTS.get(rate)
    for attempt in range(2):
        deck = body(run, rate, state, ref_delay, stop, enable, f"{name}.dat", changes, hints)
        try:
            output = bench.ngspice(run, name, run.deck(title, deck), timeout=6 * 3600)
            SECONDS[rate] = SECONDS.get(rate, 0.0) + bench.analysis_seconds(output)
            return output
        except bench.SimulationError as error:
            if hints or "operating point" not in str(error):
                raise
            hints = HINTS[rate] = typical_hints(run, rate, state)


def free_run(run, rate, band, state, tag):
    """Oscillator with the filter preset and the pump off: frequency, mean vtune and ser at the enable."""
    name = f"free{rate}_{tag}"
    stop = ENABLE + 11e-9
    simulate(run, rate, name, f"stophop free run N={rate}", state, 1e-9, stop, False, band_bits(band))
    w = waves(run, name)
    tank = edges.crossings(w["t"], w["tank"], 0.0, "rise")
    return dict(
        frequency=lock.frequency(tank, SETTLED, stop),
        vtune=lock.window_mean(w["t"], w["vtune"], SETTLED, stop),
        ser=lock.window_mean(w["t"], w["ser"], ENABLE - 5e-9, ENABLE + 5e-9),
        state=state,
        waves=w,
    )


def calibrate(run, rate, log):
    """Band, and a preset within 5 mV of lock from the same run's tuning curve, with its held run.

    The band is the one whose frequency at vmid is nearest the target, as the band
    search picks it. The tank's start-up charge lifts vtune and vcp by several mV for
    some tens of ns, and that decays into C1 through R1. Only ser holds the loop's
    frequency for long, so the curve is taken against the mean vtune of each held
    run, and ser at the enable is brought to the lock voltage that the curve gives.
    """
    target = rate * REFERENCE
    band = RATES[rate]["band"]

    # tuning curve near the window centre, in the band nearest the target
    for search in range(3):
        points = []
        for tag, vtune in (("a", 0.50), ("b", 0.60)):
            held = free_run(run, rate, band, dict(vcp=vtune, ser=vtune, vtune=vtune), f"{band}{tag}")
            points.append((held["vtune"], held["frequency"]))
            log.append(f"N={rate} band={band} vtune={held['vtune']:.4f} f={held['frequency'] / 1e9:.5f} GHz")
        (v0, f0), (v1, f1) = points
        centre = f0 + (VMID - v0) * (f1 - f0) / (v1 - v0)
        move = round((centre - target) / BAND_STEP)
        if move == 0:
            break
        band = min(7, max(0, band + move))
    else:
        raise lock.MeasurementError(f"N={rate}: no band puts {target / 1e9} GHz near vmid")

    # ser at the enable onto the lock voltage
    for attempt in range(3):
        vlock = lock.lock_voltage(points, target)
        if not 0.30 <= vlock <= 0.80:
            raise lock.MeasurementError(f"N={rate}: lock voltage {vlock:.3f} V is outside the tuning window")
        preset = vlock - (held["ser"] - held["state"]["ser"])
        held = free_run(run, rate, band, dict(vcp=preset, ser=preset, vtune=preset), f"lock{attempt}")
        points.append((held["vtune"], held["frequency"]))
        vlock = lock.lock_voltage(points, target)
        offset = vlock - held["ser"]
        log.append(f"N={rate} preset={preset:.4f} vtune={held['vtune']:.4f} f={held['frequency'] / 1e9:.5f} GHz "
                   f"ser={held['ser']:.4f} vlock={vlock:.4f} offset={offset * 1e3:.2f} mV")
        if abs(offset) <= START_AIM:
            break
    if abs(offset) > START_LIMIT:
        raise lock.MeasurementError(f"N={rate}: preset still {offset * 1e3:.1f} mV from lock after three tries")
    return dict(band=band, state=held["state"], vlock=vlock, offset=offset, waves=held["waves"])


def reference_delay(run, w, error):
    """Pulse delay that puts the first ref edge after the enable `error` seconds before div."""
    div = edges.crossings(w["t"], w["div"], run.vdd / 2, "rise")
    ref = edges.crossings(w["t"], w["ref"], run.vdd / 2, "rise")
    path = ref[0] - 1e-9
    anchor = div[div > ENABLE][0]
    delay = (anchor + error - path) % 10e-9
    if delay < 0.5e-9:
        delay += 10e-9
    return anchor, delay


def one_rate(run, rate):
    log = []
    try:
        return lock_run(run, rate, log), log
    finally:
        (run.folder / f"loop{rate}.txt").write_text("\n".join(log) + "\n")


def lock_run(run, rate, log):
    target = rate * REFERENCE
    wall = time.time()
    start = calibrate(run, rate, log)
    anchor, delay = reference_delay(run, start["waves"], PRESET_ERROR)

    # closed loop
    name = f"loop{rate}"
    stop = anchor + CYCLES * 10e-9 + 1e-9
    simulate(run, rate, name, f"stophop loop N={rate}", start["state"], delay, stop, True, band_bits(start["band"]))
    w = waves(run, name)
    ref = edges.crossings(w["t"], w["ref"], run.vdd / 2, "rise")
    div = edges.crossings(w["t"], w["div"], run.vdd / 2, "rise")
    tank = edges.crossings(w["t"], w["tank"], 0.0, "rise")
    times, errors = lock.phase_errors(ref, div, after=ENABLE)
    last = times[-1]
    result = dict(
        preset_ps=errors[0] * 1e12,
        settle_ratio=lock.settle_ratio(errors, PRESET_ERROR),
        freq_error_ppm=lock.ppm(lock.frequency(tank, last - 100e-9, last), target),
        start_offset_mv=start["offset"] * 1e3,
        band=start["band"],
        power_mw=lock.mean_power_mw(w["t"], w["supply"], run.vdd, last - 100e-9, last),
        cpu_s=SECONDS.get(rate, 0.0),
        wall_s=time.time() - wall,
    )
    with open(run.folder / f"phase{rate}.csv", "w") as out:
        out.write("time_s,phase_error_s\n")
        out.writelines(f"{t:.6e},{e:.6e}\n" for t, e in zip(times, errors))
    log.append(f"N={rate} " + " ".join(f"{k}={v:.4g}" for k, v in result.items()))
    return result


def main():
    run = bench.context(CELLS, description=__doc__)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(RATES, pool.map(lambda rate: one_rate(run, rate), RATES)))
    figures = {rate: result for rate, (result, _) in results.items()}

    print(f"settle_ratio = {max(f['settle_ratio'] for f in figures.values()):.4f}")
    print(f"freq_error_ppm = {max(abs(f['freq_error_ppm']) for f in figures.values()):.2f}")
    print(f"power_mw = {figures[31]['power_mw']:.3f}")
    print(f"start_offset_mv = {max(abs(f['start_offset_mv']) for f in figures.values()):.3f}")
    print(f"preset_error_ps = {min(abs(f['preset_ps']) for f in figures.values()):.2f}")
    for rate, f in figures.items():
        print(f"settle_ratio_n{rate} = {f['settle_ratio']:.4f}")
        print(f"freq_error_ppm_n{rate} = {f['freq_error_ppm']:.2f}")
        print(f"band_n{rate} = {f['band']}")


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
