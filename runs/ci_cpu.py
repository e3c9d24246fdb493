#!/usr/bin/env python3
"""Minutes of every bench run in signoff's output folders, bench by bench, for the README's CPU table.

A run folder is one that holds a run.log (deck) or command.log (command bench). Its time is the span
from its first file to its last, each run being a single-threaded process, so the figure is the run's
wall time on a loaded machine. Runs below a folder named faults belong to the planted fault above them.
"""

import argparse
import pathlib
import sys

LOGS = ("run.log", "command.log")


class CpuError(Exception):
    pass


def run_folders(out):
    out = pathlib.Path(out)
    if not out.is_dir():
        raise CpuError(f"{out}: no such folder")
    return sorted({log.parent for name in LOGS for log in out.rglob(name)})


def span_seconds(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise CpuError(f"{folder}: too few files to time")
    return max(times) - min(times)


def owner(folder, out):
    """(fault or '', bench) of a run folder: its parent is named after the bench."""
    parts = folder.relative_to(out).parts
    fault = ""
    if "faults" in parts:
        fault = parts[parts.index("faults") + 1]
    return fault, folder.parent.name


def table(out):
    out = pathlib.Path(out)
    rows = {}
    for folder in run_folders(out):
        key = owner(folder, out)
        runs, seconds = rows.get(key, (0, 0.0))
        rows[key] = (runs + 1, seconds + span_seconds(folder))
    if not rows:
        raise CpuError(f"{out}: no bench runs")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="+", type=pathlib.Path, help="signoff output folders, such as build/signoff/NAME")
    arguments = parser.parse_args()
    try:
        total = 0.0
        print("| Configuration | Bench | Runs | Minutes |")
        print("|---|---|---|---|")
        for out in arguments.out:
            for (fault, bench), (runs, seconds) in sorted(table(out).items()):
                name = f"fault `{fault}` (`{bench}`)" if fault else f"`{bench}`"
                print(f"| {out.name} | {name} | {runs} | {seconds / 60:.1f} |")
                total += seconds
        print(f"| all | | | {total / 60:.1f} |")
    except (CpuError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
