"""Bias and regulator settling after power-up, and the band search it leaves the sequencer."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from stophop import bench, fit, pushing
from stophop.edges import MeasurementError

CELLS = ["bias", "ldo", "vco", "loopfilter"]

# search schedule of stophop_ctrl
REFERENCE_HZ = 100e6
WAIT_CYCLES = 4096
WINDOW = 1024
SEARCH_SETTLE = 8
CODES = tuple(range(8))
RATES = (30, 31)
FAIL_COUNTS = 16
# The count samples div on the falling clock edge and takes two more flops to
# reach the window total, so each window counts the edges of 1.5 cycles earlier.
COUNT_DELAY_CYCLES = 1.5

# start-up deck
RAMP_S = 1e-6
STEP_S = 10e-9
MARGIN_S = 10e-6
SLOPE_STEP_V = pushing.STEP_V
NODES = {"vvar": "vvar", "vreg": "vreg", "tail": pushing.TAIL_GATE}
# Recorded for their time constants, and open to plain gains. vfix carries the
# fixed capacitance's share of the vvar gain, the follower node is the 500 kohm
# and 9.6 pF filter on the vvar follower's current, and vtune sits on vmid
# through the preset.
EXTRA_NODES = {"vfix": "xvco.vfix", "follower": "xbias.nbv", "vgvar": "xbias.vgvar", "vref": "vref",
               "vtune": "vtune"}

# A wave must stay this close to its last sample over the last tenth of the
# run, or it has no final value to settle to.
SETTLED_V = 1e-4
DECADE = (0.1, 0.01)


@dataclass
class Startup:
    time: np.ndarray
    waves: dict  # node -> V
    final: dict  # node -> V
    tail_slope: float  # V at the tail gate per V on vdd, from operating points either side of it
    cpu_s: float = math.nan
    time_constants: dict = field(default_factory=dict)  # node -> s, over the last decade of its approach


@dataclass
class Window:
    n: int
    code: int
    begin: float  # s
    end: float  # s


@dataclass
class Count:
    n: int
    code: int
    expected: float  # divided edges in the window, fractional
    error: float  # expected less its value with the bias settled
    count: int


@dataclass
class Search:
    wait_cycles: int
    counts: list
    codes: dict  # N -> stored code
    failed: dict  # N -> best count more than FAIL_COUNTS from the window
    worst_error: float  # count error of largest magnitude over the windows


@dataclass
class Comparison:
    at_wait: Search
    at_double: Search
    differ: int  # rates whose stored code moves when the wait is doubled


# deck

def search_stop(wait_cycles=WAIT_CYCLES, reference_hz=REFERENCE_HZ):
    """End of the last count window with the wait doubled, from the start of the ramp, s."""
    cycles = 2 * wait_cycles + len(RATES) * len(CODES) * (SEARCH_SETTLE + WINDOW)
    return cycles / reference_hz


def startup_deck(run, stop=None, step=STEP_S, table="startup.txt"):
    """Bias, regulator, the oscillator's bias network and the preset filter from a supply ramped up from 0.

    The coil is replaced by its DC path, so the tank does not run and the step can
    be coarse. The bias outputs that feed the pump, divider and buffer are loaded by
    10 kohm as in the pushing decks.
    """
    stop = search_stop() + MARGIN_S if stop is None else stop
    if not 0 < step < stop / 100:
        raise MeasurementError(f"step {step!r} s does not fit a run of {stop!r} s")
    vectors = " ".join(f"v({node})" for node in (*NODES.values(), *EXTRA_NODES.values()))
    low, high = run.vdd - SLOPE_STEP_V, run.vdd + SLOPE_STEP_V
    body = f"""
Vdd vdd 0 dc {run.vdd} pwl(0 0 {RAMP_S:g} {run.vdd})
Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias
Xldo vdd 0 vref iref_ldo vreg ldo
Rcp iref_cp 0 10k
Rdiv iref_div 0 10k
Rbuf iref_buf 0 10k

* oscillator, coil as its DC path
Xvco vreg 0 vtune vvar b0 b1 b2 iref_vco outp outn vco
Rcoilp outp vreg 1.916
Rcoiln outn vreg 1.916
{fit.band_levels(0, run.vdd)}
* filter preset, high from power-up
Rpreset vdd preset 1k
Xlf vcp ser vtune 0 preset vmid loopfilter

.option method=trap
.control
save {vectors}
tran {step:g} {stop:g} 0 {step:g}
set wr_singlescale
wrdata {table} {vectors}
alter vdd dc = {low:.4f}
op
print v({NODES["tail"]})
alter vdd dc = {high:.4f}
op
print v({NODES["tail"]})
rusage time
.endc
"""
    return run.deck("* bias and regulator start-up, supply ramped from 0", body)


def read_startup(path):
    """Time and the waves of the start-up deck by node name, repeated time points dropped."""
    names = (*NODES, *EXTRA_NODES)
    time, columns = pushing.read_columns(path, len(names))
    time, *columns = fit.unique_times(time, *columns)
    if abs(time[0]) > 1e-12 or time.size < 100:
        raise bench.SimulationError(f"{path}: the run does not start at 0 or holds under 100 points")
    return time, dict(zip(names, columns))


def tail_slope(output, step=SLOPE_STEP_V):
    """Tail gate voltage per volt of vdd from the deck's two printed operating points."""
    name = re.escape(f"v({NODES['tail']})")
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", output, re.M | re.I)
    if len(found) != 2:
        raise bench.SimulationError(f"{len(found)} tail gate operating points, expected 2")
    try:
        low, high = (float(value) for value in found)
    except ValueError:
        raise bench.SimulationError(f"tail gate operating points unreadable: {found}") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise bench.SimulationError("tail gate operating point is not finite")
    return (high - low) / (2 * step)


def simulate(run, name="startup", stop=None, step=STEP_S):
    """Run the start-up deck and read its waves, final values and time constants."""
    table = run.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    output = bench.ngspice(run, name, startup_deck(run, stop, step, table.name))
    time, waves = read_startup(table)
    final = final_values(time, waves)
    constants = {node: float(time_constant(time, wave, final[node])) for node, wave in waves.items()}
    return Startup(time, waves, final, tail_slope(output), bench.analysis_seconds(output), constants)


# settling

def _wave(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise MeasurementError("time and wave must be equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("wave holds NaN or infinite points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, wave


def final_values(time, waves, settled=SETTLED_V):
    """Each wave's last sample, refused when the last tenth of the run moves by more than settled."""
    final = {}
    for node, wave in waves.items():
        time, wave = _wave(time, wave)
        tail = wave[time >= time[0] + 0.9 * (time[-1] - time[0])]
        spread = float(np.max(np.abs(tail - wave[-1])))
        if spread > settled:
            raise MeasurementError(f"{node} still moves by {spread * 1e3:.3f} mV at the end of the run")
        final[node] = float(wave[-1])
    return final


def _last_above(time, deviation, level):
    """Time where |deviation| last falls through level, interpolated between samples."""
    above = np.nonzero(np.abs(deviation) >= level)[0]
    if above.size == 0:
        raise MeasurementError("the wave never reaches the level")
    k = above[-1]
    if k == time.size - 1:
        raise MeasurementError("the wave is still outside the level at the end of the run")
    first, second = abs(deviation[k]), abs(deviation[k + 1])
    fraction = (first - level) / (first - second) if first != second else 0.0
    return time[k] + fraction * (time[k + 1] - time[k])


def time_constant(time, wave, final, start=RAMP_S, decade=DECADE):
    """Time constant of the last decade of the approach to final, s.

    The decade runs from the last time the wave is 10% of its deviation at start
    away from final to the last time it is 1% away, and the time constant is
    that span over ln 10. A wave made of several poles gives the slowest one
    that still shows in that decade.
    """
    time, wave = _wave(time, wave)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start!r} s lies outside the run")
    deviation = wave - final
    reference = abs(float(np.interp(start, time, deviation)))
    if reference <= 0:
        raise MeasurementError("the wave starts at its final value")
    after = time >= start
    upper, lower = (_last_above(time[after], deviation[after], share * reference) for share in decade)
    return (lower - upper) / math.log(decade[0] / decade[1])


# search

def node_gains(gains, tail_slope=None):
    """Hz/V at vvar, vreg and the tail gate, from a pushing.Pushing or a dict of plain gains.

    A Pushing gives the tail as its bias-supply gain over tail_slope, the tail
    gate's own move per volt of supply, as its vco_bias path takes the tail
    transfer. That credits the tail with the bias supply's smaller paths into
    the tank as well (prescaler and buffer currents).
    """
    if isinstance(gains, dict):
        found = {node: float(value) for node, value in gains.items()}
    else:
        if tail_slope is None or not math.isfinite(tail_slope) or tail_slope == 0:
            raise MeasurementError(f"a pushing result needs a finite, non-zero tail slope, got {tail_slope!r}")
        found = {"vvar": gains.gain_vvar, "vreg": gains.gain_vreg, "tail": gains.gain_bias / tail_slope}
    missing = set(NODES) - set(found)
    if missing:
        raise MeasurementError(f"no gain for {sorted(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise MeasurementError(f"gains must be finite, got {found}")
    return found


def search_windows(wait_cycles=WAIT_CYCLES, start=0.0, reference_hz=REFERENCE_HZ):
    """Count windows in the order of the search, N = 30 first and codes upwards, as times in s.

    Each code is on the bank for SEARCH_SETTLE cycles before its window of
    WINDOW cycles, and the first code follows the wait at once.
    """
    if isinstance(wait_cycles, bool) or not isinstance(wait_cycles, (int, np.integer)) or wait_cycles < 0:
        raise MeasurementError(f"wait must be a whole number of cycles, got {wait_cycles!r}")
    period = 1 / reference_hz
    windows = []
    opened = start + wait_cycles * period
    for n in RATES:
        for code in CODES:
            begin = opened + (SEARCH_SETTLE - COUNT_DELAY_CYCLES) * period
            windows.append(Window(n, code, begin, begin + WINDOW * period))
            opened += (SEARCH_SETTLE + WINDOW) * period
    return windows


def frequency_offset(time, waves, final, gains):
    """Oscillator frequency less its settled value, Hz: the sum of each gain times its node's deviation."""
    offset = np.zeros(np.asarray(time).size)
    for node, gain in gains.items():
        if node not in waves or node not in final:
            raise MeasurementError(f"no wave of {node}")
        _, wave = _wave(time, waves[node])
        offset += gain * (wave - final[node])
    return offset


def window_counts(time, offset, windows, at_vmid, reference_hz=REFERENCE_HZ):
    """Each window's divided-edge count with the bias settled plus the offset's share.

    The count is rounded, as from a divided edge half a period before the window
    opens. The chip can count one either side of it from another phase.
    """
    time, offset = _wave(time, offset)
    if not at_vmid or not all(math.isfinite(value) and value > 0 for value in at_vmid.values()):
        raise MeasurementError(f"band frequencies at vmid missing or not positive: {at_vmid}")
    if windows[0].begin < time[0] or windows[-1].end > time[-1]:
        raise MeasurementError(f"the waves ({time[0]:.4g} to {time[-1]:.4g} s) do not hold the search "
                               f"({windows[0].begin:.4g} to {windows[-1].end:.4g} s)")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (offset[1:] + offset[:-1]) / 2)))
    counts = []
    for window in windows:
        if window.code not in at_vmid:
            raise MeasurementError(f"no frequency at vmid for code {window.code}")
        settled = at_vmid[window.code] * WINDOW / (window.n * reference_hz)
        error = float(np.interp(window.end, time, integral) - np.interp(window.begin, time, integral)) / window.n
        expected = settled + error
        counts.append(Count(window.n, window.code, expected, error, math.floor(expected + 0.5)))
    return counts


def stored_codes(counts):
    """Each rate's stored code and whether its search fails, as the sequencer decides.

    The first code is taken, and a later one replaces it only when its count is
    strictly nearer WINDOW.
    """
    codes, failed = {}, {}
    for n in RATES:
        best = None
        for row in (row for row in counts if row.n == n):
            if best is None or abs(row.count - WINDOW) < abs(best.count - WINDOW):
                best = row
        if best is None:
            raise MeasurementError(f"no count window for N = {n}")
        codes[n] = best.code
        failed[n] = abs(best.count - WINDOW) > FAIL_COUNTS
    return codes, failed


def search(settling, gains, at_vmid, wait_cycles=WAIT_CYCLES, start=0.0):
    """The codes the search stores after a wait, with the bias and regulator as the start-up deck gives them.

    Each band runs at its measured frequency with vtune at vmid, moved by the
    quasi-static pushing gains times each node's distance from its final value
    (vvar, vreg and the tail gate, and any other node given a plain gain). The
    windows follow the sequencer's schedule and order, and the stored code is
    the one whose rounded count is nearest WINDOW, the first one keeping a tie.

    The estimate leaves out the following. The gains are taken at one band and
    vtune and applied to every band. The filter preset is taken as holding vtune
    at its final vmid. The fixed capacitance's bias (vfix) is taken to follow
    vvar, though it lags it through its own 40 kohm and 40 pF. The tank does not
    run in the deck, so the charge its start takes from vfix is missing, and the
    bank switch's own transient is left to the settling cycles. The wait is
    counted from the start of the supply ramp, so the bias gets a little less
    time than on the chip.
    """
    gains = node_gains(gains, settling.tail_slope)
    offset = frequency_offset(settling.time, settling.waves, settling.final, gains)
    counts = window_counts(settling.time, offset, search_windows(wait_cycles, start), at_vmid)
    codes, failed = stored_codes(counts)
    worst = max((row.error for row in counts), key=abs)
    return Search(wait_cycles, counts, codes, failed, worst)


def compare_waits(settling, gains, at_vmid, wait_cycles=WAIT_CYCLES, start=0.0):
    """The search at the wait and at twice it, and how many rates store another code (see search)."""
    at_wait = search(settling, gains, at_vmid, wait_cycles, start)
    at_double = search(settling, gains, at_vmid, 2 * wait_cycles, start)
    differ = sum(at_wait.codes[n] != at_double.codes[n] for n in RATES)
    return Comparison(at_wait, at_double, differ)
