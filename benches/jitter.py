import math
import pathlib
import sys

from macro_trim import Macro, main, report
from measure import MeasureError, read_wrdata
from noise_charge import edge_window, read_spectrum, timing_error
from spice_pipe import Ngspice, SpiceError, write_deck

# stages of ph0's rising edge: name, node in the whole macro, its edge, and the
# one-stage circuit that holds it at half supply with its input at the final level
STAGES = [
    ("refbuf_ref_n", "xdut.xcore.xbuffer.ref_n", "rise",
     "xs{n} 0 ck{n} clkb{n} cks{n} vdd 0 tqp_refbuf", "xs{n}.ref_n", []),
    ("refbuf_ref_p", "xdut.xcore.xbuffer.ref_p", "fall",
     "xs{n} 0 ck{n} clkb{n} cks{n} vdd 0 tqp_refbuf", "xs{n}.ref_p", []),
    ("refbuf_clkb", "xdut.xcore.clkb", "rise",
     "xs{n} 0 ck{n} clkb{n} cks{n} vdd 0 tqp_refbuf", "clkb{n}", []),
    ("retime_nand", "xdut.xcore.xretime0.nand", "fall",
     "xs{n} vdd vdd p{n} vdd 0 tqp_retime", "xs{n}.nand", []),
    ("retime_p", "xdut.p0", "rise",
     "xs{n} vdd vdd p{n} vdd 0 tqp_retime", "p{n}", []),
    ("trim_starved", "xdut.xlane0.xtrim.x", "fall",
     "xs{n} vdd 0 0 0 0 vdd vbtrim set{n} vdd 0 tqp_trim", "xs{n}.x", []),
    ("trim_restore", "xdut.xlane0.set", "rise",
     "xs{n} vdd 0 0 0 0 vdd vbtrim set{n} vdd 0 tqp_trim", "set{n}", []),
    ("latch_set", "xdut.xlane0.xduty.xlatch.sb", "fall",
     "xs{n} vdd 0 q{n} qb{n} vdd 0 tqp_srlatch", "xs{n}.sb", [("xs{n}.setdb", "vdd")]),
    ("latch_q", "xdut.xlane0.q", "rise",
     "xs{n} vdd 0 q{n} qb{n} vdd 0 tqp_srlatch", "q{n}", [("xs{n}.sb", "0")]),
    ("driver_mid", "xdut.xlane0.xdriver.mid", "fall",
     "xs{n} vdd ph{n} vdd 0 tqp_driver", "xs{n}.mid", []),
    ("driver_ph", "ph0", "rise",
     "xs{n} vdd ph{n} vdd 0 tqp_driver", "ph{n}", []),
]

# every stage's edge falls within this time before ph0 rises, and 800 MHz nodes cross
# each way only once in it
LOOKBACK = 1.0e-9


def core_node(node, netlist):
    """An extracted core is flat, so its inner nodes lose a level: xbuffer.ref_n becomes xbuffer_ref_n."""
    prefix = "xdut.xcore."
    if node.startswith(prefix) and "xbuffer_ref_n" in netlist:
        return prefix + node[len(prefix):].replace(".", "_")
    return node


def windows(macro):
    """Time each node takes from its rail to half supply on the edge that makes ph0 rise."""
    netlist = pathlib.Path(macro.env["netlist"]).read_text()
    nodes = {stage[0]: core_node(stage[1], netlist) for stage in STAGES}
    macro.spice.keep("save " + " ".join(f"v({node})" for node in nodes.values()))
    edges = macro.edges((16, 16, 16, 16))
    target = edges["ph0"] * 1e-12

    waves = pathlib.Path(macro.env["dir"]) / "jitter_stages.txt"
    macro.spice.checked(f"wrdata {waves} " + " ".join(f"v({node})" for node in nodes.values()))
    time, values = read_wrdata(waves, list(nodes))
    result = {}
    for name, _, direction, *_ in STAGES:
        try:
            result[name] = edge_window(time, values[name], macro.vdd, direction == "rise",
                                       target - LOOKBACK, target + 50e-12)
        except MeasureError as error:
            raise SpiceError(f"{nodes[name]}: {error}") from None
    return result


def noise_deck(folder):
    lines = ["vdd vdd 0 {vdd}", "vin in 0 dc 0 ac 1", "rin in 0 1k", "xbias vbn vbp vbtrim vdd 0 tqp_bias"]
    for index, (_, _, _, circuit, held, forced) in enumerate(STAGES):
        lines.append(circuit.format(n=index))
        for node, value in forced:
            lines.append(f"vforce{index}_{node.split('.')[-1]} {node.format(n=index)} 0 {value}")
        lines.append(f"vhold{index} {held.format(n=index)} 0 {{vdd/2}}")
        lines.append(f"hsense{index} sense{index} 0 vhold{index} 1")
    lines.append(".op")
    return write_deck(folder, "jitter_noise", "\n".join(lines))


def bench():
    macro = Macro("jitter_edges")
    window = windows(macro)
    macro.close()

    folder = pathlib.Path(macro.env["dir"])
    spice = Ngspice(noise_deck(folder), folder / "jitter_noise.ngspice.log")
    spice.run()
    currents = spice.values(*[f"let hold{index} = abs(i(vhold{index}))" for index in range(len(STAGES))],
                            *[f"print hold{index}" for index in range(len(STAGES))])
    total = 0.0
    for index, (name, *_) in enumerate(STAGES):
        spectrum = folder / f"noise_{name}.txt"
        # each noise analysis adds a spectrum plot and a total plot
        spice.checked(f"noise v(sense{index}) vin dec 20 10k 10G", f"setplot noise{2 * index + 1}",
                      f"wrdata {spectrum} onoise_spectrum")
        frequencies, density = read_spectrum(spectrum)
        error = timing_error(frequencies, density, window[name], currents[f"hold{index}"])
        total += error * error
        report(f"{name}_fs", error * 1e15)
        report(f"{name}_window_ps", window[name] * 1e12)
        report(f"{name}_current_ua", currents[f"hold{index}"] * 1e6)
    if spice.close() != 0:
        raise OSError("ngspice did not exit cleanly")
    report("rising_rms_fs", math.sqrt(total) * 1e15)
    print("note: rising_rms_fs is an estimate from .noise: each stage's noise charge over its edge "
          "window, divided by its edge current, summed in root-sum-square")


if __name__ == "__main__":
    sys.exit(main(bench))
