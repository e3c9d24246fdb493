duty cycle against the reference voltage, servo locked
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* the servo is preset for the first 20 ns, as while the ring is held in reset
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 20.08n 0)
* reference swept slowly once the servo has locked
vref vref_src 0 pwl(0 0.25 150n 0.25 590n 1.35 600n 1.35)
.include benches/lane_harness.spice

.tran 20p 600n
.control
set num_threads=1
save v(ph) v(vref) v(xlane.xduty.ramp) v(xlane.q)
run
wrdata duty.txt v(ph) v(vref) v(xlane.xduty.ramp) v(xlane.q)
.endc
.end
