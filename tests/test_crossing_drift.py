
import pytest

from stophop.lock import MeasurementError

from bench_loader import load


drift = load("crossing_drift")

VOLTS = [0.30, 0.40, 0.50, 0.60, 0.70, 0.80]


def band(at_030, slope=160e6):
    """A straight tuning curve, slope in Hz per volt."""
    return VOLTS, [at_030 + slope * (v - 0.30) for v in VOLTS]


# one temperature: eight bands 42 MHz apart, band 0 highest
def bank(shift=0.0):
    return {code: band(3.19e9 - 42e6 * code + shift) for code in range(8)}


# header temperature

def test_header_temperature_replaced():
    text = "* slow\n.lib x mos_ss\n.temp 105\n.param vdd=1.14\n"
    out = drift.header_at(text, -40)
    assert ".temp -40\n" in out
    assert ".temp 105" not in out
    assert ".param vdd=1.14" in out


@pytest.mark.parametrize("text", ["* slow\n.param vdd=1.14\n", ".temp 27\n.temp 105\n", ""])
def test_header_without_one_temperature_fails(text):
    with pytest.raises(MeasurementError):
        drift.header_at(text, -40)


# band search

def test_search_picks_band_nearest_at_vmid():
    # band 3 at 0.55 V: 3.19 - 0.126 + 0.04 = 3.104 GHz, band 2 at 3.146, band 4 at 3.062
    assert drift.search_band(bank(), 0.55, 3.1e9) == 3
    assert drift.search_band(bank(), 0.55, 3.0e9) == 5


def test_search_follows_vmid():
    # at 0.30 V band 2 gives 3.106 GHz and band 3 3.064 GHz
    assert drift.search_band(bank(), 0.30, 3.1e9) == 2


def test_search_rejects_empty_or_garbled_curves():
    with pytest.raises(MeasurementError):
        drift.search_band({}, 0.55, 3.0e9)
    with pytest.raises(MeasurementError):
        drift.search_band({0: ([0.3, 0.8], [3.0e9])}, 0.55, 3.0e9)
    with pytest.raises(MeasurementError):
        drift.search_band({0: ([0.3, 0.8], [3.1e9, 3.0e9])}, 0.55, 3.0e9)


# held codes

def test_held_code_moves_lock_voltage_the_right_way():
    # the tank is 16 MHz slower hot, so a code held from cold locks 0.1 V higher
    curves = {-40: bank(+8e6), 105: bank(-8e6)}
    cases = {(c["rate"], c["found"], c["held"]): c for c in drift.held_cases(curves, 0.55)}
    cold = cases[(30, -40, -40)]
    hot = cases[(30, -40, 105)]
    assert cold["band"] == hot["band"]
    assert hot["vlock"] - cold["vlock"] == pytest.approx(0.1, abs=1e-9)
    back = cases[(30, 105, -40)]
    assert back["vlock"] < cases[(30, 105, 105)]["vlock"]


def test_held_code_needs_two_temperatures():
    with pytest.raises(MeasurementError):
        drift.held_cases({-40: bank()}, 0.55)


def test_lock_outside_the_curve_is_extrapolated_not_clipped():
    # a tank 100 MHz slower hot pushes band 5's 3.0 GHz lock from 0.425 to 1.05 V
    curves = {-40: bank(), 105: bank(-100e6)}
    cases = {(c["rate"], c["found"], c["held"]): c for c in drift.held_cases(curves, 0.55)}
    assert cases[(30, -40, -40)]["vlock"] == pytest.approx(0.425, abs=1e-6)
    assert cases[(30, -40, 105)]["vlock"] == pytest.approx(1.05, abs=1e-6)
    low, high = drift.extremes(list(cases.values()))
    assert high > drift.WINDOW[1]


def test_extremes_in_either_order():
    cases = [dict(vlock=0.31), dict(vlock=0.78), dict(vlock=0.55)]
    assert drift.extremes(cases) == (0.31, 0.78)
    assert drift.extremes(cases[::-1]) == (0.31, 0.78)
    with pytest.raises(MeasurementError):
        drift.extremes([])


# the oscillator range at the corner's own temperature

def test_corner_coverage_reads_the_corner_temperature_in_either_order(capsys):
    from stophop.bands import coverage

    cold, hot = bank(), bank(shift=-30e6)
    for curves in ({-40: cold, 105: hot}, {105: hot, -40: cold}):
        at_cold = drift.corner_curves(curves, -40.0)
        at_hot = drift.corner_curves(curves, 105.0)
        assert at_cold == [f for _, f in cold.values()]
        assert at_hot == [f for _, f in hot.values()]
    drift.vco.print_coverage(at_hot)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = coverage([(f[0], f[-1]) for _, f in hot.values()])
    assert float(printed["covered_low_ghz"]) == pytest.approx(expected.low_hz / 1e9, abs=1e-4)
    assert float(printed["covered_high_ghz"]) == pytest.approx((coverage([(f[0], f[-1]) for _, f in cold.values()]).high_hz - 30e6) / 1e9, abs=1e-4)
    assert float(printed["overlap_mhz"]) == pytest.approx(expected.overlap_hz / 1e6, abs=0.01)


def test_corner_coverage_needs_curves_at_the_corner_temperature():
    with pytest.raises(MeasurementError):
        drift.corner_curves({-40: bank(), 105: bank()}, 27.0)
