"""Run folders and ngspice calls shared by the command benches."""

import argparse
import dataclasses
import math
import os
import subprocess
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


@dataclass
class Run:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float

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


def ngspice(run, name, text, timeout=3600):
    """Run one deck in the run folder; raise on any sign of a failed simulation."""
    deck = run.folder / f"{name}.sp"
    log = run.folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=run.folder,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from exc
    log.write_text(result.stdout + result.stderr)
    reason = failure(result.stdout + result.stderr, result.returncode)
    if reason:
        raise SimulationError(f"{name}: {reason}, see {log}")
    return result.stdout + result.stderr


def failure(output, returncode):
    """Why a run failed, or None when it shows no sign of failing.

    A transient whose operating point failed is named so whatever the exit
    code: in a .control block ngspice goes on to the next command and exits 0.
    """
    lower = output.lower()
    if "transient op failed" in lower:
        return "no operating point"
    if returncode != 0:
        return f"ngspice exit {returncode}"
    for line in lower.splitlines():
        if any(mark in line for mark in ERROR_MARKS) and "warning" not in line:
            return line.strip()
    return None


def analysis_seconds(output):
    """CPU seconds that ngspice reports for its analyses (the deck must end with rusage time)."""
    import re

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


def typical(run):
    """The same run folder with the typical corner's header and vdd, for operating points to start from."""
    header = run.folder / "header_typical.spice"
    header.write_text(corners.header("tt"))
    return dataclasses.replace(run, header=header, vdd=corners.CORNERS["tt"]["vdd"])
