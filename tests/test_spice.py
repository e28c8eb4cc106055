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
