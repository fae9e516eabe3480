#!/usr/bin/env python3
"""PFD bench: reset delay, the early sampler's flip point, the sign over the whole period as div slips against ref, and the release of en."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from stophop import bench, edges, model, slip  # noqa: E402

PERIOD = 10e-9
FIRST_EDGE = 1e-9
DIV_HIGH = 3e-9
SAMPLE_DELAY = 4e-9
SETTLE_CYCLES = 3
# The arbiter balances exactly at zero phase, so no sampled phase sits on zero.
COARSE_PS = [-40, -20, -10, -5, -2.2, -0.6, 1.0, 2.2, 5, 10, 20, 40]
FINE_STEPS = 7

CELLS = ["pfd"]
ONE_MHZ = ("fast_1mhz", "slow_1mhz")

# div leads the released ref edge by these times at the sources, negative when it lags
LEADS = {"ahead_0p3": 0.3e-9, "ahead_4p5": 4.5e-9}
LAGS = {"behind_0p2": -0.2e-9, "behind_0p6": -0.6e-9, "behind_4p5": -4.5e-9}
HELD_CYCLES = 4
RELEASE_PAIRS = 4


def deck(run, offsets, name):
    """One run: a ref edge every period, div offset from it by offsets[k] in cycle k."""
    ref = [FIRST_EDGE + k * PERIOD for k in range(len(offsets))]
    div = [FIRST_EDGE + k * PERIOD + offset for k, offset in enumerate(offsets)]
    stop = FIRST_EDGE + (len(offsets) - 1) * PERIOD + SAMPLE_DELAY + 1e-9
    body = f"""
.option method=trap
Vdd vdd 0 {run.vdd}
Vref refs 0 pwl({slip.clock_pwl(ref, PERIOD / 2, run.vdd)})
Rref refs ref 100
Vdiv divs 0 pwl({slip.clock_pwl(div, DIV_HIGH, run.vdd)})
Rdiv divs div 100
Xpfd vdd 0 ref div vdd up upb dn dnb early pfd
{slip.LOADS}
.control
tran 1p {stop:.6e} 0 10p
wrdata {name}.txt v(ref) v(div) v(up) v(dn) v(early)
.endc
"""
    return run.deck(f"pfd {name}", body)


def simulate(run, offsets, name):
    bench.ngspice(run, name, deck(run, offsets, name))
    time, waves = bench.read_table(run.folder / f"{name}.txt", 5)

    # ngspice can write a breakpoint twice; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    return (time[keep], *(wave[keep] for wave in waves))


def sampler_points(run, time, ref, div, early, count):
    """(div minus ref phase in ps, early level) for each cycle, phases read at the pins."""
    points = []
    for ref_edge, div_edge in zip(*slip.pin_edges(run, time, ref, div, count)):
        level = float(np.interp(ref_edge + SAMPLE_DELAY, time, early))
        points.append(((div_edge - ref_edge) * 1e12, level))
    return points


def run_slips(run):
    with ThreadPoolExecutor(max_workers=len(slip.SLIPS)) as pool:
        futures = {name: pool.submit(slip.simulate, run, name, offset) for name, offset in slip.SLIPS.items()}
        return {name: future.result() for name, future in futures.items()}


def race_points(run, leads, prefix):
    """One race deck a lead, all queued for ngspice slots at once; the points in the leads' order."""
    if not leads:
        return []
    with ThreadPoolExecutor(max_workers=len(leads)) as pool:
        futures = [pool.submit(slip.simulate_race, run, lead, f"{prefix}{k}") for k, lead in enumerate(leads)]
        return [future.result() for future in futures]


def run_race(run):
    """Race points at the coarse leads, then at the fine leads below the turn they give.

    None when a race run does not reach the wrap's state, dn set alone by a held div
    edge, as with a detector whose output does not hold until reset. The bench then
    prints race_state_held = 0, which fails its own row, and still prints the slips'
    rows.
    """
    try:
        points = race_points(run, slip.RACE_LEADS, "race")
        turn = slip.race_time([(point.lead_s, point.held) for point in points])
        if turn > 0:
            points += race_points(run, slip.fine_race_leads(turn), "race_fine")
    except slip.RaceStateError as error:
        print(f"# {error}")
        return None
    return points


def slip_figures(slips, race_points):
    """Sign over the whole period, and the model's detector on the same pin edges.

    race_points is None when the race runs did not reach the wrap's state.
    """
    for name, result in slips.items():
        print(f"# {name}: div {result.offset_hz / 1e6:+.1f} MHz from ref")
        print(f"slip_mean_net_ps = {slip.mean_net(result) * 1e12:.1f}")
        print(f"slip_wrong_sign_ns = {slip.wrong_sign_width(result) * 1e9:.3f}")
    wrong = sum(slip.wrong_sign_width(slips[name]) for name in ONE_MHZ)
    print(f"wrong_sign_ns = {wrong * 1e9:.3f}")
    print(f"slip_sign_errors = {sum(slip.sign_error(result) for result in slips.values())}")

    # The detector takes its widths, and the delay from the pins to the outputs that
    # moves a pulse across a window's edge, from the aligned cycles of the same runs.
    # The loop model's own widths come from the pump's charge in the model bench.
    # The race and the held edge's delay after the reset come from the race runs.
    up_width, dn_width, delay = slip.aligned_widths(slips.values())
    if race_points is None:
        # no wrap state to race in: the detector is compared with neither race nor table
        print("race_state_held = 0")
        race, table = 0.0, ()
    else:
        print("race_state_held = 1")
        race = slip.race_time([(point.lead_s, point.held) for point in race_points])
        table = slip.hold_table(race_points)
    params = replace(model.nominal_params(), up_width_s=up_width, dn_width_s=dn_width,
                     ref_high_s=slip.REF_HIGH, div_high_s=slip.DIV_HIGH, pfd_race_s=race, pfd_hold_table=table)
    print(f"aligned_up_width_ps = {up_width * 1e12:.1f}")
    print(f"aligned_dn_width_ps = {dn_width * 1e12:.1f}")
    print(f"aligned_delay_ps = {delay * 1e12:.1f}")
    print(f"race_ps = {race * 1e12:.1f}")
    print("# held edge's set after the reset, lead ps: delay ps: "
          + ", ".join(f"{lead * 1e12:.1f}: {hold * 1e12:.0f}" for lead, hold in table))
    if table:
        print(f"hold_delay_ps = {model.PhaseDetector(0, 0, hold_table=table).hold_delay(0.0) * 1e12:.1f}")
    misses, worst = 0, 0.0
    for name, result in slips.items():
        predicted = model.detector_net_times(params, result.ref_edges + delay, result.div_edges + delay,
                                             result.marks)
        check = slip.compare(result, predicted)
        misses += check.misses
        worst = max(worst, check.worst_excess_s)
        print(f"# {name}: model against transistors over {check.points} cycles")
        print(f"model_largest_difference_ps = {check.largest_s * 1e12:.1f}")
    print(f"model_misses = {misses}")
    print(f"model_worst_excess_ps = {worst * 1e12:.1f}")


def release_case(run, lead, name):
    """en released after the last held ref edge, with div leading ref by lead; the result and its error."""
    count = HELD_CYCLES + RELEASE_PAIRS
    ref = slip.FIRST_EDGE + PERIOD * np.arange(count)
    div = ref[ref - lead > 0] - lead
    release = ref[HELD_CYCLES - 1] + slip.RELEASE_DELAY
    stop = ref[-1] + (PERIOD + abs(lead)) / 2 + 0.5e-9
    result = slip.simulate_release(run, ref, div, release, stop, name)
    nets, phases = slip.release_cycles(result, run.vdd)
    return result, nets, phases, slip.release_error(nets, phases)


def release_figures(run):
    """First cycle against the later ones after each release, and the supply current with en low and high."""
    cases = {**LEADS, **LAGS}
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = {name: pool.submit(release_case, run, lead, f"release_{name}") for name, lead in cases.items()}
        results = {name: future.result() for name, future in futures.items()}

    errors, disabled, enabled, levels = {}, [], [], set()
    for name, lead in cases.items():
        result, nets, phases, error = results[name]
        refs = result.ref_edges
        held = refs[refs < result.release_s]
        if held.size != HELD_CYCLES:
            raise edges.MeasurementError(f"{name}: {held.size} ref edges before the release")
        levels.add(result.div_high)

        # whole periods from 1 ns before a ref edge, after the first held cycle
        low = slip.mean_current(result.time, result.supply_a, held[1] - 1e-9, held[-1] - 1e-9)
        high = slip.mean_current(result.time, result.supply_a, refs[-3] - 1e-9, refs[-1] - 1e-9)
        errors[name] = error
        disabled.append(low)
        enabled.append(high)
        state = ", ".join(f"{pin} {'high' if value else 'low'}"
                          for pin, value in (("ref", result.ref_high), ("div", result.div_high)))
        side = "ahead of" if lead > 0 else "behind"
        print(f"# {name}: div {abs(lead) * 1e9:.1f} ns {side} ref, {state} at the release, cycles after it read "
              + ", ".join(f"{net * 1e12:.1f}" for net in nets)
              + f" ps at near-way phases of {phases[0] * 1e12:.1f} to {phases[-1] * 1e12:.1f} ps")
        print(f"# {name}: first cycle against the later {error * 1e12:+.1f} ps, "
              f"supply {low * 1e6:.1f} uA with en low and {high * 1e6:.1f} uA with en high")

    # the x drain is exercised only when some release finds div high
    if levels != {True, False}:
        raise edges.MeasurementError("the releases do not find div both high and low")
    print(f"release_error_ps = {slip.largest_magnitude([errors[name] for name in LEADS], 'release error') * 1e12:.1f}")
    print(f"release_lag_error_ps = "
          f"{slip.largest_magnitude([errors[name] for name in LAGS], 'release error') * 1e12:.1f}")
    print(f"disabled_current_ua = {slip.largest_magnitude(disabled, 'current') * 1e6:.1f}")
    print(f"enabled_current_ua = {slip.largest_magnitude(enabled, 'current') * 1e6:.1f}")


def main():
    run = bench.context(CELLS, description=__doc__)
    half = run.vdd / 2

    # the slips run beside the short decks
    with ThreadPoolExecutor(max_workers=1) as side:
        slips = side.submit(run_slips, run)
        short_decks(run, half)
        release_figures(run)
        race_points = run_race(run)
        slips = slips.result()
    for name, result in slips.items():
        slip.write_csv(run.folder / f"{name}.csv", result)
    slip_figures(slips, race_points)


def short_decks(run, half):
    # coarse run: aligned cycles first, for the reset delay
    offsets = [0.0] * SETTLE_CYCLES + [ps * 1e-12 for ps in COARSE_PS]
    time, ref, div, up, dn, early = simulate(run, offsets, "pfd_coarse")
    start = FIRST_EDGE + (SETTLE_CYCLES - 1) * PERIOD - 0.5e-9
    widths = [edges.pulse_width(time, wave, half, after=start) for wave in (up, dn)]
    reset_delay = edges.smallest(widths, "pulse width")
    points = sampler_points(run, time, ref, div, early, len(offsets))[SETTLE_CYCLES:]
    coarse = edges.flip_point(points, half)

    # fine run across the bracket that holds the flip
    phases = sorted(phase for phase, _ in points)
    low = max(phase for phase in phases if phase < coarse)
    high = min(phase for phase in phases if phase > coarse)
    step = (high - low) / FINE_STEPS
    fine_ps = [low + k * step for k in range(FINE_STEPS + 1)]
    offsets = [0.0] + [ps * 1e-12 for ps in fine_ps]
    time, ref, div, up, dn, early = simulate(run, offsets, "pfd_fine")
    points = sampler_points(run, time, ref, div, early, len(offsets))[1:]
    flip = edges.flip_point(points, half)

    print(f"reset_delay_ps = {reset_delay * 1e12:.1f}")
    print(f"up_width_ps = {widths[0] * 1e12:.1f}")
    print(f"dn_width_ps = {widths[1] * 1e12:.1f}")
    print(f"early_flip_ps = {flip:.2f}")
    print(f"early_offset_ps = {abs(flip):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, model.ParameterError, OSError) as exc:
        print(f"pfd bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
