"""Behavioural oscillator and 30/31 divider for the loop deck, fitted to measured band curves.

We integrate the oscillator's phase in VCO cycles from the selected band's curve and
keep the end of the running count in event-driven real nodes, which step by 30 + a
after each divided edge. A held node predicts the time at which the phase reaches that
end, and div rises as a function of time, divider_delay_s after it, under a train of
breakpoints that lets the deck run at steps of up to 50 ps.
"""

import math
import re

import numpy as np

from stophop.model import Curve

CODES = range(8)

# phase integrator and held nodes
CAPACITANCE = 1e-12
HOLD_TAU_S = 20e-12

# div edge from 10 to 90 %
EDGE_S = 60e-12

# bank bits and swallow input: tanh gain on the level normalized to the supply
LEVEL_GAIN = 40.0

# the count's end moves this long after the swallow read, in a ramp of BRIDGE_EDGE_S
SETTLE_S = 0.5e-9
BRIDGE_EDGE_S = 50e-12

# prediction of the count's end time, and the phase over which it is frozen
PREDICT_TAU_S = 100e-12
GATE_CYCLES = 0.05

# breakpoints over each div edge: alert LEAD_S ahead, then TRAIN_POINTS marks
# TRAIN_STEP_S apart from TRAIN_BEFORE_S ahead of the edge, which covers the edge for
# time steps up to 50 ps
LEAD_S = 200e-12
TRAIN_BEFORE_S = 90e-12
TRAIN_STEP_S = 10e-12
TRAIN_POINTS = 13

# divider delay plus swallow delay, so that the end time settles within the count
MAX_DELAY_S = 5e-9

# delay of the event-driven parts that carry no timing
EVENT_S = 1e-12


def _number(x):
    return f"{float(x):.17g}"


def _check_curves(curves):
    if not isinstance(curves, dict) or not curves:
        raise ValueError("curves: need a dict of band code to [(vtune V, frequency Hz), ...]")
    checked = {}
    for code, points in curves.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
            raise ValueError(f"band code {code!r}: must be an integer 0..7")
        if points is None:
            raise ValueError(f"band {code}: no curve")
        try:
            table = np.asarray(points, dtype=float)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"band {code}: points are not (vtune, frequency) pairs") from exc
        if table.size == 0:
            raise ValueError(f"band {code}: no curve")
        if table.ndim != 2 or table.shape[1] != 2:
            raise ValueError(f"band {code}: points are not (vtune, frequency) pairs")
        if table.shape[0] < 2:
            raise ValueError(f"band {code}: need at least two points, got {table.shape[0]}")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"band {code}: values are not finite")
        if np.any(np.diff(table[:, 0]) <= 0):
            raise ValueError(f"band {code}: vtune must rise strictly")
        if np.any(table[:, 1] <= 0):
            raise ValueError(f"band {code}: frequencies must be positive")
        checked[int(code)] = table
    return checked


def _curve_expression(table, node):
    """Frequency in GHz against v(node), the same natural spline and end lines as model.Curve."""
    curve = Curve(table[:, 0], table[:, 1])
    volts = curve.vtune
    c = curve.coefficients / 1e9
    x = f"v({node})"

    def polynomial(i):
        d = f"({x}-{_number(volts[i])})"
        return f"((({_number(c[0, i])}*{d}+{_number(c[1, i])})*{d}+{_number(c[2, i])})*{d}+{_number(c[3, i])})"

    low = f"({_number(float(curve(curve.low)) / 1e9)}+{_number(curve.slope_low / 1e9)}*({x}-{_number(curve.low)}))"
    high = f"({_number(float(curve(curve.high)) / 1e9)}+{_number(curve.slope_high / 1e9)}*({x}-{_number(curve.high)}))"
    expression = high
    for i in reversed(range(volts.size - 1)):
        expression = f"({x}<{_number(volts[i + 1])} ? {polynomial(i)} : {expression})"
    return f"({x}<{_number(curve.low)} ? {low} : {expression})"


def _level(node):
    """0 to 1 for a logic level on node, switching at half the supply."""
    return f"(0.5+0.5*tanh({_number(LEVEL_GAIN)}*((v({node})-v(vss))/max(v(vdd)-v(vss),0.1)-0.5)))"


def _weight(code):
    factors = [f"v(s{bit})" if code >> bit & 1 else f"(1-v(s{bit}))" for bit in range(3)]
    return "*".join(factors)


def subcircuit(curves, divider_delay_s, varactor_f, name="vcodiv", swallow_delay_s=2.7e-9):
    """ngspice text of `.subckt NAME vdd vss vtune b0 b1 b2 a div fghz`.

    The instance parameter cycles (default 0) is the number of VCO cycles of the first
    count already done at time 0. The first count divides by 30 + a as a stands at the
    operating point, and every later count by 30 + a as read swallow_delay_s after the
    div edge that opens it. A band code that has no curve holds the frequency that the
    last selected band gave.
    """
    bands = _check_curves(curves)
    for label, value in (("divider_delay_s", divider_delay_s), ("swallow_delay_s", swallow_delay_s)):
        try:
            value = float(value)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"{label}: not a number ({value!r})") from exc
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{label} = {value!r} must be a delay of 0 s or more")
    if float(divider_delay_s) + float(swallow_delay_s) > MAX_DELAY_S:
        raise ValueError(f"divider_delay_s + swallow_delay_s must be within {MAX_DELAY_S:g} s")
    try:
        varactor_f = float(varactor_f)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"varactor_f: not a number ({varactor_f!r})") from exc
    if not math.isfinite(varactor_f) or varactor_f <= 0:
        raise ValueError(f"varactor_f = {varactor_f!r} must be a positive capacitance")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(name)):
        raise ValueError(f"subcircuit name {name!r} is not a plain identifier")

    delay = float(divider_delay_s)
    swallow = float(swallow_delay_s)
    rate = _number(CAPACITANCE * 1e9)
    hold = _number(CAPACITANCE / HOLD_TAU_S)
    valid = "+".join(_weight(code) for code in sorted(bands))
    selected = "+".join(f"{_weight(code)}*v(f{code})" for code in sorted(bands))
    first = min(bands)
    fast = _number(EVENT_S)
    width_ns = EDGE_S * 1e9 / (2 * math.atanh(0.8))

    lines = [
        f".subckt {name} vdd vss vtune b0 b1 b2 a div fghz params: cycles=0",
        f"Cvar vtune vss {_number(varactor_f)}",
        "",
        "* band curves in GHz",
        "Bvt vt 0 V=v(vtune)-v(vss)",
    ]
    for code in sorted(bands):
        lines.append(f"Bf{code} f{code} 0 V={_curve_expression(bands[code], 'vt')}")

    lines += [
        "",
        "* bank bits",
        *[f"Bs{bit} s{bit} 0 V={_level(f'b{bit}')}" for bit in range(3)],
        "",
        "* selected band, held through codes without a curve",
        "* fhold follows f and freezes when the bits leave the given codes. At the operating",
        "* point it takes the lowest given band, so an unknown starting code has a frequency.",
        f"Bf f 0 V={selected}+(1-({valid}))*v(fhold)",
        f"Chold fhold 0 {_number(CAPACITANCE)}",
        f"Bhold 0 fhold I=time>0 ? {hold}*(v(f)-v(fhold)) : 1e-3*({selected}+(1-({valid}))*v(f{first})-v(fhold))",
        "Bprobe fghz vss V=v(f)",
        "",
    ]

    lines += [
        "* phase in VCO cycles",
        f"Cphase x 0 {_number(CAPACITANCE)}",
        f"Bphase 0 x I=time>0 ? {rate}*v(f) : 1e-3*({{cycles}}-v(x))",
        "",
        "* end of the running count in VCO cycles",
        "* The first count divides by 30 + a at the operating point. Later counts add",
        "* their modulus in event-driven real nodes, which hold it exactly.",
        f"Bswallow an 0 V={_level('a')}",
        f"Cstart r0 0 {_number(CAPACITANCE)}",
        "Bstart 0 r0 I=time>0 ? 0 : 1e-3*(30+v(an)-v(r0))",
        "Bend r 0 V=v(r0)+v(r30)+v(r1)",
        "",
    ]
    lines += [
        "* end time of the running count, in ns",
        "* The node follows time-(x-r)/f, which is the time at which x will reach r if f",
        "* holds, and stops following as x passes r. At that moment the prediction is",
        "* exact whatever f did before, and the edge below is a function of time.",
        "Bpredict tp 0 V=time*1e9-(v(x)-v(r))/max(v(f),0.1)",
        f"Cend_time te 0 {_number(CAPACITANCE)}",
        f"Bend_time 0 te I=time>0 ? {_number(CAPACITANCE / PREDICT_TAU_S)}*(0.5-0.5*tanh((v(x)-v(r))/{_number(GATE_CYCLES)}))*(v(tp)-v(te))"
        " : 1e-3*(v(tp)-v(te))",
        "",
        "* divided clock, one divider delay after the count ends",
        f"Bedge cn 0 V=0.5+0.5*tanh((time*1e9-v(te)-{_number(delay * 1e9)})/{_number(width_ns)})",
        "Bdiv div vss V=(v(vdd)-v(vss))*v(cn)",
        "",
        "* time points across the edge",
        "* ngspice does not shorten its step for an edge of a behavioural source, so a train",
        "* of breakpoints is laid over each edge. It starts from an alert one lead ahead and",
        "* is long enough to cover the edge wherever the alert's time point fell.",
        f"Bsoon soon 0 V=0.5+0.5*tanh((time*1e9-v(te)-{_number((delay - LEAD_S) * 1e9)})/{_number(width_ns)})",
        f"Aalert [soon] [alert] {name}_sense",
        f"Atrain0 alert train0 {name}_first",
        *[f"Atrain{k} train{k - 1} train{k} {name}_next" for k in range(1, TRAIN_POINTS)],
        f"Amarks [{' '.join(f'train{k}' for k in range(TRAIN_POINTS))}]"
        f" [{' '.join(f'mark{k}' for k in range(TRAIN_POINTS))}] {name}_mark",
        *[f"Rmark{k} mark{k} 0 1k" for k in range(TRAIN_POINTS)],
    ]
    lines += [
        "",
        "* swallow read and count",
        f"Aread [cn an] [clock swallow] {name}_sense",
        f"Adelay clock read {name}_read",
        f"Aswallow swallow read NULL NULL extra NULL {name}_flop",
        f"Asettle read step {name}_settle",
        f"Aextra [step extra] stepextra {name}_and",
        f"Acount30 next30 step count30 {name}_register",
        f"Aadd30 count30 next30 {name}_add30",
        f"Acount1 next1 stepextra count1 {name}_register",
        f"Aadd1 count1 next1 {name}_add1",
        f"Ar30 count30 r30 {name}_level",
        f"Ar1 count1 r1 {name}_level",
        f".model {name}_sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay={fast} fall_delay={fast})",
        f".model {name}_flop d_dff(clk_delay={fast} set_delay={fast} reset_delay={fast} rise_delay={fast} fall_delay={fast} ic=0)",
        f".model {name}_read d_buffer(rise_delay={_number(max(swallow, EVENT_S))} fall_delay={fast})",
        f".model {name}_settle d_buffer(rise_delay={_number(SETTLE_S)} fall_delay={fast})",
        f".model {name}_and d_and(rise_delay={fast} fall_delay={fast})",
        f".model {name}_register real_delay(delay={fast})",
        f".model {name}_add30 real_gain(gain=1 out_offset=30 delay={fast})",
        f".model {name}_add1 real_gain(gain=1 out_offset=1 delay={fast})",
        f".model {name}_first d_buffer(rise_delay={_number(LEAD_S - TRAIN_BEFORE_S)} fall_delay={fast})",
        f".model {name}_next d_buffer(rise_delay={_number(TRAIN_STEP_S)} fall_delay={fast})",
        f".model {name}_mark dac_bridge(out_low=0 out_high=1 t_rise={fast} t_fall={fast})",
        f".model {name}_level real_to_v(gain=1 transition_time={_number(BRIDGE_EDGE_S)})",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def start_cycles(frequency_hz, n, divider_delay_s, first_edge_s):
    """The cycles parameter that puts the first div edge at first_edge_s, if f holds until then."""
    values = [float(v) for v in (frequency_hz, n, divider_delay_s, first_edge_s)]
    if not all(math.isfinite(v) for v in values) or values[0] <= 0 or n not in (30, 31):
        raise ValueError("need a positive frequency, n of 30 or 31 and finite times")
    cycles = n - (first_edge_s - divider_delay_s) * frequency_hz
    if not 0 <= cycles < n:
        raise ValueError(f"a first edge at {first_edge_s:g} s needs {cycles:g} cycles, outside 0 to {n}")
    return cycles

