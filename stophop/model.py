"""Edge-by-edge time-domain model of the stophop loop.

Between events the filter is a linear RC network driven by constant currents, which we
solve exactly in its modal coordinates. The VCO phase is the integral of the active
band's measured curve along that exact vtune trajectory, and the divided edges are the
times where the phase has advanced by N cycles. Events are reference edges, divided
edges, PFD resets and control changes made between calls to advance().
"""

import bisect
import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

from stophop.edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
NOMINAL_CASE = ROOT / "tests" / "cases" / "model_typical.json"

# A pump pulse is cut into steps of this length, so the current follows vcp through
# its table (the currents are taken at each step's predicted midpoint).
PUMP_STEP_S = 0.25e-9

# Gauss-Legendre pieces for the phase integral, short against the fastest filter mode
PIECE_S = 2.5e-9
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(5)
_NODES = (_NODES + 1) / 2
_WEIGHTS = _WEIGHTS / 2

# a boost pulse whose turn-on is tabled is cut into steps of this length
BOOST_STEP_S = 1e-9

PHASE_TOLERANCE = 1e-9
TIME_EPS = 1e-18

# vtune window of the Kvco and lock fits
TUNING_WINDOW_V = (0.30, 0.80)


class ParameterError(ValueError):
    pass


class TableError(MeasurementError):
    """A bounded loop looked up its pump table or band curve outside the measured points."""


@dataclass
class BoostRise:
    """Boost current as a share of its DC value against time after the pulse starts.

    first holds the tables of a pulse from an idle DAC and second those of a pulse that
    follows the other direction's pulse after gap_s, each keyed by direction (+1
    source, -1 sink) as (times s, shares).
    """

    first: dict
    second: dict
    gap_s: float


@dataclass
class Params:
    reference_hz: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    vmid: float
    pump_vcp: np.ndarray
    pump_up: dict
    pump_dn: dict
    boost_codes: np.ndarray
    boost_up_ser: np.ndarray
    boost_up_vcp: np.ndarray
    boost_dn_ser: np.ndarray
    boost_dn_vcp: np.ndarray
    up_width_s: float
    dn_width_s: float
    divider_delay_s: float
    bands: dict
    early_offset_s: float = 0.0
    swallow_delay_s: float = 2.7e-9
    # one (times, offsets) table for every band change, or a dict of one for each
    # direction ("up" to a band of higher frequency, "down" to a lower)
    bank_step: object = None
    boost_rise: BoostRise = None
    # how long each input stays high after its edge, for the edges the PFD holds
    ref_high_s: float = 5e-9
    div_high_s: float = 3.3e-9
    pfd_race_s: float = 0.0
    # delay from the reset's end to a held edge's set, as (lead, delay) pairs (PhaseDetector)
    pfd_hold_table: tuple = ()
    # the bank code before a loop starts (the search's last code at a cold start), so that
    # a loop whose own band differs starts with that band change
    band_before: int = None


class Cycle(NamedTuple):
    ref_s: float
    div_s: float
    phase_error_s: float
    frequency_hz: float


# parameter checks

def _finite(name, value, low=None, strict=True):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise ParameterError(f"{name}: not a number ({value!r})") from exc
    if not math.isfinite(value):
        raise ParameterError(f"{name}: not finite")
    if low is not None and (value <= low if strict else value < low):
        raise ParameterError(f"{name} = {value:g} must be {'above' if strict else 'at least'} {low:g}")
    return value


def _array(name, values, length=None, low=None, least=1):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ParameterError(f"{name}: not a numeric array") from exc
    if values.ndim != 1 or values.size < least:
        raise ParameterError(f"{name}: need a 1-D array of at least {least} values, got shape {values.shape}")
    if length is not None and values.size != length:
        raise ParameterError(f"{name}: {values.size} values, expected {length}")
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"{name}: values are not finite")
    if low is not None and np.any(values < low):
        raise ParameterError(f"{name}: values below {low:g}")
    return values


def _rising(name, values):
    if np.any(np.diff(values) <= 0):
        raise ParameterError(f"{name}: values must rise strictly")
    return values


def check(params):
    """Raise ParameterError for any missing, garbled or unphysical parameter."""
    if not isinstance(params, Params):
        raise ParameterError(f"expected Params, got {type(params).__name__}")
    _finite("reference_hz", params.reference_hz, 0)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        _finite(name, getattr(params, name), 0)
    _finite("vmid", params.vmid)
    for name in ("up_width_s", "dn_width_s", "divider_delay_s", "swallow_delay_s", "ref_high_s", "div_high_s",
                 "pfd_race_s"):
        _finite(name, getattr(params, name), 0, strict=False)
    hold_columns(params.pfd_hold_table)
    _finite("early_offset_s", params.early_offset_s)
    if params.divider_delay_s + params.swallow_delay_s >= 1 / params.reference_hz:
        raise ParameterError("the swallow input must be read within the division period")

    grid = _rising("pump_vcp", _array("pump_vcp", params.pump_vcp, least=2))
    for name in ("pump_up", "pump_dn"):
        table = getattr(params, name)
        if not isinstance(table, dict) or not table:
            raise ParameterError(f"{name}: need a dict of icp code to currents")
        for code, currents in table.items():
            _array(f"{name}[{code}]", currents, grid.size, low=0)
    if set(params.pump_up) != set(params.pump_dn):
        raise ParameterError("pump_up and pump_dn must hold the same icp codes")

    codes = _rising("boost_codes", _array("boost_codes", params.boost_codes, low=0))
    for name in ("boost_up_ser", "boost_up_vcp", "boost_dn_ser", "boost_dn_vcp"):
        _array(name, getattr(params, name), codes.size, low=0)

    if not isinstance(params.bands, dict) or not params.bands:
        raise ParameterError("bands: need a dict of band code to (vtune, frequency)")
    for band, curve in params.bands.items():
        try:
            vtune, frequency = curve
        except (TypeError, ValueError) as exc:
            raise ParameterError(f"band {band}: expected a (vtune, frequency) pair") from exc
        vtune = _array(f"band {band} vtune", vtune, least=2)
        _rising(f"band {band} vtune", vtune)
        frequency = _array(f"band {band} frequency", frequency, vtune.size)
        if np.any(frequency <= 0):
            raise ParameterError(f"band {band}: frequency must be positive")
        _rising(f"band {band} frequency", frequency)
    bank_tables(params.bank_step)
    if params.band_before is not None and (isinstance(params.band_before, bool)
                                           or not isinstance(params.band_before, (int, np.integer))):
        raise ParameterError(f"band_before must be a band code, got {params.band_before!r}")
    if params.boost_rise is not None:
        rise = params.boost_rise
        if not isinstance(rise, BoostRise):
            raise ParameterError(f"boost_rise: expected BoostRise, got {type(rise).__name__}")
        _finite("boost_rise gap_s", rise.gap_s, 0, strict=False)
        for name in ("first", "second"):
            tables = getattr(rise, name)
            if not isinstance(tables, dict) or set(tables) != {1, -1}:
                raise ParameterError(f"boost_rise {name}: need tables for directions +1 and -1")
            for direction, table in tables.items():
                Profile(table, f"boost_rise {name}[{direction:+d}]")
    return params


# tuning curve

class Curve:
    """A band's frequency against vtune, with straight lines beyond the table.

    The points inside TUNING_WINDOW_V get their own natural cubic spline, so Kvco
    and the lock voltage do not move when points outside the window are added.
    Points outside it are joined to the window's ends by a monotone cubic.
    """

    def __init__(self, vtune, frequency):
        self.vtune = np.asarray(vtune, dtype=float)
        self.frequency = np.asarray(frequency, dtype=float)
        low, high = TUNING_WINDOW_V
        inside = np.flatnonzero((self.vtune >= low - 1e-9) & (self.vtune <= high + 1e-9))
        if inside.size >= 3 and (inside[0] > 0 or inside[-1] < self.vtune.size - 1):
            first, last = inside[0], inside[-1]
            self.coefficients = np.empty((4, self.vtune.size - 1))
            pieces = ((slice(first, last), CubicSpline, dict(bc_type="natural")),
                      (slice(0, first), PchipInterpolator, {}),
                      (slice(last, self.vtune.size - 1), PchipInterpolator, {}))
            for span, kind, options in pieces:
                if span.stop > span.start:
                    knots = slice(span.start, span.stop + 1)
                    self.coefficients[:, span] = kind(self.vtune[knots], self.frequency[knots], **options).c
        elif self.vtune.size >= 3:
            spline = CubicSpline(self.vtune, self.frequency, bc_type="natural")
            self.coefficients = spline.c
        else:
            slope = (self.frequency[1] - self.frequency[0]) / (self.vtune[1] - self.vtune[0])
            self.coefficients = np.array([[0.0], [0.0], [slope], [self.frequency[0]]])
        self.low, self.high = self.vtune[0], self.vtune[-1]
        self.slope_low = float(self._slope_inside(self.low))
        self.slope_high = float(self._slope_inside(self.high))

    def _index(self, v):
        return np.clip(np.searchsorted(self.vtune, v, "right") - 1, 0, self.vtune.size - 2)

    def _slope_inside(self, v):
        i = self._index(v)
        d = v - self.vtune[i]
        c = self.coefficients
        return (3 * c[0, i] * d + 2 * c[1, i]) * d + c[2, i]

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        inside = np.clip(v, self.low, self.high)
        i = self._index(inside)
        d = inside - self.vtune[i]
        c = self.coefficients
        f = ((c[0, i] * d + c[1, i]) * d + c[2, i]) * d + c[3, i]
        return f + np.where(v < self.low, self.slope_low, self.slope_high) * (v - inside)

    def slope(self, v):
        v = np.asarray(v, dtype=float)
        inside = np.clip(v, self.low, self.high)
        return np.where(v < self.low, self.slope_low, np.where(v > self.high, self.slope_high,
                                                                 self._slope_inside(inside)))

    def voltage(self, frequency):
        """vtune that gives frequency, on the extended curve."""
        f0, f1 = float(self(self.low)), float(self(self.high))
        if frequency < f0:
            return self.low - (f0 - frequency) / self.slope_low
        if frequency > f1:
            return self.high + (frequency - f1) / self.slope_high
        return brentq(lambda v: float(self(v)) - frequency, self.low, self.high, xtol=1e-12)


# tables against time

class Profile:
    """A value against time since an event, from a (times, values) table.

    The value is linear between the table's points and holds its first value from the
    event to the first point. After the last point it is zero (a bank switch's offset
    dies out) or holds the last value (a boost current stays on).
    """

    def __init__(self, table, name, zero_after=False):
        try:
            times, values = table
        except (TypeError, ValueError) as exc:
            raise ParameterError(f"{name}: expected a (times, values) pair") from exc
        times = _rising(f"{name} times", _array(f"{name} times", times, low=0))
        values = _array(f"{name} values", values, times.size)
        if times[0] > 0:
            times, values = np.r_[0.0, times], np.r_[values[0], values]
        if times.size == 1:
            raise ParameterError(f"{name}: need points after the event")
        self.times, self.values = times, values
        self.end = float(times[-1])
        self.tail = 0.0 if zero_after else float(values[-1])
        self.slopes = np.diff(values) / np.diff(times)
        self.area = np.r_[0.0, np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(times))]

    def __call__(self, age):
        age = np.asarray(age, dtype=float)
        return np.where(age <= self.end, np.interp(np.maximum(age, 0.0), self.times, self.values), self.tail)

    def integral(self, age):
        """Integral from the event to age."""
        age = np.maximum(np.asarray(age, dtype=float), 0.0)
        inside = np.minimum(age, self.end)
        k = np.clip(np.searchsorted(self.times, inside, "right") - 1, 0, self.times.size - 2)
        d = inside - self.times[k]
        return self.area[k] + self.values[k] * d + self.slopes[k] * d * d / 2 + self.tail * (age - inside)

    def mean(self, start, stop):
        return float(self.integral(stop) - self.integral(start)) / (stop - start)


BANK_DIRECTIONS = ("up", "down")


def bank_tables(bank_step):
    """bank_step as a Profile for each direction, or None with no table.

    A single table serves both directions. A dict must hold exactly the keys "up" and
    "down".
    """
    if bank_step is None:
        return None
    if isinstance(bank_step, dict):
        if set(bank_step) != set(BANK_DIRECTIONS):
            raise ParameterError(f"bank_step: need tables for {' and '.join(BANK_DIRECTIONS)}, "
                                 f"got {sorted(map(str, bank_step))}")
        return {direction: Profile(bank_step[direction], f"bank_step[{direction}]", zero_after=True)
                for direction in BANK_DIRECTIONS}
    profile = Profile(bank_step, "bank_step", zero_after=True)
    return {direction: profile for direction in BANK_DIRECTIONS}


# filter network

class Filter:
    """C2 at vcp, R1 from vcp to ser, C1 at ser, R3 from vcp to vtune, C3 at vtune.

    The state is held in modal coordinates z, with x = [vcp, ser, vtune] = M z. The
    network is symmetric in the coordinates sqrt(C) x, so the modes are real and
    orthogonal, and one of them (total charge) has a zero rate.
    """

    def __init__(self, params):
        capacitance = np.array([params.c2, params.c1, params.c3])
        g1, g3 = 1 / params.r1, 1 / params.r3
        conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
        root = np.sqrt(capacitance)
        rates, modes = np.linalg.eigh(conductance / np.outer(root, root))
        order = np.argsort(rates)
        # the network has no path to ground, so exactly one mode (charge) has a zero rate
        rates[order[0]] = 0.0
        self.rates = rates[order]
        modes = modes[:, order]
        self.to_state = modes / root[:, None]
        self.to_modes = modes.T * root[None, :]
        self.inputs = modes.T[:, :2] / root[None, :2]
        self.capacitance = capacitance
        self.conductance = conductance
        self.preset_rate = 1 / (params.r3 * params.c3)

    def modes(self, x):
        return self.to_modes @ np.asarray(x, dtype=float)

    def state(self, z):
        return self.to_state @ z


class Segment:
    """State over one interval of constant currents: z(t) = offset + drift t + amplitude exp(-rate t)."""

    __slots__ = ("offset", "drift", "amplitude", "rates", "to_state", "preset")

    def __init__(self, network, z0, currents, preset=None):
        self.to_state = network.to_state
        self.preset = preset
        if preset is not None:
            # vcp and ser held at vmid; only vtune moves, through R3 into C3
            self.rates = np.array([0.0, 0.0, network.preset_rate])
            vtune = network.state(z0)[2]
            self.offset = np.array([preset, preset, preset])
            self.drift = np.zeros(3)
            self.amplitude = np.array([0.0, 0.0, vtune - preset])
            return
        rates = network.rates
        b = network.inputs @ currents
        self.rates = rates
        moving = rates > 0
        settle = np.where(moving, b / np.where(moving, rates, 1.0), 0.0)
        self.offset = np.where(moving, settle, z0)
        self.drift = np.where(moving, 0.0, b)
        self.amplitude = np.where(moving, z0 - settle, 0.0)

    def modal(self, t):
        return self.offset + self.drift * t + self.amplitude * np.exp(-self.rates * t)

    def state(self, t):
        if self.preset is not None:
            return self.modal(t)
        return self.to_state @ self.modal(t)

    def vtune(self, t):
        """vtune at an array of times."""
        t = np.asarray(t, dtype=float)
        if self.preset is not None:
            return self.preset + self.amplitude[2] * np.exp(-self.rates[2] * t)
        row = self.to_state[2]
        return (row @ self.offset + row @ self.drift * t
                + np.exp(-np.outer(t, self.rates)) @ (row * self.amplitude))


# phase detector

class PhaseDetector:
    """Tristate PFD whose outputs hold until reset.

    Each edge sets its own output. When both are set, up clears up_width_s and dn
    clears dn_width_s after the later edge. An edge that arrives while that reset is
    under way is held as long as its input stays high (ref_high_s, div_high_s), as
    the edge flops hold it, and sets its output once both have cleared. An edge on
    an output that is already set, with no reset under way, is lost, unless the
    other input's edge follows within race_s: the flops decide between the two in
    a race whose outcome turns within that time.

    A held edge sets its output hold_delay(lead) after both outputs have cleared,
    where lead is the time from the held edge to the edge that started the reset,
    negative for an edge that came during the reset. hold_table gives that delay as
    (lead, delay) pairs, joined by straight lines and level beyond its ends. With
    no table a held edge sets its output as the reset ends.
    """

    def __init__(self, up_width_s, dn_width_s, ref_high_s=5e-9, div_high_s=3.3e-9, race_s=0.0, hold_table=()):
        self.up_width_s = up_width_s
        self.dn_width_s = dn_width_s
        self.ref_high_s = ref_high_s
        self.div_high_s = div_high_s
        self.race_s = race_s
        self.hold_leads, self.hold_delays = hold_columns(hold_table)
        self.up = False
        self.dn = False
        self._clear_up = None
        self._clear_dn = None
        self._reset_start = None

        # held edges as (edge time, time its input falls), and held edges waiting
        # out their delay after a reset as (set time, time its input falls)
        self._held_ref = None
        self._held_div = None
        self._race_ref = -math.inf
        self._race_div = -math.inf
        self._set_ref = None
        self._set_div = None

    def copy(self):
        other = PhaseDetector.__new__(PhaseDetector)
        other.__dict__.update(self.__dict__)
        return other

    @property
    def resetting(self):
        return self._clear_up is not None or self._clear_dn is not None

    def next_clear(self):
        """Time of the next output change of the detector's own, a clear or a held edge's set, or None."""
        pending = [t for t in (self._clear_up, self._clear_dn) if t is not None]
        pending += [held[0] for held in (self._set_ref, self._set_div) if held is not None]
        return min(pending) if pending else None

    def hold_delay(self, lead):
        if not self.hold_leads.size:
            return 0.0
        return float(np.interp(lead, self.hold_leads, self.hold_delays))

    def ref_edge(self, t):
        if self.resetting:
            self._held_ref = (t, t + self.ref_high_s)
        elif not self.up:
            self.up = True
            self._set_ref = None
            if self.dn:
                if self._race_div < t - TIME_EPS:
                    self._held_div = None
                self._reset(t)
        else:
            self._held_ref, self._race_ref = (t, t + self.ref_high_s), t + self.race_s

    def div_edge(self, t):
        if self.resetting:
            self._held_div = (t, t + self.div_high_s)
        elif not self.dn:
            self.dn = True
            self._set_div = None
            if self.up:
                if self._race_ref < t - TIME_EPS:
                    self._held_ref = None
                self._reset(t)
        else:
            self._held_div, self._race_div = (t, t + self.div_high_s), t + self.race_s

    def clear(self, t):
        """Clear each output whose reset has ended by t, then set the outputs of edges held through it."""
        if self._clear_up is not None and self._clear_up <= t + TIME_EPS:
            self.up = False
            self._clear_up = None
        if self._clear_dn is not None and self._clear_dn <= t + TIME_EPS:
            self.dn = False
            self._clear_dn = None
        if self.resetting:
            return

        # an edge held on an output that is still set has nothing left to set
        if not self.up and self._set_ref is None:
            self._set_ref = self._waiting(self._held_ref, t)
        if not self.dn and self._set_div is None:
            self._set_div = self._waiting(self._held_div, t)
        self._held_ref = self._held_div = None
        self._race_ref = self._race_div = -math.inf

        if self._set_ref is not None and self._set_ref[0] <= t + TIME_EPS:
            self.up = self.up or self._set_ref[1] > t
            self._set_ref = None
        if self._set_div is not None and self._set_div[0] <= t + TIME_EPS:
            self.dn = self.dn or self._set_div[1] > t
            self._set_div = None
        if self.up and self.dn:
            self._reset(t)

    def _waiting(self, held, t):
        if held is None or held[1] <= t:
            return None
        edge, falls = held
        lead = self._reset_start - edge if self._reset_start is not None else 0.0
        return t + self.hold_delay(lead), falls

    def _reset(self, t):
        self._reset_start = t
        self._clear_up = t + self.up_width_s
        self._clear_dn = t + self.dn_width_s


def hold_columns(table):
    """Leads and delays of a held edge's delay table, (lead, delay) pairs with the leads rising."""
    try:
        rows = [(float(lead), float(delay)) for lead, delay in table]
    except (TypeError, ValueError) as exc:
        raise ParameterError(f"hold table: need (lead, delay) pairs, got {table!r}") from exc
    if not rows:
        return np.zeros(0), np.zeros(0)
    leads = _rising("hold table leads", _array("hold table leads", [lead for lead, _ in rows]))
    delays = _array("hold table delays", [delay for _, delay in rows], low=0)
    return leads, delays


def detector_net_times(params, ref_edges, div_edges, marks):
    """Time up was high less time dn was high in each window [marks[k], marks[k + 1]).

    The rising edges at the PFD pins (seconds) go through PhaseDetector with the
    widths in params, in any mix, so a window may hold several div edges during a
    cycle slip. div is taken before ref at equal times, as in Loop.
    """
    up_width = _finite("up_width_s", params.up_width_s, 0, strict=False)
    dn_width = _finite("dn_width_s", params.dn_width_s, 0, strict=False)
    ref_edges = _rising("ref_edges", _array("ref_edges", ref_edges))
    div_edges = _rising("div_edges", _array("div_edges", div_edges))
    marks = _rising("marks", _array("marks", marks, least=2))

    ref_high = _finite("ref_high_s", params.ref_high_s, 0, strict=False)
    div_high = _finite("div_high_s", params.div_high_s, 0, strict=False)
    race = _finite("pfd_race_s", params.pfd_race_s, 0, strict=False)
    detector = PhaseDetector(up_width, dn_width, ref_high, div_high, race, params.pfd_hold_table)
    high = {"up": [], "dn": []}
    rose = {}

    def note(t, before):
        for name, was, now in (("up", before[0], detector.up), ("dn", before[1], detector.dn)):
            if now and not was:
                rose[name] = t
            elif was and not now:
                high[name].append((rose.pop(name), t))

    def clear_until(t):
        while (clear := detector.next_clear()) is not None and clear <= t + TIME_EPS:
            before = detector.up, detector.dn
            detector.clear(clear)
            note(clear, before)

    events = sorted([(t, 0) for t in div_edges] + [(t, 1) for t in ref_edges])
    for t, is_ref in events:
        clear_until(t)
        before = detector.up, detector.dn
        (detector.ref_edge if is_ref else detector.div_edge)(t)
        note(t, before)
    clear_until(math.inf)
    for name, t in rose.items():
        high[name].append((t, math.inf))

    def covered(intervals):
        if not intervals:
            return np.zeros(marks.size - 1)
        start, stop = (np.array(column) for column in zip(*intervals))
        low = np.maximum(start[None, :], marks[:-1, None])
        top = np.minimum(stop[None, :], marks[1:, None])
        return np.sum(np.maximum(top - low, 0.0), axis=1)

    return covered(high["up"]) - covered(high["dn"])


# loop

class Loop:
    """The closed loop, advanced by the caller from one time to the next.

    Controls (set between calls to advance): n, band, preset, pump_enabled, icp_code,
    boost (-1 sink, 0 off, +1 source), boost_code and ref_offset_s. A control set after
    advance(t) takes effect at t.

    Time starts at 0 and the reference edges fall at k / reference_hz + ref_offset_s for
    k = 1, 2 and so on, so the first edge comes one period after the start. Phase errors
    are div minus ref, positive when the VCO is behind. The counter reads n
    swallow_delay_s after each divided edge, as its swallow state does, so n written at
    a reference edge already sets the division period that the edge just opened.
    preset holds vcp and ser at vmid with no source resistance.

    With bank_step set, a band change adds its direction's offset table to the new
    band's curve from the time the change takes effect. The direction is read from the
    two bands' curves at the present vtune. With band_before set in params and unlike
    band, the loop starts with that change. With boost_rise set, each boost pulse's
    currents follow the share that its table gives.

    reach holds the lowest and highest vcp at which the pump table was read and vtune
    at which a band's curve was read. With bounded set, a reading off either table
    raises TableError instead of holding the pump's end current or extending the curve.
    """

    def __init__(self, params, n=30, band=0, vcp=None, ser=None, vtune=None, phase_error_s=0.0):
        self.params = check(params)
        self.network = Filter(params)
        self.curves = {band_code: Curve(*curve) for band_code, curve in params.bands.items()}
        self.bank_tables = bank_tables(params.bank_step)
        self.settling = None
        self.rise = None
        if params.boost_rise is not None:
            self.rise = {(name, direction): Profile(table, f"boost_rise {name}")
                         for name in ("first", "second")
                         for direction, table in getattr(params.boost_rise, name).items()}
        self.period = 1 / params.reference_hz

        self.n = n
        self.band = band
        self._band_running = band
        self._switch_time = None
        self._boost_running = 0
        self._boost_on = None
        self._boost_off = None
        self._rise = None
        self._boost_share = 1.0
        self.preset = False
        self.pump_enabled = True
        self.icp_code = 1 if 1 in params.pump_up else min(params.pump_up)
        self.boost = 0
        self.boost_code = 0
        self.ref_offset_s = 0.0
        self.bounded = False
        self.reach = {"vcp": [math.inf, -math.inf], "vtune": [math.inf, -math.inf]}
        self._samples = None
        self._check_controls()

        if vcp is None:
            vcp = self.curves[band].voltage(n * params.reference_hz)
        ser = vcp if ser is None else ser
        vtune = vcp if vtune is None else vtune
        for name, value in (("vcp", vcp), ("ser", ser), ("vtune", vtune), ("phase_error_s", phase_error_s)):
            _finite(name, value)
        self.time = 0.0
        self._z = self.network.modes([vcp, ser, vtune])

        self.detector = PhaseDetector(params.up_width_s, params.dn_width_s, params.ref_high_s, params.div_high_s,
                                      params.pfd_race_s, params.pfd_hold_table)

        # divider: the first VCO crossing lands so that div follows the first ref edge by phase_error_s
        first_div = self.period + phase_error_s
        crossing = first_div - params.divider_delay_s
        if crossing <= 0:
            raise ParameterError("phase_error_s puts the first divided edge before the start")
        idle = Segment(self.network, self._z, np.zeros(2))
        self._target = float(n)
        self._period_start = 0.0
        self._swallow_time = first_div - self.period + params.swallow_delay_s
        self.phase = self._target - self._phase_integral(idle, crossing)
        self._pending_div = []
        if params.band_before is not None and params.band_before != band:
            self._switch(params.band_before)

        self._ref_index = 0
        self._last_ref = None
        self.ref_edges = []
        self.div_edges = []
        self.records = []
        self.trace = None

    def copy(self):
        """An independent loop in the same state, sharing the parameters."""
        other = Loop.__new__(Loop)
        other.__dict__.update(self.__dict__)
        other._z = self._z.copy()
        other.detector = self.detector.copy()
        other._pending_div = list(self._pending_div)
        other.ref_edges = list(self.ref_edges)
        other.div_edges = list(self.div_edges)
        other.records = list(self.records)
        other.reach = {node: list(span) for node, span in self.reach.items()}
        other.trace = None if self.trace is None else list(self.trace)
        return other

    # state

    @property
    def up(self):
        return self.detector.up

    @property
    def dn(self):
        return self.detector.dn

    @property
    def voltages(self):
        return self.network.state(self._z)

    @property
    def vcp(self):
        return float(self.network.to_state[0] @ self._z)

    @property
    def ser(self):
        return float(self.network.to_state[1] @ self._z)

    @property
    def vtune(self):
        return float(self.network.to_state[2] @ self._z)

    def frequency(self):
        return float(self.curves[self.band](self.vtune)) + self._offset(self.time)

    def _offset(self, t):
        if self.settling is None or self._switch_time is None:
            return 0.0
        return float(self.settling(t - self._switch_time))

    def early(self):
        """Sampler value at the latest reference edge: True when the divided edge came first."""
        if self._last_ref is None:
            return False
        t_ref = self._last_ref[0]
        limit = t_ref + self.params.early_offset_s
        for t_div in reversed(self.div_edges):
            if t_div <= t_ref - self.period / 2:
                break
            if t_div < limit:
                return True
        return False

    # controls

    def _check_controls(self):
        if self.band not in self.curves:
            raise ParameterError(f"band {self.band} has no measured curve")
        if self.icp_code not in self.params.pump_up:
            raise ParameterError(f"icp code {self.icp_code} has no measured currents")
        if self.boost not in (-1, 0, 1):
            raise ParameterError(f"boost must be -1, 0 or +1, got {self.boost!r}")
        if not 0 <= self.boost_code <= 255:
            raise ParameterError(f"boost code {self.boost_code} outside 0..255")
        if not (isinstance(self.n, (int, np.integer)) and self.n > 0):
            raise ParameterError(f"n must be a positive integer, got {self.n!r}")
        _finite("ref_offset_s", self.ref_offset_s)

    def tables(self):
        """(lowest, highest) measured point of the pump table and the running band's curve."""
        curve = self.curves[self.band]
        return {"vcp": (float(self.params.pump_vcp[0]), float(self.params.pump_vcp[-1])),
                "vtune": (float(curve.low), float(curve.high))}

    def _note(self, node, low, high):
        span = self.reach[node]
        span[0], span[1] = min(span[0], low), max(span[1], high)
        if self.bounded:
            first, last = self.tables()[node]
            if low < first - 1e-9 or high > last + 1e-9:
                raise TableError(f"{node} reached {low if low < first else high:.4f} V at {self.time * 1e6:.3f} us, "
                                 f"outside the measured {first:.3f} to {last:.3f} V")

    def _currents(self, vcp):
        """(into vcp, into ser) for the present controls and PFD state."""
        self._note("vcp", vcp, vcp)
        p = self.params
        into_vcp = into_ser = 0.0
        if self.pump_enabled:
            if self.up:
                into_vcp += float(np.interp(vcp, p.pump_vcp, p.pump_up[self.icp_code]))
            if self.dn:
                into_vcp -= float(np.interp(vcp, p.pump_vcp, p.pump_dn[self.icp_code]))
        share = self._boost_share
        if self.boost > 0:
            into_ser += share * float(np.interp(self.boost_code, p.boost_codes, p.boost_up_ser))
            into_vcp += share * float(np.interp(self.boost_code, p.boost_codes, p.boost_up_vcp))
        elif self.boost < 0:
            into_ser -= share * float(np.interp(self.boost_code, p.boost_codes, p.boost_dn_ser))
            into_vcp -= share * float(np.interp(self.boost_code, p.boost_codes, p.boost_dn_vcp))
        return np.array([into_vcp, into_ser])

    def _pumping(self):
        return self.pump_enabled and not self.preset and (self.up or self.dn)

    # integration

    def _phase_integral(self, segment, h):
        if h <= 0:
            return 0.0
        pieces = max(1, math.ceil(h / PIECE_S))
        width = h / pieces
        t = ((np.arange(pieces)[:, None] + _NODES[None, :]) * width).ravel()
        self._samples = segment.vtune(t)
        f = self.curves[self.band](self._samples)
        cycles = float(width * np.sum(f.reshape(pieces, -1) @ _WEIGHTS))
        if self.settling is not None and self._switch_time is not None:
            age = self.time - self._switch_time
            cycles += float(self.settling.integral(age + h) - self.settling.integral(age))
        return cycles

    def _crossing(self, segment, h, needed, total):
        """Time within (0, h] where the phase integral reaches needed cycles."""
        curve = self.curves[self.band]
        t = h * needed / total
        for _ in range(30):
            error = self._phase_integral(segment, t) - needed
            if abs(error) < PHASE_TOLERANCE:
                break
            t -= error / (float(curve(segment.vtune([t]))[0]) + self._offset(self.time + t))
            t = min(max(t, 0.0), h)
        else:
            raise MeasurementError("divided edge time did not converge")
        return t

    def _segment(self, h):
        if self.preset:
            return Segment(self.network, self._z, None, preset=self.params.vmid)
        self._boost_share = 1.0
        if self._rise is not None and self.boost != 0 and h > 0:
            age = self.time - self._boost_on
            self._boost_share = self._rise.mean(age, age + h)
        currents = self._currents(self.vcp)
        segment = Segment(self.network, self._z, currents)
        if self._pumping():
            middle = float(segment.state(h / 2)[0])
            segment = Segment(self.network, self._z, self._currents(middle))
        return segment

    def _evolve(self, t_next):
        h = t_next - self.time
        segment = self._segment(h)
        gained = self._phase_integral(segment, h)
        if self._samples is not None:
            self._note("vtune", float(np.min(self._samples)), float(np.max(self._samples)))
        needed = self._target - self.phase
        crossed = self.phase + gained >= self._target
        if crossed:
            h = self._crossing(segment, h, needed, gained)
            gained = needed
            t_next = self.time + h
        z = segment.modal(h)
        self._z = self.network.modes(z) if segment.preset is not None else z
        self.phase += gained
        self.time = t_next
        if crossed:
            self.phase = self._period_start = self._target
            self._target += self.n
            div = self.time + self.params.divider_delay_s
            self._swallow_time = div + self.params.swallow_delay_s
            bisect.insort(self._pending_div, div)
        if self.trace is not None:
            self.trace.append((self.time, *self.voltages))

    # events

    def _next_ref(self):
        return max((self._ref_index + 1) * self.period + self.ref_offset_s, self.time)

    def _ref_edge(self):
        t = self.time
        self._ref_index += 1
        if self._last_ref is not None:
            self._record(*self._last_ref, t)
        self._last_ref = (t, self.phase)
        self.ref_edges.append(t)
        self.detector.ref_edge(t)

    def _div_edge(self):
        t = self._pending_div.pop(0)
        self.div_edges.append(t)
        self.detector.div_edge(t)
        return t

    def _record(self, t_ref, phase_ref, t_next):
        half = self.period / 2
        i = bisect.bisect_left(self.div_edges, t_ref - half)
        nearby = [t for t in self.div_edges[i:i + 3] if abs(t - t_ref) < half]
        if nearby:
            t_div = min(nearby, key=lambda t: abs(t - t_ref))
            error = t_div - t_ref
        else:
            t_div = error = math.nan
        self.records.append(Cycle(t_ref, t_div, error, (self.phase - phase_ref) / (t_next - t_ref)))

    def advance(self, t_stop):
        """Simulate to t_stop and return the divided edge times in (time, t_stop]."""
        self._check_controls()
        if not math.isfinite(t_stop):
            raise ParameterError("t_stop is not finite")
        if self.band != self._band_running:
            self._switch(self._band_running)
        if self.boost != self._boost_running:
            self._boost_change()
        if self.preset:
            self._z = self.network.modes([self.params.vmid, self.params.vmid, self.vtune])
        if self._swallow_time > self.time - TIME_EPS:
            self._target = self._period_start + self.n
        edges = []
        while self.time < t_stop - TIME_EPS:
            t_ref = self._next_ref()
            t_next = min(t_ref, t_stop)
            if self._pending_div:
                t_next = min(t_next, self._pending_div[0])
            clear = self.detector.next_clear()
            if clear is not None:
                t_next = min(t_next, clear)
            if self._pumping():
                t_next = min(t_next, self.time + PUMP_STEP_S)
            if self._rise is not None and self.boost != 0:
                t_next = min(t_next, self.time + BOOST_STEP_S)
            if t_next > self.time:
                self._evolve(t_next)

            self.detector.clear(self.time)
            while self._pending_div and self._pending_div[0] <= self.time + TIME_EPS:
                edges.append(self._div_edge())
            if t_ref <= self.time + TIME_EPS:
                self._ref_edge()
        self.time = max(self.time, t_stop)
        return edges

    def bank_direction(self, before, after):
        """"up" when band after runs faster than band before at the present vtune, else "down".

        When a band has no curve (the search's last code at a cold start), the codes
        decide, because each code step adds bank capacitance and lowers the frequency.
        """
        if before in self.curves and after in self.curves:
            vtune = self.vtune
            faster = float(self.curves[after](vtune)) > float(self.curves[before](vtune))
        else:
            faster = after < before
        return "up" if faster else "down"

    def _switch(self, before):
        """Start the band change from before to band now, with its direction's table."""
        self._band_running = self.band
        self._switch_time = self.time
        if self.bank_tables is not None:
            self.settling = self.bank_tables[self.bank_direction(before, self.band)]

    def _boost_change(self):
        """Note a boost turning on or off, and pick the turn-on table of a new pulse.

        A pulse that starts no later than the measured gap plus half a reference
        period after the previous one ended is taken as a step's second pulse.
        """
        if self._boost_running != 0:
            self._boost_off = self.time
        self._boost_running = self.boost
        self._rise = None
        if self.boost == 0 or self.rise is None:
            return
        self._boost_on = self.time
        second = (self._boost_off is not None
                  and self.time - self._boost_off <= self.params.boost_rise.gap_s + self.period / 2)
        self._rise = self.rise[("second" if second else "first", self.boost)]

    def run_cycles(self, count):
        """Advance by count reference cycles, to the reference edge count cycles on."""
        return self.advance((self._ref_index + count) * self.period + self.ref_offset_s)

    def cycle_arrays(self):
        """The records as arrays: ref edge, div edge, phase error and frequency."""
        if not self.records:
            return tuple(np.zeros(0) for _ in range(4))
        return tuple(np.array(column) for column in zip(*self.records))


# linear loop

def _pump_mean(params, icp_code, vcp):
    check(params)
    if icp_code not in params.pump_up:
        raise ParameterError(f"icp code {icp_code} has no measured currents")
    up = np.interp(vcp, params.pump_vcp, params.pump_up[icp_code])
    dn = np.interp(vcp, params.pump_vcp, params.pump_dn[icp_code])
    return float(up + dn) / 2


def _band_for(params, n, vtune, band):
    if band is not None:
        if band not in params.bands:
            raise ParameterError(f"band {band} has no measured curve")
        return band
    target = n * params.reference_hz
    return min(params.bands, key=lambda b: abs(float(Curve(*params.bands[b])(vtune)) - target))


def kvco(params, vtune, band):
    """Slope of the band's curve at vtune, Hz/V."""
    check(params)
    return float(Curve(*params.bands[band]).slope(vtune))


def filter_response(params, f):
    """(vcp, vtune) per ampere into vcp at frequency f, from the same network as the time model."""
    network = Filter(check(params))
    s = 2j * math.pi * np.asarray(f, dtype=float)
    out_vcp = np.empty(s.shape, complex)
    out_vtune = np.empty(s.shape, complex)
    for index, value in np.ndenumerate(s):
        solution = np.linalg.solve(network.conductance + value * np.diag(network.capacitance), [1.0, 0.0, 0.0])
        out_vcp[index], out_vtune[index] = solution[0], solution[2]
    return out_vcp, out_vtune


def open_loop_gain(params, n, vtune, icp_code, f, band=None):
    """Open-loop gain at f with the PFD's half-period sampling delay.

    Icp is the mean of up and down at vcp = vtune, Kvco the slope of the band's curve
    there. With no band given, the band whose curve is nearest n times the reference at
    vtune is used.
    """
    band = _band_for(check(params), n, vtune, band)
    icp = _pump_mean(params, icp_code, vtune)
    gain = kvco(params, vtune, band)
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ParameterError("frequency must be positive")
    _, transfer = filter_response(params, f)
    s = 2j * math.pi * f
    return icp * transfer * gain / (s * n) * np.exp(-s / (2 * params.reference_hz))


def crossover(params, n, vtune, icp_code=1, band=None):
    """(bandwidth Hz, phase margin degrees) where the open-loop gain falls through 1."""
    def log_gain(f):
        return math.log(abs(complex(open_loop_gain(params, n, vtune, icp_code, f, band))))

    low, high = 1e3, 1e10
    if not (log_gain(low) > 0 > log_gain(high)):
        raise MeasurementError("open-loop gain does not cross 1 between 1 kHz and 10 GHz")
    bandwidth = brentq(log_gain, low, high, xtol=1e-3, rtol=1e-12)

    # phase unwrapped: filter, the VCO's 1/s, then the delay
    band_used = _band_for(params, n, vtune, band)
    _, transfer = filter_response(params, bandwidth)
    lag = np.angle(complex(transfer)) - math.pi / 2 - math.pi * bandwidth / params.reference_hz
    if kvco(params, vtune, band_used) <= 0:
        raise MeasurementError("the band's curve does not rise at the lock voltage")
    return float(bandwidth), float(180 + math.degrees(lag))


def settling_time(cycle_times, cycle_frequency, target_hz, window_hz=100e3, start=None):
    """Time from start until every later cycle's mean frequency stays within window_hz of target.

    cycle_times are the reference edges that open each cycle. start defaults to the
    first of them. A run that ends outside the window raises, because its settling has
    not been seen.
    """
    times = np.asarray(cycle_times, dtype=float)
    frequency = np.asarray(cycle_frequency, dtype=float)
    if times.ndim != 1 or times.size == 0 or times.shape != frequency.shape:
        raise MeasurementError("cycle times and frequencies must be equal, non-empty 1-D arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequency))):
        raise MeasurementError("cycle times or frequencies are not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("cycle times must rise")
    if not (math.isfinite(target_hz) and target_hz > 0 and math.isfinite(window_hz) and window_hz > 0):
        raise MeasurementError("target and window must be positive and finite")
    start = times[0] if start is None else float(start)
    keep = times >= start
    if not np.any(keep):
        raise MeasurementError("no cycle after the start")
    times, frequency = times[keep], frequency[keep]
    outside = np.nonzero(np.abs(frequency - target_hz) > window_hz)[0]
    if outside.size == 0:
        return float(times[0] - start)
    if outside[-1] == times.size - 1:
        raise MeasurementError("the frequency is still outside the window at the end of the run")
    return float(times[outside[-1] + 1] - start)


# nominal parameters

def params_from_case(data):
    """Params from a dict in the layout of the nominal case file."""
    try:
        pump_vcp = np.asarray(data["pump"]["vcp_v"], dtype=float)
        pump_up = {int(code): np.asarray(values, dtype=float) for code, values in data["pump"]["up_a"].items()}
        pump_dn = {int(code): np.asarray(values, dtype=float) for code, values in data["pump"]["dn_a"].items()}
        boost = data["boost"]
        bands = {int(code): (np.asarray(curve["vtune_v"], dtype=float),
                             np.asarray(curve["frequency_hz"], dtype=float))
                 for code, curve in data["bands"].items()}
        filter_values = data["filter"]
        params = Params(
            reference_hz=float(data["reference_hz"]),
            r1=float(filter_values["r1_ohm"]),
            c1=float(filter_values["c1_f"]),
            c2=float(filter_values["c2_f"]),
            r3=float(filter_values["r3_ohm"]),
            c3=float(filter_values["c3_f"]),
            vmid=float(data["vmid_v"]),
            pump_vcp=pump_vcp,
            pump_up=pump_up,
            pump_dn=pump_dn,
            boost_codes=np.asarray(boost["codes"], dtype=float),
            boost_up_ser=np.asarray(boost["up_ser_a"], dtype=float),
            boost_up_vcp=np.asarray(boost["up_vcp_a"], dtype=float),
            boost_dn_ser=np.asarray(boost["dn_ser_a"], dtype=float),
            boost_dn_vcp=np.asarray(boost["dn_vcp_a"], dtype=float),
            up_width_s=float(data["pfd"]["up_width_s"]),
            dn_width_s=float(data["pfd"]["dn_width_s"]),
            divider_delay_s=float(data["divider_delay_s"]),
            bands=bands,
            early_offset_s=float(data["pfd"].get("early_offset_s", 0.0)),
            swallow_delay_s=float(data.get("swallow_delay_s", Params.swallow_delay_s)),
        )
    except (KeyError, TypeError, ValueError, AttributeError) as exc:
        raise ParameterError(f"case data is missing or garbled: {exc!r}") from exc
    return check(params)


def nominal_params(path=NOMINAL_CASE):
    """The plan's filter and pump with the band curves of a typical vco bench run."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no nominal case at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise ParameterError(f"{path}: {exc}") from exc
    return params_from_case(data)


# nominal case file

PLAN = {
    "reference_hz": 100e6,
    "vmid_v": 0.55,
    "filter": {"r1_ohm": 12.5e3, "c1_f": 54e-12, "c2_f": 2.5e-12, "r3_ohm": 5e3, "c3_f": 0.9e-12},
    "pfd": {"up_width_s": 266e-12, "dn_width_s": 265e-12, "early_offset_s": 0.0},
    "divider_delay_s": 0.0,
    "swallow_delay_s": 2.7e-9,
}
LSB_SER_A = 1.6e-6
SHUNT_RATIO = 16


def nominal_case(curves_csv, run_name):
    """Nominal case data: the plan's values and the band curves of a vco bench run."""
    import csv

    bands = {}
    with open(curves_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            band = bands.setdefault(str(int(row["band"])), {"vtune_v": [], "frequency_hz": []})
            band["vtune_v"].append(float(row["vtune_v"]))
            band["frequency_hz"].append(round(float(row["frequency_ghz"]) * 1e9))
    if not bands:
        raise ParameterError(f"{curves_csv}: no band curves")

    # flat over the tuning window, then falling to zero at the rails so that vcp stays
    # inside the supply when a band cannot reach its rate
    grid = [0.0, 0.30, 0.80, 1.2]
    source = [1.0, 1.0, 1.0, 0.0]
    sink = [0.0, 1.0, 1.0, 1.0]
    codes = [0, 255]
    data = {
        "generator": "python3 -m stophop.model CURVES_CSV RUN_NAME > tests/cases/model_typical.json",
        "band_curves_from": run_name,
        "notes": "Filter, pump and boost are the plan's values, the pump currents flat over the tuning "
                 "window and falling to zero at the rails. C3 holds 0.3 pF drawn and 0.6 pF of "
                 "varactor load. The widths are the typical PFD reset delay, the up pulse 1 ps longer so "
                 "that the pump leaves the +0.1 fC a cycle measured at typical, which locks div 1 ps "
                 "early. The divider delay is left "
                 "at zero, since a fixed delay only moves the lock phase. The counter reads the swallow "
                 "input in its swallow state, about four counter clocks after div rises.",
        **PLAN,
        "pump": {
            "vcp_v": grid,
            "up_a": {str(code): [50e-6 * (code + 1) * k for k in source] for code in range(4)},
            "dn_a": {str(code): [50e-6 * (code + 1) * k for k in sink] for code in range(4)},
        },
        "boost": {
            "codes": codes,
            "up_ser_a": [LSB_SER_A * code for code in codes],
            "up_vcp_a": [LSB_SER_A / SHUNT_RATIO * code for code in codes],
            "dn_ser_a": [LSB_SER_A * code for code in codes],
            "dn_vcp_a": [LSB_SER_A / SHUNT_RATIO * code for code in codes],
        },
        "bands": bands,
    }
    params_from_case(data)
    return data


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m stophop.model CURVES_CSV RUN_NAME")
    print(json.dumps(nominal_case(sys.argv[1], sys.argv[2]), indent=1))
