import os
import sys

from measure import PHASES, MeasureError, crossings, duty, phase_check, print_order, read_wrdata, run_edges

PERIODS = 2
CONTROLS = ["clk100", "ring_rst", "seed_load", "ready"]


def main():
    try:
        time, rises, falls = run_edges("phases.txt")
        _, controls = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "controls.txt"), CONTROLS)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    half = float(os.environ["SIGNOFF_VDD"]) / 2
    loads = crossings(time, controls["seed_load"], half, rising=True)
    releases = crossings(time, controls["ring_rst"], half, rising=False)
    if not loads:
        print("note: the sequencer never raised seed_load")
        print_order(0, None)
        return 0
    print(f"seed_load_ns = {loads[0] * 1e9:.3f}")
    if releases:
        print(f"reset_to_load_ns = {(loads[0] - releases[0]) * 1e9:.3f}")

    # the ring is empty until the load, so edges count from there
    print_order(*phase_check(rises, falls, loads[0], PERIODS))
    for phase in PHASES:
        try:
            print(f"duty_{phase}_pct = {100 * duty(rises[phase], falls[phase], loads[0], time[-1]):.3f}")
        except MeasureError as error:
            print(f"note: {phase}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
