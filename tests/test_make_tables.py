import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "trim"))

import make_tables  # noqa: E402
import trim_codes  # noqa: E402


def test_delays_are_read_by_code():
    delays = make_tables.read_delays(CASES / "tables" / "run.log")
    assert sorted(delays) == list(range(32))
    assert delays[0] == 200 and delays[31] == 169


@pytest.mark.parametrize("name, message", [("missing_code.log", "31 of 32 codes"), ("garbled.log", "not a number"),
                                           ("no_such.log", "No such file")])
def test_bad_run_log_fails(name, message):
    with pytest.raises(make_tables.TableError, match=message):
        make_tables.read_delays(CASES / "tables" / name)


def test_crossings_run_through_their_own_configuration():
    assert make_tables.config_for("ss_low_rc") == "runs/crossings/crossings.toml"
    assert make_tables.config_for("tt") == "signoff/tubquadphase.toml"
    assert make_tables.condition_name("ss_low_rc") == "ss_low_rc"


def test_every_crossing_table_is_committed_and_reads():
    for crossing in make_tables.CROSSINGS:
        table = trim_codes.read_table(make_tables.table_path(crossing))
        assert len(table) == make_tables.CODES
        assert table[0] > table[make_tables.CODES - 1]
