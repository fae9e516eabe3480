"""Transient steps for the loop model: the oscillator's settling after a bank switch and the boost DAC's turn-on."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from stophop import bench
from stophop.cosim import DRIVERS
from stophop.edges import MeasurementError, crossings

CELLS = ["bias", "ldo", "coil", "bankdrv", "vco", "prescaler", "outbuf", "loopfilter"]
# The switch waits for the oscillator's start-up, and the run holds the off bit's slow tail.
SWITCH_S = 150e-9
STOP_S = 250e-9
STEP_S = 6e-12
LEVEL_EDGE_S = 100e-12
SOURCE_OHMS = 100

# points of the offset table 0.5 ns apart, the alternating part fitted from 2 ns after
# the switch on, and the last 10 ns set the settled frequency
SPACING_S = 0.5e-9
SMOOTH_AFTER_S = 2e-9
TAIL_S = 10e-9



# oscillator with its supply, bias, bank driver, loads and loop filter
OSCILLATOR = (
    "Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias",
    "Xldo vdd 0 vref iref_ldo vreg ldo",
    "Xbankdrv vdd 0 b0 b1 b2 bg0 bg1 bg2 bankdrv",
    "Xvco vreg 0 vtune vvar bg0 bg1 bg2 iref_vco outp outn vco",
    "Xcoil outp outn vreg coil",
    "Xpre vdd 0 outp outn mc iref_div pclk prescaler",
    "Xbuf vdd 0 outp outn iref_buf clkp clkn outbuf",
    "Cpclk pclk 0 5f\nCclkp clkp 0 200f\nCclkn clkn 0 200f",
    "Vmc mc 0 0",
    "Xlf vcp ser vtune 0 preset vmid loopfilter",
)


def band_bits(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 7:
        raise MeasurementError(f"band must be a code 0..7, got {band!r}")
    return {f"b{bit}": band >> bit & 1 for bit in range(3)}


def deck_body(vdd, ser, band_from, band_to, switch=SWITCH_S, stop=STOP_S):
    """The oscillator with its supply, bias, loads and loop filter, and a bank change at switch.

    The filter starts at ser on every node and is left free with the pump idle, as it
    is in the loop at the switch, so the varactor's kick on vtune and its decay into
    C1 are part of the measured settling.
    """
    if not (0.0 < ser < vdd):
        raise MeasurementError(f"ser {ser!r} V lies outside the supply")
    if not 0 < switch < stop - 2 * TAIL_S:
        raise MeasurementError("the run must hold the switch and two tails after it")
    start, end = band_bits(band_from), band_bits(band_to)
    text = [DRIVERS, f"Vdd vdd 0 {vdd}", f"Vbench vbench 0 {vdd}",
            *OSCILLATOR,
            "Vpreset preset_src 0 0",
            f"Rpreset preset_src preset_in {SOURCE_OHMS}",
            "Xdrive_preset vbench 0 preset_in preset driver"]

    # bank bits through the drivers, each with its own edge at the switch
    for bit in ("b0", "b1", "b2"):
        low, high = start[bit] * vdd, end[bit] * vdd
        text.append(f"V{bit} {bit}_src 0 pwl(0 {low} {switch:.4e} {low} {switch + LEVEL_EDGE_S:.4e} {high})")
        text.append(f"R{bit} {bit}_src {bit}_in {SOURCE_OHMS}")
        text.append(f"Xdrive_{bit} vbench 0 {bit}_in {bit} driver")

    text.append(f".ic v(vcp)={ser:.5f} v(ser)={ser:.5f} v(vtune)={ser:.5f} v(outp)=1.05 v(outn)=0.85")
    text.append(".option method=trap klu")
    text.append(f".tran 1p {stop:.4e} 0 {STEP_S:.1e}")
    text.append(".control\nset wr_singlescale\nrun\nwrdata bankstep.dat v(outp)-v(outn) v(b0) v(b1) v(b2) v(vtune)\n"
                "rusage time\n.endc")
    return "\n".join(text)


def read(path):
    """Time, tank, the three bank bits and vtune of a bankstep.dat."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasurementError(f"{path}: {exc}") from exc
    if data.shape[1] != 6 or data.shape[0] < 100:
        raise MeasurementError(f"{path}: {data.shape} is no bank-step table")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values are not finite")
    return data[:, 0], data[:, 1], data[:, 2:5], data[:, 5]


def switch_time(time, bits, vdd):
    """The first bank bit to cross vdd/2; every moving bit must cross within 1 ns of it."""
    moved = [crossings(time, bits[:, k], vdd / 2, "both") for k in range(bits.shape[1])]
    moved = [edge for edge in moved if edge.size]
    if not moved:
        raise MeasurementError("no bank bit moves")
    if any(edge.size > 1 for edge in moved):
        raise MeasurementError("a bank bit moves more than once")
    first = min(float(edge[0]) for edge in moved)
    if max(float(edge[0]) for edge in moved) - first > 1e-9:
        raise MeasurementError("the bank bits move more than 1 ns apart")
    return first


def offset_table(time, tank, switch, spacing=SPACING_S, tail=TAIL_S, smooth_after=SMOOTH_AFTER_S):
    """Frequency offset from the settled frequency against time after the switch, exact in phase.

    The model integrates the table as a line between its points, so the points at
    0, spacing, 2 spacing ... are chosen for the integral up to each of them to equal
    the tank's own excess cycles over the settled frequency there (the cycle count
    interpolated between the tank's rising zero crossings). Starting from the
    frequency before the switch, each next point follows from the cycles of its
    interval. Any sequence of alternating signs added to the points keeps every such
    integral, so the alternating part that the points from smooth_after on show is
    taken out, and the table keeps the jump in its first interval. A table of window
    means placed at their centres gave the whole switch cycle 0.4 to 1.1 MHz too
    much at the three corners (the note Bank-step table out of phase in the switch cycle).

    The settled frequency is the mean over the last tail of the run. Returns
    (times s, offsets Hz, settled Hz, the frequency over the tail before the switch in Hz).
    """
    edges = crossings(time, tank, 0.0, "rise")
    if edges.size < 10:
        raise MeasurementError("the tank does not oscillate")
    if not edges[0] < switch - tail or not switch + 2 * tail < edges[-1]:
        raise MeasurementError("the run does not hold a tail before the switch and two after it")
    count = np.arange(edges.size, dtype=float)

    def cycles(at):
        return np.interp(at, edges, count)

    def mean_frequency(start, stop):
        return float((cycles(stop) - cycles(start)) / (stop - start))

    settled = mean_frequency(edges[-1] - tail, edges[-1])
    before = mean_frequency(switch - tail, switch)
    times = np.arange(0.0, edges[-1] - switch - tail, spacing)
    excess = cycles(switch + times) - cycles(switch) - settled * times
    offsets = np.empty(times.size)
    offsets[0] = before - settled
    for k in range(times.size - 1):
        offsets[k + 1] = 2 * (excess[k + 1] - excess[k]) / spacing - offsets[k]

    # the alternating part, fitted where the settling is smooth
    signs = (-1.0) ** np.arange(times.size)
    late = times >= smooth_after
    if np.count_nonzero(late) < 4:
        raise MeasurementError("the run holds too little settling after the switch")
    steps = np.diff(offsets[late])
    ripple = float(np.sum(steps * signs[late][:-1]) / (-2 * steps.size))
    return times, offsets - ripple * signs, settled, before


def measure(run, ser, band_from, band_to, name="bankstep"):
    """Run the bank-step deck in run's folder.

    Returns the offset table as the model's bank_step, the settled frequency and the
    mean vtune over the same tail, and the frequency before the switch.
    """
    body = deck_body(run.vdd, ser, band_from, band_to).replace("bankstep.dat", f"{name}.dat")
    title = f"stophop oscillator bank step, band {band_from} to band {band_to}"
    bench.ngspice(run, name, run.deck(title, body))
    time, tank, bits, vtune = read(run.folder / f"{name}.dat")
    times, offsets, settled, before = offset_table(time, tank, switch_time(time, bits, run.vdd))
    tail = time >= time[-1] - TAIL_S
    return dict(bank_step=(times, offsets), settled_hz=settled, before_hz=before,
                vtune_v=float(np.trapezoid(vtune[tail], time[tail]) / (time[tail][-1] - time[tail][0])))


# phase that a bank switch adds

KICK_WINDOW_S = 20e-9
SETTLED_S = 10e-9
OFFSET_AT_S = 1e-9


def kick(time, tank, switch, window=KICK_WINDOW_S, settled=SETTLED_S, at=OFFSET_AT_S):
    """Phase that a bank switch adds within window, and the frequency offset at the time at after it.

    The phase is taken against an instant switch to the settled band: the tank's
    cycles from the switch to the window's end less the settled frequency's, over
    that frequency. The settled frequency is the mean over the run's last
    settled seconds, which must start after the window. The offset is the mean
    over the cycle count from at - 0.5 ns to at + 0.5 ns, less the settled
    frequency. Returns (phase s, offset Hz, settled Hz).
    """
    edges = crossings(time, tank, 0.0, "rise")
    if edges.size < 10:
        raise MeasurementError("the tank does not oscillate")
    if not edges[0] < switch:
        raise MeasurementError("the tank does not oscillate before the switch")
    if not switch + window <= edges[-1] - settled:
        raise MeasurementError("the run does not hold the window and a settled tail after it")
    count = np.arange(edges.size, dtype=float)

    def cycles(when):
        return float(np.interp(when, edges, count))

    final = (cycles(edges[-1]) - cycles(edges[-1] - settled)) / settled
    if not final > 0:
        raise MeasurementError("no settled frequency")
    excess = cycles(switch + window) - cycles(switch) - final * window
    offset = (cycles(switch + at + 0.5e-9) - cycles(switch + at - 0.5e-9)) / 1e-9 - final
    return excess / final, offset, final


def worst(values):
    """The largest magnitude of a set of signed figures; a missing or non-finite one fails."""
    values = list(values)
    if not values or not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) for value in values):
        raise MeasurementError(f"no finite figures to pick the worst of: {values!r}")
    return max(abs(float(value)) for value in values)


# boost pulses

PULSE_CELLS = ["bias", "chargepump", "loopfilter"]
PULSE_START_S = 50e-9
PULSE_WIDTHS_S = (80e-9, 20e-9, 30e-9)
PULSE_TAIL_S = 20e-9
PULSE_STEP_S = 20e-12
RISE_WINDOW_S = 1e-9


def schedule(order, widths=PULSE_WIDTHS_S, start=PULSE_START_S):
    """(start, stop, direction) of the two pulses of a step whose first pulse has direction order."""
    if order not in (1, -1):
        raise MeasurementError(f"order must be +1 (bup first) or -1 (bdn first), got {order!r}")
    first, gap, second = widths
    if not (first > 0 and gap >= 0 and second > 0):
        raise MeasurementError(f"pulse widths {widths!r} must be positive, the gap at least zero")
    return [(start, start + first, order), (start + first + gap, start + first + gap + second, -order)]


def pwl(levels, vdd, edge=LEVEL_EDGE_S):
    """A pwl source text for a list of (time, logic level) changes from 0 at time zero."""
    points = ["0 0"]
    for when, level in levels:
        previous = points[-1].split()[1]
        points.append(f"{when:.4e} {previous}")
        points.append(f"{when + edge:.4e} {vdd if level else 0}")
    return "pwl(" + " ".join(points) + ")"


def pulse_deck_body(vdd, held, code, order, widths=PULSE_WIDTHS_S):
    """Bias, charge pump and filter, with vcp and ser held at held through ammeters and the boost pulsed.

    The run starts from the operating point, so the first pulse finds the boost DAC
    idle, as a rate write does. bst carries the code only while a pulse is on, as the
    logic drives it, and every logic input reaches the pump through a driver.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 1 <= code <= 255:
        raise MeasurementError(f"boost code must be 1..255, got {code!r}")
    if not (0.0 < held < vdd):
        raise MeasurementError(f"held voltage {held!r} V lies outside the supply")
    pulses = schedule(order, widths)
    stop = pulses[-1][1] + PULSE_TAIL_S
    changes = {"bup": [], "bdn": [], "bst": []}
    for start, end, direction in pulses:
        name = "bup" if direction > 0 else "bdn"
        changes[name] += [(start, 1), (end, 0)]
        changes["bst"] += [(start, 1), (end, 0)]
    text = [DRIVERS, f"Vdd vdd 0 {vdd}", f"Vbench vbench 0 {vdd}",
            "Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias",
            "Ildo iref_ldo 0 0\nIvco iref_vco 0 0\nIdiv iref_div 0 0\nIbuf iref_buf 0 0",
            "Xcp vdd 0 up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 "
            "iref_cp vcp ser chargepump",
            "Xlf vcp ser vtune 0 preset vmid loopfilter",
            f"Vcp vcp 0 {held:.5f}",
            "Vser ser vcp 0"]

    # pump held idle and enabled at 100 uA, preset off
    steady = dict(up=0, upb=1, dn=0, dnb=1, en=1, icp0=1, icp1=0, preset=0)
    for name, level in steady.items():
        text.append(f"V{name} {name}_src 0 {vdd if level else 0}")
        text.append(f"R{name} {name}_src {name}_in {SOURCE_OHMS}")
        text.append(f"Xdrive_{name} vbench 0 {name}_in {name} driver")

    # boost controls, bst high only during a pulse
    pulsed = {"bup": changes["bup"], "bdn": changes["bdn"]}
    pulsed.update({f"bst{bit}": changes["bst"] if code >> bit & 1 else [] for bit in range(8)})
    for name, levels in pulsed.items():
        text.append(f"V{name} {name}_src 0 {pwl(levels, vdd)}")
        text.append(f"R{name} {name}_src {name}_in {SOURCE_OHMS}")
        text.append(f"Xdrive_{name} vbench 0 {name}_in {name} driver")

    text.append(".option method=trap klu")
    text.append(f".tran 10p {stop:.4e} 0 {PULSE_STEP_S:.1e}")
    text.append(".control\nset wr_singlescale\nrun\nwrdata boostpulse.dat i(Vcp) i(Vser)\nrusage time\n.endc")
    return "\n".join(text)


def read_pulse(path):
    """Time, total current into vcp and the ser current of a boostpulse.dat."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasurementError(f"{path}: {exc}") from exc
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise MeasurementError(f"{path}: {data.shape} is no boost-pulse table")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values are not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def rise_table(time, current, start, stop, settled, window=RISE_WINDOW_S):
    """Boost current as a share of its settled value against time after the pulse's start.

    Each point is the mean over window, at the window's centre. current is the ser
    current with the sign of the pulse's direction and the idle current taken out.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not (np.isfinite(settled) and settled > 0):
        raise MeasurementError(f"settled current {settled!r} must be positive")
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasurementError("the pulse lies outside the run")
    count = int(round((stop - start) / window))
    if count < 2:
        raise MeasurementError("the pulse holds fewer than two windows")
    area = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    bounds = start + window * np.arange(count + 1)
    means = np.diff(np.interp(bounds, time, area)) / window
    return window * (np.arange(count) + 0.5), means / settled


def rise_tables(runs, settled, widths=PULSE_WIDTHS_S, second_runs=None):
    """The model's BoostRise from the two orders' runs.

    runs maps each order (+1, -1) to (time, total, ser) of its run, and settled maps
    each direction to the DC boost current into ser at the code, as the model holds it.
    second_runs, when given, are the same runs held at another voltage, and give the
    second pulses' tables.
    """
    from stophop.model import BoostRise

    first, second = {}, {}
    for tables, source, pick in ((first, runs, 0), (second, second_runs or runs, 1)):
        for order in (1, -1):
            if order not in source:
                raise MeasurementError(f"no run with {'bup' if order > 0 else 'bdn'} first")
            time, _, ser = source[order]
            pulses = schedule(order, widths)
            idle = (time > pulses[0][0] - 20e-9) & (time < pulses[0][0] - 1e-9)
            if np.count_nonzero(idle) < 2:
                raise MeasurementError("no idle time before the first pulse")
            leak = float(np.mean(ser[idle]))
            start, stop, direction = pulses[pick]
            # the pulse reaches the pump half a source edge after the source starts
            tables[direction] = rise_table(time, direction * (ser - leak), start + LEVEL_EDGE_S / 2,
                                           stop + LEVEL_EDGE_S / 2, settled[direction])
    return BoostRise(first=first, second=second, gap_s=widths[1])


def measure_rise(run, held, code, settled, widths=PULSE_WIDTHS_S, name="boostpulse", end=None):
    """Run both orders of the pulses at code and return the model's BoostRise.

    The DAC's current depends on the voltage it drives, and a step's first pulse
    starts at the old lock voltage and its second near the new one. With end given,
    both orders run again held at end, and those runs give the second pulses' tables.
    """
    def one(voltage, order, suffix):
        tag = f"{name}_{'up' if order > 0 else 'dn'}{suffix}"
        body = pulse_deck_body(run.vdd, voltage, code, order, widths).replace("boostpulse.dat", f"{tag}.dat")
        bench.ngspice(run, tag, run.deck(f"stophop boost pulses at code {code}, order {order:+d}", body))
        return read_pulse(run.folder / f"{tag}.dat")

    # The decks are independent, so all of them run side by side.
    voltages = {"": held} if end is None else {"": held, "_end": end}
    with ThreadPoolExecutor(max_workers=2 * len(voltages)) as pool:
        runs = {(suffix, order): pool.submit(one, voltage, order, suffix)
                for suffix, voltage in voltages.items() for order in (1, -1)}
        found = {key: future.result() for key, future in runs.items()}
    first = {order: found[("", order)] for order in (1, -1)}
    second = None if end is None else {order: found[("_end", order)] for order in (1, -1)}
    return rise_tables(first, settled, widths, second)


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator bank step for the loop model")
    parser.add_argument("--ser", type=float, required=True, help="filter start, ser at the rate write, V")
    parser.add_argument("--bands", type=int, nargs=2, required=True, metavar=("FROM", "TO"))
    args, rest = parser.parse_known_args(argv)
    run = bench.context(CELLS, rest)
    result = measure(run, args.ser, *args.bands)
    for name in ("before_hz", "settled_hz", "vtune_v"):
        print(f"bankstep.{name} = {result[name]:.6g}")
    with open(run.folder / "bankstep.csv", "w") as out:
        out.write("time_s,offset_hz\n")
        out.writelines(f"{t:.4e},{f:.1f}\n" for t, f in zip(*result["bank_step"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
