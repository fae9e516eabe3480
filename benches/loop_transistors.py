#!/usr/bin/env python3
"""The loop bench with its settling runs and both rate steps on the whole transistor loop, about an hour a corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402

if __name__ == "__main__":
    try:
        loop.main(transistors=True, description=__doc__)
    except (loop.bench.SimulationError, loop.edges.MeasurementError, loop.fit.FitError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
