"""Whole-macro transients with trim codes changed between runs, in one ngspice process."""

import os
import pathlib
import sys

from measure import MeasureError
from spice_pipe import ROOT, Ngspice, SpiceError, signoff_environment, write_deck

sys.path.insert(0, str(ROOT / "trim"))
import make_tables  # noqa: E402
import trim_codes  # noqa: E402
from stages import LANES, StageError  # noqa: E402

# the ring is seeded by 5 ns; its first period still differs from the steady state
# (by 45 ps at slow_cold), so edges are taken from the second
STOP_NS = 16.4
MEASURE_FROM_NS = 10.2
# a run ends once ph3 has risen in the measured period: after its earlier pulse has ended and
# above half of the highest supply
STOP_AFTER_NS = MEASURE_FROM_NS + 2.6
STOP_LEVEL = 1.2
# a 20 ps step moved edge figures by up to 0.43 ps against a 2 ps step and reltol 1e-5 (make accuracy)
STEP_PS = 10
RELTOL = 1e-4

# inner nodes of each lane's rising edge, from the core output to the phase
STAGE_NODES = {"p": "xdut.p{lane}", "set": "xdut.xlane{lane}.set", "q": "xdut.xlane{lane}.q"}
# a lane takes well under this from p to ph, and p pulses once per 5 ns
LANE_LOOKBACK = 2.5e-9

BODY = """
.param t_rst=1.5n t_load=2n sel0=0 sel1=0
.param code0=16 code1=16 code2=16 code3=16
.param vref_0=0.8 vref_1=0.8 vref_2=0.8 vref_3=0.8
.include {top}
.include {root}/benches/macro_harness.spice
.include {root}/benches/controls_pwl.spice
{extra}
.options reltol={reltol}
.tran {step}p {stop}n
"""


class Macro:
    def __init__(self, title, stop_ns=STOP_NS, top=ROOT / "spice" / "tubquadphase.spice", extra="", until_edges=True):
        self.env = signoff_environment()
        # tstep_ps and reltol parameters (signoff sim --at tstep_ps=2) override the defaults
        step_ps = float(os.environ.get("SIGNOFF_TSTEP_PS", STEP_PS))
        reltol = float(os.environ.get("SIGNOFF_RELTOL", RELTOL))
        self.folder = pathlib.Path(self.env["dir"])
        deck = write_deck(self.folder, title, BODY.format(root=ROOT, top=top, extra=extra, step=step_ps, stop=stop_ns,
                                                       reltol=reltol))
        self.spice = Ngspice(deck, self.folder / f"{title}.ngspice.log")
        self.spice.keep("save v(ph0) v(ph1) v(ph2) v(ph3)")
        self.until_edges = until_edges
        if until_edges:
            self.spice.keep(f"stop when time > {STOP_AFTER_NS}n when v(ph3) > {STOP_LEVEL}")
        self.vdd = float(self.env["vdd"])
        self.runs = 0

    def table(self, vdd=None, temp=None):
        """The corner's delay-versus-code table at its own condition, or at the one given."""
        return trim_codes.read_table(make_tables.table_path(self.env["corner"], vdd, temp))

    def probe_stages(self):
        """Save the inner nodes that stage_edges measures; call before the first transient."""
        nodes = [node.format(lane=lane) for node in STAGE_NODES.values() for lane in range(LANES)]
        self.spice.keep("save " + " ".join(f"v({node})" for node in nodes))

    def edges(self, codes, vdd=None, temp=None):
        """Rising edges of the four phases in ps, from one transient with these codes."""
        supply = vdd or self.vdd
        changes = [f"alterparam code{lane}={code}" for lane, code in enumerate(codes)]
        changes.append(f"alterparam vdd={supply}")
        options = [f"option temp={temp}"] if temp is not None else []
        self.transient(changes, options)

        half = supply / 2
        start = MEASURE_FROM_NS * 1e-9
        first = self.spice.values(f"meas tran edge0 when v(ph0)={half} rise=1 from={start}")
        if "edge0" not in first:
            raise SpiceError(f"no rising edge of ph0 after {MEASURE_FROM_NS} ns")
        origin = first["edge0"]
        commands = [f"meas tran edge{lane} when v(ph{lane})={half} rise=1 from={origin + 0.5e-9}"
                    for lane in (1, 2, 3)]
        found = self.spice.values(*commands)
        missing = [f"ph{lane}" for lane in (1, 2, 3) if f"edge{lane}" not in found]
        if missing:
            raise SpiceError(f"no rising edge of {', '.join(missing)} in the period after {origin:.4e} s")
        edges = {"ph0": origin * 1e12}
        edges.update({f"ph{lane}": found[f"edge{lane}"] * 1e12 for lane in (1, 2, 3)})
        return edges

    def transient(self, changes=(), options=()):
        self.spice.run(changes, options, stopped=self.until_edges)
        self.runs += 1

    def stage_edges(self, edges, vdd=None):
        """Rising edges of p, set and q in the lane periods of the last transient's phase edges."""
        half = (vdd or self.vdd) / 2
        found = {}
        starts = {lane: edges[f"ph{lane}"] * 1e-12 - LANE_LOOKBACK for lane in range(LANES)}
        for name, node in STAGE_NODES.items():
            commands = [f"meas tran {name}{lane} when v({node.format(lane=lane)})={half} rise=1 "
                        f"from={starts[lane]:.6e}" for lane in range(LANES)]
            values = self.spice.values(*commands)
            for lane in range(LANES):
                if f"{name}{lane}" not in values:
                    raise SpiceError(f"no rising edge of {node.format(lane=lane)} before ph{lane}")
                found[f"{name}{lane}"] = values[f"{name}{lane}"] * 1e12
                starts[lane] = values[f"{name}{lane}"]
        return found

    def trim(self, table, start=(16, 16, 16, 16), refinements=2, first=None, **conditions):
        """Codes from one measurement (or the first edges given, measured at start), then
        refinements of one code, each after a re-measurement; returns the first edges,
        the codes and the last edges."""
        if first is None:
            first = self.edges(start, **conditions)
        codes = trim_codes.solve(table, first, list(start))
        edges = self.edges(codes, **conditions)
        for _ in range(refinements):
            refined = trim_codes.refine(table, edges, codes)
            if refined == codes:
                break
            codes = refined
            edges = self.edges(codes, **conditions)
        return first, codes, edges

    def close(self):
        if self.spice.close() != 0:
            raise OSError("ngspice did not exit cleanly")


def skew_ps(edges):
    return trim_codes.worst_skew(trim_codes.lane_errors(edges))


def report(name, value):
    print(f"{name} = {value:.4f}")


def main(body):
    """Run a bench body, turning any failure into a non-zero exit."""
    try:
        body()
    except (SpiceError, MeasureError, trim_codes.TrimError, StageError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def cpu_note(macro):
    times = os.times()
    print(f"note: {macro.runs} transients, {times.children_user + times.children_system:.0f} s of ngspice CPU")
