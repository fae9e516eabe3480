#!/usr/bin/env python3
"""Logic bench: the cocotb cases of stophop_ctrl against the loop model, and the Icarus reset test."""

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

RTL = ROOT / "rtl" / "stophop_ctrl.sv"
TESTS = ROOT / "tests" / "logic"
BENCH_MODULE = "ctrl_bench"
RESET_TB = TESTS / "reset_tb.sv"
TOPLEVEL = "stophop_ctrl"
SEED = 1


class BenchError(RuntimeError):
    pass


def declared_cases(path):
    """Names of the cocotb cases in a bench module, in file order."""
    text = Path(path).read_text()
    names = re.findall(r"^@cocotb\.test\(\)\s*\n\s*async def (\w+)", text, flags=re.MULTILINE)
    if not names:
        raise BenchError(f"{path}: no cocotb cases")
    return names


def read_results(path, expected):
    """Failing case names from a cocotb results file; a case that did not report counts as failing."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as exc:
        raise BenchError(f"{path}: {exc}") from exc
    cases = root.findall(".//testcase")
    if not cases:
        raise BenchError(f"{path}: no cases collected")
    failed = []
    seen = set()
    for case in cases:
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a case without a name")
        seen.add(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    missing = [name for name in expected if name not in seen]
    return failed + missing, missing


def read_reset_output(text):
    """Unknown bits counted by the reset test; its output must end the run cleanly."""
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", text, flags=re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1 or len(checks) != 1:
        raise BenchError("the reset test printed no single result")
    if int(checks[0]) == 0:
        raise BenchError("the reset test made no checks")
    return int(found[0])


def run_reset(folder, design=RTL):
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(RESET_TB), str(design)],
        capture_output=True, text=True,
    )
    (folder / "reset_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile, see {folder / 'reset_compile.log'}")
    # the test ends at its own $finish after a fixed count of clock cycles
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"reset test exit {result.returncode}, see {folder / 'reset.log'}")
    return read_reset_output(result.stdout)


def run_cocotb(folder, design=RTL, cases=None):
    """Build and run the cocotb bench in folder; returns the results file."""
    from cocotb_tools.runner import get_runner

    build = folder / "sim_build"
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=[design], hdl_toplevel=TOPLEVEL, build_dir=build, timescale=("1ps", "1ps"),
                 always=True, log_file=folder / "build.log")
    # the runner hands our sys.path to the simulator's Python
    for entry in (str(TESTS), str(ROOT)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    try:
        runner.test(test_module=BENCH_MODULE, hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=folder,
                    results_xml=str(results), seed=SEED, testcase=cases, timescale=("1ps", "1ps"),
                    log_file=folder / "bench.log")
    except (SystemExit, Exception) as exc:
        if not results.is_file():
            raise BenchError(f"cocotb run failed: {exc!r}, see {folder / 'bench.log'}") from exc
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder for a hand run")
    parser.add_argument("--case", action="append", help="run only this cocotb case (repeatable)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or args.dir or str(ROOT / "build" / "hand" / "logic")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    unknowns = run_reset(folder)
    expected = args.case or declared_cases(TESTS / f"{BENCH_MODULE}.py")
    failed, missing = read_results(run_cocotb(folder, cases=args.case), expected)

    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")
    for name in failed:
        print(f"failed case: {name}{' (did not report)' if name in missing else ''}")
    if missing:
        raise BenchError(f"{len(missing)} cases did not report: {', '.join(missing)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
