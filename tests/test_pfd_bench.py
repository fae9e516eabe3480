"""The PFD bench's race runs and the rows it prints when they do not reach the wrap's state."""

import numpy as np
import pytest

from bench_loader import load
from stophop import slip
from stophop.edges import MeasurementError
from test_slip import fixed_slip

pfd = load("pfd")


def slips(net_ps=1000.0):
    """Every slip of the bench with up minus down of net_ps a cycle, pumping towards the offset."""
    return {name: fixed_slip(offset, np.full(slip.cycles_for(offset) - 1, -np.sign(offset) * net_ps))
            for name, offset in slip.SLIPS.items()}


def held_below(turn):
    """Race points from a detector that holds the second edge at leads below turn, 300 ps later."""
    def points(run, leads, prefix):
        return [slip.RacePoint(lead, lead < turn, 300e-12 if lead < turn else float("nan")) for lead in leads]
    return points


def test_run_race_adds_fine_leads_below_the_turn(monkeypatch):
    asked = []

    def points(run, leads, prefix):
        asked.append(prefix)
        return held_below(35e-12)(run, leads, prefix)
    monkeypatch.setattr(pfd, "race_points", points)
    found = pfd.run_race(None)
    assert asked == ["race", "race_fine"]
    assert slip.race_time([(point.lead_s, point.held) for point in found]) == pytest.approx(35e-12, abs=0.6e-12)


def test_run_race_without_the_wrap_state_gives_none_and_says_why(monkeypatch, capsys):
    def refuse(run, leads, prefix):
        raise slip.RaceStateError("race run: dn is not set alone before the racing edges")
    monkeypatch.setattr(pfd, "race_points", refuse)
    assert pfd.run_race(None) is None
    assert "dn is not set alone" in capsys.readouterr().out


def test_run_race_passes_a_garbled_run_on(monkeypatch):
    def garbled(run, leads, prefix):
        raise MeasurementError("race run: 1 ref and 3 div edges")
    monkeypatch.setattr(pfd, "race_points", garbled)
    with pytest.raises(MeasurementError):
        pfd.run_race(None)


def printed(text):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines() if " = " in line
            and not line.startswith("#")}


def test_slip_figures_print_a_failing_state_row_and_still_the_slips_rows(capsys):
    pfd.slip_figures(slips(), None)
    rows = printed(capsys.readouterr().out)
    assert rows["race_state_held"] == "0"
    assert rows["race_ps"] == "0.0"
    assert rows["wrong_sign_ns"] == "0.000"
    assert rows["slip_sign_errors"] == "0"
    assert "model_misses" in rows
    assert "hold_delay_ps" not in rows


def test_slip_figures_with_the_race_measured(capsys):
    leads = list(slip.RACE_LEADS)
    pfd.slip_figures(slips(), held_below(35e-12)(None, leads, "race"))
    rows = printed(capsys.readouterr().out)
    assert rows["race_state_held"] == "1"
    assert float(rows["race_ps"]) == pytest.approx(30.0, abs=10.0)
    assert float(rows["hold_delay_ps"]) == pytest.approx(300.0, abs=1.0)


def test_slip_figures_count_a_slip_pumping_the_wrong_way(capsys):
    wrong = slips()
    name = next(iter(pfd.ONE_MHZ))
    count = slip.cycles_for(slip.SLIPS[name]) - 1
    wrong[name] = fixed_slip(slip.SLIPS[name], np.full(count, np.sign(slip.SLIPS[name]) * 1000.0))
    pfd.slip_figures(wrong, None)
    rows = printed(capsys.readouterr().out)
    assert float(rows["wrong_sign_ns"]) > 9.0  # nearly the whole 10 ns period


# releases of en

def release_result(error, div_high):
    """A release case's return: four held ref edges, four after, a flat 100 uA supply and the given error."""
    refs = slip.FIRST_EDGE + pfd.PERIOD * np.arange(pfd.HELD_CYCLES + pfd.RELEASE_PAIRS)
    time = np.linspace(0.0, refs[-1] + 5e-9, 2001)
    result = slip.Release(refs[pfd.HELD_CYCLES - 1] + 0.2e-9, refs, refs + 0.1e-9, time, time * 0, time * 0,
                          np.full(time.size, 100e-6), True, div_high)
    nets = np.full(4, 100e-12)
    return result, nets, nets, error


def patched_releases(monkeypatch, errors, high=("behind_4p5",)):
    def case(run, lead, name):
        case_name = name.removeprefix("release_")
        return release_result(errors[case_name], case_name in high)
    monkeypatch.setattr(pfd, "release_case", case)


# the same errors in both orders
@pytest.mark.parametrize("errors", [
    {"ahead_0p3": 2e-12, "ahead_4p5": -7e-12, "behind_0p2": 9.4e-9, "behind_0p6": -9.6e-9, "behind_4p5": 1e-12},
    {"ahead_0p3": -7e-12, "ahead_4p5": 2e-12, "behind_0p2": -9.6e-9, "behind_0p6": 9.4e-9, "behind_4p5": 1e-12},
])
def test_release_rows_split_leads_from_lags_and_keep_the_worst(monkeypatch, capsys, errors):
    patched_releases(monkeypatch, errors)
    pfd.release_figures(None)
    rows = printed(capsys.readouterr().out)
    assert float(rows["release_error_ps"]) == pytest.approx(7.0)
    assert float(rows["release_lag_error_ps"]) == pytest.approx(9600.0)
    assert float(rows["enabled_current_ua"]) == pytest.approx(100.0)


def test_releases_that_never_find_div_high_are_refused(monkeypatch):
    patched_releases(monkeypatch, dict.fromkeys([*pfd.LEADS, *pfd.LAGS], 1e-12), high=())
    with pytest.raises(MeasurementError):
        pfd.release_figures(None)


def test_a_garbled_release_error_is_refused(monkeypatch):
    errors = dict.fromkeys([*pfd.LEADS, *pfd.LAGS], 1e-12)
    errors["behind_0p6"] = float("nan")
    patched_releases(monkeypatch, errors)
    with pytest.raises(MeasurementError):
        pfd.release_figures(None)


def test_release_comes_after_the_falling_edge_of_the_released_ref_edge(monkeypatch):
    asked = {}

    def simulate(run, ref, div, release, stop, name):
        asked.update(ref=ref, div=div, release=release, stop=stop)
        raise MeasurementError("stop here")
    monkeypatch.setattr(slip, "simulate_release", simulate)
    with pytest.raises(MeasurementError):
        pfd.release_case(None, -0.2e-9, "release_behind_0p2")
    released = asked["ref"][pfd.HELD_CYCLES - 1]
    assert asked["release"] - released == pytest.approx(slip.REF_HIGH + 170e-12, abs=1e-15)
    assert asked["div"][0] - asked["ref"][0] == pytest.approx(0.2e-9, abs=1e-15)
    # the last pair's cycle closes inside the run
    assert asked["stop"] > asked["ref"][-1] + (pfd.PERIOD + 0.2e-9) / 2
