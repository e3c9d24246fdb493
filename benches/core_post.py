import os
import sys

from measure import MeasureError, phase_check, phase_edges

NAMES = ("p0", "p1", "p2", "p3")
# one ring period after the seed load at 4.6 ns, when the supply has rung down
START = 9.5e-9
PERIODS = 2


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        _, rises, falls = phase_edges(os.path.join(folder, "core.txt"), supply, NAMES)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    in_order, spacings = phase_check(rises, falls, START, PERIODS, phases=NAMES)
    print(f"in_order = {in_order}")
    if spacings:
        for index, spacing in enumerate(spacings):
            print(f"spacing{index}{(index + 1) % 4}_ps = {spacing * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
