import numpy as np
import pytest

from stophop import model, trim

BANDS = {30: 5, 31: 2}


@pytest.fixture(scope="module")
def nominal():
    return model.nominal_params()


def flat_params(up_width=265e-12, dn_width=265e-12, up=100e-6, dn=100e-6):
    grid = np.array([0.0, 1.2])
    vtune = np.array([0.3, 0.8])
    return model.Params(
        reference_hz=100e6, r1=12.5e3, c1=54e-12, c2=2.5e-12, r3=5e3, c3=0.9e-12, vmid=0.55,
        pump_vcp=grid, pump_up={1: np.full(2, up)}, pump_dn={1: np.full(2, dn)},
        boost_codes=np.array([0.0, 255.0]),
        boost_up_ser=np.array([0.0, 408e-6]), boost_up_vcp=np.array([0.0, 25.5e-6]),
        boost_dn_ser=np.array([0.0, 408e-6]), boost_dn_vcp=np.array([0.0, 25.5e-6]),
        up_width_s=up_width, dn_width_s=dn_width, divider_delay_s=0.0,
        bands={5: (vtune, 2.986e9 + 160e6 * (vtune - 0.55)), 2: (vtune, 3.112e9 + 160e6 * (vtune - 0.55))},
    )


# the update rule

def test_positive_count_moves_any_code_down_and_negative_moves_it_up():
    for start in (-40, 40):
        fast = trim.Direction("up", start)
        assert trim._update(fast, 12) is False
        assert fast.code == start - 1
        slow = trim.Direction("up", start)
        trim._update(slow, -12)
        assert slow.code == start + 1


def test_dead_band_converges_without_moving():
    for residual in (-2, 0, 2):
        direction = trim.Direction("down", 70)
        assert trim._update(direction, residual) is False
        assert direction.converged and direction.code == 70 and direction.steps == 0
    direction = trim.Direction("down", 70)
    trim._update(direction, 4)
    assert not direction.converged and direction.code == 69


def test_four_reversals_converge_and_counts_are_per_direction():
    direction = trim.Direction("up", -90)
    for residual in (10, 10, -10, 10, -10):
        trim._update(direction, residual)
        assert not direction.converged
    assert direction.reversals == 3
    trim._update(direction, 10)
    assert direction.reversals == 4 and direction.converged
    other = trim.Direction("down", 90)
    trim._update(other, -10)
    assert other.reversals == 0 and other.steps == 1


def test_fallback_after_64_steps_or_at_the_end_of_the_code():
    direction = trim.Direction("up", 0)
    results = [trim._update(direction, 10) for _ in range(64)]
    assert results[-1] is True and not any(results[:-1])
    assert direction.code == -64
    end = trim.Direction("down", 254)
    assert trim._update(end, -10) is True and end.code == 255
    end = trim.Direction("up", -254)
    assert trim._update(end, 10) is True and end.code == -255


# helpers

def test_static_offset_from_unequal_widths_and_currents():
    assert trim.static_offset(flat_params(265e-12, 360e-12), 0.55) == pytest.approx(95e-12, abs=1e-18)
    assert trim.static_offset(flat_params(360e-12, 265e-12), 0.55) == pytest.approx(-95e-12, abs=1e-18)
    # 10% more down current at equal widths leaves div 30 ps late, 10% more up current 30 ps early
    assert trim.static_offset(flat_params(300e-12, 300e-12, dn=110e-6), 0.55) == pytest.approx(30e-12, abs=1e-18)
    assert trim.static_offset(flat_params(300e-12, 300e-12, up=110e-6), 0.55) == pytest.approx(-30e-12, abs=1e-18)


def test_seed_follows_the_logic_formula():
    # counts at vmid: 1024 * 2.986 / 3.0 = 1019, 1024 * 3.112 / 3.1 = 1028, so
    # (198 * 9 + 8) >> 4 = 111 LSB, negative for the step to 3.1 GHz
    assert trim.seed_codes(flat_params(), BANDS) == (-111, 111)
    assert trim.seed_codes(flat_params(), BANDS, seed=99) == (-56, 56)


def test_rate_step_fires_the_pulses_in_the_order_of_the_sign(nominal):
    start = trim.locked(nominal, 30, 5, cycles=50)
    for code in (-60, 60):
        loop = start.copy()
        loop.trace = []
        result = trim.rate_step(loop, 31, 2, code, cycles=20, copy=False)
        times = np.array([row[0] for row in loop.trace])
        ser = np.array([row[2] for row in loop.trace])
        at_write = np.interp(result.write_s, times, ser)
        after_first = np.interp(result.write_s + 80e-9, times, ser)
        after_second = np.interp(result.write_s + 130e-9, times, ser)
        # 96 uA for 80 ns into about 57 pF, then 30 ns of it back (the pump adds its own share)
        assert after_first - at_write == pytest.approx(np.sign(code) * 0.134, rel=0.1)
        assert after_second - after_first == pytest.approx(-np.sign(code) * 0.050, rel=0.3)


def test_rate_step_without_pulses_is_the_plain_step(nominal):
    start = trim.locked(nominal, 30, 5)
    plain = trim.rate_step(start, 31, 2, -100, pulses=False, cycles=600)
    zero = trim.rate_step(start, 31, 2, 0, cycles=600)
    assert not plain.pulses
    assert plain.settle_s == pytest.approx(zero.settle_s, abs=1e-15)
    assert 1.5e-6 < plain.settle_s < 4e-6
    pulsed = trim.rate_step(start, 31, 2, -100, cycles=600)
    assert pulsed.settle_s < plain.settle_s / 2


def first_cycles_hz(params, before, after):
    """Mean frequency of the first cycles after a plain step from rate before to rate after."""
    start = trim.locked(params, before, BANDS[before], cycles=50)
    step = trim.rate_step(start, after, BANDS[after], 0, pulses=False, cycles=3, window=1)
    return step.cycles[2][:2]


@pytest.mark.parametrize("up_hz, down_hz", [(60e6, -20e6), (-20e6, 60e6)])
def test_steps_each_way_take_their_own_bank_table(up_hz, down_hz):
    plain = flat_params()
    tables = {"up": (np.array([0.0, 5e-9]), np.full(2, up_hz)), "down": (np.array([0.0, 5e-9]), np.full(2, down_hz))}
    tabled = flat_params()
    tabled.bank_step = tables
    # the write opens a cycle, so its first 5 ns carry the offset and the cycle's mean moves by half of it
    for (before, after), offset in (((30, 31), up_hz), ((31, 30), down_hz)):
        moved = first_cycles_hz(tabled, before, after) - first_cycles_hz(plain, before, after)
        assert moved[0] == pytest.approx(offset / 2, rel=0.05)
        assert abs(moved[1]) < 0.05 * abs(offset)


def test_design_code_from_the_charge_on_c1():
    # 0.1 V on C1 plus the overshoot that 2 of 8 cycles take back: 54 pF * 0.1333 V / 80 ns
    # = 90 uA, 56 LSB of 1.6 uA, and the sign follows the step
    params = flat_params()
    assert trim.design_code(params, 0.50, 0.60, (8, 2, 2)) == 56
    assert trim.design_code(params, 0.60, 0.50, (8, 2, 2)) == -56


# the trim on the model

def test_trim_moves_codes_from_either_side_to_the_best(nominal):
    # The nominal lock leaves div 1 ps early, so the baseline reads early throughout and
    # each window after the pulses counts on its own. Best codes of a sweep: -98 and +96.
    for codes in ((-111, 84), (-80, 120)):
        result = trim.trim(nominal, BANDS, codes, cycles=300)
        assert not result.fallback and result.converged
        assert abs(result.up.code + 98) <= 3 and abs(result.down.code - 96) <= 3
        assert result.up.final.settle_s < 1.6e-6 and result.down.final.settle_s < 1e-6


def test_first_moves_follow_the_count(nominal):
    result = trim.trim(nominal, BANDS, (-111, 84), cycles=300)
    up_codes = [code for code, _, _ in result.up.trajectory]
    down_codes = [code for code, _, _ in result.down.trajectory]
    assert up_codes[:3] == [-111, -110, -109] and down_codes[:3] == [84, 85, 86]
    result = trim.trim(nominal, BANDS, (-80, 120), cycles=300)
    down_codes = [code for code, _, _ in result.down.trajectory]
    assert down_codes[:3] == [120, 119, 118]


def test_rate_step_rejects_bad_widths(nominal):
    start = trim.locked(nominal, 30, 5, cycles=20)
    with pytest.raises(ValueError):
        trim.rate_step(start, 31, 2, -50, widths=(0, 2, 3))
    with pytest.raises(ValueError):
        trim.rate_step(start, 31, 2, -50, widths=(8, -1, 3))


def test_trim_from_the_seed_reaches_the_best_code(nominal):
    # best codes of a sweep at nominal: -98 (0.53 us) and +96 (0.49 us)
    codes = trim.seed_codes(nominal, BANDS)
    result = trim.trim(nominal, BANDS, codes, cycles=300)
    assert abs(result.up.code + 98) <= 3 and abs(result.down.code - 96) <= 3
    assert result.up.final.settle_s < 1e-6 and result.down.final.settle_s < 1e-6


def test_saturated_baseline_counts_the_window_alone():
    saturated = trim.StepResult(-100, True, 0.0, -32, -32, 0, 0.0, (), 0.0)
    assert trim.residual_count(saturated) == -32
    early = trim.StepResult(100, True, 0.0, 32, 32, 0, 0.0, (), 0.0)
    assert trim.residual_count(early) == 32
    mixed = trim.StepResult(100, True, 0.0, -32, -30, 2, 0.0, (), 0.0)
    assert trim.residual_count(mixed) == -30
    unsaturated = trim.StepResult(100, True, 0.0, -20, -16, 4, 0.0, (), 0.0)
    assert trim.residual_count(unsaturated) == 4


def test_steps_on_one_running_loop_match_the_locked_start(nominal):
    # with 300 cycles between steps the tail has fallen well below the 1 ps lock offset
    alone = trim.trim(nominal, BANDS, (-93, 96), cycles=100)
    running = trim.trim(nominal, BANDS, (-93, 96), cycles=100, dwell=300)
    assert running.codes == alone.codes
    assert [row[:2] for row in running.up.trajectory] == [row[:2] for row in alone.up.trajectory]
    assert [row[:2] for row in running.down.trajectory] == [row[:2] for row in alone.down.trajectory]
