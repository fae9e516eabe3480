import pytest

from stophop import bench


def test_analysis_seconds_adds_every_analysis():
    text = "Total analysis time (seconds) = 25.25\nnoise\nTotal analysis time (seconds) = 1.5e1\n"
    assert bench.analysis_seconds(text) == pytest.approx(40.25)


def test_analysis_seconds_missing_fails():
    with pytest.raises(bench.SimulationError):
        bench.analysis_seconds("No. of Data Rows : 1367\n")


def test_read_table_rejects_wrong_columns(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 1 0 2\n1e-9 1.1 1e-9 2.1\n")
    time, (first, second) = bench.read_table(path, 2)
    assert list(second) == [2, 2.1]
    with pytest.raises(bench.SimulationError):
        bench.read_table(path, 3)
    with pytest.raises(bench.SimulationError):
        bench.read_table(tmp_path / "missing.dat", 1)


def test_failure_names_a_failed_operating_point_at_either_exit_code():
    output = "doing analysis\nError: Transient op failed, timestep too small\n"
    assert bench.failure(output, 0) == "no operating point"
    assert bench.failure(output, 1) == "no operating point"


def test_failure_other_errors_and_clean_runs():
    assert bench.failure("Error: singular matrix\n", 0) == "error: singular matrix"
    assert bench.failure("all fine\n", 1) == "ngspice exit 1"
    assert bench.failure("warning: timestep too small, retrying\nall fine\n", 0) is None
    assert bench.failure("all fine\n", 0) is None


def test_operating_voltages_keep_node_voltages_only():
    text = ("vreg = 9.5e-01\nxpre.q = 1.15\nn.xcnt.xm1.di = 0.3\nl.xcoil.l1#branch = -2.3e-03\n"
            "n.xbias.xma.nsg13_lv_nmos#gp = 5.4e-01\n\nvdd#branch = -1e-2\n")
    assert bench.operating_voltages(text) == {"vreg": 0.95, "xpre.q": 1.15}


def test_operating_voltages_refuse_garbled_empty_or_non_finite():
    for text in ("vreg = 0.95 volts\n", "vdd#branch = -1e-2\n", "vreg = nan\n", "vreg 0.95\n", " = 0.5\n"):
        with pytest.raises(bench.SimulationError):
            bench.operating_voltages(text)


def test_typical_run_takes_the_typical_header_and_vdd(tmp_path):
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "slow", 1.14, 105)
    typical = bench.typical(run)
    assert typical.vdd == pytest.approx(1.2) and typical.corner == "slow" and typical.folder == tmp_path
    assert typical.header == tmp_path / "header_typical.spice" and typical.header.read_text()
