import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 2e-12
SUPPLY = 1.8


def piecewise(points, times):
    values, index = [], 0
    for t in times:
        while index + 2 < len(points) and points[index + 1][0] <= t:
            index += 1
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        share = min(1.0, max(0.0, (t - t0) / (t1 - t0)))
        values.append(v0 + share * (v1 - v0))
    return values


def pulses(rises, widths, stop, edge=40e-12):
    points = [(0.0, 0.0)]
    for rise, width in zip(rises, widths):
        points += [(rise, 0.0), (rise + edge, SUPPLY), (rise + width, SUPPLY), (rise + width + edge, 0.0)]
    return points + [(stop, 0.0)]


def lane_waves(p_rises, trim, driver, highs, vref, stop):
    """p, set and ph pulses; ph rises trim + driver after p and stays high for highs."""
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    waves = {
        "p0": piecewise(pulses(p_rises, [0.6e-9] * len(p_rises), stop), times),
        "set": piecewise(pulses([t + trim for t in p_rises], [0.15e-9] * len(p_rises), stop), times),
        "ph": piecewise(pulses([t + trim + driver for t in p_rises], highs, stop), times),
        "vref": piecewise(vref, times),
    }
    return times, waves


def test_vref_steps_bring_the_filtered_pin_to_each_level():
    points = model.vref_steps((0.30, 0.55, 1.30), 20.0, 20.0)
    tau, dt, node = 10.0, 0.001, 0.30
    source = piecewise(points + [(60.0, 1.30)], [k * dt for k in range(60000)])
    checks = {int(27.1 / dt): 0.55, int(40.0 / dt): 0.55, int(47.1 / dt): 1.30}
    for index, drive in enumerate(source):
        node += (drive - node) * dt / tau
        if index in checks:
            assert node == pytest.approx(checks[index], abs=2e-3)


def test_held_pulses_known_answer():
    rises = [0.5e-9, 5.5e-9, 10.5e-9, 15.5e-9]
    highs = [1.9e-9, 1.9e-9, 2.1e-9, 2.1e-9]
    vref = [(0.0, 0.3), (9.9e-9, 0.3), (10e-9, 0.8), (20e-9, 0.8)]
    time, waves = lane_waves(rises, 150e-12, 170e-12, highs, vref, 20e-9)
    first, second = model.held_pulses(time, waves, SUPPLY, [(0, 10e-9), (10e-9, 20e-9)])
    assert first["count"] == 2 and second["count"] == 2
    assert first["vref"] == pytest.approx(0.3, abs=1e-6)
    assert second["vref"] == pytest.approx(0.8, abs=1e-6)
    assert first["high"] == pytest.approx(1.9e-9, abs=1e-12)
    assert second["high"] == pytest.approx(2.1e-9, abs=1e-12)
    assert first["set_to_rise"] == pytest.approx(170e-12, abs=1e-12)
    assert second["p_to_fall"] == pytest.approx(150e-12 + 170e-12 + 2.1e-9, abs=1e-12)


def test_held_pulses_fail_without_a_whole_pulse():
    time, waves = lane_waves([0.5e-9], 150e-12, 170e-12, [1.9e-9], [(0.0, 0.3), (10e-9, 0.3)], 10e-9)
    with pytest.raises(MeasureError):
        model.held_pulses(time, waves, SUPPLY, [(5e-9, 10e-9)])
    waves["ph"] = [0.0] * len(time)
    with pytest.raises(MeasureError):
        model.held_pulses(time, waves, SUPPLY, [(0, 10e-9)])


def test_ramp_slope_known_answer_and_missing_ramp():
    time = [index * STEP for index in range(int(10e-9 / STEP) + 1)]
    latch = piecewise(pulses([0.5e-9, 5.5e-9], [2.5e-9, 2.5e-9], 10e-9), time)
    ramp = [0.6e9 * ((t - 0.5e-9) % 5e-9) if (t - 0.5e-9) % 5e-9 < 2.5e-9 and t > 0.5e-9 else 0.0 for t in time]
    assert model.ramp_slope(time, ramp, latch, SUPPLY, 0, 10e-9) == pytest.approx(0.6e9, rel=1e-3)
    with pytest.raises(MeasureError):
        model.ramp_slope(time, [0.0] * len(time), [0.0] * len(time), SUPPLY, 0, 10e-9)


def test_t_d_table_subtracts_vref_over_slope():
    points = [{"vref": 0.8, "high": 2.0e-9}, {"vref": 0.3, "high": 1.0e-9}]
    table = model.t_d_table(points, 0.5e9)
    assert table[0] == pytest.approx((0.3, 0.4e-9))
    assert table[1] == pytest.approx((0.8, 0.4e-9))
    with pytest.raises(MeasureError):
        model.t_d_table([{"vref": 0.3, "high": 1e-9}, {"vref": 0.3, "high": 2e-9}], 0.5e9)


def test_edge_delays_from_the_last_reference_fall():
    time = [index * STEP for index in range(int(6e-9 / STEP) + 1)]
    reference = piecewise([(0, SUPPLY), (1e-9, SUPPLY), (1.04e-9, 0.0), (2e-9, 0.0), (2.04e-9, SUPPLY),
                           (3e-9, SUPPLY), (3.04e-9, 0.0), (6e-9, 0.0)], time)
    output = piecewise(pulses([3.3e-9], [0.5e-9], 6e-9), time)
    assert model.edge_delays(time, reference, [output], SUPPLY, 2e-9)[0] == pytest.approx(0.3e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        model.edge_delays(time, reference, [output], SUPPLY, 4e-9)


def test_worst_error_in_both_orders():
    errors, worst = model.worst_error([110.0, 200.0], [100.0, 230.0])
    assert errors == [10.0, -30.0] and worst == 30.0
    errors, worst = model.worst_error([170.0, 210.0], [200.0, 200.0])
    assert errors == [-30.0, 10.0] and worst == 30.0
    with pytest.raises(MeasureError):
        model.worst_error([1.0], [])


def test_read_model_pairs_each_vref_and_rejects_garbled_lines():
    lines = (CASES / "vvp.log").read_text().splitlines()
    assert model.read_model(lines, [0.67751, 0.42759]) == [(602.0, 2236.8), (602.0, 1813.0)]
    with pytest.raises(MeasureError):
        model.read_model(lines, [0.9])
    with pytest.raises(MeasureError):
        model.read_model((CASES / "vvp_garbled.log").read_text().splitlines(), [0.67751])


def test_model_edges_follow_their_equations(tmp_path):
    # lane 0: 290 + 144 + 166.5 + 1.5 ps to the rise, then t_d(vref) + vref / S
    found = model.run_model(tmp_path, CASES / "params.txt", [0.425, 1.175])
    assert found[0] == pytest.approx((602.0, 602.0 + 536.5 + 680.0), abs=1e-3)
    assert found[1] == pytest.approx((602.0, 602.0 + 635.0 + 1880.0), abs=1e-3)


@pytest.mark.parametrize("name", ["params_garbled.txt", "params_one_point.txt", "missing.txt"])
def test_model_fails_on_bad_parameters(tmp_path, name):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, CASES / name, [0.425])


def test_model_fails_outside_its_table(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, CASES / "params.txt", [1.4])


def test_lane_rises_follow_each_lane_and_code(tmp_path):
    rises = model.lane_rises(tmp_path, CASES / "params.txt", [16, 16, 16, 16])
    assert rises == pytest.approx([602.0, 602.5, 604.5, 606.5], abs=1e-3)
    with pytest.raises(model.ModelError):
        model.lane_rises(tmp_path, CASES / "params.txt", [16, 3, 16, 16])


def test_lane_rises_longer_than_a_phase_spacing(tmp_path):
    slow = tmp_path / "params.txt"
    slow.write_text((CASES / "params.txt").read_text().replace("core_ps 0 290.0", "core_ps 0 1490.0"))
    rises = model.lane_rises(tmp_path, slow, [16, 16, 16, 16])
    assert rises == pytest.approx([1802.0, 602.5, 604.5, 606.5], abs=1e-3)
