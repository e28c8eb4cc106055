import importlib.util
import pathlib
import re

import pytest

from caulix import spice
from caulix.mismatch import NetlistError

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = """.subckt rx_bias IREF VBN VREF VDD VSS
N1 IREF IREF VSS VSS nmos_lvt nfin=2
R1 VDD VREF {50k*rscale}
.ends
.subckt rx_centring CUP CDN CRST VFINE VREF VBN VDD VSS
N1 VFINE CUP PUSH VDD pmos_sram nfin=2
C1 VFINE VSS {20p*cscale}
.ends
"""


def load_bench():
    spec = importlib.util.spec_from_file_location("leakage_bench", ROOT / "benches" / "leakage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


leakage = load_bench()


def fine_log(rows):
    return "\n".join(f"fine_{kind}_{index} = {value}" for kind, index, value in rows)


GOOD = [("leak", 0, "0.02"), ("up", 0, "3.1"), ("down", 0, "2.9"),
        ("leak", 1, "-0.004"), ("up", 1, "3.0"), ("down", 1, "2.8"),
        ("leak", 2, "-0.09"), ("up", 2, "1.6"), ("down", 2, "3.2")]


# FINE DECK
def test_fine_deck_pulses_fall_in_their_own_windows(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = leakage.fine_deck(3, 105.0, True)
    assert ".temp 105" in deck
    assert "Xcentring CUP CDN CRST VFINE VREF VBN VDD 0 rx_centring_seed3" in deck
    windows = {name: (float(first), float(last)) for name, first, last in
               re.findall(r"meas tran (up|down) integ i\(vfine\) from=(\S+) to=(\S+)", deck)}
    assert set(windows) == {"up", "down"}
    for name, source in (("up", "VCUP"), ("down", "VCDN")):
        times = [float(word) for word in re.search(rf"^{source} \S+ 0 PWL\((.*)\)$", deck, re.M)[1].split()[0::2]]
        rise, stop = times[2], times[4]
        assert stop - rise == pytest.approx(leakage.PULSE)
        first, last = windows[name]
        assert first < rise and stop + leakage.EDGE < last
        other = windows["down" if name == "up" else "up"]
        assert not other[0] < rise < other[1]
    assert leakage.DECISION_INTERVAL == pytest.approx(0.512e-6)


# FINE LOG
def test_fine_currents_are_read_by_voltage():
    cases = leakage.fine_currents(fine_log(GOOD))
    assert cases == {0.10: (0.02, 3.1, 2.9), 0.35: (-0.004, 3.0, 2.8), 0.60: (-0.09, 1.6, 3.2)}


@pytest.mark.parametrize("rows", [
    GOOD[:-1],
    GOOD[:-1] + [("down", 2, "nan")],
    GOOD[:-1] + [("down", 2, "3.2.1")],
    GOOD[:-3] + [("leak", 2, "-900"), ("up", 2, "1.6"), ("down", 2, "3.2")],
])
def test_fine_currents_fail_on_missing_garbled_or_absurd_figures(rows):
    with pytest.raises(spice.SimulationError):
        leakage.fine_currents(fine_log(rows))


# STEP FRACTION
def test_step_fraction_known_answer():
    # 0.2 nA for 512 ns moves 0.1024 fC, a twentieth of the 2 fC step.
    assert leakage.step_fraction(0.2, 2.0, 3.0) == pytest.approx(0.0512)


def test_step_fraction_takes_the_smaller_step_and_either_sign():
    assert leakage.step_fraction(-0.2, 3.0, 2.0) == pytest.approx(leakage.step_fraction(0.2, 2.0, 3.0))


@pytest.mark.parametrize("up, down", [(0.0, 2.0), (2.0, -1.0)])
def test_step_fraction_fails_without_a_step(up, down):
    with pytest.raises(ValueError):
        leakage.step_fraction(0.1, up, down)


@pytest.mark.parametrize("order", [1, -1])
def test_fine_summary_picks_each_worst(order):
    cases = dict(list({"hot": (-0.12, 2.0, 1.5), "cold": (0.05, 0.2, 3.0)}.items())[::order])
    label, leak, step, fraction = leakage.fine_summary(cases)
    assert (label, leak) == ("hot", -0.12)
    assert step == 0.2
    assert fraction == pytest.approx(0.05e-9 * 512e-9 / 0.2e-15)


def test_fine_summary_fails_on_no_cases():
    with pytest.raises(NetlistError):
        leakage.fine_summary({})


# NODE VOLTAGES
def voltage_log(skip=None, value="0.35"):
    blocks = []
    for case in range(len(leakage.CASES)):
        for phase in leakage.PHASES:
            if (case, phase) == skip:
                continue
            blocks += [f"net_{case}_{phase} = 0.01", f"start_{case}_{phase}",
                       f"cap = {value if case == 1 else case / 10}", "vdd#branch = -1e-4", f"end_{case}_{phase}"]
    return "\n".join(blocks)


def test_node_voltages_are_read_by_case_and_phase():
    points = leakage.node_voltages(voltage_log(), "deck")
    assert len(points) == len(leakage.CASES) * len(leakage.PHASES)
    assert points[1, "high"] == {"cap": 0.35}
    assert points[4, "low"] == {"cap": 0.4}


@pytest.mark.parametrize("skip, value", [((5, "high"), "0.35"), (None, "nan")])
def test_node_voltages_fail_on_a_missing_or_garbled_point(skip, value):
    with pytest.raises(spice.SimulationError):
        leakage.node_voltages(voltage_log(skip, value), "deck")


# ROOM TEMPERATURE DECKS
def fake_point(case, phase):
    return {"cap": case / 10 + (0.01 if phase == "high" else 0.0), "xcomparator.setb": 0.7}


def point_log(cases, phases):
    lines = []
    for case in cases:
        for phase in phases:
            lines += [f"{kind}_{case}_{phase} = 0.01" for kind in leakage.BLOCKS]
            lines += [f"start_{case}_{phase}", *(f"{node} = {value}" for node, value in fake_point(case, phase).items()),
                      f"end_{case}_{phase}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def decks(monkeypatch):
    """The decks that the bench runs, by name, each answered with made-up points of its own cases."""
    found = {}

    def fake_run(name, body, folder, temperature, kind="phases"):
        found[name] = body
        return "".join(point_log([int(case)], [phase]) for case, phase in re.findall(r"^echo start_(\d+)_(\w+)$", body, re.M))

    monkeypatch.setattr(leakage, "cells", lambda seed, names=leakage.CELLS: "")
    monkeypatch.setattr(leakage, "run", fake_run)
    return found


def test_first_seed_starts_cold_in_one_deck(tmp_path, decks):
    text = leakage.room_phases(1, 25.0, False, tmp_path)
    assert list(decks) == ["leakage_seed1_25c"]
    assert ".nodeset v(cap)" not in decks["leakage_seed1_25c"]
    assert len(leakage.node_voltages(text, "deck")) == len(leakage.CASES) * len(leakage.PHASES)


def test_later_seeds_start_each_case_from_the_same_case_and_phase(tmp_path, decks):
    points = {(case, phase): fake_point(case, phase) for case in range(len(leakage.CASES)) for phase in leakage.PHASES}
    text = leakage.room_phases(3, 25.0, True, tmp_path, points)
    assert len(leakage.node_voltages(text, "deck")) == len(points)
    assert len(decks) == len(points)
    for (case, phase), point in points.items():
        body = decks[f"leakage_seed3_25c_case{case}_{phase}"]
        mode, volts = leakage.CASES[case]
        assert f"alterparam mode1 = {leakage.MODES[mode][1]}\nalterparam volts = {volts}\nalterparam wclk = {leakage.PHASES[phase]}" in body
        assert re.search(r"^\.nodeset v\(cap\)=(\S+)", body, re.M)[1] == f"{point['cap']:.6g}"
        assert "rx_gm_stage_seed3" in body and ".temp 25" in body


# CLOCKED RUN
def test_clocked_run_averages_whole_periods_after_settling(monkeypatch):
    monkeypatch.setattr(leakage, "cells", lambda seed, names=leakage.CELLS: "")
    deck = leakage.clocked(4, 105.0, True, "fll", 0.5)
    stop = float(re.search(r"^tran 1p (\S+)$", deck, re.M)[1])
    windows = [(int(index), float(first), float(last)) for index, first, last in
               re.findall(r"meas tran period(\d) avg i\(vcap\) from=(\S+) to=(\S+)", deck)]
    assert [index for index, _, _ in windows] == list(range(leakage.MEASURED_PERIODS))
    for index, first, last in windows:
        assert last - first == pytest.approx(leakage.WCLK_PERIOD)
        assert first == pytest.approx((leakage.SETTLE_PERIODS + index) * leakage.WCLK_PERIOD)
        assert last < stop
    assert leakage.SETTLE_PERIODS >= 1


# CPU TIME
def test_every_deck_counts_its_cpu_time(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_timed", lambda name, body, folder: ("log", 12.5))
    monkeypatch.setattr(leakage, "CPU", {"phases": 0.0, "clocked": 0.0, "fine": 0.0})
    leakage.simulate("a", "", tmp_path)
    leakage.simulate("b", "", tmp_path, "fine")
    leakage.simulate("c", "", tmp_path, "fine")
    assert leakage.CPU == {"phases": 12.5, "clocked": 0.0, "fine": 25.0}
