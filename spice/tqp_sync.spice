.subckt tqp_sync clks ring_rst seed_load seed_sel0 seed_sel1 tap0 tap1 tap2 tap3
+ clk100 snap0 snap1 snap2 snap3 rst_s load_s seed0 seed1 seed2 seed3 vdd vss

* johnson counter, self-correcting through the j1 input
xj0 clks j3b j0 j0b vdd vss tqp_tspc
xd1 j1 j3b j0 d1 vdd vss tqp_oa21
xj1 clks d1 j1 j1b vdd vss tqp_tspc
xj2 clks j1 j2 j2b vdd vss tqp_tspc
xj3 clks j2 j3 j3b vdd vss tqp_tspc
cj0 j0 vss 6.5f
cj1 j1 vss 6.5f
cj2 j2 vss 6.5f
cj3 j3 vss 6.5f
cj0b j0b vss 3.5f
cj3b j3b vss 5f

* clk100 flip-flop
* The counter's nodes decay while the reference is stopped, and from an illegal state j3
* can rise twice a few cycles apart. c equals j3 in the legal cycle but is set only from
* 1110 and held only through 1111, 0111 and 0011 (j0j1j2j3), so it is low after the first
* edge from any illegal state and rises once in eight cycles. As j2 and (j1 or not j0) and
* ((c and j3) or (j0 and not j3)) it takes two gates. The latest settling of dc is in the
* illegal step 0110 to 1011, where cs pulses until j3b falls and cq falls after j0b.
xcq j1 j0b j2 cq vdd vss tqp_oa21
xcs j0 j3b cs vdd vss tqp_and2
xch c j3 ch vdd vss tqp_and2
xdc ch cs cq dc vdd vss tqp_oa21
xc clks dc c cb vdd vss tqp_tspc
cc c vss 5f
ccq cq vss 3.5f
ccs cs vss 3.5f
cch ch vss 3.5f
cdc dc vss 3.5f

* clk100 to the sequencer
xc1 c c1 vdd vss tqp_inv
xc2 c1 clk100 vdd vss tqp_inv

* snapshot enable in state 0001, so snap moves on the falling edge of clk100
xen j3 j2b en vdd vss tqp_and2
cen en vss 8f
xs0 clks tap0 en snap0 snapb0 vdd vss tqp_tspc_hold
xs1 clks tap1 en snap1 snapb1 vdd vss tqp_tspc_hold
xs2 clks tap2 en snap2 snapb2 vdd vss tqp_tspc_hold
xs3 clks tap3 en snap3 snapb3 vdd vss tqp_tspc_hold

* two-flop synchronisers
xr1 clks ring_rst r1 r1b vdd vss tqp_tspc
xr2 clks r1 r2 r2b vdd vss tqp_tspc
xrbuf r2 rst_s vdd vss tqp_buf
xl1 clks seed_load l1 l1b vdd vss tqp_tspc
xl2 clks l1 l2 l2b vdd vss tqp_tspc
cr1 r1 vss 5f
cl1 l1 vss 5f
cl2 l2 vss 5f

* one reference cycle of load after the synchronised rising edge, held on while the
* synchronised reset is still high, because the two pins pass separate synchronisers
* and a reset released after the load would otherwise clear the seed.
* The load is l2 and (not l3 or r2), formed a cycle early from l1, l2 and r1 and then
* registered, so its end leaves a flip-flop directly: at slow_cold the gates after the
* last flip-flop left the ring stages too little of the cycle to shift the token on.
xloadn l2b r1 l1 ldn vdd vss tqp_oa21
xld clks ldn ld ldb vdd vss tqp_tspc
xlbuf ld load_s vdd vss tqp_buf
cld ldn vss 5f

* static one-hot seed
xsb0 seed_sel0 sel0b vdd vss tqp_inv
xsb1 seed_sel1 sel1b vdd vss tqp_inv
xh0 sel1b sel0b seed0 vdd vss tqp_and2
xh1 sel1b seed_sel0 seed1 vdd vss tqp_and2
xh2 seed_sel1 sel0b seed2 vdd vss tqp_and2
xh3 seed_sel1 seed_sel0 seed3 vdd vss tqp_and2
.ends
