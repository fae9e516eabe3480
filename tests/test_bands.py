import math

import pytest

from stophop.bands import coverage

GHZ = 1e9
MHZ = 1e6

# eight bands 42 MHz apart and 80 MHz wide, the lowest from 2.86 GHz
NOMINAL = [((2.86 + 0.042 * k) * GHZ, (2.94 + 0.042 * k) * GHZ) for k in range(8)]


def test_nominal_bank():
    result = coverage(NOMINAL)
    assert result.low_hz == pytest.approx(2.86 * GHZ)
    assert result.high_hz == pytest.approx(3.234 * GHZ)
    assert result.overlap_hz == pytest.approx(38 * MHZ)


def test_order_does_not_matter_and_worst_overlap_wins():
    bands = [
        (3.10 * GHZ, 3.20 * GHZ),
        (2.95 * GHZ, 3.03 * GHZ),
        (3.00 * GHZ, 3.11 * GHZ),
    ]
    forward = coverage(bands)
    backward = coverage(bands[::-1])
    for result in (forward, backward):
        assert result.low_hz == pytest.approx(2.95 * GHZ)
        assert result.high_hz == pytest.approx(3.20 * GHZ)
        # 30 MHz between the lower pair, 10 MHz between the upper pair
        assert result.overlap_hz == pytest.approx(10 * MHZ)


def test_bands_outside_the_window_do_not_set_the_overlap():
    bands = [
        (2.70 * GHZ, 2.801 * GHZ),
        (2.80 * GHZ, 3.00 * GHZ),
        (2.97 * GHZ, 3.13 * GHZ),
        (3.10 * GHZ, 3.30 * GHZ),
    ]
    result = coverage(bands)
    assert result.low_hz == pytest.approx(2.70 * GHZ)
    assert result.overlap_hz == pytest.approx(30 * MHZ)


def test_gap_below_centre_cuts_the_span():
    bands = [
        (2.90 * GHZ, 2.99 * GHZ),
        (3.00 * GHZ, 3.08 * GHZ),
        (3.06 * GHZ, 3.15 * GHZ),
    ]
    result = coverage(bands)
    assert result.low_hz == pytest.approx(3.00 * GHZ)
    assert result.high_hz == pytest.approx(3.15 * GHZ)
    assert result.overlap_hz == pytest.approx(-10 * MHZ)


def test_centre_in_a_gap_gives_an_empty_span():
    bands = [(2.90 * GHZ, 3.04 * GHZ), (3.06 * GHZ, 3.20 * GHZ)]
    result = coverage(bands)
    assert result.low_hz == result.high_hz == pytest.approx(3.05 * GHZ)
    assert result.overlap_hz == pytest.approx(-20 * MHZ)


@pytest.mark.parametrize(
    "bands",
    [
        [],
        None,
        [(2.9 * GHZ, math.nan), (3.0 * GHZ, 3.1 * GHZ)],
        [(3.1 * GHZ, 3.0 * GHZ), (2.9 * GHZ, 3.05 * GHZ)],
        [(2.9 * GHZ,), (3.0 * GHZ, 3.1 * GHZ)],
        [("fast", "slow"), (3.0 * GHZ, 3.1 * GHZ)],
    ],
    ids=["empty", "none", "nan", "high-below-low", "one-end", "text"],
)
def test_bad_input_raises(bands):
    with pytest.raises(ValueError):
        coverage(bands)


def test_one_band_in_the_window_raises():
    with pytest.raises(ValueError):
        coverage([(2.90 * GHZ, 3.20 * GHZ), (3.30 * GHZ, 3.40 * GHZ)])
