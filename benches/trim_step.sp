trim cell delay against code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include build/netlist/tqp_trim.spice
.include build/netlist/tqp_bias.spice
.include build/netlist/tqp_srlatch.spice
.include build/netlist/tqp_decap.spice
.param b0=0 b1=0 b2=0 b3=0 b4=0

vsup sup 0 {vdd}
rsup sup vdd 1
lsup vdd vdd_l 1n
* supply node after 1 ohm and 1 nH
vmeas vdd_l vddm 0
xdecap vddm 0 tqp_decap

xbias vbn vbp vbtrim vddm 0 tqp_bias
* the other three lanes' trim cells on the line, idle
xidle1 0 0 0 0 0 vddm vbtrim idle1 vddm 0 tqp_trim
xidle2 0 0 0 0 0 vddm vbtrim idle2 vddm 0 tqp_trim
xidle3 0 0 0 0 0 vddm vbtrim idle3 vddm 0 tqp_trim

vsrc src 0 pulse(0 {vdd} 0.5n 80p 80p 545p 5n)
xdrive src 0 0 vddm vddm in0 sky130_fd_sc_hd__clkbuf_4
* 80 um of wire from the core
rwire in0 in 45
cwire in 0 14f

vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
xb0 c0 0 0 vddm vddm t0 sky130_fd_sc_hd__buf_2
xb1 c1 0 0 vddm vddm t1 sky130_fd_sc_hd__buf_2
xb2 c2 0 0 vddm vddm t2 sky130_fd_sc_hd__buf_2
xb3 c3 0 0 vddm vddm t3 sky130_fd_sc_hd__buf_2
xb4 c4 0 0 vddm vddm t4 sky130_fd_sc_hd__buf_2

xtrim in t0 t1 t2 t3 t4 vbtrim out vddm 0 tqp_trim
* the lane's latch is the load
xlatch out 0 q qb vddm 0 tqp_srlatch

* reltol 1e-4 moved a table point by 0.21 ps against 1e-5, at no saving of time (make accuracy)
.param reltol=1e-5
.options reltol={reltol}
.tran 2p 1.5n
.control
set num_threads=1
let delays = vector(32)
let code = 0
while code < 32
  let rest = code
  let bit = rest - 2 * floor(rest / 2)
  alterparam b0 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b1 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b2 = $&bit
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  alterparam b3 = $&bit
  let rest = floor(rest / 2)
  alterparam b4 = $&rest
  reset
  run
  let half = v(sup)[0] / 2
  meas tran tdel trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
  let delays[code] = tdel * 1e12
  let code = code + 1
end
let steps = abs(delays[1,31] - delays[0,30])
let max_step_ps = maximum(steps)
let range_ps = delays[0] - delays[31]
echo "max_step_ps = $&max_step_ps"
echo "range_ps = $&range_ps"
let code = 0
while code < 32
  let value = delays[code]
  echo "delay_code$&code = $&value"
  let code = code + 1
end
.endc
.end
