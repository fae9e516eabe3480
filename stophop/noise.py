"""Random jitter estimate from the tank's impulse sensitivity, the blocks' .noise and the loop.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so this is an estimate from simulated sensitivities and device
noise, never a measured random jitter.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from stophop import bench, pushing
from stophop.edges import MeasurementError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# integration band of the specification's row
BAND_HZ = (10e3, 50e6)
GRID_POINTS = 401
REPORT_OFFSET_HZ = 1e6

# impulse sensitivity run
# Against a run without the kick (at typical), a kick's phase is within 2% of
# its value 4 ns later from the fifth crossing on, so each kick has eight
# cycles to itself and its first four crossings are left out of the fit.
# Kicks alternate between two charges, each set spread evenly over the cycle,
# and the two sets must give the same sensitivity per charge.
FIRST_KICK_S = 8e-9
FIT_START_S = 5e-9
KICKS = 20
KICK_CYCLES = 8
SKIPPED_CROSSINGS = 4
KICK_CHARGES_C = (10e-15, 20e-15)
KICK_EDGE_S = 5e-12
KICK_FLAT_S = 15e-12
STEPS_PER_CYCLE = 200
DRIFT_DEGREE = 9
HARMONICS = 5
SET_HARMONICS = 3
# refused above these: a kick outside the linear range, or crossings that the
# drift and the steps do not explain
SIZE_MISMATCH_LIMIT = 0.25
RESIDUAL_LIMIT = 0.1

# held tank points over half a cycle; the other half mirrors outp and outn
HELD_POINTS = 8
TANK_SWEEP = "dec 10 1k 10g"
# the baseband floor of the held tank's noise, above the tail filter and flicker
FLOOR_HZ = 100e6
BLOCK_SWEEP = "dec 10 1k 100meg"

SOURCES = ("vco", "pump", "filter", "ldo", "pfd", "divider")


@dataclass
class Isf:
    theta: np.ndarray  # rad, kick phase after the rising crossing of outp - outn
    per_charge: np.ndarray  # rad/C, phase advance per charge into outp
    charge: np.ndarray  # C, each kick's charge
    coefficients: np.ndarray  # c0, a1, b1, a2, b2, ... of per_charge over theta
    period_s: float
    residual_s: float  # rms of the crossing fit
    size_mismatch: float  # rms difference of the two charges' fits over the rms sensitivity

    def __call__(self, theta):
        return fourier_value(self.coefficients, theta)

    def differential(self, theta):
        """Weight of i(outp) - i(outn), with outn's sensitivity taken as outp's half a cycle on."""
        theta = np.asarray(theta, dtype=float)
        return (self(theta) - self(theta + np.pi)) / 2


@dataclass
class TankNoise:
    theta: np.ndarray  # rad, over the whole cycle
    white: np.ndarray  # A^2/Hz of i(outp) - i(outn) near the carrier, coil included
    frequency: np.ndarray  # Hz, baseband sweep
    slow: np.ndarray  # A^2/Hz, baseband excess over the floor, one row a point


@dataclass
class RateNoise:
    n: int
    band: int
    vtune: float
    isf: Isf
    tank: TankNoise
    pump_hz: np.ndarray
    pump: np.ndarray  # A^2/Hz out of the pump with both sources on
    coil_white: float = 0.0


@dataclass
class Budget:
    frequency: np.ndarray
    free_running: np.ndarray  # rad^2/Hz, the oscillator alone
    shaped: dict  # source -> rad^2/Hz at the output, in the loop
    jitter_ps: dict  # source -> rms over BAND_HZ, and "total"
    carrier_hz: float = 0.0
    missing: tuple = field(default_factory=tuple)


# impulse sensitivity

def kick_times(period, count=KICKS, cycles=KICK_CYCLES, first=FIRST_KICK_S):
    """Kick start times stepping 1/count of a cycle further each time, so the phases are evenly spread."""
    if not (period > 0 and count >= 2 and cycles >= 1):
        raise ValueError("need a positive period, two kicks or more and a cycle between them")
    return first + np.arange(count) * (cycles + 1.0 / count) * period


def kick_charges(count=KICKS, charges=KICK_CHARGES_C):
    return np.array([charges[k % len(charges)] for k in range(count)])


def kick_source(name, node, times, charges, edge=KICK_EDGE_S, flat=KICK_FLAT_S):
    """A current source of trapezoid pulses into node, each carrying its charge."""
    width = edge + flat
    points = ["0 0"]
    for start, charge in zip(times, charges):
        current = charge / width
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {current:.6e}",
                   f"{start + width:.6e} {current:.6e}", f"{start + width + edge:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def kick_centres(times, edge=KICK_EDGE_S, flat=KICK_FLAT_S):
    return np.asarray(times) + (edge + flat + edge) / 2


def fourier_design(theta, harmonics):
    theta = np.asarray(theta, dtype=float)
    columns = [np.ones_like(theta)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * theta), np.sin(k * theta)]
    return np.column_stack(columns)


def fourier_fit(theta, values, harmonics):
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    if theta.shape != values.shape or theta.size < 2 * harmonics + 2:
        raise MeasurementError(f"{theta.size} kicks are too few for {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(fourier_design(theta, harmonics), values, rcond=None)
    return coefficients


def fourier_value(coefficients, theta):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_design(np.atleast_1d(theta), harmonics) @ coefficients


def kick_shifts(crossings, centres, skip=SKIPPED_CROSSINGS, degree=DRIFT_DEGREE):
    """Time shift that each kick leaves on the rising crossings, s, positive late, and the fit's rms residual.

    The crossings are fitted at once with a smooth drift in the crossing count
    and a step at each kick. The first skip crossings after a kick are left
    out while the swing recovers.
    """
    crossings = np.asarray(crossings, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if crossings.ndim != 1 or crossings.size < 10 or not np.all(np.isfinite(crossings)):
        raise MeasurementError("need ten or more finite crossings")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(centres) <= 0):
        raise MeasurementError("crossings and kicks must rise")
    after = np.searchsorted(crossings, centres)
    if after[0] < 3 or after[-1] + skip + 1 > crossings.size:
        raise MeasurementError("a kick without three crossings before it or enough after it")
    if np.any(np.diff(after) < skip + 2):
        raise MeasurementError("kicks too close together to leave crossings between them")
    count = np.arange(crossings.size)
    keep = np.ones(crossings.size, dtype=bool)
    for first in after:
        keep[first:first + skip] = False
    scaled = 2 * count / count[-1] - 1
    drift = np.polynomial.legendre.legvander(scaled, degree)
    steps = (count[:, None] >= after[None, :]).astype(float)
    design = np.hstack([drift, steps])[keep]
    solution, *_ = np.linalg.lstsq(design, crossings[keep], rcond=None)
    residual = crossings[keep] - design @ solution
    return solution[degree + 1:], float(np.sqrt(np.mean(residual**2)))


def kick_phases(crossings, centres):
    """Phase of each kick after the last rising crossing before it, rad, on the median period."""
    crossings = np.asarray(crossings, dtype=float)
    period = float(np.median(np.diff(crossings)))
    before = np.searchsorted(crossings, centres) - 1
    if np.any(before < 0):
        raise MeasurementError("a kick before the first crossing")
    return 2 * np.pi * ((np.asarray(centres) - crossings[before]) / period % 1.0), period


def isf(time, wave, centres, charges, start=FIT_START_S):
    """Impulse sensitivity per charge from one kicked run of the tank's differential wave."""
    charges = np.asarray(charges, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if centres.shape != charges.shape or centres.size == 0 or np.any(charges <= 0):
        raise MeasurementError("every kick needs a positive charge")
    crossings = pushing.rising_crossings(time, wave)
    crossings = crossings[crossings >= start]
    shifts, residual = kick_shifts(crossings, centres)
    theta, period = kick_phases(crossings, centres)
    per_charge = -2 * np.pi * shifts / period / charges
    if residual > RESIDUAL_LIMIT * np.sqrt(np.mean(shifts**2)):
        raise MeasurementError(f"crossing fit leaves {residual * 1e15:.1f} fs rms against "
                               f"{np.sqrt(np.mean(shifts**2)) * 1e15:.1f} fs of kick shifts")
    coefficients = fourier_fit(theta, per_charge, HARMONICS)
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    sizes = sorted(set(charges))
    if len(sizes) < 2:
        raise MeasurementError("one kick charge only, so the kicks' linearity is not checked")
    fits = [fourier_value(fourier_fit(theta[charges == size], per_charge[charges == size], SET_HARMONICS), grid)
            for size in (sizes[0], sizes[-1])]
    scale = np.sqrt(np.mean(fourier_value(coefficients, grid)**2))
    mismatch = float(np.sqrt(np.mean((fits[0] - fits[1])**2)) / scale)
    if mismatch > SIZE_MISMATCH_LIMIT:
        raise MeasurementError(f"the two kick charges differ by {mismatch * 100:.0f}% in sensitivity, "
                               "so the kicks are not small")
    return Isf(theta, per_charge, charges, coefficients, period, residual, mismatch)


def held_phases(points=HELD_POINTS):
    """Phases of the held tank points over half a cycle, rad."""
    return np.pi * np.arange(points) / points


def held_voltages(time, outp, outn, before, period, points=HELD_POINTS):
    """(outp, outn) at each held phase of the last whole cycle before the time given."""
    crossings = pushing.rising_crossings(time, np.asarray(outp) - np.asarray(outn))
    crossings = crossings[crossings + period < before]
    if crossings.size == 0:
        raise MeasurementError("no whole cycle before the first kick")
    moments = crossings[-1] + held_phases(points) / (2 * np.pi) * period
    return [(float(np.interp(t, time, outp)), float(np.interp(t, time, outn))) for t in moments]


# noise densities

def read_noise(path):
    """Frequency and noise density squared from a wrdata file of onoise_spectrum, A^2/Hz or V^2/Hz."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise bench.SimulationError(f"no noise data in {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise bench.SimulationError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise bench.SimulationError(f"{path}: {data.shape[1]} columns over {data.shape[0]} rows, expected 2")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise bench.SimulationError(f"{path}: frequencies must rise and every value be finite")
    if np.any(density <= 0):
        raise bench.SimulationError(f"{path}: a noise density that is not positive")
    return frequency, density**2


def log_interpolate(grid, values, frequency):
    """values on grid at frequency, linear in log-log; outside the grid fails."""
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency < grid[0] * (1 - 1e-9)) or np.any(frequency > grid[-1] * (1 + 1e-9)):
        raise MeasurementError(f"frequency outside the sweep {grid[0]:g} to {grid[-1]:g} Hz")
    tiny = 1e-300
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.maximum(values, tiny))))


def coil_noise(netlist_text, carrier_hz, temp_c):
    """Current noise of the coil's loss in i(outp) - i(outn) near the carrier, A^2/Hz.

    Each half of the pi model is L in series with R to the centre tap, whose
    parallel loss at the carrier is (wL)^2 / R, and the two halves are
    uncorrelated.
    """
    found = re.search(r"^\.subckt coil\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not found:
        raise MeasurementError("no coil subcircuit in the netlist")
    values = {}
    for name in ("L1", "R1"):
        line = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", found.group(1), re.M | re.I)
        if not line:
            raise MeasurementError(f"no {name} in the coil subcircuit")
        values[name] = bench.spice_number(line.group(1))
    omega = 2 * np.pi * carrier_hz
    parallel = (omega * values["L1"])**2 / values["R1"]
    return 2 * 4 * BOLTZMANN * (temp_c + KELVIN) / parallel


def tank_noise(theta_half, spectra, white_hz, coil, floor_hz=FLOOR_HZ):
    """TankNoise from each held point's (frequency, A^2/Hz) over half a cycle, mirrored to the whole.

    The white part is the density at white_hz (the carrier) plus the coil's,
    and the slow part the baseband excess over the density at floor_hz.
    """
    theta_half = np.asarray(theta_half, dtype=float)
    if len(spectra) != theta_half.size or theta_half.size == 0:
        raise MeasurementError("one spectrum for each held point is needed")
    frequency = np.asarray(spectra[0][0], dtype=float)
    white, slow = [], []
    for grid, density in spectra:
        if grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9):
            raise MeasurementError("the held points' sweeps differ")
        white.append(float(log_interpolate(grid, density, white_hz)[0]) + coil)
        floor = float(log_interpolate(grid, density, floor_hz)[0])
        slow.append(np.where(grid < floor_hz, np.maximum(density - floor, 0.0), 0.0))
    white = np.array(white)
    slow = np.array(slow)
    return TankNoise(np.concatenate([theta_half, theta_half + np.pi]), np.concatenate([white, white]),
                     frequency, np.vstack([slow, slow]))


def oscillator_phase_noise(isf_value, tank, frequency):
    """Free-running phase noise S_phi, rad^2/Hz single-sided, white and slow parts.

    h is the kick's sensitivity on i(outp) - i(outn), the odd harmonics of
    outp's, and the common-mode noise is left out. The white part is the mean
    of h^2 W over the cycle. The slow part uses the
    mean of |h| sqrt(S), which bounds the upconversion of every source of the
    held points from above, because their signs over the cycle are not known.
    """
    frequency = np.asarray(frequency, dtype=float)
    weight = isf_value.differential(tank.theta)
    white = float(np.mean(weight**2 * tank.white))
    if frequency.min() < tank.frequency[0] or frequency.max() > tank.frequency[-1]:
        raise MeasurementError("offsets outside the held points' sweep")
    slow_rows = np.array([np.interp(np.log(frequency), np.log(tank.frequency), row) for row in tank.slow])
    slow = np.mean(np.abs(weight)[:, None] * np.sqrt(slow_rows), axis=0)**2
    omega = 2 * np.pi * frequency
    return white / omega**2, slow / omega**2


def ssb_dbc(phase_density):
    """L(f) in dBc/Hz from a single-sided phase density."""
    return 10 * np.log10(np.asarray(phase_density) / 2)


# the loop

def loop_shaping(params, n, vtune, band, frequency, icp_code=1):
    """(in-band |N G/(1+G)|^2, oscillator |1/(1+G)|^2) at each frequency."""
    from stophop import model

    gain = np.asarray(model.open_loop_gain(params, n, vtune, icp_code, frequency, band), dtype=complex)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("open-loop gain is not finite")
    return np.abs(n * gain / (1 + gain))**2, np.abs(1 / (1 + gain))**2


def resistor_transfers(params, frequency):
    """vtune per volt in series with R1 and with R3, open loop, complex."""
    from stophop import model

    network = model.Filter(model.check(params))
    drives = {"r1": np.array([-1 / params.r1, 1 / params.r1, 0.0]),
              "r3": np.array([-1 / params.r3, 0.0, 1 / params.r3])}
    result = {name: np.empty(np.shape(frequency), complex) for name in drives}
    for index, f in np.ndenumerate(np.asarray(frequency, dtype=float)):
        matrix = network.conductance + 2j * np.pi * f * np.diag(network.capacitance)
        for name, drive in drives.items():
            result[name][index] = np.linalg.solve(matrix, drive)[2]
    return result


def integrate(frequency, density, band=BAND_HZ):
    """Integral of a density over band, each interval taken as a power law between its ends."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("non-finite frequency or density")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("frequencies must rise and densities be non-negative")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"the grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    keep = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, s = frequency[keep], density[keep]
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1)**(slope + 1) - 1)
    return total


def rms_jitter_ps(frequency, phase_density, carrier_hz, band=BAND_HZ):
    """rms jitter over band from a single-sided output phase density, ps."""
    if not carrier_hz > 0:
        raise ValueError("carrier must be positive")
    return math.sqrt(integrate(frequency, phase_density, band)) / (2 * np.pi * carrier_hz) * 1e12


def grid(band=BAND_HZ, points=GRID_POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def budget(params, n, band, vtune, noise, pump_duty, temp_c, vreg=None, gain_vreg=None, pfd_sigma_s=None,
           divider_sigma_s=None, icp_code=1, frequency=None):
    """Output phase noise and rms jitter of each source for one rate.

    noise is the rate's RateNoise. vreg is the LDO's (frequency, V^2/Hz) and
    gain_vreg the oscillator's pushing against vreg, Hz/V. pfd_sigma_s is the
    PFD's timing noise a cycle, both paths' stages together, and
    divider_sigma_s the divider's at its div edge. A source without its
    figures is listed as missing.
    """
    from stophop import model

    frequency = grid() if frequency is None else np.asarray(frequency, dtype=float)
    carrier = n * params.reference_hz
    in_band, high_pass = loop_shaping(params, n, vtune, band, frequency, icp_code)
    kvco = model.kvco(params, vtune, band)
    icp = model._pump_mean(params, icp_code, vtune)
    if not (icp > 0 and kvco > 0 and 0 < pump_duty < 1):
        raise MeasurementError("pump current, Kvco and the pump's duty must be positive, the duty under 1")

    white, slow = oscillator_phase_noise(noise.isf, noise.tank, frequency)
    free = white + slow
    shaped = {"vco": free * high_pass}

    pump = log_interpolate(noise.pump_hz, noise.pump, frequency) * pump_duty
    shaped["pump"] = pump * (2 * np.pi / icp)**2 * in_band

    thermal = 4 * BOLTZMANN * (temp_c + KELVIN)
    transfers = resistor_transfers(params, frequency)
    vtune_noise = thermal * params.r1 * np.abs(transfers["r1"])**2 + thermal * params.r3 * np.abs(transfers["r3"])**2
    shaped["filter"] = vtune_noise * (kvco / frequency)**2 * high_pass

    missing = []
    if vreg is not None and gain_vreg is not None:
        shaped["ldo"] = log_interpolate(*vreg, frequency) * (gain_vreg / frequency)**2 * high_pass
    else:
        missing.append("ldo")
    for source, sigma in (("pfd", pfd_sigma_s), ("divider", divider_sigma_s)):
        if sigma is not None:
            shaped[source] = np.full(frequency.shape, edge_phase_noise(sigma, params.reference_hz)) * in_band
        else:
            missing.append(source)

    jitter = {source: rms_jitter_ps(frequency, density, carrier) for source, density in shaped.items()}
    jitter["total"] = rms_jitter_ps(frequency, sum(shaped.values()), carrier)
    return Budget(frequency, free, shaped, jitter, carrier, tuple(missing))


def worse_rate(figures):
    """The rate whose total is the larger, the first on a tie."""
    if not figures or not all(np.isfinite(value) and value >= 0 for value in figures.values()):
        raise ValueError("need a finite, non-negative figure for every rate")
    return max(figures, key=figures.get)


def write_curves(folder, budgets):
    """Phase noise by source at the output in dBc/Hz, one table a rate (phase_noiseN.csv), one row a frequency."""
    for n, result in sorted(budgets.items()):
        sources = [s for s in SOURCES if s in result.shaped]
        total = sum(result.shaped.values())
        lines = ["frequency_hz," + ",".join(sources) + ",total\n"]
        for k, f in enumerate(result.frequency):
            columns = [ssb_dbc(result.shaped[s][k]) for s in sources] + [ssb_dbc(total[k])]
            lines.append(f"{f:.6e}," + ",".join(f"{value:.2f}" for value in columns) + "\n")
        (Path(folder) / f"phase_noise{n}.csv").write_text("".join(lines))


# transistor decks

OSCILLATOR = """\
Vdd vdd 0 dc {{vdd}} ac 1
{bank}
Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias
{standin}Xldo vdd 0 vref iref_ldo vreg ldo
Xvco vreg 0 vtune vvar b0 b1 b2 iref_vco outp outn vco
{loads}Vtune vtune 0 {vtune:.4f}
"""


def _oscillator(band, vtune):
    return OSCILLATOR.format(bank=pushing._bank_sources(band), standin=pushing.PUMP_STANDIN,
                             loads=pushing.LOADS, vtune=vtune)


def isf_deck(run, band, vtune, n, name):
    """Bias, LDO, tank and its loads with vtune held, kicked into outp after start-up; writes name.txt."""
    period = 1 / (n * 1e8)
    times = kick_times(period)
    stop = times[-1] + KICK_CYCLES * period
    step = period / STEPS_PER_CYCLE
    body = f"""{_oscillator(band, vtune)}Xcoil outp outn vreg coil
* start-up kick: 100 ps of 6 mA across the tank
Ikick outp outn pwl(0 0 10p 6m 110p 6m 120p 0)
* small kicks, two charges in turn
{kick_source("Iisf", "outp", times, kick_charges())}

.option method=trap
.control
set wr_singlescale
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata {name}.txt v(outp) v(outn)
.endc
"""
    return run.deck(f"* impulse sensitivity of the tank, band {band}", body), kick_centres(times), kick_charges()


def tank_deck(run, band, vtune, points, name):
    """Each held point's i(outp) - i(outn) noise; the coil is left out and added by hand.

    Each point writes name_K.txt.
    """
    runs = []
    for k, (outp, outn) in enumerate(points):
        # every noise analysis adds a spectrum plot and an integral plot
        runs.append(f"alter Vhp dc={outp:.5f}\nalter Vhn dc={outn:.5f}\nnoise v(sense) Vdd {TANK_SWEEP}\n"
                    f"setplot noise{2 * k + 1}\nwrdata {name}_{k}.txt onoise_spectrum\n")
    body = f"""{_oscillator(band, vtune)}* tank held at one point of its cycle, its current read through two ammeters
Vhp hp 0 0.9
Vhn hn 0 0.9
Vsp hp outp 0
Vsn hn outn 0
Hp sense mid Vsp 1
Hn mid 0 Vsn -1

.control
set wr_singlescale
{"".join(runs)}.endc
"""
    return run.deck(f"* held tank noise, band {band}", body)


def pump_deck(run, vcp, name):
    """Pump with both sources on, vcp held at the lock voltage; writes name.txt (A/rtHz into vcp)."""
    levels = "".join(_level(pin, pin in ("up", "dn", "en", "icp0"), run.vdd)
                     for pin in ("up", "upb", "dn", "dnb", "en", "icp0", "icp1", "bup", "bdn"))
    levels += "".join(_level(f"bst{k}", False, run.vdd) for k in range(8))
    body = f"""Vdd vdd 0 dc {{vdd}} ac 1
Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias
Ildo iref_ldo 0 0
Ivco iref_vco 0 0
Idiv iref_div 0 0
Ibuf iref_buf 0 0
{levels}Xcp vdd 0 up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 iref_cp vcp ser chargepump
* vcp and ser held at the lock voltage, the pump's current read on vcp
Vh hold 0 {vcp:.4f}
Vs hold vcp 0
Vser ser 0 {vcp:.4f}
Hs sense 0 Vs 1

.control
set wr_singlescale
noise v(sense) Vdd {BLOCK_SWEEP}
setplot noise1
wrdata {name}.txt onoise_spectrum
.endc
"""
    return run.deck("* pump current noise, both sources on", body)


def ldo_deck(run, band, vtune, name):
    """vreg noise with the bias, LDO and the tank at its operating point; writes name.txt (V/rtHz)."""
    body = f"""{_oscillator(band, vtune)}Xcoil outp outn vreg coil

.control
set wr_singlescale
noise v(vreg) Vdd {BLOCK_SWEEP}
setplot noise1
wrdata {name}.txt onoise_spectrum
.endc
"""
    return run.deck("* vreg noise", body)


def _level(name, value, vdd):
    return f"V{name} {name}_src 0 {vdd if value else 0}\nR{name} {name}_src {name} 1k\n"


def measure(run, n, band, vtune, prefix):
    """The kicked run, the held tank points and the pump for one rate, each deck named prefix_..."""
    text, centres, charges = isf_deck(run, band, vtune, n, f"{prefix}_isf")
    bench.ngspice(run, f"{prefix}_isf", text)
    time, (outp, outn) = pushing.read_columns(run.folder / f"{prefix}_isf.txt", 2)
    sensitivity = isf(time, outp - outn, centres, charges)
    points = held_voltages(time, outp, outn, FIRST_KICK_S, sensitivity.period_s)

    bench.ngspice(run, f"{prefix}_tank", tank_deck(run, band, vtune, points, f"{prefix}_tank"))
    spectra = [read_noise(run.folder / f"{prefix}_tank_{k}.txt") for k in range(len(points))]
    carrier = 1 / sensitivity.period_s
    coil = coil_noise(Path(run.netlist).read_text(), carrier, run.temp)
    tank = tank_noise(held_phases(len(points)), spectra, carrier, coil)

    bench.ngspice(run, f"{prefix}_pump", pump_deck(run, vtune, f"{prefix}_pump"))
    pump_hz, pump = read_noise(run.folder / f"{prefix}_pump.txt")
    return RateNoise(n, band, vtune, sensitivity, tank, pump_hz, pump, coil)


def measure_ldo(run, band, vtune, name="noise_ldo"):
    bench.ngspice(run, name, ldo_deck(run, band, vtune, name))
    return read_noise(run.folder / f"{name}.txt")


# edge noise of the PFD and the divider
# Each stage on the paths that time the pump's pulses is held at one point of
# its edge with ideal sources on its inputs, which keep the earlier stages'
# noise out, so the stages add as the sum of squares along a path. The
# output's noise from half the reference rate up, which is independent from
# one edge to the next, is divided by the output's slope in a transient of the
# real edge.

EDGE_SWEEP = "dec 10 1k 1t"
SWEEP_STEP_V = 1e-3
# a pair of inputs is swept this far apart either way around its common mode
PAIR_SPAN_V = 0.5
# the held output's operating point must lie this close to its crossing
HOLD_TOLERANCE_V = 0.02


@dataclass(frozen=True)
class Stage:
    """One stage of an edge's path, read at output (one node crossing vdd/2, or a pair whose difference crosses 0).

    A static stage sweeps its input at DC (one node, or a pair swept apart
    around its common mode in the edge run) to where the output crosses. A
    frozen stage holds its inputs at their values in the edge run when the
    output crosses, and the output there by noiseless currents, which stand in
    for the edge's charging current.
    """
    name: str
    output: tuple
    swept: tuple = ()
    frozen: tuple = ()

    def __post_init__(self):
        if len(self.output) not in (1, 2) or len(self.swept) > 2 or not (self.swept or self.frozen):
            raise ValueError(f"{self.name}: one or two output nodes, at most two swept, and an input held")

    @property
    def static(self):
        return bool(self.swept)

    def nodes(self):
        return self.output + self.swept + self.frozen


@dataclass
class Edge:
    time_s: float  # the output's crossing in the edge run
    slope: float  # V/s, magnitude, of the output there
    values: dict  # every node of the run at that time, V


# The flop's state is held where the clock's edge finds it, so that at DC the
# reset loop does not leave it half set under the clock stage.
FLOP_STATE = {"xfr": ("xpfd.xfr.x", "xpfd.yr", "xpfd.xfr.q", "xpfd.rstb"),
              "xfd": ("xpfd.xfd.x", "xpfd.yd", "xpfd.xfd.q", "xpfd.rstb")}

# Paths that time the pump: ref to up, div to dn, and the divider's output.
# The flops are frozen because their clock has finished its edge when y
# crosses (120 ps earlier at typical), so a sweep would hold the set stack
# against the keeper at a clock level that the edge never has.
PFD_PATHS = {
    "ref": (Stage("ref_input", ("xpfd.refb",), swept=("refs",)),
            Stage("ref_clock", ("xpfd.clkr",), swept=("xpfd.refb",), frozen=FLOP_STATE["xfr"]),
            Stage("ref_flop", ("xpfd.yr",), frozen=("xpfd.clkr", "xpfd.xfr.x", "xpfd.xfr.q", "xpfd.rstb")),
            Stage("ref_output", ("up",), swept=("xpfd.yr",))),
    "div": (Stage("div_input", ("xpfd.divb",), swept=("divs",)),
            Stage("div_clock", ("xpfd.clkd",), swept=("xpfd.divb",), frozen=FLOP_STATE["xfd"]),
            Stage("div_flop", ("xpfd.yd",), frozen=("xpfd.clkd", "xpfd.xfd.x", "xpfd.xfd.q", "xpfd.rstb")),
            Stage("div_output", ("dn",), swept=("xpfd.yd",))),
}
# The clock buffer's gates are coupled through capacitors, so with the tank
# held they sit at their crossing by symmetry. The latch keeps the state its
# data sets whatever its clock does at DC, and f7qb has no pull-up while f7y
# is precharged, so neither has a crossing to sweep to.
DIVIDER_PATH = (
    Stage("clock_buffer", ("xpre.ckp", "xpre.ckn"), frozen=("inp", "inn")),
    Stage("latch", ("xpre.q1p", "xpre.q1n"), frozen=("xpre.ckp", "xpre.ckn", "xpre.m1p", "xpre.m1n")),
    Stage("converter", ("xpre.o1",), swept=("xpre.q1p", "xpre.q1n")),
    Stage("inverter", ("xpre.o2",), swept=("xpre.o1",)),
    Stage("driver", ("pclk",), swept=("xpre.o2",)),
    Stage("flop", ("xcnt.f7qb",), frozen=("pclk", "xcnt.f7y")),
    Stage("output", ("div",), swept=("xcnt.f7qb",)),
)

# The divider's latches and counter have no operating point of their own at
# DC, so every divider stage holds these where its edge finds them.
DIVIDER_CONTEXT = ("xpre.m1p", "xpre.m1n", "xpre.q1p", "xpre.q1n", "xpre.m2p", "xpre.m2n", "xpre.q2p", "xpre.q2n",
                   "mc", "xcnt.s1", "xcnt.s2", "xcnt.s3", "xcnt.t1", "xcnt.t2")

PFD_EDGE_AT = 1e-9
PFD_EDGE_STOP = 3e-9
PFD_EDGE_STEP = 1e-12
# The divider starts from rest on the stand-in tank. The first rising div edge
# comes while the prescaler's bias still settles, so the run is read at its
# last, which must follow the one before by a whole division.
DIVIDER_TANK_HZ = 3e9
DIVIDER_TANK_CM = 0.95
DIVIDER_RATIO = 30
DIVIDER_EDGE_STOP = 18e-9
DIVISION_TOLERANCE = 0.01
DIVIDER_EDGE_STEP = 2e-12


def centred(waves, output, vdd):
    """The output less its crossing level: v - vdd/2, or the pair's difference."""
    if len(output) == 1:
        return np.asarray(waves[output[0]], dtype=float) - vdd / 2
    return np.asarray(waves[output[0]], dtype=float) - np.asarray(waves[output[1]], dtype=float)


def zero_crossings(time, wave):
    """Times and signed slopes, V/s, where wave crosses zero, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("need two or more finite points")
    index = np.nonzero((wave[:-1] < 0) != (wave[1:] < 0))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), (v1 - v0) / (t1 - t0)


def path_edges(time, waves, stages, vdd, index=0):
    """Each stage's Edge along one path, from a rising edge of its last stage back.

    index picks one of the last stage's rising crossings, as a Python index
    (-1 the last). Each earlier stage's edge is its output's last crossing
    before the next stage's.
    """
    time = np.asarray(time, dtype=float)
    found = {}
    before = np.inf
    for k, stage in enumerate(reversed(stages)):
        times, slopes = zero_crossings(time, centred(waves, stage.output, vdd))
        if k == 0:
            rising = np.nonzero(slopes > 0)[0]
            if not -rising.size <= index < rising.size:
                raise MeasurementError(f"{stage.name}: {rising.size} rising edges, none at index {index}")
            pick = rising[index]
        else:
            earlier = np.nonzero(times < before)[0]
            if earlier.size == 0:
                raise MeasurementError(f"{stage.name}: no edge before {before * 1e9:.3f} ns")
            pick = earlier[-1]
        before = float(times[pick])
        values = {node: float(np.interp(before, time, wave)) for node, wave in waves.items()}
        found[stage.name] = Edge(before, float(abs(slopes[pick])), values)
    return {stage.name: found[stage.name] for stage in stages}


def _probe(nodes):
    """ngspice expression of one node or a pair's difference."""
    return f"v({nodes[0]})" if len(nodes) == 1 else f"v({nodes[0]})-v({nodes[1]})"


def _holds(stage, edge, vdd, level=None, currents=None):
    """Source lines that hold a stage: frozen nodes at their edge values, the swept input at level (None while
    swept), and the output by voltage (currents None) or by the currents given."""
    lines = [f"Vfz{k} {node} 0 {edge.values[node]:.6f}" for k, node in enumerate(stage.frozen)]
    swept = 0.0 if level is None else level
    if len(stage.swept) == 1:
        lines.append(f"Vsweep {stage.swept[0]} 0 {swept:.6f}")
    elif len(stage.swept) == 2:
        p, n = stage.swept
        middle = (edge.values[p] + edge.values[n]) / 2
        lines += [f"Vmid sweep_mid 0 {middle:.6f}", f"Vsweep sweep_diff 0 {swept:.6f}",
                  f"Esp {p} sweep_mid sweep_diff 0 0.5", f"Esn {n} sweep_mid sweep_diff 0 -0.5"]
    if not stage.static:
        targets = _targets(stage, edge, vdd)
        for k, node in enumerate(stage.output):
            if currents is None:
                lines.append(f"Vout{k} {node} 0 {targets[node]:.6f}")
            else:
                # a current source carries no noise of its own
                lines.append(f"Iout{k} {node} 0 {currents[k]:.9e}")
    return "\n".join(lines) + "\n"


def _targets(stage, edge, vdd):
    """Where a frozen stage's output nodes sit at its crossing."""
    if len(stage.output) == 1:
        return {stage.output[0]: vdd / 2}
    return {node: edge.values[node] for node in stage.output}


def stage_dc_deck(run, fixture, stage, edge, name):
    """A static stage's output against its swept input; writes name.txt (input, output less its crossing)."""
    if len(stage.swept) == 1:
        sweep = f"dc Vsweep 0 {run.vdd:g} {SWEEP_STEP_V:g}"
    else:
        sweep = f"dc Vsweep {-PAIR_SPAN_V:g} {PAIR_SPAN_V:g} {SWEEP_STEP_V:g}"
    offset = f"-{run.vdd / 2:g}" if len(stage.output) == 1 else ""
    body = f"""{fixture.text(stage, edge)}{_holds(stage, edge, run.vdd)}
.control
set wr_singlescale
{sweep}
wrdata {name}.txt {_probe(stage.output)}{offset}
.endc
"""
    return run.deck(f"* {stage.name}: output against its input", body)


def stage_current_deck(run, fixture, stage, edge, name):
    """A frozen stage with its output held by voltage; prints the holding currents to name.txt."""
    currents = " ".join(f"i(Vout{k})" for k in range(len(stage.output)))
    body = f"""{fixture.text(stage, edge)}{_holds(stage, edge, run.vdd)}
.control
op
print {currents} > {name}.txt
.endc
"""
    return run.deck(f"* {stage.name}: current at the output's crossing", body)


def stage_noise_deck(run, fixture, stage, edge, name, level=None, currents=None):
    """The stage held at its crossing; writes name.txt (V/rtHz of the output) and name_op.txt (its DC)."""
    nodes = ",".join(stage.output)
    outputs = " ".join(f"v({node})" for node in stage.output)
    body = f"""{fixture.text(stage, edge)}{_holds(stage, edge, run.vdd, level, currents)}
.control
set wr_singlescale
op
print {outputs} > {name}_op.txt
noise v({nodes}) Vdd {EDGE_SWEEP}
setplot noise1
wrdata {name}.txt onoise_spectrum
.endc
"""
    return run.deck(f"* {stage.name}: noise at the output's crossing", body)


def read_printed(path, names):
    """Values by name from ngspice's `print` lines (name = value); a missing name or unparsed line fails."""
    path = Path(path)
    if not path.is_file():
        raise bench.SimulationError(f"no printed values in {path}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, sign, value = line.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise bench.SimulationError(f"{path}: unparsed line {line!r}") from None
        if not sign or not math.isfinite(number):
            raise bench.SimulationError(f"{path}: unparsed line {line!r}")
        found[name.strip().lower()] = number
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise bench.SimulationError(f"{path}: no {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def check_hold(stage, edge, values, vdd, tolerance=HOLD_TOLERANCE_V):
    """Refuse a held stage whose output's operating point is off its crossing."""
    if len(stage.output) == 1:
        errors = [values[0] - vdd / 2]
    else:
        errors = [values[0] - values[1]]
        if not stage.static:
            errors += [value - edge.values[node] for node, value in zip(stage.output, values)]
    worst = max(abs(error) for error in errors)
    if worst > tolerance:
        raise MeasurementError(f"{stage.name}: the held output is {worst * 1e3:.1f} mV off its crossing")


def stage_jitter(run, fixture, stage, edge, low, name):
    """rms timing noise of one stage at its edge, s."""
    level = currents = None
    if stage.static:
        bench.ngspice(run, f"{name}_dc", stage_dc_deck(run, fixture, stage, edge, f"{name}_dc"))
        swept, (output,) = pushing.read_columns(run.folder / f"{name}_dc.txt", 1)
        level = threshold(swept, output, 0.0)
    else:
        bench.ngspice(run, f"{name}_hold", stage_current_deck(run, fixture, stage, edge, f"{name}_hold"))
        currents = read_printed(run.folder / f"{name}_hold.txt",
                                [f"i(vout{k})" for k in range(len(stage.output))])
    bench.ngspice(run, name, stage_noise_deck(run, fixture, stage, edge, name, level, currents))
    held = read_printed(run.folder / f"{name}_op.txt", [f"v({node})" for node in stage.output])
    check_hold(stage, edge, held, run.vdd)
    frequency, density = read_noise(run.folder / f"{name}.txt")
    return edge_jitter(frequency, density, edge.slope, low)


def stage_sum(sigmas):
    """Root of the summed squares of independent stages' timing noise, s."""
    values = list(sigmas.values()) if isinstance(sigmas, dict) else list(sigmas)
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise ValueError("need one finite, non-negative figure a stage or more")
    return math.sqrt(sum(value**2 for value in values))


@dataclass(frozen=True)
class Fixture:
    """A bench for held stages: its fixed lines, nodes held at a level unless the stage holds them, and nodes
    held at their edge values unless the stage reads or holds them."""
    lines: str
    defaults: dict = field(default_factory=dict)
    context: tuple = ()

    def text(self, stage, edge):
        used = set(stage.nodes())
        sources = [f"Vdef{k} {node} 0 {level}" for k, (node, level) in enumerate(self.defaults.items())
                   if node not in used]
        sources += [f"Vctx{k} {node} 0 {edge.values[node]:.6f}" for k, node in enumerate(self.context)
                    if node not in used]
        return self.lines + "".join(line + "\n" for line in sources)


PFD_BENCH = """Vdd vdd 0 dc {vdd} ac 1
Rref refs ref 100
Rdiv divs div 100
Ven en 0 {vdd}
Xpfd vdd 0 ref div en up upb dn dnb early pfd
Cearly early 0 5f
Cup up 0 20f
Cupb upb 0 20f
Cdn dn 0 20f
Cdnb dnb 0 20f
"""


def pfd_edge_deck(run, nodes, name):
    """ref and div rising together, 50 ps edges through 100 ohm; writes name.txt (the nodes)."""
    source = f"pulse(0 {run.vdd:g} {PFD_EDGE_AT:g} 50p 50p 5n 10n)"
    body = f"""{PFD_BENCH}Vrefs refs 0 {source}
Vdivs divs 0 {source}
.option method=trap
.control
set wr_singlescale
tran {PFD_EDGE_STEP:g} {PFD_EDGE_STOP:g} 0 {PFD_EDGE_STEP:g}
wrdata {name}.txt {" ".join(f"v({node})" for node in nodes)}
.endc
"""
    return run.deck("* pfd edges, ref and div together", body)


DIVIDER_LOAD = """Vdd vdd 0 dc {vdd} ac 1
Xpre vdd 0 inp inn mc iref_div pclk prescaler
Xcnt vdd 0 pclk 0 mc div counter
* the PFD as div's load
Vref ref 0 0
Ven en 0 {vdd}
Xpfd vdd 0 ref div en up upb dn dnb early pfd
Cearly early 0 5f
Cup up 0 20f
Cupb upb 0 20f
Cdn dn 0 20f
Cdnb dnb 0 20f
"""

# The counter's dynamic nodes float at DC while its clock is swept, which
# leaves the sweep without a solution, so every node gets 10 Gohm to ground.
# Its noise current is three orders under a device's.
DIVIDER_HELD = ".option rshunt=1e10\n" + pushing.BIAS + "Rcp iref_cp 0 10k\nRldo iref_ldo 0 10k\n" \
    "Rvco iref_vco 0 10k\nRbuf iref_buf 0 10k\n"


def divider_edge_deck(run, nodes, name):
    """The divider from rest on the stand-in tank, 3 GHz, 0.45 V a side through 50 ohm; writes name.txt (the nodes)."""
    body = f"""{DIVIDER_LOAD}{pushing.DIVIDER_STANDIN}Vinp tp 0 sin({DIVIDER_TANK_CM} 0.45 {DIVIDER_TANK_HZ:g})
Vinn tn 0 sin({DIVIDER_TANK_CM} -0.45 {DIVIDER_TANK_HZ:g})
Rinp tp inp 50
Rinn tn inn 50
.option method=trap
.control
set wr_singlescale
tran {DIVIDER_EDGE_STEP:g} {DIVIDER_EDGE_STOP:g} 0 {DIVIDER_EDGE_STEP:g} uic
wrdata {name}.txt {" ".join(f"v({node})" for node in nodes)}
.endc
"""
    return run.deck("* divider output edge on the stand-in tank", body)


def check_division(time, div, ratio=DIVIDER_RATIO, tank_hz=DIVIDER_TANK_HZ, tolerance=DIVISION_TOLERANCE):
    """Refuse a divider run whose last two rising div edges are not one division apart."""
    times, slopes = zero_crossings(time, div)
    rising = times[slopes > 0]
    period = ratio / tank_hz
    if rising.size < 2:
        raise MeasurementError(f"{rising.size} rising div edges, need two")
    if abs(rising[-1] - rising[-2] - period) > tolerance * period:
        raise MeasurementError(f"the last rising div edges are {(rising[-1] - rising[-2]) * 1e9:.3f} ns apart, "
                               f"not {period * 1e9:.3f} ns")


def _edge_waves(run, deck, stages, name, context=()):
    nodes = sorted({node for stage in stages for node in stage.nodes()} | set(context))
    bench.ngspice(run, name, deck(run, nodes, name))
    time, columns = pushing.read_columns(run.folder / f"{name}.txt", len(nodes))
    return time, dict(zip(nodes, columns))


def measure_pfd(run, reference_hz=1e8, name="noise_pfd"):
    """rms timing noise of each PFD stage on the ref and div paths at one edge, s, by stage name."""
    stages = [stage for path in PFD_PATHS.values() for stage in path]
    time, waves = _edge_waves(run, pfd_edge_deck, stages, f"{name}_edge")
    found = {}
    for path in PFD_PATHS.values():
        found.update(path_edges(time, waves, path, run.vdd))
    fixture = Fixture(PFD_BENCH, {"refs": 0, "divs": 0})
    return stages_jitter(run, fixture, stages, found, reference_hz / 2, name)


def measure_divider(run, reference_hz=1e8, name="noise_divider"):
    """rms timing noise of each stage on the divider's output path at a rising div edge, s, by stage name.

    The edge runs from rest on ideal bias currents, and the held stages on
    the bias block, whose noise they take in.
    """
    time, waves = _edge_waves(run, divider_edge_deck, DIVIDER_PATH, f"{name}_edge", DIVIDER_CONTEXT)
    check_division(time, waves["div"] - run.vdd / 2)
    found = path_edges(time, waves, DIVIDER_PATH, run.vdd, index=-1)
    fixture = Fixture(DIVIDER_LOAD + DIVIDER_HELD, {"inp": DIVIDER_TANK_CM, "inn": DIVIDER_TANK_CM}, DIVIDER_CONTEXT)
    return stages_jitter(run, fixture, DIVIDER_PATH, found, reference_hz / 2, name)


def stages_jitter(run, fixture, stages, found, low, name):
    """stage_jitter of each stage at its edge in found, the stages' decks queued for ngspice slots at once."""
    with ThreadPoolExecutor(max_workers=len(stages)) as pool:
        futures = {stage.name: pool.submit(stage_jitter, run, fixture, stage, found[stage.name], low,
                                           f"{name}_{stage.name}") for stage in stages}
        return {stage: future.result() for stage, future in futures.items()}


def threshold(level, output, half):
    """Input level where the output first crosses half, either way, by linear interpolation."""
    times, _ = zero_crossings(level, np.asarray(output, dtype=float) - half)
    if times.size == 0:
        raise MeasurementError(f"never crosses {half:g} V")
    return float(times[0])


def edge_jitter(frequency, density, slope, low):
    """rms timing noise of one edge, s: the output's rms noise from low to the sweep's top over the edge slope."""
    frequency = np.asarray(frequency, dtype=float)
    if not slope > 0:
        raise MeasurementError("the edge slope must be positive")
    return math.sqrt(integrate(frequency, density, (low, frequency[-1]))) / slope


def edge_phase_noise(sigma_s, reference_hz):
    """White phase noise at an input of the PFD, rad^2/Hz, from edges of sigma_s rms, one a reference cycle.

    The edge errors are a white sequence at the reference rate, so their
    variance spreads over half the rate.
    """
    if not (sigma_s >= 0 and reference_hz > 0):
        raise ValueError("need a non-negative jitter and a positive reference")
    return (2 * np.pi * reference_hz)**2 * 2 * sigma_s**2 / reference_hz
