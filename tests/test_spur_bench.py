import re

import numpy as np
import pytest

from bench_loader import load

bench = load("spur")


def transitions(source):
    """(time, level) of each change of a pwl source, at the middle of its edge."""
    values = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", source).group(1).split()]
    points = list(zip(values[0::2], values[1::2]))
    return [((a[0] + b[0]) / 2, b[1]) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def test_pulse_source_puts_each_edge_early_by_its_drivers_delay():
    timing = {"up": (0.37e-9, 0.81e-9), "dnb": (0.36e-9, 0.81e-9)}
    shift = {"up": (65e-12, 66e-12), "dnb": (64e-12, 61e-12)}
    refs = bench.ref_edges()
    up = transitions(bench.pulse_source("up", timing, 1.2, shift))
    assert len(up) == 2 * refs.size
    assert up[0] == pytest.approx((refs[0] + 0.37e-9 - 65e-12, 1.2))
    assert up[1] == pytest.approx((refs[0] + 0.81e-9 - 66e-12, 0.0))
    dnb = transitions(bench.pulse_source("dnb", timing, 1.2, shift))
    assert dnb[-2] == pytest.approx((refs[-1] + 0.36e-9 - 64e-12, 0.0))
    assert dnb[-1] == pytest.approx((refs[-1] + 0.81e-9 - 61e-12, 1.2))


def test_window_lies_inside_the_run():
    refs = bench.ref_edges()
    start = refs[bench.SETTLE_CYCLES] - bench.QUIET
    assert start + bench.WINDOW_CYCLES * bench.PERIOD <= refs[-1] + bench.PERIOD - bench.QUIET + 1e-15
    assert np.all(np.diff(refs) == pytest.approx(bench.PERIOD))


def run_with(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return bench.bench.Run(tmp_path, tmp_path / "header.spice", netlist, "tt", 1.2, 27.0)


def test_other_blocks_come_from_their_schematics(tmp_path):
    run = run_with(tmp_path, "* extracted\n.SUBCKT chargepump vdd vss\n.ends chargepump\n")
    added = bench.with_other_blocks(run)
    assert added == [cell for cell in bench.CELLS if cell != "chargepump"]
    text = run.netlist.read_text()
    assert text.startswith("* extracted\n")
    assert text.lower().count(".subckt chargepump ") == 1
    assert ".subckt vco " in text.lower()


def test_blocks_given_are_kept(tmp_path):
    run = run_with(tmp_path, ".subckt chargepump a\n.ends\n.subckt pfd b\n.ends\n")
    assert "pfd" not in bench.with_other_blocks(run)


def test_netlist_without_the_pump_fails(tmp_path):
    run = run_with(tmp_path, ".subckt pfd b\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.with_other_blocks(run)
