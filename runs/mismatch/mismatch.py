#!/usr/bin/env python3
"""Runs skew and trim_step over 30 fixed-seed mismatch samples at each corner and at the crossing
ss_low_rc, then drift on the widest samples of each corner, and writes runs/mismatch/results.rst."""

import argparse
import math
import pathlib
import re
import statistics
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from records import ROOT, list_tables, read_lines, rst_table  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "trim"))

import make_tables  # noqa: E402
import trim_codes  # noqa: E402
from stages import STAGES, spread  # noqa: E402

CONFIG = "signoff/tubquadphase.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
# crossings run through their own configuration; drift is judged at the corners only
CROSSINGS = {"ss_low_rc": "runs/crossings/crossings.toml"}
CONDITIONS = CORNERS + tuple(CROSSINGS)
OUT = ROOT / "build" / "mismatch"
RESULTS = ROOT / "runs" / "mismatch" / "results.rst"
SAMPLES = 30
WIDEST = 2
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")

# 99.9th percentile of the range of four independent normal draws, in sigmas
# (numerical, two million draws of four)
RANGE_999_SIGMAS = 5.32


class RecordError(Exception):
    pass


def read_figures(path):
    """Figures printed as 'name = number' in a bench's log."""
    lines = read_lines(path, RecordError)
    figures = {}
    for line in lines:
        match = NUMBER.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {line.strip()} is not a number") from None
    return figures


def sample_figures(folder, log, names):
    """Figures of every sample of one bench, keyed by sample number."""
    found = {}
    for run in sorted(pathlib.Path(folder).glob("*_sample_*")):
        match = SAMPLE.search(run.name)
        if not match:
            continue
        figures = read_figures(run / log)
        missing = [name for name in names if name not in figures]
        if missing:
            raise RecordError(f"{run / log}: no {', '.join(missing)}")
        found[int(match.group(1))] = figures
    if not found:
        raise RecordError(f"{folder}: no sample runs")
    return found


def lane_errors(figures):
    """Untrimmed error of lanes 1 to 3 against lane 0, from the stages that add up to it."""
    return [sum(figures[f"{name}_lane{lane}_ps"] for name, *_ in STAGES) for lane in (1, 2, 3)]


def lane_sigma(values):
    """Per-lane sigma from differences against lane 0, which carry two lanes' variance."""
    if len(values) < 2:
        raise RecordError("too few values for a sigma")
    return statistics.pstdev(values) / math.sqrt(2)


def skew_summary(samples):
    """Spread, per-lane sigma and each stage's sigma over the samples of one corner."""
    spreads = {number: spread([0.0] + lane_errors(figures)) for number, figures in samples.items()}
    errors = [value for figures in samples.values() for value in lane_errors(figures)]
    stages = {}
    for name, *_ in STAGES:
        values = [figures[f"{name}_lane{lane}_ps"] for figures in samples.values() for lane in (1, 2, 3)]
        stages[name] = lane_sigma(values)
    sigma = lane_sigma(errors)
    return {
        "spreads": spreads,
        "sigma": sigma,
        "stages": stages,
        "spread_999": RANGE_999_SIGMAS * sigma,
        "widest": sorted(spreads, key=lambda number: (-spreads[number], number))[:WIDEST],
    }


def simulate(benches, corner, samples, jobs, out):
    command = ["signoff", "sim", CROSSINGS.get(corner, CONFIG), *benches, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} exited with {result.returncode}")



def record(corner, jobs, skip_runs):
    out = OUT / corner
    if not skip_runs:
        simulate(["skew", "trim_step"], corner, SAMPLES, jobs, out)
    skew_names = ["trimmed_ps", "range_margin_ps"] + [f"{name}_lane{lane}_ps" for name, *_ in STAGES
                                                       for lane in (1, 2, 3)]
    skews = sample_figures(out / "spec" / "skew", "command.log", skew_names)
    steps = sample_figures(out / "spec" / "trim_step", "run.log", ["max_step_ps", "range_ps", "delay_code16"])
    summary = skew_summary(skews)

    # drift runs every sample up to the widest, since signoff draws samples in order
    drifts = {}
    if corner not in CROSSINGS:
        last = max(summary["widest"])
        drift_out = OUT / f"{corner}_drift"
        if not skip_runs:
            simulate(["drift"], corner, max(2, last), jobs, drift_out)
        drifts = sample_figures(drift_out / "spec" / "drift", "command.log", ["skew_ps"])

    table = trim_codes.read_table(make_tables.table_path(corner))
    return {
        "corner": corner,
        "summary": summary,
        "range": trim_codes.trim_range(table),
        "margin": min(figures["range_margin_ps"] for figures in skews.values()),
        "trimmed": max(figures["trimmed_ps"] for figures in skews.values()),
        "trimmed_over_stretch": sum(1 for figures in skews.values() if figures["trimmed_ps"] > 1.5),
        "step": max(figures["max_step_ps"] for figures in steps.values()),
        "step_sigma": statistics.pstdev([figures["max_step_ps"] for figures in steps.values()]),
        "trim_sigma": statistics.pstdev([figures["delay_code16"] for figures in steps.values()]),
        "drift": {number: drifts[number]["skew_ps"] for number in summary["widest"] if number in drifts},
        "drift_worst": max((figures["skew_ps"] for figures in drifts.values()), default=None),
        "drift_runs": len(drifts),
        "samples": len(skews),
        "step_samples": len(steps),
    }


def read_rows(path, count):
    """Body rows of the first count list-tables of an earlier record, each row a list of cells."""
    tables = list_tables(path, RecordError)
    if len(tables) < count or any(not rows for rows in tables[:count]):
        raise RecordError(f"{path}: expected {count} tables with rows")
    widths = [{len(row) for row in rows} for rows in tables[:count]]
    if any(len(width) != 1 for width in widths):
        raise RecordError(f"{path}: rows of unequal length")
    return [rows[1:] for rows in tables[:count]]


def merge(new, old):
    """Rows of this run in place of the earlier rows of the same condition, in condition order."""
    names = {row[0] for row in new}
    rows = [row for row in old if row[0] not in names] + new
    return sorted(rows, key=lambda row: CONDITIONS.index(row[0]) if row[0] in CONDITIONS else len(CONDITIONS))


def write(records, path):
    spread_rows, stage_rows, trim_rows = [], [], []
    for item in records:
        summary = item["summary"]
        worst = max(summary["spreads"].values())
        spread_rows.append([
            item["corner"], str(item["samples"]), f"{worst:.2f}", f"{summary['sigma']:.2f}",
            f"{summary['spread_999']:.1f}", f"{item['range']:.2f}", f"{item['range'] - summary['spread_999']:.2f}",
            f"{item['margin']:.2f}"])
        total = sum(value ** 2 for value in summary["stages"].values())
        stage_rows.append([item["corner"]] + [
            f"{value:.2f} ({100 * value ** 2 / total:.0f}%)" for value in summary["stages"].values()])
        widest = ", ".join(f"{number}: {summary['spreads'][number]:.2f} ps, drift "
                           + (f"{item['drift'][number]:.2f} ps" if number in item["drift"] else "not run")
                           for number in summary["widest"])
        worst_drift = "not run" if item["drift_worst"] is None else f"{item['drift_worst']:.2f} ({item['drift_runs']})"
        trim_rows.append([
            item["corner"], f"{item['trimmed']:.2f}", str(item["trimmed_over_stretch"]),
            f"{item['step']:.2f} ({item['step_samples']})", f"{item['trim_sigma']:.2f}", widest, worst_drift])

    # conditions not run this time keep their rows from the earlier record
    if path.exists():
        old_spread, old_stage, old_trim = read_rows(path, 3)
        spread_rows = merge(spread_rows, old_spread)
        stage_rows = merge(stage_rows, old_stage)
        trim_rows = merge(trim_rows, old_trim)

    spread_table = rst_table(["Corner", "Samples", "Worst spread (ps)", "Lane sigma (ps)",
                              "99.9% spread (ps)", "Trim range (ps)", "Range less 99.9% (ps)",
                              "Worst range margin (ps)"], spread_rows)
    stage_table = rst_table(["Corner"] + [f"{name} (ps, share)" for name, *_ in STAGES], stage_rows)
    trim_table = rst_table(["Corner", "Trimmed skew (ps)", "Samples over 1.5 ps", "Largest step (ps, samples)",
                            "Trim cell sigma at code 16 (ps)", "Widest samples and their drift",
                            "Worst drift (ps, samples)"], trim_rows)
    text = f"""Results
-------

Generated by ``runs/mismatch/mismatch.py`` (``make mismatch``) from ``signoff sim {CONFIG}`` over {SAMPLES}
fixed-seed mismatch samples at each corner (the first five are CI's own), and from ``signoff sim
{CROSSINGS["ss_low_rc"]}`` at the crossing ss_low_rc, on the netlists that the configuration lists (schematic
lanes, and the extracted core where its layout is listed). A run of some conditions only keeps the other rows of
the earlier record, and the README says which run made each row. Edges are rising edges at half supply.
The untrimmed spread is the largest less the smallest lane error with every code at mid-scale. The per-lane sigma
is taken from the errors of lanes 1 to 3 against lane 0, which carry two lanes' variance, and the 99.9th percentile
of the four-lane spread is {RANGE_999_SIGMAS} times that sigma for independent normal lanes. The trim range is that of
the corner's nominal table.

{spread_table}

Each stage's sigma per lane, and its share of the summed variance (core is the retimed edge p, trim runs from p to
the trim output, latch from there to q, driver from q to ph):

{stage_table}

Trimmed skew over the same samples, the largest trim step over the trim_step bench's samples, the trim cell's own
delay sigma at code 16, and drift (``drift`` bench, trimmed once at 1.8 V and 27 C, then swept over supply and
temperature) on the two widest samples. Drift is run on every sample up to the widest, because signoff draws
samples in order, and at the corners only.

{trim_table}
"""
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=8)
    parser.add_argument("--corner", action="append", choices=CONDITIONS)
    parser.add_argument("--out", type=pathlib.Path, default=RESULTS)
    parser.add_argument("--skip-runs", action="store_true", help="only summarise the runs in build/mismatch")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        records = [record(corner, arguments.jobs, arguments.skip_runs) for corner in arguments.corner or CONDITIONS]
        write(records, arguments.out)
    except (RecordError, trim_codes.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {', '.join(item['corner'] for item in records)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
