import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "servo"
sys.path.insert(0, str(ROOT / "benches"))

import servo_post  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 1e-10
CYCLES = 120


def ramp(slopes):
    """A ramp of the given slope in each 5 ns cycle, reset while idle, on a 100 ps grid."""
    times, values = [], []
    for index in range(CYCLES * 50):
        time = index * STEP
        cycle, offset = divmod(time - servo_post.FIRST, servo_post.PERIOD)
        running = 0 <= cycle < len(slopes) and offset < 2.5e-9
        times.append(time)
        values.append(slopes[int(cycle)] * offset if running else 0.0)
    return times, values


def settling(final, start, settle_cycle, ripple):
    """Slopes that step from start to final at settle_cycle, then alternate by +-ripple of final."""
    slopes = []
    for cycle in range(CYCLES):
        if cycle < settle_cycle:
            slopes.append(start)
        else:
            slopes.append(final * (1 + ripple * (1 if cycle % 2 else -1)))
    return slopes


def write(folder, rail, replica, lane):
    times, replica_values = ramp(replica)
    _, lane_values = ramp(lane)
    lines = [f"{t:.6e} {r:.9e} {t:.6e} {v:.9e}" for t, r, v in zip(times, replica_values, lane_values)]
    (folder / f"servo_{rail}.txt").write_text("\n".join(lines) + "\n")


def test_known_lock_slope_and_ripple(tmp_path):
    write(tmp_path, "low", settling(0.5e9, 0.2e9, 30, 0.001), settling(0.49e9, 0.2e9, 30, 0.001))
    write(tmp_path, "high", settling(0.5e9, 0.8e9, 50, 0.001), settling(0.49e9, 0.8e9, 50, 0.001))
    found = servo_post.figures(tmp_path)
    assert found["replica_slope_from_low_v_per_ns"] == pytest.approx(0.5, rel=1e-3)
    assert found["lane_slope_from_high_v_per_ns"] == pytest.approx(0.49, rel=1e-3)
    assert found["replica_lock_from_low_us"] == pytest.approx((0.5e-9 + 30 * 5e-9) * 1e6, abs=1e-4)
    assert found["lock_us"] == pytest.approx((0.5e-9 + 50 * 5e-9) * 1e6, abs=1e-4)
    assert found["ripple_pct"] == pytest.approx(0.1, abs=0.005)
    assert found["rail_gap_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("worse", ["low", "high"])
@pytest.mark.parametrize("ramp_name", ["replica", "lane"])
def test_worst_ripple_and_lock_in_either_rail_and_ramp(tmp_path, worse, ramp_name):
    for rail in servo_post.RAILS:
        quiet = settling(0.5e9, 0.3e9, 20, 0.0005)
        loud = settling(0.5e9, 0.3e9, 40, 0.0015) if rail == worse else quiet
        replica, lane = (loud, quiet) if ramp_name == "replica" else (quiet, loud)
        write(tmp_path, rail, replica, lane)
    found = servo_post.figures(tmp_path)
    assert found["ripple_pct"] == pytest.approx(0.15, abs=0.005)
    assert found[f"{ramp_name}_ripple_from_{worse}_pct"] == pytest.approx(0.15, abs=0.005)
    assert found["lock_us"] == pytest.approx((0.5e-9 + 40 * 5e-9) * 1e6, abs=1e-4)


def test_rails_locked_apart_show_their_gap(tmp_path):
    write(tmp_path, "low", settling(0.5e9, 0.2e9, 30, 0.0), settling(0.5e9, 0.2e9, 30, 0.0))
    write(tmp_path, "high", settling(0.51e9, 0.8e9, 30, 0.0), settling(0.51e9, 0.8e9, 30, 0.0))
    assert servo_post.figures(tmp_path)["rail_gap_pct"] == pytest.approx(2.0, abs=0.01)


def test_no_lock_fails(tmp_path):
    drifting = [0.3e9 + cycle * 0.005e9 for cycle in range(CYCLES)]
    write(tmp_path, "low", drifting, drifting)
    write(tmp_path, "high", settling(0.5e9, 0.8e9, 30, 0.0), settling(0.5e9, 0.8e9, 30, 0.0))
    with pytest.raises(MeasureError, match="low rail"):
        servo_post.figures(tmp_path)


def test_missing_rail_fails(tmp_path):
    write(tmp_path, "low", settling(0.5e9, 0.2e9, 30, 0.0), settling(0.5e9, 0.2e9, 30, 0.0))
    with pytest.raises(MeasureError, match="high rail"):
        servo_post.figures(tmp_path)


def test_garbled_rail_fails(tmp_path):
    (tmp_path / "servo_low.txt").write_text((CASES / "garbled.txt").read_text())
    write(tmp_path, "high", settling(0.5e9, 0.8e9, 30, 0.0), settling(0.5e9, 0.8e9, 30, 0.0))
    with pytest.raises(MeasureError, match="not numeric"):
        servo_post.figures(tmp_path)
