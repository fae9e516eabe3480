#!/usr/bin/env python3
"""Datasheet plots from bench run folders."""

import argparse
import csv
import dataclasses
import json
import math
import re
import sys
import types
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from stophop import bankstep, corners, fit, model, noise, pushing, trim  # noqa: E402
from stophop.edges import MeasurementError  # noqa: E402

DOC = ROOT / "doc"
SWEEP_CASE = ROOT / "tests" / "cases" / "pushing_sweep_tt.csv"
RATES = (30, 31)
ICP_CODE = 1
STEP_CYCLES = 1000
JITTER_BAND_HZ = (10e3, 50e6)
RIPPLE_HZ = np.logspace(5, 7, 41)
SIZE = (5, 3.5)


class PlotError(RuntimeError):
    pass


def need(folder, *names):
    """Paths of the named files in a run folder, every one of which must exist."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    paths = [folder / name for name in names]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise PlotError(f"{folder}: missing {', '.join(missing)}")
    return paths


def rows(path, columns):
    """CSV rows as dicts of floats, with every named column present and finite."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    absent = [name for name in columns if name not in (reader.fieldnames or [])]
    if absent:
        raise PlotError(f"{path}: no column {', '.join(absent)}")
    table = []
    for number, row in enumerate(reader, start=2):
        try:
            values = {name: float(row[name]) for name in columns}
        except (TypeError, ValueError) as exc:
            raise PlotError(f"{path}, row {number}: {exc}") from exc
        if not all(math.isfinite(value) for value in values.values()):
            raise PlotError(f"{path}, row {number}: value not finite")
        table.append(values)
    if not table:
        raise PlotError(f"{path}: no rows")
    return table


def run_title(folder, label):
    """bench/corner of a signoff run folder, after the run's label."""
    parts = Path(folder).resolve().parts
    return f"{label}, {parts[-2]}/{parts[-1]}" if label else f"{parts[-2]}/{parts[-1]}"


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return out


# the command log of a bench

def logged(path):
    """Each figure of a command log as (section, name) -> list of values.

    A section is the text of the last '# ' line before the figure.
    """
    figures = {}
    section = ""
    for line in Path(path).read_text().splitlines():
        if line.startswith("# "):
            section = line[2:].strip()
            continue
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault((section, match.group(1)), []).append(value)
    return figures


def one(figures, section, name, path="command log"):
    values = figures.get((section, name))
    if not values:
        raise PlotError(f"{path}: no {name} under '# {section}'")
    if len(values) > 1:
        raise PlotError(f"{path}: {name} appears {len(values)} times under '# {section}'")
    return values[0]


# the model of a model bench run

def bank_tables(folder, vdd):
    """Each direction's bank-step table, rebuilt from the run's own bank-step waves."""
    tables = {}
    for direction, path in zip(("up", "down"), need(folder, "bankstep_up.dat", "bankstep_down.dat")):
        time, tank, bits, _ = bankstep.read(path)
        times, offsets, _, _ = bankstep.offset_table(time, tank, bankstep.switch_time(time, bits, vdd))
        tables[direction] = (times, offsets)
    return tables


def fitted_params(folder, with_bank=True):
    """The model's parameters and chosen bands as the model bench fitted them in folder.

    C3 carries the varactor load, as in the bench.
    """
    (path,) = need(folder, "fit.json")
    try:
        data = json.loads(path.read_text())
        values = data["filter"]
        corner = data["corner"]
        vdd = corners.CORNERS[corner]["vdd"]
        params = model.Params(
            reference_hz=fit.REFERENCE,
            r1=float(values["r1"]),
            c1=float(values["c1"]),
            c2=float(values["c2"]),
            r3=float(values["r3"]),
            c3=float(values["c3"]) + float(values["varactor"]),
            vmid=float(data["vmid_v"]),
            pump_vcp=np.asarray(data["pump_vcp_v"], dtype=float),
            pump_up={int(code): np.asarray(v, dtype=float) for code, v in data["pump_up_a"].items()},
            pump_dn={int(code): np.asarray(v, dtype=float) for code, v in data["pump_dn_a"].items()},
            boost_codes=np.asarray(data["boost_codes"], dtype=float),
            boost_up_ser=np.asarray(data["boost_up_ser_a"], dtype=float),
            boost_up_vcp=np.asarray(data["boost_up_vcp_a"], dtype=float),
            boost_dn_ser=np.asarray(data["boost_dn_ser_a"], dtype=float),
            boost_dn_vcp=np.asarray(data["boost_dn_vcp_a"], dtype=float),
            up_width_s=float(data["up_width_s"]),
            dn_width_s=float(data["dn_width_s"]),
            divider_delay_s=float(data["divider_delay_s"]),
            bands={int(band): (np.asarray(curve["vtune_v"], dtype=float),
                               np.asarray(curve["frequency_hz"], dtype=float))
                   for band, curve in data["bands"].items()},
        )
        bands = {int(n): int(band) for n, band in data["chosen_bands"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as exc:
        raise PlotError(f"{path}: missing or garbled ({exc!r})") from exc
    if set(bands) != set(RATES):
        raise PlotError(f"{path}: chosen bands for {sorted(bands)}, need {list(RATES)}")
    if with_bank:
        params.bank_step = bank_tables(folder, vdd)
    try:
        return model.check(params), bands, corner
    except model.ParameterError as exc:
        raise PlotError(f"{path}: {exc}") from exc


@dataclass
class Step:
    direction: str
    pulses: bool
    code: int
    time_s: np.ndarray
    frequency_hz: np.ndarray
    target_hz: float
    settle_s: float


STEPS = {"up": (30, 31), "down": (31, 30)}


def model_steps(folder):
    """Both directions in both modes on the folder's fit, the pulses at the run's trimmed codes.

    Every settling time must equal the one the bench printed, so a plot never shows
    a model other than the one the run judged.
    """
    params, bands, _ = fitted_params(folder)
    (log,) = need(folder, "command.log")
    figures = logged(log)
    steps = []
    for direction, (before, after) in STEPS.items():
        code = int(one(figures, f"pulsed {direction}", f"trim_code_{direction}", log))
        start = trim.locked(params, before, bands[before], ICP_CODE)
        for pulses, section, name in ((False, f"fallback {direction}", "settle_fallback_us"),
                                      (True, f"pulsed {direction}", "settle_pulsed_us")):
            result = trim.rate_step(start, after, bands[after], code, pulses=pulses, cycles=STEP_CYCLES)
            times, _, frequency = result.cycles
            step = Step(direction, pulses, code, np.asarray(times), np.asarray(frequency),
                        after * params.reference_hz, settle_time(times, frequency, after * params.reference_hz))
            printed = one(figures, section, name, log) * 1e-6
            if not math.isclose(step.settle_s, printed, abs_tol=1e-9):
                raise PlotError(f"{folder}: {section} settles in {step.settle_s * 1e6:.3f} us here "
                                f"and {printed * 1e6:.3f} us in the run")
            steps.append(step)
    return steps


def settle_time(times, frequency, target_hz, window_hz=100e3):
    """Time after the rate write (time 0) from which every cycle stays within window_hz of target."""
    try:
        return model.settling_time(times, frequency, target_hz, window_hz, start=0.0)
    except MeasurementError as exc:
        raise PlotError(f"step: {exc}") from exc


# supply pushing of a model bench run

def run_pushing(folder, params, bands, corner):
    """Each rate's pushing gains and transfers, and the divider's slope from each start, read back from folder."""
    vdd = corners.CORNERS[corner]["vdd"]
    run = types.SimpleNamespace(folder=Path(folder), vdd=vdd, corner=corner)
    levels = pushing._levels(vdd)
    try:
        slopes = {cycles: pushing._written_slope(run, levels, f"push_div{cycles}")
                  for cycles in pushing.DIVIDER_START_CYCLES}
        buffer = pushing.gain_from_levels(levels, pushing._level_values(run, "push_buf", 2, pushing.buffer_delay))
        gains = {}
        for n in RATES:
            prefix = f"push{n}"
            nodes = {"vreg": pushing._levels(pushing.VREG), "vvar": pushing._levels(pushing.VVAR),
                     "vdd": levels, "bias": levels}
            node_gains = {}
            for node, node_levels in nodes.items():
                hertz = []
                for k in range(len(node_levels)):
                    deck = "vreg" if k == 1 else node
                    time, (wave,) = pushing.read_columns(run.folder / f"{prefix}_{deck}_{k}.txt", 1)
                    hertz.append(pushing.frequency_from_wave(time, wave, pushing.FIT_START))
                node_gains[node] = pushing.gain_from_levels(node_levels, hertz)
            frequency, columns = pushing.read_columns(run.folder / f"{prefix}_ac.txt", 6)
            tail = columns[4] + 1j * columns[5]
            vlock = model.Curve(*params.bands[bands[n]]).voltage(n * params.reference_hz)
            gains[n] = pushing.Pushing(
                corner=corner, band=bands[n], vtune=vlock, frequency_hz=n * params.reference_hz,
                gain_vreg=node_gains["vreg"], gain_vvar=node_gains["vvar"], gain_vdd=node_gains["vdd"],
                gain_bias=node_gains["bias"], divider_delay=slopes[min(slopes)], buffer_delay=buffer,
                ac_hz=frequency, vreg_transfer=columns[0] + 1j * columns[1],
                vvar_transfer=columns[2] + 1j * columns[3], tail_transfer=tail / tail[0])
    except (pushing.bench.SimulationError, ValueError, IndexError) as exc:
        raise PlotError(f"{folder}: pushing data unreadable ({exc})") from exc
    return gains, slopes


def supply_model(folder):
    """The worse rate's supply jitter by path against ripple frequency, checked against the run's figures.

    Returns (rate, SupplyJitter, Pushing, every rate's total).
    """
    params, bands, corner = fitted_params(folder, with_bank=False)
    (log,) = need(folder, "command.log")
    figures = logged(log)
    gains, slopes = run_pushing(folder, params, bands, corner)
    results, totals = {}, {}
    for n in RATES:
        starts = {cycles: pushing.supply_jitter(params, dataclasses.replace(gains[n], divider_delay=slope), n,
                                                gains[n].vtune, RIPPLE_HZ, icp_code=ICP_CODE)
                  for cycles, slope in slopes.items()}
        worst = pushing.worse_start({cycles: result.peak_to_peak_ps["total"] for cycles, result in starts.items()})
        results[n] = starts[worst]
        totals[n] = results[n].peak_to_peak_ps["total"]
        section = f"supply sine 10 mV on vdd, N={n}, the worse of the divider's starts ({worst} tank cycles)"
        printed = one(figures, section, "supply_jitter_ps", log)
        if not math.isclose(totals[n], printed, abs_tol=2e-3):
            raise PlotError(f"{folder}: supply jitter at N={n} is {totals[n]:.3f} ps here and {printed:.3f} ps "
                            "in the run")
    n = worse(totals)
    return n, results[n], gains[n], totals


def worse(figures):
    """The key of the larger figure."""
    if not figures:
        raise PlotError("no figures to compare")
    return max(figures, key=figures.get)


def sweep_points(path):
    """The recorded transient sweep: its run line and the points that ran, (MHz, measured kHz, predicted kHz)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no sweep table {path}")
    with open(path) as handle:
        first = handle.readline()
    if not first.startswith("# "):
        raise PlotError(f"{path}: the first line must name the run")
    points = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        for field in ("frequency_mhz", "measured_khz", "predicted_khz", "error"):
            if field not in (reader.fieldnames or []):
                raise PlotError(f"{path}: no column {field}")
        for row in reader:
            if row["error"].strip():
                continue
            try:
                point = tuple(float(row[field]) for field in ("frequency_mhz", "measured_khz", "predicted_khz"))
            except (TypeError, ValueError) as exc:
                raise PlotError(f"{path}: {exc}") from exc
            if not all(math.isfinite(value) and value > 0 for value in point):
                raise PlotError(f"{path}: point {point} is not positive and finite")
            points.append(point)
    if not points:
        raise PlotError(f"{path}: no point ran")
    return first[2:].strip(), points


# phase noise

def phase_noise(path):
    """Offset frequencies and each column of a phase-noise table, dBc/Hz.

    The table holds frequency_hz, one column a source and total, the frequencies
    rising.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no phase-noise table {path}")
    with open(path, newline="") as handle:
        names = next(csv.reader(handle), [])
    if not names or names[0] != "frequency_hz" or names[-1] != "total" or len(names) < 3:
        raise PlotError(f"{path}: columns must be frequency_hz, the sources and total")
    table = rows(path, names)
    frequency = np.array([row["frequency_hz"] for row in table])
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequencies must be positive and rising")
    return frequency, {name: np.array([row[name] for row in table]) for name in names[1:]}


def integrated_jitter(frequency, dbc_per_hz, carrier_hz, band=JITTER_BAND_HZ):
    """rms jitter in s from single-sideband phase noise over band, both sidebands counted, as the model bench sums it."""
    density = 2 * 10 ** (np.asarray(dbc_per_hz, dtype=float) / 10)
    try:
        return noise.rms_jitter_ps(np.asarray(frequency, dtype=float), density, carrier_hz, band) * 1e-12
    except ValueError as exc:
        raise PlotError(str(exc)) from exc


def reference_jitter(params, n, vtune, band, level_dbc_per_hz, loop_gain=None, span=JITTER_BAND_HZ):
    """rms output jitter in s that a reference of flat phase noise adds through the closed loop.

    The reference's phase reaches the output times N and shaped by G/(1 + G), so in
    time it is the reference's own jitter low-passed by the loop.
    """
    if loop_gain is None:
        loop_gain = model.open_loop_gain
    grid = np.logspace(math.log10(span[0]), math.log10(span[1]), 2001)
    gain = np.asarray(loop_gain(params, n, vtune, ICP_CODE, grid, band=band), dtype=complex)
    if not np.all(np.isfinite(gain)):
        raise PlotError("open-loop gain is not finite")
    shaped = np.abs(gain / (1 + gain)) ** 2 * 10 ** (level_dbc_per_hz / 10)
    return math.sqrt(2 * np.trapezoid(shaped, grid)) / (2 * math.pi * params.reference_hz)


def noise_budget(folder):
    """Each rate's phase noise and rms jitter by source; the worse rate by total.

    Returns (rate, frequency, columns, jitter s by column, every rate's total).
    """
    tables, totals, budgets = {}, {}, {}
    for n, path in zip(RATES, need(folder, *(f"phase_noise{n}.csv" for n in RATES))):
        frequency, columns = phase_noise(path)
        tables[n] = (frequency, columns)
        budgets[n] = {name: integrated_jitter(frequency, values, n * fit.REFERENCE)
                      for name, values in columns.items()}
        totals[n] = budgets[n]["total"]
    n = worse(totals)
    return n, tables[n][0], tables[n][1], budgets[n], totals


# drawing

def tuning(folder, out, label=""):
    (path,) = need(folder, "vco_curves.csv")
    data = rows(path, ("band", "vtune_v", "frequency_ghz"))
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    for band in sorted({int(row["band"]) for row in data}):
        points = [(r["vtune_v"], r["frequency_ghz"]) for r in data if int(r["band"]) == band]
        axis.plot(*zip(*points), marker=".", label=f"band {band}")
    axis.axhspan(2.98, 3.12, color="0.9", zorder=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"VCO bands, schematic, {run_title(folder, label)}", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    return save(figure, out)


def lock_transient(folder, out, label=""):
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    for n, color in zip(RATES, ("C0", "C1")):
        run, compared = need(folder, f"phase_settle{n}.csv", f"model_settle{n}.csv")
        data = rows(run, ("time_s", "phase_error_s"))
        axis.plot([r["time_s"] * 1e9 for r in data], [r["phase_error_s"] * 1e12 for r in data],
                  marker=".", markersize=3, color=color, label=f"N = {n}, settling run")
        data = rows(compared, ("time_s", "model_s"))
        axis.plot([r["time_s"] * 1e9 for r in data], [r["model_s"] * 1e12 for r in data],
                  linestyle="--", linewidth=1, color=color, label=f"N = {n}, model")
    axis.axhline(0, color="0.5", linewidth=0.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("div minus ref (ps)")
    axis.set_title(f"Lock from a 100 ps phase error, {run_title(folder, label)}", fontsize=9)
    axis.legend(fontsize=7)
    return save(figure, out)


def step(folder, out, target=3.1e9):
    """The step bench's pulsed step (release 0.1)."""
    (path,) = need(folder, "step.csv")
    data = rows(path, ("time_s", "frequency_hz", "vtune_v", "ser_v"))
    time = [r["time_s"] * 1e6 for r in data]
    frequency = [r["frequency_hz"] for r in data]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5, 6), dpi=100, sharex=True)
    top.plot(time, [f / 1e9 for f in frequency], marker=".")
    top.set_ylabel("frequency (GHz)")
    top.set_title(f"3.0 to 3.1 GHz step with pulses, schematic, {Path(folder).name}")
    middle.plot(time, [(f - target) / 1e6 for f in frequency], marker=".")
    middle.axhspan(-0.1, 0.1, color="0.85", zorder=0)
    middle.set_ylim(-2, 2)
    middle.set_ylabel("error (MHz)")
    bottom.plot(time, [r["vtune_v"] for r in data], label="vtune")
    bottom.plot(time, [r["ser_v"] for r in data], label="ser")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V, mean over each ref cycle")
    bottom.legend()
    return save(figure, out)


def model_step_plot(folder, out, label=""):
    steps = model_steps(folder)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=100, sharey=True)
    for axis, direction, name in zip(axes, STEPS, ("3.0 to 3.1 GHz", "3.1 to 3.0 GHz")):
        for item in (s for s in steps if s.direction == direction):
            mode = f"pulses, code {item.code:+d}" if item.pulses else "fallback"
            axis.plot(item.time_s * 1e6, (item.frequency_hz - item.target_hz) / 1e6, linewidth=1,
                      label=f"{mode}, {item.settle_s * 1e6:.2f} us")
        axis.axhspan(-0.1, 0.1, color="0.85", zorder=0)
        axis.set_ylim(-1.5, 1.5)
        axis.set_xlim(0, 3)
        axis.set_xlabel("time after the rate write (us)")
        axis.set_title(name, fontsize=9)
        axis.legend(fontsize=6, loc="lower right")
    axes[0].set_ylabel("frequency error (MHz)")
    figure.suptitle(f"Rate steps, model, {run_title(folder, label)}", fontsize=9)
    return save(figure, out)


PATH_NAMES = {"divider": "divider and PFD delay", "vco_vdd": "tank on vdd", "varactor": "varactor bias",
              "vco_bias": "tail bias", "buffer": "output buffer", "ldo": "regulator", "total": "total"}


def supply_plot(folder, out, label=""):
    n, result, _, _ = supply_model(folder)
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    for path in ("total",) + pushing.PATHS:
        values = 2 * np.abs(result.displacement[path]) * 1e12
        axis.loglog(result.frequencies / 1e6, values, linewidth=2 if path == "total" else 1,
                    color="k" if path == "total" else None, label=PATH_NAMES[path])
    axis.axhline(5, color="r", linestyle=":", linewidth=1, label="limit 5 ps")
    axis.set_xlabel("supply sine frequency (MHz), 10 mV on vdd")
    axis.set_ylabel("output jitter (ps peak to peak)")
    axis.set_title(f"Supply jitter by path, N = {n}, model, {run_title(folder, label)}", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    return save(figure, out)


def sweep_plot(folder, out, sweep=SWEEP_CASE, label=""):
    n, _, gains, _ = supply_model(folder)
    run, points = sweep_points(sweep)
    frequency = RIPPLE_HZ
    deviation = [pushing.predicted_deviation(gains, f) / 1e3 for f in frequency]
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.semilogx(frequency / 1e6, deviation, label=f"model, N = {n}, band {gains.band} at {gains.vtune:.2f} V")
    mhz, measured, predicted = zip(*points)
    axis.semilogx(mhz, measured, "o", label=f"transient sweep, {run}")
    axis.semilogx(mhz, predicted, "x", label="the sweep's own quasi-static prediction")
    axis.set_ylim(bottom=0)
    axis.set_xlabel("supply sine frequency (MHz), 10 mV on vdd")
    axis.set_ylabel("tank frequency deviation (kHz)")
    axis.set_title(f"Supply pushing of the tank, schematic, {run_title(folder, label)}", fontsize=9)
    axis.legend(fontsize=6, loc="lower left")
    return save(figure, out)


NOISE_STYLE = {"total": dict(color="k", linewidth=2)}


def noise_plot(folder, out, label=""):
    n, frequency, columns, budget, _ = noise_budget(folder)
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    for name, values in columns.items():
        axis.semilogx(frequency, values, label=f"{name}, {budget[name] * 1e12:.3f} ps",
                      **NOISE_STYLE.get(name, dict(linewidth=1)))
    for edge in JITTER_BAND_HZ:
        axis.axvline(edge, color="0.6", linestyle=":", linewidth=1)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {n / 10:.1f} GHz, estimate, model\n{run_title(folder, label)}",
                   fontsize=8)
    axis.legend(fontsize=6)
    return save(figure, out)


def corner_of(folder):
    return Path(folder).resolve().name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vco", help="vco bench run folder")
    parser.add_argument("--loop", help="loop bench run folder")
    parser.add_argument("--step", help="step bench run folder")
    parser.add_argument("--model", nargs="*", default=[], help="model bench run folders, one a corner")
    parser.add_argument("--pushing", help="model bench run folder to set beside the recorded transient sweep")
    parser.add_argument("--noise", help="model bench run folder with phase_noise30.csv and phase_noise31.csv")
    parser.add_argument("--sweep", default=str(SWEEP_CASE), help="recorded transient sweep table")
    parser.add_argument("--reference-noise", type=float, nargs="*", default=[],
                        help="flat reference phase noise, dBc/Hz, whose jitter to print for each --model folder")
    parser.add_argument("--label", default="", help="the run's name in the titles, for example 'CI 4382648'")
    parser.add_argument("--out", default=str(DOC))
    args = parser.parse_args(argv)
    out = Path(args.out)

    made = []
    if args.vco:
        made.append(tuning(args.vco, out / f"tuning_{corner_of(args.vco)}.png", args.label))
    if args.loop:
        made.append(lock_transient(args.loop, out / f"lock_{corner_of(args.loop)}.png", args.label))
    if args.step:
        made.append(step(args.step, out / "step.png"))
    for folder in args.model:
        corner = corner_of(folder)
        if args.reference_noise:
            params, bands, _ = fitted_params(folder, with_bank=False)
            for n in RATES:
                vtune = model.Curve(*params.bands[bands[n]]).voltage(n * params.reference_hz)
                for level in args.reference_noise:
                    jitter = reference_jitter(params, n, vtune, bands[n], level)
                    print(f"# {corner} N={n}, reference at {level:g} dBc/Hz: {jitter * 1e12:.3f} ps rms")
        made.append(model_step_plot(folder, out / f"steps_{corner}.png", args.label))
        made.append(supply_plot(folder, out / f"supply_{corner}.png", args.label))
    if args.pushing:
        made.append(sweep_plot(args.pushing, out / f"pushing_{corner_of(args.pushing)}.png", args.sweep, args.label))
    if args.noise:
        made.append(noise_plot(args.noise, out / f"phase_noise_{corner_of(args.noise)}.png", args.label))
        _, _, _, budget, totals = noise_budget(args.noise)
        print(f"# {corner_of(args.noise)} total " + ", ".join(f"N={n} {value * 1e12:.3f} ps" for n, value in totals.items()))
        for name, value in budget.items():
            print(f"# {corner_of(args.noise)} worse rate, {name}: {value * 1e12:.3f} ps rms")
    for path in made:
        print(path)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, MeasurementError, model.ParameterError) as error:
        sys.exit(f"plots: {error}")
