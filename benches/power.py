import pathlib
import re
import sys

from macro_trim import Macro, cpu_note, main, report
from measure import (PERIOD, PHASES, MeasureError, crossings, cycle_slopes, duty, mean_over, phase_edges,
                     read_wrdata, settling_time)
from model import ramp_slope
from spice_pipe import ROOT, Ngspice, SpiceError, signoff_environment, write_deck
from stages import LANES

TARGET_PCT = 37.5
TOLERANCE_PCT = 1.0
CLOSE_PCT = 0.25
FROM_NS = 12
STOP_NS = 22
VREF_RANGE = (0.3, 1.3)
TRIES = 4

# servo and lane 0 locked from the preset, as while the ring is held in reset, in a run of their own
PRESET_NS = 20
LOCK_NS = 200
# ends after the pump's step and before p0 rises, so the hold line is idle
QUIET_NS = 0.35
FIRST_VREF = 0.8
# replica ramp cycles as the servo bench reads them, and the cycles that judge the lock
RAMP_FIRST, RAMP_EARLY, RAMP_LATE = 0.5e-9, 1.0e-9, 2.0e-9
LOCK_TAIL = 20
LOCK_TOLERANCE = 0.01
# a larger gap between the macro's replica slope and the lock run's means that the start-up moved the hold line
SLOPE_TOLERANCE = 0.02

LOCK_BODY = """
vrst rst_src 0 pwl(0 {{vdd}} {preset}n {{vdd}} {preset_end}n 0)
vref vref_src 0 {vref}
.include {root}/benches/lane_harness.spice
.tran 20p {stop}n
"""
LOCK_VECTORS = "v(xservo.ramp) v(xservo.q) v(ph) v(vslope) v(xservo.vth)"

# The whole macro starts from the lock run's hold and threshold voltages, with the servo's
# latch and ramp reset as they are at that point.
START_IC = """.ic v(xdut.vslope)={hold:.6f} v(xdut.xservo.vth)={threshold:.6f} v(xdut.xservo.q)=0
+ v(xdut.xservo.qb)={supply} v(xdut.xservo.ramp)=0"""

# supply groups of the top level's instances; each one's current is read through its own meter
GROUPS = (
    ("core", r"xcore"), ("sync", r"xsync"), ("lane0", r"xlane0"), ("lane1", r"xlane1"),
    ("lane2", r"xlane2"), ("lane3", r"xlane3"), ("servo", r"xservo"), ("bias", r"xbias"),
    ("taps", r"xtap[ab]\d"), ("decap", r"xdecap"),
)
TOP = "tubquadphase"


def split_supply(text, top=TOP, groups=GROUPS, supply="vdd"):
    """The top level with each group's supply pin on its own node, fed through a 0 V meter.

    Every instance on the supply must belong to one group, so a new block cannot go unmetered.
    """
    lines = text.split("\n")
    try:
        start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{top}\b", line, re.I))
        end = next(index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I))
    except StopIteration:
        raise SpiceError(f"no subcircuit {top} in the top level") from None

    # instance statements with their continuation lines
    statements, current = [], None
    for index in range(start + 1, end):
        line = lines[index]
        if line.startswith("+") and current is not None:
            current.append(index)
        elif line[:1].lower() == "x":
            current = [index]
            statements.append(current)
        else:
            current = None

    used = []
    for statement in statements:
        name = lines[statement[0]].split()[0]
        if not any(re.fullmatch(rf"\b{supply}\b", token) for index in statement for token in lines[index].split()):
            continue
        group = next((label for label, pattern in groups if re.fullmatch(pattern, name, re.I)), None)
        if group is None:
            raise SpiceError(f"instance {name} is on {supply} but in no supply group")
        for index in statement:
            lines[index] = re.sub(rf"(?<=\s){supply}(?=\s|$)", f"{supply}_{group}", lines[index])
        if group not in used:
            used.append(group)
    meters = [f"vmeter_{group} {supply} {supply}_{group} 0" for group in used]
    return "\n".join(lines[:end] + meters + lines[end:]), used


def lock_servo(folder, supply, vref):
    """Hold and threshold voltages, locked slope (V/s), lane 0's duty and the lock time from a servo lock at vref."""
    stop = PRESET_NS + LOCK_NS + QUIET_NS
    body = LOCK_BODY.format(preset=PRESET_NS, preset_end=PRESET_NS + 0.08, vref=vref, root=ROOT, stop=stop)
    spice = Ngspice(write_deck(folder, "power_lock", body), folder / "power_lock.ngspice.log")
    try:
        spice.keep(f"save {LOCK_VECTORS}")
        spice.run()
        spice.checked(f"wrdata {folder / 'power_lock.txt'} {LOCK_VECTORS}")
    finally:
        if spice.close() != 0:
            raise SpiceError("power_lock: ngspice did not exit cleanly")

    time, waves = read_wrdata(folder / "power_lock.txt", ["ramp", "latch", "ph", "hold", "threshold"])
    starts, slopes = cycle_slopes(time, waves["ramp"], RAMP_FIRST, PERIOD, RAMP_EARLY, RAMP_LATE)
    settled, _ = settling_time(starts, slopes, LOCK_TOLERANCE, LOCK_TAIL)
    if settled < PRESET_NS * 1e-9:
        raise MeasureError("the servo reads locked while it is still preset")
    tail = time[-1] - (LOCK_TAIL + 1) * PERIOD
    slope = ramp_slope(time, waves["ramp"], waves["latch"], supply, tail, time[-1])
    half = supply / 2
    lane_duty = duty(crossings(time, waves["ph"], half, True), crossings(time, waves["ph"], half, False),
                     tail, time[-1])
    # the hold line rings with the supply, so the macro starts from its mean over the last period
    hold = mean_over(time, waves["hold"], time[-1] - PERIOD, time[-1])
    return hold, waves["threshold"][-1], slope, 100 * lane_duty, settled


def mean_duty(macro, vref):
    macro.transient([f"alterparam vref_{lane}={vref:.5f}" for lane in range(LANES)])
    path = macro.folder / "phases.txt"
    macro.spice.checked(f"wrdata {path} v(ph0) v(ph1) v(ph2) v(ph3)")
    time, rises, falls = phase_edges(path, macro.vdd)
    duties = [100 * duty(rises[phase], falls[phase], FROM_NS * 1e-9, time[-1]) for phase in PHASES]
    return sum(duties) / len(duties), duties


def bench():
    env = signoff_environment()
    folder = pathlib.Path(env["dir"])
    supply = float(env["vdd"])
    hold, threshold, locked_slope, lane_duty, settled = lock_servo(folder, supply, FIRST_VREF)
    volts_per_pct = locked_slope * PERIOD / 100

    text, groups = split_supply((ROOT / "spice" / f"{TOP}.spice").read_text())
    top = folder / f"{TOP}_metered.spice"
    top.write_text(text)
    start = START_IC.format(hold=hold, threshold=threshold, supply=supply)
    macro = Macro("power", stop_ns=STOP_NS, top=top, extra=start, until_edges=False)
    meters = [f"i(v.xdut.vmeter_{group})" for group in groups]
    macro.spice.keep("save v(sup) i(vsup) v(xdut.xservo.ramp) v(xdut.xservo.q) " + " ".join(meters))

    # secant search on the mean duty of the four phases, from lane 0's duty in the lock run
    vref = FIRST_VREF + (TARGET_PCT - lane_duty) * volts_per_pct
    points = []
    for _ in range(TRIES):
        vref = min(VREF_RANGE[1], max(VREF_RANGE[0], vref))
        mean, duties = mean_duty(macro, vref)
        points.append((vref, mean))
        if abs(mean - TARGET_PCT) <= CLOSE_PCT:
            break
        if len(points) == 1:
            step = (TARGET_PCT - mean) * volts_per_pct
        else:
            (v0, d0), (v1, d1) = points[-2:]
            if d1 == d0:
                raise SpiceError(f"duty does not move with vref between {v0:.3f} and {v1:.3f} V")
            step = (TARGET_PCT - d1) * (v1 - v0) / (d1 - d0)
        vref += step
    # the last transient's vref, which the duty and the supply current below belong to
    vref = points[-1][0]
    if abs(mean - TARGET_PCT) > TOLERANCE_PCT:
        raise SpiceError(f"mean duty {mean:.2f}% at vref {vref:.3f} V is more than "
                         f"{TOLERANCE_PCT}% from {TARGET_PCT}% after {len(points)} transients")

    window = f"from={FROM_NS}n to={STOP_NS}n"
    found = macro.spice.values(f"meas tran current avg i(vsup) {window}", "let supply = v(sup)[0]", "print supply",
                               *[f"meas tran block_{group} avg i(v.xdut.vmeter_{group}) {window}" for group in groups])
    missing = [name for name in ["current", "supply"] + [f"block_{group}" for group in groups] if name not in found]
    if missing:
        raise SpiceError(f"no value of {', '.join(missing)}")
    path = macro.folder / "servo.txt"
    macro.spice.checked(f"wrdata {path} v(xdut.xservo.ramp) v(xdut.xservo.q)")
    time, waves = read_wrdata(path, ["ramp", "latch"])
    slope = ramp_slope(time, waves["ramp"], waves["latch"], found["supply"], FROM_NS * 1e-9 - PERIOD, STOP_NS * 1e-9)

    if abs(slope / locked_slope - 1) > SLOPE_TOLERANCE:
        raise SpiceError(f"the macro's replica ramp runs at {slope * 1e-9:.4f} V/ns, more than "
                         f"{SLOPE_TOLERANCE:.0%} from the locked {locked_slope * 1e-9:.4f} V/ns")

    total = -1e3 * found["current"] * found["supply"]
    report("total_mw", total)
    report("duty_pct", mean)
    for phase, value in zip(PHASES, duties):
        report(f"duty_{phase}_pct", value)
    report("vref_v", vref)
    report("slope_locked_v_per_ns", locked_slope * 1e-9)
    report("slope_v_per_ns", slope * 1e-9)
    report("lock_us", settled * 1e6)
    blocks = 0.0
    for group in groups:
        power = 1e3 * found[f"block_{group}"] * found["supply"]
        blocks += power
        report(f"{group}_mw", power)
        report(f"{group}_share_pct", 100 * power / total)
    report("blocks_mw", blocks)
    macro.close()
    cpu_note(macro)


if __name__ == "__main__":
    sys.exit(main(bench))
