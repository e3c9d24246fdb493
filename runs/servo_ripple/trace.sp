slope servo from the low rail with its decision nodes saved
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
vrst rst_src 0 0
vref vref_src 0 1.3
.include benches/lane_harness.spice

.ic v(vslope)=0
.options reltol=1e-4
.tran 100p 1.2u
.control
set num_threads=1
save v(xservo.ramp) v(xlane.xduty.ramp) v(xservo.cmp) v(xservo.dec) v(pt2) v(vslope)
run
wrdata trace.txt v(xservo.ramp) v(xlane.xduty.ramp) v(xservo.cmp) v(xservo.dec) v(pt2) v(vslope)
.endc
.end
