import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "startup"
LIB = re.compile(r"^\.lib\s+(\S+)\s+(\w+)\s*$", re.M)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)


def library_section(path, section):
    """The body of one section of the kit's .lib file, with its includes made absolute."""
    text = pathlib.Path(os.path.expandvars(path)).read_text()
    match = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}", text, re.M | re.S)
    assert match, f"{path}: no section {section}"
    folder = pathlib.Path(os.path.expandvars(path)).parent
    return re.sub(r"^\.include (\S+)", lambda include: f".include {folder / include.group(1)}", match.group(1), flags=re.M)


def startup_figures(tmp_path, bias):
    """Run the startup bench with a stand-in for the bias block and return its figures."""
    deck = (ROOT / "benches" / "startup.sp").read_text()
    deck = deck.replace(".include build/netlist/tqp_bias.spice", f".include {CASES / bias}")
    deck = LIB.sub(lambda lib: library_section(lib.group(1), lib.group(2)), deck)
    (tmp_path / "startup.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_late_trim_line_reads_from_its_start(tmp_path):
    # on at 3.2 us, against 90% of the 1 us ramp at 0.9 us; the slower ramps pass 90% after it
    figures = startup_figures(tmp_path, "late_start.spice")
    assert figures["trim_settle_1us_us"] == pytest.approx(2.3, abs=0.03)
    assert figures["trim_settle_10us_us"] == 0
    assert figures["trim_settle_100us_us"] == 0
    assert figures["bias_settle_us"] == pytest.approx(2.3, abs=0.03)


def test_trim_current_that_follows_the_supply_is_settled(tmp_path):
    # the current goes as about the fifth power of the supply, so its raw value settles only in the last
    # 0.4 us of the 100 us ramp, and current over supply would read it late too
    figures = startup_figures(tmp_path, "follows_supply.spice")
    assert figures["trim_raw_settle_us"] > 9
    assert figures["trim_settle_10us_us"] == 0
    assert figures["trim_settle_100us_us"] == 0
    assert figures["trim_qs_100us_ua"] == pytest.approx(figures["trim_qs_1us_ua"])
    assert figures["bias_settle_us"] < 0.1


def test_constant_gm_line_is_judged_raw(tmp_path):
    # the 100 us ramp reaches 1.75 v 7.2 us after 90%, the 1 us ramp 0.07 us after
    figures = startup_figures(tmp_path, "constant_gm_late.spice")
    assert figures["trim_settle_100us_us"] == 0
    assert figures["settle_100us_us"] == pytest.approx(7.22, abs=0.05)
    assert figures["settle_1us_us"] < 0.15
    assert figures["bias_settle_us"] == pytest.approx(7.22, abs=0.05)


def test_reference_that_never_starts_fails(tmp_path):
    figures = startup_figures(tmp_path, "never_starts.spice")
    assert figures["trim_settle_1us_us"] > 120
    assert figures["bias_settle_us"] > 120


def test_missing_bias_netlist_fails(tmp_path):
    with pytest.raises(AssertionError):
        startup_figures(tmp_path, "no_such_bias.spice")
