import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "chargepump.tcl"
NETLIST = ROOT / "spice" / "chargepump.sp"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

# texts of the top cell, read by KLayout's own Python
READ_LABELS = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()
texts = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top[0].shapes(index).each():
        if shape.is_text():
            texts.append([shape.text_string, info.layer, info.datatype])
print(json.dumps({"tops": [cell.name for cell in top], "texts": texts}))
"""

# GDS layers of Metal1 to TopMetal2, drawing and pin
METALS = {8, 10, 30, 50, 67, 126, 134}


def draw(folder, netlist=NETLIST):
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    env = dict(os.environ, CP_OUT=str(folder), CP_NETLIST=str(netlist))
    return subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)],
                          env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


def ports():
    lines = NETLIST.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt chargepump"))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    run = draw(folder)
    gds = folder / "chargepump.gds"
    assert gds.is_file() and gds.stat().st_size > 0, run.stdout[-2000:] + run.stderr[-2000:]
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so KLayout's module can't be found"
    read = subprocess.run([python, "-c", READ_LABELS, str(gds)], capture_output=True, text=True, timeout=60)
    assert read.returncode == 0, read.stderr
    return run, json.loads(read.stdout), folder


def test_every_port_is_labelled_on_metal(drawn):
    run, found, folder = drawn
    assert found["tops"] == ["chargepump"]
    labelled = {text for text, layer, datatype in found["texts"] if layer in METALS}
    assert len(ports()) == 22
    assert set(ports()) <= labelled


def test_the_extraction_merges(drawn, tmp_path):
    run, found, folder = drawn
    merged = tmp_path / "chargepump.spice"
    merge = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(folder / "chargepump_flat.spice"),
                            str(merged), "--name", "chargepump"], capture_output=True, text=True, timeout=60)
    assert merge.returncode == 0, merge.stderr
    assert merged.read_text().splitlines()[1] == ".subckt chargepump " + " ".join(ports())


def test_an_unparsed_line_fails(tmp_path):
    netlist = tmp_path / "chargepump.sp"
    netlist.write_text(NETLIST.read_text().replace(".ends chargepump", "Cwire vcp vss 10f\n.ends chargepump", 1))
    run = draw(tmp_path / "out", netlist)
    assert "unexpected line" in run.stdout + run.stderr
    assert not (tmp_path / "out" / "chargepump.gds").exists()


def test_a_missing_netlist_fails(tmp_path):
    run = draw(tmp_path / "out", tmp_path / "none.sp")
    assert "couldn't open" in run.stdout + run.stderr
    assert not (tmp_path / "out" / "chargepump.gds").exists()
