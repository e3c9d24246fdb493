import sys

from measure import MeasureError, phase_check, print_order, run_edges

NAMES = ("p0", "p1", "p2", "p3")
# one ring period after the seed load at 4.6 ns, when the supply has rung down
START = 9.5e-9
PERIODS = 2


def main():
    try:
        _, rises, falls = run_edges("core.txt", NAMES)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_order(*phase_check(rises, falls, START, PERIODS, phases=NAMES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
