"""Run folders and ngspice calls shared by the command benches."""

import argparse
import contextlib
import dataclasses
import fcntl
import fnmatch
import math
import os
import re
import subprocess
import tempfile
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from stophop import corners

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

ERROR_MARKS = ("error", "singular matrix", "timestep too small", "aborted")


class SimulationError(RuntimeError):
    pass


# The prescaler's and counter's instances. Both are rings of latches whose DC
# solution is a metastable point, which Newton's method misses at the fast
# corner, so decks that need their operating point hold these nodes at the
# typical solution (cosim.HELD, fit.HELD).
DIVIDER = ("xpre.", "xcnt.")

# CI runs some forty benches at once on 8 cores, and signoff queues the loop
# bench, whose calibration and whole transistor step are the longest chain of
# decks, behind most of them. So every deck runs at nice 5, except those whose
# names match the run's critical patterns, which keep the caller's priority.
SIDE_NICE = 5

# With five ngspice runs a core, a deck took about 15% more CPU than with one
# run a core (one tuning deck, 8 and 40 copies at once). So every deck first
# takes one of SLOTS slots, shared by every process on the machine, and waits
# while all are taken. Side decks leave the last CRITICAL_SLOTS to the critical decks.
SLOTS = 9
CRITICAL_SLOTS = 2
SLOT_FOLDER = Path(tempfile.gettempdir()) / "stophop-ngspice-slots"
SLOT_POLL_S = 0.2


@dataclass
class Run:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    critical: tuple = ()

    def deck(self, title, body):
        """Deck text with the corner's models, the cells and the top level."""
        return (
            f"{title}\n"
            f".include {self.header}\n"
            f".include {self.netlist}\n"
            f".include {SPICE / 'stophop.sp'}\n"
            f"{body}\n.end\n"
        )


def context(cells, argv=None, description=None):
    """Folder, header and netlist from signoff's variables, or from --corner for a hand run."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", choices=sorted(corners.CORNERS), default="tt")
    parser.add_argument("--dir", help="run folder for a hand run")
    args, _ = parser.parse_known_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        (folder / ".spiceinit").write_text(corners.SPICEINIT.format(models=corners.models_dir()))
    else:
        folder = Path(args.dir or ROOT / "build" / "hand" / args.corner)
        header = corners.write_run_folder(args.corner, folder)
        netlist = folder / "cells.spice"
        netlist.write_text("".join((SPICE / f"{cell}.sp").read_text() for cell in cells))
        corner = args.corner
        vdd = corners.CORNERS[corner]["vdd"]
        temp = corners.CORNERS[corner]["temp"]

    return Run(Path(folder), header, netlist, corner, vdd, temp)


# Every analysis of a deck stops after a count of accepted points, never after
# a time: POINTS_PER_STEP times the points that its longest transient takes at
# its largest step, and at least MIN_POINTS. In the clean-clone CI run of
# 7d63102 no deck took more than 1.34 times those points (the loop's rate step
# at fast), so a run that meets the limit is stuck, not slow. A count holds on
# a loaded machine, where a limit in seconds stopped the pushing decks.
POINTS_PER_STEP = 10
MIN_POINTS = 10000

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    """A SPICE number with its scale suffix: 1p, 4.0e-07, 10meg."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", word.strip().lower())
    if not found:
        raise SimulationError(f"not a SPICE number: {word!r}")
    value, suffix = float(found.group(1)), found.group(2)
    scale = next((UNITS[unit] for unit in ("meg", *UNITS) if suffix.startswith(unit)), None)
    if suffix and scale is None:
        raise SimulationError(f"not a SPICE number: {word!r}")
    return value * (scale or 1.0)


def _transients(text):
    """(start, stop, largest step) of each transient command of a deck, s."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() not in ("tran", ".tran"):
            continue
        if len(words) < 3:
            raise SimulationError(f"a transient without its stop time: {line.strip()!r}")
        step, stop = spice_number(words[1]), spice_number(words[2])
        start = spice_number(words[3]) if len(words) > 3 and words[3].lower() != "uic" else 0.0
        # ngspice's largest step: TMAX where given, else the smaller of TSTEP and the span over 50
        given = len(words) > 4 and words[4].lower() != "uic"
        largest = spice_number(words[4]) if given else min(step, (stop - start) / 50)
        if not (step > 0 and stop > start >= 0 and largest > 0):
            raise SimulationError(f"a transient with no positive span or step: {line.strip()!r}")
        found.append((start, stop, largest))
    return found


def point_limit(text):
    """Accepted points at which each analysis of the deck stops (POINTS_PER_STEP, MIN_POINTS)."""
    longest = max((stop / largest for _, stop, largest in _transients(text)), default=0.0)
    # rounded first, so that 400n over 5p is 80,000 points and not 80,001
    return max(MIN_POINTS, math.ceil(round(POINTS_PER_STEP * longest, 6)))


def simulated_seconds(text):
    """Simulated time of all the deck's transient commands together, s, each counted as often as it is written."""
    return sum(stop for _, stop, _ in _transients(text))


def limited(text):
    """The deck with a stop after point_limit(text) points as the first command of its .control block.

    The count of accepted points is printed last (rusage accept), for the deck
    record that ngspice() keeps.
    """
    lines = text.splitlines(keepends=True)
    for k, line in enumerate(lines):
        if line.strip().lower() == ".control":
            lines.insert(k + 1, f"stop after {point_limit(text)}\n")
            ends = [j for j, later in enumerate(lines) if later.strip().lower() == ".endc" and j > k]
            if ends:
                lines.insert(ends[0], "rusage accept\n")
            return "".join(lines)
    raise SimulationError("a deck without a .control block, so its point limit cannot be set")


# Every deck run through ngspice() adds one line to DECKS in its run folder:
# its name, simulated time, accepted points and CPU seconds, the record behind
# the table of decks in the CPU note.
DECKS = "decks.csv"
DECKS_HEADER = "deck,simulated_s,accepted_points,cpu_s,wall_s\n"
_DECKS_LOCK = threading.Lock()


def accepted_points(output):
    """Accepted time points that ngspice printed (rusage accept), summed over the runs; None if none printed."""
    found = re.findall(r"Accepted timepoints\s*=\s*(\d+)", output)
    return sum(int(value) for value in found) if found else None


def record_deck(folder, name, text, output, cpu_s, wall_s):
    """One line of the deck record in folder/DECKS."""
    points = accepted_points(output)
    line = (f"{name},{simulated_seconds(text):.6e},{'' if points is None else points},"
            f"{cpu_s:.2f},{wall_s:.2f}\n")
    path = Path(folder) / DECKS
    with _DECKS_LOCK:
        with open(path, "a") as out:
            if out.tell() == 0:
                out.write(DECKS_HEADER)
            out.write(line)


def read_decks(path):
    """The deck record as dicts; a missing file, a wrong header or a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no deck record {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] + "\n" != DECKS_HEADER:
        raise SimulationError(f"{path}: not a deck record")
    rows = []
    for line in lines[1:]:
        words = line.split(",")
        try:
            if len(words) != 5 or not words[0]:
                raise ValueError
            rows.append(dict(deck=words[0], simulated_s=float(words[1]),
                             accepted_points=int(words[2]) if words[2] else None,
                             cpu_s=float(words[3]), wall_s=float(words[4])))
        except ValueError:
            raise SimulationError(f"{path}: unparsed line {line!r}") from None
    return rows


def ngspice(run, name, text):
    """Run one deck in the run folder, its analyses limited by point count; raise on any sign of a failed simulation.

    The deck's CPU time is the child's own (os.wait4), so decks run side by
    side on threads each get theirs.
    """
    deck = run.folder / f"{name}.sp"
    log = run.folder / f"{name}.log"
    deck.write_text(limited(text))
    with slot(is_critical(run, name)):
        started = time.monotonic()
        with open(log, "w") as out, open(run.folder / f"{name}.stderr", "w+", errors="replace") as err:
            process = subprocess.Popen(command(run, name, deck.name), cwd=run.folder, stdout=out, stderr=err)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            err.seek(0)
            errors = err.read()
        wall = time.monotonic() - started
    os.remove(run.folder / f"{name}.stderr")
    output = log.read_text(errors="replace") + errors
    log.write_text(output)
    record_deck(run.folder, name, text, output, usage.ru_utime + usage.ru_stime, wall)
    reason = failure(output, process.returncode)
    if reason:
        raise SimulationError(f"{name}: {reason}, see {log}")
    return output


def is_critical(run, name):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in run.critical)


def command(run, name, deck):
    """ngspice's command line for one deck: at the caller's priority if the run names it as critical, else at SIDE_NICE.

    nice execs ngspice in its own process, so the deck's CPU time stays the child's.
    """
    line = ["ngspice", "-b", deck]
    if is_critical(run, name):
        return line
    return ["nice", "-n", str(SIDE_NICE), *line]


@contextlib.contextmanager
def slot(critical, folder=None):
    """Hold one machine-wide ngspice slot, a lock on a file in SLOT_FOLDER, waiting until one is free.

    A critical deck tries the slots kept for it first. The lock goes with the
    process, so a killed bench never keeps its slot.
    """
    folder = Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    order = list(reversed(range(SLOTS))) if critical else list(range(SLOTS - CRITICAL_SLOTS))
    while True:
        for index in order:
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
            return
        time.sleep(SLOT_POLL_S)


def failure(output, returncode):
    """Why a run failed, or None when it shows no sign of failing.

    A transient whose operating point failed is named so whatever the exit
    code: in a .control block ngspice goes on to the next command and exits 0.
    """
    lower = output.lower()
    if "transient op failed" in lower:
        return "no operating point"
    if "simulation interrupted" in lower:
        return "stopped at its limit of accepted points"
    if returncode != 0:
        return f"ngspice exit {returncode}"
    for line in lower.splitlines():
        if any(mark in line for mark in ERROR_MARKS) and "warning" not in line:
            return line.strip()
    return None


def analysis_seconds(output):
    """CPU seconds that ngspice reports for its analyses (the deck must end with rusage time)."""
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", output)
    if not found:
        raise SimulationError("ngspice printed no analysis time")
    return sum(float(value) for value in found)


def read_table(path, columns):
    """Columns written by ngspice's wrdata (time and value pairs) as arrays."""
    import numpy as np

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"no data in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    time = data[:, 0]
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def operating_voltages(text):
    """Node voltages by name from ngspice's `print all` of an operating point.

    Branch currents and device-internal nodes (names with '#' or 'branch', or
    starting n.) are left out. A line that does not parse, a non-finite value or
    a print with no node voltage fails.
    """
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, sign, value = line.partition("=")
        name = name.strip()
        try:
            volts = float(value)
        except ValueError:
            raise SimulationError(f"unparsed operating-point line: {line!r}") from None
        if not sign or not name or not math.isfinite(volts):
            raise SimulationError(f"unparsed operating-point line: {line!r}")
        if "#" not in name and "branch" not in name and not name.startswith("n."):
            found[name] = volts
    if not found:
        raise SimulationError("no node voltages in the operating point")
    return found


def initial_solution(output):
    """ngspice's Initial Transient Solution table from a batch run's output, as `print all` lines.

    The transient's own operating point takes the deck's .ic terms, the PFD's
    start in reset among them, where a plain op takes none. A missing table, a
    row that is not a name and a number, or a table with no rows fails.
    """
    lines = output.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise SimulationError("no Initial Transient Solution in the output") from None
    rows = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            if rows:
                break
            continue
        if words in (["Node", "Voltage"], ["----", "-------"]) or set(line.strip()) == {"-"}:
            continue
        if len(words) != 2:
            raise SimulationError(f"unparsed initial-solution line: {line!r}")
        rows.append(f"{words[0]} = {words[1]}")
    if not rows:
        raise SimulationError("an empty Initial Transient Solution")
    return "\n".join(rows) + "\n"


_TYPICAL_LOCK = threading.Lock()


def typical(run):
    """The same run folder with the typical corner's header and vdd, for operating points to start from."""
    header = run.folder / "header_typical.spice"
    text = corners.header("tt")
    # Decks on other threads may be reading the header, so it is written only when it differs.
    with _TYPICAL_LOCK:
        if not header.is_file() or header.read_text() != text:
            header.write_text(text)
    return dataclasses.replace(run, header=header, vdd=corners.CORNERS["tt"]["vdd"])
