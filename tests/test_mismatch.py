import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs" / "mismatch"))

import mismatch  # noqa: E402


def figures(core, trim, latch, driver):
    """Stage figures of one sample, for lanes 1 to 3."""
    found = {}
    for name, values in (("core", core), ("trim", trim), ("latch", latch), ("driver", driver)):
        for lane, value in zip((1, 2, 3), values):
            found[f"{name}_lane{lane}_ps"] = value
    return found


def test_lane_errors_add_the_stages():
    assert mismatch.lane_errors(figures([1, 0, 0], [0, 2, 0], [0, 0, -3], [0.5, 0, 0])) == [1.5, 2, -3]


def test_lane_sigma_of_differences():
    # differences of two lanes of sigma 1 have sigma sqrt(2)
    assert mismatch.lane_sigma([math.sqrt(2), -math.sqrt(2)]) == pytest.approx(1)
    with pytest.raises(mismatch.RecordError):
        mismatch.lane_sigma([1.0])


def test_summary_finds_the_widest_samples_in_either_order():
    samples = {1: figures([0, 0, 0], [1, -1, 0], [0, 0, 0], [0, 0, 0]),
               2: figures([0, 0, 0], [4, 0, 0], [0, 0, -2], [0, 0, 0]),
               3: figures([0, 0, 0], [0, 0, 0], [0, 0, 0], [0, 0.5, 0])}
    summary = mismatch.skew_summary(samples)
    assert summary["spreads"] == {1: 2, 2: 6, 3: 0.5}
    assert summary["widest"] == [2, 1]
    reordered = mismatch.skew_summary({3: samples[1], 1: samples[3], 2: samples[2]})
    assert reordered["widest"] == [2, 3]
    assert summary["stages"]["core"] == 0
    assert summary["stages"]["trim"] > summary["stages"]["latch"] > summary["stages"]["driver"]
    assert summary["spread_999"] == pytest.approx(5.32 * summary["sigma"])


def test_figures_are_read_by_name(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trimmed_ps = 0.59\nnote: 4 transients\ncode0 = 12\n")
    assert mismatch.read_figures(log) == {"trimmed_ps": 0.59, "code0": 12}


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(mismatch.RecordError, match="No such file"):
        mismatch.read_figures(tmp_path / "command.log")
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "command.log").write_text("trimmed_ps = 1.2.3\n")
    with pytest.raises(mismatch.RecordError, match="not a number"):
        mismatch.sample_figures(tmp_path, "command.log", ["trimmed_ps"])
    (run / "command.log").write_text("range_margin_ps = 3\n")
    with pytest.raises(mismatch.RecordError, match="no trimmed_ps"):
        mismatch.sample_figures(tmp_path, "command.log", ["trimmed_ps"])


def test_no_samples_fails(tmp_path):
    with pytest.raises(mismatch.RecordError, match="no sample runs"):
        mismatch.sample_figures(tmp_path, "command.log", ["trimmed_ps"])
