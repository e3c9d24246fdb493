import sys

from macro_trim import Macro, cpu_note, main, report, skew_ps
from stages import LANES, stage_errors, spread
from trim_codes import lane_errors, spacing_errors, trim_range

MID_SCALE = (16, 16, 16, 16)


def bench():
    macro = Macro("skew")
    macro.probe_stages()
    table = macro.table()
    first = macro.edges(MID_SCALE)
    stages = stage_errors(first | macro.stage_edges(first))
    untrimmed, codes, trimmed = macro.trim(table, start=MID_SCALE, first=first)

    errors = lane_errors(untrimmed)
    report("untrimmed_ps", skew_ps(untrimmed))
    report("trimmed_ps", skew_ps(trimmed))
    report("range_margin_ps", trim_range(table) - spread(errors))
    for index, spacing in enumerate(spacing_errors(errors)):
        report(f"untrimmed_spacing{index}{(index + 1) % 4}_ps", 1250 + spacing)
    for index, spacing in enumerate(spacing_errors(lane_errors(trimmed))):
        report(f"trimmed_spacing{index}{(index + 1) % 4}_ps", 1250 + spacing)

    # untrimmed lane errors by stage, relative to lane 0
    for name, values in stages.items():
        for lane in range(1, LANES):
            report(f"{name}_lane{lane}_ps", values[lane])
    for lane, code in enumerate(codes):
        print(f"code{lane} = {code}")
    macro.close()
    cpu_note(macro)


if __name__ == "__main__":
    sys.exit(main(bench))
