"""The 3.0 to 3.1 GHz rate step of the loop with stophop_ctrl in the deck, and the model's run of it."""

import math
import shutil
import subprocess
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from stophop import bench, edges, lock, model
from stophop.edges import MeasurementError

ROOT = bench.ROOT
RTL = ROOT / "rtl" / "stophop_ctrl.sv"
VVP = "stophop_ctrl.vvp"
STIMULUS = "registers.txt"
CELLS = ["bias", "ldo", "coil", "bankdrv", "vco", "prescaler", "counter", "pfd", "chargepump", "loopfilter", "outbuf"]

REFERENCE = 100e6
PERIOD = 1 / REFERENCE
AFTER = 500e-9
STEP = 6e-12
# the behavioural divider holds its edges exact at up to 50 ps, and the remaining
# transistors move by under 1 ps against a 6 ps run at this step
BEHAVIOURAL_STEP = 20e-12

# bridges and logic timing
SENSE_DELAY = 20e-12
LOGIC_DELAY = 150e-12
LEVEL_EDGE = 100e-12
SOURCE_OHMS = 100

# register map
ADDRESS = dict(CTRL=0, STATUS=1, ICP=2, BANK30=3, BANK31=4, PULSE1=5, GAP=6, PULSE2=7, BOOST_UP=8, BOOST_DN=9)
RATE, PULSES, TRIM, START, WARM = 1, 2, 4, 8, 16
WIDTHS = (8, 2, 3)
ICP_CODE = 1

# stimulus schedule in reference cycles
RESET_RELEASE = 1
FIRST_WRITE = 4
IDLE_CYCLES = 5

# logic ports, most significant bit first in each packed vector
LOGIC_INPUTS = [("clk", 1), ("rst_n", 1), ("div", 1), ("early", 1), ("addr", 4), ("wdata", 9), ("we", 1)]
LOGIC_OUTPUTS = [("rdata", 9), ("a", 1), ("bank", 3), ("preset", 1), ("pump_en", 1), ("icp", 2),
                 ("bup", 1), ("bdn", 1), ("bst", 8)]

# logic output bit to top-level port
PORTS = {"a": "a", "bank2": "b2", "bank1": "b1", "bank0": "b0", "preset": "preset", "pump_en": "en",
         "icp1": "icp1", "icp0": "icp0", "bup": "bup", "bdn": "bdn",
         **{f"bst{bit}": f"bst{bit}" for bit in range(8)}}

DRIVERS = """
.subckt driver vdd vss in out
XMN1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
* first stage, a light load on the source
XMP1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
* twice the NMOS for equal edges
XMN2 out mid vss vss sg13_lv_nmos w=2u l=0.13u
* second stage, drives a block input and its wire
XMP2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u
* twice the NMOS for equal edges
.ends driver
"""

# bias block, with the diode of each receiving mirror on its other outputs
BIAS_LOADS = """
Xbias vdd 0 iref iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias
XDldo iref_ldo iref_ldo 0 0 sg13_lv_nmos w=2u l=1u
XDvco iref_vco iref_vco 0 0 sg13_lv_nmos w=2u l=1u
XDdiv iref_div iref_div 0 0 sg13_lv_nmos w=2u l=1u
XDbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=2u l=1u
"""

def bias_vmid(run, title):
    """vmid of the bias block with its loads, from an operating point."""
    from stophop import fit

    deck = run.deck(f"* {title}: bias vmid", f"Vdd vdd 0 {run.vdd}\n{BIAS_LOADS}\n.control\nop\nprint v(vmid)\n.endc")
    return fit.parse_value(bench.ngspice(run, "vmid", deck), "v(vmid)")


WAVES = ["ref", "div", "tank", "vtune", "vcp", "ser", "vmid", "a", "b0", "b1", "b2", "en", "preset", "bup", "bdn"]
PROBES = {"tank": "v(xdut.outp)-v(xdut.outn)", "fghz": "v(xdut.fghz)", "vmid": "v(xdut.vmid)"}


class Top(NamedTuple):
    """The device under test: its subcircuit, the text that defines it, its oscillator probe, time step and solver."""
    name: str
    text: str
    oscillator: str
    step: float
    klu: bool


# KLU found no operating point of the bandgap bias at typical where the default
# solver did, and it refuses an .ic on some of the held divider's nodes
TRANSISTORS = Top("stophop", "", "tank", STEP, False)

# The oscillator and divider are behavioural here, and so are left out, with the
# regulator and the clock buffer that only they use. Each bias output that fed one
# of them ends in the same diode that the block has at its input.
BEHAVIOURAL_TOP = """
.subckt stophop_behave vdd vss ref a b0 b1 b2 en preset icp0 icp1 bup bdn
+ bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 clkp clkn div early vtune vcp ser vreg
Xbias vdd vss iref_cp iref_ldo iref_vco iref_div iref_buf vref vmid vvar bias

* bias inputs of the blocks left out
XMldo iref_ldo iref_ldo vss vss sg13_lv_nmos w=2u l=1u  ; the regulator's reference diode
XMvco iref_vco iref_vco vss vss sg13_lv_nmos w=4u l=0.5u  ; the oscillator's tail mirror diode
XMdiv iref_div iref_div vss vss sg13_lv_nmos w=4u l=0.26u  ; the prescaler's bias diode
XMbuf iref_buf iref_buf vss vss sg13_lv_nmos w=2u l=1u  ; the clock buffer's reference diode
Rvreg vreg vss 1k
Rclkp clkp vss 1k
Rclkn clkn vss 1k

Xosc vdd vss vtune b0 b1 b2 a div fghz vcodiv

* phase detector, pump and filter
Xpfd vdd vss ref div en up upb dn dnb early pfd
Xcp vdd vss up upb dn dnb en icp0 icp1 bup bdn bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7
+ iref_cp vcp ser chargepump
Xlf vcp ser vtune vss preset vmid loopfilter
.ends stophop_behave
"""


def behavioural(curves, divider_delay_s, varactor_f):
    """The top level with the oscillator and divider behavioural, fitted to the given band curves."""
    from stophop import behave

    # KLU stopped the behavioural rate step at the warm start's bank switch (time step
    # too small on a supply branch), where the default solver runs through
    return Top("stophop_behave", behave.subcircuit(curves, divider_delay_s, varactor_f) + BEHAVIOURAL_TOP, "fghz",
               BEHAVIOURAL_STEP, False)


def wave_names(top):
    return [top.oscillator if name == "tank" else name for name in WAVES]


def mean_frequency(waves, start, stop):
    """Mean oscillator frequency over [start, stop], from the tank's edges or the behavioural probe."""
    if "fghz" in waves:
        return lock.window_mean(waves["t"], waves["fghz"], start, stop) * 1e9
    return lock.frequency(edges.crossings(waves["t"], waves["tank"], 0.0, "rise"), start, stop)


# logic build

def bits(ports):
    """Digital node names of packed ports, most significant bit first."""
    names = []
    for name, width in ports:
        names += [name] if width == 1 else [f"{name}{bit}" for bit in reversed(range(width))]
    return names


def wrapper_source():
    """One input and one output vector around stophop_ctrl, in the order of bits()."""
    connections = []
    for vector, ports in (("din", LOGIC_INPUTS), ("dout", LOGIC_OUTPUTS)):
        high = sum(width for _, width in ports) - 1
        for name, width in ports:
            part = f"{vector}[{high}]" if width == 1 else f"{vector}[{high}:{high - width + 1}]"
            connections.append(f"    .{name}({part})")
            high -= width
    inputs = sum(width for _, width in LOGIC_INPUTS)
    outputs = sum(width for _, width in LOGIC_OUTPUTS)
    return ("`timescale 1ps/1ps\n"
            f"module stophop_cosim (input logic [{inputs - 1}:0] din, output logic [{outputs - 1}:0] dout);\n"
            "  stophop_ctrl ctrl (\n" + ",\n".join(connections) + "\n  );\nendmodule\n")


def compile_logic(folder, source=RTL):
    """Build the wrapped logic for d_cosim in folder; the timescale comes first so it covers the RTL too."""
    folder = Path(folder)
    source = Path(source)
    if not source.is_file():
        raise bench.SimulationError(f"no logic source at {source}")
    if shutil.which("iverilog") is None:
        raise bench.SimulationError("iverilog is not on PATH")
    wrapper = folder / "stophop_cosim.sv"
    wrapper.write_text(wrapper_source())
    (folder / VVP).unlink(missing_ok=True)
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", "stophop_cosim", "-o", VVP, wrapper.name, str(source.resolve())],
        cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / VVP).is_file():
        raise bench.SimulationError(f"iverilog failed on {source}: {(result.stdout + result.stderr).strip()}")
    return folder / VVP


# register port

def boost_word(code):
    """BOOST register value: bit 8 the sign (1 negative), bits 7:0 the magnitude."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise MeasurementError(f"boost code must be an integer, got {code!r}")
    if abs(code) > 255:
        raise MeasurementError(f"boost code {code} is outside -255..255")
    return (256 | -code) if code < 0 else int(code)


# rates at each end of a step
DIRECTIONS = {"up": (30, 31), "back": (31, 30)}


def step_rates(direction):
    """(from, to) rates of a step: up is 3.0 to 3.1 GHz, back is 3.1 to 3.0 GHz."""
    if not isinstance(direction, str) or direction not in DIRECTIONS:
        raise MeasurementError(f"step direction must be one of {', '.join(DIRECTIONS)}, got {direction!r}")
    return DIRECTIONS[direction]


def register_writes(bank30, bank31, code_up, code_down, icp=ICP_CODE, widths=WIDTHS, direction="up"):
    """(address, data) of the writes that warm-start the logic at the step's first rate.

    Up starts at 3.0 GHz with BANK30 first, so the oscillator runs in its band early,
    and the warm start last. Back starts at 3.1 GHz, but before the warm start the
    logic drives BANK30 onto the bank, so its first write puts the 3.1 GHz band there
    too. The warm start then comes third, and BANK30 gets its own band once the logic
    drives BANK31.
    """
    step_rates(direction)
    for name, band in (("BANK30", bank30), ("BANK31", bank31)):
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 7:
            raise MeasurementError(f"{name} must be a band code 0..7, got {band!r}")
    if icp not in (0, 1, 2, 3):
        raise MeasurementError(f"icp code must be 0..3, got {icp!r}")
    if len(widths) != 3 or any(not isinstance(w, int) or not 0 <= w <= 511 for w in widths):
        raise MeasurementError(f"pulse widths must be three cycle counts, got {widths!r}")
    settings = [
        (ADDRESS["BOOST_UP"], boost_word(code_up)),
        (ADDRESS["BOOST_DN"], boost_word(code_down)),
        (ADDRESS["ICP"], icp),
        (ADDRESS["PULSE1"], widths[0]),
        (ADDRESS["GAP"], widths[1]),
        (ADDRESS["PULSE2"], widths[2]),
    ]
    if direction == "up":
        return [(ADDRESS["BANK30"], int(bank30)), (ADDRESS["BANK31"], int(bank31)), *settings,
                (ADDRESS["CTRL"], PULSES | WARM)]
    return [(ADDRESS["BANK30"], int(bank31)), (ADDRESS["BANK31"], int(bank31)),
            (ADDRESS["CTRL"], RATE | PULSES | WARM), (ADDRESS["BANK30"], int(bank30)), *settings]


def schedule(writes, idle=IDLE_CYCLES, direction="up"):
    """Register port state for each cycle: (cycle, rst_n, addr, wdata, we), and the sampling edges.

    A state set in cycle k is sampled at reference edge k + 1. The rate write selects
    the step's second rate and carries pulses_en but not warm_start, because a warm
    start would load the new rate's bank with no step.
    """
    rate_bit = RATE if step_rates(direction)[1] == 31 else 0
    states = [(0, 0, 0, 0, 0), (RESET_RELEASE, 1, 0, 0, 0)]
    cycle = FIRST_WRITE
    for address, data in writes:
        states.append((cycle, 1, address, data, 1))
        cycle += 1
    warm = cycle
    states.append((cycle, 1, 0, 0, 0))
    rate = warm + idle - 1
    states.append((rate, 1, ADDRESS["CTRL"], rate_bit | PULSES, 1))
    states.append((rate + 1, 1, 0, 0, 0))
    return states, dict(warm=warm, rate=rate + 1)


def stimulus(states, first_edge, period=PERIOD, clock_edges=None):
    """d_source table: each state set half a period after its cycle's reference edge.

    With clock_edges, the logic's clock edges in order, each state is set halfway
    between its cycle's edge and the next, and first_edge and period are unused.
    """
    lines = ["* time rst_n addr3..0 wdata8..0 we"]
    for cycle, reset_n, address, data, write in states:
        if not (0 <= address <= 15 and 0 <= data <= 511 and reset_n in (0, 1) and write in (0, 1)):
            raise MeasurementError(f"register state out of range in cycle {cycle}")
        if clock_edges is not None and cycle + 1 >= len(clock_edges):
            raise MeasurementError(f"cycle {cycle} lies past the last clock edge")
        if cycle == 0:
            at = 0.0
        elif clock_edges is not None:
            at = (clock_edges[cycle] + clock_edges[cycle + 1]) / 2
        else:
            at = first_edge + cycle * period + period / 2
        values = [reset_n] + [address >> b & 1 for b in (3, 2, 1, 0)] + [data >> b & 1 for b in range(8, -1, -1)]
        values.append(write)
        lines.append(f"{at:.6e} " + " ".join(f"{v}s" for v in values))
    return "\n".join(lines) + "\n"


# deck

def logic_lines(vdd, table=STIMULUS, ports=PORTS, held=None):
    """The bridges, the register stimulus and the logic, with every used output through a driver.

    held maps a logic bit to (level, time): until that time its driver takes the
    bench's level (0 or 1) in place of the logic's output.
    """
    held = held or {}
    inputs = " ".join(f"d_{name}" for name in bits(LOGIC_INPUTS))
    outputs = " ".join(f"d_{name}" for name in bits(LOGIC_OUTPUTS))
    register = " ".join(f"d_{name}" for name in bits(LOGIC_INPUTS)[1:] if name not in ("div", "early"))
    text = [
        "* logic inputs at vdd/2, each a flip-flop input",
        "Cclk ref 0 5f\nCdivin div 0 5f\nCearly early 0 5f",
        f".model sense adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        f"rise_delay={SENSE_DELAY:.3e} fall_delay={SENSE_DELAY:.3e}",
        "Asense [ref div early] [d_clk d_div d_early] sense",
        f'.model registers d_source input_file="{table}"',
        f"Aregisters [{register}] registers",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{VVP}"] delay={LOGIC_DELAY:.3e}',
        f"Actrl [{inputs}] [{outputs}] ctrl",
        f".model level dac_bridge out_low=0 out_high={vdd:.4f} t_rise={LEVEL_EDGE:.3e} t_fall={LEVEL_EDGE:.3e}",
        "* logic outputs through the two-inverter driver on the bench supply",
    ]
    for bit, port in ports.items():
        if bit in held:
            level, until = held[bit]
            text.append(f"Alevel_{bit} [d_{bit}] [{port}_logic] level")
            text.append(f"Bhold_{bit} {port}_level 0 v = time < {until:.4e} ? {vdd * level:.4f} : v({port}_logic)")
        else:
            text.append(f"Alevel_{bit} [d_{bit}] [{port}_level] level")
        text.append(f"R{port}_drive {port}_level {port}_in {SOURCE_OHMS}")
        text.append(f"Xdrive_{port} vbench 0 {port}_in {port} driver")
    return "\n".join(text)


# tank kick at the start, volts either side of the regulator's level; the second is the fallback
KICKS = (0.10, 0.05)

# The operating point of a transistor deck holds the divider's nodes at the
# typical solution (bench.DIVIDER), and the transient lets go of them at its
# first step.
HELD = tuple("xdut." + name for name in bench.DIVIDER)


class Start(NamedTuple):
    """The .ic terms that hold the divider during the operating point, and the regulator's level there."""
    hold: tuple
    vreg: float


def operating_start(text):
    """The Start read from ngspice's `print all` of a transistor deck's operating point.

    Only the divider's nodes are held. A line that does not parse, a missing vreg
    or no divider node fails.
    """
    voltages = bench.operating_voltages(text)
    hold = [f"v({name})={volts:.5g}" for name, volts in voltages.items() if name.startswith(HELD)]
    if "vreg" not in voltages or not hold:
        raise bench.SimulationError("the operating point gives no vreg or no divider node")
    return Start(tuple(hold), voltages["vreg"])


def kick_terms(kick, level):
    """.ic terms of the tank kick, centred on the regulator's level.

    The coil ties the tank's centre to vreg, so a kick centred off the regulator's
    own level holds vreg there during the operating point. The replica-driven
    regulator then has no solution near it, and a typical deck found no operating
    point with the kick 6 mV below vreg.
    """
    return f"v(xdut.outp)={level + kick:.4f} v(xdut.outn)={level - kick:.4f}"


def initial_lines(state, kick=None, start=None):
    """The .ic lines: the filter's nodes, and on transistors the tank kick and the held divider."""
    terms = [f"v({node})={state[node]:.5f}" for node in ("vcp", "ser", "vtune")]
    if start is not None:
        terms += kick_terms(kick, start.vreg).split()
        terms += start.hold
    return [(".ic " if k == 0 else "+ ") + " ".join(terms[k:k + 8]) for k in range(0, len(terms), 8)]


def read_waves(path, names=WAVES):
    """Columns of a single-scale wrdata file as a dict of arrays, with time under t."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise bench.SimulationError(f"no data in {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise bench.SimulationError(f"{path}: {exc}") from exc
    if data.shape[1] != len(names) + 1:
        raise bench.SimulationError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    if not np.all(np.isfinite(data)):
        raise bench.SimulationError(f"{path}: values are not finite")
    waves = {"t": data[:, 0]}
    waves.update({name: data[:, k + 1] for k, name in enumerate(names)})
    return waves


# events of the transistor run

def crossing_after(t, values, level, direction, after, name):
    found = edges.crossings(t, values, level, direction)
    found = found[found >= after]
    if found.size == 0:
        raise MeasurementError(f"{name} never {'rises' if direction == 'rise' else 'falls'} after {after * 1e9:.1f} ns")
    return float(found[0])


def step_events(waves, vdd, write, code, widths=WIDTHS, period=PERIOD, direction="up"):
    """Switch time and boost pulses after the rate write, checked against the code and the widths.

    Returns the switch time and a list of (start, stop, direction) with direction +1 for
    bup (source) and -1 for bdn (sink). The switch is a's rise for a step up and its
    fall for a step back. The bank bits must move with a within 1 ns, and each pulse
    must be within half a cycle of its register width.
    """
    t = waves["t"]
    half = vdd / 2
    edge = "rise" if step_rates(direction)[1] == 31 else "fall"
    switch = crossing_after(t, waves["a"], half, edge, write, "a")
    for bit in ("b0", "b1", "b2"):
        moved = edges.crossings(t, waves[bit], half, "both")
        moved = moved[moved >= write]
        if moved.size and abs(moved[0] - switch) > 1e-9:
            raise MeasurementError(f"{bit} moved {(moved[0] - switch) * 1e9:.2f} ns away from a")

    if code == 0 or widths[0] == 0 and widths[2] == 0:
        return switch, []
    first, second = ("bup", "bdn") if code > 0 else ("bdn", "bup")
    sign = {"bup": 1, "bdn": -1}
    pulses = []
    after = switch - period / 2
    for name, width in ((first, widths[0]), (second, widths[2])):
        if width == 0:
            continue
        start = crossing_after(t, waves[name], half, "rise", after, name)
        stop = crossing_after(t, waves[name], half, "fall", start, name)
        if abs((stop - start) - width * period) > period / 2:
            raise MeasurementError(f"{name} pulse is {(stop - start) * 1e9:.2f} ns, expected {width} cycles")
        pulses.append((start, stop, sign[name]))
        after = stop
    if abs(pulses[0][0] - switch) > 1e-9:
        raise MeasurementError("the first boost pulse does not start with the switch")
    if len(pulses) == 2:
        gap = pulses[1][0] - pulses[0][1]
        if abs(gap - widths[1] * period) > period / 2:
            raise MeasurementError(f"gap is {gap * 1e9:.2f} ns, expected {widths[1]} cycles")
    for name in ("bup", "bdn"):
        rises = edges.crossings(t, waves[name], half, "rise")
        fired = np.count_nonzero(rises >= switch - period / 2)
        if fired != sum(1 for _, _, direction in pulses if direction == sign[name]):
            raise MeasurementError(f"{name} fires {fired} times after the switch")
    return switch, pulses


def phase_at(ref, div, edge_time):
    """The reference edge nearest edge_time and its phase error (nearest div minus ref)."""
    ref, div = np.asarray(ref, dtype=float), np.asarray(div, dtype=float)
    if ref.size == 0 or div.size == 0:
        raise MeasurementError("no reference or divided edges")
    edge = float(ref[np.argmin(np.abs(ref - edge_time))])
    if abs(edge - edge_time) > PERIOD / 2:
        raise MeasurementError(f"no reference edge near {edge_time * 1e9:.2f} ns")
    error = float(div[np.argmin(np.abs(div - edge))] - edge)
    if abs(error) >= PERIOD / 2:
        raise MeasurementError(f"no divided edge within half a period of {edge * 1e9:.2f} ns")
    return edge, error


# comparison

def rate_step_pct(times, transistor_hz, model_hz, target_hz, switch, start, stop=None):
    """Largest model minus transistor frequency over [start, stop), as a share of the transistor's deviation.

    times open each reference cycle, and the frequencies are the means over those
    cycles. The difference takes every cycle that opens inside the window. The
    deviation from target takes only the cycles that open at or after the switch, so
    the cycle holding the bank's own jump and the cycles before it do not count.
    Returns (percent, difference Hz, deviation Hz, time of the worst difference).
    """
    times = np.asarray(times, dtype=float)
    transistor_hz = np.asarray(transistor_hz, dtype=float)
    model_hz = np.asarray(model_hz, dtype=float)
    if times.ndim != 1 or times.shape != transistor_hz.shape or times.shape != model_hz.shape:
        raise MeasurementError("times and both frequencies must be equal one-dimensional arrays")
    if times.size < 2:
        raise MeasurementError("need two or more cycles")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(transistor_hz)) and np.all(np.isfinite(model_hz))):
        raise MeasurementError("cycle times or frequencies are not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("cycle times must rise")
    for name, value in (("target", target_hz), ("switch", switch), ("start", start)):
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    if target_hz <= 0:
        raise MeasurementError("target must be positive")
    stop = start + AFTER if stop is None else stop
    if not switch >= start or not stop > switch:
        raise MeasurementError("the switch must lie inside the window")

    period = float(np.median(np.diff(times)))
    inside = (times >= start - period * 1e-3) & (times < stop - period * 1e-3)
    if np.count_nonzero(inside) < round((stop - start) / period):
        raise MeasurementError(f"the cycles cover {np.count_nonzero(inside)} of "
                               f"{round((stop - start) / period)} periods of the window")
    after = inside & (times >= switch)
    if not np.any(after):
        raise MeasurementError("no whole cycle after the switch")

    difference = np.abs(model_hz - transistor_hz)
    difference[~inside] = -1.0
    worst = int(np.argmax(difference))
    deviation = float(np.max(np.abs(transistor_hz[after] - target_hz)))
    if deviation <= 0:
        raise MeasurementError("the transistor run never leaves the target, so there is no scale")
    return float(difference[worst] / deviation * 100), float(difference[worst]), deviation, float(times[worst])


def transistor_cycles(waves, vdd, start, stop):
    """Reference edges in [start, stop] and the oscillator's mean frequency over each cycle they open."""
    t = waves["t"]
    ref = edges.crossings(t, waves["ref"], vdd / 2, "rise")
    marks = ref[(ref >= start - PERIOD / 2) & (ref <= stop + PERIOD / 2)]
    if marks.size < 2:
        raise MeasurementError("fewer than two reference edges in the window")
    if "fghz" in waves:
        times, frequencies = lock.rate_means(t, waves["fghz"], marks)
        return times, frequencies * 1e9
    return lock.cycle_frequencies(edges.crossings(t, waves["tank"], 0.0, "rise"), marks)


def model_step(params, start, band_from, band_to, switch, pulses, code, stop, icp=ICP_CODE, settle=1e-9,
               rates=DIRECTIONS["up"]):
    """The same step in the model, started from the transistor run's state one cycle before the switch.

    start holds the transistor's reference edge ("ref"), its phase error ("error") and
    vcp, ser and vtune taken settle seconds after the previous reference edge, where
    the model's time zero is put. The loop runs at rates[0] in band_from and moves to
    rates[1] in band_to at the switch. Returns cycle start times in the transistor's
    time and the model's mean frequency over each cycle.
    """
    if tuple(rates) not in DIRECTIONS.values():
        raise MeasurementError(f"rates must be (30, 31) or (31, 30), got {rates!r}")
    origin = start["ref"] - PERIOD + settle
    loop = model.Loop(params, n=rates[0], band=band_from, vcp=start["vcp"], ser=start["ser"], vtune=start["vtune"],
                      phase_error_s=start["error"] - settle)
    loop.ref_offset_s = -settle
    loop.icp_code = icp
    loop.boost_code = abs(int(code))

    events = [(switch, dict(n=rates[1], band=band_to))]
    for begin, end, direction in pulses:
        events += [(begin, dict(boost=direction)), (end, dict(boost=0))]
    for when, changes in sorted(events, key=lambda item: item[0]):
        if when < origin:
            raise MeasurementError("an event lies before the model's start")
        loop.advance(when - origin)
        for name, value in changes.items():
            setattr(loop, name, value)
    loop.advance(stop - origin)

    refs, _, _, frequencies = loop.cycle_arrays()
    if refs.size == 0:
        raise MeasurementError("the model ran no whole reference cycle")
    return refs + origin, frequencies


def matched(times_a, values_a, times_b, values_b, tolerance=50e-12):
    """The cycles that both runs hold, paired by their reference edge."""
    times_a, times_b = np.asarray(times_a), np.asarray(times_b)
    index = np.clip(np.searchsorted(times_b, times_a), 1, max(times_b.size - 1, 1))
    index = np.where(np.abs(times_b[index - 1] - times_a) < np.abs(times_b[index] - times_a), index - 1, index)
    keep = np.abs(times_b[index] - times_a) <= tolerance
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("the model's and the transistors' reference edges do not line up")
    return times_a[keep], np.asarray(values_a)[keep], np.asarray(values_b)[index[keep]]


# the run

def enable_state(waves, vdd, warm):
    """ser and vmid at the pump enable, and the first reference edge after it with its phase error."""
    t = waves["t"]
    enable = crossing_after(t, waves["en"], vdd / 2, "rise", warm - PERIOD, "en")
    ref = edges.crossings(t, waves["ref"], vdd / 2, "rise")
    div = edges.crossings(t, waves["div"], vdd / 2, "rise")
    later = ref[ref > enable]
    if later.size == 0:
        raise MeasurementError("no reference edge after the pump enable")
    edge, error = phase_at(ref, div, later[0])

    # vmid jumps as the preset switches open, so it is read once it has settled again
    return dict(enable=enable, edge=edge, error=error,
                ser=float(np.interp(enable, t, waves["ser"])),
                vmid=lock.window_mean(t, waves["vmid"], enable + 5e-9, enable + 10e-9))


def compare(run, waves, params, bands, code, write_edge, warm, vlock, name="ratestep", after=AFTER, direction="up"):
    """rate_step_pct over `after` seconds from the write, with the model started from the run's own state.

    code is the step's own boost code (BOOST_UP up, BOOST_DN back), and vlock the
    lock voltage of the rate that the step leaves.
    """
    rates = step_rates(direction)
    vdd = run.vdd
    t = waves["t"]
    enabled = enable_state(waves, vdd, warm)
    ref = edges.crossings(t, waves["ref"], vdd / 2, "rise")
    div = edges.crossings(t, waves["div"], vdd / 2, "rise")
    write, write_error = phase_at(ref, div, write_edge)
    switch, pulses = step_events(waves, vdd, write, code, direction=direction)
    times, tran_hz = transistor_cycles(waves, vdd, write - PERIOD, write + after)

    # the model from one cycle before the write
    previous = float(ref[ref < write - PERIOD / 2][-1])
    settle = 1e-9
    # vtune carries the tank's ripple, so each node is averaged over about three oscillator cycles
    start = dict(ref=write, error=write_error,
                 **{node: lock.window_mean(t, waves[node], previous + settle - 0.5e-9, previous + settle + 0.5e-9)
                    for node in ("vcp", "ser", "vtune")})
    model_times, model_hz = model_step(params, start, bands[rates[0]], bands[rates[1]], switch, pulses, code,
                                       write + after + PERIOD / 2, settle=settle, rates=rates)
    common, tran_common, model_common = matched(times, tran_hz, model_times, model_hz)
    pct, difference, deviation, worst = rate_step_pct(common, tran_common, model_common, rates[1] * REFERENCE,
                                                      switch, write, write + after)

    with open(run.folder / f"{name}.csv", "w") as out:
        out.write("time_s,transistor_hz,model_hz\n")
        out.writelines(f"{a:.6e},{b:.1f},{c:.1f}\n" for a, b, c in zip(common, tran_common, model_common))
    return dict(
        rate_step_pct=pct,
        difference_mhz=difference / 1e6,
        deviation_mhz=deviation / 1e6,
        worst_ns=(worst - write) * 1e9,
        enable_phase_ps=enabled["error"] * 1e12,
        enable_ser_offset_mv=(enabled["ser"] - vlock) * 1e3,
        write_phase_ps=write_error * 1e12,
        switch_ns=(switch - write) * 1e9,
    )


def step_inputs(run, calibration, code, code_down, direction="up"):
    """Bands, and the first rate's lock voltage and filter start, of a step, with the logic built.

    Returns them with BOOST_DN, which defaults to -code.
    """
    first = step_rates(direction)[0]
    bands = {rate: int(calibration[rate]["band"]) for rate in (30, 31)}
    vlock = float(calibration[first]["vlock"])
    state = {node: float(calibration[first]["state"][node]) for node in ("vcp", "ser", "vtune")}
    compile_logic(run.folder)
    return bands, vlock, state, -code if code_down is None else code_down


# the step from the calibrated preset

# The logic needs 14 clock edges from reset to its warm start, 140 ns of the
# reference. Before the first reference edge the deck clocks it with a burst of
# edges on the reference pin instead, while the pump and the PFD are still off,
# so that the warm start is done 6 ns into the run and the loop starts at the
# enable from the calibration's own preset, as its held runs did.
BURST_FIRST = 0.2e-9
BURST_PERIOD = 0.4e-9
BURST_HIGH = 0.15e-9
BURST_EDGES = 16
BURST_GUARD = 1e-9
# the rate write is sampled at this reference edge after the pump enable, so the
# model starts one settled cycle after the first edges that turn the pump on
WRITE_EDGE_AFTER_ENABLE = 3
PRESET_AFTER = 200e-9
# ngspice's default truncation-error tolerance, which the preset deck keeps
TRTOL = 7


def preset_edges(ref_delay, enable, stop, period=PERIOD):
    """The logic's clock edges at the reference source: the burst, then the reference from ref_delay on.

    Returns the burst edges, the first reference edge kept and the index of the
    edge that samples the rate write.
    """
    for name, value in (("ref_delay", ref_delay), ("enable", enable), ("stop", stop)):
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} must be a positive time")
    burst = BURST_FIRST + BURST_PERIOD * np.arange(BURST_EDGES)
    first = ref_delay + period * math.ceil((burst[-1] + BURST_GUARD - ref_delay) / period)
    regular = first + period * np.arange(int((stop - first) / period) + 1)
    if first >= enable:
        raise MeasurementError("the burst runs past the pump enable")
    after = np.flatnonzero(regular > enable)
    if after.size < WRITE_EDGE_AFTER_ENABLE:
        raise MeasurementError("the run holds too few reference edges after the enable")
    clock = np.concatenate([burst, regular])
    return burst, first, BURST_EDGES + int(after[WRITE_EDGE_AFTER_ENABLE - 1]), clock


def burst_source(burst, vdd, edge=50e-12, high=BURST_HIGH):
    """A pwl source of the burst's pulses, 0 after the last."""
    points = [(0.0, 0.0)]
    for at in burst:
        points += [(at, 0.0), (at + edge, vdd), (at + edge + high, vdd), (at + 2 * edge + high, 0.0)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")"


def preset_deck(run, state, ref_delay, enable, stop, wave, table, band, start=None, kick=KICKS[0],
                top=TRANSISTORS, direction="up"):
    """The step deck from the calibration's preset: its filter start, band, reference phase and enable.

    The pump enable and the filter preset come from the bench's sources through
    1 kohm, as in the held runs, and the logic drives the rate, bank, pump
    current and boost pins. The logic's bank reads 0 until its BANK30 write is
    out, about 3 ns into the run, and until then its drivers take the same band
    from the bench, which is also the band that the write gives.
    """
    vdd = run.vdd
    burst, first, _, clock = preset_edges(ref_delay, enable, stop)
    ports = {bit: port for bit, port in PORTS.items() if port not in ("preset", "en")}
    # BANK30 is the first write: sampled at the edge after its cycle, out at the next
    out = clock[FIRST_WRITE + 2] + LOGIC_DELAY + 2 * LEVEL_EDGE
    held = {f"bank{bit}": (band >> bit & 1, out) for bit in range(3)}
    # A step back starts at 3.1 GHz, but a leaves the logic low until its warm start,
    # the third write, and the divider swallows within 4 ns of the start. a then
    # comes from the bench until the logic drives it high.
    if step_rates(direction)[0] == 31:
        held["a"] = (1, clock[FIRST_WRITE + 4] + LOGIC_DELAY + 2 * LEVEL_EDGE)

    text = [DRIVERS, top.text, f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vbench vbench 0 {vdd}"]
    text.append(f"Vrefburst ref_src ref_mid {burst_source(burst, vdd)}")
    text.append(f"Vrefsrc ref_mid 0 pulse(0 {vdd} {first:.6e} 50p 50p 4.95n 10n)")
    text.append("Rref ref_src ref_in 100")
    text.append("Xrefdrv vbench 0 ref_in ref driver")
    text.append(f"Ven en_src 0 pulse(0 {vdd} {enable:.6e} 100p 100p 1 2)\nRen en_src en 1k")
    text.append("Vpreset preset_src 0 0\nRpreset preset_src preset 1k")
    text.append("Xdut vdd vss ref a b0 b1 b2 en preset icp0 icp1 bup bdn "
                f"bst0 bst1 bst2 bst3 bst4 bst5 bst6 bst7 clkp clkn div early vtune vcp ser vreg {top.name}")
    text.append("Cclkp clkp 0 200f\nCclkn clkn 0 200f")
    text.append(logic_lines(vdd, table, ports, held))
    if top.oscillator == "tank" and start is None:
        raise ValueError("a transistor deck needs the operating start")
    text += initial_lines(state, kick, start if top.oscillator == "tank" else None)
    text.append(".option method=trap klu" if top.klu else ".option method=trap")
    # ngspice cuts trtol from 7 to 1 where the deck holds XSPICE devices, which
    # here are only the logic and its bridges, whose events set their own
    # breakpoints. At 1 the whole transistor step took 60,116 points for 252 ns
    # at tt, 4.2 ps each, where the held runs and checks take 6 ps at 7. The
    # deck keeps the same truncation control as every other transistor deck.
    text.append(f".option xtrtol={TRTOL}")
    text.append(f".tran 1p {stop:.6e} 0 {top.step:.1e}")
    probes = " ".join(PROBES.get(name, f"v({name})") for name in wave_names(top))
    text.append(f".control\nset wr_singlescale\nrun\nwrdata {wave} {probes}\nrusage time\n.endc")
    return "\n".join(text)


def preset_step(run, calibration, code, params, ref_delay, enable, code_down=None, start=None,
                name="ratestep_preset", log=None, top=TRANSISTORS, after=PRESET_AFTER, direction="up"):
    """The rate step from a calibrated preset, with no run to the enable before it.

    calibration maps 30 and 31 to the loop bench's calibration (band, state, vlock).
    A step up starts from the 3.0 GHz one's filter state and band and writes rate
    3.1 GHz, and a step back starts from the 3.1 GHz one and writes rate 3.0 GHz.
    ref_delay puts the first reference edge after the enable onto the divided edge,
    as the first rate's held run gives it, and start is that rate's operating start.
    code is BOOST_UP and code_down BOOST_DN, and the step fires the one of its own
    direction. The logic is warm-started by the burst and the rate write is sampled
    at the third reference edge after the enable. rate_step_pct then compares the
    model over `after` seconds from that edge. params may be a future of the model's
    parameters, which only the comparison needs.
    """
    wall = time.time()
    log = [] if log is None else log
    first = step_rates(direction)[0]
    bands, vlock, state, code_down = step_inputs(run, calibration, code, code_down, direction)
    step_code = code if direction == "up" else code_down

    # the write edge sets the run's length, which sets the edges, so two passes
    _, _, write, clock = preset_edges(ref_delay, enable, enable + 4 * PERIOD)
    stop = clock[write] + after + 1e-9
    _, _, write, clock = preset_edges(ref_delay, enable, stop)
    writes = register_writes(bands[30], bands[31], code, code_down, direction=direction)
    warm = FIRST_WRITE + len(writes)
    if warm + 1 >= BURST_EDGES:
        raise MeasurementError("the burst is too short for the register writes")
    states, cycles = schedule(writes, idle=write - warm, direction=direction)
    if cycles["rate"] != write:
        raise MeasurementError(f"the rate write lands at edge {cycles['rate']}, not {write}")

    table = f"{name}_registers.txt"
    (run.folder / table).write_text(stimulus(states, 0.0, clock_edges=clock))
    for kick in KICKS:
        deck = preset_deck(run, state, ref_delay, enable, stop, f"{name}.dat", table, bands[first], start, kick,
                           top, direction)
        try:
            output = bench.ngspice(run, name, run.deck(f"stophop rate step from the calibrated preset ({name})",
                                                       deck))
        except bench.SimulationError as error:
            if top.oscillator != "tank" or "operating point" not in str(error):
                raise
            last = error
            continue
        break
    else:
        raise last
    waves = read_waves(run.folder / f"{name}.dat", wave_names(top))

    # the model is needed only here, so it may still be on its way while the deck runs
    params = params.result() if hasattr(params, "result") else params
    result = compare(run, waves, params, bands, step_code, float(clock[write]), enable, vlock, name, after,
                     direction)
    result.update(band30=bands[30], band31=bands[31], code=step_code, cpu_s=bench.analysis_seconds(output),
                  wall_s=time.time() - wall)
    log.append(f"{name} " + " ".join(f"{k}={v:.4g}" for k, v in result.items()))
    (run.folder / f"{name}.txt").write_text("\n".join(log) + "\n")
    return result
