#!/usr/bin/env python3
"""Pump bench: up and down current match over the tuning window at every code, the first PFD events after the enable and the boost DAC's turn-on."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from stophop import bench, cosim, edges  # noqa: E402

CELLS = ["chargepump", "bias", "loopfilter"]
CODES = (0, 1, 2, 3)
WINDOW = (0.30, 0.80)
CENTRE = 0.55
LIMIT_PCT = 5.0

# The sweep runs past the window so that the bench can show where the match ends.
SWEEP = (0.20, 0.95, 0.01)

# first events after the enable: up and dn pulses of one phase error each cycle,
# dn first as with div early, both reset together
ENABLE_AT = 20e-9
EVENT_FIRST = 20.3e-9
EVENT_COUNT = 6
EVENT_ERROR = 98e-12
EVENT_RESET = 450e-12
EVENT_SPAN = (-1e-9, 3e-9)
EVENT_JUDGED = 3

# boost turn-on: two pulses from an idle DAC, as a rate step fires them
BOOST_CODES = (8, 255)
BOOST_START = 50e-9
BOOST_WIDTHS = (80e-9, 20e-9, 30e-9)
BOOST_TAIL = 20e-9
BOOST_EDGE = 100e-12
BOOST_SOURCE_OHMS = 100
BOOST_WINDOW = 0.2e-9

# two inverters, as the control block drives a pump input
DRIVER = cosim.DRIVERS

BIAS_LOADS = cosim.BIAS_LOADS + "Cvtune vtune 0 0.6p\n"

PINS = ["up", "upb", "dn", "dnb", "en", "icp0", "icp1", "bup", "bdn"] + [f"bst{k}" for k in range(8)]


class BenchError(RuntimeError):
    pass


def code_levels(code):
    return dict(icp0=code & 1, icp1=code >> 1 & 1)


def direction_levels(direction):
    """Switch levels for up alone or down alone; the other side steers into the dump node."""
    if direction == "up":
        return dict(up=1, upb=0, dn=0, dnb=1)
    if direction == "dn":
        return dict(up=0, upb=1, dn=1, dnb=0)
    raise ValueError(f"unknown direction {direction!r}")


def sources(vdd, levels, enable=None):
    """Every logic input through 1 kohm, as the control block's drivers give them."""
    text = []
    for pin in PINS:
        if pin == "en" and enable is not None:
            value = f"pwl(0 0 {enable:.4e} 0 {enable + 100e-12:.4e} {vdd})"
        else:
            value = f"{vdd if levels.get(pin, 0) else 0}"
        text.append(f"V{pin} {pin}_src 0 {value}\nR{pin} {pin}_src {pin} 1k")
    return "\n".join(text)


def circuit(run, levels, vcp, enable=None):
    return "\n".join([
        ".option method=trap",
        f"Vdd vdd 0 {run.vdd}",
        sources(run.vdd, levels, enable),
        BIAS_LOADS,
        "Xcp vdd 0 up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 iref vcp ser chargepump",
        "Xlf vcp ser vtune 0 preset vmid loopfilter",
        "Vpreset preset 0 0",
        f"Vcp vcp 0 {vcp}",
    ])


def sweep_deck(run):
    start, stop, step = SWEEP
    lines = [".control"]
    for code in CODES:
        for direction in ("up", "dn"):
            for pin, level in {**code_levels(code), **direction_levels(direction), "en": 1}.items():
                lines.append(f"alter V{pin} dc = {run.vdd if level else 0}")
            lines.append(f"dc Vcp {start} {stop} {step}")
            lines.append(f"wrdata {direction}{code}.txt i(Vcp)")
    lines.append(".endc")
    body = circuit(run, {}, CENTRE) + "\n" + "\n".join(lines)
    return run.deck("chargepump current sweep", body)


def read_sweep(run, name):
    """Pump current in A against vcp from one sweep file, positive out of the pump for up."""
    start, stop, step = SWEEP
    points = int(round((stop - start) / step)) + 1
    vcp, (current,) = bench.read_table(run.folder / f"{name}.txt", 1)
    if vcp.size != points or abs(vcp[0] - start) > 1e-6 or abs(vcp[-1] - stop) > 1e-6:
        raise BenchError(f"{name}: sweep holds {vcp.size} points from {vcp[0]:g} to {vcp[-1]:g} V")
    return vcp, current if name.startswith("up") else -current


def mismatch_pct(up, dn):
    """Signed (up - down) over their mean, in percent, at each point."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.shape != dn.shape or up.ndim != 1 or up.size == 0:
        raise BenchError("up and down currents must be equal, non-empty arrays")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise BenchError("currents are not finite")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise BenchError("a current is zero or flows the wrong way")
    return 200.0 * (up - dn) / (up + dn)


def worst_in_window(vcp, mismatch_by_code, window=WINDOW):
    """(largest |mismatch| in percent, its signed value, vcp, code) over the window and every code."""
    vcp = np.asarray(vcp, dtype=float)
    inside = (vcp >= window[0] - 1e-9) & (vcp <= window[1] + 1e-9)
    if not mismatch_by_code:
        raise BenchError("no code to judge")
    if vcp[inside].size == 0 or vcp[inside].min() > window[0] + 1e-6 or vcp[inside].max() < window[1] - 1e-6:
        raise BenchError(f"the sweep does not cover {window[0]} to {window[1]} V")
    worst = None
    for code, values in mismatch_by_code.items():
        values = np.asarray(values, dtype=float)
        if values.shape != vcp.shape or not np.all(np.isfinite(values)):
            raise BenchError(f"code {code}: mismatch does not match the sweep")
        k = int(np.argmax(np.abs(np.where(inside, values, 0.0))))
        if worst is None or abs(values[k]) > worst[0]:
            worst = (abs(values[k]), float(values[k]), float(vcp[k]), code)
    return worst


def holding_window(vcp, mismatch, limit=LIMIT_PCT, centre=CENTRE):
    """The vcp range around centre where |mismatch| stays within limit, edges interpolated.

    An edge that reaches the end of the sweep is returned as that end.
    """
    vcp = np.asarray(vcp, dtype=float)
    size = np.abs(np.asarray(mismatch, dtype=float))
    if vcp.shape != size.shape or vcp.size < 2 or not np.all(np.isfinite(size)):
        raise BenchError("mismatch does not match the sweep")
    if np.any(np.diff(vcp) <= 0):
        raise BenchError("vcp must increase")
    k = int(np.argmin(np.abs(vcp - centre)))
    if size[k] > limit:
        raise BenchError(f"the match misses {limit}% at {vcp[k]:.3f} V already")

    def edge(direction):
        j = k
        while 0 <= j + direction < vcp.size and size[j + direction] <= limit:
            j += direction
        if not 0 <= j + direction < vcp.size:
            return float(vcp[j])
        a, b = j, j + direction
        return float(vcp[a] + (limit - size[a]) * (vcp[b] - vcp[a]) / (size[b] - size[a]))

    return edge(-1), edge(+1)


def event_times(first=EVENT_FIRST, count=EVENT_COUNT):
    return [first + k * 10e-9 for k in range(count)]


def event_waves(vdd, times=None, error=EVENT_ERROR, reset=EVENT_RESET):
    """Source waves of en and the four switch inputs for the events after the enable."""
    times = event_times() if times is None else times
    up = [change for t in times for change in ((t, 1), (t + reset, 0))]
    dn = [change for t in times for change in ((t - error, 1), (t + reset, 0))]
    waves = {"en": boost_pwl([(ENABLE_AT, 1)], vdd), "up": boost_pwl(up, vdd), "dn": boost_pwl(dn, vdd)}
    waves["upb"] = boost_pwl([(t, 1 - level) for t, level in up], vdd, first=1)
    waves["dnb"] = boost_pwl([(t, 1 - level) for t, level in dn], vdd, first=1)
    return waves


def events_deck(run, name):
    body = boost_circuit(run, event_waves(run.vdd)) + f"""
.control
tran 10p {event_times()[-1] + EVENT_SPAN[1]:.4e} 0 10p
wrdata {name}.txt i(Vmeter_vcp) i(Vmeter_ser)
.endc"""
    return run.deck("chargepump events after the enable", body)


def event_charges(time, current, times, span=EVENT_SPAN):
    """Charge into vcp over span around each event, C."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise BenchError("time and current differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise BenchError("the event waveform is not finite")
    if np.any(np.diff(time) < 0):
        raise BenchError("time must not run backwards")
    area = pulse_integral(time, current)
    charges = []
    for t in times:
        start, stop = t + span[0], t + span[1]
        if start < time[0] or stop > time[-1]:
            raise BenchError(f"the event at {t * 1e9:.2f} ns lies outside the run")
        charges.append(float(np.diff(np.interp([start, stop], time, area))[0]))
    return np.array(charges)


def enable_charge_ratio(charges, judged=EVENT_JUDGED):
    """Largest charge of the first `judged` events over the mean of the last two, signed.

    The last two events stand for the pump in lock. A pump that gives the first
    events the same charge reads 1.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < judged + 2 or not np.all(np.isfinite(charges)):
        raise BenchError(f"need {judged + 2} finite event charges")
    steady = np.mean(charges[-2:])
    if steady == 0 or np.sign(charges[-1]) != np.sign(charges[-2]):
        raise BenchError("the last two events differ in sign or carry no charge")
    return float(np.max(charges[:judged] / steady))


def boost_schedule(order, widths=BOOST_WIDTHS, start=BOOST_START):
    """(start, stop, direction) of the two pulses, bup first for order +1."""
    if order not in (1, -1):
        raise BenchError(f"order must be +1 or -1, got {order!r}")
    first, gap, second = widths
    return [(start, start + first, order), (start + first + gap, start + first + gap + second, -order)]


def boost_pwl(changes, vdd, edge=BOOST_EDGE, first=0):
    points = [f"0 {vdd if first else 0}"]
    for when, level in changes:
        points.append(f"{when:.4e} {points[-1].split()[1]}")
        points.append(f"{when + edge:.4e} {vdd if level else 0}")
    return "pwl(" + " ".join(points) + ")"


def boost_circuit(run, waves):
    """Bias, pump idle at 100 uA and the filter held at the centre through ammeters, every input through a driver."""
    levels = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "en": 1, "icp0": 1, "icp1": 0}
    text = [".option method=trap", DRIVER, f"Vdd vdd 0 {run.vdd}", f"Vbench vbench 0 {run.vdd}", BIAS_LOADS,
            "Xcp vdd 0 up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 iref "
            "vcp_pump ser_pump chargepump",
            "Vmeter_vcp vcp_pump vcp 0", "Vmeter_ser ser_pump ser 0",
            "Xlf vcp ser vtune 0 preset vmid loopfilter", "Vpreset preset 0 0",
            f"Vcp vcp 0 {CENTRE}", "Vser ser vcp 0"]
    for pin in PINS:
        value = waves.get(pin, f"{run.vdd if levels.get(pin, 0) else 0}")
        text += [f"V{pin} {pin}_src 0 {value}", f"R{pin} {pin}_src {pin}_in {BOOST_SOURCE_OHMS}",
                 f"Xdrive_{pin} vbench 0 {pin}_in {pin} driver"]
    return "\n".join(text)


def boost_dc_deck(run, codes=BOOST_CODES):
    """Operating points with the boost idle, then each code held on in each direction."""
    lines = [".control", "op", "wrdata boost_idle.txt i(Vmeter_vcp) i(Vmeter_ser)"]
    for code in codes:
        for pin, other in (("bup", "bdn"), ("bdn", "bup")):
            lines += [f"alter V{pin} dc = {run.vdd}", f"alter V{other} dc = 0"]
            lines += [f"alter Vbst{k} dc = {run.vdd if code >> k & 1 else 0}" for k in range(8)]
            lines += ["op", f"wrdata boost_{pin}{code}.txt i(Vmeter_vcp) i(Vmeter_ser)"]
    lines.append(".endc")
    return run.deck("chargepump boost currents held", boost_circuit(run, {}) + "\n" + "\n".join(lines))


def boost_pulse_deck(run, code, order, name):
    changes = {"bup": [], "bdn": [], "bst": []}
    pulses = boost_schedule(order)
    for start, stop, direction in pulses:
        changes["bup" if direction > 0 else "bdn"] += [(start, 1), (stop, 0)]
        changes["bst"] += [(start, 1), (stop, 0)]
    waves = {"bup": boost_pwl(changes["bup"], run.vdd), "bdn": boost_pwl(changes["bdn"], run.vdd)}
    waves.update({f"bst{k}": boost_pwl(changes["bst"] if code >> k & 1 else [], run.vdd) for k in range(8)})
    body = boost_circuit(run, waves) + f"""
.control
tran 10p {pulses[-1][1] + BOOST_TAIL:.4e} 0 20p
wrdata {name}.txt i(Vmeter_vcp) i(Vmeter_ser)
.endc"""
    return run.deck(f"chargepump boost pulses, code {code}, order {order:+d}", body)


def read_point(path):
    """(into vcp, into ser) in A from one operating point's wrdata file."""
    _, (vcp, ser) = bench.read_table(path, 2)
    if vcp.size != 1:
        raise BenchError(f"{path.name}: {vcp.size} rows, expected one operating point")
    return float(vcp[0]), float(ser[0])


def boost_pulse_figures(time, ser, order, settled):
    """Turn-on times, charge shares and tail charge of both pulses in one run.

    ser is the pump's current into ser, positive into the filter. settled maps each direction
    (+1, -1) to its DC ser current, positive. Each pulse starts half a source edge after
    its source does, and the idle current before the first pulse is taken out.
    """
    time, ser = np.asarray(time, dtype=float), np.asarray(ser, dtype=float)
    if time.shape != ser.shape:
        raise BenchError("time and current differ in length")
    keep = np.append(np.diff(time) > 0, True)
    time, ser = time[keep], ser[keep]
    pulses = boost_schedule(order)
    idle = (time > pulses[0][0] - 20e-9) & (time < pulses[0][0] - 1e-9)
    if np.count_nonzero(idle) < 2:
        raise BenchError("no idle time before the first pulse")
    rows = []
    for start, stop, direction in pulses:
        current = direction * (ser - np.mean(ser[idle]))
        start, stop = start + BOOST_EDGE / 2, stop + BOOST_EDGE / 2
        after = min(stop + BOOST_WIDTHS[1], time[-1])
        rows.append(dict(direction=direction,
                         rise50=turn_on_time(time, current, start, stop, settled[direction], 0.5),
                         rise90=turn_on_time(time, current, start, stop, settled[direction], 0.9),
                         share=charge_share(time, current, start, stop, settled[direction]),
                         tail=charge_share(time, current, stop, after, settled[direction])
                         * (after - stop) / (stop - start)))
    return rows


def pulse_integral(time, current):
    """Running trapezoidal integral of current over time."""
    return np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])


def check_pulse(time, current, start, stop, settled):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise BenchError("the pulse waveform is empty or not finite")
    if np.any(np.diff(time) < 0):
        raise BenchError("time must not run backwards")
    if not (math.isfinite(settled) and settled > 0):
        raise BenchError(f"the DC boost current {settled!r} must be positive")
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError("the pulse lies outside the run")
    return time, current


def turn_on_time(time, current, start, stop, settled, share, window=BOOST_WINDOW):
    """Time from start after which current stays at or above share of settled until stop.

    The current is first averaged over window, centred on each sample, from its
    running charge. A held node's wire capacitance leaves the trapezoidal rule
    ringing from one time step to the next, and the mean over a few steps removes
    it without moving a turn-on by more than half the window. current carries the
    pulse's own sign, so a pulse of the wrong direction never turns on (inf).
    """
    time, current = check_pulse(time, current, start, stop, settled)
    if not window > 0:
        raise BenchError(f"window {window!r} must be positive")
    inside = (time >= start + window / 2) & (time < stop - window / 2)
    if np.count_nonzero(inside) < 2:
        raise BenchError("no samples inside the pulse")
    t = time[inside]
    area = pulse_integral(time, current)
    mean = (np.interp(t + window / 2, time, area) - np.interp(t - window / 2, time, area)) / window
    level = share * settled
    below = np.nonzero(mean < level)[0]
    if below.size == 0:
        return float(t[0] - start)
    last = below[-1]
    if last == mean.size - 1:
        return math.inf
    a, b = last, last + 1
    return float(t[a] + (level - mean[a]) * (t[b] - t[a]) / (mean[b] - mean[a]) - start)


def charge_share(time, current, start, stop, settled):
    """Charge delivered from start to stop over settled times the width."""
    time, current = check_pulse(time, current, start, stop, settled)
    area = pulse_integral(time, current)
    charge = np.diff(np.interp([start, stop], time, area))[0]
    return float(charge / (settled * (stop - start)))


def main():
    run = bench.context(CELLS, description=__doc__)

    # DC sweeps
    bench.ngspice(run, "sweep", sweep_deck(run))
    by_code = {}
    for code in CODES:
        vcp, up = read_sweep(run, f"up{code}")
        _, dn = read_sweep(run, f"dn{code}")
        by_code[code] = (up, dn, mismatch_pct(up, dn))
    worst, signed, at_vcp, at_code = worst_in_window(vcp, {c: m for c, (_, _, m) in by_code.items()})
    envelope = np.max([np.abs(m) for _, _, m in by_code.values()], axis=0)
    low, high = holding_window(vcp, envelope)

    # first events after the enable
    bench.ngspice(run, "events", events_deck(run, "events"))
    time, (current, _) = bench.read_table(run.folder / "events.txt", 2)
    charges = event_charges(time, current, event_times())
    ratio = enable_charge_ratio(charges)
    print("event charges after the enable: " + ", ".join(f"{q * 1e15:.2f}" for q in charges) + " fC",
          file=sys.stderr)

    # boost turn-on
    bench.ngspice(run, "boostdc", boost_dc_deck(run))
    idle_vcp, idle_ser = read_point(run.folder / "boost_idle.txt")
    rise50 = rise90 = tail = 0.0
    share = math.inf
    for code in BOOST_CODES:
        settled = {}
        for pin, direction in (("bup", 1), ("bdn", -1)):
            _, ser = read_point(run.folder / f"boost_{pin}{code}.txt")
            settled[direction] = direction * (ser - idle_ser)
        for order in (1, -1):
            name = f"boost{code}_{'up' if order > 0 else 'dn'}"
            bench.ngspice(run, name, boost_pulse_deck(run, code, order, name))
            time, (_, ser) = bench.read_table(run.folder / f"{name}.txt", 2)
            for row in boost_pulse_figures(time, ser, order, settled):
                rise50, rise90 = max(rise50, row["rise50"]), max(rise90, row["rise90"])
                share = min(share, row["share"])
                tail = max(tail, abs(row["tail"]))
                label = f"code {code}, {'bup' if row['direction'] > 0 else 'bdn'}"
                print(f"{label}: 50% after {row['rise50'] * 1e9:.2f} ns, 90% after {row['rise90'] * 1e9:.2f} ns, "
                      f"charge share {row['share']:.3f}, tail {row['tail'] * 100:+.2f}%", file=sys.stderr)

    print(f"mismatch_pct = {worst:.3f}")
    print(f"mismatch_signed_pct = {signed:.3f}")
    print(f"mismatch_at_vcp = {at_vcp:.3f}")
    print(f"mismatch_at_code = {at_code}")
    for code, (up, dn, mismatch) in by_code.items():
        centre = int(np.argmin(np.abs(vcp - CENTRE)))
        inside = (vcp >= WINDOW[0] - 1e-9) & (vcp <= WINDOW[1] + 1e-9)
        print(f"up_ua_code{code} = {up[centre] * 1e6:.2f}")
        print(f"dn_ua_code{code} = {dn[centre] * 1e6:.2f}")
        print(f"mismatch_pct_code{code} = {np.max(np.abs(mismatch[inside])):.3f}")
    print(f"window_low_v = {low:.3f}")
    print(f"window_high_v = {high:.3f}")
    print(f"enable_charge_ratio = {ratio:.3f}")
    print(f"event_charge_fc = {np.mean(charges[-2:]) * 1e15:.2f}")
    # a pulse that never gets there reads as its own width
    print(f"boost_rise50_ns = {min(rise50, BOOST_WIDTHS[0]) * 1e9:.2f}")
    print(f"boost_rise90_ns = {min(rise90, BOOST_WIDTHS[0]) * 1e9:.2f}")
    print(f"boost_share_min = {share:.4f}")
    print(f"boost_tail_pct = {tail * 100:.3f}")
    print(f"idle_vcp_pa = {idle_vcp * 1e12:.1f}")
    print(f"idle_ser_pa = {idle_ser * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, BenchError, OSError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
