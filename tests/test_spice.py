import pytest

from caulix import spice

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xslice.vbn                            0.398548
vdd#branch                           -0.0292

 Reference value :  0.00000e+00
"""


def test_operating_point_keeps_nodes_only():
    assert spice.operating_point(LOG) == {"vdd": 0.7, "xslice.vbn": 0.398548}


def test_operating_point_of_a_log_without_one_is_empty():
    assert spice.operating_point("Error: no such vector") == {}


def test_nodeset_card():
    card = spice.nodeset({"xslice.vbn": 0.398548, "xslice.cap": 0.35})
    assert card == ".nodeset v(xslice.vbn)=0.398548 v(xslice.cap)=0.35"


# SHARED DECKS
NETLIST = """.subckt top a b
X1 a m leaf
R1 m b 1k
.ends
.subckt leaf a b
R1 a b {2k*rscale}
.ends
.subckt unused a b
R1 a b 1k
.ends
"""

BODY = """.subckt drawn a b
X1 a b top
.ends
Xdut in 0 drawn
Xtwo in 0 leaf w=2
Vin in 0 1
"""


def corner_files(tmp_path, monkeypatch, netlist=NETLIST, wire="C1 a 0 1f\n"):
    (tmp_path / "wire.sp").write_text(wire)
    (tmp_path / "header.spice").write_text(f'* tt\n.temp 25\n.include "{tmp_path / "wire.sp"}"\n')
    (tmp_path / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_reached_follows_own_and_netlist_cells():
    from caulix import mismatch
    cells = mismatch.subcircuits(NETLIST)
    assert spice.reached(BODY, cells) == ["leaf", "top"]
    assert spice.reached("Xa in 0 leaf\n", cells) == ["leaf"]


def test_reached_fails_on_an_unknown_cell():
    from caulix import mismatch
    with pytest.raises(spice.SimulationError, match="nothing"):
        spice.reached("Xa in 0 nothing\n", mismatch.subcircuits(NETLIST))


def test_key_ignores_cells_not_reached(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    first = spice.deck_key("cal", BODY)
    corner_files(tmp_path, monkeypatch, NETLIST.replace("unused a b\nR1 a b 1k", "unused a b\nR1 a b 9k"))
    assert spice.deck_key("cal", BODY) == first


def test_key_follows_reached_cells_header_includes_and_name(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    first = spice.deck_key("cal", BODY)
    assert spice.deck_key("cal2", BODY) != first
    assert spice.deck_key("cal", BODY.replace("Vin in 0 1", "Vin in 0 2")) != first
    corner_files(tmp_path, monkeypatch, NETLIST.replace("{2k*rscale}", "{3k*rscale}"))
    assert spice.deck_key("cal", BODY) != first
    corner_files(tmp_path, monkeypatch, wire="C1 a 0 2f\n")
    assert spice.deck_key("cal", BODY) != first
    corner_files(tmp_path, monkeypatch, NETLIST + ".param wide=2\n")
    assert spice.deck_key("cal", BODY) != first


def bench_folder(root, bench, monkeypatch):
    folder = root / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return folder


def fake_ngspice(runs, fail=False):
    def run_here(name, body, folder, outputs):
        runs.append(folder)
        if fail:
            raise spice.SimulationError("deck failed")
        (folder / f"{name}.sp").write_text(body)
        (folder / f"{name}.log").write_text(f"log of {name}\n")
        for output in outputs:
            (folder / output).write_text("0 1\n1 2\n")
        return f"log of {name}\n", 12.5
    return run_here


def test_second_bench_copies_the_first_ones_deck(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    runs = []
    monkeypatch.setattr(spice, "_run_here", fake_ngspice(runs))
    monkeypatch.setattr(spice, "SHARED", [])
    first = bench_folder(tmp_path / "run", "pd", monkeypatch)
    assert spice.run_timed("cal", BODY, first, ["cal.txt"]) == ("log of cal\n", 12.5)
    second = bench_folder(tmp_path / "run", "trim", monkeypatch)
    assert spice.run_timed("cal", BODY, second, ["cal.txt"]) == ("log of cal\n", 0.0)
    assert runs == [first]
    assert (second / "cal.txt").read_text() == "0 1\n1 2\n"
    assert spice.SHARED == ["cal"]
    # Another corner, another deck or another run does not share.
    spice.run_timed("cal", BODY.replace("Vin in 0 1", "Vin in 0 2"), second, ["cal.txt"])
    other = bench_folder(tmp_path / "other", "trim", monkeypatch)
    spice.run_timed("cal", BODY, other, ["cal.txt"])
    assert runs == [first, second, other]


def test_failed_deck_leaves_no_copy(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    runs = []
    monkeypatch.setattr(spice, "_run_here", fake_ngspice(runs, fail=True))
    first = bench_folder(tmp_path / "run", "pd", monkeypatch)
    with pytest.raises(spice.SimulationError):
        spice.run_timed("cal", BODY, first, ["cal.txt"])
    second = bench_folder(tmp_path / "run", "trim", monkeypatch)
    with pytest.raises(spice.SimulationError):
        spice.run_timed("cal", BODY, second, ["cal.txt"])
    assert runs == [first, second]


def test_no_sharing_outside_a_run_layout(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "dev"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert spice.shared_folder() is None
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert spice.shared_folder() is None
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run" / "spec" / "pd" / "tt"))
    assert spice.shared_folder() == (tmp_path / "run" / "shared" / "tt").resolve()


def test_planted_fault_shares_the_whole_runs_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "caulix" / "faults" / "slip" / "run" / "spec" / "model" / "ss_hot"))
    assert spice.shared_folder() == (tmp_path / "caulix" / "shared" / "ss_hot").resolve()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "caulix" / "other" / "slip" / "run" / "spec" / "model" / "ss_hot"))
    assert spice.shared_folder() == (tmp_path / "caulix" / "other" / "slip" / "run" / "shared" / "ss_hot").resolve()


def test_key_reads_included_files_not_their_paths(tmp_path, monkeypatch):
    first, second = tmp_path / "copy1", tmp_path / "copy2"
    first.mkdir()
    second.mkdir()
    corner_files(first, monkeypatch)
    key = spice.deck_key("cal", BODY)
    corner_files(second, monkeypatch)
    assert spice.deck_key("cal", BODY) == key
    corner_files(second, monkeypatch, wire="C1 a 0 3f\n")
    assert spice.deck_key("cal", BODY) != key


def test_shared_copy_missing_an_output_fails(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    monkeypatch.setattr(spice, "_run_here", fake_ngspice([]))
    first = bench_folder(tmp_path / "run", "pd", monkeypatch)
    spice.run_timed("cal", BODY, first, ["cal.txt"])
    kept = next(path for path in (tmp_path / "run" / "shared" / "tt").iterdir() if path.is_dir())
    (kept / "cal.txt").unlink()
    second = bench_folder(tmp_path / "run", "trim", monkeypatch)
    with pytest.raises(spice.SimulationError, match="no cal.txt"):
        spice.run_timed("cal", BODY, second, ["cal.txt"])


def test_key_fails_on_a_missing_include(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    (tmp_path / "wire.sp").unlink()
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.deck_key("cal", BODY)


def test_key_reads_files_that_the_body_includes(tmp_path, monkeypatch):
    corner_files(tmp_path, monkeypatch)
    (tmp_path / "host.sp").write_text(".subckt host a b\nR1 a b 50\n.ends\n")
    body = f".include {tmp_path / 'host.sp'}\nXh in 0 host\nXl in 0 leaf\n"
    first = spice.deck_key("pulse", body)
    (tmp_path / "host.sp").write_text(".subckt host a b\nR1 a b 60\n.ends\n")
    assert spice.deck_key("pulse", body) != first
    (tmp_path / "host.sp").unlink()
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.deck_key("pulse", body)


# OPERATING POINT RETRIES
def fake_pivots(converges, runs):
    def run_once(name, body, folder, outputs):
        pivot = next((word.split("=")[1] for word in body.split() if word.startswith("pivrel=")), "default")
        runs.append(pivot)
        if pivot not in converges:
            (folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            failure = spice.SimulationError(f"{name}: ngspice failed")
            failure.cpu = 1.0
            raise failure
        (folder / f"{name}.log").write_text("done\n")
        return "done\n", 2.0
    return run_once


def test_pivoted_sets_pivrel_on_every_options_card():
    body = "R1 a 0 1k\n.options klu pivrel=0.1 rshunt=1e11\n.options method=trap\n"
    assert spice.pivoted(body, "0.2").splitlines() == [
        "R1 a 0 1k", ".options klu rshunt=1e11 pivrel=0.2", ".options method=trap pivrel=0.2"]
    assert spice.pivoted("R1 a 0 1k", "0.05").splitlines() == ["R1 a 0 1k", ".options pivrel=0.05"]


def test_failed_operating_point_runs_again_at_another_pivot(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(spice, "_run_once", fake_pivots({"0.05"}, runs))
    monkeypatch.setattr(spice, "RETRIED", [])
    text, cpu = spice._run_here("operating", ".options klu pivrel=0.1\nop\n", tmp_path, [])
    assert (text, cpu) == ("done\n", 4.0)
    assert runs == ["0.1", "0.2", "0.05"]
    assert spice.RETRIED == ["operating at pivrel=0.05"]
    assert "could not be simulated" in (tmp_path / "operating.failed.log").read_text()


def test_operating_point_failing_at_every_pivot_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_run_once", fake_pivots(set(), []))
    with pytest.raises(spice.SimulationError, match="again at pivrel 0.2 and 0.05"):
        spice._run_here("operating", ".options klu pivrel=0.1\nop\n", tmp_path, [])


def test_other_failures_do_not_run_again(tmp_path, monkeypatch):
    runs = []

    def run_once(name, body, folder, outputs):
        runs.append(body)
        (folder / f"{name}.log").write_text("Error: no such vector\n")
        raise spice.SimulationError("no such vector")
    monkeypatch.setattr(spice, "_run_once", run_once)
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice._run_here("operating", "op\n", tmp_path, [])
    assert len(runs) == 1
