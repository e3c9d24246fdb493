seed load and ring reset one reference cycle apart
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param t_rst=3.25n t_load=2n sel0=0 sel1=0
.param code0=16 code1=16 code2=16 code3=16
.param vref_0=0.8 vref_1=0.8 vref_2=0.8 vref_3=0.8
.include spice/tubquadphase.spice
.include benches/macro_harness.spice
.include benches/controls_pwl.spice

.tran 20p 19n
.control
set num_threads=1
save v(ph0) v(ph1) v(ph2) v(ph3)
run
wrdata reset_late.txt v(ph0) v(ph1) v(ph2) v(ph3)
alterparam t_rst=2n
alterparam t_load=3.25n
* a reset drops the saved vectors, so they are saved again
reset
save v(ph0) v(ph1) v(ph2) v(ph3)
run
wrdata reset_early.txt v(ph0) v(ph1) v(ph2) v(ph3)
.endc
.end
