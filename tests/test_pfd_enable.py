"""The transistor PFD held off by en: no edge from the idle time reaches up or dn at the release.

Each case runs the PFD alone at tt with its pump loads, ref and div through the
drivers, en low until the release and high after it. At the release the inputs
stand in a chosen state (either or both high), and the first up or dn must rise
only at the first input edge after it, with the first pair's up minus down equal
to the phase between those edges.
"""

import numpy as np
import pytest

from stophop import bench, edges, slip

PERIOD = 10e-9
FIRST = 2e-9
CYCLES = 5


def release_run(tmp_path, lag, release):
    """ref rising at FIRST + k PERIOD, div `lag` later, en rising at `release`."""
    run = bench.context(["pfd"], ["--corner", "tt", "--dir", str(tmp_path)])
    vdd = run.vdd
    ref = [FIRST + k * PERIOD for k in range(CYCLES)]
    div = [t + lag for t in ref]
    stop = FIRST + (CYCLES - 0.45) * PERIOD
    body = f"""
.option method=trap
Vdd vdd 0 {vdd}
Vref refs 0 pwl({slip.clock_pwl(ref, slip.REF_HIGH, vdd, stop)})
Rref refs refs2 100
Vdiv divs 0 pwl({slip.clock_pwl(div, slip.DIV_HIGH, vdd, stop)})
Rdiv divs divs2 100
{slip.DRIVERS}
Ven ens 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {vdd})
Ren ens en 1k
Xpfd vdd 0 ref div en up upb dn dnb early pfd
{slip.LOADS}
.control
tran 1p {stop:.6e} 0 10p
wrdata release.txt v(ref) v(div) v(up) v(dn)
.endc
"""
    bench.ngspice(run, "release", run.deck("pfd release", body))
    t, (vref, vdiv, up, dn) = bench.read_table(tmp_path / "release.txt", 4)
    half = vdd / 2
    return dict(ref=edges.crossings(t, vref, half, "rise"), div=edges.crossings(t, vdiv, half, "rise"),
                up=(edges.crossings(t, up, half, "rise"), edges.crossings(t, up, half, "fall")),
                dn=(edges.crossings(t, dn, half, "rise"), edges.crossings(t, dn, half, "fall")))


# (lag of div after ref, release after a ref edge, the inputs that are high at the release)
CASES = [
    (-0.3e-9, 1.0e-9, "both"),   # div 0.3 ns early, both still high
    (-0.3e-9, 4.0e-9, "ref"),    # div low again, ref still high
    (6.0e-9, 8.0e-9, "div"),     # div 6 ns late and high, ref low
]


@pytest.mark.parametrize("lag, after, high", CASES, ids=[case[2] for case in CASES])
def test_first_pulses_start_at_the_first_edges_after_the_release(tmp_path, lag, after, high):
    release = FIRST + PERIOD + after
    waves = release_run(tmp_path, lag, release)
    inputs = np.sort(np.concatenate([waves["ref"], waves["div"]]))
    first_input = inputs[inputs > release + 100e-12][0]
    for name in ("up", "dn"):
        rises = waves[name][0]
        after_release = rises[rises > release]
        assert after_release.size, f"{name} never rises after the release"
        # the PFD's own delay from pin to output is some 100 ps; an edge kept from the
        # idle time would instead rise within a few 100 ps of the release itself
        assert after_release[0] > first_input, (
            f"{name} rose at {after_release[0] * 1e9:.3f} ns, before the first input edge after the "
            f"release at {first_input * 1e9:.3f} ns ({high} high at the release)")


def pair_nets(waves, release):
    """up minus down width of each pulse pair after the release, s."""
    (up_rise, up_fall), (dn_rise, dn_fall) = waves["up"], waves["dn"]
    nets = []
    for up, dn in zip(up_rise[up_rise > release], dn_rise[dn_rise > release]):
        nets.append((up_fall[up_fall > up][0] - up) - (dn_fall[dn_fall > dn][0] - dn))
    return np.array(nets)


def test_first_pair_after_the_release_reads_the_phase_as_the_later_pairs(tmp_path):
    lag = -0.3e-9
    release = FIRST + PERIOD + 4.0e-9
    nets = pair_nets(release_run(tmp_path, lag, release), release)
    assert nets.size >= 3
    # div 0.3 ns early pumps down; the first pair as the last, within 20 ps
    assert -0.5e-9 < nets[-1] < -0.2e-9
    assert nets[0] == pytest.approx(nets[-1], abs=20e-12)
