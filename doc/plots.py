"""Writes the datasheet's plots from bench outputs: python3 doc/plots.py OUT_FOLDER."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "trim"))
from measure import MeasureError, cycle_slopes, read_wrdata  # noqa: E402
import servo_post  # noqa: E402
import trim_codes  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (6.0, 3.6)


def figures(log):
    """The name = value lines of a bench's output."""
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=100)
    plt.close(figure)


def duty_plot(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = figures(runs / "duty" / "spec" / "duty" / corner / "post.log")
        points = sorted((int(match.group(1)) / 1000, value) for name, value in values.items()
                        if (match := re.fullmatch(r"duty_(\d+)mv_pct", name)))
        if len(points) != 21:
            raise MeasureError(f"duty at {corner}: {len(points)} points, expected 21")
        axes.plot(*zip(*points), marker=".", color=COLOURS[corner], label=corner)
    axes.axhline(27, color="grey", linestyle=":")
    axes.axhline(45, color="grey", linestyle=":")
    axes.set_xlabel("vref (V)")
    axes.set_ylabel("duty cycle (%)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "duty.png")


def trim_plot():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = trim_codes.read_table(ROOT / "trim" / "tables" / f"{corner}.csv")
        axes.plot(range(len(table)), table, marker=".", color=COLOURS[corner], label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trim cell delay (ps)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "trim.png")


def phases_plot(runs):
    folder = runs / "phases" / "spec" / "phases" / "tt"
    time, waves = read_wrdata(folder / "phases.txt", ["ph0", "ph1", "ph2", "ph3"])
    _, controls = read_wrdata(folder / "controls.txt", ["clk100", "ring_rst", "seed_load", "ready"])
    figure, axes = plt.subplots(figsize=(6.0, 4.8))
    names = ["ring_rst", "seed_load", "ph0", "ph1", "ph2", "ph3"]
    for offset, name in enumerate(reversed(names)):
        values = waves[name] if name in waves else controls[name]
        axes.plot([instant * 1e9 for instant in time], [value + 2.2 * offset for value in values],
                  linewidth=0.8, color="black")
        axes.text(-1, 2.2 * offset + 0.5, name, ha="right", va="center", fontsize=8)
    axes.set_yticks([])
    axes.set_xlabel("time (ns)")
    axes.set_xlim(0, time[-1] * 1e9)
    save(figure, "phases.png")


def servo_plot(runs):
    folder = runs / "servo" / "spec" / "servo" / "tt"
    figure, axes = plt.subplots(figsize=SIZE)
    for rail in ("low", "high"):
        time, waves = read_wrdata(folder / f"servo_{rail}.txt", ["replica", "lane"])
        starts, slopes = cycle_slopes(time, waves["lane"], servo_post.FIRST, servo_post.PERIOD,
                                      servo_post.EARLY, servo_post.LATE)
        axes.plot([start * 1e6 for start in starts], [slope * 1e-9 for slope in slopes],
                  label=f"hold node from the {rail} rail")
    # before the line comes into range the ramp sits at a rail and the per-cycle figure means nothing
    axes.set_ylim(0, 1.0)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("lane ramp slope (V/ns)")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, "servo.png")


def main():
    if len(sys.argv) != 2:
        print("usage: plots.py OUT_FOLDER", file=sys.stderr)
        return 2
    runs = pathlib.Path(sys.argv[1])
    try:
        duty_plot(runs)
        trim_plot()
        phases_plot(runs)
        servo_plot(runs)
    except (MeasureError, trim_codes.TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
