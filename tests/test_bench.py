from pathlib import Path

import pytest

from stophop import bench


def test_analysis_seconds_adds_every_analysis():
    text = "Total analysis time (seconds) = 25.25\nnoise\nTotal analysis time (seconds) = 1.5e1\n"
    assert bench.analysis_seconds(text) == pytest.approx(40.25)


def test_analysis_seconds_missing_fails():
    with pytest.raises(bench.SimulationError):
        bench.analysis_seconds("No. of Data Rows : 1367\n")


def test_read_table_rejects_wrong_columns(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 1 0 2\n1e-9 1.1 1e-9 2.1\n")
    time, (first, second) = bench.read_table(path, 2)
    assert list(second) == [2, 2.1]
    with pytest.raises(bench.SimulationError):
        bench.read_table(path, 3)
    with pytest.raises(bench.SimulationError):
        bench.read_table(tmp_path / "missing.dat", 1)


def test_failure_names_a_failed_operating_point_at_either_exit_code():
    output = "doing analysis\nError: Transient op failed, timestep too small\n"
    assert bench.failure(output, 0) == "no operating point"
    assert bench.failure(output, 1) == "no operating point"


def test_failure_other_errors_and_clean_runs():
    assert bench.failure("Error: singular matrix\n", 0) == "error: singular matrix"
    assert bench.failure("all fine\n", 1) == "ngspice exit 1"
    assert bench.failure("warning: timestep too small, retrying\nall fine\n", 0) is None
    assert bench.failure("all fine\n", 0) is None


def test_operating_voltages_keep_node_voltages_only():
    text = ("vreg = 9.5e-01\nxpre.q = 1.15\nn.xcnt.xm1.di = 0.3\nl.xcoil.l1#branch = -2.3e-03\n"
            "n.xbias.xma.nsg13_lv_nmos#gp = 5.4e-01\n\nvdd#branch = -1e-2\n")
    assert bench.operating_voltages(text) == {"vreg": 0.95, "xpre.q": 1.15}


def test_operating_voltages_refuse_garbled_empty_or_non_finite():
    for text in ("vreg = 0.95 volts\n", "vdd#branch = -1e-2\n", "vreg = nan\n", "vreg 0.95\n", " = 0.5\n"):
        with pytest.raises(bench.SimulationError):
            bench.operating_voltages(text)


def test_typical_run_takes_the_typical_header_and_vdd(tmp_path):
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "slow", 1.14, 105)
    typical = bench.typical(run)
    assert typical.vdd == pytest.approx(1.2) and typical.corner == "slow" and typical.folder == tmp_path
    assert typical.header == tmp_path / "header_typical.spice" and typical.header.read_text()


def test_typical_header_is_written_only_when_it_differs(tmp_path, monkeypatch):
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "slow", 1.14, 105)
    header = tmp_path / "header_typical.spice"
    header.write_text("* stale\n")
    written = []
    original = Path.write_text

    def counted(path, text, *args, **kwargs):
        written.append(path)
        return original(path, text, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", counted)
    bench.typical(run)
    bench.typical(run)
    assert written == [header] and header.read_text().startswith("* tt\n")


def test_spice_number_scales_and_refuses_garbage():
    assert bench.spice_number("5p") == pytest.approx(5e-12)
    assert bench.spice_number("400n") == pytest.approx(4e-7)
    assert bench.spice_number("4.000000e-07") == pytest.approx(4e-7)
    assert bench.spice_number("10meg") == pytest.approx(1e7)
    assert bench.spice_number("2m") == pytest.approx(2e-3)
    for word in ("", "p5", "1.2.3", "5x", "{tstop}"):
        with pytest.raises(bench.SimulationError):
            bench.spice_number(word)


def test_point_limit_from_the_longest_transient():
    # 400 ns at a 5 ps largest step is 80,000 points; 36 ns at 10 ps is 3,600
    text = ".control\ntran 1p 400n 0 5p\ntran 1e-11 3.6e-08 0 1e-11\n.endc\n"
    assert bench.point_limit(text) == bench.POINTS_PER_STEP * 80000
    swapped = ".control\ntran 1e-11 3.6e-08 0 1e-11\ntran 1p 400n 0 5p\n.endc\n"
    assert bench.point_limit(swapped) == bench.POINTS_PER_STEP * 80000
    # without TMAX the largest step is the smaller of TSTEP and the span over 50
    assert bench.point_limit(".tran 1n 10u\n") == bench.POINTS_PER_STEP * 10000
    assert bench.point_limit(".tran 1u 10u\n") == bench.MIN_POINTS
    assert bench.point_limit("op\ndc Vcp 0.2 0.95 0.01\n") == bench.MIN_POINTS


def test_point_limit_refuses_a_garbled_transient():
    for line in ("tran 1p\n", "tran 1p 400n 0 zero\n", "tran 1p 400n 500n 5p\n", "tran 0 400n 0 5p\n"):
        with pytest.raises(bench.SimulationError):
            bench.point_limit(line)


def test_limited_stops_first_in_the_control_block():
    text = "title\nR1 a 0 1k\n.control\ntran 1p 400n 0 5p\nwrdata w.txt v(a)\n.endc\n.end\n"
    lines = bench.limited(text).splitlines()
    assert lines[lines.index(".control") + 1] == f"stop after {bench.POINTS_PER_STEP * 80000}"
    assert lines.count(f"stop after {bench.POINTS_PER_STEP * 80000}") == 1
    assert lines[lines.index(".endc") - 1] == "rusage accept" and lines.count("rusage accept") == 1
    with pytest.raises(bench.SimulationError):
        bench.limited("title\nR1 a 0 1k\n.tran 1p 400n\n.end\n")


def test_failure_names_a_run_stopped_at_its_point_limit():
    output = "1 : condition met: stop  after 300\ndoAnalyses: pause requested\ntran simulation interrupted\n"
    assert bench.failure(output, 0) == "stopped at its limit of accepted points"


def test_ngspice_run_that_meets_its_point_limit_fails(tmp_path, monkeypatch):
    import shutil

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.2, 27)
    deck = ("rc\nV1 a 0 sin(0 1 1meg)\nR1 a b 1k\nC1 b 0 1n\n"
            ".control\ntran 1n 2u 0 1n\nwrdata w.txt v(b)\n.endc\n.end\n")
    # 2 us at 1 ns needs 2,000 points or more: a limit of 500 stops it, 10 x 2,000 does not
    monkeypatch.setattr(bench, "MIN_POINTS", 10)
    monkeypatch.setattr(bench, "POINTS_PER_STEP", 0.25)
    with pytest.raises(bench.SimulationError, match="limit of accepted points"):
        bench.ngspice(run, "short", deck)
    monkeypatch.setattr(bench, "POINTS_PER_STEP", 10)
    output = bench.ngspice(run, "long", deck)
    assert "interrupted" not in output and (tmp_path / "w.txt").is_file()
    # both runs are in the deck record, the stopped one too
    short, long = bench.read_decks(tmp_path / bench.DECKS)
    assert (short["deck"], long["deck"]) == ("short", "long")
    assert long["simulated_s"] == pytest.approx(2e-6) and 2000 <= long["accepted_points"] <= 20000
    assert short["accepted_points"] is None or short["accepted_points"] <= 500
    assert long["cpu_s"] >= 0 and long["wall_s"] >= long["cpu_s"] - 0.5


def test_simulated_seconds_counts_each_transient_written():
    text = ".control\ntran 1p 400n 0 5p\nalter vdd dc=1.1\ntran 1p 400n 0 5p\n.endc\n"
    assert bench.simulated_seconds(text) == pytest.approx(800e-9)
    assert bench.simulated_seconds(".tran 10p 36n uic\n") == pytest.approx(36e-9)
    assert bench.simulated_seconds("op\n") == 0.0


def test_accepted_points_summed_or_none():
    assert bench.accepted_points("Accepted timepoints = 5008\nAccepted timepoints = 2008\n") == 7016
    assert bench.accepted_points("Total analysis time (seconds) = 0.02\n") is None


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_deck_record_known_in_either_order(tmp_path, order):
    decks = {"a": (".control\ntran 1p 10n\n.endc\n", "Accepted timepoints = 120\n", 3.25, 4.0),
             "b": (".tran 1p 20n\n", "no count printed\n", 7.5, 9.0)}
    for name in order:
        bench.record_deck(tmp_path, name, *decks[name])
    rows = {row["deck"]: row for row in bench.read_decks(tmp_path / bench.DECKS)}
    assert [row["deck"] for row in bench.read_decks(tmp_path / bench.DECKS)] == list(order)
    assert rows["a"] == dict(deck="a", simulated_s=10e-9, accepted_points=120, cpu_s=3.25, wall_s=4.0)
    assert rows["b"]["accepted_points"] is None and rows["b"]["simulated_s"] == pytest.approx(20e-9)
    assert (tmp_path / bench.DECKS).read_text().count("deck,simulated_s") == 1


def test_deck_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bench.SimulationError, match="no deck record"):
        bench.read_decks(tmp_path / bench.DECKS)
    (tmp_path / "wrong.csv").write_text("name,cpu\na,1\n")
    with pytest.raises(bench.SimulationError, match="not a deck record"):
        bench.read_decks(tmp_path / "wrong.csv")
    (tmp_path / "garbled.csv").write_text(bench.DECKS_HEADER + "a,1e-9,12,x,2\n")
    with pytest.raises(bench.SimulationError, match="unparsed"):
        bench.read_decks(tmp_path / "garbled.csv")
    (tmp_path / "short.csv").write_text(bench.DECKS_HEADER + "a,1e-9,12\n")
    with pytest.raises(bench.SimulationError, match="unparsed"):
        bench.read_decks(tmp_path / "short.csv")


INITIAL = """Circuit: rc
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xpfd.xfr.q                                   0
n.xcnt.xm1.di                              0.3
v1#branch                           -0.0147149

No. of Data Rows : 59
"""


def test_initial_solution_reads_the_table_as_print_all_lines():
    text = bench.initial_solution(INITIAL)
    assert bench.operating_voltages(text) == {"vdd": 1.2, "xpfd.xfr.q": 0.0}
    assert "No. of Data" not in text


def test_initial_solution_refuses_a_missing_garbled_or_empty_table():
    for output in ("Circuit: rc\nNo. of Data Rows : 59\n",
                   INITIAL.replace("vdd                                        1.2", "vdd 1.2 volts"),
                   "Initial Transient Solution\n--------------------------\n\nNode  Voltage\n----  -------\n"):
        with pytest.raises(bench.SimulationError):
            bench.initial_solution(output)


def test_initial_solution_of_a_real_run_takes_the_ic_that_an_op_ignores(tmp_path):
    import shutil

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.2, 27)
    # b sits at 1 V at DC, so the .ic's 0.3 V must show in the transient's solution and not in the op
    deck = "rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1n\n.ic v(b)=0.3\n.control\n{}\n.endc\n.end\n"
    tran = bench.initial_solution(bench.ngspice(run, "tran", deck.format("tran 1p 2p")))
    assert bench.operating_voltages(tran)["b"] == pytest.approx(0.3, abs=1e-3)
    bench.ngspice(run, "op", deck.format("op\nprint all > op.txt"))
    assert bench.operating_voltages((tmp_path / "op.txt").read_text())["b"] == pytest.approx(1.0, abs=1e-3)


def test_decks_run_at_the_side_priority_unless_the_run_names_them_as_critical(tmp_path):
    run = bench.Run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "tt", 1.2, 27)
    assert bench.command(run, "check30", "check30.sp") == ["nice", "-n", str(bench.SIDE_NICE), "ngspice", "-b",
                                                           "check30.sp"]
    critical = bench.dataclasses.replace(run, critical=("free3[01]_lock*", "pump"))
    assert bench.command(critical, "free31_lock1", "free31_lock1.sp") == ["ngspice", "-b", "free31_lock1.sp"]
    assert bench.command(critical, "pump", "pump.sp") == ["ngspice", "-b", "pump.sp"]
    # a pattern names whole deck names, never a part of one
    assert bench.command(critical, "pump_noise", "pump_noise.sp")[0] == "nice"
    assert bench.command(critical, "free32_lock1", "free32_lock1.sp")[0] == "nice"


def test_slots_are_distinct_and_side_decks_leave_the_lead_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "SLOTS", 4)
    monkeypatch.setattr(bench, "CRITICAL_SLOTS", 2)
    with bench.slot(True, tmp_path) as kept:
        assert kept == 3
        with bench.slot(False, tmp_path) as first, bench.slot(False, tmp_path) as second:
            assert {first, second} == {0, 1}
            with bench.slot(True, tmp_path) as other:
                assert other == 2


def test_a_lead_deck_takes_a_side_slot_when_its_own_are_held(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "SLOTS", 3)
    monkeypatch.setattr(bench, "CRITICAL_SLOTS", 1)
    with bench.slot(True, tmp_path) as kept, bench.slot(True, tmp_path) as shared:
        assert (kept, shared) == (2, 1)


def test_a_side_deck_waits_until_a_slot_is_free(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "SLOTS", 2)
    monkeypatch.setattr(bench, "CRITICAL_SLOTS", 1)
    monkeypatch.setattr(bench, "SLOT_POLL_S", 0.01)
    taken = bench.threading.Event()

    def side():
        with bench.slot(False, tmp_path):
            taken.set()

    with bench.slot(False, tmp_path):
        waiter = bench.threading.Thread(target=side)
        waiter.start()
        # the critical deck's slot stays free, and the side deck still waits
        assert not taken.wait(0.2)
    assert taken.wait(5)
    waiter.join()


def test_a_slot_is_freed_when_its_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "SLOTS", 2)
    monkeypatch.setattr(bench, "CRITICAL_SLOTS", 1)
    with pytest.raises(RuntimeError):
        with bench.slot(False, tmp_path):
            raise RuntimeError("deck failed")
    with bench.slot(False, tmp_path) as again:
        assert again == 0
