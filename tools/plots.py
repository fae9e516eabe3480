#!/usr/bin/env python3
"""Datasheet plots from bench run folders: tuning curves, lock transient and pulsed step."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent.parent / "doc"


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def tuning(folder, out):
    data = rows(Path(folder) / "vco_curves.csv")
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    for band in sorted({int(row["band"]) for row in data}):
        points = [(float(r["vtune_v"]), float(r["frequency_ghz"])) for r in data if int(r["band"]) == band]
        axis.plot(*zip(*points), marker=".", label=f"band {band}")
    axis.axhspan(2.98, 3.12, color="0.9", zorder=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"VCO bands, schematic, {Path(folder).name}")
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def lock_transient(folder, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for rate in (30, 31):
        data = rows(Path(folder) / f"phase{rate}.csv")
        axis.plot([float(r["time_s"]) * 1e9 for r in data], [float(r["phase_error_s"]) * 1e12 for r in data],
                  marker=".", label=f"N = {rate}")
    axis.axhline(0, color="0.5", linewidth=0.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("div minus ref (ps)")
    axis.set_title(f"Lock from a 100 ps phase error, schematic, {Path(folder).name}")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def step(folder, out, target=3.1e9):
    data = rows(Path(folder) / "step.csv")
    time = [float(r["time_s"]) * 1e6 for r in data]
    frequency = [float(r["frequency_hz"]) for r in data]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5, 6), dpi=100, sharex=True)
    top.plot(time, [f / 1e9 for f in frequency], marker=".")
    top.set_ylabel("frequency (GHz)")
    top.set_title(f"3.0 to 3.1 GHz step with pulses, schematic, {Path(folder).name}")
    middle.plot(time, [(f - target) / 1e6 for f in frequency], marker=".")
    middle.axhspan(-0.1, 0.1, color="0.85", zorder=0)
    middle.set_ylim(-2, 2)
    middle.set_ylabel("error (MHz)")
    bottom.plot(time, [float(r["vtune_v"]) for r in data], label="vtune")
    bottom.plot(time, [float(r["ser_v"]) for r in data], label="ser")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V, mean over each ref cycle")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vco", help="vco bench run folder")
    parser.add_argument("--loop", help="loop bench run folder")
    parser.add_argument("--step", help="step bench run folder")
    args = parser.parse_args()
    if args.vco:
        tuning(args.vco, DOC / "tuning.png")
    if args.loop:
        lock_transient(args.loop, DOC / "lock.png")
    if args.step:
        step(args.step, DOC / "step.png")


if __name__ == "__main__":
    main()
