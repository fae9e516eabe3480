import shutil
from pathlib import Path

import pytest

from bench_loader import load

bench = load("flow")

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def slack_of(name):
    return bench.read_corner_slack((CASES / name).read_text())


def finished_run(tmp_path, slack_case, route_case="route_clean.log"):
    """A flow work folder holding the given report excerpts where the flow writes them."""
    reports, logs = bench.stage_folders(tmp_path)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / slack_case, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / route_case, logs / "5_2_route.log")
    shutil.copy(CASES / "report_finished.log", logs / "6_report.log")
    return tmp_path


def test_worst_group_at_each_corner():
    slack = slack_of("slack_slow_worse.rpt")
    assert slack[("slow", "max")] == pytest.approx(0.421)
    assert slack[("slow", "min")] == pytest.approx(0.062)
    assert slack[("fast", "max")] == pytest.approx(4.773)
    assert slack[("fast", "min")] == pytest.approx(0.091)


def test_slow_corner_worse(tmp_path):
    figures, _ = bench.read_figures(finished_run(tmp_path, "slack_slow_worse.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.421)
    assert figures["hold_slack_ns"] == pytest.approx(0.062)


def test_fast_corner_worse(tmp_path):
    figures, _ = bench.read_figures(finished_run(tmp_path, "slack_fast_worse.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.045)


def test_negative_slack_keeps_its_sign(tmp_path):
    figures, _ = bench.read_figures(finished_run(tmp_path, "slack_negative.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-1.664)
    assert figures["hold_slack_ns"] == pytest.approx(-0.027)


def test_route_violations_from_the_last_iteration(tmp_path):
    figures, _ = bench.read_figures(finished_run(tmp_path, "slack_slow_worse.rpt", "route_left.log"))
    assert figures["route_violations"] == 3
    figures, _ = bench.read_figures(finished_run(tmp_path / "clean", "slack_slow_worse.rpt"))
    assert figures["route_violations"] == 0


def test_garbled_slack_line_fails():
    with pytest.raises(bench.BenchError, match="unparsed line 12"):
        slack_of("slack_garbled.rpt")


def test_missing_corner_fails():
    with pytest.raises(bench.BenchError, match="fast"):
        slack_of("slack_missing_corner.rpt")


def test_empty_section_fails():
    lines = (CASES / "slack_slow_worse.rpt").read_text().splitlines()
    start = lines.index("Scene fast path_delay max")
    text = "\n".join(lines[:start + 3] + lines[start + 6:])
    with pytest.raises(bench.BenchError, match="no path group under \\('fast', 'max'\\)"):
        bench.read_corner_slack(text)


def test_missing_report_fails(tmp_path):
    work = finished_run(tmp_path, "slack_slow_worse.rpt")
    reports, _ = bench.stage_folders(work)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(bench.BenchError, match="missing report"):
        bench.read_figures(work)


def test_unfinished_route_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="before the router finished"):
        bench.read_figures(finished_run(tmp_path, "slack_slow_worse.rpt", "route_unfinished.log"))


def test_route_log_without_count_fails():
    with pytest.raises(bench.BenchError, match="no violation count"):
        bench.read_route_violations("[INFO DRT-0194] Start detail routing.\nElapsed time: 0:01.00\n")


def test_unfinished_final_report_fails(tmp_path):
    work = finished_run(tmp_path, "slack_slow_worse.rpt")
    _, logs = bench.stage_folders(work)
    (logs / "6_report.log").write_text("Report metrics stage 6, finish...\n")
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.read_figures(work)


def test_bench_on_an_empty_folder_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing report"):
        bench.main(["--existing", str(tmp_path)])


def test_failing_flow_fails_and_leaves_no_old_reports(tmp_path, monkeypatch):
    work = finished_run(tmp_path / "work", "slack_slow_worse.rpt")
    script = tmp_path / "run.sh"
    script.write_text("exit 3\n")
    monkeypatch.setattr(bench, "RUN_SCRIPT", script)
    with pytest.raises(bench.BenchError, match="exited with 3"):
        bench.run_flow(work)
    reports, _ = bench.stage_folders(work)
    assert not reports.exists()
