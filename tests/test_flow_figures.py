import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
FLOW = ROOT / "flow" / "flow.tcl"


def figures(timing, route):
    """Run the flow script's reader on two logs; a Tcl error comes back as None."""
    script = (f"source {{{FLOW}}}\n"
              f"if {{[catch {{figures [slurp {{{CASES / timing}}}] [slurp {{{CASES / route}}}]}} found]}} {{\n"
              f"    puts stderr $found\n    exit 3\n}}\n"
              f"puts $found\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode == 3:
        return None
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    return dict(zip(words[::2], words[1::2]))


def test_known_figures():
    found = figures("timing.log", "route.log")
    assert found["setup_slack_ns"] == "1.2345"
    assert found["hold_slack_ns"] == "0.0678"
    assert found["drc"] == "3"
    assert found["antenna"] == "2"
    assert found["route_violations"] == "5"


@pytest.mark.parametrize("timing", ["timing_no_hold.log", "timing_unconstrained.log", "timing_twice.log"])
def test_bad_timing_fails(timing):
    assert figures(timing, "route.log") is None


def test_unfinished_route_fails():
    assert figures("timing.log", "route_unfinished.log") is None


def test_missing_log_fails():
    assert figures("timing.log", "absent.log") is None
