slope servo locking from either rail
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vstart=0
* locks from a rail, not from the preset
vrst rst_src 0 0
* the top of the duty range, so the lane ramp runs through the whole slope window
vref vref_src 0 1.3
.include benches/lane_harness.spice

.ic v(vslope)={vstart}
* a 50 ps step limit keeps every ramp start within 0.3 mV of its neighbours; without it the
* ramps start up to 10 ps early in runs of a few cycles, which reads as 0.2% of slope
* and costs more time at a tighter reltol than the step limit does
.tran 100p 0.6u 0 50p
.control
set num_threads=1
save v(xservo.ramp) v(xlane.xduty.ramp) v(sup)
run
let top = v(sup)[0]
alterparam vstart=$&top
linearize v(xservo.ramp) v(xlane.xduty.ramp)
wrdata servo_low.txt v(xservo.ramp) v(xlane.xduty.ramp)
reset
* the loop locks within 0.4 us from either rail, so 120 cycles a rail leave the
* 20 measured cycles well after lock
tran 100p 0.6u 0 50p
linearize v(xservo.ramp) v(xlane.xduty.ramp)
wrdata servo_high.txt v(xservo.ramp) v(xlane.xduty.ramp)
.endc
.end
