import os
import sys

from measure import MeasureError, crossings, read_wrdata, sample

STATES = ("0100", "1010", "1101", "0110", "1011", "0101", "0010", "1001")
LEGAL = ("0000", "1000", "1100", "1110", "1111", "0111", "0011", "0001")
NAMES = ("clks", "j0", "j1", "j2", "j3", "clk100")
# states are read this long before each clock edge, after the last one has settled
EARLY = 100e-12
REFERENCE = 1.25e-9
COUNTED = 16
LEAST_SPACING = 8
# two rises one reference cycle too close read 7 cycles, jitter of the first edges a few ps
SPACING_TOLERANCE = 0.5


def counter_states(time, waves, edges, supply):
    """Counter state before the first edge and after each edge, read before the next edge."""
    states = []
    for edge in edges:
        instant = edge - EARLY
        bits = ""
        for name in ("j0", "j1", "j2", "j3"):
            level = sample(time, waves[name], instant) / supply
            if 0.2 < level < 0.8:
                raise MeasureError(f"{name} is at {level * supply:.2f} V at {instant:.4e} s")
            bits += "1" if level > 0.5 else "0"
        states.append(bits)
    return states


def restart(path, start, supply):
    """Counter states and clk100 rises of one block restarted from state start."""
    time, waves = read_wrdata(path, NAMES)
    edges = crossings(time, waves["clks"], supply / 2, rising=True)
    if len(edges) < COUNTED + 2:
        raise MeasureError(f"{path}: {len(edges)} clock edges, {COUNTED + 2} needed")
    states = counter_states(time, waves, edges, supply)
    if states[0] != start:
        raise MeasureError(f"{path}: the counter starts in {states[0]}, not {start}")

    # a counter that never turns legal counts as legal after the last edge, so any rise fails
    legal_edge = next((index for index, state in enumerate(states) if state in LEGAL), len(states))

    # each rise belongs to the last clock edge before it, edges counted from 1
    rises = crossings(time, waves["clk100"], supply / 2, rising=True)
    rise_edges = [sum(1 for edge in edges if edge < rise) for rise in rises]
    # the edge into the legal state still acts on an illegal one, so clk100 stays low through it
    before_legal = edges[legal_edge] if legal_edge < len(edges) else time[-1]
    peak = max(value for instant, value in zip(time, waves["clk100"]) if instant <= before_legal)
    return {
        "states": states,
        "legal_edge": legal_edge,
        "rises": rises,
        "rise_edges": rise_edges,
        "peak_before_legal": peak,
    }


def judge(result, supply):
    """Counted rises, least spacing in reference cycles (None with fewer than two) and pass."""
    counted = sum(1 for edge in result["rise_edges"] if 1 <= edge <= COUNTED)
    spacings = [(later - earlier) / REFERENCE for earlier, later in zip(result["rises"], result["rises"][1:])]
    least = min(spacings) if spacings else None
    early = any(edge <= result["legal_edge"] for edge in result["rise_edges"])
    ok = (not early and result["peak_before_legal"] < supply / 2 and counted >= 1
          and least is not None and least >= LEAST_SPACING - SPACING_TOLERANCE)
    return counted, least, ok


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    passed, spacings = [], []
    for start in STATES:
        try:
            result = restart(os.path.join(folder, f"restart_{start}.txt"), start, supply)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        counted, least, ok = judge(result, supply)
        print(f"note: {start} counter " + " ".join(result["states"][:12]))
        print(f"note: {start} clk100 rises after edges " + " ".join(map(str, result["rise_edges"])))
        print(f"legal_edge_{start} = {result['legal_edge']}")
        print(f"rises_{start} = {counted}")
        if least is not None:
            spacings.append(least)
        passed.append(ok)
    if spacings:
        print(f"least_spacing_cycles = {min(spacings):.2f}")
    print(f"restart_ok = {int(all(passed) and len(spacings) == len(STATES))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
