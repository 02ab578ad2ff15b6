"""Crossings table"""

import pytest

from trng import crossings

ROWS = {"duty": (48, 52, "%"), "jitter": (150, None, "ps"), "thresh_tau": (None, 8, "ns")}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_marks_each_side_of_a_window(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "duty,a,52.09,%,schematic\nduty,b,47.9,%,schematic\nduty,c,50,%,schematic\n"
                 "jitter,a,149,ps,extracted\nthresh_tau,b,8.1,ns,extracted\n")
    text = crossings.table(crossings.read_values(path), ROWS, ["a", "b", "c"])
    assert "52.09 (missed)" in text
    assert "47.9 (missed)" in text
    assert "- 50\n" in text
    assert "149 (missed)" in text
    assert "8.1 (missed)" in text
    assert text.count("not run") == 4


def test_bounds_read_both_ways():
    assert crossings.verdict(7.9, None, 8) == "met"
    assert crossings.verdict(8.1, None, 8) == "missed"
    assert crossings.verdict(151, 150, None) == "met"
    assert crossings.verdict(149, 150, None) == "missed"


def test_limits_of_the_project():
    rows = crossings.limits(".")
    assert rows["duty"][:2] == (48, 52)
    assert rows["jitter"][0] == 150


def test_missing_column(tmp_path):
    path = write(tmp_path, "row,where,value\nduty,a,50\n")
    with pytest.raises(ValueError, match="columns"):
        crossings.read_values(path)


def test_garbled_value(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nduty,a,fifty,%,schematic\n")
    with pytest.raises(ValueError):
        crossings.read_values(path)


def test_empty_run(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n")
    with pytest.raises(ValueError, match="no figures"):
        crossings.read_values(path)


def test_row_with_no_limit(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nmystery,a,1,x,schematic\n")
    with pytest.raises(ValueError, match="no limit"):
        crossings.table(crossings.read_values(path), ROWS, ["a"])


def test_missing_file(tmp_path, capsys):
    assert crossings.main(["crossings", str(tmp_path / "none.csv"), "a", str(tmp_path / "out.rst")]) != 0
