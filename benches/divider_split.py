#!/usr/bin/env python3
"""Feedback-delay slope against vdd, and each block's share of it, with one block at a time on a fixed supply."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stophop import bench, pushing  # noqa: E402

CELLS = ["bias", "ldo", "coil", "bankdrv", "vco", "prescaler", "counter", "pfd", "chargepump", "loopfilter", "outbuf"]


def main():
    run = bench.context(CELLS, description=__doc__)
    whole, shares, bias = pushing.divider_split(run)
    print(f"# {run.corner}, bias from {bias}")
    print(f"divider.slope_ps_per_v = {whole * 1e12:.1f}")
    for name, share in shares.items():
        print(f"divider.share_{name}_ps_per_v = {share * 1e12:.1f}")


if __name__ == "__main__":
    main()
