import sys

from measure import PHASES, MeasureError, duty, phase_check, print_order, run_edges

START = 10.2e-9
PERIODS = 2


def main():
    try:
        time, rises, falls = run_edges("phases.txt")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_order(*phase_check(rises, falls, START, PERIODS))
    for phase in PHASES:
        try:
            print(f"duty_{phase}_pct = {100 * duty(rises[phase], falls[phase], START, time[-1]):.3f}")
        except MeasureError as error:
            print(f"note: {phase}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
