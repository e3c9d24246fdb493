* sync block: clks clocks ten flip-flops and the four snapshot flip-flops, which sample the taps;
* their enable is held high, the heavier of the two loads that a tap sees
xj0 clks 0 j0 j0b vdd_m 0 tqp_tspc
xj1 clks 0 j1 j1b vdd_m 0 tqp_tspc
xj2 clks 0 j2 j2b vdd_m 0 tqp_tspc
xj3 clks 0 j3 j3b vdd_m 0 tqp_tspc
xr1 clks 0 r1 r1b vdd_m 0 tqp_tspc
xr2 clks 0 r2 r2b vdd_m 0 tqp_tspc
xl1 clks 0 l1 l1b vdd_m 0 tqp_tspc
xl2 clks 0 l2 l2b vdd_m 0 tqp_tspc
xl3 clks 0 l3 l3b vdd_m 0 tqp_tspc
xc clks 0 c cb vdd_m 0 tqp_tspc
xs0 clks tap0 vdd_m snap0 snapb0 vdd_m 0 tqp_tspc_hold
xs1 clks tap1 vdd_m snap1 snapb1 vdd_m 0 tqp_tspc_hold
xs2 clks tap2 vdd_m snap2 snapb2 vdd_m 0 tqp_tspc_hold
xs3 clks tap3 vdd_m snap3 snapb3 vdd_m 0 tqp_tspc_hold
* core to sync, 30 um
cclks clks 0 6.5f
ctap0 tap0 0 6.5f
ctap1 tap1 0 6.5f
ctap2 tap2 0 6.5f
ctap3 tap3 0 6.5f
