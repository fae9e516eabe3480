"""Random jitter estimate from the tank's impulse sensitivity, the blocks' .noise and the loop.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so this is an estimate from simulated sensitivities and device
noise, never a measured random jitter.
"""

import math
import re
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

SOURCES = ("vco", "pump", "filter", "ldo", "pfd")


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
    if np.any(density < 0):
        raise bench.SimulationError(f"{path}: negative noise density")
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
           icp_code=1, frequency=None):
    """Output phase noise and rms jitter of each source for one rate.

    noise is the rate's RateNoise. vreg is the LDO's (frequency, V^2/Hz) and
    gain_vreg the oscillator's pushing against vreg, Hz/V, and pfd_sigma_s
    the PFD's timing noise at one edge of one input; a source without its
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
    if pfd_sigma_s is not None:
        shaped["pfd"] = np.full(frequency.shape, edge_phase_noise(pfd_sigma_s, params.reference_hz)) * in_band
    else:
        missing.append("pfd")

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


# phase detector input buffers
# The first inverter of each input buffer is held at its threshold, and the
# noise at its output from half the reference rate up, which is independent
# from one edge to the next, is divided by that node's edge slope. The next
# stage is left out because, held in the same bias, it would add the first
# stage's noise at its static gain, which a passing edge never sees.

PFD_NODE = "xpfd.refb"
PFD_SWEEP = "dec 10 1k 1t"
PFD_EDGE_STOP = 3e-9
PFD_EDGE_STEP = 1e-12
PFD_PATHS = 2


def _pfd_fixture(run, ref_source):
    return f"""Vdd vdd 0 dc {{vdd}} ac 1
{ref_source}
Rref refs ref 100
Vdiv div 0 0
Ven en 0 {{vdd}}
Xpfd vdd 0 ref div en up upb dn dnb early pfd
Cearly early 0 5f
Cup up 0 20f
Cupb upb 0 20f
Cdn dn 0 20f
Cdnb dnb 0 20f
"""


def pfd_threshold_deck(run, name):
    """ref swept at DC with div low; writes name.txt (ref, refb)."""
    body = f"""{_pfd_fixture(run, "Vref refs 0 0")}
.control
set wr_singlescale
dc Vref 0 {run.vdd:g} 1m
wrdata {name}.txt v({PFD_NODE})
.endc
"""
    return run.deck("* pfd input buffer threshold", body)


def pfd_noise_deck(run, level, name):
    """refb noise with ref held where refb sits at half vdd; writes name.txt (V/rtHz)."""
    body = f"""{_pfd_fixture(run, f"Vref refs 0 {level:.6f}")}
.control
set wr_singlescale
noise v({PFD_NODE}) Vdd {PFD_SWEEP}
setplot noise1
wrdata {name}.txt onoise_spectrum
.endc
"""
    return run.deck("* pfd input buffer noise at its threshold", body)


def pfd_edge_deck(run, name):
    """One rising ref edge of 50 ps through 100 ohm; writes name.txt (refb)."""
    source = f"Vref refs 0 pulse(0 {run.vdd:g} 1n 50p 50p 5n 10n)"
    body = f"""{_pfd_fixture(run, source)}
.option method=trap
.control
set wr_singlescale
tran {PFD_EDGE_STEP:g} {PFD_EDGE_STOP:g} 0 {PFD_EDGE_STEP:g}
wrdata {name}.txt v({PFD_NODE})
.endc
"""
    return run.deck("* pfd input buffer edge", body)


def _first_crossing(x, y, half):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - half
    if x.shape != y.shape or x.size < 2 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("need two or more finite points")
    index = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) < 0)[0]
    if index.size == 0:
        raise MeasurementError(f"never crosses {half:g} V")
    return int(index[0])


def threshold(level, output, half):
    """Input level where the output first crosses half, either way, by linear interpolation."""
    k = _first_crossing(level, output, half)
    return float(level[k] + (half - output[k]) * (level[k + 1] - level[k]) / (output[k + 1] - output[k]))


def edge_slope(time, wave, half):
    """|dV/dt| where wave first crosses half, V/s."""
    k = _first_crossing(time, wave, half)
    return float(abs(wave[k + 1] - wave[k]) / (time[k + 1] - time[k]))


def edge_jitter(frequency, density, slope, low):
    """rms timing noise of one edge, s: the output's rms noise from low to the sweep's top over the edge slope."""
    frequency = np.asarray(frequency, dtype=float)
    if not slope > 0:
        raise MeasurementError("the edge slope must be positive")
    return math.sqrt(integrate(frequency, density, (low, frequency[-1]))) / slope


def edge_phase_noise(sigma_s, reference_hz, paths=PFD_PATHS):
    """White phase noise at the reference input, rad^2/Hz, from paths uncorrelated edges of sigma_s a cycle.

    Each path's edge errors are a white sequence at the reference rate, so
    their variance spreads over half the rate.
    """
    if not (sigma_s >= 0 and reference_hz > 0 and paths >= 1):
        raise ValueError("need a non-negative jitter, a positive reference and one path or more")
    return paths * (2 * np.pi * reference_hz)**2 * 2 * sigma_s**2 / reference_hz


def measure_pfd(run, reference_hz=1e8, name="noise_pfd"):
    """rms timing noise of one PFD input buffer's first stage at one edge, s."""
    half = run.vdd / 2
    bench.ngspice(run, f"{name}_dc", pfd_threshold_deck(run, f"{name}_dc"))
    level, (node,) = pushing.read_columns(run.folder / f"{name}_dc.txt", 1)
    bench.ngspice(run, name, pfd_noise_deck(run, threshold(level, node, half), name))
    frequency, density = read_noise(run.folder / f"{name}.txt")
    bench.ngspice(run, f"{name}_edge", pfd_edge_deck(run, f"{name}_edge"))
    time, (wave,) = pushing.read_columns(run.folder / f"{name}_edge.txt", 1)
    return edge_jitter(frequency, density, edge_slope(time, wave, half), reference_hz / 2)
