import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "runs" / "crossings"))

import crossings  # noqa: E402


def test_rows_keep_their_order_and_figures():
    rows = crossings.read_table(CASES / "table.md")
    assert [row["Worst"] for row in rows] == ["0.59", "0.59", "7.76", "7.491"]
    assert rows[3]["Limit"] == "at least 0"
    assert rows[2]["Status"] == "measured on the schematic (stretch)"


@pytest.mark.parametrize("name, message", [("wrong_columns.md", "not a table"), ("short_row.md", "3 cells")])
def test_garbled_table_fails(name, message):
    with pytest.raises(crossings.TableError, match=message):
        crossings.read_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(crossings.TableError, match="No such file"):
        crossings.read_table(tmp_path / "table.md")


def test_earlier_record_rows_are_kept_by_bench_and_condition():
    rows = crossings.read_record(CASES / "record.rst")
    assert sorted(rows) == [("servo", "ss_low_rc"), ("trim_step", "ss_low_rc")]
    assert [row[4] for row in rows[("servo", "ss_low_rc")]] == ["1.2855 us (at most 5)", "0.456 % (at most 0.2)"]


@pytest.mark.parametrize("name, message", [("record_short_row.rst", "has 5 cells"),
                                           ("record_no_results.rst", "no results table"),
                                           ("no_record.rst", "No such file")])
def test_garbled_or_missing_record_fails(name, message):
    with pytest.raises(crossings.TableError, match=message):
        crossings.read_record(CASES / name)
