"""Figures of the servo ripple record: figures.py sampler RUN_DIR, or figures.py trace RUN_DIR NAME."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "benches"))
from measure import crossings, read_wrdata, sample  # noqa: E402

PERIOD = 5e-9
FIRST = 0.5e-9


def per_cycle(time, waves, supply, cycles):
    """Edge of cmp against p2 (ps) and the decision level at the pump window, cycle by cycle."""
    half = supply / 2
    clock = crossings(time, waves["pt2"], half, True)
    compare = crossings(time, waves["cmp"], half, True)
    rows = []
    for cycle in cycles:
        start = FIRST + cycle * PERIOD
        edges = [instant for instant in clock if start < instant < start + PERIOD]
        trips = [instant for instant in compare if start < instant < start + PERIOD]
        if not edges or not trips:
            continue
        rows.append((cycle, (trips[0] - edges[0]) * 1e12, sample(time, waves["dec"], start + 4.4e-9)))
    return rows


def sampler_figure(folder):
    time, waves = read_wrdata(folder / "sampler.txt", ["pt2", "cmp", "dec", "z"])
    supply = max(waves["pt2"])
    rows = per_cycle(time, waves, supply, range(10, 78))
    state = [sample(time, waves["z"], FIRST + cycle * PERIOD + 3.0e-9) for cycle, _, _ in rows]
    figure, axes = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    axes[0].plot([row[0] for row in rows], [row[1] for row in rows], "k.-")
    axes[0].set_ylabel("cmp after p2 (ps)")
    axes[1].plot([row[0] for row in rows], [row[2] for row in rows], "b.-", label="dec at the pump window")
    axes[1].plot([row[0] for row in rows], state, "r.-", label="flop node z")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("cycle")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "sampler.png", dpi=100)


def trace_figure(folder, name, cycles):
    names = ["replica", "lane", "cmp", "dec", "pt2", "vslope"]
    time, waves = read_wrdata(folder / "trace.txt", names)
    supply = max(waves["pt2"])
    rows = per_cycle(time, waves, supply, cycles)
    slopes = []
    for cycle, _, _ in rows:
        start = FIRST + cycle * PERIOD
        slopes.append((sample(time, waves["replica"], start + 2e-9) - sample(time, waves["replica"], start + 1e-9)) / 1e-9)
    mean = sum(slopes[-20:]) / 20
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 5.2), sharex=True)
    axes[0].plot([row[0] for row in rows], [100 * (value / mean - 1) for value in slopes], "k.-")
    axes[0].set_ylabel("replica slope (%)")
    axes[1].plot([row[0] for row in rows], [row[1] for row in rows], "g.-")
    axes[1].set_ylabel("cmp after p2 (ps)")
    axes[2].plot([row[0] for row in rows], [row[2] for row in rows], "b.-")
    axes[2].set_ylabel("dec (V)")
    axes[2].set_xlabel("cycle")
    figure.tight_layout()
    figure.savefig(HERE / f"{name}.png", dpi=100)


if __name__ == "__main__":
    if sys.argv[1] == "sampler":
        sampler_figure(pathlib.Path(sys.argv[2]))
    else:
        trace_figure(pathlib.Path(sys.argv[2]), sys.argv[3], range(180, 230))
