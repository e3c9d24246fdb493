"""Edge and pulse measurements on ngspice wrdata files."""

import math
import os

PHASES = ("ph0", "ph1", "ph2", "ph3")
PERIOD = 5e-9
SPACING = PERIOD / 4


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns written by 'wrdata FILE v1 v2 ...': a time column before each vector."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    time, values = [], {name: [] for name in names}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {2 * len(names)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in numbers):
            raise MeasureError(f"{path}: line {number} is not finite")
        time.append(numbers[0])
        for index, name in enumerate(names):
            values[name].append(numbers[2 * index + 1])

    if len(time) < 2:
        raise MeasureError(f"{path}: no waveform")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time goes backwards")
    return time, values


def crossings(time, values, level, rising):
    """Interpolated instants where the waveform passes level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def phase_check(rises, falls, start, periods, tolerance=0.2 * SPACING, phases=PHASES):
    """Whether the four phases come in order, one pulse each per period, from start on.

    rises and falls map each phase to its crossing instants.  Returns
    (in_order, spacings), spacings being the four adjacent intervals of the
    first period in seconds (ph0 to ph1, ..., ph3 to the next ph0).  phases
    names the four in their order, for signals not called ph0 to ph3.
    """
    first = [t for t in rises[phases[0]] if t >= start]
    if not first:
        return 0, None
    origin = first[0]
    end = origin + periods * PERIOD

    in_order = 1
    for index, phase in enumerate(phases):
        phase_rises = [t for t in rises[phase] if origin - tolerance <= t < end - tolerance]
        phase_falls = [t for t in falls[phase] if origin - tolerance <= t < end + PERIOD]
        for period in range(periods):
            expected = origin + index * SPACING + period * PERIOD
            near = [t for t in phase_rises if abs(t - expected) < tolerance]
            if len(near) != 1:
                in_order = 0
                continue
            ends = [t for t in phase_falls if near[0] < t < near[0] + PERIOD]
            if len(ends) != 1:
                in_order = 0
        if len(phase_rises) != periods:
            in_order = 0

    spacings = None
    edges = []
    for index, phase in enumerate(phases):
        near = [t for t in rises[phase] if abs(t - (origin + index * SPACING)) < tolerance]
        edges.append(near[0] if len(near) == 1 else None)
    after = [t for t in rises[phases[0]] if abs(t - (origin + PERIOD)) < tolerance]
    if None not in edges and len(after) == 1:
        edges.append(after[0])
        spacings = [edges[index + 1] - edges[index] for index in range(4)]
    return in_order, spacings


def duty(rises, falls, start, stop):
    """Mean high time over whole periods between start and stop, as a share of the period."""
    widths = []
    for rise in rises:
        if start <= rise and rise + PERIOD <= stop:
            ends = [fall for fall in falls if rise < fall < rise + PERIOD]
            if len(ends) != 1:
                raise MeasureError(f"pulse at {rise:.4e} s has {len(ends)} falling edges in its period")
            widths.append(ends[0] - rise)
    if not widths:
        raise MeasureError(f"no whole pulse between {start:.4e} s and {stop:.4e} s")
    return sum(widths) / len(widths) / PERIOD


def phase_edges(path, supply, phases=PHASES):
    """Rising and falling instants of the phases (ph0..ph3 unless named) from a wrdata file, at half supply."""
    time, waves = read_wrdata(path, phases)
    rises = {phase: crossings(time, waves[phase], supply / 2, rising=True) for phase in phases}
    falls = {phase: crossings(time, waves[phase], supply / 2, rising=False) for phase in phases}
    return time, rises, falls


def run_edges(name, phases=PHASES):
    """Edges of the phases in wrdata file name of a signoff bench's run folder, at half its supply."""
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    return phase_edges(os.path.join(folder, name), supply, phases)


def print_order(in_order, spacings):
    """Prints in_order and, where the first period had them, the four spacings in ps."""
    print(f"in_order = {in_order}")
    for index, spacing in enumerate(spacings or []):
        print(f"spacing{index}{(index + 1) % 4}_ps = {spacing * 1e12:.3f}")


def sample(time, values, instant):
    """Linear interpolation of a waveform at one instant."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4e} s is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    share = (instant - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def mean_over(time, values, start, stop):
    """Time average of a waveform from start to stop, trapezoidal between its points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{start:.4e} to {stop:.4e} s is not inside the waveform")
    points = [(start, sample(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, sample(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def cycle_slopes(time, values, first, period, early, late):
    """Slope of a ramp in each cycle, from samples at first + k period + early and + late."""
    slopes, starts = [], []
    cycle = 0
    while first + cycle * period + late <= time[-1]:
        start = first + cycle * period
        rise = sample(time, values, start + late) - sample(time, values, start + early)
        slopes.append(rise / (late - early))
        starts.append(start)
        cycle += 1
    return starts, slopes


def settling_time(starts, values, tolerance, tail):
    """Start of the cycle after which every value stays within tolerance of the mean of the last tail values."""
    if len(values) < 2 * tail:
        raise MeasureError(f"{len(values)} cycles are too few to judge settling over the last {tail}")
    final = sum(values[-tail:]) / tail
    settled = 0
    for index, value in enumerate(values):
        if abs(value - final) > tolerance * abs(final):
            settled = index + 1
    if settled >= len(values) - tail:
        raise MeasureError("never settles before the last cycles")
    return starts[settled], final


def interpolate(points, x):
    """Linear interpolation in (x, y) pairs sorted by x, without extrapolation."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x1 <= x0:
            raise MeasureError("interpolation points must rise strictly in x")
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise MeasureError(f"{x} is outside {points[0][0]} to {points[-1][0]}")
