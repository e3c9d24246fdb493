.subckt tqp_servo pt0 pt2 pt3 rst vbn vbp vslope vdd vss
xlatch pt0 pt2 q qb vdd vss tqp_srlatch
xramp q qb vslope ramp vdd vss tqp_ramp
xcompare ramp vth cmp vbn vbp vdd vss tqp_comparator

* the flop samples the pump's arbiter four gate delays after p2, once it has settled;
* a tspc fed the comparator itself sits at its margin on every locked cycle and
* carries the marginal samples over several cycles
xdelayclk1 pt2 clk1 vdd vss tqp_inv
xdelayclk2 clk1 clk2 vdd vss tqp_inv
xdelayclk3 clk2 clk3 vdd vss tqp_inv
xdelayclk4 clk3 pt2d vdd vss tqp_inv

xsample pt2d first dec decb vdd vss tqp_tspc
xpump cmp pt2 first dec q qb pt3 rst vbn vbp vth vslope vdd vss tqp_pump

* estimated wire
* latch to replica ramp, 20 um
cq q vss 5f
cqb qb vss 5f
* latch to pump, 20 um
cqpump q vss 5f
cqbpump qb vss 5f
* replica ramp to comparator, 15 um
cramp ramp vss 4.25f
* comparator to pump, 30 um
ccmp cmp vss 6.5f
* arbiter to sampling flop, 10 um
cfirst first vss 3.5f
* decision to pump, 20 um
cdec dec vss 5f
* threshold tap to comparator, 30 um
cvth vth vss 6.5f
.ends
