import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402
from spice_pipe import SpiceError  # noqa: E402

TOP = """.include spice/tqp_core.spice

.subckt top a b vdd vss
xbias nb vdd vss bias
* a continued instance whose supply is on its second line
xcore a nb
+ q vdd vss core
xlane0 q b vdd vss lane
xdecap vdd vss decap
cwire q vss 2f
.ends

.subckt other x vdd vss
xcore x vdd vss core
.ends
"""
GROUPS = (("core", r"xcore"), ("bias", r"xbias"), ("lane0", r"xlane0"), ("decap", r"xdecap"))


def test_each_group_gets_its_own_supply_and_meter():
    text, groups = power.split_supply(TOP, top="top", groups=GROUPS)
    assert groups == ["bias", "core", "lane0", "decap"]
    lines = text.split("\n")
    assert "xbias nb vdd_bias vss bias" in lines
    assert "+ q vdd_core vss core" in lines
    assert "xlane0 q b vdd_lane0 vss lane" in lines
    assert "vmeter_core vdd vdd_core 0" in lines
    # nodes that only contain the supply's name, and other subcircuits, are left alone
    assert "cwire q vss 2f" in lines
    assert "xcore x vdd vss core" in lines
    assert lines.index("vmeter_decap vdd vdd_decap 0") < lines.index(".ends")


def test_an_unmetered_instance_on_the_supply_fails():
    with pytest.raises(SpiceError, match="xlane0"):
        power.split_supply(TOP, top="top", groups=GROUPS[:2] + GROUPS[3:])


def test_a_missing_top_level_fails():
    with pytest.raises(SpiceError, match="no subcircuit"):
        power.split_supply(TOP, top="tubquadphase", groups=GROUPS)


def test_the_macro_top_level_is_metered_whole():
    text, groups = power.split_supply((ROOT / "spice" / "tubquadphase.spice").read_text())
    assert set(groups) == {label for label, _ in power.GROUPS}
    body = text[text.index(".subckt tubquadphase"):]
    instances = [line for line in body.split("\n") if line.startswith("x")]
    assert instances and not any(" vdd " in f"{line} " for line in instances)
