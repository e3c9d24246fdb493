import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch"
sys.path.insert(0, str(ROOT / "runs" / "mismatch"))

import mismatch  # noqa: E402


def test_rows_of_each_table_are_read():
    spread, stages, trim = mismatch.read_rows(CASES / "results.rst", 3)
    assert spread == [["tt", "30"], ["fast_hot", "28"]]
    assert stages[1] == ["fast_hot", "0.38 (19%)"]
    assert trim[0] == ["tt", "0.70"]


def test_new_rows_replace_their_condition_and_keep_the_others_in_order():
    old = [["fast_hot", "28"], ["tt", "30"]]
    merged = mismatch.merge([["ss_low_rc", "30"], ["tt", "29"]], old)
    assert merged == [["tt", "29"], ["fast_hot", "28"], ["ss_low_rc", "30"]]
    assert mismatch.merge([["tt", "29"], ["ss_low_rc", "30"]], list(reversed(old))) == merged


@pytest.mark.parametrize("name, message", [("short_row.rst", "unequal length"), ("two_tables.rst", "expected 3 tables"),
                                           ("no_such.rst", "No such file")])
def test_garbled_or_missing_record_fails(name, message):
    with pytest.raises(mismatch.RecordError, match=message):
        mismatch.read_rows(CASES / name, 3)


def test_crossing_runs_through_its_own_configuration():
    assert "ss_low_rc" in mismatch.CONDITIONS
    assert mismatch.CROSSINGS["ss_low_rc"] == "runs/crossings/crossings.toml"
