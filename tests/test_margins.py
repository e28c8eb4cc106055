import pytest

from caulix import margins

HEADER = "row,where,value,unit,netlist\n"


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_margin_of_max_and_min_rows():
    assert margins.margin(0.04, None, 0.1) == pytest.approx(0.06)
    assert margins.margin(4.3, 4.2, None) == pytest.approx(0.1)
    assert margins.margin(0.2, None, 0.1) == pytest.approx(-0.1)
    assert margins.relative(0.05, None, 0.1) == pytest.approx(50)
    assert margins.relative(1, None, 0) is None


def test_table_pairs_runs_and_signs_change(tmp_path):
    single = margins.values(write(tmp_path / "a.csv", ["lock_offset,tt,0.02,UI,schematic",
                                                       "lock_offset,ss_hot,0.05,UI,schematic"]))
    doubled = margins.values(write(tmp_path / "b.csv", ["lock_offset,tt,0.03,UI,schematic",
                                                        "lock_offset,ss_hot,0.12,UI,schematic"]))
    records = margins.table(single, doubled, {"lock_offset": (None, 0.1, False)})
    by_corner = {record["corner"]: record for record in records}
    assert by_corner["tt"]["change"] == pytest.approx(0.01)
    assert by_corner["ss_hot"]["margin_doubled"] == pytest.approx(-0.02)
    report = margins.text(records, "two test runs")
    assert "Rows missed at 0.30 fF: lock_offset at ss_hot." in report


def test_row_measured_in_one_run_only(tmp_path):
    single = {("ring_low", "tt"): 3.5}
    doubled = {("ring_low", "ff_cold"): 3.6}
    records = margins.table(single, doubled, {"ring_low": (None, 3.8, False)})
    assert [record["change"] for record in records] == [None, None]
    assert "not measured" in margins.text(records, "runs")


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(margins.ReportError):
        margins.values(tmp_path / "absent.csv")
    (tmp_path / "bad.csv").write_text("row,corner,value\nx,tt,1\n")
    with pytest.raises(margins.ReportError):
        margins.values(tmp_path / "bad.csv")
    with pytest.raises(margins.ReportError):
        margins.values(write(tmp_path / "text.csv", ["energy,tt,lots,pJ/bit,schematic"]))
    with pytest.raises(margins.ReportError):
        margins.values(write(tmp_path / "empty.csv", []))


def test_row_missing_from_configuration_fails():
    with pytest.raises(margins.ReportError):
        margins.table({("unknown", "tt"): 1.0}, {}, {})


def test_limits_of_the_project():
    rows = margins.limits()
    assert rows["lock_offset"][1] == 0.1
    assert rows["ring_high"][0] == 4.2
