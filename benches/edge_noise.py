#!/usr/bin/env python3
"""Timing noise of each PFD and divider stage on the edges that time the pump, the model bench's decks alone."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stophop import bench, edges, noise  # noqa: E402

CELLS = ["bias", "ldo", "coil", "bankdrv", "vco", "prescaler", "counter", "pfd", "chargepump", "loopfilter", "outbuf"]


def main():
    run = bench.context(CELLS, description=__doc__)
    started = time.time()
    print(f"# {run.corner}, estimate from .noise at held points of each stage's edge, schematic")
    for source, measure in (("pfd", noise.measure_pfd), ("divider", noise.measure_divider)):
        sigmas = measure(run)
        for stage, sigma in sigmas.items():
            print(f"{source}_{stage}_edge_jitter_fs = {sigma * 1e15:.2f}")
        print(f"{source}_edge_jitter_fs = {noise.stage_sum(sigmas) * 1e15:.2f}")
    cpu = sum(row["cpu_s"] for row in bench.read_decks(run.folder / bench.DECKS))
    print(f"decks_cpu_s = {cpu:.1f}")
    print(f"wall {time.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.SimulationError, edges.MeasurementError, OSError, ValueError) as error:
        print(f"edge noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
