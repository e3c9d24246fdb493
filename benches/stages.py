"""Each stage's share of the lane-to-lane error of the rising edges."""

import math

PERIOD_PS = 5000.0
LANES = 4

# a stage runs from the edge of one node to that of the next, in each lane
STAGES = (("core", None, "p"), ("trim", "p", "set"), ("latch", "set", "q"), ("driver", "q", "ph"))
NODES = tuple(end for _, _, end in STAGES)


class StageError(Exception):
    pass


def stage_errors(edges, period=PERIOD_PS):
    """Per stage, each lane's delay less lane 0's, in ps; the core's is the spacing error of p.

    edges maps node and lane (p0, set0, q0, ph0, p1, ...) to its rising edge in ps.
    The four stages of a lane add up to that lane's error at ph.
    """
    missing = [f"{node}{lane}" for node in NODES for lane in range(LANES) if f"{node}{lane}" not in edges]
    if missing:
        raise StageError(f"no edge for {', '.join(missing)}")
    if not all(math.isfinite(value) for value in edges.values()):
        raise StageError("an edge is not finite")

    errors = {}
    for name, start, end in STAGES:
        if start is None:
            delays = [edges[f"{end}{lane}"] - lane * period / LANES for lane in range(LANES)]
        else:
            delays = [edges[f"{end}{lane}"] - edges[f"{start}{lane}"] for lane in range(LANES)]
        for lane in range(LANES):
            if start is not None and delays[lane] <= 0:
                raise StageError(f"{end}{lane} rises before {start}{lane}")
        errors[name] = [delay - delays[0] for delay in delays]
    return errors


def spread(values):
    return max(values) - min(values)
