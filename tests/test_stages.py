import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stages  # noqa: E402


def lane_edges(core, trim, latch, driver):
    """Edges of lanes whose stages take the given extra delays, in ps."""
    edges = {}
    for lane in range(4):
        p = 1000.0 + lane * 1250.0 + core[lane]
        edges[f"p{lane}"] = p
        edges[f"set{lane}"] = p + 130.0 + trim[lane]
        edges[f"q{lane}"] = edges[f"set{lane}"] + 90.0 + latch[lane]
        edges[f"ph{lane}"] = edges[f"q{lane}"] + 110.0 + driver[lane]
    return edges


def test_each_stage_gets_its_own_offset():
    errors = stages.stage_errors(lane_edges([0, 1, 0, 0], [0, 0, -2, 0], [0, 0, 0, 3], [0, 0.5, 0, 0]))
    assert errors["core"] == pytest.approx([0, 1, 0, 0])
    assert errors["trim"] == pytest.approx([0, 0, -2, 0])
    assert errors["latch"] == pytest.approx([0, 0, 0, 3])
    assert errors["driver"] == pytest.approx([0, 0.5, 0, 0])


def test_offsets_are_relative_to_lane_zero_and_add_up_to_the_phase():
    edges = lane_edges([2, 0, 0, 0], [0.5, 0, 0, 1], [0, 0, 0, 0], [0, -1, 0, 0])
    errors = stages.stage_errors(edges)
    assert errors["core"] == pytest.approx([0, -2, -2, -2])
    assert errors["trim"] == pytest.approx([0, -0.5, -0.5, 0.5])
    for lane in range(4):
        at_phase = edges[f"ph{lane}"] - edges["ph0"] - lane * 1250.0
        assert sum(values[lane] for values in errors.values()) == pytest.approx(at_phase)


def test_spread_in_either_order():
    assert stages.spread([0, 3, -1, 2]) == 4
    assert stages.spread([2, -1, 3, 0]) == 4


def test_missing_edge_fails():
    edges = lane_edges([0] * 4, [0] * 4, [0] * 4, [0] * 4)
    del edges["q2"]
    with pytest.raises(stages.StageError, match="q2"):
        stages.stage_errors(edges)


def test_swapped_nodes_fail():
    edges = lane_edges([0] * 4, [0] * 4, [0] * 4, [0] * 4)
    edges["set1"], edges["q1"] = edges["q1"], edges["set1"]
    with pytest.raises(stages.StageError, match="before"):
        stages.stage_errors(edges)


def test_garbled_edge_fails():
    edges = lane_edges([0] * 4, [0] * 4, [0] * 4, [0] * 4)
    edges["ph3"] = float("nan")
    with pytest.raises(stages.StageError, match="finite"):
        stages.stage_errors(edges)
