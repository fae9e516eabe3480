"""Supply pushing of the oscillator, and the jitter a sine on vdd leaves in the loop."""

import concurrent.futures
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from stophop import bench, cosim, fit, slip

RIPPLE_V = 0.01
STEP_V = 0.02
VREG = 0.95
VVAR = 0.90
TSTEP = 5e-12
# The kick sets the tank going and its swing settles within about 3 ns, so the
# frequency is fitted from 8 ns on. 30 ns a level leaves about 65 cycles.
LEVEL_STOP = 30e-9
FIT_START = 8e-9
AC_START, AC_STOP = 1e3, 100e6
DIVIDER_INPUT_HZ = 3e9
# The delay is read in the cycle before the last whole one, the third from the
# start, where it sits within 1 ps of its value two cycles later. A 10 ps step
# moves the delay's slope against vdd by under 0.7 % from a 5 ps one at every
# corner and halves the run.
DIVIDER_STOP = 36e-9
DIVIDER_STEP = 10e-12
# The model's divider decks start every level from one state of the running
# divider, taken at nominal vdd this many tank cycles after the deck's own
# start. The second start differs by 13 cycles, so the count, the prescaler's
# phase and the time at which div lands all differ, and the bench runs both.
DIVIDER_START_CYCLES = (60, 73)
# Each start runs only the outer two of the three levels, named by their file
# index. A least-squares slope through levels placed symmetrically about the
# nominal does not depend on the middle one, whose deck took about 100 s of
# CPU a start.
DIVIDER_LEVELS = (0, 2)
DIVIDER_RUN_STOP = 46e-9
# The PFD starts in reset, and its first whole cycle reads 5 to 11 ps off the
# later ones, so the delay is read from 15 ns on. Settled cycles agree within
# 0.02 ps, and the levels move by 17 to 47 ps over the corners. Anything wider
# is a divider that did not resume its count.
DIVIDER_SETTLE = 15e-9
DIVIDER_CYCLE_SPREAD = 5e-12
DIVIDER_LEVEL_SPAN = 100e-12
# The snapshot run also writes div over its last reference period and a
# nanosecond, and ref's first edge is placed on the resumed divider's first
# edge, as in lock. Off that, the holding flops read their own paths: with div
# 0.4 ns after ref, dn came a further nanosecond late (-2657 ps/V at slow), and
# with div's first edge alone, 10 ns before ref's, the PFD carried the odd edge
# from cycle to cycle and dn rose 1.3 ns after div (-843 against -643 ps/V at
# typical). A first div edge within DIVIDER_FIRST_EDGE of the start, while the
# held nodes let go, is refused.
DIVIDER_SNAPSHOT_WINDOW = cosim.PERIOD + 1e-9
DIVIDER_FIRST_EDGE = 0.5e-9
REFERENCE_DELAY = 7.5e-9
WORKERS = 3

PATHS = ("ldo", "varactor", "vco_bias", "vco_vdd", "divider", "buffer")


@dataclass
class Pushing:
    corner: str
    band: int
    vtune: float
    frequency_hz: float
    gain_vreg: float  # Hz/V
    gain_vvar: float  # Hz/V
    gain_vdd: float  # Hz/V, vreg, vvar and the bias held
    gain_bias: float  # Hz/V, vdd on the bias alone, reaching the tank through the tail
    divider_delay: float  # s/V, tank edge to the PFD's charge, less the ref path
    buffer_delay: float  # s/V, tank edge to the ADC clock
    ac_hz: np.ndarray = field(repr=False)
    vreg_transfer: np.ndarray = field(repr=False)  # complex, vreg/vdd
    vvar_transfer: np.ndarray = field(repr=False)  # complex, vvar/vdd
    tail_transfer: np.ndarray = field(repr=False)  # complex, tail gate against its value at AC_START
    divider_bias: str = "bias"  # bias, held or standin: DIVIDER_STARTS
    levels: dict = field(default_factory=dict, repr=False)

    def transfer(self, name, frequency):
        table = {"vreg": self.vreg_transfer, "vvar": self.vvar_transfer, "tail": self.tail_transfer}[name]
        return interpolate_transfer(self.ac_hz, table, frequency)


@dataclass
class Delays:
    divider_delay: float  # s/V, as in Pushing
    buffer_delay: float  # s/V
    divider_bias: str = "bias"
    divider_starts: dict = field(default_factory=dict)  # tank cycles of each divider start -> s/V


@dataclass
class SupplyJitter:
    frequencies: np.ndarray
    displacement: dict  # path -> complex output-edge displacement amplitude per frequency, s
    peak_to_peak_ps: dict  # path -> worst peak-to-peak over the frequencies, ps
    worst_hz: dict  # path -> frequency of that worst


# fitting helpers

def rising_crossings(time, voltage):
    """Times where voltage crosses zero upwards, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 3:
        raise ValueError("time and voltage must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("non-finite samples")
    index = np.nonzero((voltage[:-1] < 0) & (voltage[1:] >= 0))[0]
    fraction = -voltage[index] / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency_from_wave(time, voltage, start, minimum_cycles=20):
    """Mean frequency from a straight-line fit of the rising crossings after start."""
    crossings = rising_crossings(time, voltage)
    crossings = crossings[crossings >= start]
    if crossings.size < minimum_cycles + 1:
        raise bench.SimulationError(f"only {crossings.size} rising crossings after {start:g} s")
    periods = np.diff(crossings)
    if periods.max() > 1.5 * periods.min():
        raise bench.SimulationError("irregular oscillation, periods spread beyond 1.5:1")
    count = np.arange(crossings.size)
    slope, _ = np.polyfit(count, crossings, 1)
    return 1.0 / slope


def gain_from_levels(volts, hertz):
    """Least-squares slope of frequency against voltage over three or more levels."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.shape != hertz.shape or volts.size < 3:
        raise ValueError("need at least three levels with a frequency each")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise ValueError("non-finite level data")
    if np.ptp(volts) <= 0:
        raise ValueError("levels must differ")
    slope, _ = np.polyfit(volts, hertz, 1)
    return slope


def two_level_slope(volts, values):
    """Slope of the line through two levels, the same in either order."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.shape != (2,) or values.shape != (2,):
        raise ValueError("need two levels with a value each")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite level data")
    if volts[0] == volts[1]:
        raise ValueError("levels must differ")
    return float((values[1] - values[0]) / (volts[1] - volts[0]))


def interpolate_transfer(grid, values, frequency):
    """Complex transfer at frequency, linear in log f for magnitude and unwrapped phase."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=complex)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if grid.size < 2 or grid.shape != values.shape or np.any(np.diff(grid) <= 0):
        raise ValueError("transfer grid must rise and match its values")
    if np.any(frequency < grid[0] * (1 - 1e-9)) or np.any(frequency > grid[-1] * (1 + 1e-9)):
        raise ValueError(f"frequency outside the .ac grid {grid[0]:g} to {grid[-1]:g} Hz")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise ValueError("transfer has zero or non-finite points")
    log_grid = np.log(grid)
    magnitude = np.interp(np.log(frequency), log_grid, np.log(np.abs(values)))
    phase = np.interp(np.log(frequency), log_grid, np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def displacement_amplitude(times, frequency, period=None):
    """Amplitude of the sinusoidal displacement of edge times at frequency, s.

    The edges are fitted with a straight line, a quadratic and cubic drift
    and the sine and cosine at frequency, so a slow drift of the mean
    frequency is not read as modulation.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 10 or not np.all(np.isfinite(times)):
        raise ValueError("need ten or more finite edge times")
    if np.any(np.diff(times) <= 0):
        raise ValueError("edge times must rise")
    count = np.arange(times.size, dtype=float)
    scaled = count / count[-1]
    omega = 2 * np.pi * frequency
    design = np.column_stack(
        [np.ones_like(count), scaled, scaled**2, scaled**3, np.cos(omega * times), np.sin(omega * times)]
    )
    coefficients, *_ = np.linalg.lstsq(design, times, rcond=None)
    return complex(coefficients[4], -coefficients[5])


# jitter

def supply_jitter(params, pushing, n, vtune, frequencies, icp_code=1, loop_gain=None, amplitude=RIPPLE_V):
    """Peak-to-peak output jitter of each supply path and of their sum, ps.

    The sine of the given amplitude sits on the whole vdd. Output-edge
    displacement is taken positive when the edge comes late.
    """
    if loop_gain is None:
        from stophop.model import open_loop_gain as loop_gain
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive and finite")
    for name in ("gain_vreg", "gain_vvar", "gain_vdd", "gain_bias", "divider_delay", "buffer_delay", "frequency_hz"):
        if not np.isfinite(getattr(pushing, name)):
            raise ValueError(f"pushing.{name} is not finite")

    carrier = n * params.reference_hz
    gain = np.array([complex(loop_gain(params, n, vtune, icp_code, f)) for f in frequencies])
    if not np.all(np.isfinite(gain)):
        raise ValueError("open-loop gain is not finite")
    error = 1.0 / (1.0 + gain)
    closed = gain / (1.0 + gain)

    # frequency modulation of each oscillator path, Hz
    modulation = {
        "ldo": pushing.gain_vreg * pushing.transfer("vreg", frequencies) * amplitude,
        "varactor": pushing.gain_vvar * pushing.transfer("vvar", frequencies) * amplitude,
        "vco_bias": pushing.gain_bias * pushing.transfer("tail", frequencies) * amplitude,
        "vco_vdd": pushing.gain_vdd * np.ones_like(frequencies, dtype=complex) * amplitude,
    }

    # A frequency rise advances the phase, so the output edges come early.
    displacement = {}
    for path, deviation in modulation.items():
        phase = deviation / (1j * frequencies)
        displacement[path] = -phase * error / (2 * np.pi * carrier)

    # A later feedback edge makes the loop pull the output edges early.
    displacement["divider"] = -pushing.divider_delay * amplitude * closed
    displacement["buffer"] = pushing.buffer_delay * amplitude * np.ones_like(frequencies, dtype=complex)
    displacement["total"] = sum(displacement[path] for path in PATHS)

    peak_to_peak, worst = {}, {}
    for path, values in displacement.items():
        k = int(np.argmax(np.abs(values)))
        peak_to_peak[path] = 2 * abs(values[k]) * 1e12
        worst[path] = frequencies[k]
    return SupplyJitter(frequencies, displacement, peak_to_peak, worst)


def predicted_deviation(pushing, frequency, amplitude=RIPPLE_V):
    """Quasi-static frequency deviation amplitude of the oscillator for a sine on vdd, Hz."""
    total = (
        pushing.gain_vreg * pushing.transfer("vreg", frequency)[0]
        + pushing.gain_vvar * pushing.transfer("vvar", frequency)[0]
        + pushing.gain_bias * pushing.transfer("tail", frequency)[0]
        + pushing.gain_vdd
    )
    return abs(total) * amplitude


# transistor decks

def _level_runs(source, levels, tran, prefix, columns, after=""):
    """Control lines that run one transient at each level of a source, each written to prefix_K.txt.

    levels maps the file index K to the level.
    """
    return "".join(f"alter {source} dc={level:.6f}\n{tran}\n{after}wrdata {prefix}_{k}.txt {columns}\n"
                   for k, level in levels.items())


def _bits(band):
    return [(band >> k) & 1 for k in range(3)]


def _bank_sources(band):
    # The bank bits come from the logic's output stage, so a set bit follows vdd.
    lines = []
    for k, bit in enumerate(_bits(band)):
        lines.append(f"Rb{k} {'vdd' if bit else '0'} b{k} 1k")
    return "\n".join(lines)


LOADS = """\
Xpre vdd 0 outp outn mcl iref_div pclk prescaler
Rmc mcl 0 1k
Cpclk pclk 0 10f
Xbuf vdd 0 outp outn iref_buf clkp clkn outbuf
Cclkp clkp 0 200f
Cclkn clkn 0 200f
"""

BIAS = """\
Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar_bias bias
"""
PUMP_STANDIN = "Rcp iref_cp 0 10k\n"

# The bias reaches the tank through the tail mirror, whose gate the vco cell
# filters, so that path is scaled by the .ac transfer to this internal node.
TAIL_GATE = "xvco.tgate"


def _oscillator_deck(run, node, band, vtune, levels, prefix="push"):
    """Tank frequency at levels of one node (a dict of file index to level), the others at their nominal values.

    node is vreg, vvar, vdd (the loads and bank drive, with the bias on its
    own fixed supply) or bias (the bias supply alone). Each level's wave goes
    to prefix_NODE_K.txt.
    """
    source_name = {"vreg": "vreg", "vvar": "vvar", "vdd": "vdd", "bias": "vddb"}[node]
    blocks = _level_runs(source_name, levels, f"tran {TSTEP:g} {LEVEL_STOP:g} 0 {TSTEP:g}", f"{prefix}_{node}",
                         "v(outp)-v(outn)")
    body = f"""
Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Vreg vreg 0 {VREG}
Vvar vvar 0 {VVAR}
Vtune vtune 0 {vtune:.4f}
{_bank_sources(band)}
{BIAS.replace("Xbias vdd", "Xbias vddb")}{PUMP_STANDIN}Rldo iref_ldo 0 10k
Xvco vreg 0 vtune vvar b0 b1 b2 iref_vco outp outn vco
Xcoil outp outn vreg coil
{LOADS}
* start-up kick: 100 ps of 6 mA across the tank
Ikick outp outn pwl(0 0 10p 6m 110p 6m 120p 0)

.option method=trap
.control
set wr_singlescale
{blocks}.endc
"""
    return run.deck(f"* pushing against {node}, band {band}", body)


def _ac_deck(run, band, vtune, prefix="push"):
    """Transfers from vdd to vreg and vvar with the LDO, bias and tank in place, written to prefix_ac.txt."""
    body = f"""
Vdd vdd 0 dc {{vdd}} ac 1
Vtune vtune 0 {vtune:.4f}
{_bank_sources(band)}
Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias
{PUMP_STANDIN}Xldo vdd 0 vref iref_ldo vreg ldo
Xvco vreg 0 vtune vvar b0 b1 b2 iref_vco outp outn vco
Xcoil outp outn vreg coil
{LOADS}
.option method=trap
.control
set wr_singlescale
op
print v(vreg) v(vvar)
ac dec 20 {AC_START:g} {AC_STOP:g}
wrdata {prefix}_ac.txt real(v(vreg)) imag(v(vreg)) real(v(vvar)) imag(v(vvar)) real(v({TAIL_GATE})) imag(v({TAIL_GATE}))
.endc
"""
    return run.deck(f"* pushing transfers from vdd, band {band}", body)


DIVIDER_STANDIN = """\
* The counter gives no operating point here, so the run starts from zero, and
* the bias block, which takes microseconds to settle from zero, is replaced
* by its 50 uA outputs.
Idiv vdd iref_div 50u
Icp vdd iref_cp 50u
"""


# instance lines of each block in the divider deck, as they start
DIVIDER_BLOCKS = {
    "prescaler": ("Xpre vdd ",),
    "counter": ("Xcnt vdd ",),
    "pfd": ("Xpfd vdd ",),
    "bias": ("Xbias vdd ", "Idiv vdd ", "Icp vdd "),
    "chargepump": ("Xcp vdd ",),
}


def _hold_supplies(body, held):
    """Move the named blocks onto vddh, a second source fixed at the nominal vdd."""
    unknown = set(held) - set(DIVIDER_BLOCKS)
    if unknown:
        raise ValueError(f"no block {sorted(unknown)} in the divider deck")
    lines = body.split("\n")
    for name in held:
        hits = 0
        for k, line in enumerate(lines):
            for start in DIVIDER_BLOCKS[name]:
                if line.startswith(start):
                    lines[k] = start.replace(" vdd ", " vddh ") + line[len(start):]
                    hits += 1
        if hits == 0:
            raise ValueError(f"block {name} is not in the divider deck")
    text = "\n".join(lines)
    if "\nVdd vdd 0 {vdd}\n" not in text:
        raise ValueError("the divider deck has no vdd source to copy")
    return text.replace("\nVdd vdd 0 {vdd}\n", "\nVdd vdd 0 {vdd}\nVddh vddh 0 {vdd}\n", 1)


def _divider_deck(run, levels, standin=False, held=(), prefix="push_div", state=(),
                  reference_delay=REFERENCE_DELAY, indices=None):
    """Feedback-edge delay against vdd: prescaler, counter and PFD, with the ref path taken off.

    indices names the levels that this deck runs, by default all of them; each
    level K writes prefix_K.txt.

    The blocks named in held stay on a fixed supply while vdd steps. state
    holds .ic lines of a running divider (divider_state_lines), from which
    every level starts, each level then running longer and writing ref too.
    """
    start = " uic" if standin and not state else ""
    stop = DIVIDER_RUN_STOP if state else DIVIDER_STOP
    tran = f"tran {DIVIDER_STEP:g} {stop:g} 0 {DIVIDER_STEP:g}{start}"
    rail = "vddh" if "pfd" in held else "vdd"
    columns = "v(up)-th v(dn)-th v(div)-th" + (" v(ref)-th" if state else "")
    chosen = range(len(levels)) if indices is None else indices
    blocks = _level_runs("vdd", {k: levels[k] for k in chosen}, tran, prefix, columns,
                         after=f"let th = v({rail}) / 2\n")
    # A div held high through the operating point leaves dn set, or x charged
    # to set it at the first step, and the aligned edges then keep dn set over
    # the whole period. So the PFD's flops are held in reset with x drained.
    pfd_reset = [f".ic v(xpfd.yd)={run.vdd:g} v(xpfd.yr)={run.vdd:g} v(xpfd.xfd.x)=0 v(xpfd.xfr.x)=0"] if state else []
    initial = "".join(f"{line}\n" for line in list(state) + pfd_reset)
    bias = DIVIDER_STANDIN if standin else BIAS + "Rldo iref_ldo 0 10k\nRvco iref_vco 0 10k\nRbuf iref_buf 0 10k\n"
    body = f"""
Vdd vdd 0 {{vdd}}
{bias}* tank stand-in, 0.45 V a side around 0.95 V through 50 ohm
Vinp tp 0 sin(0.95 0.45 {DIVIDER_INPUT_HZ:g})
Vinn tn 0 sin(0.95 -0.45 {DIVIDER_INPUT_HZ:g})
Rinp tp inp 50
Rinn tn inn 50
Xpre vdd 0 inp inn mc iref_div pclk prescaler
Xcnt vdd 0 pclk 0 mc div counter
* reference, 100 MHz with 50 ps edges through 100 ohm
Vref refs 0 pulse(0 {{vdd}} {reference_delay:.6g} {slip.EDGE:g} {slip.EDGE:g} 4.95n {cosim.PERIOD:g})
Rref refs ref 100
Xpfd vdd 0 ref div en up upb dn dnb early pfd
Xcp vdd 0 up upb dn dnb en icp0 icp1 0 0 0 0 0 0 0 0 0 0 iref_cp vcp ser chargepump
Ven en 0 {{vdd}}
Vicp0 icp0 0 {{vdd}}
Vicp1 icp1 0 0
Vcp vcp 0 0.55
Vser ser 0 0.55
Cearly early 0 5f
{initial}
.option method=trap
.control
set wr_singlescale
{blocks}.endc
"""
    if held:
        body = _hold_supplies(body, held)
    return run.deck("* divider and PFD delay against vdd", body)


def _snapshot_deck(run, cycles, standin=False, name="push_snap"):
    """The divider deck at nominal vdd, run once to the last of the given tank-cycle counts.

    It writes div from DIVIDER_SNAPSHOT_WINDOW before the first count to the
    end (name_div.txt), and every node at its last points before each count
    (name_CYCLES.txt), so that every start comes from the same run.
    """
    cycles = sorted(cycles)
    if not cycles or len(set(cycles)) != len(cycles) or cycles[0] <= 0:
        raise ValueError(f"need distinct positive tank-cycle counts, not {cycles}")
    stops = [count / DIVIDER_INPUT_HZ for count in cycles]
    text = _divider_deck(run, [run.vdd], standin)
    # About 2800 vectors, so all of them are written at the last points of each
    # count only, cut out by linearize from the transient's own plot. Its grid
    # ends on the run's own point at that count.
    tables = "".join(f"""setplot $snapplot
let lin-tstart = {stop - 2 * DIVIDER_STEP:.9e}
let lin-tstop = {stop:.9e}
let lin-tstep = {DIVIDER_STEP:g}
linearize
wrdata {name}_{count}.txt all
""" for count, stop in zip(cycles, stops))
    control = f"""
set wr_singlescale
tran {DIVIDER_STEP:g} {stops[-1]:.9e} {stops[0] - DIVIDER_SNAPSHOT_WINDOW:.9e} {DIVIDER_STEP:g}{" uic" if standin else ""}
let th = v(vdd) / 2
wrdata {name}_div.txt v(div)-th
set wr_vecnames
set snapplot = $curplot
{tables}.endc
.end
"""
    return text[:text.index(".control") + len(".control")] + control


def _buffer_deck(run, levels):
    """Output buffer delay against vdd, tank stand-in at 3.0 GHz through 150 ohm."""
    blocks = _level_runs("vdd", dict(enumerate(levels)), "tran 5p 12n 0 5p", "push_buf",
                         "v(inp)-v(inn) v(clkp)-v(clkn)")
    body = f"""
Vdd vdd 0 {{vdd}}
{BIAS}{PUMP_STANDIN}Rldo iref_ldo 0 10k
Rvco iref_vco 0 10k
Rdiv iref_div 0 10k
Vp sp 0 sin(0.95 0.45 3g 0 0 0)
Vn sn 0 sin(0.95 0.45 3g 0 0 180)
Rsp sp inp 150
Rsn sn inn 150
Xbuf vdd 0 inp inn iref_buf clkp clkn outbuf
Cclkp clkp 0 200f
Cclkn clkn 0 200f

.option method=trap
.control
set wr_singlescale
{blocks}.endc
"""
    return run.deck("* output buffer delay against vdd", body)


# readers

def read_columns(path, columns):
    """A wrdata file written with wr_singlescale: time then the given number of columns."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise bench.SimulationError(f"no data in {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise bench.SimulationError(f"{path}: unreadable ({exc})") from exc
    if data.shape[1] != columns + 1 or data.shape[0] < 3:
        raise bench.SimulationError(f"{path}: {data.shape[1]} columns, expected {columns + 1}")
    if not np.all(np.isfinite(data)):
        raise bench.SimulationError(f"{path}: non-finite values")
    return data[:, 0], [data[:, k + 1] for k in range(columns)]


def read_snapshot(path, stop):
    """Node voltages at the last point of a wrdata file written with wr_vecnames, which must lie at stop."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise bench.SimulationError(f"no data in {path}")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as exc:
        raise bench.SimulationError(f"{path}: unreadable ({exc})") from exc
    if not names or names[0] != "time" or data.shape[0] == 0 or data.shape[1] != len(names):
        raise bench.SimulationError(f"{path}: {len(names)} names over {data.shape[1]} columns")
    last = data[-1]
    if not np.all(np.isfinite(last)):
        raise bench.SimulationError(f"{path}: non-finite values")
    if abs(last[0] - stop) > DIVIDER_STEP / 2:
        raise bench.SimulationError(f"{path}: ends at {last[0]:.6g} s, not {stop:.6g} s")
    return {name: float(value) for name, value in zip(names[1:], last[1:])}


# the divider's own nodes, and the top-level nets between its blocks
DIVIDER_NETS = ("pclk", "mc", "div")


def divider_state_lines(voltages):
    """.ic lines that hold the prescaler and counter at a snapshot's voltages.

    Device-internal and thermal nodes are left to the operating point.
    """
    terms = [f"v({name})={volts:.5g}" for name, volts in voltages.items()
             if (name.startswith(bench.DIVIDER) or name in DIVIDER_NETS)
             and "#" not in name and not name.startswith("n.") and not name.endswith(".dt")]
    found = {name.split(".")[0] + "." for name in voltages if name.startswith(bench.DIVIDER)}
    if found != set(bench.DIVIDER) or not all(f"v({net})=" in " ".join(terms) for net in DIVIDER_NETS):
        raise bench.SimulationError("the snapshot misses the prescaler, the counter or a net between them")
    return [(".ic " if k == 0 else "+ ") + " ".join(terms[k:k + 8]) for k in range(0, len(terms), 8)]


def cycle_delays(time, up, dn, div, ref, settle=DIVIDER_SETTLE):
    """dn edge less up edge in every reference cycle from settle on, s.

    Each div edge is paired with the ref edge nearest it, and each with the
    first rise of its own output after it. A cycle cut off by the end of the
    run is left out. The k-th div edge must meet the k-th ref edge: an edge
    left without its partner since the start stays held in the PFD.
    """
    div_edges = rising_crossings(time, div)
    ref_edges = rising_crossings(time, ref)
    up_edges = rising_crossings(time, up)
    dn_edges = rising_crossings(time, dn)
    if ref_edges.size < 2:
        raise bench.SimulationError("fewer than two ref edges")
    period = float(np.median(np.diff(ref_edges)))
    delays = []
    for index in np.nonzero(div_edges >= settle)[0]:
        edge = div_edges[index]
        partner = int(np.argmin(np.abs(ref_edges - edge)))
        nearest = ref_edges[partner]
        later_dn = dn_edges[dn_edges > edge]
        later_up = up_edges[up_edges > nearest]
        if abs(nearest - edge) > period / 2 or not (later_dn.size and later_up.size):
            continue
        if partner != index:
            raise bench.SimulationError(f"div's edge {index + 1} meets ref's edge {partner + 1}: "
                                        "an edge without its partner since the start, held in the PFD")
        delays.append(later_dn[0] - later_up[0])
    if len(delays) < 2:
        raise bench.SimulationError(f"{len(delays)} whole reference cycles after {settle:g} s, need two")
    return np.array(delays)


def reference_delay(time, div, stop, earliest=DIVIDER_FIRST_EDGE):
    """Delay of a ref pulse whose first mid-rise meets div's first edge once the divider resumes from its state at stop, s.

    time and div are the snapshot run's last stretch. div repeats every
    reference period, so the resumed divider's edges lie whole periods after
    the last one there, counted from stop. A first edge before earliest is
    refused.
    """
    edges = rising_crossings(time, div)
    if edges.size == 0:
        raise bench.SimulationError("no div edge in the snapshot run's last stretch")
    first = (edges[-1] - stop) % cosim.PERIOD
    if first < earliest:
        raise bench.SimulationError(f"div's first edge {first * 1e12:.0f} ps after the start, "
                                    f"before {earliest * 1e12:.0f} ps: a start this deck cannot pair with ref")
    return first - slip.EDGE / 2


def level_delay(delays, spread=DIVIDER_CYCLE_SPREAD):
    """Mean of one level's cycle delays, refused when they have not settled, s."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("need two or more finite cycle delays")
    if np.ptp(delays) > spread:
        raise bench.SimulationError(f"cycle delays spread by {np.ptp(delays) * 1e12:.2f} ps, the divider has not settled")
    return float(np.mean(delays))


def divider_slope(levels, delays, span=DIVIDER_LEVEL_SPAN):
    """Feedback-delay slope against vdd from each level's mean delay, s/V.

    Two levels give the line through them, three or more the least-squares
    slope. Every level starts from the same state, so their delays lie within
    span of each other. A wider spread is a level whose div edge left its tank
    cycle.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.size and np.all(np.isfinite(delays)) and np.ptp(delays) > span:
        raise bench.SimulationError(f"level delays spread by {np.ptp(delays) * 1e12:.1f} ps, "
                                    "a level's div edge moved to another tank cycle")
    if len(levels) == 2:
        return two_level_slope(levels, delays)
    return gain_from_levels(levels, delays)


def start_spread_pct(first, second):
    """100 |a - b| / max(a, b) of one figure from two divider starts."""
    values = np.array([first, second], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0) or values.max() <= 0:
        raise ValueError("need two finite figures, not both zero nor negative")
    return float(100 * abs(values[0] - values[1]) / values.max())


def worse_start(figures):
    """The start whose figure is the larger, the first on a tie."""
    if not figures or not all(np.isfinite(value) for value in figures.values()):
        raise ValueError("need a finite figure for every start")
    return max(figures, key=figures.get)


def buffer_delay(time, tank, clock, start=6e-9):
    """Mean delay from the tank's rising crossing to the next rising crossing at the ADC clock, s."""
    inputs = rising_crossings(time, tank)
    outputs = rising_crossings(time, clock)
    inputs = inputs[inputs > start]
    if inputs.size < 5 or outputs.size < 5:
        raise bench.SimulationError("too few buffer edges")
    delays = []
    for edge in inputs[:-1]:
        later = outputs[outputs > edge]
        if later.size:
            delays.append(later[0] - edge)
    return float(np.mean(delays))


# measurement

def _levels(nominal):
    return [nominal - STEP_V, nominal, nominal + STEP_V]


# How a divider deck starts, tried in this order: its own operating point; the
# same deck's typical solution with the divider's latches held there (as the fit
# and the loop decks start); the bias stand-in from zero.
DIVIDER_STARTS = ("bias", "held", "standin")
# At fast the divider deck finds no operating point from its own start or from
# the held one (the note Divider pushing deck at fast), and those two attempts
# took about 230 s of CPU on every model bench there, so the search starts at
# the stand-in.
DIVIDER_FIRST_START = {"fast": "standin"}


def _snapshot_run(run, name, cycles, start):
    """The snapshot deck for every count in cycles, started as DIVIDER_STARTS names."""
    if start not in DIVIDER_STARTS:
        raise ValueError(f"no divider start {start!r}")
    if start == "held":
        fit.simulate_held(run, name, lambda where: _snapshot_deck(where, cycles, False, name))
    else:
        bench.ngspice(run, name, _snapshot_deck(run, cycles, start == "standin", name))


def _each_start(attempt, first=DIVIDER_STARTS[0]):
    """attempt(start) with each start from first on until one finds its operating point; the start taken."""
    for start in DIVIDER_STARTS[DIVIDER_STARTS.index(first):]:
        try:
            attempt(start)
            return start
        except bench.SimulationError as error:
            if "operating point" not in str(error) or start == DIVIDER_STARTS[-1]:
                raise
    raise AssertionError("unreachable")


def _level_values(run, prefix, columns, reader, indices=(0, 1, 2)):
    """reader(time, *waves) on the file prefix_K.txt of each level K in indices."""
    values = []
    for k in indices:
        time, waves = read_columns(run.folder / f"{prefix}_{k}.txt", columns)
        values.append(reader(time, *waves))
    return values


def _resumed_start(run, snapshot, count):
    """.ic lines and ref's delay for a divider deck resumed from the snapshot run's state at count tank cycles."""
    stop = count / DIVIDER_INPUT_HZ
    time, (div,) = read_columns(run.folder / f"{snapshot}_div.txt", 1)
    state = divider_state_lines(read_snapshot(run.folder / f"{snapshot}_{count}.txt", stop))
    before = time <= stop + DIVIDER_STEP / 2
    return state, reference_delay(time[before], div[before], stop)


def _written_slope(run, levels, prefix, indices=DIVIDER_LEVELS):
    """Feedback-delay slope, s/V, from the level files prefix_K.txt of a divider deck, K in indices of levels."""
    per_level = [level_delay(delays) for delays in _level_values(run, prefix, 4, cycle_delays, indices)]
    return divider_slope([levels[k] for k in indices], per_level)


def _run_side_by_side(run, decks):
    """Every (name, text) deck, each in a thread of its own; the first failure is raised."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for done in [pool.submit(bench.ngspice, run, name, deck) for name, deck in decks]:
            done.result()


def measure_divider(run, cycles=DIVIDER_START_CYCLES):
    """Feedback-delay slope against vdd from each start in cycles, s/V, and the start of DIVIDER_STARTS taken.

    Every level of a start begins from the divider's state after that many
    tank cycles at nominal vdd. Started from its own operating point at each
    level, the divider leaves a metastable point in a state that moves with
    vdd, and the delay moved with it by more than the slope. One snapshot run
    gives every start its state, and one search of DIVIDER_STARTS serves them
    all, so a start that finds no operating point is tried once, not once a
    count. Each start runs the levels of DIVIDER_LEVELS.
    """
    cycles = tuple(sorted(cycles))
    levels = _levels(run.vdd)

    def attempt(start):
        suffix = "" if start == DIVIDER_STARTS[0] else f"_{start}"
        snapshot = f"push_snap{suffix}"
        _snapshot_run(run, snapshot, cycles, start)
        # Each level starts from the same state, so each runs in a deck of its own, side by side.
        decks = []
        for count in cycles:
            state, delay = _resumed_start(run, snapshot, count)
            for k in DIVIDER_LEVELS:
                deck = _divider_deck(run, levels, start == "standin", prefix=f"push_div{count}", state=state,
                                     reference_delay=delay, indices=(k,))
                decks.append((f"push_divider{count}{suffix}_{k}", deck))
        _run_side_by_side(run, decks)

    start = _each_start(attempt, DIVIDER_FIRST_START.get(run.corner, DIVIDER_STARTS[0]))
    return {count: _written_slope(run, levels, f"push_div{count}") for count in cycles}, start


def measure_delays(run, cycles=DIVIDER_START_CYCLES):
    """Feedback and buffer delay against vdd, the same for every band and vtune.

    The feedback slope is the first start's; every start's slope is kept in
    divider_starts.
    """
    levels = _levels(run.vdd)
    slopes, divider_bias = measure_divider(run, cycles)
    bench.ngspice(run, "push_buffer", _buffer_deck(run, levels))
    return Delays(
        divider_delay=slopes[min(slopes)],
        buffer_delay=gain_from_levels(levels, _level_values(run, "push_buf", 2, buffer_delay)),
        divider_bias=divider_bias,
        divider_starts=slopes,
    )


def divider_shares(slopes):
    """Each held block's share of the feedback-delay slope, s/V.

    slopes maps "all" and each block name to the slope with that block held.
    A block's share is the full slope less the slope with the block held.
    """
    if "all" not in slopes:
        raise ValueError("no slope with every block on vdd")
    if len(slopes) < 2:
        raise ValueError("no block was held")
    if not all(np.isfinite(value) for value in slopes.values()):
        raise ValueError("non-finite slope")
    return {name: slopes["all"] - value for name, value in slopes.items() if name != "all"}


def divider_split(run, blocks=("prescaler", "counter", "pfd"), cycles=DIVIDER_START_CYCLES[0]):
    """Feedback-delay slope with every block on vdd, and each block's share of it, s/V.

    Every deck of the split resumes the divider from one snapshot state, as
    measure_divider does, with the named block on the fixed supply. A snapshot
    without an operating point sends the whole split to the next start of
    DIVIDER_STARTS.
    """
    levels = _levels(run.vdd)
    names = ("all",) + tuple(blocks)

    def attempt(start):
        suffix = "" if start == DIVIDER_STARTS[0] else f"_{start}"
        snapshot = f"push_split_snap{suffix}"
        _snapshot_run(run, snapshot, (cycles,), start)
        state, delay = _resumed_start(run, snapshot, cycles)
        decks = [(f"push_divider_{name}{suffix}",
                  _divider_deck(run, levels, start == "standin", () if name == "all" else (name,),
                                f"push_split_{name}", state=state, reference_delay=delay))
                 for name in names]
        _run_side_by_side(run, decks)

    start = _each_start(attempt)
    slopes = {name: _written_slope(run, levels, f"push_split_{name}", range(len(levels))) for name in names}
    return slopes["all"], divider_shares(slopes), start


def measure(run, band, vtune, delays=None, prefix="push"):
    """Pushing gains and transfers at one corner, band and lock voltage.

    delays is measure_delays(run), run here when it is not given, or a future of
    it, which only the result waits for. Every deck and wave file of the call
    starts with prefix, so calls with different prefixes can run side by side.
    """
    nodes = {"vreg": _levels(VREG), "vvar": _levels(VVAR), "vdd": _levels(run.vdd), "bias": _levels(run.vdd)}

    # Every node's middle level is the same circuit, so only the vreg deck runs it.
    decks = {}
    for node, levels in nodes.items():
        runs = dict(enumerate(levels)) if node == "vreg" else {0: levels[0], 2: levels[2]}
        decks[f"{prefix}_{node}"] = _oscillator_deck(run, node, band, vtune, runs, prefix)
    decks[f"{prefix}_ac"] = _ac_deck(run, band, vtune, prefix)

    # A failed deck stops the ones not yet started, so the error comes back soon.
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [] if delays is not None else [pool.submit(measure_delays, run)]
        jobs += [pool.submit(bench.ngspice, run, name, text) for name, text in decks.items()]
        for job in concurrent.futures.as_completed(jobs):
            if job.exception() is not None:
                for other in jobs:
                    other.cancel()
                raise job.exception()
    if delays is None:
        delays = jobs[0].result()
    elif hasattr(delays, "result"):
        delays = delays.result()

    level_data, gains = {}, {}
    for node, levels in nodes.items():
        hertz = []
        for k in range(len(levels)):
            deck = "vreg" if k == 1 else node
            time, (wave,) = read_columns(run.folder / f"{prefix}_{deck}_{k}.txt", 1)
            hertz.append(frequency_from_wave(time, wave, FIT_START))
        level_data[node] = (np.array(levels), np.array(hertz))
        gains[node] = gain_from_levels(levels, hertz)

    frequency_ac, columns = read_columns(run.folder / f"{prefix}_ac.txt", 6)
    vreg_transfer = columns[0] + 1j * columns[1]
    vvar_transfer = columns[2] + 1j * columns[3]
    tail = columns[4] + 1j * columns[5]
    if abs(tail[0]) <= 0:
        raise bench.SimulationError("no transfer from vdd to the tail gate")
    tail_transfer = tail / tail[0]

    return Pushing(
        corner=run.corner,
        band=band,
        vtune=vtune,
        frequency_hz=float(level_data["vreg"][1][1]),
        gain_vreg=gains["vreg"],
        gain_vvar=gains["vvar"],
        gain_vdd=gains["vdd"],
        gain_bias=gains["bias"],
        divider_delay=delays.divider_delay,
        buffer_delay=delays.buffer_delay,
        ac_hz=frequency_ac,
        vreg_transfer=vreg_transfer,
        vvar_transfer=vvar_transfer,
        tail_transfer=tail_transfer,
        divider_bias=delays.divider_bias,
        levels=level_data,
    )


# check on transistors

def sine_deck(run, band, vtune, frequency, periods, amplitude=RIPPLE_V, name="push_sine"):
    """Bias, LDO and tank with its loads, vtune held by the loop filter, sine on vdd."""
    # The tank's start pulls charge from vtune and steps the LDO's load, and the
    # frequency drifts by about 2 MHz over the first 70 ns, so the sine waits.
    settle = 100e-9
    stop = settle + periods / frequency
    body = f"""
Vdd vdd 0 dc {{vdd}} sin({{vdd}} {amplitude:g} {frequency:g} {settle:g})
{_bank_sources(band)}
Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias
{PUMP_STANDIN}Xldo vdd 0 vref iref_ldo vreg ldo
Xvco vreg 0 vtune vvar b0 b1 b2 iref_vco outp outn vco
Xcoil outp outn vreg coil
{LOADS}
* filter holding vtune, preset released through the logic's output resistance
Vpre pres 0 0
Rpre pres preset 1k
Xlf vcp ser vtune 0 preset vmid loopfilter
.ic v(vcp)={vtune:.4f} v(ser)={vtune:.4f} v(vtune)={vtune:.4f}
Ikick outp outn pwl(0 0 10p 6m 110p 6m 120p 0)

.option method=trap
.control
set wr_singlescale
tran {TSTEP:g} {stop:g} 0 {TSTEP:g}
wrdata {name}.txt v(outp)-v(outn) v(vdd)
.endc
"""
    return run.deck(f"* pushing check, {frequency / 1e6:g} MHz sine on vdd", body), settle, stop


def measured_deviation(time, wave, carrier_start, frequency):
    """Frequency deviation amplitude from the edge displacement at frequency, Hz."""
    edges = rising_crossings(time, wave)
    edges = edges[edges >= carrier_start]
    if edges.size < 50:
        raise bench.SimulationError(f"only {edges.size} tank edges to fit")
    mean_frequency = (edges.size - 1) / (edges[-1] - edges[0])
    displacement = displacement_amplitude(edges, frequency)
    return abs(displacement) * 2 * np.pi * frequency * mean_frequency


def check_sine(run, pushing, frequency=10e6, periods=3, name="push_sine"):
    """Measured over predicted frequency deviation for one sine on vdd."""
    text, settle, _ = sine_deck(run, pushing.band, pushing.vtune, frequency, periods, name=name)
    bench.ngspice(run, name, text)
    time, (wave, _) = read_columns(run.folder / f"{name}.txt", 2)
    measured = measured_deviation(time, wave, settle, frequency)
    predicted = predicted_deviation(pushing, frequency)
    return measured, predicted, measured / predicted
