four phases from a ring seeded by the start-up sequencer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param sel0=0 sel1=0
.param code0=16 code1=16 code2=16 code3=16
.param vref_0=0.8 vref_1=0.8 vref_2=0.8 vref_3=0.8
.include spice/tubquadphase.spice
.include benches/macro_harness.spice
.include benches/controls_sequencer.spice
.model tqp_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tqp_sequencer.vvp"]

.tran 20p 74n
.control
set num_threads=1
save v(ph0) v(ph1) v(ph2) v(ph3) v(sup) v(clk100) v(ring_rst) v(seed_load) v(ready)
run
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3)
wrdata controls.txt v(clk100) v(ring_rst) v(seed_load) v(ready)
let supply = v(sup)[0]
echo "supply_v = $&supply"
.endc
.end
