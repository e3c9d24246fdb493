import os
import statistics
import sys

from measure import PERIOD, MeasureError, crossings, interpolate, read_wrdata, sample

SETTLED = 160e-9
TARGETS = [round(0.30 + 0.05 * step, 2) for step in range(21)]
TABLE = (0.30, 0.55, 0.80, 1.05, 1.30)


def measure_duty(path, supply):
    time, waves = read_wrdata(path, ["ph", "vref", "ramp", "q"])
    rises = crossings(time, waves["ph"], supply / 2, rising=True)
    falls = crossings(time, waves["ph"], supply / 2, rising=False)
    starts = crossings(time, waves["q"], supply / 2, rising=True)

    slopes = []
    for start in starts:
        if start > SETTLED and start + 1e-9 < time[-1]:
            rise = sample(time, waves["ramp"], start + 0.9e-9) - sample(time, waves["ramp"], start + 0.4e-9)
            slopes.append(rise / 0.5e-9)
    if not slopes:
        raise MeasureError("no ramp after the servo has settled")
    slope = statistics.median(slopes)

    points = []
    for rise in rises:
        if rise < SETTLED:
            continue
        ends = [fall for fall in falls if rise < fall < rise + PERIOD]
        if len(ends) != 1:
            raise MeasureError(f"pulse at {rise:.4e} s has {len(ends)} falling edges in its period")
        if ends[0] > time[-1]:
            continue
        points.append((sample(time, waves["vref"], ends[0]), ends[0] - rise))
    points.sort()
    return slope, points


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        slope, points = measure_duty(os.path.join(folder, "duty.txt"), supply)
        duty = [100 * interpolate(points, target) / PERIOD for target in TARGETS]
        delays = [interpolate(points, target) - target / slope for target in TABLE]
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"at_0v3_pct = {duty[0]:.4f}")
    print(f"at_1v3_pct = {duty[-1]:.4f}")
    print(f"least_rise_pct = {min(b - a for a, b in zip(duty, duty[1:])):.4f}")
    print(f"slope_v_per_ns = {slope * 1e-9:.4f}")
    for target, delay in zip(TABLE, delays):
        print(f"t_d_{int(round(target * 1000))}mv_ps = {delay * 1e12:.2f}")
    print(f"low_condition_ns = {(delays[0] + 0.3 / slope) * 1e9:.4f}")
    print(f"high_condition_ns = {(delays[-1] + 1.3 / slope) * 1e9:.4f}")
    for target, value in zip(TARGETS, duty):
        print(f"duty_{int(round(target * 1000))}mv_pct = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
