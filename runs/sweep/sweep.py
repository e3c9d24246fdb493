#!/usr/bin/env python3
"""Trims the model over mismatch draws at each corner and writes runs/sweep/README.rst."""

import argparse
import pathlib
import random
import re
import statistics
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from records import ROOT, read_lines, rst_table  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "trim"))

import make_tables  # noqa: E402
import model  # noqa: E402
import trim_codes  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RESULTS = ROOT / "runs" / "mismatch" / "results.rst"
README = ROOT / "runs" / "sweep" / "README.rst"
DRAWS = 5000
SAMPLES = 30
SEED = 20261223
MID_SCALE = [16, 16, 16, 16]
REFINEMENTS = 2
BITS = 5
CHECKED_DRAWS = 3
# fit draws per trial sigma; the fitted figure is a median over 30-draw sets
FIT_SETS = 200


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


class Lanes:
    """Mismatch model of a corner: each lane's trim table from per-bit current errors and
    offsets of the core, latch and driver stages."""

    def __init__(self, table, stages):
        self.table = table
        _, self.charge, self.base = current_law(table)
        self.core, _, self.latch, self.driver = stages
        self.unit = 0.0
        self.msb = 0.0
        self.base_sigma = 0.0

    def current(self, code, errors):
        base, bits = errors
        total = self.base * base
        for bit in range(BITS):
            if code >> bit & 1:
                total += (1 << bit) * bits[bit]
        return total

    def draw_trim(self, generator):
        """Relative errors of the base and of each bit's current; the MSB has its own sigma."""
        bits = [generator.gauss(0.0, self.unit / (1 << bit) ** 0.5) for bit in range(BITS - 1)]
        bits.append(generator.gauss(0.0, self.msb))
        return generator.gauss(0.0, self.base_sigma), bits

    def lane_table(self, errors):
        """Nominal table with each code's current-dependent delay scaled by its current error."""
        table = []
        for code, delay in enumerate(self.table):
            units = self.base + code
            table.append(delay - self.charge / units * self.current(code, errors) / units)
        return table

    def draw(self, generator):
        tables = [self.lane_table(self.draw_trim(generator)) for _ in range(4)]
        offsets = [generator.gauss(0.0, self.core) + generator.gauss(0.0, self.latch)
                   + generator.gauss(0.0, self.driver) for _ in range(4)]
        return tables, offsets


def largest_step(table):
    return max(abs(table[code + 1] - table[code]) for code in range(trim_codes.CODES - 1))


def edges(tables, offsets, codes):
    """Rising edges of the four phases in ps, as the model's edge part gives them, less the common delay."""
    return {f"ph{lane}": lane * trim_codes.PERIOD_PS / 4 + tables[lane][codes[lane]] + offsets[lane]
            for lane in range(4)}


def trim(nominal, tables, offsets):
    """The skew bench's procedure: solve from mid-scale, then refine up to twice."""
    first = edges(tables, offsets, MID_SCALE)
    codes = trim_codes.solve(nominal, first, list(MID_SCALE))
    last = edges(tables, offsets, codes)
    for _ in range(REFINEMENTS):
        refined = trim_codes.refine(nominal, last, codes)
        if refined == codes:
            break
        codes = refined
        last = edges(tables, offsets, codes)
    return first, codes, last


def median_worst(values, size=SAMPLES):
    """Median over sets of size draws of each set's largest value."""
    sets = [max(values[start:start + size]) for start in range(0, len(values) - size + 1, size)]
    return statistics.median(sets)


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
    """Unit sigma (the MSB's is the same per unit) so that the largest step over 30 draws has the
    transistor samples' value, then the base sigma so that the trim stage's sigma at mid-scale
    has theirs."""
    target_step = record["step"]
    target_trim = record["stages"][1]

    def trial_steps(unit):
        lanes.unit, lanes.msb = unit, unit / 4
        return median_worst([largest_step(lanes.lane_table(lanes.draw_trim(generator)))
                             for _ in range(FIT_SETS * SAMPLES)])

    unit = solve_rising(trial_steps, target_step)
    lanes.unit, lanes.msb = unit, unit / 4

    def trial_sigma(sigma):
        lanes.base_sigma = sigma
        return statistics.pstdev([lanes.lane_table(lanes.draw_trim(generator))[16]
                                  for _ in range(FIT_SETS * SAMPLES)])

    lanes.base_sigma = solve_rising(trial_sigma, target_trim)


def check_against_model(corner, tables, offsets, codes, folder):
    """Rising edges of the SystemVerilog model for one draw, against the sweep's own sum."""
    parameters = pathlib.Path(folder) / f"{corner}_params.txt"
    lines = [f"core_ps {lane} 0.0" for lane in range(4)]
    lines += [f"trim_ps {lane} {code} {tables[lane][code]:.6f}" for lane in range(4) for code in range(32)]
    lines += [f"offset_ps {lane} {offsets[lane]:.6f}" for lane in range(4)]
    lines += ["trim_to_ph_ps 0.0", "slope_v_per_ns 0.6", "t_d_ps 0.3 500.0", "t_d_ps 1.3 500.0"]
    parameters.write_text("\n".join(lines) + "\n")
    found = model.lane_rises(folder, parameters, codes)
    expected = edges(tables, offsets, codes)
    for lane in range(4):
        own = expected[f"ph{lane}"] - lane * trim_codes.PERIOD_PS / 4
        if abs(found[lane] - own) > 1e-3:
            raise SweepError(f"{corner}: the model's lane {lane} rises {found[lane]:.4f} ps after its p, "
                             f"the sweep has {own:.4f} ps")


def percentile(values, share):
    ordered = sorted(values)
    position = share * (len(ordered) - 1)
    low = int(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (position - low)


def sweep(corner, record, draws, folder):
    nominal = trim_codes.read_table(make_tables.table_path(corner))
    lanes = Lanes(nominal, record["stages"])
    generator = random.Random(f"{SEED}-{corner}")
    fit(lanes, record, generator)

    spreads, trimmed, steps = [], [], []
    for draw in range(draws):
        tables, offsets = lanes.draw(generator)
        first, codes, last = trim(nominal, tables, offsets)
        if draw < CHECKED_DRAWS:
            check_against_model(corner, tables, offsets, codes, folder)
        spreads.append(max(trim_codes.lane_errors(first)) - min(trim_codes.lane_errors(first)))
        trimmed.append(trim_codes.worst_skew(trim_codes.lane_errors(last)))
        steps.append(largest_step(tables[0]))

    trim_range = trim_codes.trim_range(nominal)
    spread_999 = percentile(spreads, 0.999)
    return {
        "corner": corner, "draws": draws, "lanes": lanes, "range": trim_range,
        "spread_999": spread_999, "margin": trim_range - spread_999, "spread_max": max(spreads),
        "trimmed_median": statistics.median(trimmed), "trimmed_999": percentile(trimmed, 0.999),
        "trimmed_max": max(trimmed), "trimmed_over": sum(1 for value in trimmed if value > 3.0),
        "trimmed_30": median_worst(trimmed), "step_30": median_worst(steps),
        "spread_30": median_worst(spreads),
    }


def lane_sigma(lanes, nominal, generator, draws):
    """Per-lane sigma of the untrimmed edge at mid-scale, from lanes 1 to 3 against lane 0."""
    errors = []
    for _ in range(draws):
        tables, offsets = lanes.draw(generator)
        found = trim_codes.lane_errors(edges(tables, offsets, MID_SCALE))
        errors += found[1:]
    return statistics.pstdev(errors) / 2 ** 0.5


def compare(name, model_value, transistor_value):
    ratio = model_value / transistor_value
    text = f"{name} is {model_value:.2f} ps in the model against {transistor_value:.2f} ps in the transistor samples"
    if abs(ratio - 1) > 0.25:
        word = "above" if ratio > 1 else "below"
        text += f", {abs(ratio - 1) * 100:.0f}% {word} them"
    return text


def write(results, records, path=README):
    sigma_rows, spread_rows, trim_rows, notes = [], [], [], []
    for item in results:
        corner, lanes, record = item["corner"], item["lanes"], records[item["corner"]]
        sigma_rows.append([corner, f"{lanes.base}", f"{lanes.unit * 100:.2f}", f"{lanes.msb * 100:.2f}",
                           f"{lanes.base_sigma * 100:.3f}", f"{lanes.core:.2f}", f"{lanes.latch:.2f}",
                           f"{lanes.driver:.2f}"])
        spread_rows.append([corner, str(item["draws"]), f"{item['sigma']:.2f} ({record['lane_sigma']:.2f})",
                            f"{item['spread_30']:.2f} ({record['worst_spread']:.2f})",
                            f"{item['spread_999']:.2f}", f"{item['spread_max']:.2f}", f"{item['range']:.2f}",
                            f"{item['margin']:.2f}"])
        trim_rows.append([corner, f"{item['step_30']:.2f} ({record['step']:.2f})",
                          f"{item['trimmed_30']:.2f} ({record['trimmed']:.2f})", f"{item['trimmed_median']:.2f}",
                          f"{item['trimmed_999']:.2f}", f"{item['trimmed_max']:.2f}", str(item["trimmed_over"])])
        notes.append(f"At {corner}, " + "; ".join([
            compare("the largest step over 30 draws", item["step_30"], record["step"]),
            compare("the worst trimmed skew over 30 draws", item["trimmed_30"], record["trimmed"]),
            compare("the per-lane sigma", item["sigma"], record["lane_sigma"]),
        ]) + ".")

    sigma_table = rst_table(["Corner", "Base (units)", "Unit sigma (%)", "MSB sigma (%)", "Base sigma (%)",
                             "Core (ps)", "Latch (ps)", "Driver (ps)"], sigma_rows)
    spread_table = rst_table(["Corner", "Draws", "Lane sigma (ps)", "Worst spread of 30 (ps)",
                              "99.9% spread (ps)", "Widest spread (ps)", "Trim range (ps)",
                              "Range less 99.9% (ps)"], spread_rows)
    trim_table = rst_table(["Corner", "Largest step of 30 (ps)", "Trimmed skew, worst of 30 (ps)",
                            "Trimmed skew, median (ps)", "Trimmed skew, 99.9% (ps)", "Trimmed skew, worst (ps)",
                            "Draws over 3 ps"], trim_rows)
    note_text = "\n\n".join(notes)
    low = [item["corner"] for item in results if item["trimmed_30"] < 0.75 * records[item["corner"]]["trimmed"]]
    if low:
        note_text += (
            f"\n\nAt {' and '.join(low)} the model trims better than the transistors, so its trimmed-skew tail is "
            "not a bound there. A model lane's delay differs from the nominal table only by its current errors "
            "and a constant offset, so anything else that moves a transistor lane's delay against code, such as "
            "a latch delay that follows the slew of the trim output, is missing from it.")
    close = all(abs(item["sigma"] / records[item["corner"]]["lane_sigma"] - 1) <= 0.25 for item in results)
    if close:
        note_text += (" The spread and the range margin rest on the lane sigma, which the model reproduces "
                      "within a quarter at every corner.")
    text = f"""Mismatch sweep of the model
===========================

Generated by ``runs/sweep/sweep.py`` (``make sweep``) from the 30-sample records of ``runs/mismatch/results.rst``
and the nominal trim tables in ``trim/tables``. Each draw gives four lanes their own trim table and their own
rising-edge offset. A lane's table is the corner's nominal table with each code's current-dependent delay,
``K / (B + code)`` fitted to that table, scaled by the relative error of the code's current. That current is the
base of ``B`` units plus the set bits, and each bit has its own error: bits 0 to 3 a unit sigma divided by the root
of their unit count, the MSB a quarter of the unit sigma, and the base its own sigma. The core, latch and driver
offsets are normal with the per-stage sigmas of the transistor samples. The edges are those of the model's edge
part, which adds the lane's trim delay at its code to its offset. The first draws of each corner are also run
through the SystemVerilog model in Icarus, and the sweep stops if any of its rising edges differs from the sum
used here by more than 1 fs.

Every draw is trimmed as the ``skew`` bench trims: ``trim/trim_codes.py`` solves from mid-scale with the corner's
nominal table and then refines by one code up to twice, each time after a new measurement of the edges.

Fitting
-------

The unit sigma is set so that the largest step of one lane's table, taken as the worst of 30 draws and then as
the median over many sets of 30, equals the largest step of the 30 ``trim_step`` samples. The base sigma is then
set so that the sigma of the delay at code 16 equals the trim stage's sigma in the 30 ``skew`` samples.

{sigma_table}

Spread and range
----------------

The spread is the largest less the smallest lane error at mid-scale, and the range is that of the nominal table.
The per-lane sigma comes from lanes 1 to 3 against lane 0, as in the transistor record. Transistor figures are in
parentheses. Figures taken over 30 draws are medians over sets of 30, for comparison with one set of 30 samples.
The three corners are swept. The crossing of ss devices with low R and C, where the range is shortest
(``runs/mismatch``), has no trim table and is not.

{spread_table}

Trimmed skew
------------

{trim_table}

Comparison with the transistor samples
--------------------------------------

The largest step is fitted, so it agrees by construction. The trimmed skew and the lane sigma are not fitted.
Differences of more than a quarter are stated.

{note_text}
"""
    path.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--draws", type=int, default=DRAWS, help=f"mismatch draws a corner (default {DRAWS})")
    args = parser.parse_args()
    if args.draws < 2000:
        print("error: at least 2000 draws a corner", file=sys.stderr)
        return 1
    try:
        records = transistor_records()
        results = []
        with tempfile.TemporaryDirectory(prefix="tqp_sweep_") as folder:
            for corner in CORNERS:
                item = sweep(corner, records[corner], args.draws, folder)
                nominal = trim_codes.read_table(make_tables.table_path(corner))
                item["sigma"] = lane_sigma(item["lanes"], nominal, random.Random(f"{SEED}-{corner}-sigma"),
                                           args.draws)
                results.append(item)
                print(f"{corner}: 99.9% spread {item['spread_999']:.2f} ps, margin {item['margin']:.2f} ps, "
                      f"trimmed skew worst {item['trimmed_max']:.2f} ps")
        write(results, records)
    except (SweepError, trim_codes.TrimError, model.ModelError, model.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {README.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
