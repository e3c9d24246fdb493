import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sync_restart"
sys.path.insert(0, str(ROOT / "benches"))

import sync_restart_post as post  # noqa: E402
from measure import MeasureError  # noqa: E402

SUPPLY = 1.8


def test_restart_from_0100_known_answer():
    result = post.restart(CASES / "good.txt", "0100", SUPPLY)
    assert result["states"][:11] == [
        "0100", "1010", "1101", "0110", "1011", "0001", "0000", "1000", "1100", "1110", "1111",
    ]
    assert result["legal_edge"] == 5
    assert result["rise_edges"] == [10, 18]
    assert result["rises"][0] == pytest.approx(0.5e-9 + 9 * 1.25e-9 + 0.62e-9, abs=1e-12)
    counted, least, ok = post.judge(result, SUPPLY)
    assert counted == 1
    assert least == pytest.approx(8.0, abs=0.01)
    assert ok


def test_two_rises_seven_cycles_apart_fail():
    result = post.restart(CASES / "close.txt", "0100", SUPPLY)
    assert result["rise_edges"] == [10, 17]
    counted, least, ok = post.judge(result, SUPPLY)
    assert counted == 1
    assert least == pytest.approx(7.0, abs=0.01)
    assert not ok


def test_clk100_from_j3_rises_before_the_counter_is_legal():
    result = post.restart(CASES / "early.txt", "0100", SUPPLY)
    assert result["rise_edges"] == [2, 4, 10, 18]
    counted, least, ok = post.judge(result, SUPPLY)
    assert counted == 3
    assert least == pytest.approx(2.0, abs=0.01)
    assert not ok


def test_other_start_state_is_an_error():
    with pytest.raises(MeasureError, match="starts in 0100"):
        post.restart(CASES / "good.txt", "1010", SUPPLY)


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        post.restart(CASES / "absent.txt", "0100", SUPPLY)


def test_garbled_file_fails():
    with pytest.raises(MeasureError, match="not numeric"):
        post.restart(CASES / "garbled.txt", "0100", SUPPLY)


def test_run_without_files_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    assert post.main() == 1
