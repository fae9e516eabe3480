"""Sign-LMS trim of the boost codes, the logic's rule run on the loop model.

Each rate step reads the early sampler for 32 cycles before the rate write and 32
cycles after the second pulse. The difference of the two early-minus-late counts is the
residual, and the code of that direction moves one LSB against its sign. By default
every step starts from the same locked loop, which is what the logic sees when the
loop has settled between steps.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from stophop import model
from stophop.edges import MeasurementError

PULSES = (8, 2, 3)
WINDOW = 32
DEAD_BAND = 2
REVERSALS = 4
MAX_STEPS = 64
CODE_END = 255
LOCK_CYCLES = 400
STEP_CYCLES = 400


@dataclass
class StepResult:
    code: int
    pulses: bool
    write_s: float
    baseline: int
    after: int
    residual: int
    phase_after_s: float
    cycles: tuple
    settle_s: float


@dataclass
class Direction:
    name: str
    code: int
    last_sign: int = 0
    reversals: int = 0
    steps: int = 0
    converged: bool = False
    trajectory: list = field(default_factory=list)
    final: StepResult = None


@dataclass
class TrimResult:
    up: Direction
    down: Direction
    fallback: bool

    @property
    def codes(self):
        return self.up.code, self.down.code

    @property
    def converged(self):
        return self.up.converged and self.down.converged


def static_offset(params, vcp, icp_code=1):
    """Phase error (div minus ref) at which the pump's charge a cycle is zero."""
    up = float(np.interp(vcp, params.pump_vcp, params.pump_up[icp_code]))
    dn = float(np.interp(vcp, params.pump_vcp, params.pump_dn[icp_code]))
    if up <= 0 or dn <= 0:
        raise MeasurementError("pump current is zero at the lock voltage")
    late = dn * params.dn_width_s / up - params.up_width_s
    if late >= 0:
        return late
    return params.dn_width_s - up * params.up_width_s / dn


def locked(params, n, band, icp_code=1, cycles=LOCK_CYCLES):
    """A loop started at the band's lock voltage and static offset, run for cycles."""
    vlock = model.Curve(*params.bands[band]).voltage(n * params.reference_hz)
    loop = model.Loop(params, n=n, band=band, vcp=vlock,
                      phase_error_s=static_offset(params, vlock, icp_code))
    loop.icp_code = icp_code
    loop.run_cycles(cycles)
    return loop


def count_early(loop, cycles):
    """Early minus late over the next cycles reference edges."""
    count = 0
    for _ in range(cycles):
        loop.run_cycles(1)
        count += 1 if loop.early() else -1
    return count


def rate_step(start, n, band, code, pulses=True, widths=PULSES, cycles=STEP_CYCLES, window=WINDOW, copy=True,
              pump=True):
    """One rate step from a loop that stands at a reference edge, as the logic runs it.

    The loop passed in is copied unless copy is False. The step's settling is measured
    from the rate write to the end of cycles reference cycles after it, and is NaN when
    the frequency has not settled by then. pump False holds the charge pump off from the
    write to the end of the second pulse, which shows the pulses' own phase.
    """
    first, gap, second = widths
    if min(widths) < 0 or first == 0:
        raise ValueError(f"pulse widths {widths} are not valid")
    loop = start.copy() if copy else start
    baseline = count_early(loop, window)

    write = loop.time
    loop.n = n
    loop.band = band
    fire = pulses and code != 0
    sign = 1 if code > 0 else -1
    loop.boost_code = min(abs(int(code)), CODE_END)
    loop.boost = sign if fire else 0
    loop.pump_enabled = pump
    loop.run_cycles(first)
    loop.boost = 0
    loop.run_cycles(gap)
    loop.boost = -sign if fire else 0
    loop.run_cycles(second)
    loop.boost = 0
    loop.pump_enabled = True
    end_of_pulses = len(loop.ref_edges) - 1

    after = count_early(loop, window)
    used = first + gap + second + window
    if cycles > used:
        loop.run_cycles(cycles - used)

    records = loop.records
    phase_after = records[end_of_pulses].phase_error_s
    times, divs, errors, frequency = loop.cycle_arrays()
    keep = times >= write
    try:
        settle = model.settling_time(times[keep], frequency[keep], n * loop.params.reference_hz, start=write)
    except MeasurementError:
        settle = math.nan
    return StepResult(int(code), fire, write, baseline, after, after - baseline, phase_after,
                      (times[keep] - write, errors[keep], frequency[keep]), settle)


def design_code(params, v_from, v_to, widths=PULSES):
    """Boost code from the one-current two-pulse charge on C1, a starting point for the trim."""
    first, gap, second = widths
    step = v_to - v_from
    overshoot = abs(step) * second / (first - second)
    current = params.c1 * (abs(step) + overshoot) / (first / params.reference_hz)
    lsb = np.polyfit(params.boost_codes, params.boost_up_ser if step > 0 else params.boost_dn_ser, 1)[0]
    code = min(CODE_END, round(current / lsb))
    return int(code if step > 0 else -code)


def _update(direction, residual):
    """The logic's rule for one step of one direction; True when it sets fallback.

    A converged direction still moves its code on every count outside the dead band,
    as the logic does, but its reversal and step counts stand still.
    """
    if abs(residual) <= DEAD_BAND:
        direction.converged = True
        return False
    sign = 1 if residual > 0 else -1
    direction.code = max(-CODE_END, min(CODE_END, direction.code - sign))
    if not direction.converged:
        direction.steps += 1
        if direction.last_sign and sign != direction.last_sign:
            direction.reversals += 1
        if direction.reversals >= REVERSALS:
            direction.converged = True
    direction.last_sign = sign
    if abs(direction.code) >= CODE_END:
        return True
    return not direction.converged and direction.steps >= MAX_STEPS


def residual_count(result):
    """The residual that the rule acts on, formed as the logic forms it.

    A baseline that reads one way throughout holds no measure of the lock's static
    offset, and subtracting it would count a step that ends on the same side as zero.
    The window after the pulses then counts on its own, against half the window.
    """
    if abs(result.baseline) == WINDOW:
        return result.after
    return result.residual


def trim(params, bands, codes, widths=PULSES, icp_code=1, dwell=None, cycles=STEP_CYCLES):
    """Trim both directions from their starting codes.

    bands maps 30 and 31 to each rate's band, codes holds the starting (BOOST_UP,
    BOOST_DN). With dwell None every step starts from the same locked loop, otherwise the
    steps alternate on one loop with dwell reference cycles between them. After the trim
    each direction's final code is stepped once more to give its settling and the phase
    left at the end of the second pulse.
    """
    up = Direction("up", int(codes[0]))
    down = Direction("down", int(codes[1]))
    plan = {"up": (31, bands[31]), "down": (30, bands[30])}
    starts = {"up": locked(params, 30, bands[30], icp_code), "down": locked(params, 31, bands[31], icp_code)}
    running = starts["up"].copy()
    fallback = False

    while not fallback and not (up.converged and down.converged):
        for direction in (up, down):
            if fallback:
                break
            n, band = plan[direction.name]
            if dwell is None:
                result = rate_step(starts[direction.name], n, band, direction.code, widths=widths,
                                   cycles=0)
            else:
                result = rate_step(running, n, band, direction.code, widths=widths, cycles=0, copy=False)
                running.run_cycles(dwell)
            residual = residual_count(result)
            direction.trajectory.append((direction.code, residual, result.phase_after_s))
            fallback = _update(direction, residual)

    for direction in (up, down):
        n, band = plan[direction.name]
        direction.final = rate_step(starts[direction.name], n, band, direction.code,
                                    pulses=not fallback, widths=widths, cycles=cycles)
    return TrimResult(up, down, fallback)


def seed_codes(params, bands, seed=198, vcp=None):
    """(BOOST_UP, BOOST_DN) as the logic seeds them from the search counts at vmid.

    seed is the SEED register, boost LSBs a count with 4 fractional bits, and a count
    is the number of divided edges in 1024 reference cycles.
    """
    vcp = params.vmid if vcp is None else vcp
    counts = {}
    for n in (30, 31):
        frequency = float(model.Curve(*params.bands[bands[n]])(vcp))
        counts[n] = round(1024 * frequency / (n * params.reference_hz))
    difference = counts[30] - counts[31]
    magnitude = min(CODE_END, (seed * min(abs(difference), CODE_END) + 8) >> 4)
    up = -magnitude if difference < 0 else magnitude
    return up, -up


def sweep(start, n, band, codes, widths=PULSES, cycles=STEP_CYCLES, pump=True):
    """Rate steps at each code, and the one that settles first."""
    results = [rate_step(start, n, band, code, widths=widths, cycles=cycles, pump=pump) for code in codes]
    settled = [result for result in results if math.isfinite(result.settle_s)]
    if not settled:
        raise MeasurementError("no code of the sweep settled")
    return results, min(settled, key=lambda result: result.settle_s)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Trim the boost codes on the nominal model.")
    parser.add_argument("--widths", type=int, nargs=3, default=list(PULSES), metavar=("PULSE1", "GAP", "PULSE2"))
    parser.add_argument("--band30", type=int, default=5)
    parser.add_argument("--band31", type=int, default=2)
    parser.add_argument("--codes", type=int, nargs=2, metavar=("UP", "DN"),
                        help="starting codes (default: the logic's seed)")
    parser.add_argument("--sweep", type=int, default=0, metavar="LSB",
                        help="also step every code within LSB of the trimmed one and report the best")
    args = parser.parse_args(argv)

    params = model.nominal_params()
    bands = {30: args.band30, 31: args.band31}
    codes = tuple(args.codes) if args.codes else seed_codes(params, bands)
    result = trim(params, bands, codes, widths=tuple(args.widths), cycles=1000)
    print(f"widths = {' '.join(map(str, args.widths))}")
    print(f"start_codes = {codes[0]} {codes[1]}")
    print(f"fallback = {int(result.fallback)}")
    for direction in (result.up, result.down):
        final = direction.final
        print(f"{direction.name}.code = {direction.code}")
        print(f"{direction.name}.converged = {int(direction.converged)}")
        print(f"{direction.name}.steps = {len(direction.trajectory)}")
        print(f"{direction.name}.phase_after_ps = {final.phase_after_s * 1e12:.1f}")
        print(f"{direction.name}.settle_us = {final.settle_s * 1e6:.3f}")
        print(f"{direction.name}.trajectory = " + " ".join(f"{code}:{residual}" for code, residual, _ in
                                                          direction.trajectory))
        if args.sweep:
            n, band = (31, bands[31]) if direction.name == "up" else (30, bands[30])
            before = 30 if n == 31 else 31
            start = locked(params, before, bands[before])
            codes = range(direction.code - args.sweep, direction.code + args.sweep + 1)
            results, best = sweep(start, n, band, codes, tuple(args.widths), cycles=1000)
            print(f"{direction.name}.best_code = {best.code}")
            print(f"{direction.name}.best_settle_us = {best.settle_s * 1e6:.3f}")
            print(f"{direction.name}.best_phase_after_ps = {best.phase_after_s * 1e12:.1f}")
            for result in results:
                print(f"{direction.name}.sweep {result.code} residual {result.residual} "
                      f"phase_after_ps {result.phase_after_s * 1e12:.1f} settle_us {result.settle_s * 1e6:.3f}")


if __name__ == "__main__":
    main()
