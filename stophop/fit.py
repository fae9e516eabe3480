"""Block measurements on the corner's own netlist that give the loop model its parameters."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stophop import bench, edges

WORKERS = 4
REFERENCE = 100e6
BANDS = tuple(range(8))
RATES = (30, 31)

# tuning curves
# Kvco and the lock voltage come from the window's points alone. A large phase
# error drives vcp and vtune far beyond the window, so the pump table and the
# chosen bands' curves go on at the window's own spacing to RAIL_MARGIN_V from
# either rail, and the model's loop never holds or extends a table where it runs.
VTUNE = tuple(round(0.30 + 0.05 * k, 2) for k in range(11))
RAIL_MARGIN_V = 0.05
FIRST_RISE = 6
CYCLES = 20
# The 26th rising crossing comes by 9 ns in every band at every corner.
TUNE_STOP = 10e-9
TUNE_STEP = 5.5e-12
MIN_SWING = 0.1

# pump and boost
# The table has the window's 25 mV step from rail to rail, picked from a 5 mV
# sweep that also holds each rail's end.
PUMP_VCP = (0.30, 0.80, 0.025)
PUMP_SWEEP_STEP = 0.005
ICP_CODES = (0, 1, 2, 3)
BOOST_CODES = tuple(range(256))
BOOST_BITS = 8
BOOST_VOLTS = 0.55
BOOST_CHECKS = (85, 170, 255)
BOOST_TOLERANCE_LSB = 0.25

# phase detector
# From the second reference edge on, the widths repeat within 0.01 ps, so the
# run ends half a period after that edge.
PFD_CYCLES = 2
PFD_STEP = 2e-12
# the deck's pump code, the idle window and lead before the last edge, and the
# least time after it for the pulses' charge
PFD_ICP_CODE = 1
PFD_IDLE_S = 1e-9
PFD_LEAD_S = 0.5e-9
PFD_TAIL_S = 2.5e-9

# divider
DIVIDER_BAND = 4
DIVIDER_VTUNE = 0.55
DIVIDER_STOP = 26e-9
DIVIDER_STEP = 5e-12

# filter
FILTER_OFFSET = 0.025
FILTER_HZ = 1e6

DRIVER = """
.subckt fit_driver vdd vss in out
XMN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u $ first stage, light load on the source
XMP1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u $ first stage
XMN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u $ drives the input stage
XMP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u $ drives the input stage
.ends fit_driver
"""

CHIP_SUPPLIES = """
Vdd vdd 0 {vdd}
Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias
Xldo vdd 0 vref iref_ldo vreg ldo
"""

TANK_LOADS = """
Xpre vdd 0 outp outn mc iref_div pclk prescaler
Xbuf vdd 0 outp outn iref_buf clkp clkn outbuf
Cclkp clkp 0 200f
Cclkn clkn 0 200f
"""


class FitError(RuntimeError):
    pass


def level(name, value, vdd):
    """A logic level through 1 kohm, as a control block drives it."""
    return f"V{name} {name}_src 0 {vdd if value else 0}\nR{name} {name}_src {name} 1k\n"


def band_levels(band, vdd):
    return "".join(level(f"b{k}", band >> k & 1, vdd) for k in range(3))


# The prescaler's and counter's latches are held at the typical solution
# rather than guided there, as in the loop decks.
HELD = bench.DIVIDER


def node_hints(text, held=()):
    """.nodeset lines from the node voltages that ngspice's `print all` wrote, and .ic lines for the held ones."""
    hints, holds = [], []
    for name, voltage in bench.operating_voltages(text).items():
        (holds if name.startswith(held) else hints).append(f"v({name})={voltage:.5g}")
    return [(first if k == 0 else "+ ") + " ".join(terms[k:k + 8])
            for first, terms in ((".nodeset ", hints), (".ic ", holds)) for k in range(0, len(terms), 8)]


def simulate(run, name, build):
    """Run the deck that build(run) writes, retried from a typical operating point if its own fails."""
    try:
        return bench.ngspice(run, name, build(run))
    except bench.SimulationError as error:
        if "operating point" not in str(error):
            raise
    return simulate_held(run, name, build)


def simulate_held(run, name, build):
    """Run the deck that build(run) writes from the same deck's operating point on typical models.

    At the fast corner the divider's operating point does not converge from the
    default start. This takes the typical solution as a .nodeset, and holds the
    divider's nodes at it until the first time step.
    """
    text = build(bench.typical(run))
    values = run.folder / f"{name}_typical_op.txt"
    text = text[:text.index(".control")] + f".control\nop\nprint all > {values.name}\n.endc\n.end\n"
    bench.ngspice(run, f"{name}_typical_op", text)
    if not values.is_file():
        raise bench.SimulationError(f"{name}: no typical operating point in {values.name}")
    hints = "\n".join(node_hints(values.read_text(), HELD))
    text = build(run)
    return bench.ngspice(run, name, text.replace(".control", hints + "\n.control", 1))


# tuning curves

def tuning_deck(run, band, points=VTUNE, name=None):
    name = name or f"tune{band}"
    lines = [CHIP_SUPPLIES, band_levels(band, run.vdd)]
    lines.append(f"Vtune vtune 0 {points[0]:.6g}")
    lines.append("Xvco vreg 0 vtune vvar b0 b1 b2 iref_vco outp outn vco")
    lines.append("Xcoil outp outn vreg coil")
    lines.append(level("mc", 0, run.vdd) + TANK_LOADS)
    lines.append("Cpclk pclk 0 10f")
    lines.append("* start-up kick across the tank, 100 ps of 6 mA")
    lines.append("Ikick outp outn pwl(0 0 10p 6m 110p 6m 120p 0)")
    lines.append(".option method=trap")
    control = [".control"]
    for k, vtune in enumerate(points):
        control.append(f"alter vtune dc = {vtune:.6g}")
        control.append(f"tran {TUNE_STEP:.3e} {TUNE_STOP:.3e} 0 {TUNE_STEP:.3e}")
        control.append(f"wrdata {name}_{k}.dat v(outp)-v(outn)")
    control.append(".endc")
    return run.deck(f"* fit: vco band {band} tuning curve", "\n".join(lines + control))


def tank_frequency(time, tank):
    """Frequency over CYCLES rising crossings from the FIRST_RISE-th, refusing a tank that has not started."""
    rises = edges.crossings(time, tank, 0.0, "rise")
    if rises.size < FIRST_RISE + CYCLES:
        raise FitError(f"{rises.size} rising crossings, need {FIRST_RISE + CYCLES}")
    start, stop = rises[FIRST_RISE - 1], rises[FIRST_RISE - 1 + CYCLES]
    swing = float(np.max(tank[time >= start]))
    if swing < MIN_SWING:
        raise FitError(f"tank swing {swing:.3f} V, the oscillator has not started")
    return CYCLES / (stop - start)


def rail_points(vdd, window, step, margin=RAIL_MARGIN_V):
    """Points on the window's spacing from margin above ground to margin below vdd, the window's own included.

    Where a rail's end falls between two steps, the end itself is added.
    """
    start, stop = window[0], window[-1]
    low, high = margin, vdd - margin
    below = math.ceil((low - start) / step - 1e-6)
    above = math.floor((high - start) / step + 1e-6)
    if start + below * step > start or start + above * step < stop:
        raise FitError(f"vdd {vdd} V leaves no room around the window {start} to {stop} V")
    points = [round(start + k * step, 4) for k in range(below, above + 1)]
    if points[0] - low > 1e-3:
        points.insert(0, round(low, 4))
    if high - points[-1] > 1e-3:
        points.append(round(high, 4))
    return tuple(points)


def curve_points(run, band, points, name):
    simulate(run, name, lambda target: tuning_deck(target, band, points, name))
    frequencies = []
    for k in range(len(points)):
        time, (tank,) = bench.read_table(run.folder / f"{name}_{k}.dat", 1)
        frequencies.append(tank_frequency(*unique_times(time, tank)))
    curve = np.array(frequencies)
    if np.any(np.diff(curve) <= 0):
        raise FitError(f"band {band}: frequency does not rise with vtune in {name}")
    return np.array(points, dtype=float), curve


def tuning_curve(run, band):
    """The band's curve over the window, from which Kvco and the lock voltage are read."""
    return curve_points(run, band, VTUNE, f"tune{band}")


def rail_curve(run, band):
    """The band's curve outside the window, out to RAIL_MARGIN_V from either rail."""
    points = tuple(v for v in rail_points(run.vdd, VTUNE, VTUNE[1] - VTUNE[0]) if not VTUNE[0] <= v <= VTUNE[-1])
    return curve_points(run, band, points, f"tune{band}rails")


def joined_curve(band, *parts):
    """One table from parts of a band's curve, checked to rise with vtune over the whole range."""
    vtune = np.concatenate([np.asarray(part[0], dtype=float) for part in parts])
    frequency = np.concatenate([np.asarray(part[1], dtype=float) for part in parts])
    if vtune.size != frequency.size or not np.all(np.isfinite(frequency)):
        raise FitError(f"band {band}: the curve's parts are garbled")
    order = np.argsort(vtune)
    vtune, frequency = vtune[order], frequency[order]
    if np.any(np.diff(vtune) <= 0):
        raise FitError(f"band {band}: a vtune point is measured twice")
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"band {band}: frequency does not rise with vtune across the window's ends")
    return vtune, frequency


def vmid_frequency(run, band, vmid):
    """The band's frequency with vtune at vmid, where the search counts."""
    name = f"tunemid{band}"
    simulate(run, name, lambda target: tuning_deck(target, band, (vmid,), name))
    time, (tank,) = bench.read_table(run.folder / f"{name}_0.dat", 1)
    return tank_frequency(*unique_times(time, tank))


def nearest_bands(at_vmid, rates=RATES, reference=REFERENCE):
    """Each rate's band as the search picks it: the band nearest N times the reference at vmid."""
    if not at_vmid or not all(math.isfinite(value) and value > 0 for value in at_vmid.values()):
        raise FitError(f"band frequencies at vmid missing or not positive: {at_vmid}")
    return {n: min(at_vmid, key=lambda band: abs(at_vmid[band] - n * reference)) for n in rates}


def unique_times(time, *waves):
    """Drop the earlier of two samples written at one time point (ngspice repeats breakpoints)."""
    time = np.asarray(time, dtype=float)
    keep = np.append(np.diff(time) > 0, True)
    return (time[keep], *(np.asarray(wave)[keep] for wave in waves))


# pump and boost currents

def pump_fixture(run, vcp):
    """Bias, pump and the real filter with vcp forced and ser held on it by a 0 V ammeter."""
    vdd = run.vdd
    lines = [f"Vdd vdd 0 {vdd}",
             "Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias",
             "Ildo iref_ldo 0 0\nIvco iref_vco 0 0\nIdiv iref_div 0 0\nIbuf iref_buf 0 0"]
    for name in ("up", "upb", "dn", "dnb", "icp0", "icp1", "bup", "bdn"):
        lines.append(level(name, name in ("upb", "dnb"), vdd))
    lines.append(level("en", 1, vdd))
    lines += [level(f"bst{k}", 0, vdd) for k in range(8)]
    lines.append("Xcp vdd 0 up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 "
                 "iref_cp vcp ser chargepump")
    lines.append(level("preset", 0, vdd))
    lines.append("Xlf vcp ser vtune 0 preset vmid loopfilter")
    lines.append(f"Vcp vcp 0 {vcp}")
    lines.append("Vser ser vcp 0")
    return "\n".join(lines)


def logic_alters(states, vdd):
    return [f"alter V{name} dc = {vdd if value else 0}" for name, value in states.items()]


def pump_states(code, direction):
    up = direction == "up"
    return dict(icp0=code & 1, icp1=code >> 1 & 1, up=up, upb=not up, dn=not up, dnb=up)


def pump_deck(run):
    sweep = pump_sweep(run.vdd)
    start, stop, step = sweep[0], sweep[-1], PUMP_SWEEP_STEP
    control = [".control", "op", "print v(vmid)"]
    for code in ICP_CODES:
        for direction in ("up", "dn"):
            control += logic_alters(pump_states(code, direction), run.vdd)
            control.append(f"dc Vcp {start:.4f} {stop + step / 2:.4f} {step}")
            control.append(f"wrdata pump{code}{direction}.dat i(Vcp) i(Vser)")
    control.append(".endc")
    return run.deck("* fit: pump currents against vcp", pump_fixture(run, 0.55) + "\n" + "\n".join(control))


def pump_currents(path, direction):
    """Current out of the pump into the filter node on each vcp point, positive for either direction."""
    vcp, (total, ser) = bench.read_table(path, 2)
    into_vcp = total - ser
    current = into_vcp if direction == "up" else -into_vcp
    if not np.all(np.isfinite(current)):
        raise FitError(f"{path.name}: currents are not finite")
    if np.any(current <= 0):
        raise FitError(f"{path.name}: the {direction} current has the wrong sign at some vcp")
    return vcp, current


def pump_grid(vdd):
    """vcp points of the model's pump table."""
    start, stop, step = PUMP_VCP
    return np.array(rail_points(vdd, (start, stop), step))


def pump_sweep(vdd):
    """vcp points of the pump deck's sweep, every point of pump_grid among them."""
    grid = pump_grid(vdd)
    count = round((grid[-1] - grid[0]) / PUMP_SWEEP_STEP)
    return np.round(grid[0] + PUMP_SWEEP_STEP * np.arange(count + 1), 4)


def pump_picks(vcp, vdd):
    """Indices of pump_grid's points in a sweep read back from the deck."""
    sweep, grid = pump_sweep(vdd), pump_grid(vdd)
    if vcp.size != sweep.size or not np.allclose(vcp, sweep, atol=1e-6):
        raise FitError(f"pump sweep has {vcp.size} points from {vcp[0] if vcp.size else math.nan:.4f} V, "
                       f"expected {sweep.size} from {sweep[0]:.4f} V")
    picks = np.searchsorted(sweep, grid - 1e-6)
    if np.any(np.abs(sweep[np.minimum(picks, sweep.size - 1)] - grid) > 1e-6):
        raise FitError("pump table points are not on the sweep")
    return picks


def read_pump_tables(folder, vdd):
    """The model's pump table from the pump deck's sweeps in folder: vcp points, up and down currents by code."""
    up, down = {}, {}
    for code in ICP_CODES:
        for direction, table in (("up", up), ("dn", down)):
            vcp, current = pump_currents(Path(folder) / f"pump{code}{direction}.dat", direction)
            table[code] = current[pump_picks(vcp, vdd)]
    return pump_grid(vdd), up, down


def pump_table(run):
    output = bench.ngspice(run, "pump", pump_deck(run))
    vmid = parse_value(output, "v(vmid)")
    return (vmid, *read_pump_tables(run.folder, run.vdd))


def parse_value(output, name):
    """The value that ngspice's print gives for one vector, `name = value`."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.M | re.I)
    if not found:
        raise FitError(f"no {name} in the output")
    value = float(found[-1])
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    return value


def boost_point_codes(checks=BOOST_CHECKS):
    """Codes run directly in each direction: none, each bit alone and the checks."""
    return (0, *(1 << k for k in range(BOOST_BITS)), *checks)


def boost_deck(run, checks=BOOST_CHECKS):
    """Operating points in each direction at every code of boost_point_codes.

    A DC sweep of the code sends the steering DAC into gmin stepping at about every
    code, so the table is built from the bits alone (see boost_currents). Every point
    starts with no vectors left, so a point that fails cannot write the one before.
    """
    vdd = run.vdd
    points = boost_points(checks)
    control = [".control"]
    for direction, code in points:
        control += logic_alters(dict(bup=direction == "up", bdn=direction == "dn"), vdd)
        control += logic_alters({f"bst{k}": code >> k & 1 for k in range(BOOST_BITS)}, vdd)
        control += ["destroy all", "op", f"wrdata {boost_point_name(direction, code)} i(Vcp) i(Vser)"]
    control.append(".endc")
    fixture = pump_fixture(run, BOOST_VOLTS)
    return run.deck("* fit: boost currents of each bit alone", fixture + "\n" + "\n".join(control))


def boost_points(checks=BOOST_CHECKS):
    return [(direction, code) for direction in ("up", "dn") for code in boost_point_codes(checks)]


def boost_point_name(direction, code):
    return f"boost_{direction}{code}.dat"


def read_boost_points(folder, checks=BOOST_CHECKS):
    """(total into vcp, into ser) of every point of boost_deck, keyed by (direction, code)."""
    points = {}
    for key in boost_points(checks):
        path = folder / boost_point_name(*key)
        _, (total, ser) = bench.read_table(path, 2)
        if total.size != 1:
            raise FitError(f"{path.name}: {total.size} rows, expected one operating point")
        points[key] = (float(total[0]), float(ser[0]))
    return points


def boost_currents(points, codes=BOOST_CODES, checks=BOOST_CHECKS, tolerance=BOOST_TOLERANCE_LSB):
    """Boost currents into ser and vcp against code, positive magnitudes, leakage taken out.

    points maps (direction, code) to (total into vcp, into ser) of one operating point,
    where the ser current also reaches the vcp source through its ammeter. A code's
    current is the sum of its bits' increments over code 0 in the same direction,
    which holds the pump's own leakage. The codes in checks, run directly, must agree
    with the sum within tolerance of an LSB on each leg, the LSB being the leg's full
    scale over the top code. Returns the codes, the tables and each check's error in LSB.
    """
    codes = np.asarray(codes, dtype=int)
    wanted = boost_points(checks)
    missing = [key for key in wanted if key not in points]
    if missing:
        raise FitError(f"boost: no operating point for {missing[0][0]} at code {missing[0][1]}")
    if not all(math.isfinite(value) for key in wanted for value in points[key]):
        raise FitError("boost: currents are not finite")

    tables, errors = {}, {}
    for direction, sign in (("up", 1.0), ("dn", -1.0)):
        def legs(code):
            total, ser = points[(direction, code)]
            return sign * np.array([ser, total - ser])

        base = legs(0)
        steps = np.array([legs(1 << k) - base for k in range(BOOST_BITS)])
        if np.any(steps <= 0):
            k = int(np.argwhere(steps <= 0)[0][0])
            raise FitError(f"boost {direction}: bit {k} alone does not add current in the {direction} direction")
        bits = (codes[:, None] >> np.arange(BOOST_BITS)) & 1
        table = bits @ steps
        lsb = table[-1] / codes[-1]
        if np.any(np.diff(table[:, 0]) < -32 * lsb[0]):
            raise FitError(f"boost {direction}: ser current falls by more than 32 LSB from one code to the next")
        for code in checks:
            error = (legs(code) - base - table[int(np.searchsorted(codes, code))]) / lsb
            errors[(direction, code)] = error
            if np.any(np.abs(error) > tolerance):
                leg = "ser" if abs(error[0]) > tolerance else "vcp"
                raise FitError(f"boost {direction}: code {code} is {error[0 if leg == 'ser' else 1]:+.2f} LSB "
                               f"on {leg} from the sum of its bits")
        tables[direction] = (table[:, 0], table[:, 1])
    return codes, tables, errors


def boost_table(run):
    bench.ngspice(run, "boost", boost_deck(run))
    codes, tables, errors = boost_currents(read_boost_points(run.folder))
    with open(run.folder / "boost_checks.txt", "w") as out:
        out.writelines(f"{direction} {code} ser {error[0]:+.4f} vcp {error[1]:+.4f} LSB\n"
                       for (direction, code), error in errors.items())
    return codes, tables


# phase detector

def pfd_deck(run):
    """PFD with equal ref and div edges, driving the real pump into the preset filter."""
    vdd = run.vdd
    period = 1 / REFERENCE
    stop = (PFD_CYCLES - 0.5) * period
    lines = [DRIVER, f"Vdd vdd 0 {vdd}", f"Vbench vbench 0 {vdd}",
             "Xbias vdd 0 iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias",
             "Ildo iref_ldo 0 0\nIvco iref_vco 0 0\nIdiv iref_div 0 0\nIbuf iref_buf 0 0"]
    for name in ("ref", "div"):
        lines.append(f"V{name}src {name}_src 0 pulse(0 {vdd} 2n 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})")
        lines.append(f"R{name} {name}_src {name}_in 100")
        lines.append(f"X{name}drv vbench 0 {name}_in {name} fit_driver")
    lines.append("Xpfd vdd 0 ref div en up upb dn dnb early pfd")
    lines.append("Cearly early 0 5f")
    lines.append(level("en", 1, vdd) + level("icp0", 1, vdd) + level("icp1", 0, vdd)
                 + level("bup", 0, vdd) + level("bdn", 0, vdd) + level("preset", 1, vdd))
    lines += [level(f"bst{k}", 0, vdd) for k in range(8)]
    lines.append("Xcp vdd 0 up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 "
                 "iref_cp vcp ser chargepump")
    lines.append("Vcharge vcp vcpf 0")
    lines.append("Xlf vcpf ser vtune 0 preset vmid loopfilter")
    lines.append(".option method=trap")
    lines.append(f".control\ntran 1p {stop:.4e} 0 {PFD_STEP:.1e}\n"
                 "wrdata pfd.dat v(ref) v(div) v(up) v(dn) i(Vcharge)\n.endc")
    return run.deck("* fit: pfd pulse widths and pump charge with coincident edges", "\n".join(lines))


def pulse_widths(time, ref, div, up, down, vdd):
    """Up and down widths in the last reference cycle, with ref and div checked to coincide."""
    half = vdd / 2
    time, ref, div, up, down = unique_times(time, ref, div, up, down)
    ref_rises = edges.crossings(time, ref, half, "rise")
    div_rises = edges.crossings(time, div, half, "rise")
    if ref_rises.size < 2 or ref_rises.size != div_rises.size:
        raise FitError(f"{ref_rises.size} ref and {div_rises.size} div edges")
    skew = float(np.max(np.abs(ref_rises - div_rises)))
    if skew > 1e-12:
        raise FitError(f"ref and div reach the pfd {skew * 1e12:.2f} ps apart")
    start = ref_rises[-1] - 0.5e-9
    try:
        return (edges.pulse_width(time, up, half, after=start),
                edges.pulse_width(time, down, half, after=start))
    except edges.MeasurementError as exc:
        raise FitError(f"pfd: {exc}") from exc


def cycle_charge(time, ref, current, vdd, idle=PFD_IDLE_S, period=1 / REFERENCE):
    """Net charge a reference period from the pump at zero phase error, from the last ref edge.

    The run ends before the next edge, so the charge is that of the edge's pulses
    over the idle current, plus the idle current over a whole period. idle is the
    window just before the edge where the idle current is read.
    """
    time, ref, current = unique_times(time, ref, current)
    rises = edges.crossings(time, ref, vdd / 2, "rise")
    if rises.size < 2 or not np.all(np.isfinite(current)):
        raise FitError("pfd: need two ref edges and a finite pump current")
    edge = rises[-1]
    before = (time >= edge - PFD_LEAD_S - idle) & (time <= edge - PFD_LEAD_S)
    after = time >= edge - PFD_LEAD_S
    if np.count_nonzero(before) < 2 or time[-1] - edge < PFD_TAIL_S:
        raise FitError("pfd: the run holds too little time around the last ref edge")
    leak = float(np.trapezoid(current[before], time[before]) / (time[before][-1] - time[before][0]))
    pulse = float(np.trapezoid(current[after] - leak, time[after]))
    return pulse + leak * period


def charge_widths(up_width, dn_width, charge, up_current, dn_current):
    """Up and down widths that give the measured charge a cycle at zero phase with ideal pump switches.

    The PFD's logic widths differ by about 100 ps while the pump's charge barely
    does, because the pump's switches turn on and off at their own speeds. The
    difference is split between the two widths, so their mean stays the logic one.
    """
    values = (up_width, dn_width, charge, up_current, dn_current)
    if not all(math.isfinite(value) for value in values) or up_current <= 0 or dn_current <= 0:
        raise FitError(f"pfd charge widths need finite values and positive currents, got {values}")
    excess = up_current * up_width - dn_current * dn_width - charge
    up_charge = up_width - excess / (2 * up_current)
    dn_charge = dn_width + excess / (2 * dn_current)
    if up_charge <= 0 or dn_charge <= 0:
        raise FitError(f"pfd charge widths {up_charge:.3e} s and {dn_charge:.3e} s are not positive")
    return up_charge, dn_charge


def pfd_run(run):
    """Logic widths of up and down (s) and the pump's charge a cycle (C), with coincident edges."""
    bench.ngspice(run, "pfd", pfd_deck(run))
    time, (ref, div, up, down, current) = bench.read_table(run.folder / "pfd.dat", 5)
    logic_up, logic_dn = pulse_widths(time, ref, div, up, down, run.vdd)
    return logic_up, logic_dn, cycle_charge(time, ref, current, run.vdd)


def pump_widths(pfd, vmid, pump_vcp, pump_up, pump_dn, icp_code=PFD_ICP_CODE):
    """Charge widths from pfd_run's result and the pump table at vmid, for the deck's pump code."""
    logic_up, logic_dn, charge = pfd
    up_current = float(np.interp(vmid, pump_vcp, pump_up[icp_code]))
    dn_current = float(np.interp(vmid, pump_vcp, pump_dn[icp_code]))
    return charge_widths(logic_up, logic_dn, charge, up_current, dn_current)


def pfd_widths(run, vmid, pump_vcp, pump_up, pump_dn):
    """Charge widths of up and down, from a pfd run and the pump table."""
    return pump_widths(pfd_run(run), vmid, pump_vcp, pump_up, pump_dn)


# divider

def divider_deck(run):
    """Oscillator held in one band, driving the real prescaler and counter at N = 30."""
    vdd = run.vdd
    lines = [CHIP_SUPPLIES, band_levels(DIVIDER_BAND, vdd), f"Vtune vtune 0 {DIVIDER_VTUNE}",
             "Xvco vreg 0 vtune vvar b0 b1 b2 iref_vco outp outn vco",
             "Xcoil outp outn vreg coil",
             TANK_LOADS,
             level("a", 0, vdd),
             "Xcnt vdd 0 pclk a mc div counter",
             "* the PFD's div input stage",
             "Xload div vdd 0 divb pfd_inv wn=1u wp=2u",
             "Xsload div vdd 0 sdivb pfd_inv wn=0.6u wp=1.2u",
             "Ikick outp outn pwl(0 0 10p 6m 110p 6m 120p 0)",
             ".option method=trap",
             f".control\ntran {DIVIDER_STEP:.1e} {DIVIDER_STOP:.3e} 0 {DIVIDER_STEP:.1e}\n"
             "wrdata divider.dat v(outp)-v(outn) v(pclk) v(div)\n.endc"]
    return run.deck("* fit: divider delay from the tank edge to div", "\n".join(lines))


def last_before(times, moment):
    earlier = times[times <= moment]
    if earlier.size == 0:
        raise FitError(f"no edge before {moment:.4g} s")
    return float(earlier[-1])


def divider_delay(time, tank, clock, div, vdd):
    """Tank rising edge to div rising edge through the prescaler output that clocks the counter.

    Each div edge is traced back to the last prescaler output rise before it, and
    that one to the last tank rise before it. The delays of every div edge after
    the first must agree within 5 ps.
    """
    time, tank, clock, div = unique_times(time, tank, clock, div)
    tank_rises = edges.crossings(time, tank, 0.0, "rise")
    clock_rises = edges.crossings(time, clock, vdd / 2, "rise")
    div_rises = edges.crossings(time, div, vdd / 2, "rise")
    if div_rises.size < 2:
        raise FitError(f"{div_rises.size} div edges, need two")
    delays = []
    for edge in div_rises[1:]:
        clock_edge = last_before(clock_rises, edge)
        delays.append(edge - last_before(tank_rises, clock_edge))
    if max(delays) - min(delays) > 5e-12:
        raise FitError(f"divider delays disagree: {[round(d * 1e12, 1) for d in delays]} ps")
    return float(np.mean(delays))


def divider_time(run):
    # At the fast corner the deck's own operating point fails every stepping, and
    # ngspice's transient operating point then ran for over an hour of wall time
    # in one CI run, so every corner starts from the held typical solution.
    simulate_held(run, "divider", divider_deck)
    time, (tank, clock, div) = bench.read_table(run.folder / "divider.dat", 3)
    return divider_delay(time, tank, clock, div, run.vdd)


# filter values

def filter_deck(run, vmid):
    """Resistors by a DC difference, capacitances by the imaginary current at 1 MHz.

    One filter instance measures each quantity, with every other filter node held,
    so a source on one node reads only that node's own elements.
    """
    low, high = vmid - FILTER_OFFSET, vmid + FILTER_OFFSET
    lines = [f"Vpre preset 0 0", f"Vmid vmid 0 {vmid:.4f}"]
    # R1 and R3: ser and vtune above vcp
    lines += ["Xr vcp_r ser_r vtune_r 0 preset vmid loopfilter",
              f"Vcp_r vcp_r 0 {low:.4f}", f"Vser_r ser_r 0 {high:.4f}", f"Vtune_r vtune_r 0 {high:.4f}"]
    # one AC source a node
    for node in ("ser", "vcp", "vtune"):
        values = {other: f"{vmid:.4f}" for other in ("ser", "vcp", "vtune")}
        values[node] += " ac 1"
        lines.append(f"X{node} vcp_{node} ser_{node} vtune_{node} 0 preset vmid loopfilter")
        lines += [f"V{other}_{node} {other}_{node} 0 {value}" for other, value in values.items()]
    lines.append(f".control\nop\nprint i(Vser_r) i(Vtune_r)\nac lin 1 {FILTER_HZ:g} {FILTER_HZ:g}\n"
                 "print imag(i(Vser_ser)) imag(i(Vvcp_vcp)) imag(i(Vvtune_vtune))\n.endc")
    return run.deck("* fit: loop filter values", "\n".join(lines))


def filter_values(output, offset=2 * FILTER_OFFSET, frequency=FILTER_HZ):
    """R1, C1, C2, R3 and the drawn C3 from the filter deck's printed currents."""
    omega = 2 * math.pi * frequency
    r1 = offset / -parse_value(output, "i(vser_r)")
    r3 = offset / -parse_value(output, "i(vtune_r)")
    c1 = -parse_value(output, "imag(i(vser_ser))") / omega
    c2 = -parse_value(output, "imag(i(vvcp_vcp))") / omega
    c3 = -parse_value(output, "imag(i(vvtune_vtune))") / omega
    values = dict(r1=r1, r3=r3, c1=c1, c2=c2, c3=c3)
    for name, value in values.items():
        if not value > 0:
            raise FitError(f"{name} measured as {value:.4g}, not a positive element")
    return values


def varactor_deck(run, vtune):
    lines = [CHIP_SUPPLIES, band_levels(DIVIDER_BAND, run.vdd), f"Vtune vtune 0 {vtune:.4f} ac 1",
             "Xvco vreg 0 vtune vvar b0 b1 b2 iref_vco outp outn vco",
             "Xcoil outp outn vreg coil",
             level("mc", 0, run.vdd), TANK_LOADS, "Cpclk pclk 0 10f",
             f".control\nac lin 1 {FILTER_HZ:g} {FILTER_HZ:g}\nprint imag(i(Vtune))\n.endc"]
    return run.deck("* fit: varactor load on vtune", "\n".join(lines))


def varactor_load(output, frequency=FILTER_HZ):
    value = -parse_value(output, "imag(i(vtune))") / (2 * math.pi * frequency)
    if not value > 0:
        raise FitError(f"varactor load measured as {value:.4g} F")
    return value


def filter_table(run, vmid):
    values = filter_values(bench.ngspice(run, "filter", filter_deck(run, vmid)))
    values["varactor"] = varactor_load(bench.ngspice(run, "varactor", varactor_deck(run, vmid)))
    return values


# the whole fit

@dataclass
class Measured:
    vmid: float
    pump_vcp: np.ndarray
    pump_up: dict
    pump_dn: dict
    boost_codes: np.ndarray
    boost: dict
    up_width_s: float
    dn_width_s: float
    divider_delay_s: float
    filter: dict
    bands: dict
    at_vmid: dict = None
    pfd: tuple = None


def measure(run, bands=BANDS, workers=WORKERS, rates=RATES):
    """Every block measurement at the run's corner, the runs started together.

    Every band is run at vmid for the search, and only the bands it picks for the
    rates get a whole tuning curve, because the loop runs on no other. The pump
    table and those curves reach from near ground to near vdd.
    """
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        return _gather(pool, run, bands, rates)
    finally:
        # a failed run cancels whatever has not started
        pool.shutdown(wait=True, cancel_futures=True)


def _gather(pool, run, bands, rates):
    pump = pool.submit(pump_table, run)
    boost = pool.submit(boost_table, run)
    pfd = pool.submit(pfd_run, run)
    divider = pool.submit(divider_time, run)
    vmid, grid, up, down = pump.result()
    points = {band: pool.submit(vmid_frequency, run, band, vmid) for band in bands}
    filtered = pool.submit(filter_table, run, vmid)
    at_vmid = {band: future.result() for band, future in points.items()}
    chosen = sorted(set(nearest_bands(at_vmid, rates).values()))
    curves = {band: pool.submit(tuning_curve, run, band) for band in chosen}
    rails = {band: pool.submit(rail_curve, run, band) for band in chosen}
    codes, currents = boost.result()
    up_width, dn_width = pump_widths(pfd.result(), vmid, grid, up, down)
    return Measured(
        vmid=vmid,
        pump_vcp=grid,
        pump_up=up,
        pump_dn=down,
        boost_codes=codes,
        boost=currents,
        up_width_s=up_width,
        dn_width_s=dn_width,
        divider_delay_s=divider.result(),
        filter=filtered.result(),
        bands={band: joined_curve(band, future.result(), rails[band].result()) for band, future in curves.items()},
        at_vmid=at_vmid,
        pfd=pfd.result(),
    )


def params(measured):
    """stophop.model.Params from the measurements, C3 with the varactor load added."""
    from stophop.model import Params

    values = measured.filter
    return Params(
        reference_hz=REFERENCE,
        r1=values["r1"],
        c1=values["c1"],
        c2=values["c2"],
        r3=values["r3"],
        c3=values["c3"] + values["varactor"],
        vmid=measured.vmid,
        pump_vcp=measured.pump_vcp,
        pump_up=measured.pump_up,
        pump_dn=measured.pump_dn,
        boost_codes=measured.boost_codes,
        boost_up_ser=measured.boost["up"][0],
        boost_up_vcp=measured.boost["up"][1],
        boost_dn_ser=measured.boost["dn"][0],
        boost_dn_vcp=measured.boost["dn"][1],
        up_width_s=measured.up_width_s,
        dn_width_s=measured.dn_width_s,
        divider_delay_s=measured.divider_delay_s,
        bands=measured.bands,
    )
