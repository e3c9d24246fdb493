#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges and
writes runs/crossings/README.rst from the tables that signoff sim leaves."""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from records import ROOT, list_tables, read_lines, rst_table  # noqa: E402

CONFIG = "runs/crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
README = ROOT / "runs" / "crossings" / "README.rst"

CROSSINGS = {
    "ss_cold_1v98": "ss devices and high R and C at 1.98 V and -20 C",
    "ff_hot_1v62": "ff devices and low R and C at 1.62 V and 105 C",
    "ss_low_rc": "ss devices with low R and C at 1.62 V and -20 C",
    "ff_high_rc": "ff devices with high R and C at 1.98 V and 105 C",
}

# block and its shortest bench; the trim cell runs over CI's five mismatch samples
BENCHES = (
    ("tqp_bias", "startup"),
    ("tqp_bias", "bias_loop"),
    ("tqp_trim", "trim_step"),
    ("tqp_dutyctl", "duty"),
    ("tqp_servo", "servo"),
    ("tqp_core, tqp_sync", "phases"),
    ("tqp_sync", "seed_race"),
    ("lane edge path", "jitter"),
)
SAMPLED = ("trim_step",)
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
RECORD_COLUMNS = ("Block", "Bench", "Condition", "Row", "Worst (limit)", "Status")


class TableError(Exception):
    pass


def read_table(path):
    """Rows of the Markdown table that signoff sim writes, as dictionaries by column."""
    lines = read_lines(path, TableError)
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.strip()]
    if len(cells) < 2 or tuple(cells[0]) != COLUMNS:
        raise TableError(f"{path}: not a table of {', '.join(COLUMNS)}")
    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(COLUMNS):
            raise TableError(f"{path}: line {number} has {len(row)} cells")
        rows.append(dict(zip(COLUMNS, row)))
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def read_record(path):
    """Rows of the results table of an earlier record, keyed by bench and condition."""
    tables = list_tables(path, TableError)
    if len(tables) < 2 or not tables[1] or tables[1][0] != list(RECORD_COLUMNS):
        raise TableError(f"{path}: no results table of {', '.join(RECORD_COLUMNS)}")
    found = {}
    for row in tables[1][1:]:
        if len(row) != len(RECORD_COLUMNS):
            raise TableError(f"{path}: a row of {row[0]} has {len(row)} cells")
        found.setdefault((row[1].strip("`"), row[2]), []).append(row)
    return found


def run(bench, crossing, skip):
    out = OUT / f"{bench}_{crossing}"
    if skip:
        return out / "spec" / "table.md", 0
    samples = "5" if bench in SAMPLED else "0"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", samples, "-j", "1",
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (OUT / f"{bench}_{crossing}.log").write_text(result.stdout)
    return out / "spec" / "table.md", result.returncode



def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", type=pathlib.Path, default=README, help="record to write")
    parser.add_argument("--skip-runs", action="store_true", help="only summarise the runs in build/crossings")
    parser.add_argument("bench", nargs="*", help="only these benches; the others keep their rows of the record")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)

    # benches left out of a run keep their rows of the earlier record, which then must exist
    unknown = sorted(set(arguments.bench) - {bench for _, bench in BENCHES})
    if unknown:
        print(f"error: no crossing bench {', '.join(unknown)}", file=sys.stderr)
        return 1
    cases = [(block, bench, crossing) for block, bench in BENCHES for crossing in CROSSINGS]

    def left_out(bench):
        return bool(arguments.bench) and bench not in arguments.bench

    earlier = {}
    if any(left_out(bench) for _, bench in BENCHES):
        try:
            earlier = read_record(arguments.out)
        except TableError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda case: run(*case[1:], arguments.skip_runs or left_out(case[1])), cases))

    rows = []
    for (block, bench, crossing), (table, code) in zip(cases, results):
        if left_out(bench):
            if (bench, crossing) not in earlier:
                rows.append([block, f"``{bench}``", crossing, "no row", "", "not in the earlier record"])
            rows.extend(earlier.get((bench, crossing), []))
            continue
        try:
            found = read_table(table)
        except TableError as error:
            rows.append([block, f"``{bench}``", crossing, "no table", "", f"failed to run (exit {code}): {error}"])
            continue
        for row in found:
            figure = f"{row['Worst']} {row['Unit']}".strip()
            rows.append([block, f"``{bench}``", crossing, row["Row"], f"{figure} ({row['Limit']})", row["Status"]])
    failures = sum(1 for row in rows if not row[5].startswith(("met", "measured")) and "(stretch)" not in row[5])

    conditions = rst_table(["Condition", "Process, passives, supply and temperature"],
                           [[name, text] for name, text in CROSSINGS.items()])
    results = rst_table(["Block", "Bench", "Condition", "Row", "Worst (limit)", "Status"], rows)
    arguments.out.write_text(f"""Crossings
=========

Generated by ``runs/crossings/crossings.py`` (``make crossings``) from ``signoff sim {CONFIG}``, which adds the
four crossings below as corners of the whole-macro configuration. Each block's shortest bench runs once at each
crossing, nominally except for the trim cell, which runs over CI's five mismatch samples. The benches that hold
the core (``phases``, ``seed_race``, ``jitter``) simulate its extracted layout, which the configuration lists, and
the lanes, servo and bias are simulated from their schematics. signoff sim words every status as on the schematic.
A run of some benches keeps the rows of the others from the earlier record. Runs that failed or missed a binding row
or a row of the project's own: {failures}.

{conditions}

{results}

.. include:: notes.rst
""")
    print(f"{arguments.out}: {len(rows)} rows, {failures} failed or missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
