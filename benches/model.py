#!/usr/bin/env python3
"""Loop model fitted to the corner's block benches: bandwidth, margin, settling, supply and random jitter."""

import dataclasses
import json
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from stophop import bankstep, bench, coldstart, edges, fit, loopgain, model, noise, pushing, startup, trim  # noqa: E402

CELLS = ["bias", "ldo", "coil", "bankdrv", "vco", "prescaler", "counter", "pfd", "chargepump", "loopfilter", "outbuf"]
RATES = (30, 31)
ICP_CODE = 1
FIT_WORKERS = 3
COLD_START_WORKERS = 2
# the bank step each way: (rate before, rate after)
BANK_STEPS = {"up": (30, 31), "down": (31, 30)}
# the search's last code, which the bank holds until the rate's own code is loaded
SEARCH_LAST_BAND = 7
# Every corner's steps settle within 250 cycles and stay within 1 kHz of the
# rate from cycle 500 on, a hundredth of the settling window.
FALLBACK_CYCLES = 1000
PULSED_CYCLES = 1000
RIPPLE_HZ = np.logspace(5, 7, 41)


class BenchError(RuntimeError):
    pass


def fallback_steps(params, bands):
    """Plain steps 3.0 to 3.1 GHz and back, pulses off, from a settled lock."""
    results = {}
    for name, before, after in (("up", 30, 31), ("down", 31, 30)):
        start = trim.locked(params, before, bands[before], ICP_CODE)
        step = trim.rate_step(start, after, bands[after], 0, pulses=False, cycles=FALLBACK_CYCLES)
        if not math.isfinite(step.settle_s):
            raise BenchError(f"fallback step {name}: not settled within {FALLBACK_CYCLES} reference cycles")
        results[name] = step
    return results


def pulsed_steps(params, bands):
    """The logic's trim on the model from the search's seed, then one step each way at the trimmed codes."""
    seed = trim.seed_codes(params, bands)
    result = trim.trim(params, bands, seed, icp_code=ICP_CODE, cycles=PULSED_CYCLES)
    for direction in (result.up, result.down):
        if not math.isfinite(direction.final.settle_s):
            raise BenchError(f"pulsed step {direction.name}: not settled within {PULSED_CYCLES} reference cycles")
    return seed, result


def start_pushing(run, params, bands, delays):
    """Both rates' pushing decks, started side by side as soon as the bands are known.

    delays is the future of pushing.measure_delays, which the oscillator decks do
    not need, so they run beside the divider decks. Returns the futures and their pool.
    """
    pool = ThreadPoolExecutor(max_workers=len(RATES))
    futures = {}
    for n in RATES:
        vlock = model.Curve(*params.bands[bands[n]]).voltage(n * params.reference_hz)
        futures[n] = pool.submit(pushing.measure, run, bands[n], vlock, delays, f"push{n}")
    return futures, pool


def start_bank_steps(run, params, bands):
    """Both bank steps of the rate change, started side by side, each from its old rate's lock voltage.

    Returns the futures and their pool.
    """
    pool = ThreadPoolExecutor(max_workers=len(BANK_STEPS))
    futures = {}
    for direction, (before, after) in BANK_STEPS.items():
        vlock = model.Curve(*params.bands[bands[before]]).voltage(before * params.reference_hz)
        futures[direction] = pool.submit(bank_step, run, vlock, bands[before], bands[after], f"bankstep_{direction}")
    return futures, pool


def start_noise(run, params, bands):
    """The kicked tank, held tank and pump noise decks of both rates, the LDO's, the PFD's and the divider's,
    started side by side.

    Returns the futures (by rate, "ldo", "pfd" and "divider") and their pool.
    """
    pool = ThreadPoolExecutor(max_workers=len(RATES) + 1)
    futures = {}
    for n in RATES:
        vlock = model.Curve(*params.bands[bands[n]]).voltage(n * params.reference_hz)
        futures[n] = pool.submit(noise.measure, run, n, bands[n], vlock, f"noise{n}")
    first = RATES[0]
    vlock = model.Curve(*params.bands[bands[first]]).voltage(first * params.reference_hz)
    futures["ldo"] = pool.submit(noise.measure_ldo, run, bands[first], vlock)
    futures["pfd"] = pool.submit(noise.measure_pfd, run, params.reference_hz)
    futures["divider"] = pool.submit(noise.measure_divider, run, params.reference_hz)
    return futures, pool


def random_jitter(run, params, bands, measured, gains):
    """Each rate's jitter budget from the noise decks, with the PFD's longer reset pulse as the pump's on-time."""
    vreg = measured.pop("ldo")
    pfd_sigma = noise.stage_sum(measured.pop("pfd"))
    divider_sigma = noise.stage_sum(measured.pop("divider"))
    duty = max(params.up_width_s, params.dn_width_s) * params.reference_hz
    budgets = {}
    for n in RATES:
        vlock = model.Curve(*params.bands[bands[n]]).voltage(n * params.reference_hz)
        budgets[n] = noise.budget(params, n, bands[n], vlock, measured[n], duty, run.temp, vreg=vreg,
                                  gain_vreg=gains[n].gain_vreg, pfd_sigma_s=pfd_sigma,
                                  divider_sigma_s=divider_sigma, icp_code=ICP_CODE)
    return budgets, duty


def report_jitter(run, params, bands, measured_noise, gains):
    """Print each rate's random jitter by source and write the phase-noise curves."""
    budgets, duty = random_jitter(run, params, bands, dict(measured_noise), gains)
    noise.write_curves(run.folder, budgets)
    print("# random jitter: an estimate from .noise at bias points and the tank's impulse sensitivity, "
          "not a simulated random jitter; reference noiseless; "
          f"{noise.BAND_HZ[0] / 1e3:g} kHz to {noise.BAND_HZ[1] / 1e6:g} MHz")
    print(f"# pump noise on for {duty * 100:.2f}% of the reference period, filter resistors as 4kTR "
          f"at {run.temp:g} C, the PFD and the divider from each stage on the edges that time the pump, the "
          "bias block in the tank, pump, LDO and divider decks; the slow part of the tank's noise is an upper "
          "bound")
    for source in ("pfd", "divider"):
        for stage, sigma in measured_noise[source].items():
            print(f"{source}_{stage}_edge_jitter_fs = {sigma * 1e15:.2f}")
        print(f"{source}_edge_jitter_fs = {noise.stage_sum(measured_noise[source]) * 1e15:.2f}")
    for n in RATES:
        rate = measured_noise[n]
        result = budgets[n]
        at = np.array([noise.REPORT_OFFSET_HZ])
        white, slow = noise.oscillator_phase_noise(rate.isf, rate.tank, at)
        print(f"# N={n} band {rate.band} vtune {rate.vtune:.4f} V, {len(rate.isf.theta)} kicks of "
              f"{', '.join(f'{q * 1e15:g}' for q in noise.KICK_CHARGES_C)} fC")
        weight = rate.isf.differential(np.linspace(0, 2 * np.pi, 64, endpoint=False))
        print(f"isf_rms_n{n}_mrad_per_fc = {np.sqrt(np.mean(weight ** 2)) * 1e-12:.4f}")
        print(f"isf_size_mismatch_n{n}_pct = {rate.isf.size_mismatch * 100:.2f}")
        print(f"isf_fit_residual_n{n}_fs = {rate.isf.residual_s * 1e15:.2f}")
        print(f"vco_phase_noise_1mhz_n{n}_dbc = {float(noise.ssb_dbc(white + slow)[0]):.2f}")
        print(f"vco_white_phase_noise_1mhz_n{n}_dbc = {float(noise.ssb_dbc(white)[0]):.2f}")
        for source in noise.SOURCES:
            print(f"jitter_{source}_n{n}_ps = {result.jitter_ps[source]:.4f}")
        print(f"jitter_n{n}_ps = {result.jitter_ps['total']:.4f}")
    worst = noise.worse_rate({n: budgets[n].jitter_ps["total"] for n in RATES})
    print(f"# the worse rate N={worst}")
    for source in noise.SOURCES:
        print(f"jitter_{source}_ps = {budgets[worst].jitter_ps[source]:.4f}")
    print(f"jitter_ps = {budgets[worst].jitter_ps['total']:.4f}")


def bank_step(run, vlock, band_from, band_to, name):
    result = bankstep.measure(run, vlock, band_from, band_to, name=name)
    return dict(result, ser_v=vlock, band_from=band_from, band_to=band_to)


def supply_jitter(params, bands, gains, divider_slopes):
    """Peak-to-peak jitter of each supply path for each rate and divider start, from each rate's pushing gains.

    divider_slopes maps each start of pushing.DIVIDER_START_CYCLES to its
    feedback-delay slope. Only the divider path differs between starts.
    """
    figures = {}
    for n in RATES:
        vlock = model.Curve(*params.bands[bands[n]]).voltage(n * params.reference_hz)
        figures[n] = {
            cycles: pushing.supply_jitter(params, dataclasses.replace(gains[n], divider_delay=slope), n, vlock,
                                          RIPPLE_HZ, icp_code=ICP_CODE)
            for cycles, slope in divider_slopes.items()
        }
    return figures


def save(run, measured, params, bands):
    data = dict(
        corner=run.corner,
        vmid_v=params.vmid,
        filter={name: float(value) for name, value in measured.filter.items()},
        up_width_s=params.up_width_s,
        dn_width_s=params.dn_width_s,
        divider_delay_s=params.divider_delay_s,
        bands={str(band): dict(vtune_v=list(map(float, curve[0])), frequency_hz=list(map(float, curve[1])))
               for band, curve in params.bands.items()},
        band_vmid_hz={str(band): float(value) for band, value in measured.at_vmid.items()},
        chosen_bands={str(n): band for n, band in bands.items()},
        pump_vcp_v=list(map(float, params.pump_vcp)),
        pump_up_a={str(code): list(map(float, values)) for code, values in params.pump_up.items()},
        pump_dn_a={str(code): list(map(float, values)) for code, values in params.pump_dn.items()},
        boost_codes=list(map(int, params.boost_codes)),
        boost_up_ser_a=list(map(float, params.boost_up_ser)),
        boost_up_vcp_a=list(map(float, params.boost_up_vcp)),
        boost_dn_ser_a=list(map(float, params.boost_dn_ser)),
        boost_dn_vcp_a=list(map(float, params.boost_dn_vcp)),
    )
    (run.folder / "fit.json").write_text(json.dumps(data, indent=1) + "\n")


def main():
    started = time.time()
    run = bench.context(CELLS, description=__doc__)

    # The pushing delays and the start-up deck need no fit, so they run beside it.
    with ThreadPoolExecutor(max_workers=2) as side:
        delays = side.submit(pushing.measure_delays, run)
        settling = side.submit(startup.simulate, run)
        report(run, started, delays, settling)


def report(run, started, delays, settling):
    measured = fit.measure(run, workers=FIT_WORKERS)
    params = model.check(fit.params(measured))
    bands = loopgain.search_bands(params, measured.at_vmid)
    save(run, measured, params, bands)
    fitted = time.time()
    banks, bank_pool = start_bank_steps(run, params, bands)
    pushes, push_pool = start_pushing(run, params, bands, delays)
    noises, noise_pool = start_noise(run, params, bands)

    # block figures behind the model
    print(f"fit_vmid_v = {params.vmid:.4f}")
    print(f"fit_r1_kohm = {params.r1 / 1e3:.3f}")
    print(f"fit_c1_pf = {params.c1 * 1e12:.3f}")
    print(f"fit_c2_pf = {params.c2 * 1e12:.3f}")
    print(f"fit_r3_kohm = {params.r3 / 1e3:.3f}")
    print(f"fit_c3_pf = {measured.filter['c3'] * 1e12:.3f}")
    print(f"fit_varactor_pf = {measured.filter['varactor'] * 1e12:.3f}")
    print(f"fit_up_width_ps = {params.up_width_s * 1e12:.1f}")
    print(f"fit_dn_width_ps = {params.dn_width_s * 1e12:.1f}")
    logic_up, logic_dn, charge = measured.pfd
    print(f"fit_up_logic_width_ps = {logic_up * 1e12:.1f}")
    print(f"fit_dn_logic_width_ps = {logic_dn * 1e12:.1f}")
    print(f"fit_pfd_charge_fc = {charge * 1e15:.2f}")
    print(f"fit_divider_delay_ps = {params.divider_delay_s * 1e12:.1f}")
    for n in RATES:
        vlock = model.Curve(*params.bands[bands[n]]).voltage(n * params.reference_hz)
        print(f"band_n{n} = {bands[n]}")
        print(f"lock_vtune_n{n}_v = {vlock:.4f}")
        print(f"kvco_n{n}_mhz_per_v = {model.kvco(params, vlock, bands[n]) / 1e6:.1f}")

    # loop gain at the lock voltage and at the ends of the lock range
    for row in loopgain.loop_figures(params, bands, measured.at_vmid, ICP_CODE):
        print(f"# N={row['n']} band {row['band']} {row['where']} vtune {row['vtune']:.4f} V")
        print(f"bandwidth_mhz = {row['bandwidth'] / 1e6:.4f}")
        print(f"phase_margin_deg = {row['margin']:.2f}")

    # bank switch transients, one table each way
    steps = {direction: future.result() for direction, future in banks.items()}
    bank_pool.shutdown()
    for direction, step in steps.items():
        offsets = step["bank_step"][1]
        print(f"# bank step {direction}, band {step['band_from']} to band {step['band_to']}, "
              f"filter started at {step['ser_v']:.4f} V")
        print(f"bank_{direction}_before_ghz = {step['before_hz'] / 1e9:.5f}")
        print(f"bank_{direction}_settled_ghz = {step['settled_hz'] / 1e9:.5f}")
        print(f"bank_{direction}_settled_vtune_v = {step['vtune_v']:.4f}")
        print(f"bank_{direction}_largest_offset_mhz = {offsets[np.argmax(np.abs(offsets))] / 1e6:+.1f}")
        table = model.Profile(step["bank_step"], f"bank_step[{direction}]", zero_after=True)
        print(f"bank_{direction}_table_phase_ps = {float(table.integral(table.end)) / step['settled_hz'] * 1e12:+.1f}")
    params = model.check(dataclasses.replace(params, bank_step={d: steps[d]["bank_step"] for d in steps}))

    # plain steps
    for name, step in fallback_steps(params, bands).items():
        print(f"# fallback {name}")
        print(f"settle_fallback_us = {step.settle_s * 1e6:.3f}")

    # pulsed steps after the trim
    seed, result = pulsed_steps(params, bands)
    print(f"seed_up = {seed[0]}")
    print(f"seed_dn = {seed[1]}")
    print(f"trim_fallback = {int(result.fallback)}")
    for direction in (result.up, result.down):
        print(f"# pulsed {direction.name}")
        print(f"settle_pulsed_us = {direction.final.settle_s * 1e6:.3f}")
        print(f"phase_after_pulses_ps = {direction.final.phase_after_s * 1e12:.1f}")
        print(f"trim_code_{direction.name} = {direction.code}")
        print(f"trim_steps_{direction.name} = {len(direction.trajectory)}")
        print(f"trim_converged_{direction.name} = {int(direction.converged)}")

    # cold start from the search's worst residual
    cold_started = time.time()
    released = model.check(dataclasses.replace(params, band_before=SEARCH_LAST_BAND))
    cases = coldstart.cold_start(released, bands, measured.at_vmid, workers=COLD_START_WORKERS)
    for case in cases:
        phase, settle = case.worst
        print(f"# cold start N={case.n} band {case.band} {coldstart.SIDES[case.side]}, "
              f"worst of {len(case.phases_s)} phases at {phase * 1e9:+.3f} ns")
        print(f"cold_start_residual_mhz = {case.residual_hz / 1e6:+.3f}")
        print(f"cold_start_us = {settle * 1e6:.3f}")
    reach = coldstart.joined_reach(case.reach for case in cases)
    print(f"# cold start reach against the pump table {params.pump_vcp[0]:.3f} to {params.pump_vcp[-1]:.3f} V "
          f"and the band curves {', '.join(f'{b} {v[0]:.3f} to {v[-1]:.3f} V' for b, (v, _) in params.bands.items())}")
    for node in coldstart.NODES:
        print(f"cold_start_{node}_min_v = {reach[node][0]:.4f}")
        print(f"cold_start_{node}_max_v = {reach[node][1]:.4f}")
    print(f"table_outside_mv = {coldstart.outside_tables(params, cases) * 1e3:.3f}")
    # the pushing decks run beside the cold start, so only its wall time is its own
    print(f"cold start wall {time.time() - cold_started:.0f} s", file=sys.stderr)

    # supply jitter from the pushing bench, the divider started from two of its states
    delays = delays.result()
    slopes = delays.divider_starts
    print(f"# divider pushing deck bias: {delays.divider_bias}, starts {', '.join(map(str, slopes))} tank cycles "
          "from one snapshot run")
    for cycles, slope in slopes.items():
        print(f"divider_slope_start{cycles}_ps_per_v = {slope * 1e12:.1f}")
    gains = {n: future.result() for n, future in pushes.items()}
    push_pool.shutdown()
    figures = supply_jitter(params, bands, gains, slopes)
    for n, starts in figures.items():
        totals = {cycles: result.peak_to_peak_ps["total"] for cycles, result in starts.items()}
        worst = pushing.worse_start(totals)
        result = starts[worst]
        print(f"# supply sine 10 mV on vdd, N={n}, the worse of the divider's starts ({worst} tank cycles)")
        print(f"supply_jitter_ps = {result.peak_to_peak_ps['total']:.3f}")
        for path in sorted(result.peak_to_peak_ps):
            if path != "total":
                print(f"supply_jitter_{path}_ps = {result.peak_to_peak_ps[path]:.3f}")
        for cycles, other in starts.items():
            print(f"supply_jitter_start{cycles}_ps = {other.peak_to_peak_ps['total']:.3f}")
            print(f"supply_jitter_divider_start{cycles}_ps = {other.peak_to_peak_ps['divider']:.3f}")
        # listed, not judged here, so a spread never takes the other rows with it
        print(f"supply_jitter_start_spread_pct = "
              f"{pushing.start_spread_pct(*(starts[c].peak_to_peak_ps['total'] for c in slopes)):.2f}")
        print(f"supply_jitter_divider_start_spread_pct = "
              f"{pushing.start_spread_pct(*(starts[c].peak_to_peak_ps['divider'] for c in slopes)):.2f}")

    # random jitter, an estimate from .noise and the tank's impulse sensitivity
    measured_noise = {key: future.result() for key, future in noises.items()}
    noise_pool.shutdown()
    report_jitter(run, params, bands, measured_noise, gains)

    # the search with the bias still settling, at the wait and at twice it
    settling = settling.result()
    waits = startup.compare_waits(settling, gains[RATES[0]], measured.at_vmid)
    print(f"# search after {startup.WAIT_CYCLES} and {2 * startup.WAIT_CYCLES} reference cycles, "
          f"pushing gains of band {bands[RATES[0]]}")
    for node, tau in sorted(settling.time_constants.items()):
        print(f"startup_tau_{node}_us = {tau * 1e6:.3f}")
    for search in (waits.at_wait, waits.at_double):
        print(f"search_count_error_{search.wait_cycles} = {search.worst_error:+.4f}")
        for n in RATES:
            print(f"search_code_n{n}_{search.wait_cycles} = {search.codes[n]}")
    print(f"wait_code_changes = {waits.differ}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"fit_wall_s = {fitted - started:.0f}")
    print(f"bench_wall_s = {time.time() - started:.0f}")
    print(f"cpu of every child process {cpu.ru_utime + cpu.ru_stime:.0f} s, the cold start's workers included",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, fit.FitError, edges.MeasurementError, model.ParameterError, BenchError,
            OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
