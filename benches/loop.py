#!/usr/bin/env python3
"""stophop loop at 3.0 and 3.1 GHz from a preset phase error, and the 3.0 to 3.1 GHz step, against the model.

Transistor runs of the whole loop take 20 to 40 minutes a corner, so the settling
runs and the 500 ns rate step use the behavioural oscillator and divider, fitted to
this corner's own transistor calibration, and ten reference cycles on transistors
alone, started in lock, show the count, the correction's sign and the power. A
200 ns rate step on the whole transistor loop, from the calibrated preset, is
compared with the model beside the behavioural one.
"""

import dataclasses
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from stophop import bankstep, bench, cosim, edges, fit, lock, trim  # noqa: E402

CELLS = ["bias", "ldo", "coil", "bankdrv", "vco", "prescaler", "counter", "pfd", "chargepump", "loopfilter", "outbuf"]
REFERENCE = 100e6
PRESET_ERROR = 100e-12
CYCLES = 50
CHECK_CYCLES = 10
ENABLE = 30e-9
SETTLED = 12e-9
START_LIMIT = 5e-3
START_AIM = 0.5e-3
# filter state window, also the margin of the model's start after the first pulses
STATE_WINDOW = 1e-9

# bank code for each rate at typical, where the band choice starts
RATES = {30: dict(a=0, band=5), 31: dict(a=1, band=2)}
# The band search starts at the band where this bench's own search from RATES
# ended at each corner on the blocks of commit a1c5765, which saves a pair of
# held runs. It still moves, and keeps the nearer of the bands it measured, when
# the bank has moved since.
FIRST_BAND = {"tt": {30: 4, 31: 2}, "slow": {30: 4, 31: 2}, "fast": {30: 5, 31: 3}}
STARTS = {}
STARTS_LOCK = threading.Lock()
CPU = {}
VMID = 0.55
BAND_STEP = 42e6

DRIVERS = cosim.DRIVERS

# The decks on the bench's longest path: the block runs and held runs of the
# calibration, the typical operating points, and the whole transistor step from
# the preset. They keep the bench's priority, and the rest run at bench.SIDE_NICE.
CRITICAL_DECKS = ("pump", "pfd", "boost", "filter", "varactor", "typical_op*", "free3[01]_[0-7][ab]", "free3[01]_lock*",
              "ratestep_preset*")


def level(name, value, vdd):
    """A control input through 1 kohm: 0 or 1, or (first level, [(time, level), ...]) with 100 ps edges."""
    if isinstance(value, tuple):
        first, steps = value
        points = [(0.0, first)]
        for when, state in steps:
            points += [(when, points[-1][1]), (when + 100e-12, state)]
        source = "pwl(" + " ".join(f"{t:.6e} {vdd if v else 0}" for t, v in points) + ")"
    else:
        source = f"{vdd if value else 0}"
    return f"V{name} {name}_src 0 {source}\nR{name} {name}_src {name} 1k\n"


def band_bits(band):
    return dict(b0=band & 1, b1=band >> 1 & 1, b2=band >> 2 & 1)


def wave_names(top):
    return (["ref", "div", top.oscillator, "supply", "vtune", "vcp", "ser", "up", "dn"]
            + (["clock"] if top is cosim.TRANSISTORS else []))


def body(run, rate, state, ref_delay, stop, enable, wave, changes=None, start=None, kick=cosim.KICKS[0],
         top=cosim.TRANSISTORS):
    vdd = run.vdd
    controls = dict(a=RATES[rate]["a"], **band_bits(RATES[rate]["band"]),
                    icp0=1, icp1=0, preset=0, bup=0, bdn=0, **{f"bst{k}": 0 for k in range(8)})
    controls.update(changes or {})
    text = [DRIVERS, top.text, "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vbench vbench 0 {vdd}"]
    text += [level(name, value, vdd) for name, value in controls.items()]

    # reference through 100 ohm and a two-inverter driver on the bench supply
    text.append(f"Vrefsrc ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 50p 50p 4.95n 10n)")
    text.append("Rref ref_src ref_in 100")
    text.append("Xrefdrv vbench 0 ref_in ref driver")

    # pump enable, late enough for the bias, regulator and oscillator to settle
    if enable:
        text.append(f"Ven en_src 0 pulse(0 {vdd} {ENABLE:.6e} 100p 100p 1 2)")
    else:
        text.append("Ven en_src 0 0")
    text.append("Ren en_src en 1k")

    text.append("Xdut vdd vss ref a b0 b1 b2 en preset icp0 icp1 bup bdn "
                f"bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 clkp clkn div early vtune vcp ser vreg {top.name}")
    text.append("Cclkp clkp 0 200f\nCclkn clkn 0 200f\nCearly early 0 5f")

    # filter preset, and on transistors the tank kick and the divider held at the typical solution
    text += cosim.initial_lines(state, kick, start)
    text.append(".option method=trap klu" if top.klu else ".option method=trap")
    text.append(f".tran 1p {stop:.6e} 0 {top.step:.1e}")
    probes = dict(ref="v(ref)", div="v(div)", tank="v(xdut.outp)-v(xdut.outn)", fghz="v(xdut.fghz)",
                  supply="i(vdd)", vtune="v(vtune)", vcp="v(vcp)", ser="v(ser)", up="v(xdut.up)", dn="v(xdut.dn)",
                  clock="v(xdut.pclk)")
    text.append(".control\nrun\n"
                f"wrdata {wave} " + " ".join(probes[name] for name in wave_names(top)) + "\n"
                "rusage time\n.endc")
    return "\n".join(text)


def waves(run, name, top=cosim.TRANSISTORS):
    names = wave_names(top)
    t, columns = bench.read_table(run.folder / f"{name}.dat", len(names))
    return dict(t=t, **dict(zip(names, columns)))


def typical_start(run, rate, state):
    """The operating start of a rate's transistor decks, from the same deck's operating point on typical models.

    The divider's nodes are held at this solution during each deck's own operating
    point (cosim.HELD), and the tank kick is centred on its vreg. The solution is
    the initial one of a 2 ps transient, so it takes the filter's .ic and the PFD
    flops' start in reset but neither kick nor hold. A plain op takes no .ic, and
    with the PFD's holding flops it found no solution: both flops have a set and a
    clear state at DC. It runs once a rate and corner.
    """
    with STARTS_LOCK:
        if rate in STARTS:
            return STARTS[rate]
        where = bench.typical(run)
        name = f"typical_op{rate}"
        values = run.folder / f"{name}.txt"
        deck = body(where, rate, state, 1e-9, 1e-9, False, "unused.dat")
        deck = deck[:deck.index(".tran")] + ".control\ntran 1p 2p\n.endc"
        output = bench.ngspice(run, name, where.deck("stophop operating point", deck))
        values.write_text(bench.initial_solution(output))
        STARTS[rate] = cosim.operating_start(values.read_text())
        return STARTS[rate]


def simulate(run, rate, name, title, state, ref_delay, stop, enable, changes=None, top=cosim.TRANSISTORS):
    """One transient, with the smaller tank kick when the larger finds no operating point.

    The behavioural deck has neither the tank nor the transistor divider, so it
    takes neither kick nor hold.
    """
    if top is not cosim.TRANSISTORS:
        deck = body(run, rate, state, ref_delay, stop, enable, f"{name}.dat", changes, top=top)
        output = bench.ngspice(run, name, run.deck(title, deck))
        CPU[name] = bench.analysis_seconds(output)
        return output
    start = typical_start(run, rate, state)
    for kick in cosim.KICKS:
        deck = body(run, rate, state, ref_delay, stop, enable, f"{name}.dat", changes, start, kick)
        try:
            output = bench.ngspice(run, name, run.deck(title, deck))
        except bench.SimulationError as error:
            if "operating point" not in str(error):
                raise
            last = error
            continue
        CPU[name] = bench.analysis_seconds(output)
        return output
    raise last


def free_run(run, rate, band, state, tag, top=cosim.TRANSISTORS):
    """Oscillator with the filter preset and the pump off: frequency, mean vtune and ser at the enable."""
    name = f"free{rate}_{tag}"
    stop = ENABLE + 11e-9
    simulate(run, rate, name, f"stophop free run N={rate}", state, 1e-9, stop, False, band_bits(band), top)
    w = waves(run, name, top)
    return dict(
        frequency=cosim.mean_frequency(w, SETTLED, stop),
        vtune=lock.window_mean(w["t"], w["vtune"], SETTLED, stop),
        ser=lock.window_mean(w["t"], w["ser"], ENABLE - 5e-9, ENABLE + 5e-9),
        state=state,
        waves=w,
    )


def calibrate(run, rate, log):
    """Band, and a preset within 5 mV of lock from the same run's tuning curve, with its held run.

    The band is the one whose frequency at vmid is nearest the target, as the band
    search picks it. The tank's start-up charge lifts vtune and vcp by several mV for
    some tens of ns, and that decays into C1 through R1. Only ser holds the loop's
    frequency for long, so the curve is taken against the mean vtune of each held
    run, and ser at the enable is brought to the lock voltage that the curve gives.
    """
    target = rate * REFERENCE
    band = FIRST_BAND.get(run.corner, {}).get(rate, RATES[rate]["band"])

    # tuning curve near the window centre, in the band nearest the target
    # The two held runs of a band are independent, so they run side by side.
    visited = {}
    for search in range(4):
        points = []
        with ThreadPoolExecutor(max_workers=2) as pair:
            runs = [pair.submit(free_run, run, rate, band, dict(vcp=vtune, ser=vtune, vtune=vtune), f"{band}{tag}")
                    for tag, vtune in (("a", 0.50), ("b", 0.60))]
            found = [future.result() for future in runs]
        for held in found:
            points.append((held["vtune"], held["frequency"]))
            log.append(f"N={rate} band={band} vtune={held['vtune']:.4f} f={held['frequency'] / 1e9:.5f} GHz")
        (v0, f0), (v1, f1) = points
        centre = f0 + (VMID - v0) * (f1 - f0) / (v1 - v0)
        visited[band] = (abs(centre - target), points, held)
        move = round((centre - target) / BAND_STEP)
        following = min(7, max(0, band + move))
        if move == 0 or following in visited:
            break
        band = following
    else:
        raise lock.MeasurementError(f"N={rate}: no band puts {target / 1e9} GHz near vmid")

    # Two bands can straddle the target by almost half a step each, and the move
    # from either points at the other, so we keep the nearer of those measured.
    band = min(visited, key=lambda code: visited[code][0])
    _, points, held = visited[band]

    # ser at the enable onto the lock voltage
    for attempt in range(3):
        vlock = lock.lock_voltage(points, target)
        if not 0.30 <= vlock <= 0.80:
            raise lock.MeasurementError(f"N={rate}: lock voltage {vlock:.3f} V is outside the tuning window")
        preset = vlock - (held["ser"] - held["state"]["ser"])
        held = free_run(run, rate, band, dict(vcp=preset, ser=preset, vtune=preset), f"lock{attempt}")
        points.append((held["vtune"], held["frequency"]))
        vlock = lock.lock_voltage(points, target)
        offset = vlock - held["ser"]
        log.append(f"N={rate} preset={preset:.4f} vtune={held['vtune']:.4f} f={held['frequency'] / 1e9:.5f} GHz "
                   f"ser={held['ser']:.4f} vlock={vlock:.4f} offset={offset * 1e3:.2f} mV")
        if abs(offset) <= START_AIM:
            break
    if abs(offset) > START_LIMIT:
        raise lock.MeasurementError(f"N={rate}: preset still {offset * 1e3:.1f} mV from lock after three tries")
    w = held["waves"]
    delay = fit.divider_delay(w["t"], w["tank"], w["clock"], w["div"], run.vdd)
    return dict(band=band, state=held["state"], vlock=vlock, offset=offset, waves=w, target=target,
                points=points, divider_delay_s=delay)


def reference_delay(run, w, error):
    """Pulse delay that puts the first ref edge after the enable `error` seconds after div.

    A positive error thus starts the loop with div early, a negative phase error.
    """
    div = edges.crossings(w["t"], w["div"], run.vdd / 2, "rise")
    ref = edges.crossings(w["t"], w["ref"], run.vdd / 2, "rise")
    path = ref[0] - 1e-9
    anchor = div[div > ENABLE][0]
    delay = (anchor + error - path) % 10e-9
    if delay < 0.5e-9:
        delay += 10e-9
    return anchor, delay


def calibrate_rate(run, rate):
    log = []
    try:
        return calibrate(run, rate, log)
    finally:
        (run.folder / f"calibrate{rate}.txt").write_text("\n".join(log) + "\n")


def closed_run(run, rate, start, name, cycles, top=cosim.TRANSISTORS):
    """Closed loop from the calibrated preset: phase errors, frequency, power and the state at the enable."""
    target = rate * REFERENCE
    anchor, delay = reference_delay(run, start["waves"], PRESET_ERROR)
    stop = anchor + cycles * 10e-9 + 1e-9
    simulate(run, rate, name, f"stophop loop N={rate}", start["state"], delay, stop, True, band_bits(start["band"]),
             top)

    w = waves(run, name, top)
    ref = edges.crossings(w["t"], w["ref"], run.vdd / 2, "rise")
    div = edges.crossings(w["t"], w["div"], run.vdd / 2, "rise")
    times, errors = lock.phase_errors(ref, div, after=ENABLE)
    last = times[-1]
    result = dict(
        preset_ps=errors[0] * 1e12,
        freq_error_ppm=lock.ppm(cosim.mean_frequency(w, last - 100e-9, last), target),
        power_mw=lock.mean_power_mw(w["t"], w["supply"], run.vdd, last - 100e-9, last),
        band=start["band"],
        cpu_s=CPU[name],
    )
    with open(run.folder / f"phase_{name}.csv", "w") as out:
        out.write("time_s,phase_error_s\n")
        out.writelines(f"{t:.6e},{e:.6e}\n" for t, e in zip(times, errors))
    enable = filter_state(w, ENABLE)
    initial = filter_state(w, times[0] - 1 / REFERENCE)

    # model start, once the first compared cycle's pump pulses have ended
    start_after = pulses_end(w["t"], w["up"], w["dn"], times[0], run.vdd) - times[0] + STATE_WINDOW / 2
    after_first = filter_state(w, times[0] + start_after)
    return dict(result, times=times, errors=errors, enable=enable, initial=initial, after_first=after_first,
                start_after_s=start_after, waves=w, div_edges=div)


def transistor_check(run, rate, start):
    """Ten reference cycles on transistors alone from the calibrated preset: count, correction and power."""
    result = closed_run(run, rate, start, f"check{rate}", CHECK_CYCLES)
    w = result.pop("waves")
    tank = edges.crossings(w["t"], w["tank"], 0.0, "rise")
    div = result.pop("div_edges")
    div = div[(div > ENABLE) & (div < tank[-1])]
    counts = lock.cycle_counts(tank, div)
    return dict(result,
                count_error=int(np.max(np.abs(counts - rate))),
                correction_ratio=lock.settle_ratio(result["errors"], PRESET_ERROR, last=1),
                start_offset_mv=start["offset"] * 1e3)


def behavioural_top(blocks, calibrations, span=0.05):
    """The behavioural oscillator and divider on the calibrated bands' curves, as the model takes them."""
    curves = {start["band"]: list(zip(*lock.tuning_near_lock(start["points"], start["vlock"], start["target"], span)))
              for start in calibrations}
    return cosim.behavioural(curves, calibrations[0]["divider_delay_s"], blocks["filter"]["varactor"])


def settling_run(run, rate, calibration, blocks, transistors=False):
    """The settling run, with the behavioural oscillator and divider started at the lock voltage.

    With transistors set, it is the whole transistor loop from the calibrated preset.
    """
    if transistors:
        top, start = cosim.TRANSISTORS, calibration
    else:
        top = behavioural_top(blocks.result(), [calibration])
        vlock = calibration["vlock"]
        state = dict(vcp=vlock, ser=vlock, vtune=vlock)
        held = free_run(run, rate, calibration["band"], state, "behave", top)
        start = dict(calibration, state=state, waves=held["waves"])
    result = closed_run(run, rate, start, f"settle{rate}", CYCLES, top)
    result.pop("waves")
    result.pop("div_edges")
    offset, slope = lock.static_offset(result["times"], result["errors"])
    return dict(result,
                settle_ratio=lock.settle_ratio(result["errors"], PRESET_ERROR),
                static_offset_ps=offset * 1e12,
                static_slope_ps_per_100ns=slope * 1e12 * 100e-9)


def filter_state(w, moment):
    """vcp, ser and vtune averaged over the 1 ns around a moment.

    The varactors put about 50 mV of the tank's swing on vtune, so a single sample
    of it is no state. 1 ns holds three whole cycles at 3.0 GHz and 3.1 at 3.1 GHz.
    """
    return {node: lock.window_mean(w["t"], w[node], moment - STATE_WINDOW / 2, moment + STATE_WINDOW / 2)
            for node in ("vcp", "ser", "vtune")}


def pulses_end(t, up, dn, edge, vdd, period=1 / REFERENCE):
    """Time at which up and dn are both low again after the PFD event of a ref edge.

    The event is looked for from half a period before the edge to half a period
    after it, and both outputs must be low at either end of that span.
    """
    t, up, dn = (np.asarray(x, dtype=float) for x in (t, up, dn))
    if t.ndim != 1 or t.size < 2 or up.shape != t.shape or dn.shape != t.shape:
        raise lock.MeasurementError("up, dn and time differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise lock.MeasurementError("up, dn or time is not finite")
    if np.any(np.diff(t) < 0):
        raise lock.MeasurementError("time runs backwards")
    inside = np.nonzero((t >= edge - period / 2) & (t <= edge + period / 2))[0]
    if inside.size < 3:
        raise lock.MeasurementError(f"the run holds no samples around the edge at {edge * 1e9:.3f} ns")
    either = np.maximum(up, dn)[inside]
    high = np.nonzero(either >= vdd / 2)[0]
    if high.size == 0:
        raise lock.MeasurementError(f"no pump pulse around the edge at {edge * 1e9:.3f} ns")
    if high[0] == 0 or high[-1] == either.size - 1:
        raise lock.MeasurementError(f"a pump pulse runs past half a period from the edge at {edge * 1e9:.3f} ns")
    a, b = inside[high[-1]], inside[high[-1] + 1]
    level = np.maximum(up, dn)
    return float(t[a] + (vdd / 2 - level[a]) * (t[b] - t[a]) / (level[b] - level[a]))


def block_measurements(run):
    """Pump currents, PFD widths, filter values and boost currents for the model, from stophop.fit's block runs."""
    vmid, grid, up, down = fit.pump_table(run)
    up_width, dn_width = fit.pfd_widths(run, vmid, grid, up, down)
    values = fit.filter_table(run, vmid)
    codes, boost = fit.boost_table(run)
    return dict(vmid=vmid, pump_vcp=grid, pump_up=up, pump_dn=down, up_width_s=up_width, dn_width_s=dn_width,
                filter=values, boost_codes=codes, boost=boost)


def model_params(blocks, calibrations, span=0.05):
    """Model parameters from the block runs and the held runs of each calibrated band.

    Each band's curve covers its lock voltage ± span. The divider delay is the one
    measured in the first calibration's held run.
    """
    bands = {start["band"]: lock.tuning_near_lock(start["points"], start["vlock"], start["target"], span)
             for start in calibrations}
    measured = fit.Measured(**blocks, divider_delay_s=calibrations[0]["divider_delay_s"], bands=bands)
    return fit.params(measured)


def model_phase(params, rate, start, result):
    """Model phase errors from the run's second compared cycle on, started from the run's own state after the first.

    The first PFD edges after the enable also turn the pump on, and the transistor
    pump moves vcp in that cycle by more than its phase error gives: in the ten
    whole-transistor cycles at tt it took the 6.6 mV that the tank's start-up had
    left on vcp above ser with it, which the model kept as charge and so ran
    about 1.2 MHz fast (the note Model against the whole transistor loop). The
    model therefore starts once that cycle's up and dn pulses have ended, half the
    state window later, with the run's filter state there, and its first edge is
    the run's second. At ss, bcs and -40 C the pulses end up to 1.2 ns after the
    ref edge, past the fixed 1 ns start that came before.
    """
    from stophop import model

    times, errors = result["times"], result["errors"]
    if times.size < 3:
        raise lock.MeasurementError(f"the run holds {times.size} compared cycles, too few for the model")
    after = result["start_after_s"]
    if not 0 < after < 1 / REFERENCE / 2:
        raise lock.MeasurementError(f"model start {after * 1e9:.3f} ns after the first edge")
    loop = model.Loop(params, n=rate, band=start["band"], phase_error_s=float(errors[1]) - after,
                      **result["after_first"])
    loop.ref_offset_s = -after
    loop.run_cycles(times.size)
    modelled = np.array([cycle.phase_error_s for cycle in loop.records[:times.size - 1]])
    if modelled.size != times.size - 1:
        raise lock.MeasurementError(f"model gave {modelled.size} cycles for {times.size - 1}")
    return modelled


def step_setup(blocks, calibrations):
    """The model, the behavioural top and the trimmed codes of the rate step, shared by both of its runs.

    Both bands' curves span the two lock voltages, because the bank switch starts the
    new band at the old voltage.
    """
    blocks = blocks.result()
    starts = [calibrations[rate] for rate in RATES]
    span = abs(starts[0]["vlock"] - starts[1]["vlock"]) + 0.05
    params = model_params(blocks, starts, span)
    top = behavioural_top(blocks, starts, span)
    bands = {rate: calibrations[rate]["band"] for rate in RATES}
    trimmed = trim.trim(params, bands, trim.seed_codes(params, bands))
    note = f"model trim: codes {trimmed.codes}, converged {trimmed.converged}, fallback {trimmed.fallback}"
    return dict(params=params, top=top, bands=bands, trimmed=trimmed, note=note)


def rate_step(run, calibrations, setup, log):
    """rate_step_pct of the behavioural step with the logic in the deck, at the model's trimmed codes, over 500 ns.

    The filter starts at the lock voltage itself, because that deck has no tank
    start-up charge, and the model has no bank transient, as the deck has none. The
    step starts as the preset step does (stophop.cosim.preset_step), with the
    reference phase from a held run of the same behavioural top.
    """
    setup = setup.result()
    params, top, bands, trimmed = setup["params"], setup["top"], setup["bands"], setup["trimmed"]
    log.append(setup["note"])

    # the filter at the lock voltage, and the reference phase from a held run of this top
    held = {rate: dict(calibration, state={node: calibration["vlock"] for node in ("vcp", "ser", "vtune")})
            for rate, calibration in calibrations.items()}
    start = free_run(run, 30, bands[30], held[30]["state"], "step_behave", top)
    _, delay = reference_delay(run, start["waves"], 0.0)
    result = cosim.preset_step(run, held, trimmed.up.code, params, delay, ENABLE, code_down=trimmed.down.code,
                               name="ratestep", log=log, top=top, after=cosim.AFTER)
    CPU["ratestep"] = result["cpu_s"]
    return result["rate_step_pct"]


def step_code(trimmed, direction):
    """The boost code that a step of this direction fires: BOOST_UP up, BOOST_DN back."""
    return int(trimmed.up.code if cosim.step_rates(direction)[1] == 31 else trimmed.down.code)


def step_model(run, calibrations, params, bands, code, direction, log):
    """The model's parameters for a whole transistor step: its bank switch's transient and the boost's turn-on.

    The boost's turn-on is measured at the step's code, with the first pulses held
    at the first rate's lock voltage and the second at the other's. CI's steps leave
    the turn-on to the pump bench's own row, and their model runs each pulse at the
    code's DC current, which moved rate_step_pct by about one point (the attempt
    record Rate-step agreement, attempt 5).
    """
    first, second = cosim.step_rates(direction)
    magnitude = abs(code)
    if magnitude:
        settled = {1: float(np.interp(magnitude, params.boost_codes, params.boost_up_ser)),
                   -1: float(np.interp(magnitude, params.boost_codes, params.boost_dn_ser))}
        rise = bankstep.measure_rise(run, calibrations[first]["vlock"], magnitude, settled,
                                     name="boostpulse" if direction == "up" else f"boostpulse_{direction}",
                                     end=calibrations[second]["vlock"])
        params = dataclasses.replace(params, boost_rise=rise)
        log.append(f"boost turn-on measured at code {magnitude}, first pulses at {calibrations[first]['vlock']:.4f} V "
                   f"and second pulses at {calibrations[second]['vlock']:.4f} V")
    return dataclasses.replace(params, bank_step=bank_switch(run, calibrations, bands, log, direction)["bank_step"])


def model_settling(params, bands, code, direction):
    """The model's own settling within 100 kHz after a step, from lock at the first rate, at the step's code."""
    first, second = cosim.step_rates(direction)
    step = trim.rate_step(trim.locked(params, first, bands[first]), second, bands[second], code)
    if not np.isfinite(step.settle_s):
        raise lock.MeasurementError(f"the model's step {direction} does not settle within "
                                    f"{trim.STEP_CYCLES} reference cycles")
    return step.settle_s


def whole_steps(run, calibrations, setup, log):
    """rate_step_pct of the whole transistor steps up and back, from each rate's calibrated preset, over 500 ns.

    Each step starts as its first rate's held run did (stophop.cosim.preset_step),
    and its model takes that step's own bank switch transient and the boost's
    turn-on measured at this corner. Both steps run side by side, and each one's
    model parameters are measured while its deck runs, one direction at a time.
    Returns each direction's rate_step_pct and the model's own settling time in
    seconds.
    """
    setup = setup.result()
    params, bands, trimmed = setup["params"], setup["bands"], setup["trimmed"]
    log.append(setup["note"])
    measuring = threading.Lock()

    def measured(code, direction, log):
        with measuring:
            return step_model(run, calibrations, params, bands, code, direction, log)

    def one(direction, log):
        first = cosim.step_rates(direction)[0]
        code = step_code(trimmed, direction)
        _, delay = reference_delay(run, calibrations[first]["waves"], 0.0)
        name = "ratestep_transistors" if direction == "up" else "ratestep_back_transistors"
        with ThreadPoolExecutor(max_workers=1) as side:
            stepped = side.submit(measured, code, direction, log)
            result = cosim.preset_step(run, calibrations, trimmed.up.code, stepped, delay, ENABLE,
                                       code_down=trimmed.down.code,
                                       start=typical_start(run, first, calibrations[first]["state"]),
                                       name=name, log=log, after=cosim.AFTER, direction=direction)
            settle = model_settling(stepped.result(), bands, code, direction)
        CPU[name] = result["cpu_s"]
        log.append(f"model settling {direction}: {settle * 1e6:.3f} us at code {code}")
        return dict(pct=result["rate_step_pct"], settle_s=settle)

    logs = {direction: [] for direction in cosim.DIRECTIONS}
    with ThreadPoolExecutor(max_workers=2) as pair:
        runs = {direction: pair.submit(one, direction, logs[direction]) for direction in cosim.DIRECTIONS}
        try:
            return {direction: future.result() for direction, future in runs.items()}
        finally:
            for direction in cosim.DIRECTIONS:
                log += logs[direction]


# bankstep.measure writes one data file name, so its decks run one at a time
BANK_STEP_LOCK = threading.Lock()


def bank_switch(run, calibrations, bands, log, direction="up"):
    """The oscillator's transient at a step's bank switch, at the first rate's lock voltage, at this corner."""
    first, second = cosim.step_rates(direction)
    vlock = calibrations[first]["vlock"]
    with BANK_STEP_LOCK:
        bank = bankstep.measure(run, vlock, bands[first], bands[second],
                                name="bankstep" if direction == "up" else f"bankstep_{direction}")
    log.append(f"bank switch {bands[first]} to {bands[second]} at {vlock:.4f} V: "
               f"{bank['before_hz'] / 1e9:.4f} to {bank['settled_hz'] / 1e9:.4f} GHz, largest offset "
               f"{np.max(np.abs(bank['bank_step'][1])) / 1e6:.1f} MHz")
    return bank


def preset_rate_step(run, calibrations, setup, log, direction="up"):
    """rate_step_pct of a whole transistor step from its first rate's calibrated preset, over 200 ns from the write.

    The deck starts as that calibration's held run did, with the reference phase
    that puts the first edge after the enable onto the divided edge, and the logic
    warm-started by a burst of clock edges before the first reference edge
    (stophop.cosim.preset_step), so no run to the enable comes first. The model
    takes the bank switch's transient from the bank-switch bench, run beside the
    step, and each boost pulse at the code's DC current.
    """
    setup = setup.result()
    params, bands, trimmed = setup["params"], setup["bands"], setup["trimmed"]
    first = cosim.step_rates(direction)[0]
    name = "ratestep_preset" if direction == "up" else f"ratestep_preset_{direction}"
    _, delay = reference_delay(run, calibrations[first]["waves"], 0.0)
    with ThreadPoolExecutor(max_workers=1) as side:
        bank = side.submit(bank_switch, run, calibrations, bands, log, direction)
        stepped = side.submit(lambda: dataclasses.replace(params, bank_step=bank.result()["bank_step"]))
        result = cosim.preset_step(run, calibrations, trimmed.up.code, stepped, delay, ENABLE,
                                   code_down=trimmed.down.code,
                                   start=typical_start(run, first, calibrations[first]["state"]),
                                   name=name, log=log, direction=direction)
    CPU[name] = result["cpu_s"]
    return result["rate_step_pct"]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(transistors=False, description=__doc__):
    run = dataclasses.replace(bench.context(CELLS, description=description), critical=CRITICAL_DECKS)
    wall = time.time()
    failures = []
    step_log = []

    # Both calibrations and the block runs start together. Then the transistor checks,
    # the behavioural settling runs and the rate step, which need the block runs.
    # In CI the whole transistor step from the calibrated preset runs beside them.
    preset_log = []
    with ThreadPoolExecutor(max_workers=7) as pool:
        blocks = pool.submit(block_measurements, run)
        calibrations = dict(zip(RATES, pool.map(lambda rate: calibrate_rate(run, rate), RATES)))
        calibrated = time.time() - wall
        setup = pool.submit(step_setup, blocks, calibrations)
        checks = {rate: pool.submit(transistor_check, run, rate, calibrations[rate]) for rate in RATES}
        if transistors:
            preset = None
            step = pool.submit(whole_steps, run, calibrations, setup, step_log)
        else:
            preset = pool.submit(preset_rate_step, run, calibrations, setup, preset_log)
            step = pool.submit(rate_step, run, calibrations, setup, step_log)
        settles = {rate: pool.submit(settling_run, run, rate, calibrations[rate], blocks, transistors)
                   for rate in RATES}
        checks = {rate: future.result() for rate, future in checks.items()}
        settles = {rate: future.result() for rate, future in settles.items()}

    # A failed rate step or model run is reported after the lock figures, which
    # stand on their own, and the bench still exits non-zero.
    steps = {}
    for kind, future in (("rate step", step), ("rate step from the preset", preset)):
        if future is None:
            continue
        try:
            steps[kind] = future.result()
        except Exception as error:
            failures.append(f"{kind}: {type(error).__name__}: {error}")

    # model from each settling run's and each check's own start
    for kind, runs in (("settle", settles), ("check", checks)):
        for rate, result in runs.items():
            try:
                params = model_params(blocks.result(), [calibrations[rate]])
                modelled = model_phase(params, rate, calibrations[rate], result)
                result["phase_step_pct"], result["worst_cycle"] = lock.phase_agreement(
                    result["errors"][1:], modelled, PRESET_ERROR)
            except Exception as error:
                failures.append(f"model at N={rate} ({kind}): {type(error).__name__}: {error}")
                continue
            with open(run.folder / f"model_{kind}{rate}.csv", "w") as out:
                out.write(f"time_s,{kind}_run_s,model_s\n")
                out.writelines(f"{t:.6e},{e:.6e},{m:.6e}\n"
                               for t, e, m in zip(result["times"][1:], result["errors"][1:], modelled))

    # figures and run record
    # ngspice's analysis time follows the wall clock on a loaded machine, so the
    # children's CPU from the kernel is recorded beside it, not subtracted from it.
    total = children_cpu()
    record = [f"wall {time.time() - wall:.0f} s, calibrations done after {calibrated:.0f} s",
              f"cpu of every child process {total:.0f} s, block runs and operating points included",
              "ngspice analysis time of each run:"]
    record += [f"{name}: {seconds:.0f} s" for name, seconds in sorted(CPU.items())]
    record += step_log + preset_log
    for kind, runs in (("transistor check", checks), ("settling", settles)):
        for rate, result in runs.items():
            record.append(f"{kind} N={rate} " + " ".join(f"{key}={value:.4g}" for key, value in result.items()
                                                          if isinstance(value, (int, float))))
            for moment in ("enable", "initial", "after_first"):
                record.append(f"{kind} N={rate} {moment} "
                              + " ".join(f"{k}={v:.5f}" for k, v in result[moment].items()))
    (run.folder / "loop.txt").write_text("\n".join(record) + "\n")

    # settling runs
    print(f"settle_ratio = {max(f['settle_ratio'] for f in settles.values()):.4f}")
    print(f"freq_error_ppm = {max(abs(f['freq_error_ppm']) for f in settles.values()):.2f}")
    print(f"preset_error_ps = {min(abs(f['preset_ps']) for f in settles.values()):.2f}")
    for rate, f in settles.items():
        print(f"settle_ratio_n{rate} = {f['settle_ratio']:.4f}")
        print(f"freq_error_ppm_n{rate} = {f['freq_error_ppm']:.2f}")
        print(f"band_n{rate} = {f['band']}")
        print(f"static_offset_ps = {f['static_offset_ps']:.2f}")
        print(f"static_slope_ps_per_100ns = {f['static_slope_ps_per_100ns']:.3f}")
        # the model against the settling run and against the ten whole-transistor cycles
        agreements = [runs[rate]["phase_step_pct"] for runs in (settles, checks) if "phase_step_pct" in runs[rate]]
        if len(agreements) == 2:
            print(f"phase_step_settle_pct_n{rate} = {agreements[0]:.2f}")
            print(f"phase_step_check_pct_n{rate} = {agreements[1]:.2f}")
            print(f"phase_step_pct = {max(agreements):.2f}")

    # ten cycles on transistors
    print(f"power_mw = {checks[31]['power_mw']:.3f}")
    print(f"start_offset_mv = {max(abs(f['start_offset_mv']) for f in checks.values()):.3f}")
    print(f"count_error = {max(f['count_error'] for f in checks.values())}")
    print(f"correction_ratio = {max(f['correction_ratio'] for f in checks.values()):.4f}")
    for rate, f in checks.items():
        print(f"correction_ratio_n{rate} = {f['correction_ratio']:.4f}")
        print(f"check_freq_error_ppm_n{rate} = {f['freq_error_ppm']:.2f}")

    # rate step: in CI the 500 ns step on the settling run's blocks and the 200 ns whole transistor
    # step from the preset, in make loop-transistors the 500 ns whole transistor steps up and back
    if transistors and "rate step" in steps:
        whole = steps["rate step"]
        print(f"rate_step_transistors_pct = {whole['up']['pct']:.2f}")
        print(f"rate_step_back_transistors_pct = {whole['back']['pct']:.2f}")
        print(f"model_settle_up_us = {whole['up']['settle_s'] * 1e6:.3f}")
        print(f"model_settle_back_us = {whole['back']['settle_s'] * 1e6:.3f}")
        print(f"rate_step_pct = {max(whole['up']['pct'], whole['back']['pct']):.2f}")
    elif not transistors:
        if "rate step" in steps:
            print(f"rate_step_blocks_pct = {steps['rate step']:.2f}")
        if "rate step from the preset" in steps:
            print(f"rate_step_preset_pct = {steps['rate step from the preset']:.2f}")
        if len(steps) == 2:
            print(f"rate_step_pct = {max(steps.values()):.2f}")
    print(f"cpu_s = {total:.0f}")
    print(f"wall_s = {time.time() - wall:.0f}")
    if failures:
        raise bench.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, fit.FitError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
