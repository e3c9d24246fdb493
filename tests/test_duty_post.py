import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import duty_post  # noqa: E402
from measure import MeasureError, interpolate  # noqa: E402

SLOPE = 0.55e9
DELAY = 0.45e-9
STEP = 10e-12


def vref_at(t):
    if t < 150e-9:
        return 0.25
    return min(1.35, 0.25 + 1.1 * (t - 150e-9) / 440e-9)


def write_case(path, slope=SLOPE, delay=DELAY, extra_edge=False):
    """Lane waveforms with a known slope and fixed delay: width = delay + vref / slope."""
    rows = []
    count = int(600e-9 / STEP)
    for index in range(count + 1):
        t = index * STEP
        cycle, local = divmod(t - 0.8e-9, 5e-9)
        start = 0.8e-9 + cycle * 5e-9
        width = delay + vref_at(start + delay) / slope
        high = t >= 0.8e-9 and local < width
        ph = 1.8 if high else 0.0
        q = 1.8 if t >= 0.8e-9 and local < width - 0.1e-9 else 0.0
        ramp = slope * local if q else 0.0
        if extra_edge and 400e-9 < t < 400.2e-9:
            ph = 1.8
        rows.append(f"{t:.6e} {ph} {t:.6e} {vref_at(t):.6f} {t:.6e} {ramp:.6f} {t:.6e} {q}")
    path.write_text("\n".join(rows) + "\n")


def test_known_slope_and_delay(tmp_path):
    path = tmp_path / "duty.txt"
    write_case(path)
    slope, points = duty_post.measure_duty(path, 1.8)
    assert slope == pytest.approx(SLOPE, rel=1e-3)
    width = interpolate(points, 0.3)
    assert width == pytest.approx(DELAY + 0.3 / SLOPE, abs=15e-12)
    assert interpolate(points, 1.3) - interpolate(points, 0.3) == pytest.approx(1.0 / SLOPE, abs=20e-12)


def test_a_second_edge_in_a_period_fails(tmp_path):
    path = tmp_path / "duty.txt"
    write_case(path, extra_edge=True)
    with pytest.raises(MeasureError, match="falling edges"):
        duty_post.measure_duty(path, 1.8)
