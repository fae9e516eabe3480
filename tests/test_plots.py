import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from stophop import fit, model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# phase noise and its jitter

def write_noise(path, frequency, columns):
    names = list(columns)
    lines = [",".join(["frequency_hz"] + names)]
    for k, f in enumerate(frequency):
        lines.append(",".join([f"{f:.6g}"] + [f"{columns[name][k]:.6g}" for name in names]))
    path.write_text("\n".join(lines) + "\n")


def test_flat_noise_jitter():
    frequency = np.logspace(3, 8, 11)
    level = np.full(frequency.size, -120.0)

    jitter = plots.integrated_jitter(frequency, level, 3e9)

    expected = math.sqrt(2 * 1e-12 * (50e6 - 10e3)) / (2 * math.pi * 3e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_sloped_noise_jitter():
    # -20 dB a decade from -100 dBc/Hz at 10 kHz: the power is 1e-10 (1e4 / f)^2
    frequency = np.logspace(3, 8, 6)
    level = -100 - 20 * np.log10(frequency / 1e4)

    jitter = plots.integrated_jitter(frequency, level, 3.1e9)

    power = 1e-10 * 1e8 * (1 / 10e3 - 1 / 50e6)
    assert jitter == pytest.approx(math.sqrt(2 * power) / (2 * math.pi * 3.1e9), rel=2e-3)


def test_noise_table_short_of_the_band_fails():
    frequency = np.logspace(4.5, 8, 5)

    with pytest.raises(plots.PlotError):
        plots.integrated_jitter(frequency, np.full(5, -120.0), 3e9)


def test_noise_budget_by_source(tmp_path):
    frequency = np.logspace(3, 8, 6)
    for n in (30, 31):
        vco = np.full(6, -120.0)
        pump = np.full(6, -126.0)
        total = 10 * np.log10(10 ** (vco / 10) + 10 ** (pump / 10))
        write_noise(tmp_path / f"phase_noise{n}.csv", frequency, {"vco": vco, "pump": pump, "total": total})

    n, _, columns, budget, totals = plots.noise_budget(tmp_path)

    assert set(columns) == {"vco", "pump", "total"}
    # 6 dB apart is a factor of 2 in jitter
    assert budget["vco"] / budget["pump"] == pytest.approx(10 ** 0.3, rel=1e-3)
    assert budget["total"] ** 2 == pytest.approx(budget["vco"] ** 2 + budget["pump"] ** 2, rel=1e-3)
    # the same noise on the lower carrier is the more jitter
    assert n == 30 and totals[30] > totals[31]


@pytest.mark.parametrize("louder", [30, 31])
def test_noise_budget_picks_the_worse_rate(tmp_path, louder):
    frequency = np.logspace(3, 8, 6)
    for n in (30, 31):
        level = np.full(6, -110.0 if n == louder else -120.0)
        write_noise(tmp_path / f"phase_noise{n}.csv", frequency, {"vco": level, "total": level})

    assert plots.noise_budget(tmp_path)[0] == louder


def test_noise_budget_without_its_tables_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.noise_budget(tmp_path / "absent")
    write_noise(tmp_path / "phase_noise30.csv", np.logspace(3, 8, 6), {"vco": np.full(6, -120.0),
                                                                       "total": np.full(6, -120.0)})
    with pytest.raises(plots.PlotError):
        plots.noise_budget(tmp_path)


@pytest.mark.parametrize("text", [
    "frequency_hz,vco\n1e3,-120\n1e8,-120\n",
    "frequency_hz,vco,total\n1e3,-120,-120\n1e8,garbled,-120\n",
    "frequency_hz,vco,total\n1e8,-120,-120\n1e3,-120,-120\n",
    "frequency_hz,vco,total\n1e3,-120,-120\n1e8,-120\n",
    "frequency_hz,vco,total\n",
    "",
])
def test_garbled_noise_table_fails(tmp_path, text):
    path = tmp_path / "phase_noise30.csv"
    path.write_text(text)

    with pytest.raises(plots.PlotError):
        plots.phase_noise(path)


# settling read from a step trace

def decaying_step(sign=1.0):
    times = np.arange(1, 1001) * 10e-9
    return times, 3.1e9 + sign * 1e6 * np.exp(-times / 1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_a_decay(sign):
    times, frequency = decaying_step(sign)

    # 1 MHz falls to 100 kHz at ln 10 time constants
    assert plots.settle_time(times, frequency, 3.1e9) == pytest.approx(1e-6 * math.log(10), abs=10e-9)


def test_settling_waits_for_a_late_excursion():
    times, frequency = decaying_step()
    frequency[399] = 3.1e9 - 150e3

    assert plots.settle_time(times, frequency, 3.1e9) == pytest.approx(4.01e-6)


def test_unsettled_step_fails():
    times, frequency = decaying_step()

    with pytest.raises(plots.PlotError):
        plots.settle_time(times[:100], frequency[:100], 3.1e9)


# the command log

LOG = """\
fit_vmid_v = 0.5506
# fallback up
settle_fallback_us = 2.050
# pulsed up
settle_pulsed_us = 0.420
trim_code_up = 41
# pulsed down
settle_pulsed_us = 0.470
trim_code_down = -43
cold start wall 752 s
"""


def test_command_log_by_section(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    figures = plots.logged(path)

    assert plots.one(figures, "pulsed up", "trim_code_up") == 41
    assert plots.one(figures, "pulsed down", "trim_code_down") == -43
    assert plots.one(figures, "pulsed down", "settle_pulsed_us") == 0.47
    assert plots.one(figures, "", "fit_vmid_v") == 0.5506
    with pytest.raises(plots.PlotError):
        plots.one(figures, "fallback down", "settle_fallback_us")


def test_repeated_figure_in_a_section_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG + "# pulsed up\ntrim_code_up = 40\n")

    with pytest.raises(plots.PlotError):
        plots.one(plots.logged(path), "pulsed up", "trim_code_up")


# the model bench's fit

def fit_json(folder, corner="tt"):
    """A fit.json in the model bench's layout from the nominal case, C3 split off as varactor load."""
    case = json.loads((CASES / "model_typical.json").read_text())
    nominal = model.params_from_case(case)
    at_vmid = {band: float(model.Curve(*curve)(nominal.vmid)) for band, curve in nominal.bands.items()}
    chosen = fit.nearest_bands(at_vmid, (30, 31), nominal.reference_hz)
    data = dict(
        corner=corner,
        vmid_v=case["vmid_v"],
        filter=dict(r1=nominal.r1, r3=nominal.r3, c1=nominal.c1, c2=nominal.c2, c3=0.3e-12,
                    varactor=nominal.c3 - 0.3e-12),
        up_width_s=nominal.up_width_s,
        dn_width_s=nominal.dn_width_s,
        divider_delay_s=nominal.divider_delay_s,
        bands=case["bands"],
        chosen_bands={str(n): band for n, band in chosen.items()},
        pump_vcp_v=case["pump"]["vcp_v"],
        pump_up_a=case["pump"]["up_a"],
        pump_dn_a=case["pump"]["dn_a"],
        boost_codes=case["boost"]["codes"],
        boost_up_ser_a=case["boost"]["up_ser_a"],
        boost_up_vcp_a=case["boost"]["up_vcp_a"],
        boost_dn_ser_a=case["boost"]["dn_ser_a"],
        boost_dn_vcp_a=case["boost"]["dn_vcp_a"],
    )
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.json").write_text(json.dumps(data))
    return nominal, chosen


def test_fit_read_back(tmp_path):
    nominal, chosen = fit_json(tmp_path)

    params, bands, corner = plots.fitted_params(tmp_path, with_bank=False)

    assert corner == "tt" and bands == chosen
    assert params.c3 == pytest.approx(nominal.c3)
    assert (params.r1, params.c1, params.c2, params.r3) == pytest.approx(
        (nominal.r1, nominal.c1, nominal.c2, nominal.r3))
    assert np.allclose(params.pump_up[1], nominal.pump_up[1])
    assert np.allclose(params.boost_dn_ser, nominal.boost_dn_ser)


def test_fit_without_its_folder_or_bank_waves_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.fitted_params(tmp_path / "absent")
    fit_json(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.fitted_params(tmp_path)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("filter"),
    lambda data: data["filter"].update(r1="garbled"),
    lambda data: data.update(chosen_bands={"30": 4}),
    lambda data: data.update(corner="nocorner"),
    lambda data: data["pump_up_a"].update({"1": [1e-4]}),
])
def test_garbled_fit_fails(tmp_path, change):
    fit_json(tmp_path)
    data = json.loads((tmp_path / "fit.json").read_text())
    change(data)
    (tmp_path / "fit.json").write_text(json.dumps(data))

    with pytest.raises(plots.PlotError):
        plots.fitted_params(tmp_path, with_bank=False)


def step_folder(tmp_path, monkeypatch, figures):
    fit_json(tmp_path)
    monkeypatch.setattr(plots, "bank_tables", lambda folder, vdd: None)
    lines = []
    for direction in ("up", "down"):
        fallback, pulsed, code = figures[direction]
        lines += [f"# fallback {direction}", f"settle_fallback_us = {fallback:.3f}",
                  f"# pulsed {direction}", f"settle_pulsed_us = {pulsed:.3f}", f"trim_code_{direction} = {code}"]
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")


def test_model_steps_against_the_run(tmp_path, monkeypatch):
    params, bands = fit_json(tmp_path)
    params = model.check(params)
    codes = {"up": 60, "down": -60}
    figures = {}
    for direction, (before, after) in plots.STEPS.items():
        start = plots.trim.locked(params, before, bands[before])
        settle = [plots.trim.rate_step(start, after, bands[after], codes[direction], pulses=pulses,
                                       cycles=plots.STEP_CYCLES).settle_s * 1e6 for pulses in (False, True)]
        figures[direction] = (*settle, codes[direction])
    step_folder(tmp_path, monkeypatch, figures)

    steps = plots.model_steps(tmp_path)

    assert [(s.direction, s.pulses) for s in steps] == [("up", False), ("up", True), ("down", False), ("down", True)]
    up = steps[0]
    assert up.target_hz == 3.1e9 and up.time_s[0] == 0
    assert abs(up.frequency_hz[-1] - 3.1e9) < 100e3

    # a run whose printed settling differs is another model
    figures["down"] = (figures["down"][0] + 0.05, *figures["down"][1:])
    step_folder(tmp_path, monkeypatch, figures)
    with pytest.raises(plots.PlotError):
        plots.model_steps(tmp_path)


# the recorded transient sweep

def test_recorded_sweep():
    run, points = plots.sweep_points(CASES / "pushing_sweep_tt.csv")

    assert "sweep-tt" in run
    assert [point[0] for point in points] == [10, 3.16, 1]
    assert points[0][1:] == (59.4, 71.8)


@pytest.mark.parametrize("text", [
    "frequency_mhz,periods,measured_khz,predicted_khz,ratio,wall_s,error\n10,3,59.4,71.8,0.83,267,\n",
    "# a run\nfrequency_mhz,periods,measured_khz,predicted_khz,ratio,wall_s,error\n10,3,garbled,71.8,0.83,267,\n",
    "# a run\nfrequency_mhz,periods,measured_khz,predicted_khz,ratio,wall_s,error\n10,3,,,,,not run\n",
    "# a run\nfrequency_mhz,periods,predicted_khz\n10,3,71.8\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)

    with pytest.raises(plots.PlotError):
        plots.sweep_points(path)
    with pytest.raises(plots.PlotError):
        plots.sweep_points(tmp_path / "absent.csv")


@pytest.mark.parametrize("figures, expected", [({30: 19.1, 31: 19.6}, 31), ({30: 34.4, 31: 34.3}, 30)])
def test_worse_rate(figures, expected):
    assert plots.worse(figures) == expected


def test_run_folder_without_curves_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.tuning(tmp_path, tmp_path / "tuning.png")
    with pytest.raises(plots.PlotError):
        plots.lock_transient(tmp_path / "absent", tmp_path / "lock.png")


def wide_loop(params, n, vtune, icp_code, frequency, band=None):
    return np.full(np.shape(frequency), 1e9, dtype=complex)


def test_reference_jitter_inside_a_wide_loop():
    params = model.nominal_params()

    jitter = plots.reference_jitter(params, 30, 0.55, None, -150.0, loop_gain=wide_loop)

    # the reference's own jitter over the band, whatever N
    expected = math.sqrt(2 * 1e-15 * (50e6 - 10e3)) / (2 * math.pi * 100e6)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_reference_jitter_is_low_passed():
    params = model.nominal_params()
    shaped = plots.reference_jitter(params, 30, 0.55, None, -150.0)
    flat = plots.reference_jitter(params, 30, 0.55, None, -150.0, loop_gain=wide_loop)

    # a loop of about 1 MHz passes a few percent of the 50 MHz band's power
    assert 0.1 * flat < shaped < 0.5 * flat


def test_noise_plot_from_a_run_folder(tmp_path):
    frequency = np.logspace(3, 8, 6)
    for n in (30, 31):
        level = np.full(6, -120.0)
        write_noise(tmp_path / f"phase_noise{n}.csv", frequency, {"vco": level, "pump": level - 6, "total": level})

    out = plots.noise_plot(tmp_path, tmp_path / "phase_noise.png")

    assert out.stat().st_size > 1000
