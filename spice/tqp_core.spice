.subckt tqp_core ref_clk rst_s load_s seed0 seed1 seed2 seed3 clks p0 p1 p2 p3 tap0 tap1 tap2 tap3 vdd vss

xbuffer ref_clk clk clkb clks vdd vss tqp_refbuf

* ring
xstage0 clk q3 seed0 load_s rst_s q0 tap0 vdd vss tqp_ringstage
xstage1 clk q0 seed1 load_s rst_s q1 tap1 vdd vss tqp_ringstage
xstage2 clk q1 seed2 load_s rst_s q2 tap2 vdd vss tqp_ringstage
xstage3 clk q2 seed3 load_s rst_s q3 tap3 vdd vss tqp_ringstage

* retiming
xretime0 q0 clkb p0 vdd vss tqp_retime
xretime1 q1 clkb p1 vdd vss tqp_retime
xretime2 q2 clkb p2 vdd vss tqp_retime
xretime3 q3 clkb p3 vdd vss tqp_retime

.ends
