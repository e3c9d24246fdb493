import sys

from macro_trim import Macro, cpu_note, main, report, skew_ps
from make_tables import TRIM_TEMP, TRIM_VDD

SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-20, 105)


def bench():
    # trimmed from the table of this process at the trim condition with one refinement,
    # which keeps a run to seven transients
    macro = Macro("drift")
    table = macro.table(TRIM_VDD, TRIM_TEMP)
    _, codes, trimmed = macro.trim(table, refinements=1, vdd=TRIM_VDD, temp=TRIM_TEMP)
    worst = skew_ps(trimmed)
    report("skew_1v8_27c_ps", worst)

    for supply in SUPPLIES:
        for temperature in TEMPERATURES:
            skew = skew_ps(macro.edges(codes, vdd=supply, temp=temperature))
            report(f"skew_{str(supply).replace('.', 'v')}_{temperature}c_ps".replace("-", "m"), skew)
            worst = max(worst, skew)
    report("skew_ps", worst)
    macro.close()
    cpu_note(macro)


if __name__ == "__main__":
    sys.exit(main(bench))
