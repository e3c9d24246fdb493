import os
import sys

from measure import MeasureError, cycle_slopes, read_wrdata, settling_time

FIRST = 0.5e-9
PERIOD = 5e-9
EARLY, LATE = 1.0e-9, 2.0e-9
TAIL = 20
RAILS = ("low", "high")
RAMPS = ("replica", "lane")


def lock(time, ramp):
    starts, slopes = cycle_slopes(time, ramp, FIRST, PERIOD, EARLY, LATE)
    settled, final = settling_time(starts, slopes, 0.01, TAIL)
    ripple = max(abs(value - final) for value in slopes[-TAIL:]) / final
    return settled, final, ripple


def figures(folder):
    """Lock time, locked slope and ripple of both ramps from each rail, and the worst of them."""
    found = {}
    for rail in RAILS:
        try:
            time, values = read_wrdata(os.path.join(folder, f"servo_{rail}.txt"), list(RAMPS))
        except MeasureError as error:
            raise MeasureError(f"{rail} rail: {error}") from None
        for ramp in RAMPS:
            try:
                settled, final, ripple = lock(time, values[ramp])
            except MeasureError as error:
                raise MeasureError(f"{ramp} ramp from the {rail} rail: {error}") from None
            found[f"{ramp}_lock_from_{rail}_us"] = settled * 1e6
            found[f"{ramp}_slope_from_{rail}_v_per_ns"] = final * 1e-9
            found[f"{ramp}_ripple_from_{rail}_pct"] = ripple * 100
    found["lock_us"] = max(value for name, value in found.items() if "_lock_from_" in name)
    found["ripple_pct"] = max(value for name, value in found.items() if "_ripple_from_" in name)
    slopes = [found[f"replica_slope_from_{rail}_v_per_ns"] for rail in RAILS]
    found["rail_gap_pct"] = abs(slopes[0] - slopes[1]) / min(slopes) * 100
    return found


def main():
    try:
        found = figures(os.environ["SIGNOFF_DIR"])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
