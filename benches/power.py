import sys

from macro_trim import Macro, cpu_note, main, report
from measure import PHASES, duty, phase_edges
from spice_pipe import SpiceError
from stages import LANES

TARGET_PCT = 37.5
TOLERANCE_PCT = 1.0
CLOSE_PCT = 0.25
FROM_NS = 12
STOP_NS = 22
VREF_RANGE = (0.3, 1.3)

# the whole macro starts at the servo's preset slope, not its locked one, so vref is
# found by measurement; the first guess holds at tt and the second assumes 0.6 V/ns
FIRST_VREF = 1.2
VOLTS_PER_PCT = 0.6e9 * 5e-9 / 100
TRIES = 4


def mean_duty(macro, vref):
    macro.transient([f"alterparam vref_{lane}={vref:.5f}" for lane in range(LANES)])
    path = macro.folder / "phases.txt"
    macro.spice.checked(f"wrdata {path} v(ph0) v(ph1) v(ph2) v(ph3)")
    time, rises, falls = phase_edges(path, macro.vdd)
    duties = [100 * duty(rises[phase], falls[phase], FROM_NS * 1e-9, time[-1]) for phase in PHASES]
    return sum(duties) / len(duties), duties


def bench():
    macro = Macro("power", stop_ns=STOP_NS)
    macro.spice.command("save v(sup) i(vsup)")

    # secant search on the mean duty of the four phases
    vref = FIRST_VREF
    points = []
    for _ in range(TRIES):
        mean, duties = mean_duty(macro, vref)
        points.append((vref, mean))
        if abs(mean - TARGET_PCT) <= CLOSE_PCT:
            break
        if len(points) == 1:
            step = (TARGET_PCT - mean) * VOLTS_PER_PCT
        else:
            (v0, d0), (v1, d1) = points[-2:]
            if d1 == d0:
                raise SpiceError(f"duty does not move with vref between {v0:.3f} and {v1:.3f} V")
            step = (TARGET_PCT - d1) * (v1 - v0) / (d1 - d0)
        vref = min(VREF_RANGE[1], max(VREF_RANGE[0], vref + step))
    # the last transient's vref, which the duty and the supply current below belong to
    vref = points[-1][0]
    if abs(mean - TARGET_PCT) > TOLERANCE_PCT:
        raise SpiceError(f"mean duty {mean:.2f}% at vref {vref:.3f} V is more than "
                         f"{TOLERANCE_PCT}% from {TARGET_PCT}% after {len(points)} transients")

    found = macro.spice.values(f"meas tran current avg i(vsup) from={FROM_NS}n to={STOP_NS}n",
                               "let supply = v(sup)[0]", "print supply")
    if "current" not in found or "supply" not in found:
        raise SpiceError("no supply current or voltage")
    report("total_mw", -1e3 * found["current"] * found["supply"])
    report("duty_pct", mean)
    for phase, value in zip(PHASES, duties):
        report(f"duty_{phase}_pct", value)
    report("vref_v", vref)
    macro.close()
    cpu_note(macro)


if __name__ == "__main__":
    sys.exit(main(bench))
