import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def run(tmp_path, text):
    source, target = tmp_path / "flat.spice", tmp_path / "merged.spice"
    source.write_text(text)
    code = merge_fingers.main([str(source), str(target), "--name", "small"])
    return code, target


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "XRC":
            plain = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (plain, dict(word.split("=") for word in words[1:] if "=" in word))
    return found


def test_the_small_netlist_merges_to_the_known_result(tmp_path):
    code, target = run(tmp_path, CASE.read_text())
    assert code == 0
    lines = target.read_text().splitlines()
    assert lines[1] == ".subckt small vdd vss in out"
    assert lines[-1] == ".ends small"
    found = devices(target)

    # three nmos fingers, one of them turned round, and two pmos fingers; the dummy is gone
    assert sorted(name for name in found if name.startswith("X")) == ["X0", "X4", "X6"]
    nodes, values = found["X0"]
    assert nodes == ["out", "in", "vss", "vss", "sg13_lv_nmos"]
    assert values == {"w": "3u", "l": "1u", "ng": "3", "ad": "1.02p", "as": "0.94p", "pd": "8.04u", "ps": "7.18u"}
    nodes, values = found["X4"]
    assert nodes == ["out", "in", "vdd", "vdd", "sg13_lv_pmos"]
    assert values == {"w": "4u", "l": "0.13u", "ng": "2", "ad": "1.36p", "as": "1.36p", "pd": "9.36u", "ps": "9.36u"}
    assert found["X6"] == (["out", "vss", "cap_cmim"], {"l": "5u", "w": "5u"})

    # every capacitor kept, and metal with capacitors alone tied down
    assert found["C0"][0] == ["in", "out", "1.5f"]
    assert found["C1"][0] == ["out", "vss", "2.25f"]
    assert found["C2"][0] == ["a_10_20_", "vss", "0.5f"]
    assert found["Rfloat0"][0] == ["a_10_20_", "0", "1e15"]
    assert len([name for name in found if name.startswith("R")]) == 1


@pytest.mark.parametrize("other", [
    "X9 out2 in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u",
    "X9 out in2 vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u",
    "X9 out in vdd vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u",
    "X9 out in vss vdd sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u",
    "X9 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u",
    "X9 out in vss vss sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u",
])
def test_fingers_on_other_nets_or_sizes_never_merge(tmp_path, other):
    finger = "X0 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u"
    text = f".subckt flat vdd vss in out in2 out2\n{finger}\n{other}\n.ends\n"
    code, target = run(tmp_path, text)
    assert code == 0
    found = devices(target)
    assert sorted(found) == ["X0", "X9"]
    assert found["X0"][1]["ng"] == found["X9"][1]["ng"] == "1"
    assert found["X0"][1]["w"] == "1u"


@pytest.mark.parametrize("garbled", [
    "X0 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u",
    "X0 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1x l=1u",
    "X0 out in vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u",
    "C0 in out",
    "C0 in out 1.5q",
    "R0 in out 1k",
    "V0 in 0 1",
    ".include other.spice",
])
def test_a_garbled_line_fails(tmp_path, garbled):
    code, target = run(tmp_path, f".subckt flat vdd vss in out\n{garbled}\n.ends\n")
    assert code == 1
    assert not target.exists()


def test_a_cut_netlist_fails(tmp_path):
    code, target = run(tmp_path, CASE.read_text().replace(".ends", ""))
    assert code == 1
    assert not target.exists()


def test_a_missing_netlist_fails(tmp_path):
    code = merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "merged.spice")])
    assert code == 1
    assert not (tmp_path / "merged.spice").exists()


CAPACITORS = [
    ("C1", "a", "b", 0.5e-15),  # under 1% of a (102.5 fF) and of b (51.2 fF): grounded
    ("C2", "a", "vss", 100e-15),
    ("C3", "b", "vss", 50e-15),
    ("C4", "a", "c", 2e-15),  # 2% of a, 100% of c: kept
    ("C5", "b", "vss", 0.7e-15),
]


def test_a_small_coupling_goes_to_ground_at_both_nets_with_its_whole_value():
    kept = merge_fingers.ground_small(CAPACITORS, "vss", 0.01)
    couplings = sorted((first, second, farads) for _, first, second, farads in kept if "vss" not in (first, second))
    grounded = {first: farads for _, first, second, farads in kept if second == "vss"}
    assert couplings == [("a", "c", 2e-15)]
    assert grounded == pytest.approx({"a": 100.5e-15, "b": 51.2e-15})
    # every net keeps its total capacitance
    total = {}
    for _, first, second, farads in kept:
        for one in (first, second):
            total[one] = total.get(one, 0.0) + farads
    assert total["a"] == pytest.approx(102.5e-15) and total["b"] == pytest.approx(51.2e-15)
    assert total["c"] == pytest.approx(2e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_a_coupling_significant_to_one_net_stays_in_either_order(order):
    # 0.5 fF is 0.5% of the 100 fF net but 50% of the 1 fF net, whichever comes first
    pair = ("big", "small")[::order]
    capacitors = [("C1", *pair, 0.5e-15), ("C2", "big", "vss", 99.5e-15), ("C3", "small", "vss", 0.5e-15)]
    kept = merge_fingers.ground_small(capacitors, "vss", 0.01)
    assert [entry for entry in kept if "vss" not in entry[1:3]] == [("C1", *pair, 0.5e-15)]


def test_share_zero_keeps_every_coupling():
    kept = merge_fingers.ground_small(CAPACITORS, "vss", 0.0)
    assert sorted(entry[1:] for entry in kept if "vss" not in entry[1:3]) == [("a", "b", 0.5e-15), ("a", "c", 2e-15)]


@pytest.mark.parametrize("share", [-0.01, 1.0, 2.0])
def test_a_share_outside_zero_to_one_fails(tmp_path, share):
    source, target = tmp_path / "flat.spice", tmp_path / "merged.spice"
    source.write_text(CASE.read_text())
    assert merge_fingers.main([str(source), str(target), "--couple-share", str(share)]) == 1
    assert not target.exists()
