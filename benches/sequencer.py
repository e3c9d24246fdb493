import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tqp_sequencer.sv"
MODEL = ROOT / "model" / "tqp_logic.sv"
BENCHES = ROOT / "benches" / "sequencer"

# top module, sources and the integer lines that its run must print
RUNS = [
    ("tb_sequencer", [RTL, MODEL, BENCHES / "tb_sequencer.sv"], ["failures", "cases_passed", "cases_run"]),
    ("tb_reset", [RTL, BENCHES / "tb_reset.sv"], ["unknown_outputs", "output_checks"]),
]

NOTES = 20

LINE = re.compile(r"(\w+) = (.*)")


class BenchError(Exception):
    pass


def read_counts(text, names):
    """Take exactly one non-negative integer for each name from a simulation's output."""
    counts = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return counts


def check_cases(counts):
    """A case passes only with no failed check in it, so the counts must agree."""
    failures, passed, run = counts["failures"], counts["cases_passed"], counts["cases_run"]
    if passed > run or (failures == 0) != (passed == run):
        raise BenchError(f"{failures} failures with {passed} of {run} cases passed")


def simulate(folder, top, sources, names):
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    image = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(source) for source in sources],
        capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{compile_run.stderr.strip()}")

    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(sim_run.stdout + sim_run.stderr)
    if sim_run.returncode != 0:
        raise BenchError(f"{top} ended with status {sim_run.returncode} (see {log})")
    return read_counts(sim_run.stdout, names), sim_run.stdout


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    (ROOT / "build").mkdir(exist_ok=True)
    return pathlib.Path(tempfile.mkdtemp(prefix="sequencer-", dir=ROOT / "build"))


def main():
    try:
        folder = run_folder()
        results = {}
        for top, sources, names in RUNS:
            counts, output = simulate(folder, top, sources, names)
            results[top] = counts
            misses = [line.strip() for line in output.splitlines()
                      if line.startswith(("case failed", "  check failed", "unknown output"))]
            for line in misses[:NOTES]:
                print(f"note: {line}")
            if len(misses) > NOTES:
                print(f"note: {len(misses) - NOTES} more in {folder / (top + '.log')}")
        check_cases(results["tb_sequencer"])
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    bench, reset = results["tb_sequencer"], results["tb_reset"]
    print(f"note: {bench['cases_run']} cases run, {reset['output_checks']} output checks in the reset test, "
          f"logs in {folder}")
    print(f"failures = {bench['failures']}")
    print(f"cases_passed = {bench['cases_passed']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
