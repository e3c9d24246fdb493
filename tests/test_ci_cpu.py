import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "runs"))

import ci_cpu  # noqa: E402


def run(folder, log, start, stop):
    folder.mkdir(parents=True)
    for name, moment in (("header.spice", start), (log, stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (moment, moment))


def test_runs_are_summed_by_bench_and_fault(tmp_path):
    out = tmp_path / "tubquadphase"
    run(out / "spec" / "skew" / "tt_sample_1", "command.log", 1000, 1120)
    run(out / "spec" / "skew" / "tt_sample_2", "command.log", 1000, 1060)
    run(out / "spec" / "duty" / "tt", "run.log", 2000, 2030)
    run(out / "faults" / "lane_trim_output_loaded" / "spec" / "model" / "tt", "command.log", 0, 90)
    rows = ci_cpu.table(out)
    assert rows[("", "skew")] == (2, 180.0)
    assert rows[("", "duty")] == (1, 30.0)
    assert rows[("lane_trim_output_loaded", "model")] == (1, 90.0)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(ci_cpu.CpuError):
        ci_cpu.table(tmp_path / "nothing")


def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ci_cpu.CpuError, match="no bench runs"):
        ci_cpu.table(tmp_path)


def test_a_run_with_one_file_cannot_be_timed(tmp_path):
    folder = tmp_path / "spec" / "duty" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x\n")
    with pytest.raises(ci_cpu.CpuError, match="too few files"):
        ci_cpu.table(tmp_path)
