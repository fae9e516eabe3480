import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = Path(__file__).resolve().parent.parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

RESULTS = """<testsuites><testsuite name="all">
<testcase name="cold_start_3000" classname="ctrl_bench"/>
<testcase name="warm_start" classname="ctrl_bench"><failure message="locked at 3.01 GHz"/></testcase>
<testcase name="dead_band" classname="ctrl_bench"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def write(tmp_path, text, name="results.xml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# cocotb results

def test_results_count_failures_and_errors(tmp_path):
    failed, missing = logic.read_results(write(tmp_path, RESULTS), ["cold_start_3000", "warm_start", "dead_band"])
    assert failed == ["warm_start", "dead_band"]
    assert missing == []


def test_results_case_that_did_not_report_fails(tmp_path):
    expected = ["cold_start_3000", "warm_start", "dead_band", "boost_dead"]
    failed, missing = logic.read_results(write(tmp_path, RESULTS), expected)
    assert missing == ["boost_dead"]
    assert len(failed) == 3


def test_results_all_passing(tmp_path):
    text = RESULTS.replace('<failure message="locked at 3.01 GHz"/>', "").replace('<error message="crash"/>', "")
    failed, _ = logic.read_results(write(tmp_path, text), ["warm_start"])
    assert failed == []


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "results.xml", ["warm_start"])


def test_results_garbled_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(write(tmp_path, RESULTS[:120]), ["warm_start"])


def test_results_without_cases_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(write(tmp_path, "<testsuites><testsuite name='all'/></testsuites>"), ["warm_start"])


def test_declared_cases_in_order():
    names = logic.declared_cases(ROOT / "tests" / "logic" / "ctrl_bench.py")
    assert names[0] == "cold_start_3000"
    assert {"dead_band", "boost_dead", "loss_at_range_end", "reset_mid_sequence"} <= set(names)


def test_declared_cases_none_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.declared_cases(write(tmp_path, "import cocotb\n", "empty.py"))


# reset test

def test_reset_output_read():
    assert logic.read_reset_output("checks = 12\nreset_unknowns = 3\n") == 3


@pytest.mark.parametrize("text", ["", "checks = 12\n", "checks = 12\nreset_unknowns = x\n",
                                  "checks = 0\nreset_unknowns = 0\n",
                                  "checks = 4\nreset_unknowns = 0\nreset_unknowns = 0\n"])
def test_reset_output_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_reset_output(text)


def test_reset_test_counts_unreset_flops(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    # 142 output checks see the 8 unknown bits of bst
    assert logic.run_reset(tmp_path, CASES / "unreset_ctrl.sv") == 142 * 8


def test_reset_test_passes_the_design(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    assert logic.run_reset(tmp_path) == 0
