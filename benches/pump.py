#!/usr/bin/env python3
"""Pump bench: up and down current match over the tuning window at every code, and the replica loop's settling."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from stophop import bench, edges  # noqa: E402

CELLS = ["chargepump", "bias", "loopfilter"]
CODES = (0, 1, 2, 3)
WINDOW = (0.30, 0.80)
CENTRE = 0.55
LIMIT_PCT = 5.0

# The sweep runs past the window so that the bench can show where the match ends.
SWEEP = (0.20, 0.95, 0.01)

# settling run: the pump enable steps with up held on
STEP_AT = 20e-9
STEP_STOP = 320e-9
SETTLE_VCP = (0.30, 0.55, 0.80)
SETTLE_CODES = (0, 3)
SETTLE_BAND = 0.01

# Loads of the bias block's other outputs: the diode of each receiving mirror.
BIAS_LOADS = """
Xbias vdd 0 iref iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias
XDldo iref_ldo iref_ldo 0 0 sg13_lv_nmos w=2u l=1u
XDvco iref_vco iref_vco 0 0 sg13_lv_nmos w=2u l=1u
XDdiv iref_div iref_div 0 0 sg13_lv_nmos w=2u l=1u
XDbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=2u l=1u
Cvtune vtune 0 0.6p
"""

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


def settle_deck(run, code, vcp, name):
    levels = {**code_levels(code), **direction_levels("up")}
    body = circuit(run, levels, vcp, enable=STEP_AT) + f"""
.control
tran 10p {STEP_STOP:.4e} 0 100p
wrdata {name}.txt i(Vcp)
.endc"""
    return run.deck("chargepump enable step", body)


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


def settle_time(time, current, start, final, band=SETTLE_BAND):
    """Time from start until current stays within band (a fraction) of final; inf if it never does."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise BenchError("the settling waveform is empty or not finite")
    if not math.isfinite(final) or final <= 0:
        raise BenchError("the final current must be positive")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise BenchError("no samples after the step")
    t, i = time[after], current[after]
    outside = np.nonzero(np.abs(i - final) > band * final)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == i.size - 1:
        return math.inf
    return float(t[outside[-1] + 1] - start)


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

    # replica loop after an enable step
    settle = 0.0
    for code in SETTLE_CODES:
        up = by_code[code][0]
        for level in SETTLE_VCP:
            name = f"settle{code}_{int(round(level * 100)):03d}"
            bench.ngspice(run, name, settle_deck(run, code, level, name))
            time, (current,) = bench.read_table(run.folder / f"{name}.txt", 1)
            final = float(np.interp(level, vcp, up))
            settle = max(settle, settle_time(time, current, STEP_AT, final))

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
    print(f"settle_ns = {settle * 1e9 if math.isfinite(settle) else STEP_STOP * 1e9:.1f}")
    if not math.isfinite(settle):
        print("the up current had not settled by the end of a run", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, BenchError, OSError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
