"""The transistor PFD held off by en: no edge from the idle time reaches up or dn at the release.

Each case runs the PFD alone at tt with its pump loads, ref, div and en through
the drivers, en low until the release and high after it. At the release the
inputs stand in a chosen state (either or both high), and the first up or dn
must rise only at the first input edge after it, with the first pair's up minus
down equal to the phase between those edges.
"""

import numpy as np
import pytest

from stophop import bench, edges, slip

PERIOD = 10e-9
FIRST = 2e-9
CYCLES = 5
VDD = 1.2  # tt


def release_run(tmp_path, lag, release):
    """ref rising at FIRST + k PERIOD, div `lag` later, en rising at `release` at its source."""
    run = bench.context(["pfd"], ["--corner", "tt", "--dir", str(tmp_path)])
    ref = [FIRST + k * PERIOD for k in range(CYCLES)]
    div = [t + lag for t in ref]
    stop = FIRST + (CYCLES - 0.45) * PERIOD
    return slip.simulate_release(run, ref, div, release, stop, "release")


# (lag of div after ref, release after a ref edge, the inputs that are high at the release)
CASES = [
    (-0.3e-9, 1.0e-9, "both"),   # div 0.3 ns early, both still high
    (-0.3e-9, 4.0e-9, "ref"),    # div low again, ref still high
    (6.0e-9, 8.0e-9, "div"),     # div 6 ns late and high, ref low
]


@pytest.mark.parametrize("lag, after, high", CASES, ids=[case[2] for case in CASES])
def test_first_pulses_start_at_the_first_edges_after_the_release(tmp_path, lag, after, high):
    result = release_run(tmp_path, lag, FIRST + PERIOD + after)
    release = result.release_s
    inputs = np.sort(np.concatenate([result.ref_edges, result.div_edges]))
    first_input = inputs[inputs > release][0]
    for name in ("up", "dn"):
        rises = edges.crossings(result.time, getattr(result, name), VDD / 2, "rise")
        after_release = rises[rises > release]
        assert after_release.size, f"{name} never rises after the release"
        # the PFD's own delay from pin to output is some 100 ps; an edge kept from the
        # idle time would instead rise within a few 100 ps of the release itself
        assert after_release[0] > first_input, (
            f"{name} rose at {after_release[0] * 1e9:.3f} ns, before the first input edge after the "
            f"release at {first_input * 1e9:.3f} ns ({high} high at the release)")


def test_first_pair_after_the_release_reads_the_phase_as_the_later_pairs(tmp_path):
    result = release_run(tmp_path, -0.3e-9, FIRST + PERIOD + 4.0e-9)
    nets, phases = slip.release_cycles(result, VDD)
    assert nets.size >= 3
    assert phases == pytest.approx(-0.3e-9, abs=5e-12)
    # div 0.3 ns early pumps down; the first pair as the last, within 20 ps
    assert -0.5e-9 < nets[-1] < -0.2e-9
    assert abs(slip.release_error(nets, phases)) < 20e-12
