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
