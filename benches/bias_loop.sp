tqp_bias v/r reference loop by double injection, with trim kick-back
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include build/netlist/tqp_bias.spice

vsupply supply 0 {vdd}
rsup supply sl 1
lsup sl vl 1n
vmeter vl vbias 0
xbias vbn vbp vbtrim vbias 0 tqp_bias

* five comparators' tails
vtailn tailn 0 0.4
vtailp vl tailp 0.6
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

* four trim cells
* Each trim cell is lumped to its 43 um2 of gate on vbtrim. Ideal drain sources stand in for the trim cells' pull-downs. They hold 0.5 v
* for the operating point and loop, and pulse 0 to 0.5 v for 150 ps in the transient.
vtrimd1 trimd1 0 dc 0.5 pulse(0 0.5 0.2n 30p 30p 120p 5n)
xtrim1 trimd1 vbtrim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=21.5 nf=1 ad=6.235 as=6.235 pd=43.58 ps=43.58 nrd=0.0135 nrs=0.0135
vtrimd2 trimd2 0 dc 0.5 pulse(0 0.5 1.45n 30p 30p 120p 5n)
xtrim2 trimd2 vbtrim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=21.5 nf=1 ad=6.235 as=6.235 pd=43.58 ps=43.58 nrd=0.0135 nrs=0.0135
vtrimd3 trimd3 0 dc 0.5 pulse(0 0.5 2.7n 30p 30p 120p 5n)
xtrim3 trimd3 vbtrim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=21.5 nf=1 ad=6.235 as=6.235 pd=43.58 ps=43.58 nrd=0.0135 nrs=0.0135
vtrimd4 trimd4 0 dc 0.5 pulse(0 0.5 3.95n 30p 30p 120p 5n)
xtrim4 trimd4 vbtrim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=21.5 nf=1 ad=6.235 as=6.235 pd=43.58 ps=43.58 nrd=0.0135 nrs=0.0135

* reading devices
vreadn readn 0 0.9
xreadn readn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vreadp vl readp 0.9
xreadp readp vbp vl vl sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vreadt readt 0 0.5
xreadt readt vbtrim 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* loop break at the sense resistor, which carries no dc current
vinject xbias.vsense xbias.vres dc 0 ac 1
iinject 0 xbias.vsense dc 0 ac 0

.control
op
let ibn_ua = -i(vreadn) * 1e6
let ibp_ua = -i(vreadp) * 1e6
let itrim_ua = -i(vreadt) * 1e6
let bias_power_uw = i(vmeter) * v(vbias) * 1e6
let vr_offset_mv = (v(xbias.vres) - v(xbias.vtap)) * 1000
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "itrim_ua = $&itrim_ua"
echo "bias_power_uw = $&bias_power_uw"
echo "vr_offset_mv = $&vr_offset_mv"

* voltage injection, then current injection
ac dec 20 1 1g
let tv = -v(xbias.vres) / v(xbias.vsense)
set voltage_run = $curplot
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1 1g
let ti = i(vinject) / (1 - i(vinject))
let t = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let mag = abs(t)
let phase = 180 / pi * cph(t)
meas ac unity_gain_hz when mag=1 fall=1
meas ac phase_at_unity_deg find phase when mag=1 fall=1
let phase_margin_deg = 180 + phase_at_unity_deg
let unity_gain_mhz = unity_gain_hz / 1e6
let dc_loop_gain_db = db(mag[0])
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "dc_loop_gain_db = $&dc_loop_gain_db"

* trim cells firing 1.25 ns apart
tran 10p 100n
let settled = time gt 60n
let vbtrim_kick_mv = vecmax(abs(v(vbtrim) - v(vbtrim)[0]) * settled) * 1000
echo "vbtrim_kick_mv = $&vbtrim_kick_mv"
.endc
.end
