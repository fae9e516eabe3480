"""Cold start of the loop model from the band search's worst residual."""

import dataclasses
import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from stophop import model
from stophop.edges import MeasurementError

RATES = (30, 31)
COUNT_CYCLES = 1024
ICP_CODE = 1
PHASES = 16
RUN_CYCLES = 2000
FREQUENCY_WINDOW_HZ = 100e3
PHASE_WINDOW_S = 100e-12
# A loop that enters both windows late in the run is only believed settled once it
# has stayed there for a microsecond, several loop time constants.
HOLD_CYCLES = 100
SIDES = {1: "fast", -1: "slow"}
NODES = ("vcp", "vtune")


@dataclass
class ColdStart:
    n: int
    band: int
    side: int
    residual_hz: float
    phases_s: tuple
    settle_s: tuple
    # lowest and highest vcp and vtune over every phase, {node: (low, high)}
    reach: dict = None

    @property
    def worst(self):
        index = int(np.argmax(self.settle_s))
        return self.phases_s[index], self.settle_s[index]


def worst_residuals(params, n, band, at_vmid=None):
    """The VCO's offset from N times the reference at vmid at each end of the band's share.

    Returns {+1: fast residual, -1: slow residual} in Hz, signed. A VCO fast by more
    than half the step down to the next lower band would have made the search take
    that band, so the fast side is bounded by the lower neighbour and the slow side by
    the higher one. The search counts to one count, so one count is added on each side.
    A band at the end of the bank takes its one step for both sides.

    at_vmid holds every band's frequency at vmid, by default read off params.bands.
    The fit keeps curves of the chosen bands only, so the bench must pass the measured
    frequencies, or the step would be taken to the other rate's band.
    """
    model.check(params)
    if at_vmid is None:
        at_vmid = {code: float(model.Curve(*curve)(params.vmid)) for code, curve in params.bands.items()}
    if band not in at_vmid:
        raise model.ParameterError(f"band {band} has no frequency at vmid")
    if not all(math.isfinite(value) and value > 0 for value in at_vmid.values()):
        raise model.ParameterError(f"band frequencies at vmid are not all positive: {at_vmid}")
    own = at_vmid[band]
    lower = [value for value in at_vmid.values() if value < own]
    higher = [value for value in at_vmid.values() if value > own]
    if not lower and not higher:
        raise model.ParameterError("one band only, no band step to take")
    step_down = own - max(lower) if lower else min(higher) - own
    step_up = min(higher) - own if higher else own - max(lower)
    count = n * params.reference_hz / COUNT_CYCLES
    return {1: step_down / 2 + count, -1: -(step_up / 2 + count)}


def shifted(params, band, frequency_hz):
    """params with the band's curve moved in frequency so that it gives frequency_hz at vmid."""
    vtune, frequency = params.bands[band]
    offset = frequency_hz - float(model.Curve(vtune, frequency)(params.vmid))
    bands = dict(params.bands)
    bands[band] = (np.asarray(vtune, dtype=float), np.asarray(frequency, dtype=float) + offset)
    return model.check(dataclasses.replace(params, bands=bands))


def at_residual(params, n, band, side, at_vmid=None):
    """params with the band moved to the worst residual on side (+1 fast, -1 slow)."""
    residual = worst_residuals(params, n, band, at_vmid)[side]
    return shifted(params, band, n * params.reference_hz + residual)


def start(params, n, band, phase_s):
    """The loop just after preset is released: vcp, ser and vtune at vmid, pump on, no boost."""
    vmid = params.vmid
    loop = model.Loop(params, n=n, band=band, vcp=vmid, ser=vmid, vtune=vmid, phase_error_s=phase_s)
    loop.icp_code = ICP_CODE
    loop.preset = False
    loop.pump_enabled = True
    loop.boost = 0
    return loop


def settle_time(records, target_hz, start_s=0.0, frequency_window_hz=FREQUENCY_WINDOW_HZ,
                phase_window_s=PHASE_WINDOW_S, hold=HOLD_CYCLES):
    """Time from start_s to the cycle after which every cycle is within both windows.

    records are the loop's Cycle records. A cycle with no divided edge within half a
    period (NaN phase) is outside. A run that is still outside at its end, or has not
    stayed inside for hold cycles, raises.
    """
    if not records:
        raise MeasurementError("no cycles recorded")
    try:
        times, _, phase, frequency = (np.array(column, dtype=float) for column in zip(*records))
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"cycle records are garbled: {exc}") from exc
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequency))):
        raise MeasurementError("cycle times or frequencies are not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("cycle times must rise")
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise MeasurementError("target must be positive and finite")

    keep = times >= start_s
    times, phase, frequency = times[keep], phase[keep], frequency[keep]
    if times.size == 0:
        raise MeasurementError("no cycle after the start")
    inside = (np.abs(frequency - target_hz) <= frequency_window_hz) & (np.abs(phase) <= phase_window_s)
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if times.size - first < hold:
        raise MeasurementError(f"not settled: {times.size - first} cycles inside both windows at the end "
                               f"of the run, {hold} needed")
    return float(times[first] - start_s)


def run(params, n, band, phase_s, cycles=RUN_CYCLES):
    """Settling time of one cold start and the loop's reach (raises if it has not settled within cycles)."""
    loop = start(params, n, band, phase_s)
    loop.run_cycles(cycles)
    return settle_time(loop.records, n * params.reference_hz), loop.reach


def joined_reach(reaches):
    """The lowest low and highest high of each node over several reaches, {node: (low, high)}."""
    reaches = list(reaches)
    if not reaches:
        raise MeasurementError("no reach to join")
    joined = {}
    for node in NODES:
        try:
            spans = np.array([reach[node] for reach in reaches], dtype=float)
        except (KeyError, TypeError, ValueError) as exc:
            raise MeasurementError(f"{node} reach is missing or garbled: {exc!r}") from None
        if spans.ndim != 2 or spans.shape[1] != 2 or not np.all(np.isfinite(spans)) \
                or np.any(spans[:, 0] > spans[:, 1]):
            raise MeasurementError(f"{node} reach is not a finite (low, high) pair in every run")
        joined[node] = (float(spans[:, 0].min()), float(spans[:, 1].max()))
    return joined


def tables(params, band):
    """(lowest, highest) point of the pump table and of the band's curve, {node: (low, high)}."""
    model.check(params)
    if band not in params.bands:
        raise model.ParameterError(f"band {band} has no measured curve")
    vtune = np.asarray(params.bands[band][0], dtype=float)
    return {"vcp": (float(params.pump_vcp[0]), float(params.pump_vcp[-1])),
            "vtune": (float(vtune[0]), float(vtune[-1]))}


def outside_tables(params, results):
    """How far (V) any cold start's vcp or vtune went beyond the measured tables, 0 when all stayed inside."""
    if not results:
        raise MeasurementError("no cold start to check against the tables")
    worst = 0.0
    for result in results:
        reach = joined_reach([result.reach] if result.reach is not None else [])
        for node, (low, high) in tables(params, result.band).items():
            worst = max(worst, low - reach[node][0], reach[node][1] - high)
    return worst


def _case(arguments):
    params, n, band, side, phase_s, cycles = arguments
    try:
        return run(params, n, band, phase_s, cycles)
    except MeasurementError as error:
        raise MeasurementError(f"cold start N={n} {SIDES[side]} phase {phase_s * 1e9:+.3f} ns: {error}") from None


def phases(params, count=PHASES):
    """count starting phase errors evenly over one reference period, from minus half a period."""
    period = 1 / params.reference_hz
    return tuple((k / count - 0.5) * period for k in range(count))


def cold_start(params, bands, at_vmid, rates=RATES, count=PHASES, cycles=RUN_CYCLES, workers=2):
    """Cold starts at every rate, both sides of the worst residual and count phases.

    bands maps each rate to the band the search stores, at_vmid every band to its
    frequency at vmid. Returns one ColdStart per rate and side, with the lowest and
    highest vcp and vtune that its runs read the tables at, and raises
    MeasurementError if any run has not settled.
    """
    model.check(params)
    starts = phases(params, count)
    cases = []
    for n in rates:
        band = bands[n]
        if band not in params.bands:
            raise model.ParameterError(f"band {band} has no measured curve")
        for side, residual in worst_residuals(params, n, band, at_vmid).items():
            moved = at_residual(params, n, band, side, at_vmid)
            runs = [(moved, n, band, side, phase, cycles) for phase in starts]
            cases.append((n, band, side, residual, runs))

    # Spawn the workers rather than fork them, because the bench has ngspice threads
    # running and a forked child could inherit a lock that one of them holds.
    context = multiprocessing.get_context("spawn")
    pool = ProcessPoolExecutor(max_workers=workers, mp_context=context)
    try:
        futures = [[pool.submit(_case, arguments) for arguments in case[4]] for case in cases]
        results = []
        for (n, band, side, residual, _), pending in zip(cases, futures):
            settle, reaches = zip(*(future.result() for future in pending))
            results.append(ColdStart(n, band, side, residual, starts, settle, joined_reach(reaches)))
    finally:
        pool.shutdown(cancel_futures=True)
    return results
