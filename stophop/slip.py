"""PFD against phase error over the whole period: div slipping against ref at a fixed frequency offset."""

import math
from dataclasses import dataclass

import numpy as np

from stophop import bench, cosim, edges

PERIOD = 10e-9
FIRST_EDGE = 2e-9
EDGE = 50e-12
REF_HIGH = 5e-9
DIV_HIGH = 3.3e-9
ALIGNED_CYCLES = 3
GUARD = 1e-9
NEAR_ZERO = 50e-12
# The slipping edges start 0.3 of a step off, so no div edge ever coincides with a
# ref edge, where the result would turn on a few ps of race.
STEP_OFFSET = 0.3

# div frequency minus the reference's: positive is a fast VCO, which must pump down
SLIPS = {"fast_1mhz": 1e6, "slow_1mhz": -1e6, "fast_3mhz": 3.2e6, "slow_3mhz": -3.2e6}

# Loads: the pump's steering switch gates, and about 10 fF of logic input on early.
LOADS = """
XLup sw up sw vdd sg13_lv_pmos w=8u l=0.13u ng=2
XLupb sw upb sw vdd sg13_lv_pmos w=8u l=0.13u ng=2
XLdn sw dn sw 0 sg13_lv_nmos w=4u l=0.13u ng=1
XLdnb sw dnb sw 0 sg13_lv_nmos w=4u l=0.13u ng=1
Vsw sw 0 0.55
Cearly early 0 10f
"""

# Each input comes from a PWL source through 100 ohm and the loop decks' two-inverter
# driver, as a clock buffer and the counter's retiming flop would drive it.
DRIVERS = cosim.DRIVERS + """
Xdrr vdd 0 refs2 ref driver
Xdrd vdd 0 divs2 div driver
"""


@dataclass
class Slip:
    """One slip read at the PFD pins: ref and div rising edges, window marks and up minus down."""

    offset_hz: float
    ref_edges: np.ndarray
    div_edges: np.ndarray
    marks: np.ndarray
    phase_s: np.ndarray
    up_s: np.ndarray
    dn_s: np.ndarray
    delay_s: float = 0.0  # pins to up and dn outputs, aligned cycles

    @property
    def net_s(self):
        return self.up_s - self.dn_s


@dataclass
class Comparison:
    points: int
    misses: int
    largest_s: float
    worst_excess_s: float


def phase_step(offset_hz):
    """Phase that div gains on ref in one reference cycle, in s."""
    return abs(PERIOD - 1 / (1 / PERIOD + offset_hz))


def cycles_for(offset_hz):
    """Reference edges that carry the phase across one whole period, the aligned ones and a margin."""
    return ALIGNED_CYCLES + math.ceil(PERIOD / phase_step(offset_hz)) + 4


def source_rises(offset_hz):
    """Rise times at the sources: ref every period, div aligned first and then at its own period.

    div stops before the last ref edge, which only closes the last window.
    """
    count = cycles_for(offset_hz)
    ref = FIRST_EDGE + PERIOD * np.arange(count)
    div_period = 1 / (1 / PERIOD + offset_hz)
    start = FIRST_EDGE + PERIOD * (ALIGNED_CYCLES - 1)
    slipping = start + div_period * (np.arange(1, count * 2) + STEP_OFFSET) - PERIOD * STEP_OFFSET
    div = np.concatenate([ref[:ALIGNED_CYCLES], slipping[slipping < ref[-1] - GUARD - PERIOD / 2]])
    return ref, div


def clock_pwl(rises, high, vdd, stop=math.inf):
    """Trapezoids with 50 ps edges centred on each rise, high for high (one time or one a rise)."""
    highs = np.broadcast_to(np.asarray(high, dtype=float), np.shape(rises))
    points = [(0.0, 0.0)]
    for rise, high in zip(rises, highs):
        for time, level in ((rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                            (rise + high - EDGE / 2, vdd), (rise + high + EDGE / 2, 0.0)):
            if time < stop:
                points.append((time, level))
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def deck(run, offset_hz, name):
    ref, div = source_rises(offset_hz)
    return edge_deck(run, ref, div, ref[-1] + 0.5e-9, name, "v(ref) v(div) v(upb) v(dn)")


def edge_deck(run, ref, div, stop, name, vectors):
    """The PFD with its loads, ref and div rising at the given source times through the drivers."""
    body = f"""
.option method=trap
Vdd vdd 0 {run.vdd}
Vref refs 0 pwl({clock_pwl(ref, REF_HIGH, run.vdd, stop)})
Rref refs refs2 100
Vdiv divs 0 pwl({clock_pwl(div, DIV_HIGH, run.vdd, stop)})
Rdiv divs divs2 100
{DRIVERS}
Xpfd vdd 0 ref div vdd up upb dn dnb early pfd
{LOADS}
.control
tran 1p {stop:.6e} 0 10p
wrdata {name}.txt {vectors}
.endc
"""
    return run.deck(f"pfd {name}", body)


def pin_edges(run, time, ref, div, count):
    """Rising edges of ref and div at the PFD pins, exactly count of each."""
    half = run.vdd / 2
    ref_rises = edges.crossings(time, ref, half, "rise")
    div_rises = edges.crossings(time, div, half, "rise")
    if ref_rises.size != count or div_rises.size != count:
        raise edges.MeasurementError(
            f"expected {count} edges, got {ref_rises.size} on ref and {div_rises.size} on div"
        )
    return ref_rises, div_rises


def high_time(time, wave, threshold, start, stop):
    """Time in [start, stop) that wave spends at or above threshold, crossings interpolated."""
    if not stop > start:
        raise edges.MeasurementError("window must have stop after start")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])
    rises = edges.crossings(t, v, threshold, "rise")
    falls = edges.crossings(t, v, threshold, "fall")
    marks = np.sort(np.concatenate([[start], rises, falls, [stop]]))
    middles = 0.5 * (marks[1:] + marks[:-1])
    high = np.interp(middles, t, v) >= threshold
    return float(np.sum(np.diff(marks)[high]))


def measure(time, ref, div, upb, dn, vdd, offset_hz):
    """Up minus down time in each window from 1 ns before one ref edge to 1 ns before the next.

    Up is read as upb low and down as dn high, the gates of the pump's switches into
    vcp, each against half the supply.

    The phase of cycle k is div's k-th rising edge minus ref's, unwrapped, since the
    two start aligned.
    """
    if not math.isfinite(offset_hz) or offset_hz == 0:
        raise edges.MeasurementError("the slip needs a nonzero frequency offset")
    half = vdd / 2
    ref_edges = edges.crossings(time, ref, half, "rise")
    div_edges = edges.crossings(time, div, half, "rise")
    expected_ref, expected_div = source_rises(offset_hz)
    if ref_edges.size != expected_ref.size:
        raise edges.MeasurementError(f"expected {expected_ref.size} ref edges, got {ref_edges.size}")
    if div_edges.size != expected_div.size:
        raise edges.MeasurementError(f"expected {expected_div.size} div edges, got {div_edges.size}")
    marks = ref_edges - GUARD
    if marks[0] < time[0]:
        raise edges.MeasurementError("the run starts after the first window")
    windows = list(zip(marks[:-1], marks[1:]))
    up_time = np.array([(b - a) - high_time(time, upb, half, a, b) for a, b in windows])
    dn_time = np.array([high_time(time, dn, half, a, b) for a, b in windows])
    count = min(len(windows), div_edges.size)
    phase = div_edges[:count] - ref_edges[:count]

    # delay from the pins to the outputs, aligned cycles after the first
    delays = []
    for k in range(1, ALIGNED_CYCLES):
        delays.append(edges.first_crossing(time, upb, half, "fall", after=ref_edges[k]) - ref_edges[k])
        delays.append(edges.first_crossing(time, dn, half, "rise", after=div_edges[k]) - div_edges[k])
    delay = float(np.mean(delays))
    if not 0 < delay < PERIOD / 4:
        raise edges.MeasurementError(f"delay from the pins to the outputs {delay * 1e12:.1f} ps is not plausible")
    return Slip(offset_hz, ref_edges, div_edges, marks, phase, up_time[:count], dn_time[:count], delay)


def simulate(run, name, offset_hz):
    bench.ngspice(run, name, deck(run, offset_hz, name))
    time, waves = bench.read_table(run.folder / f"{name}.txt", 4)
    keep = np.append(np.diff(time) > 0, True)
    return measure(time[keep], *(wave[keep] for wave in waves), run.vdd, offset_hz)


def slipping(slip):
    """Indices of the cycles after the aligned ones, over one whole period of phase."""
    k = np.arange(ALIGNED_CYCLES, slip.phase_s.size)
    return k[np.abs(slip.phase_s[k]) <= PERIOD]


def wrong_sign_width(slip):
    """Phase width, in s, of the cycles outside 50 ps of zero whose net pumps against the offset."""
    expected = -np.sign(slip.offset_hz)
    step = phase_step(slip.offset_hz)
    k = slipping(slip)
    wrong = (np.abs(slip.phase_s[k]) > NEAR_ZERO) & (np.sign(slip.net_s[k]) != expected)
    return float(np.count_nonzero(wrong) * step)


def mean_net(slip):
    """Mean up minus down per cycle over the slip."""
    k = slipping(slip)
    if k.size == 0:
        raise edges.MeasurementError("no slipping cycles")
    return float(np.mean(slip.net_s[k]))


def sign_error(slip):
    """1 when the slip's mean up minus down pumps against the frequency offset, else 0."""
    return int(np.sign(mean_net(slip)) != -np.sign(slip.offset_hz))


def aligned_widths(slips):
    """Mean up and down widths and delay from the pins of the aligned cycles after the first, over the slips given."""
    up, dn, delay = [], [], []
    for one in slips:
        up.extend(one.up_s[1:ALIGNED_CYCLES])
        dn.extend(one.dn_s[1:ALIGNED_CYCLES])
        delay.append(one.delay_s)
    if not up:
        raise edges.MeasurementError("no aligned cycles")
    return float(np.mean(up)), float(np.mean(dn)), float(np.mean(delay))


def compare(slip, predicted, share=0.1, floor=20e-12):
    """Cycles where the model's up minus down misses the transistors' by more than share of
    the transistors' value and by more than floor, from the first aligned cycle after the
    start to the end of the slip."""
    predicted = np.asarray(predicted, dtype=float)
    if predicted.ndim != 1 or predicted.size < slip.net_s.size:
        raise edges.MeasurementError(f"need {slip.net_s.size} predicted cycles, got {predicted.size}")
    if not np.all(np.isfinite(predicted[:slip.net_s.size])):
        raise edges.MeasurementError("predicted cycles are not finite")
    k = np.arange(1, slipping(slip)[-1] + 1)
    measured = slip.net_s[k]
    difference = np.abs(predicted[k] - measured)
    allowed = np.maximum(share * np.abs(measured), floor)
    excess = difference - allowed
    return Comparison(int(k.size), int(np.count_nonzero(excess > 0)), float(difference.max()),
                      float(max(0.0, excess.max())))


# Race of a second edge on a set output against the other input's edge, in the
# state of a fast slip's wrap: dn set by a div edge that came during the last reset
# and was held through it, ref low for 5 ns and div for 6.6 ns (a div period near
# 10 ns), then a div edge leading ref by each lead. The coarse leads find the turn,
# and fine leads 1 ps apart cover the last 20 ps below it, where the held edge's
# set after the reset grows steeply.
RACE_LEADS = tuple(k * 20e-12 for k in range(-15, 16))
RACE_FINE = tuple(k * 1e-12 for k in range(-20, 11))
RACE_REF = (5e-9, 15e-9)
RACE_DIV = (1e-9, 5.1e-9)
RACE_STOP = 19e-9


class RaceStateError(edges.MeasurementError):
    """The race run did not reach the wrap's state: dn set alone just before the racing edges."""


@dataclass
class RacePoint:
    lead_s: float  # div's lead on the racing ref edge at the pins
    held: bool
    delay_s: float  # from both outputs' clear to dn's set by the held edge, nan when dropped


def race_deck(run, lead, name):
    div = (*RACE_DIV, RACE_REF[1] - lead)
    return edge_deck(run, np.array(RACE_REF), np.array(div), RACE_STOP, name, "v(ref) v(div) v(upb) v(dn)")


def race_point(time, ref, div, upb, dn, vdd):
    """The racing edges' lead at the pins, whether dn sets again after their reset, and how long after it.

    Up is read as upb low. dn must be set and up clear just before the racing edges.
    """
    half = vdd / 2
    ref_edges = edges.crossings(time, ref, half, "rise")
    div_edges = edges.crossings(time, div, half, "rise")
    if ref_edges.size != len(RACE_REF) or div_edges.size != len(RACE_DIV) + 1:
        raise edges.MeasurementError(f"race run: {ref_edges.size} ref and {div_edges.size} div edges")
    first = min(ref_edges[-1], div_edges[-1])
    before = first - 50e-12
    if not (np.interp(before, time, dn) > half and np.interp(before, time, upb) > half):
        raise RaceStateError("race run: dn is not set alone before the racing edges")

    cleared = max(edges.first_crossing(time, upb, half, "rise", after=ref_edges[-1]),
                  edges.first_crossing(time, dn, half, "fall", after=first))
    lead = float(ref_edges[-1] - div_edges[-1])
    sets = edges.crossings(time, dn, half, "rise")
    sets = sets[sets > cleared]
    if sets.size == 0:
        return RacePoint(lead, False, math.nan)
    return RacePoint(lead, True, float(sets[0] - cleared))


def race_time(points):
    """Lead below which a second edge on a set output is held for the other edge, from (lead, held) pairs.

    Held must give way to dropped exactly once as div's lead grows. A detector that
    drops the edge at every lead holds none, and gets 0. One that holds it at every
    lead has no turn in the range, which fails.
    """
    points = list(points)
    if points and not any(held for _, held in points):
        return 0.0
    return edges.flip_point([(lead, 0.0 if held else 1.0) for lead, held in points], 0.5)


def fine_race_leads(turn):
    """Source leads 1 ps apart from 20 ps below the coarse turn to 10 ps above it, off the coarse leads."""
    return [turn + step for step in RACE_FINE
            if min(abs(turn + step - lead) for lead in RACE_LEADS) > 0.5e-12]


def hold_table(points):
    """(lead, delay) pairs of the held race points with the leads rising, for the model's detector."""
    rows = sorted((point.lead_s, point.delay_s) for point in points if point.held)
    if not all(math.isfinite(lead) and math.isfinite(delay) and delay >= 0 for lead, delay in rows):
        raise edges.MeasurementError("a held race point without a finite delay")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise edges.MeasurementError("repeated lead among the race points")
    return tuple(rows)


def simulate_race(run, lead, name):
    bench.ngspice(run, name, race_deck(run, lead, name))
    time, waves = bench.read_table(run.folder / f"{name}.txt", 4)
    keep = np.append(np.diff(time) > 0, True)
    return race_point(time[keep], *(wave[keep] for wave in waves), run.vdd)


def write_csv(path, slip):
    with open(path, "w") as out:
        out.write("ref_s,div_s,phase_ps,up_ps,dn_ps,net_ps\n")
        for k in range(slip.phase_s.size):
            out.write(f"{slip.ref_edges[k]:.6e},{slip.div_edges[k]:.6e},{slip.phase_s[k] * 1e12:.2f},"
                      f"{slip.up_s[k] * 1e12:.2f},{slip.dn_s[k] * 1e12:.2f},{slip.net_s[k] * 1e12:.2f}\n")


# pump enable: the logic raises en at ref's falling edge after the rising edge
# that releases the loop, after its input bridge and its own delay, and its
# output reaches en through 100 ohm and a driver
RELEASE_DELAY = REF_HIGH + cosim.SENSE_DELAY + cosim.LOGIC_DELAY
RELEASE_EDGE = cosim.LEVEL_EDGE
RELEASE_VECTORS = "v(ref) v(div) v(en) v(up) v(dn) i(vpfd)"


@dataclass
class Release:
    """One release read at the PFD pins: en's rise, ref and div rising edges, the up and dn pulses and the PFD's supply current."""

    release_s: float
    ref_edges: np.ndarray
    div_edges: np.ndarray
    time: np.ndarray
    up: np.ndarray
    dn: np.ndarray
    supply_a: np.ndarray  # drawn from vpfd, positive into the PFD
    ref_high: bool  # at the release
    div_high: bool


def release_deck(run, ref, div, release, stop, name):
    """The PFD on its own supply with its loads, ref and div through the drivers, en low until release and high after.

    ref, div and release are times at the sources. en comes through 100 ohm and
    a driver, as the logic's pump enable does.
    """
    # At the default reltol ngspice stopped the release with div 5 ns ahead at tt
    # (time step too small at a div source breakpoint); at 1e-4 it runs on about
    # the same count of points.
    body = f"""
.option method=trap reltol=1e-4
Vdd vdd 0 {run.vdd}
Vpfd vpfd 0 {run.vdd}
Vref refs 0 pwl({clock_pwl(ref, REF_HIGH, run.vdd, stop)})
Rref refs refs2 100
Vdiv divs 0 pwl({clock_pwl(div, DIV_HIGH, run.vdd, stop)})
Rdiv divs divs2 100
Ven ens 0 pwl(0 0 {release - RELEASE_EDGE / 2:.6e} 0 {release + RELEASE_EDGE / 2:.6e} {run.vdd})
Ren ens ens2 100
{DRIVERS}
Xdre vdd 0 ens2 en driver
Xpfd vpfd 0 ref div en up upb dn dnb early pfd
{LOADS}
.control
tran 1p {stop:.6e} 0 10p
wrdata {name}.txt {RELEASE_VECTORS}
.endc
"""
    return run.deck(f"pfd {name}", body)


def read_release(time, ref, div, en, up, dn, supply, vdd):
    """The release's edges and pulses against half the supply, with supply the branch current of vpfd as ngspice gives it."""
    half = vdd / 2
    releases = edges.crossings(time, en, half, "rise")
    if releases.size != 1 or edges.crossings(time, en, half, "fall").size:
        raise edges.MeasurementError(f"en must rise once and stay high, it rose {releases.size} times")
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (up, dn, supply)]
    if any(wave.shape != time.shape or not np.all(np.isfinite(wave)) for wave in waves):
        raise edges.MeasurementError("up, dn or the supply current is garbled")
    release = float(releases[0])
    return Release(release, edges.crossings(time, ref, half, "rise"), edges.crossings(time, div, half, "rise"),
                   time, waves[0], waves[1], -waves[2],
                   bool(np.interp(release, time, ref) > half), bool(np.interp(release, time, div) > half))


def simulate_release(run, ref, div, release, stop, name):
    bench.ngspice(run, name, release_deck(run, ref, div, release, stop, name))
    time, waves = bench.read_table(run.folder / f"{name}.txt", 6)
    keep = np.append(np.diff(time) > 0, True)
    return read_release(time[keep], *(wave[keep] for wave in waves), run.vdd)


def release_cycles(result, vdd):
    """up minus down time in each cycle after the release, s, and the phase of each edge pair.

    Each ref edge after the release is paired with the div edge nearest it, so a
    pair's phase (div minus ref at the pins) lies within half a period, as a PFD
    that reads the phase the near way gives it. Each cycle ends midway between one
    pair's later edge and the next pair's earlier edge, where such a PFD is idle,
    and the first starts at the release, so it holds any pulse from the idle time
    as well.
    """
    release = result.release_s
    refs = result.ref_edges[result.ref_edges > release]
    divs = result.div_edges
    if refs.size < 3 or divs.size < 3:
        raise edges.MeasurementError(f"{refs.size} ref edges after the release and {divs.size} div edges, need 3")
    nearest = divs[np.argmin(np.abs(divs[None, :] - refs[:, None]), axis=1)]
    phases = nearest - refs
    if np.any(np.abs(phases) >= PERIOD / 2):
        raise edges.MeasurementError("a ref edge after the release has no div edge within half a period")
    ends = refs + (PERIOD + phases) / 2
    ends = ends[ends <= result.time[-1]]
    if ends.size < 3:
        raise edges.MeasurementError(f"{ends.size} whole cycles after the release, need 3")
    phases = phases[:ends.size]
    starts = np.concatenate([[release], ends[:-1]])
    half = vdd / 2
    nets = [high_time(result.time, result.up, half, start, end) - high_time(result.time, result.dn, half, start, end)
            for start, end in zip(starts, ends)]
    return np.array(nets), phases


def release_error(nets, phases):
    """First cycle's up minus down against the mean of the later cycles', s.

    The later cycles must read their near-way phases within a quarter period.
    When they miss by more, the release has left the PFD pairing the wrong
    edges, and the error is that miss.
    """
    nets = np.asarray(nets, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if nets.ndim != 1 or nets.size < 3 or phases.shape != nets.shape:
        raise edges.MeasurementError(f"need 3 or more cycles with their phases, got {nets.size} and {phases.size}")
    if not (np.all(np.isfinite(nets)) and np.all(np.isfinite(phases))):
        raise edges.MeasurementError("cycles hold NaN or infinity")
    later = float(np.mean(nets[1:]))
    miss = later - float(np.mean(phases[1:]))
    if abs(miss) > PERIOD / 4:
        return miss
    return float(nets[0]) - later


def largest_magnitude(values, name="value"):
    """The value of largest magnitude, as a magnitude, refusing an empty list or a NaN."""
    values = [float(value) for value in values]
    if not values:
        raise edges.MeasurementError(f"no {name} to compare")
    if not all(math.isfinite(value) for value in values):
        raise edges.MeasurementError(f"{name} holds NaN or infinity")
    return max(abs(value) for value in values)


def mean_current(time, current, start, stop):
    """Mean of current over [start, stop] with the ends interpolated, which must be drawn (positive)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise edges.MeasurementError("time and current must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise edges.MeasurementError("current holds NaN or infinite points")
    if not (time[0] <= start < stop <= time[-1]):
        raise edges.MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    mean = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (stop - start))
    if not mean > 0:
        raise edges.MeasurementError(f"mean current {mean * 1e6:.2f} uA is not drawn from the supply")
    return mean
