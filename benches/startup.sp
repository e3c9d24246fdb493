tqp_bias start-up from supply ramps of 1 us, 10 us and 100 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include build/netlist/tqp_bias.spice

.subckt ramp_rig supply
rsup supply sl 1
lsup sl vl 1n
xbias vbn vbp vbtrim vl 0 tqp_bias

* five comparators' tails
vtailn tailn 0 0.4
etailp tailq 0 vl 0 1
vtailp tailq tailp 0.6
xtailn1 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn2 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn3 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn4 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn5 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn6 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn7 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn8 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn9 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn10 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn11 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn12 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn13 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn14 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn15 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn16 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn17 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn18 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn19 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailn20 tailn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xtailp1 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp2 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp3 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp4 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp5 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp6 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp7 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp8 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp9 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp10 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp11 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp12 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp13 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp14 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp15 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp16 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp17 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp18 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp19 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xtailp20 tailp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* four trim cells, each lumped to its 43 um2 of gate on vbtrim, drains held by an ideal source
vtrimd trimd 0 0.5
xtrim1 trimd vbtrim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=21.5 nf=1 ad=6.235 as=6.235 pd=43.58 ps=43.58 nrd=0.0135 nrs=0.0135
xtrim2 trimd vbtrim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=21.5 nf=1 ad=6.235 as=6.235 pd=43.58 ps=43.58 nrd=0.0135 nrs=0.0135
xtrim3 trimd vbtrim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=21.5 nf=1 ad=6.235 as=6.235 pd=43.58 ps=43.58 nrd=0.0135 nrs=0.0135
xtrim4 trimd vbtrim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=21.5 nf=1 ad=6.235 as=6.235 pd=43.58 ps=43.58 nrd=0.0135 nrs=0.0135

* reading devices
vreadn readn 0 0.9
xreadn readn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
ereadp readq 0 vl 0 1
vreadp readq readp 0.9
xreadp readp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vreadt readt 0 0.5
xreadt readt vbtrim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
.ends

vramp1 supply1 0 pwl(0 0 1u {vdd})
vramp10 supply10 0 pwl(0 0 10u {vdd})
vramp100 supply100 0 pwl(0 0 100u {vdd})
x1 supply1 ramp_rig
x10 supply10 ramp_rig
x100 supply100 ramp_rig

.control
tran 20n 130u uic
set tranplot = $curplot

* settling after the supply passes 90%
* The constant-gm currents are judged against their final values. The v/r current follows the
* supply by design, so it is judged against its quasi-static value at the supply of each instant,
* from a dc sweep of the same rig down to 84% of the supply, interpolated at the transient's vl.
* For a current proportional to vdd this is the reading of current over supply, and a reference
* that has not started stays away from its dc value and never settles.
let worst = 0
let worst_raw = 0
foreach ramp 1 10 100
  setplot $tranplot
  let vfull = v(supply{$ramp})[length(v(supply{$ramp})) - 1]
  let vlow = 0.84 * vfull
  let vstep = 0.02 * vfull
  dc vramp{$ramp} $&vfull $&vlow -$&vstep
  set dcplot = $curplot
  let xs = v(x{$ramp}.vl)
  let ys = -i(v.x{$ramp}.vreadt)
  setplot $tranplot
  let points = length({$dcplot}.xs)

  let vl = v(x{$ramp}.vl)
  let vfinal = vl[length(vl) - 1]
  let t90 = vecmax((vl lt 0.9 * vfinal) * time)
  let in = i(v.x{$ramp}.vreadn)
  let ip = i(v.x{$ramp}.vreadp)
  let itrim = -i(v.x{$ramp}.vreadt)

  * quasi-static trim current, piecewise linear in the falling sweep; the top segment also takes any overshoot
  let iqs = 0 * vl
  let k = 0
  while k < points - 1
    let x0 = {$dcplot}.xs[k]
    let x1 = {$dcplot}.xs[k + 1]
    let y0 = {$dcplot}.ys[k]
    let y1 = {$dcplot}.ys[k + 1]
    let inside = (vl gt x1) * (vl le x0)
    if k = 0
      let inside = vl gt x1
    end
    let iqs = iqs + inside * (y0 + (y1 - y0) * (vl - x0) / (x1 - x0))
    let k = k + 1
  end

  * a point below the sweep, or under 0.5 ua, counts as unsettled
  let floor = 0.5e-6
  let off = (abs(itrim - iqs) gt 0.02 * abs(iqs)) + (iqs lt floor)
  let settle = vecmax((off gt 0) * time) - t90
  let trim_us = settle gt 0 ? settle * 1e6 : 0
  let late = vecmax((abs(in / in[length(in) - 1] - 1) gt 0.02) * time) - t90
  let settle = late gt settle ? late : settle
  let late = vecmax((abs(ip / ip[length(ip) - 1] - 1) gt 0.02) * time) - t90
  let settle = late gt settle ? late : settle
  let settle = settle gt 0 ? settle : 0
  let raw = vecmax((abs(itrim / itrim[length(itrim) - 1] - 1) gt 0.02) * time) - t90
  let raw = raw gt 0 ? raw : 0
  let settle_us = settle * 1e6
  let iqs_ua = {$dcplot}.ys[0] * 1e6
  echo "settle_{$ramp}us_us = $&settle_us"
  echo "trim_settle_{$ramp}us_us = $&trim_us"
  echo "trim_qs_{$ramp}us_ua = $&iqs_ua"
  let worst = settle gt worst ? settle : worst
  let worst_raw = raw gt worst_raw ? raw : worst_raw
end
let worst_us = worst * 1e6
let worst_raw_us = worst_raw * 1e6
echo "bias_settle_us = $&worst_us"
echo "trim_raw_settle_us = $&worst_raw_us"
.endc
.end
