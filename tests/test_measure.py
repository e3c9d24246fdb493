import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

STEP = 1e-12


def pulse_train(first_rise, width, periods, slope=50e-12, stop=None):
    """Piecewise-linear 0/1.8 V pulses, one per 5 ns."""
    points = [(0.0, 0.0)]
    for period in range(periods):
        rise = first_rise + period * measure.PERIOD
        points += [(rise, 0.0), (rise + slope, 1.8), (rise + width, 1.8), (rise + width + slope, 0.0)]
    points.append((stop or first_rise + (periods + 1) * measure.PERIOD, 0.0))
    return points


def sample(points, times):
    values, index = [], 0
    for t in times:
        while index + 1 < len(points) and points[index + 1][0] < t:
            index += 1
        (t0, v0), (t1, v1) = points[index], points[min(index + 1, len(points) - 1)]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values


def edges_of(waves, times):
    rises, falls = {}, {}
    for phase, points in waves.items():
        values = sample(points, times)
        rises[phase] = measure.crossings(times, values, 0.9, rising=True)
        falls[phase] = measure.crossings(times, values, 0.9, rising=False)
    return rises, falls


TIMES = [index * 5e-12 for index in range(int(30e-9 / 5e-12))]


def test_crossing_is_interpolated_and_directional():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 3.0, 1.0]
    assert measure.crossings(times, values, 2.0, rising=True) == [1.5]
    assert measure.crossings(times, values, 2.0, rising=False) == [2.5]


def test_phases_in_order_with_known_spacings():
    offsets = [0.0, 1.252e-9, 2.497e-9, 3.751e-9]
    waves = {phase: pulse_train(5e-9 + offsets[index], 1.9e-9, 4)
             for index, phase in enumerate(measure.PHASES)}
    rises, falls = edges_of(waves, TIMES)
    in_order, spacings = measure.phase_check(rises, falls, start=4e-9, periods=3)
    assert in_order == 1
    expected = [1.252e-9, 1.245e-9, 1.254e-9, 1.249e-9]
    assert spacings == pytest.approx(expected, abs=0.05e-12)


def test_swapped_phases_are_out_of_order():
    offsets = [0.0, 2.5e-9, 1.25e-9, 3.75e-9]
    waves = {phase: pulse_train(5e-9 + offsets[index], 1.9e-9, 4)
             for index, phase in enumerate(measure.PHASES)}
    rises, falls = edges_of(waves, TIMES)
    assert measure.phase_check(rises, falls, start=4e-9, periods=3)[0] == 0


def test_second_pulse_in_a_period_fails():
    waves = {phase: pulse_train(5e-9 + index * 1.25e-9, 1.9e-9, 4)
             for index, phase in enumerate(measure.PHASES)}
    waves["ph2"] = sorted(waves["ph2"] + [(13.0e-9, 0.0), (13.05e-9, 1.8), (13.3e-9, 1.8), (13.35e-9, 0.0)])
    rises, falls = edges_of(waves, TIMES)
    assert measure.phase_check(rises, falls, start=4e-9, periods=3)[0] == 0


def test_stuck_high_phase_fails():
    waves = {phase: pulse_train(5e-9 + index * 1.25e-9, 1.9e-9, 4)
             for index, phase in enumerate(measure.PHASES)}
    waves["ph1"] = [(0.0, 0.0), (6.25e-9, 0.0), (6.3e-9, 1.8), (30e-9, 1.8)]
    rises, falls = edges_of(waves, TIMES)
    assert measure.phase_check(rises, falls, start=4e-9, periods=3)[0] == 0


def test_duty_of_known_width_and_its_factor():
    points = pulse_train(1e-9, 1.875e-9, 5, slope=1e-12)
    values = sample(points, TIMES)
    rises = measure.crossings(TIMES, values, 0.9, rising=True)
    falls = measure.crossings(TIMES, values, 0.9, rising=False)
    assert measure.duty(rises, falls, 0.0, 26e-9) == pytest.approx(0.375, abs=1e-3)


def test_duty_without_a_whole_pulse_fails():
    with pytest.raises(measure.MeasureError):
        measure.duty([1e-9], [], 0.0, 3e-9)


@pytest.mark.parametrize("name, message", [("short_row.txt", "fields"), ("text.txt", "not numeric"),
                                           ("backwards.txt", "backwards"), ("nan.txt", "not finite")])
def test_garbled_wrdata_fails(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(CASES / name, ["a", "b"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="No such file"):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


def test_wrdata_columns():
    time, values = measure.read_wrdata(CASES / "good.txt", ["a", "b"])
    assert time == [0.0, 1e-12, 2e-12]
    assert values["a"] == [0.0, 0.5, 1.0]
    assert values["b"] == [1.8, 1.7, 1.6]


def ramp_cycles(slopes, first=0.5e-9, period=5e-9, step=20e-12):
    """A ramp that starts 0.3 ns into each cycle with the given slope, reset at 2.8 ns."""
    times, values = [], []
    t = 0.0
    while t < first + len(slopes) * period:
        cycle = int((t - first) // period) if t >= first else -1
        local = t - first - cycle * period
        value = 0.0
        if cycle >= 0 and 0.3e-9 <= local <= 2.8e-9:
            value = slopes[cycle] * (local - 0.3e-9)
        times.append(t)
        values.append(value)
        t += step
    return times, values


def test_cycle_slopes_recover_each_cycle():
    slopes = [0.40e9, 0.45e9, 0.47e9, 0.47e9]
    times, values = ramp_cycles(slopes)
    starts, measured = measure.cycle_slopes(times, values, 0.5e-9, 5e-9, 1.0e-9, 2.0e-9)
    assert measured == pytest.approx(slopes, rel=1e-6)
    assert starts[1] == pytest.approx(5.5e-9)


def test_settling_time_finds_the_last_excursion_in_either_order():
    starts = [index * 5e-9 for index in range(60)]
    rising = [0.3 + 0.01 * index for index in range(17)] + [0.47] * 43
    falling = [0.9 - 0.02 * index for index in range(21)] + [0.47] * 39
    assert measure.settling_time(starts, rising, 0.01, 20)[0] == pytest.approx(starts[17])
    assert measure.settling_time(starts, falling, 0.01, 20)[0] == pytest.approx(starts[21])
    spike = [0.47] * 30 + [0.48] + [0.47] * 29
    assert measure.settling_time(starts, spike, 0.01, 20)[0] == pytest.approx(starts[31])


def test_settling_without_a_settled_tail_fails():
    starts = [index * 5e-9 for index in range(40)]
    drifting = [0.3 + 0.01 * index for index in range(40)]
    with pytest.raises(measure.MeasureError):
        measure.settling_time(starts, drifting, 0.01, 20)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(starts[:10], drifting[:10], 0.01, 20)


def test_sample_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], 2.0)


def test_interpolate_inside_and_outside():
    points = [(0.3, 1.0), (0.35, 1.1), (0.4, 1.3)]
    assert measure.interpolate(points, 0.375) == pytest.approx(1.2)
    with pytest.raises(measure.MeasureError):
        measure.interpolate(points, 0.45)
    with pytest.raises(measure.MeasureError):
        measure.interpolate([(0.3, 1.0), (0.3, 1.1)], 0.3)


def test_one_period_window_ignores_the_next_period_edge():
    waves = {phase: pulse_train(5e-9 + index * 1.25e-9, 1.9e-9, 2)
             for index, phase in enumerate(measure.PHASES)}
    rises, falls = edges_of(waves, TIMES)
    assert measure.phase_check(rises, falls, start=4e-9, periods=1)[0] == 1


def test_named_phases_in_both_orders():
    names = ("p0", "p1", "p2", "p3")
    offsets = [0.0, 1.2502e-9, 2.4998e-9, 3.7501e-9]
    waves = {name: pulse_train(5e-9 + offsets[index], 0.6e-9, 4) for index, name in enumerate(names)}
    rises, falls = edges_of(waves, TIMES)
    in_order, spacings = measure.phase_check(rises, falls, start=4e-9, periods=3, phases=names)
    assert in_order == 1
    assert spacings == pytest.approx([1.2502e-9, 1.2496e-9, 1.2503e-9, 1.2499e-9], abs=0.05e-12)
    assert measure.phase_check(rises, falls, start=4e-9, periods=3, phases=("p0", "p2", "p1", "p3"))[0] == 0


def test_named_phase_edges_from_wrdata(tmp_path):
    path = tmp_path / "core.txt"
    rows = [(index * 1e-12, 1.8 * (index >= 500)) for index in range(1000)]
    path.write_text("\n".join(" ".join(f"{t:.6e} {v:.3f}" for _ in range(4)) for t, v in rows))
    time, rises, falls = measure.phase_edges(path, 1.8, phases=("p0", "p1", "p2", "p3"))
    assert set(rises) == {"p0", "p1", "p2", "p3"}
    assert rises["p2"] == pytest.approx([500e-12])
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.phase_edges(path, 1.8, phases=("p0", "p1"))


def test_print_order_prints_spacings_in_ps(capsys):
    measure.print_order(1, [1.25e-9, 1.2e-9, 1.3e-9, 1.25e-9])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["in_order = 1", "spacing01_ps = 1250.000", "spacing12_ps = 1200.000",
                     "spacing23_ps = 1300.000", "spacing30_ps = 1250.000"]


def test_print_order_without_spacings_prints_order_only(capsys):
    measure.print_order(0, None)
    assert capsys.readouterr().out.splitlines() == ["in_order = 0"]


def test_run_edges_reads_the_run_folder(tmp_path, monkeypatch):
    time = [i * 1e-10 for i in range(40)]
    rows = [[t] + [1.8 if (i // 10) % 2 else 0.0 for _ in range(4)] for i, t in enumerate(time)]
    with open(tmp_path / "p.txt", "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{t:.6e} {v:.6e}" for t, v in zip([row[0]] * 4, row[1:])) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    _, rises, falls = measure.run_edges("p.txt")
    assert len(rises["ph0"]) == 2 and len(falls["ph0"]) == 1
    assert abs(rises["ph0"][0] - 0.95e-9) < 1e-12


def test_run_edges_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(measure.MeasureError):
        measure.run_edges("absent.txt")


def test_mean_over_a_ringing_line_is_its_offset():
    times = [index * STEP for index in range(5001)]
    values = [0.68 + 0.006 * measure.math.sin(2 * measure.math.pi * t / 0.9e-9) for t in times]
    assert measure.mean_over(times, values, 0.5e-9, 0.5e-9 + 4 * 0.9e-9) == pytest.approx(0.68, abs=1e-5)
    # the last sample alone can sit anywhere in the ringing
    assert abs(values[-1] - 0.68) > 1e-3


def test_mean_over_weighs_by_time_between_uneven_points():
    assert measure.mean_over([0.0, 1.0, 3.0], [0.0, 1.0, 1.0], 0.0, 3.0) == pytest.approx(2.5 / 3)
    assert measure.mean_over([0.0, 1.0, 3.0], [0.0, 1.0, 1.0], 0.5, 2.0) == pytest.approx((0.375 + 1.0) / 1.5)


def test_mean_over_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_over([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)
