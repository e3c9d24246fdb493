trim cell delay against code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include build/netlist/tqp_trim.spice
.include build/netlist/tqp_bias.spice
.include build/netlist/tqp_srlatch.spice
.include build/netlist/tqp_decap.spice
.include build/netlist/tqp_retime.spice
.include build/netlist/tqp_inv.spice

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

* the core's retime gate drives the cell, with its token held high, as in the lane
vsrc src 0 pulse(0 {vdd} 0.3n 80p 80p 545p 5n)
xdrive src 0 0 vddm vddm clkb sky130_fd_sc_hd__clkbuf_4
xretime vddm clkb in vddm 0 tqp_retime
* servo tap pair and 80 um of wire from the core
xtapa in inb vddm 0 tqp_inv
xtapb inb int vddm 0 tqp_inv
cint int 0 11f
cwire in 0 14f

vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
xb0 c0 0 0 vddm vddm t0 sky130_fd_sc_hd__buf_2
xb1 c1 0 0 vddm vddm t1 sky130_fd_sc_hd__buf_2
xb2 c2 0 0 vddm vddm t2 sky130_fd_sc_hd__buf_2
xb3 c3 0 0 vddm vddm t3 sky130_fd_sc_hd__buf_2
xb4 c4 0 0 vddm vddm t4 sky130_fd_sc_hd__buf_2

xtrim in t0 t1 t2 t3 t4 vbtrim out vddm 0 tqp_trim
* the lane's latch is the load
* Its reset is held through the operating point and released before the edge, as the comparator
* leaves it in the lane; with the reset tied low the latch settled set at some codes and read late.
vreset resetsrc 0 pwl(0 {vdd} 0.05n {vdd} 0.13n 0)
xreset resetsrc 0 0 vddm vddm rst sky130_fd_sc_hd__buf_2
* 15 um of wire from the comparator
crst rst 0 4.25f
xlatch out rst q qb vddm 0 tqp_srlatch
* 10 um of wire to the latch
cset out 0 3.5f

* reltol 1e-4 moved a table point by 0.21 ps against 1e-5, at no saving of time (make accuracy)
.param reltol=1e-5
.options reltol={reltol}
.control
set num_threads=1
save v(sup) v(in) v(out) v(q)

* Codes go onto the bit sources by alter, which keeps the parsed circuit. Each code's run ends
* 50 ps after the last code's output edge, since the delay falls with the code; code 0 runs to 1.3 ns.
let supply = @vsup[dc]
let delays = vector(32)
let stop = 1.3e-9
let code = 0
while code < 32
  let rest = code
  foreach source vc0 vc1 vc2 vc3 vc4
    let level = (rest - 2 * floor(rest / 2)) * supply
    alter $source dc = $&level
    let rest = floor(rest / 2)
  end
  tran 2p $&stop
  let half = v(sup)[0] / 2
  meas tran tin when v(in)=$&half rise=1
  meas tran tout when v(out)=$&half rise=1
  meas tran qlevel find v(q) at=$&tin
  if qlevel > half
    echo "error: latch not reset at the input edge, code $&code"
  end
  let delays[code] = (tout - tin) * 1e12
  let stop = tout + 50e-12
  destroy $curplot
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
