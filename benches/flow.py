#!/usr/bin/env python3
"""Flow bench: stophop_ctrl through the OpenROAD flow, and its slack and routing from the flow's final reports."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "ihp-sg13g2"
DESIGN = "stophop_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")


class BenchError(RuntimeError):
    pass


def stage_folders(work):
    """Reports and logs folders of the design inside a flow work folder."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return Path(work) / "reports" / tail, Path(work) / "logs" / tail


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text()


SCENE = re.compile(r"^Scene (\S+) path_delay (max|min)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")


def read_corner_slack(text):
    """Worst slack by (corner, 'max' or 'min') from the report that corner_slack.tcl writes.

    Each section is a header line and OpenSTA's slack_only table of one row for each path group.
    """
    slack = {}
    key = None
    rows = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        header = SCENE.match(line)
        if header:
            if key is not None and rows == 0:
                raise BenchError(f"no path group under {key}")
            key = (header.group(1), header.group(2))
            if key in slack:
                raise BenchError(f"{key} twice in the slack report")
            slack[key] = None
            rows = 0
            continue
        if key is None:
            raise BenchError(f"line {number} before any scene: {line!r}")
        if line.startswith("Group") and line.split() == ["Group", "Slack"]:
            continue
        if set(line) == {"-"}:
            continue
        row = GROUP_ROW.match(line)
        if not row:
            raise BenchError(f"unparsed line {number} in the slack report: {line!r}")
        value = float(row.group(2))
        slack[key] = value if slack[key] is None else min(slack[key], value)
        rows += 1
    if key is not None and rows == 0:
        raise BenchError(f"no path group under {key}")
    wanted = [(corner, delay) for corner in CORNERS for delay in ("max", "min")]
    missing = [key for key in wanted if key not in slack]
    if missing:
        raise BenchError(f"slack report lacks {missing}")
    return slack


VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def read_route_violations(text):
    """Violations left after the detailed router's last iteration, from its log."""
    counts = [int(found.group(1)) for found in map(VIOLATIONS.search, text.splitlines()) if found]
    if not counts:
        raise BenchError("the detailed route log gives no violation count")
    ending = text.split("Number of violations")[-1]
    if "Complete detail routing" not in ending or "Elapsed time" not in ending:
        raise BenchError("the detailed route log ends before the router finished")
    return counts[-1]


def read_figures(work):
    reports, logs = stage_folders(work)
    if "Elapsed time" not in read_text(logs / "6_report.log"):
        raise BenchError(f"the final report stage did not finish, see {logs / '6_report.log'}")
    slack = read_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    return {
        "setup_slack_ns": min(slack[(corner, "max")] for corner in CORNERS),
        "hold_slack_ns": min(slack[(corner, "min")] for corner in CORNERS),
        "route_violations": read_route_violations(read_text(logs / "5_2_route.log")),
    }, slack


def run_flow(work):
    # The flow's make skips a stage whose results are newer than its inputs, and a changed config.mk
    # counts as no input, so every run starts from empty stage folders.
    tail = Path(PLATFORM) / DESIGN / VARIANT
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(Path(work) / kind / tail, ignore_errors=True)

    log = Path(work) / "flow.log"
    with open(log, "w") as stream:
        # the flow runs its own numbered stages to the end, so it needs no time limit of ours
        result = subprocess.run(["bash", str(RUN_SCRIPT)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                env={**os.environ, "FLOW_WORK": str(work)})
    if result.returncode != 0:
        raise BenchError(f"the flow exited with {result.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder for a hand run")
    parser.add_argument("--existing", help="read the reports of a finished flow in this work folder, without running")
    args = parser.parse_args(argv)

    if args.existing:
        work = Path(args.existing).resolve()
    else:
        folder = os.environ.get("SIGNOFF_DIR") or args.dir or str(ROOT / "build" / "flow")
        work = Path(folder).resolve()
        work.mkdir(parents=True, exist_ok=True)
        run_flow(work)

    figures, slack = read_figures(work)
    for (corner, delay), value in sorted(slack.items()):
        print(f"{corner} {'setup' if delay == 'max' else 'hold'} slack {value:.4f} ns")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
