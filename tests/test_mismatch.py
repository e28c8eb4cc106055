import numpy
import pytest

from caulix import mismatch
from caulix.mismatch import NetlistError

NETLIST = """* two paths under one top
.subckt path IN OUT VDD VSS
N1 OUT IN TAIL VSS nmos_lvt nfin=4
R1 TAIL VSS {10k*rscale}
Cw1 TAIL VSS {cwire*cscale}
.ends path

.subckt top A B Y VDD VSS
Xone A Y VDD VSS path
Xtwo B Y VDD VSS path
N9 Y Y VDD VDD pmos_rvt nfin=16 $ load
+ 
.ends top
"""


def wide(devices, fins):
    lines = [f"N{index} D{index} G VSS VSS nmos_lvt nfin={fins}" for index in range(devices)]
    return "\n".join([".subckt wide G VSS", *lines, ".ends"])


def test_known_netlist_is_flattened():
    text, drawn = mismatch.flatten(NETLIST, "top", seed=1, name="top_seed1")
    lines = text.splitlines()
    assert drawn == 3
    assert lines[0] == ".subckt top_seed1 A B Y VDD VSS"
    assert lines[-1] == ".ends top_seed1"
    devices = [line.split() for line in lines if line.startswith("N")]
    assert [words[:5] for words in devices] == [
        ["NXone_N1", "Y", "A", "Xone_TAIL", "VSS"],
        ["NXtwo_N1", "Y", "B", "Xtwo_TAIL", "VSS"],
        ["N9", "Y", "Y", "VDD", "VDD"],
    ]
    assert "RXone_R1 Xone_TAIL VSS {10k*rscale}" in lines
    assert "CXtwo_Cw1 Xtwo_TAIL VSS {cwire*cscale}" in lines


def test_each_instance_draws_its_own_shift():
    text, _ = mismatch.flatten(NETLIST, "top", seed=7)
    shifts = mismatch.shifts(text)
    assert set(shifts) == {"NXone_N1", "NXtwo_N1", "N9"}
    assert shifts["NXone_N1"] != shifts["NXtwo_N1"]


def test_two_cells_of_one_seed_draw_independently():
    text = NETLIST + NETLIST.replace("path", "other").replace(".subckt top", ".subckt copy").replace(".ends top", ".ends copy")
    top, _ = mismatch.flatten(text, "top", seed=2)
    copy, _ = mismatch.flatten(text, "copy", seed=2)
    assert set(mismatch.shifts(top).values()).isdisjoint(mismatch.shifts(copy).values())


def test_sigma_follows_the_fins():
    assert mismatch.sigma(1) == pytest.approx(0.020)
    assert mismatch.sigma(4) == pytest.approx(0.010)
    for fins, expected in ((1, 0.020), (16, 0.005)):
        text, drawn = mismatch.flatten(wide(4000, fins), "wide", seed=3)
        values = numpy.array(list(mismatch.shifts(text).values()))
        assert drawn == 4000
        assert numpy.std(values) == pytest.approx(expected, rel=0.05)
        assert abs(numpy.mean(values)) < 4 * expected / numpy.sqrt(4000)


def test_a_seed_gives_the_same_draw_twice():
    first, _ = mismatch.flatten(NETLIST, "top", seed=5)
    again, _ = mismatch.flatten(NETLIST, "top", seed=5)
    other, _ = mismatch.flatten(NETLIST, "top", seed=6)
    assert first == again
    assert first != other


DEVICE = "N1 OUT IN TAIL VSS nmos_lvt nfin=4"
INSTANCE = "Xone A Y VDD VSS path"


@pytest.mark.parametrize("old, new", [
    (DEVICE, "N1 OUT IN TAIL nmos_lvt nfin=4"),
    (DEVICE, "N1 OUT IN TAIL VSS nmos_lvt"),
    (DEVICE, "N1 OUT IN TAIL VSS nmos_lvt nfin=four"),
    (DEVICE, "N1 OUT IN TAIL VSS nmos_lvt nfin=4 delvtrand=0.01"),
    (DEVICE, "V1 OUT 0 0.7"),
    (INSTANCE, "Xone A Y VDD path"),
    (INSTANCE, "Xone A Y VDD VSS nowhere"),
    (INSTANCE, "Xone A Y VDD VSS path m=2"),
])
def test_a_garbled_line_fails(old, new):
    assert old in NETLIST
    with pytest.raises(NetlistError):
        mismatch.flatten(NETLIST.replace(old, new), "top", seed=1)


def test_a_missing_cell_or_end_fails():
    with pytest.raises(NetlistError):
        mismatch.flatten(NETLIST, "bottom", seed=1)
    with pytest.raises(NetlistError):
        mismatch.flatten(NETLIST.replace(".ends top", ""), "top", seed=1)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert mismatch.worst({"seed1": 0.10, "seed2": -0.20}) == ("seed2", -0.20)
    assert mismatch.worst({"seed2": -0.20, "seed1": 0.10}) == ("seed2", -0.20)
    assert mismatch.worst({"seed1": -0.10, "seed2": 0.20}) == ("seed2", 0.20)


@pytest.mark.parametrize("figures", [{}, {"seed1": 0.1, "seed2": float("nan")}, {"seed1": float("inf")}])
def test_worst_of_nothing_or_a_bad_number_fails(figures):
    with pytest.raises(NetlistError):
        mismatch.worst(figures)
