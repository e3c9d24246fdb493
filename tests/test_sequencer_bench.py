import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sequencer"
sys.path.insert(0, str(ROOT / "benches"))

import sequencer  # noqa: E402

BENCH_NAMES = ["failures", "cases_passed", "cases_run"]
RESET_NAMES = ["unknown_outputs", "output_checks"]


def read(name, names):
    return sequencer.read_counts((CASES / name).read_text(), names)


def test_bench_counts():
    counts = read("bench_two_failures.log", BENCH_NAMES)
    assert counts == {"failures": 2, "cases_passed": 14, "cases_run": 16}
    sequencer.check_cases(counts)


def test_reset_counts():
    assert read("reset_three_unknown.log", RESET_NAMES) == {"unknown_outputs": 3, "output_checks": 94}


def test_figures_not_taken_from_other_lines():
    text = "note: failures = 7\nfailures = 1\ncases_passed = 15\ncases_run = 16\n"
    assert sequencer.read_counts(text, BENCH_NAMES)["failures"] == 1


@pytest.mark.parametrize("name", ["bench_stopped.log", "bench_garbled.log", "bench_twice.log"])
def test_bad_output_fails(name):
    with pytest.raises(sequencer.BenchError):
        read(name, BENCH_NAMES)


def test_reset_lines_missing():
    with pytest.raises(sequencer.BenchError):
        read("bench_two_failures.log", RESET_NAMES)


def test_counts_that_disagree_fail():
    with pytest.raises(sequencer.BenchError):
        sequencer.check_cases(read("bench_inconsistent.log", BENCH_NAMES))


def test_missing_source_fails(tmp_path):
    with pytest.raises(sequencer.BenchError, match="missing source"):
        sequencer.simulate(tmp_path, "tb_sequencer", [tmp_path / "absent.sv"], BENCH_NAMES)


def test_compile_error_prints_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sequencer, "RUNS", [("tb_sequencer", [CASES / "broken.sv"], BENCH_NAMES)])
    assert sequencer.main() != 0
    assert " = " not in capsys.readouterr().out
