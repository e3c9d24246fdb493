#!/usr/bin/env python3
"""Trims the model over mismatch draws at each corner and writes runs/sweep/README.rst."""

import argparse
import hashlib
import pathlib
import random
import re
import resource
import statistics
import subprocess
import sys
import tempfile
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from records import ROOT, read_lines, rst_table  # noqa: E402

sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "runs" / "sweep"))

import make_lane_tables  # noqa: E402
import make_tables  # noqa: E402
import trim_codes  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RESULTS = ROOT / "runs" / "mismatch" / "results.rst"
README = ROOT / "runs" / "sweep" / "README.rst"
SOURCES = ("model/tqp_logic.sv", "model/tqp_edge.sv", "model/tubquadphase.sv", "runs/sweep/sweep_tb.sv")
DRAWS = 5000
SAMPLES = 30
SEED = 20261223
LANES = 4
MID_SCALE = [16, 16, 16, 16]
REFINEMENTS = 2
BITS = 5
# fit draws per trial sigma; the fitted figure is a median over 30-draw sets
FIT_SETS = 200
# largest difference between a model edge and the sum of its terms; Icarus rounds each delay to 1 fs
TOLERANCE_PS = 1e-3
# the record prints the range rounded to 0.01 ps
RANGE_TOLERANCE_PS = 0.006
EDGE_LINE = re.compile(r"^edges (\d+)((?: [-+]?[0-9]+\.[0-9]+){4})$")


class SweepError(Exception):
    pass


def list_tables(path):
    """Rows of every list-table in an RST file, header first, as lists of cells."""
    tables, rows = [], None
    for line in read_lines(path, SweepError):
        if line.startswith(".. list-table::"):
            rows = []
            tables.append(rows)
        elif rows is not None and line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif rows is not None and line.startswith("     - "):
            rows[-1].append(line[len("     - "):].strip())
    return tables


def leading_number(cell):
    match = re.fullmatch(r"([-+]?[0-9]+(?:\.[0-9]+)?)(?:\s+\(.*\))?", cell.strip())
    if not match:
        raise SweepError(f"{RESULTS}: '{cell}' does not start with a number")
    return float(match.group(1))


def transistor_records(path=RESULTS):
    """Per corner: stage sigmas (core, trim, latch, driver), lane sigma, trimmed skew and largest step."""
    tables = list_tables(path)
    if len(tables) < 3:
        raise SweepError(f"{path}: expected three tables, found {len(tables)}")
    spreads, stages, trims = ({row[0]: row for row in table[1:]} for table in tables[:3])
    records = {}
    for corner in CORNERS:
        if corner not in spreads or corner not in stages or corner not in trims:
            raise SweepError(f"{path}: no row for {corner}")
        records[corner] = {
            "samples": int(leading_number(spreads[corner][1])),
            "worst_spread": leading_number(spreads[corner][2]),
            "lane_sigma": leading_number(spreads[corner][3]),
            "range": leading_number(spreads[corner][5]),
            "stages": [leading_number(cell) for cell in stages[corner][1:5]],
            "trimmed": leading_number(trims[corner][1]),
            "step": leading_number(trims[corner][3]),
        }
    return records


def current_law(table):
    """d0, K and the base B (in units) of delay = d0 + K / (B + code), fitted to a nominal table."""
    best = None
    for base in range(20, 2000):
        xs = [1 / (base + code) for code in range(trim_codes.CODES)]
        mean_x, mean_y = statistics.fmean(xs), statistics.fmean(table)
        slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, table)) / sum((x - mean_x) ** 2 for x in xs)
        residual = sum((y - mean_y - slope * (x - mean_x)) ** 2 for x, y in zip(xs, table))
        if best is None or residual < best[0]:
            best = (residual, mean_y - slope * mean_x, slope, base)
    return best[1:]


class Law:
    """A delay table read as d0 + K / (B + code), B being the base current in DAC units, and the
    same table with each code's current-dependent delay scaled by that code's current error."""

    def __init__(self, table):
        self.table = table
        _, self.charge, self.base = current_law(table)

    def current(self, code, errors):
        base, bits = errors
        total = self.base * base
        for bit in range(BITS):
            if code >> bit & 1:
                total += (1 << bit) * bits[bit]
        return total

    def perturbed(self, errors):
        table = []
        for code, delay in enumerate(self.table):
            units = self.base + code
            table.append(delay - self.charge / units * self.current(code, errors) / units)
        return table


class Lanes:
    """Mismatch model of a corner. A lane's table is its delay against code inside the macro with
    per-bit current errors, and its offsets are those of the core, latch and driver stages. The
    trim cell's own table (the trim_step bench's) serves only to fit the bits' sigma."""

    def __init__(self, trim_table, lane_table, stages):
        self.trim = Law(trim_table)
        self.lane = Law(lane_table)
        self.core, _, self.latch, self.driver = stages
        self.unit = 0.0
        self.msb = 0.0
        self.base_sigma = 0.0
        self.fitted_step = 0.0

    def draw_trim(self, generator):
        """Relative errors of the base and of each bit's current; the MSB has its own sigma."""
        bits = [generator.gauss(0.0, self.unit / (1 << bit) ** 0.5) for bit in range(BITS - 1)]
        bits.append(generator.gauss(0.0, self.msb))
        return generator.gauss(0.0, self.base_sigma), bits

    def draw(self, generator):
        """Four lanes' tables and their (core, latch, driver) offsets."""
        tables = [self.lane.perturbed(self.draw_trim(generator)) for _ in range(LANES)]
        offsets = [(generator.gauss(0.0, self.core), generator.gauss(0.0, self.latch),
                    generator.gauss(0.0, self.driver)) for _ in range(LANES)]
        return tables, offsets


def largest_step(table):
    return max(abs(table[code + 1] - table[code]) for code in range(trim_codes.CODES - 1))


def summed_edges(tables, offsets, codes):
    """Rising edges after p0 in ps as the sum of the model's terms, to check its edges against."""
    return {f"ph{lane}": lane * trim_codes.PERIOD_PS / LANES + tables[lane][codes[lane]] + sum(offsets[lane])
            for lane in range(LANES)}


def write_draws(path, draws):
    lines = [f"draws {len(draws)}"]
    for number, (tables, offsets) in enumerate(draws):
        lines.append(f"draw {number}")
        for lane in range(LANES):
            lines.append(f"offset_ps {lane} " + " ".join(f"{value:.6f}" for value in offsets[lane]))
            lines.append(f"trim_ps {lane} " + " ".join(f"{value:.6f}" for value in tables[lane]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_codes(path, codes):
    lines = [f"draws {len(codes)}"]
    lines += [f"codes {number} " + " ".join(str(code) for code in own) for number, own in enumerate(codes)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_edges(path, count):
    """Each draw's rising edges of ph0 to ph3, in ps after p0, from the testbench's file."""
    lines = read_lines(path, SweepError)
    if len(lines) != count + 1 or lines[-1] != f"done {count}":
        raise SweepError(f"{path}: expected {count} draws and a done line")
    edges = []
    for number, line in enumerate(lines[:-1]):
        match = EDGE_LINE.match(line)
        if not match or int(match.group(1)) != number:
            raise SweepError(f"{path}: line {number + 1} is not the edges of draw {number}")
        edges.append(dict(zip(trim_codes.PHASES, (float(value) for value in match.group(2).split()))))
    return edges


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Model:
    """The SystemVerilog model under runs/sweep/sweep_tb.sv in Icarus, one run a trim pass."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.binary = self.folder / "sweep_tb.vvp"
        command = ["iverilog", "-g2012", "-o", str(self.binary), *(str(ROOT / name) for name in SOURCES)]
        build = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if build.returncode != 0:
            raise SweepError(f"iverilog exited with {build.returncode}: {build.stdout.strip()}")
        # the lanes' own delays are zero, so each edge is the draw's trim delay and offsets
        self.parameters = self.folder / "base_params.txt"
        lines = [f"core_ps {lane} 0.0" for lane in range(LANES)]
        lines += ["trim_to_ph_ps 0.0", "slope_v_per_ns 0.6", "t_d_ps 0.3 500.0", "t_d_ps 1.3 500.0"]
        self.parameters.write_text("\n".join(lines) + "\n")
        self.runs = []

    def run(self, name, draws_path, codes):
        """Edges of every draw at its codes; the run's CPU seconds are kept in runs."""
        codes_path = self.folder / f"{name}_codes.txt"
        edges_path = self.folder / f"{name}_edges.txt"
        write_codes(codes_path, codes)
        edges_path.unlink(missing_ok=True)
        before = children_cpu()
        command = ["vvp", "-n", str(self.binary), f"+params={self.parameters}",
                   f"+draws={pathlib.Path(draws_path).resolve()}", f"+codes={codes_path}", f"+edges={edges_path}"]
        run = subprocess.run(command, cwd=self.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        cpu = children_cpu() - before
        if run.returncode != 0 or re.search(r"^(ERROR|FATAL)", run.stdout, re.MULTILINE):
            raise SweepError(f"{name}: the model run failed (vvp exited with {run.returncode}): "
                             f"{run.stdout.strip()[-400:]}")
        edges = read_edges(edges_path, len(codes))
        self.runs.append((name, len(codes), cpu))
        return edges


def check_edges(name, draws, codes, edges):
    """Every model edge against the sum of its terms."""
    for number, ((tables, offsets), own, found) in enumerate(zip(draws, codes, edges)):
        expected = summed_edges(tables, offsets, own)
        for phase in trim_codes.PHASES:
            if abs(found[phase] - expected[phase]) > TOLERANCE_PS:
                raise SweepError(f"{name}: draw {number}: the model's {phase} rises at {found[phase]:.6f} ps, "
                                 f"its terms add up to {expected[phase]:.6f} ps")


def trim(model, corner, nominal, draws, draws_path):
    """The skew bench's procedure on every draw: solve from mid-scale, then refine by one code up to
    twice, each time after a new measurement. Returns the first edges, the codes and the last edges."""
    def measure(name, codes):
        edges = model.run(f"{corner}_{name}", draws_path, codes)
        check_edges(f"{corner} {name}", draws, codes, edges)
        return edges

    codes = [list(MID_SCALE) for _ in draws]
    first = measure("mid_scale", codes)
    codes = [trim_codes.solve(nominal, edges, list(MID_SCALE)) for edges in first]
    last = measure("solved", codes)
    refining = [True] * len(draws)
    for number in range(1, REFINEMENTS + 1):
        refined = [trim_codes.refine(nominal, edges, own) if active else own
                   for edges, own, active in zip(last, codes, refining)]
        refining = [new != old for new, old in zip(refined, codes)]
        if not any(refining):
            break
        codes = refined
        last = measure(f"refined{number}", codes)
    return first, codes, last


def worst_of_sets(values, size=SAMPLES):
    """The largest value of each whole set of size draws."""
    return [max(values[start:start + size]) for start in range(0, len(values) - size + 1, size)]


def median_worst(values, size=SAMPLES):
    """Median over sets of size draws of each set's largest value."""
    return statistics.median(worst_of_sets(values, size))


def solve_rising(trial, target, start=0.2, rounds=20):
    """The value at which trial, rising with it, reaches target, by bisection from zero."""
    if trial(0.0) >= target:
        return 0.0
    low, high = 0.0, start
    while trial(high) < target:
        high *= 2
    for _ in range(rounds):
        middle = (low + high) / 2
        if trial(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit(lanes, record, generator):
    """Unit sigma (a quarter of it for the MSB) so that the largest step of the trim cell's table over
    30 draws has the trim_step samples' value, then the base sigma so that the sigma of the lane's
    delay at mid-scale has the value of the trim stage in the skew samples."""
    target_step = record["step"]
    target_trim = record["stages"][1]

    def trial_steps(unit):
        lanes.unit, lanes.msb = unit, unit / 4
        return median_worst([largest_step(lanes.trim.perturbed(lanes.draw_trim(generator)))
                             for _ in range(FIT_SETS * SAMPLES)])

    unit = solve_rising(trial_steps, target_step)
    lanes.unit, lanes.msb = unit, unit / 4
    lanes.fitted_step = trial_steps(unit)

    def trial_sigma(sigma):
        lanes.base_sigma = sigma
        return statistics.pstdev([lanes.lane.perturbed(lanes.draw_trim(generator))[16]
                                  for _ in range(FIT_SETS * SAMPLES)])

    lanes.base_sigma = solve_rising(trial_sigma, target_trim)


def percentile(values, share):
    ordered = sorted(values)
    position = share * (len(ordered) - 1)
    low = int(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (position - low)


def lane_sigma(edges):
    """Per-lane sigma of the untrimmed edge, from lanes 1 to 3 against lane 0."""
    errors = [error for own in edges for error in trim_codes.lane_errors(own)[1:]]
    return statistics.pstdev(errors) / 2 ** 0.5


def lane_table(corner):
    """The lane's delay against code in the macro, refused once a circuit on its path has changed."""
    path = make_lane_tables.table_path(corner)
    try:
        stale = make_lane_tables.stale_sources(path)
    except make_lane_tables.LaneTableError as error:
        raise SweepError(str(error)) from None
    if stale:
        raise SweepError(f"{path} was made before {', '.join(stale)} changed; "
                         "rerun runs/sweep/make_lane_tables.py")
    return trim_codes.read_table(path)


def check_record(corner, record, nominal):
    """The transistor record must come from the circuits of the trim table; it gives that table's range."""
    found = trim_codes.trim_range(nominal)
    if abs(found - record["range"]) > RANGE_TOLERANCE_PS:
        raise SweepError(f"{RESULTS.relative_to(ROOT)} was made with a trim range of {record['range']:.2f} ps at "
                         f"{corner}, where {make_tables.table_path(corner).relative_to(ROOT)} has {found:.2f} ps; "
                         "rerun make mismatch on the present circuits")


def sweep(model, corner, record, draws_count, folder):
    nominal = trim_codes.read_table(make_tables.table_path(corner))
    check_record(corner, record, nominal)
    lanes = Lanes(nominal, lane_table(corner), record["stages"])
    generator = random.Random(f"{SEED}-{corner}")
    fit(lanes, record, generator)

    draws = [lanes.draw(generator) for _ in range(draws_count)]
    draws_path = pathlib.Path(folder) / f"{corner}_draws.txt"
    write_draws(draws_path, draws)
    first, _, last = trim(model, corner, nominal, draws, draws_path)

    spreads = [max(errors) - min(errors) for errors in map(trim_codes.lane_errors, first)]
    trimmed = [trim_codes.worst_skew(trim_codes.lane_errors(edges)) for edges in last]
    trim_range = trim_codes.trim_range(nominal)
    spread_999 = percentile(spreads, 0.999)
    return {
        "corner": corner, "draws": draws_count, "lanes": lanes, "range": trim_range, "sigma": lane_sigma(first),
        "spread_999": spread_999, "margin": trim_range - spread_999, "spread_max": max(spreads),
        "trimmed_median": statistics.median(trimmed), "trimmed_90": percentile(trimmed, 0.9),
        "trimmed_999": percentile(trimmed, 0.999), "trimmed_max": max(trimmed),
        "trimmed_over": sum(1 for value in trimmed if value > 3.0),
        "trimmed_30": median_worst(trimmed), "trimmed_30_90": percentile(worst_of_sets(trimmed), 0.9),
        "step_30": lanes.fitted_step,
        "spread_30": median_worst(spreads),
    }


def compare(name, model_value, transistor_value):
    ratio = model_value / transistor_value
    text = f"{name} is {model_value:.2f} ps in the model against {transistor_value:.2f} ps in the transistor samples"
    if abs(ratio - 1) > 0.25:
        word = "above" if ratio > 1 else "below"
        text += f", {abs(ratio - 1) * 100:.0f}% {word} them"
    return text


def digest(path):
    try:
        return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()[:16]
    except OSError as failure:
        raise SweepError(f"{path}: {failure.strerror}") from None


def icarus_version():
    found = subprocess.run(["iverilog", "-V"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return found.stdout.splitlines()[0].strip() if found.stdout else "unknown"


def write(results, records, runs, total_cpu, draws, path=README):
    table_rows, sigma_rows, spread_rows, trim_rows, notes = [], [], [], [], []
    for item in results:
        corner, lanes, record = item["corner"], item["lanes"], records[item["corner"]]
        trim_range = trim_codes.trim_range(lanes.trim.table)
        lane_range = trim_codes.trim_range(lanes.lane.table)
        table_rows.append([corner, f"{trim_range:.2f}", f"{lane_range:.2f}", f"{lane_range / trim_range:.3f}",
                           f"{largest_step(lanes.trim.table):.2f}", f"{largest_step(lanes.lane.table):.2f}"])
        sigma_rows.append([corner, f"{lanes.lane.base}", f"{lanes.unit * 100:.2f}", f"{lanes.msb * 100:.2f}",
                           f"{lanes.base_sigma * 100:.3f}", f"{lanes.core:.2f}", f"{lanes.latch:.2f}",
                           f"{lanes.driver:.2f}"])
        spread_rows.append([corner, str(item["draws"]), f"{item['sigma']:.2f} ({record['lane_sigma']:.2f})",
                            f"{item['spread_30']:.2f} ({record['worst_spread']:.2f})",
                            f"{item['spread_999']:.2f}", f"{item['spread_max']:.2f}", f"{item['range']:.2f}",
                            f"{item['margin']:.2f}"])
        trim_rows.append([corner, f"{item['step_30']:.2f} ({record['step']:.2f})",
                          f"{item['trimmed_30']:.2f} ({record['trimmed']:.2f})", f"{item['trimmed_30_90']:.2f}",
                          f"{item['trimmed_median']:.2f}",
                          f"{item['trimmed_90']:.2f}", f"{item['trimmed_999']:.2f}", f"{item['trimmed_max']:.2f}",
                          str(item["trimmed_over"])])
        notes.append(f"At {corner}, " + "; ".join([
            compare("the worst trimmed skew over 30 draws", item["trimmed_30"], record["trimmed"]),
            compare("the per-lane sigma", item["sigma"], record["lane_sigma"]),
        ]) + ".")

    lane_table = rst_table(["Corner", "Trim table range (ps)", "Lane range in the macro (ps)", "Ratio",
                            "Trim table largest step (ps)", "Lane largest step (ps)"], table_rows)
    sigma_table = rst_table(["Corner", "Base (units)", "Unit sigma (%)", "MSB sigma (%)", "Base sigma (%)",
                             "Core (ps)", "Latch (ps)", "Driver (ps)"], sigma_rows)
    spread_table = rst_table(["Corner", "Draws", "Lane sigma (ps)", "Worst spread of 30 (ps)",
                              "99.9% spread (ps)", "Widest spread (ps)", "Trim range (ps)",
                              "Range less 99.9% (ps)"], spread_rows)
    trim_table = rst_table(["Corner", "Largest trim cell step of 30 (ps)", "Trimmed skew, worst of 30 (ps)",
                            "Worst of 30, 90% of sets (ps)",
                            "Trimmed skew, median (ps)", "Trimmed skew, 90% (ps)", "Trimmed skew, 99.9% (ps)",
                            "Trimmed skew, worst (ps)", "Draws over 3 ps"], trim_rows)
    run_table = rst_table(["Icarus run", "Draws", "CPU (s)"],
                          [[name, str(count), f"{cpu:.1f}"] for name, count, cpu in runs])
    icarus_cpu = sum(cpu for *_, cpu in runs)
    inputs = [make_tables.table_path(item["corner"]) for item in results]
    inputs += [make_lane_tables.table_path(item["corner"]) for item in results] + [RESULTS]
    inputs += [ROOT / name for name in SOURCES]
    input_table = rst_table(["Input", "SHA-256 (first 16 digits)"],
                            [[f"``{pathlib.Path(name).relative_to(ROOT)}``", digest(name)] for name in inputs])
    note_text = "\n\n".join(notes)
    text = f"""Mismatch sweep of the model
===========================

This file is written by ``runs/sweep/sweep.py`` (``make sweep``); only its last section, the record of the
trimmed skew, is kept by hand in ``runs/sweep/trimmed_skew.rst`` and included. The sweep draws the mismatch
of the four lanes {draws} times at each corner, with sigmas fitted to the 30-sample transistor records of
``runs/mismatch/results.rst``, and trims every draw through the SystemVerilog model in Icarus.

Model
-----

Each draw gives every lane its own delay table and its own core, latch and driver offsets. A lane's table is the
delay from ``p`` rising to ``ph`` rising against code inside the whole macro without mismatch (``runs/sweep/tables``,
made by ``runs/sweep/make_lane_tables.py`` from the ``lane_tables`` bench, the mean of the four lanes), with each
code's current-dependent delay, ``K / (B + code)`` fitted to that table, scaled by the relative error of the code's
current. That current is the base of ``B`` units plus the set bits, and each bit has its own error: bits 0 to 3 a
unit sigma divided by the root of their unit count, the MSB a quarter of the unit sigma, and the base its own
sigma. The core, latch and driver offsets are normal with the per-stage sigmas of the transistor samples. The
sweep refuses a lane table made before any circuit on the lane's rising edge changed.

The trim procedure does not see these tables. Every draw is trimmed as the ``skew`` bench trims:
``trim/trim_codes.py`` solves from mid-scale with the corner's table in ``trim/tables`` (the trim cell alone in the
``trim_step`` bench) and then refines by one code up to twice, each time after a new measurement of the edges.
The lane in the macro has a wider range than the trim cell in its own bench, and none of the bench's steps
that go backwards:

{lane_table}

``sweep.py`` writes every draw's tables and offsets to one file and each pass's codes to another, and
``runs/sweep/sweep_tb.sv`` loads them into the model's lanes (``tqp_edge``), one ring period a draw, and writes
the rising edges of the four phases. That makes one Icarus run for the mid-scale pass, one for the solved codes
and one for each refinement that moves any draw. Every edge of every run is checked against the sum of the
draw's table entry and offsets, and the sweep stops on a difference of more than 1 fs. All figures below are the
model's edges.

Fitting
-------

The unit sigma is set so that the largest step of the trim cell's table (the ``trim/tables`` table with the
draw's current errors), taken as the worst of 30 draws and then as the median over many sets of 30, equals the
largest step of the 30 ``trim_step`` samples. The base sigma is then set so that the sigma of the lane's delay at
code 16 equals the trim stage's sigma in the 30 ``skew`` samples. Base is in units of the lane table's fit.

{sigma_table}

Spread and range
----------------

The spread is the largest less the smallest lane error at mid-scale, and the range is that of the trim table.
The per-lane sigma comes from lanes 1 to 3 against lane 0, as in the transistor record. Transistor figures are in
parentheses. Figures taken over 30 draws are medians over sets of 30, for comparison with one set of 30 samples.
The three corners are swept. The crossing of ss devices with low R and C, where the range is shortest
(``runs/mismatch``), has no trim table and is not.

{spread_table}

Trimmed skew
------------

The largest step is fitted and agrees by construction. The trimmed skew and the lane sigma are not fitted.
Differences of more than a quarter are stated. The 90% of sets is the 90th percentile, over the sets of 30 draws,
of each set's worst trimmed skew, which shows how far one set of 30 samples can fall from the median set.

{trim_table}

{note_text}

Run
---

Made by ``make sweep`` (``python3 runs/sweep/sweep.py --draws {draws}``, seed {SEED}) with {icarus_version()} from
the inputs below, whose digests name the condition of the run. The same inputs give the same figures.

{input_table}

{run_table}

The sweep took {total_cpu:.0f} s of CPU, {icarus_cpu:.0f} s of it in the Icarus runs and the rest in Python
(fitting, drawing, writing the files and choosing the codes).

.. include:: trimmed_skew.rst
"""
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--draws", type=int, default=DRAWS, help=f"mismatch draws a corner (default {DRAWS})")
    parser.add_argument("--out", type=pathlib.Path, default=README, help="record to write")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="sweep only these corners")
    args = parser.parse_args()
    if args.draws < 2000:
        print("error: at least 2000 draws a corner", file=sys.stderr)
        return 1
    started = time.process_time() + children_cpu()
    try:
        records = transistor_records()
        results = []
        with tempfile.TemporaryDirectory(prefix="tqp_sweep_") as folder:
            model = Model(folder)
            for corner in args.corner or CORNERS:
                item = sweep(model, corner, records[corner], args.draws, folder)
                results.append(item)
                print(f"{corner}: 99.9% spread {item['spread_999']:.2f} ps, margin {item['margin']:.2f} ps, "
                      f"trimmed skew worst of 30 {item['trimmed_30']:.2f} ps, worst {item['trimmed_max']:.2f} ps")
        total = time.process_time() + children_cpu() - started
        write(results, records, model.runs, total, args.draws, args.out)
    except (SweepError, trim_codes.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
