"""Datasheet figures table"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)
CASES = ROOT / "tests" / "cases" / "datasheet"


def test_worst_is_nearest_the_limit_in_either_order():
    row = {"name": "period", "min": 75, "max": 125}
    assert table.worst(row, [("slow", 86.7), ("fast", 107.7)])[0] == "slow"
    assert table.worst(row, [("fast", 107.7), ("slow", 86.7)])[0] == "slow"
    assert table.worst(row, [("slow", 90.0), ("fast", 121.0)])[0] == "fast"
    assert table.worst(row, [("fast", 121.0), ("slow", 90.0)])[0] == "fast"


def test_worst_of_a_one_sided_limit():
    low = {"name": "jitter", "min": 150}
    assert table.worst(low, [("tt", 590.0), ("fast", 553.0)])[0] == "fast"
    assert table.worst(low, [("fast", 553.0), ("tt", 590.0)])[0] == "fast"
    high = {"name": "idle", "max": 200}
    assert table.worst(high, [("slow", 5.0), ("fast", 45.5)])[0] == "fast"
    assert table.worst(high, [("fast", 45.5), ("slow", 5.0)])[0] == "fast"


def test_typical_is_tt_or_the_median_of_its_samples():
    assert table.typical([("slow", 86.7), ("tt", 101.3), ("fast", 107.7)]) == 101.3
    samples = [("tt sample 1", 99.0), ("tt sample 2", 101.0), ("tt sample 3", 100.0), ("slow sample 1", 80.0)]
    assert table.typical(samples) == 100.0
    assert table.typical([("slow", 1.0)]) is None


def test_limits_read_as_written():
    assert table.limit({"name": "a", "min": 75, "max": 125}) == "75 to 125"
    assert table.limit({"name": "b", "min": 18, "max": 18}) == "exactly 18"
    assert table.limit({"name": "c", "max": 0}) == "at most 0"
    with pytest.raises(table.TableError):
        table.limit({"name": "d"})


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(table.TableError):
        table.read_values(tmp_path / "values.csv")
    with pytest.raises(table.TableError):
        table.read_values(CASES / "values_garbled.csv")
    (tmp_path / "values.csv").write_text("row,where,value\nperiod,tt,1\n")
    with pytest.raises(table.TableError):
        table.read_values(tmp_path / "values.csv")


def test_a_row_without_a_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nperiod,tt,101.2,ns,schematic\n")
    with pytest.raises(table.TableError):
        table.table("signoff/trng.toml", path, "caption")


def two_rows(tmp_path, key):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nperiod,tt,101.2,ns,schematic\nperiod,slow,86.7,ns,schematic\n")
    pending = tmp_path / "pending"
    pending.write_text(f"sampler-memory  not built: another item\n\n{key}  not built: no bench yet\n")
    return table.table("tests/cases/datasheet/two_rows.toml", values, "caption", pending)


def test_a_pending_row_without_a_value_is_marked_not_measured(tmp_path):
    for key in ("two_rows:spec:rate_fast", "two_*:spec:rate_*"):
        text = "\n".join(two_rows(tmp_path, key))
        print(text)
        assert text.count("not measured") == 1
        assert "   * - rate_fast\n     - 9 to 11\n     - not measured" in text
        assert "   * - period\n     - 75 to 125\n     - 86.7\n     - 101.2\n     - 101.2" in text


def test_a_row_without_a_value_fails_unless_its_own_key_is_pending(tmp_path):
    for key in ("two_rows:spec:period", "trng:spec:rate_fast", "two_rows:goals:rate_fast"):
        with pytest.raises(table.TableError, match="rate_fast"):
            two_rows(tmp_path, key)
    with pytest.raises(table.TableError, match="rate_fast"):
        table.table("tests/cases/datasheet/two_rows.toml", tmp_path / "values.csv", "caption", tmp_path / "none")
