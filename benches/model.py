"""Falling edges of the real-number model against a transistor run of the lane, at the bench's corner."""

import os
import pathlib
import re
import statistics
import subprocess
import sys

from measure import MeasureError, crossings, mean_over, read_wrdata, sample
from spice_pipe import ROOT, Ngspice, SpiceError, signoff_environment, write_deck

# the lane harness wires code 16
CODE = 16
LANES = 4
TABLE_VREF = (0.30, 0.55, 0.80, 1.05, 1.30)
COMPARED_VREF = (0.425, 0.675, 1.175)

# the servo settles within 0.1% of its lock some 100 ns after its preset at every corner
PRESET_NS = 20
LOCK_NS = 150
HOLD_NS = 20
PERIOD_NS = 5
# the locked run ends this far into a period, after the pump's step and before p0 rises
QUIET_NS = 0.35
# p0 rises 0.5 ns into every 5 ns; a pulse counts once its rise is this far into its hold
SETTLE_NS = 8
# vref pin filter of the harness, 10 kohm and 1 pF
FILTER_NS = 10.0
EDGE_NS = 0.08

SOURCES = ("model/tqp_logic.sv", "model/tqp_edge.sv", "model/tubquadphase.sv", "benches/model_tb.sv")
MODEL_LINE = re.compile(r"^(rise_ps|fall_ps)\s+(\S+)\s+(\S+)\s*$")

LANE_WAVES = ("ph", "vref", "p0", "set", "ramp", "latch", "hold", "threshold")
LANE_VECTORS = "v(ph) v(vref) v(p0) v(xlane.set) v(xservo.ramp) v(xservo.q) v(vslope) v(xservo.vth)"

CORE_BODY = """
* reference through a kit clock buffer, controls as the sync block moves them
vsup sup 0 {{vdd}}
rsup sup sup_r 1
lsup sup_r vdd_m 1n
vio vio 0 {{vdd}}
xdecap vdd_m 0 tqp_decap
vrefclk ref_src 0 pulse(0 {{vdd}} 0.3n 80p 80p 545p 1.25n)
xrefclk ref_src 0 0 vio vio ref_clk sky130_fd_sc_hd__clkbuf_4
vrst rst_src 0 pwl(0 {{vdd}} 3.3n {{vdd}} 3.38n 0)
xrst rst_src 0 0 vio vio rst_s sky130_fd_sc_hd__buf_2
vload load_src 0 pwl(0 0 3.3n 0 3.38n {{vdd}} 4.55n {{vdd}} 4.63n 0)
xload load_src 0 0 vio vio load_s sky130_fd_sc_hd__buf_2
vseed seed_src 0 {{vdd}}
xseed0 seed_src 0 0 vio vio seed0 sky130_fd_sc_hd__buf_2
xseed1 0 0 0 vio vio seed1 sky130_fd_sc_hd__buf_2
xseed2 0 0 0 vio vio seed2 sky130_fd_sc_hd__buf_2
xseed3 0 0 0 vio vio seed3 sky130_fd_sc_hd__buf_2
cseed0 seed0 0 8f
cseed1 seed1 0 8f
cseed2 seed2 0 8f
cseed3 seed3 0 8f

xdut ref_clk rst_s load_s seed0 seed1 seed2 seed3 clks p0 p1 p2 p3 tap0 tap1 tap2 tap3 vdd_m 0 tqp_core

.include {root}/benches/sync_load.spice

* each phase: servo tap pair, 80 um of wire, the lane's trim cell at the bench's code and its latch
xbias vbn vbp vbtrim vdd_m 0 tqp_bias
cvbtrim vbtrim 0 32f
{phases}
.options reltol=1e-4
.tran 10p 14.2n
"""

CORE_PHASE = """xtapa{lane} p{lane} pb{lane} vdd_m 0 tqp_inv
xtapb{lane} pb{lane} pt{lane} vdd_m 0 tqp_inv
cpt{lane} pt{lane} 0 11f
rwire{lane} p{lane} pl{lane} 45
cwire{lane} pl{lane} 0 14f
xtrim{lane} pl{lane} {bits} vbtrim set{lane} vdd_m 0 tqp_trim
xlatch{lane} set{lane} 0 q{lane} qb{lane} vdd_m 0 tqp_srlatch
cset{lane} set{lane} 0 3.5f"""

# the second period of the ring, as the first still differs from the steady state
CORE_FROM_NS = 9.5

TRIM_BODY = """
vsup sup 0 {{vdd}}
rsup sup vdd 1
lsup vdd vdd_l 1n
vmeas vdd_l vddm 0
xdecap vddm 0 tqp_decap
xbias vbn vbp vbtrim vddm 0 tqp_bias
xidle1 0 0 0 0 0 vddm vbtrim idle1 vddm 0 tqp_trim
xidle2 0 0 0 0 0 vddm vbtrim idle2 vddm 0 tqp_trim
xidle3 0 0 0 0 0 vddm vbtrim idle3 vddm 0 tqp_trim

vsrc src 0 pulse(0 {{vdd}} 0.5n 80p 80p 545p 5n)
xdrive src 0 0 vddm vddm in0 sky130_fd_sc_hd__clkbuf_4
rwire in0 in 45
cwire in 0 14f
{codes}
xtrim in t0 t1 t2 t3 t4 vbtrim out vddm 0 tqp_trim
* the lane's latch and wire are the load
xlatch out 0 q qb vddm 0 tqp_srlatch
cset out 0 3.5f
.options reltol=1e-5
.tran 2p 1.5n
"""

LOCK_BODY = """
* the servo is preset for the first {preset} ns, as while the ring is held in reset
vrst rst_src 0 pwl(0 {{vdd}} {preset}n {{vdd}} {preset_end}n 0)
vref vref_src 0 pwl({vref})
.include {root}/benches/lane_harness.spice
.tran 20p {stop}n
"""

# The servo runs on from the hold and threshold voltages that the locked run ended with, where
# its pump is idle. Its latch and ramp, and the lane's, start reset as they are at that point,
# since the operating point leaves the latches midway and the first replica ramp would then
# kick the hold by a coarse step.
COMPARE_BODY = """
vrst rst_src 0 0
vref vref_src 0 pwl({vref})
.include {root}/benches/lane_harness.spice
.ic v(vslope)={hold} v(xservo.vth)={threshold} v(xservo.q)=0 v(xservo.qb)={supply} v(xservo.ramp)=0
+ v(xlane.q)=0 v(xlane.xduty.qb)={supply} v(xlane.xduty.ramp)=0
.tran 20p {stop}n
"""


class ModelError(Exception):
    pass


def vref_steps(levels, first_step_ns, hold_ns, filter_ns=FILTER_NS, edge_ns=EDGE_NS):
    """PWL points (ns, V) that hold each level from first_step_ns on, one hold apart.

    Each step overshoots by its own size for filter_ns times ln 2, which brings the
    filtered pin to the new level in that time, so the holds can be short.
    """
    kick = filter_ns * 0.6931471805599453
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = first_step_ns + (index - 1) * hold_ns
        before, after = levels[index - 1], levels[index]
        points += [(start, before), (start + edge_ns, 2 * after - before),
                   (start + kick, 2 * after - before), (start + kick + edge_ns, after)]
    return points


def pwl_text(points):
    return " ".join(f"{time:.4f}n {value:.5f}" for time, value in points)


def held_pulses(time, waves, supply, windows):
    """Per window (start, stop) in s: the lane's pulses whose p rises after start and whose ph
    falls before stop, averaged. Returns dicts of vref at the fall (V), and in s the delays
    p to ph falling, ph rising to ph falling and set rising to ph rising."""
    half = supply / 2
    p_rises = crossings(time, waves["p0"], half, rising=True)
    set_rises = crossings(time, waves["set"], half, rising=True)
    ph_rises = crossings(time, waves["ph"], half, rising=True)
    ph_falls = crossings(time, waves["ph"], half, rising=False)

    found = []
    for start, stop in windows:
        pulses = []
        for p_rise in (t for t in p_rises if start <= t < stop):
            sets = [t for t in set_rises if p_rise < t < p_rise + 1e-9]
            rises = [t for t in ph_rises if p_rise < t < p_rise + 1e-9]
            if len(sets) != 1 or len(rises) != 1:
                raise MeasureError(f"p rising at {p_rise:.4e} s is not followed by one set and one ph edge")
            falls = [t for t in ph_falls if rises[0] < t < p_rise + 5e-9]
            if len(falls) != 1:
                raise MeasureError(f"ph rising at {rises[0]:.4e} s has {len(falls)} falling edges in its period")
            if falls[0] > stop:
                continue
            pulses.append((sample(time, waves["vref"], falls[0]), falls[0] - p_rise,
                           falls[0] - rises[0], rises[0] - sets[0]))
        if not pulses:
            raise MeasureError(f"no whole pulse between {start:.4e} s and {stop:.4e} s")
        found.append({
            "vref": statistics.fmean(pulse[0] for pulse in pulses),
            "p_to_fall": statistics.fmean(pulse[1] for pulse in pulses),
            "high": statistics.fmean(pulse[2] for pulse in pulses),
            "set_to_rise": statistics.fmean(pulse[3] for pulse in pulses),
            "count": len(pulses),
        })
    return found


def ramp_slope(time, ramp, latch, supply, start, stop, early=0.4e-9, late=0.9e-9):
    """Median slope in V/s of the servo's replica ramp over its cycles that start between start and stop."""
    slopes = []
    for begin in crossings(time, latch, supply / 2, rising=True):
        if start <= begin and begin + late <= min(stop, time[-1]):
            slopes.append((sample(time, ramp, begin + late) - sample(time, ramp, begin + early)) / (late - early))
    if not slopes:
        raise MeasureError(f"no servo ramp between {start:.4e} s and {stop:.4e} s")
    slope = statistics.median(slopes)
    if slope <= 0:
        raise MeasureError("the servo ramp does not rise")
    return slope


def t_d_table(points, slope):
    """(vref, t_d) pairs, t_d being ph rising to ph falling less vref / S, in rising vref."""
    table = sorted((point["vref"], point["high"] - point["vref"] / slope) for point in points)
    if any(later[0] <= earlier[0] for earlier, later in zip(table, table[1:])):
        raise MeasureError("the table's vref points do not rise")
    return table


def edge_delays(time, reference, output, supply, start):
    """Delay from the last reference falling edge before each output's first rise after start."""
    half = supply / 2
    falls = crossings(time, reference, half, rising=False)
    delays = []
    for wave in output:
        rises = [t for t in crossings(time, wave, half, rising=True) if t >= start]
        if not rises:
            raise MeasureError(f"no rising edge after {start:.4e} s")
        before = [t for t in falls if t < rises[0]]
        if not before:
            raise MeasureError(f"no reference falling edge before {rises[0]:.4e} s")
        delays.append(rises[0] - before[-1])
    return delays


def read_model(lines, compared):
    """Model rise and fall instants in ps from the testbench's lines, for each compared vref."""
    found = {"rise_ps": {}, "fall_ps": {}}
    for line in lines:
        match = MODEL_LINE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)][float(match.group(2))] = float(match.group(3))
        except ValueError:
            raise MeasureError(f"model line '{line.strip()}' is not numeric") from None
    result = []
    for vref in compared:
        key = min(found["fall_ps"], key=lambda value: abs(value - vref), default=None)
        if key is None or abs(key - vref) > 5e-7 or key not in found["rise_ps"]:
            raise MeasureError(f"the model gave no edges at vref {vref:.6f} V")
        result.append((found["rise_ps"][key], found["fall_ps"][key]))
    return result


def worst_error(model, transistor):
    """Signed differences, model less transistor, and the largest absolute one."""
    if len(model) != len(transistor) or not model:
        raise MeasureError("model and transistor instants do not pair up")
    errors = [a - b for a, b in zip(model, transistor)]
    return errors, max(abs(error) for error in errors)


def write_parameters(path, core_ps, trim_ps, trim_to_ph_ps, slope, table):
    lines = [f"core_ps {lane} {value:.4f}" for lane, value in enumerate(core_ps)]
    lines += [f"trim_ps {lane} {CODE} {trim_ps:.4f}" for lane in range(LANES)]
    lines += [f"offset_ps {lane} 0.0" for lane in range(LANES)]
    lines.append(f"trim_to_ph_ps {trim_to_ph_ps:.4f}")
    lines.append(f"slope_v_per_ns {slope * 1e-9:.6f}")
    lines += [f"t_d_ps {vref:.6f} {delay * 1e12:.4f}" for vref, delay in table]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def volt_name(vref):
    return f"{vref:.3f}".replace(".", "v").rstrip("0")


class Bench:
    def __init__(self):
        self.env = signoff_environment()
        self.folder = pathlib.Path(self.env["dir"])
        self.supply = float(self.env["vdd"])
        self.runs = 0

    def simulate(self, title, body, vectors, names):
        deck = write_deck(self.folder, title, body)
        spice = Ngspice(deck, self.folder / f"{title}.ngspice.log")
        try:
            spice.keep(f"save {vectors}")
            spice.run()
            self.runs += 1
            spice.checked(f"wrdata {title}.txt {vectors}")
        except (SpiceError, OSError):
            spice.close()
            raise
        if spice.close() != 0:
            raise SpiceError(f"{title}: ngspice did not exit cleanly")
        return read_wrdata(self.folder / f"{title}.txt", names)

    def core_delays(self):
        bits = " ".join("vdd_m" if CODE >> bit & 1 else "0" for bit in range(5))
        phases = "\n".join(CORE_PHASE.format(lane=lane, bits=bits) for lane in range(LANES))
        # up to the lane's input, where the lane runs start
        names = ["ref_clk"] + [f"pl{lane}" for lane in range(LANES)]
        time, waves = self.simulate("model_core", CORE_BODY.format(root=ROOT, phases=phases),
                                    " ".join(f"v({name})" for name in names), names)
        return edge_delays(time, waves["ref_clk"], [waves[f"pl{lane}"] for lane in range(LANES)],
                           self.supply, CORE_FROM_NS * 1e-9)

    def trim_delay(self):
        codes = "\n".join(
            f"vc{bit} c{bit} 0 {self.supply if CODE >> bit & 1 else 0}\n"
            f"xb{bit} c{bit} 0 0 vddm vddm t{bit} sky130_fd_sc_hd__buf_2" for bit in range(5))
        time, waves = self.simulate("model_trim", TRIM_BODY.format(codes=codes), "v(in) v(out)", ["in", "out"])
        half = self.supply / 2
        start = crossings(time, waves["in"], half, rising=True)
        end = crossings(time, waves["out"], half, rising=True)
        if not start or not end or end[0] <= start[0]:
            raise MeasureError("the trim cell's output does not rise after its input")
        return end[0] - start[0]

    def locked_lane(self):
        first_step = PRESET_NS + LOCK_NS
        stop = first_step + (len(TABLE_VREF) - 1) * HOLD_NS + QUIET_NS
        if round(stop - QUIET_NS, 6) % PERIOD_NS:
            raise ModelError("the locked run must end just after a whole period")
        body = LOCK_BODY.format(preset=PRESET_NS, preset_end=PRESET_NS + EDGE_NS, root=ROOT, stop=stop,
                                vref=pwl_text(vref_steps(TABLE_VREF, first_step, HOLD_NS)))
        time, waves = self.simulate("model_table", body, LANE_VECTORS, LANE_WAVES)
        starts = [(first_step + (index - 1) * HOLD_NS) * 1e-9 for index in range(len(TABLE_VREF))]
        windows = [(start + SETTLE_NS * 1e-9, start + HOLD_NS * 1e-9) for start in starts]
        windows[0] = (starts[1] - (HOLD_NS - SETTLE_NS) * 1e-9, starts[1])
        points = held_pulses(time, waves, self.supply, windows)
        slope = ramp_slope(time, waves["ramp"], waves["latch"], self.supply, windows[0][0], stop * 1e-9)
        early = ramp_slope(time, waves["ramp"], waves["latch"], self.supply, windows[0][0], windows[0][1])
        # the hold line rings with the supply, so the next run starts from its mean over the last period
        hold = mean_over(time, waves["hold"], time[-1] - PERIOD_NS * 1e-9, time[-1])
        return points, slope, early, (hold, waves["threshold"][-1])

    def compared_lane(self, hold, threshold):
        stop = len(COMPARED_VREF) * HOLD_NS
        body = COMPARE_BODY.format(root=ROOT, hold=f"{hold:.6f}", threshold=f"{threshold:.6f}",
                                   supply=self.supply, stop=stop,
                                   vref=pwl_text(vref_steps(COMPARED_VREF, HOLD_NS, HOLD_NS)))
        time, waves = self.simulate("model_compare", body, LANE_VECTORS, LANE_WAVES)
        windows = [((index * HOLD_NS + SETTLE_NS) * 1e-9, (index + 1) * HOLD_NS * 1e-9)
                   for index in range(len(COMPARED_VREF))]
        points = held_pulses(time, waves, self.supply, windows)
        slope = ramp_slope(time, waves["ramp"], waves["latch"], self.supply, windows[0][0], stop * 1e-9)
        return points, slope


def simulate_model(folder, parameters, compared, codes=None):
    """Compile and run the model's testbench in folder; its output lines."""
    folder = pathlib.Path(folder)
    listing = folder / "model_vref.txt"
    listing.write_text("".join(f"{vref:.6f}\n" for vref in compared))
    binary = folder / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / name) for name in SOURCES)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(build.stdout)
    if build.returncode != 0:
        raise ModelError(f"iverilog exited with {build.returncode}: {build.stdout.strip()}")
    lanes = [f"+code{lane}={code}" for lane, code in enumerate(codes or [CODE] * LANES)]
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", f"+compare={listing}", *lanes],
                         cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "vvp.log").write_text(run.stdout)
    if run.returncode != 0 or re.search(r"^(ERROR|FATAL)", run.stdout, re.MULTILINE):
        raise ModelError(f"the model run failed (vvp exited with {run.returncode}, see {folder / 'vvp.log'})")
    return run.stdout.splitlines()


def run_model(folder, parameters, compared):
    """Rise and fall instants of ph0 in ps at each vref, from the reference falling edge."""
    return read_model(simulate_model(folder, parameters, compared), [round(vref, 6) for vref in compared])


def lane_rises(folder, parameters, codes):
    """Each lane's rising edge in ps from the reference falling edge that raised its p, at these codes."""
    found = {}
    for line in simulate_model(folder, parameters, [TABLE_VREF[2]], codes):
        fields = line.split()
        if len(fields) == 4 and fields[0] == "lane_rise_ps":
            try:
                found[int(fields[1])] = float(fields[3])
            except ValueError:
                raise MeasureError(f"model line '{line.strip()}' is not numeric") from None
    if sorted(found) != list(range(LANES)):
        raise MeasureError(f"the model gave rising edges for lanes {sorted(found)}")
    return [found[lane] for lane in range(LANES)]


def report(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def bench():
    runs = Bench()
    core = runs.core_delays()
    trim = runs.trim_delay()
    table_points, slope, early_slope, (hold, threshold) = runs.locked_lane()
    compared_points, compared_slope = runs.compared_lane(hold, threshold)

    trim_to_ph = statistics.fmean(point["set_to_rise"] for point in table_points)
    table = t_d_table(table_points, slope)
    parameters = runs.folder / "model_params.txt"
    write_parameters(parameters, [value * 1e12 for value in core], trim * 1e12, trim_to_ph * 1e12, slope, table)

    compared = [point["vref"] for point in compared_points]
    model = run_model(runs.folder, parameters, compared)
    transistor_falls = [(core[0] + point["p_to_fall"]) * 1e12 for point in compared_points]
    errors, worst = worst_error([fall for _, fall in model], transistor_falls)

    report("fall_error_ps", worst)
    for nominal, error in zip(COMPARED_VREF, errors):
        report(f"fall_error_{volt_name(nominal)}_ps", error)
    for nominal, point, (_, fall), measured in zip(COMPARED_VREF, compared_points, model, transistor_falls):
        report(f"vref_{volt_name(nominal)}_v", point["vref"], 5)
        report(f"model_fall_{volt_name(nominal)}_ps", fall)
        report(f"lane_fall_{volt_name(nominal)}_ps", measured)
    report("slope_v_per_ns", slope * 1e-9, 5)
    report("slope_first_hold_v_per_ns", early_slope * 1e-9, 5)
    report("slope_compared_v_per_ns", compared_slope * 1e-9, 5)
    for nominal, (vref, delay) in zip(TABLE_VREF, table):
        report(f"t_d_{int(round(nominal * 1000))}mv_ps", delay * 1e12, 2)
        report(f"table_vref_{int(round(nominal * 1000))}mv_v", vref, 5)
    for lane, value in enumerate(core):
        report(f"core_lane{lane}_ps", value * 1e12)
    report(f"trim_code{CODE}_ps", trim * 1e12)
    report("trim_to_ph_ps", trim_to_ph * 1e12)
    report("model_rise_ps", statistics.fmean(rise for rise, _ in model))
    report("lane_rise_ps", statistics.fmean(
        (core[0] + point["p_to_fall"] - point["high"]) * 1e12 for point in compared_points))
    times = os.times()
    print(f"note: {runs.runs} transients, {times.children_user + times.children_system:.0f} s of ngspice and Icarus CPU")


def main():
    try:
        bench()
    except (SpiceError, MeasureError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
