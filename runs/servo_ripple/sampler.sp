sampling flop of the servo, fed a comparator edge at a held instant
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
* edge instant against p2 in each block of cycles: early, held, late, held
.param early=-40p late=50p held=-10p offset=-161.8p

vio vio 0 {vdd}
vsup vdd 0 {vdd}
vp2 p2_src 0 pulse(0 {vdd} 3n 80p 80p 545p 5n)
xt2 p2_src 0 0 vio vio pt2 sky130_fd_sc_hd__buf_2

* falling edge of 300 ps into an inverter gives a comparator-like rising edge on cmp
bedge pre 0 v = {vdd} * (1 - max(0, min(1, (time - 0.5n - 5n * floor((time - 0.5n) / 5n) - 2.5n - offset
+ - (floor((time - 0.5n) / 5n) < 15 ? early : floor((time - 0.5n) / 5n) < 40 ? held
+ : floor((time - 0.5n) / 5n) < 55 ? late : held)) / 300p)))
rpre pre pre_r 1k
xa pre_r cmp vdd 0 tqp_inv

* loads as in the servo
ccmp cmp 0 6.5f
xsample pt2 cmp dec decb vdd 0 tqp_tspc
cdec dec 0 5f
xload1 dec load1 vdd 0 tqp_inv
xload2 dec load2 vdd 0 tqp_inv

.tran 10p 400n
.control
set num_threads=1
save v(pt2) v(cmp) v(dec) v(xsample.z)
run
linearize v(pt2) v(cmp) v(dec) v(xsample.z)
wrdata sampler.txt v(pt2) v(cmp) v(dec) v(xsample.z)
.endc
.end
