import math
from pathlib import Path

import numpy as np
import pytest

from bench_loader import load
from stophop.edges import MeasurementError
from stophop.spur import SpurError

bench = load("outbuf")
CASES = Path(__file__).resolve().parent / "cases"


def write_wave(path, share, swing=1.2, cycles=None, tank_share=0.5):
    """wrdata columns of the bench: tank, clock, clkp and clkn, with the clock's share of time above zero."""
    period = 1 / bench.TARGET
    cycles = cycles or int(bench.STOP / period)
    time = np.arange(0.0, cycles * period, period / 100)
    phase = 2 * math.pi * time / period

    def wave(amplitude, part):
        return amplitude * (np.sin(phase) + math.sin(math.pi * (part - 0.5)))

    clock = wave(swing / 2, share)
    columns = [wave(0.9, tank_share), clock, 0.8 + clock / 2, 0.8 - clock / 2]
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)
    return path


@pytest.mark.parametrize("share", [0.40, 0.60])
def test_measure_known_duty(tmp_path, share):
    figures = bench.measure(write_wave(tmp_path / "duty.txt", share, tank_share=1 - share))
    assert figures["duty_pct"] == pytest.approx(100 * share, abs=0.05)
    assert figures["tank_duty_pct"] == pytest.approx(100 * (1 - share), abs=0.05)
    assert figures["frequency_ghz"] == pytest.approx(3.1, rel=1e-4)
    assert figures["common_mode_v"] == pytest.approx(0.8, abs=0.01)


def test_measure_swing_is_peak_to_peak(tmp_path):
    figures = bench.measure(write_wave(tmp_path / "duty.txt", 0.5, swing=1.2))
    assert figures["swing_v"] == pytest.approx(1.2, rel=1e-3)


def test_stalled_buffer_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.measure(write_wave(tmp_path / "duty.txt", 0.5, swing=0.1))


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.measure(write_wave(tmp_path / "duty.txt", 0.5, cycles=bench.CYCLES))


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(SpurError):
        bench.measure(CASES / "outbuf_garbled.txt")
    with pytest.raises(SpurError):
        bench.measure(tmp_path / "missing.txt")


def test_window_fits_in_the_run():
    assert bench.SETTLE + (bench.CYCLES + 1) / bench.TARGET < bench.STOP
