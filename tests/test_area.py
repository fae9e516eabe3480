import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("area", ROOT / "tools" / "area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)


def test_cell_counts():
    tally = area.block_tally(CASES, "area_cell")

    assert (tally.mos, tally.moscap, tally.resistor, tally.mim, tally.hbt, tally.ideal) == (4, 1, 1, 3, 0, 1)


def test_cell_areas():
    tally = area.block_tally(CASES, "area_cell")

    # w is the total width of the fingers, so ng=2 leaves W x L alone
    assert tally.mos_gate == pytest.approx(7.0)
    assert tally.mos_active == pytest.approx(14.42)
    assert tally.moscap_gate == pytest.approx(20.0)
    assert tally.moscap_active == pytest.approx(24.4)
    assert tally.mim_drawn == pytest.approx(150.0)
    assert tally.mim_cell == pytest.approx(3 * 11.2 * 6.2)
    assert tally.resistor_drawn == pytest.approx(10.86)
    estimate = (
        14.42 * area.MOS_FACTOR
        + 24.4 * area.MOSCAP_FACTOR
        + 3 * 11.2 * 6.2 * area.MIM_FACTOR
        + 10.86 * area.RESISTOR_FACTOR
    )
    assert tally.area == pytest.approx(estimate)


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        area.block_tally(CASES, "area_missing")
    assert area.main(["--spice", str(CASES / "no_such_folder")]) == 1


def test_garbled_device_fails():
    with pytest.raises(area.NetlistError, match="4 nodes"):
        area.block_tally(CASES, "area_garbled")


@pytest.mark.parametrize(
    "line, message",
    [
        ("XM b a vss vss sg13_lv_nmos l=0.5u", "without w"),
        ("XM b a vss vss sg13_lv_nmos w=2uu l=0.5u", "cannot read"),
        ("XM b a vss vss sg13_lv_nmos w=2u l=0.5u ng=1.5", "whole count"),
        ("XM b a vss vss sg13_lv_nmos w=2u l=0.5u nf=2", "no parameter"),
        ("XC a vss cap_cmim w=10u", "without l"),
        ("XM b a vss vss nmos_typo w=2u l=0.5u", "neither a subcircuit"),
        ("X1 a b vss area_inner m=2", "m on the subcircuit"),
        ("Cw a", "two nodes and a value"),
    ],
)
def test_broken_lines_fail(tmp_path, line, message):
    text = f".subckt area_inner a b vss\nR1 a b 1k\n.ends\n.subckt broken a b vss\n{line}\n.ends\n"
    (tmp_path / "broken.sp").write_text(text)

    with pytest.raises(area.NetlistError, match=message):
        area.block_tally(tmp_path, "broken")


def test_top_level_adds_up_the_blocks():
    spice = ROOT / "spice"
    blocks = [area.block_tally(spice, block) for block in area.BLOCKS]
    total = area.total_tally(spice)

    for name in ("mos", "moscap", "resistor", "mim", "hbt"):
        assert getattr(total, name) == sum(getattr(tally, name) for tally in blocks)
    assert total.area == pytest.approx(sum(tally.area for tally in blocks))


def test_readme_table_is_current():
    rows = [(block, area.block_tally(ROOT / "spice", block)) for block in area.BLOCKS]
    printed = area.table(rows, area.total_tally(ROOT / "spice"))

    assert printed in (ROOT / "README.md").read_text()
