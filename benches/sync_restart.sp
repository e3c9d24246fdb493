sync block restarting from each illegal divider state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include spice/tqp_sync.spice
.include build/netlist/tqp_tspc.spice
.include build/netlist/tqp_tspc_hold.spice
.include build/netlist/tqp_and2.spice
.include build/netlist/tqp_oa21.spice
.include build/netlist/tqp_inv.spice
.include build/netlist/tqp_buf.spice
.include build/netlist/tqp_refbuf.spice
.include build/netlist/tqp_decap.spice
.option klu

* package supply and the clean supply of the driving logic
vsup sup 0 {vdd}
rsup sup sup_r 1
lsup sup_r vdd_m 1n
vio vio 0 {vdd}
xdecap vdd_m 0 tqp_decap

* reference through a kit clock buffer
vrefclk ref_src 0 pulse(0 {vdd} 0.3n 80p 80p 545p 1.25n)
xrefclk ref_src 0 0 vio vio ref_clk sky130_fd_sc_hd__clkbuf_4

* control pins and ring taps held low, shared by the eight blocks
xrst 0 0 0 vio vio ring_rst sky130_fd_sc_hd__buf_2
xseed 0 0 0 vio vio seed_load sky130_fd_sc_hd__buf_2
xsel0 0 0 0 vio vio seed_sel0 sky130_fd_sc_hd__buf_2
xsel1 0 0 0 vio vio seed_sel1 sky130_fd_sc_hd__buf_2
xtap0 0 0 0 vio vio tap0 sky130_fd_sc_hd__buf_2
xtap1 0 0 0 vio vio tap1 sky130_fd_sc_hd__buf_2
xtap2 0 0 0 vio vio tap2 sky130_fd_sc_hd__buf_2
xtap3 0 0 0 vio vio tap3 sky130_fd_sc_hd__buf_2

* one block a state, each clocked from its own reference buffer's sync branch,
* with the top level's wire and clk100 into a sequencer input
xbuf0100 ref_clk clk_0100 clkb_0100 clks_0100 vdd_m 0 tqp_refbuf
cclks0100 clks_0100 0 6.5f
xs0100 clks_0100 ring_rst seed_load seed_sel0 seed_sel1 tap0 tap1 tap2 tap3
+ clk100_0100 snap0_0100 snap1_0100 snap2_0100 snap3_0100 rst_s_0100 load_s_0100
+ seed0_0100 seed1_0100 seed2_0100 seed3_0100 vdd_m 0 tqp_sync
xin0100 clk100_0100 0 0 vio vio clk100_in_0100 sky130_fd_sc_hd__buf_2

xbuf1010 ref_clk clk_1010 clkb_1010 clks_1010 vdd_m 0 tqp_refbuf
cclks1010 clks_1010 0 6.5f
xs1010 clks_1010 ring_rst seed_load seed_sel0 seed_sel1 tap0 tap1 tap2 tap3
+ clk100_1010 snap0_1010 snap1_1010 snap2_1010 snap3_1010 rst_s_1010 load_s_1010
+ seed0_1010 seed1_1010 seed2_1010 seed3_1010 vdd_m 0 tqp_sync
xin1010 clk100_1010 0 0 vio vio clk100_in_1010 sky130_fd_sc_hd__buf_2

xbuf1101 ref_clk clk_1101 clkb_1101 clks_1101 vdd_m 0 tqp_refbuf
cclks1101 clks_1101 0 6.5f
xs1101 clks_1101 ring_rst seed_load seed_sel0 seed_sel1 tap0 tap1 tap2 tap3
+ clk100_1101 snap0_1101 snap1_1101 snap2_1101 snap3_1101 rst_s_1101 load_s_1101
+ seed0_1101 seed1_1101 seed2_1101 seed3_1101 vdd_m 0 tqp_sync
xin1101 clk100_1101 0 0 vio vio clk100_in_1101 sky130_fd_sc_hd__buf_2

xbuf0110 ref_clk clk_0110 clkb_0110 clks_0110 vdd_m 0 tqp_refbuf
cclks0110 clks_0110 0 6.5f
xs0110 clks_0110 ring_rst seed_load seed_sel0 seed_sel1 tap0 tap1 tap2 tap3
+ clk100_0110 snap0_0110 snap1_0110 snap2_0110 snap3_0110 rst_s_0110 load_s_0110
+ seed0_0110 seed1_0110 seed2_0110 seed3_0110 vdd_m 0 tqp_sync
xin0110 clk100_0110 0 0 vio vio clk100_in_0110 sky130_fd_sc_hd__buf_2

xbuf1011 ref_clk clk_1011 clkb_1011 clks_1011 vdd_m 0 tqp_refbuf
cclks1011 clks_1011 0 6.5f
xs1011 clks_1011 ring_rst seed_load seed_sel0 seed_sel1 tap0 tap1 tap2 tap3
+ clk100_1011 snap0_1011 snap1_1011 snap2_1011 snap3_1011 rst_s_1011 load_s_1011
+ seed0_1011 seed1_1011 seed2_1011 seed3_1011 vdd_m 0 tqp_sync
xin1011 clk100_1011 0 0 vio vio clk100_in_1011 sky130_fd_sc_hd__buf_2

xbuf0101 ref_clk clk_0101 clkb_0101 clks_0101 vdd_m 0 tqp_refbuf
cclks0101 clks_0101 0 6.5f
xs0101 clks_0101 ring_rst seed_load seed_sel0 seed_sel1 tap0 tap1 tap2 tap3
+ clk100_0101 snap0_0101 snap1_0101 snap2_0101 snap3_0101 rst_s_0101 load_s_0101
+ seed0_0101 seed1_0101 seed2_0101 seed3_0101 vdd_m 0 tqp_sync
xin0101 clk100_0101 0 0 vio vio clk100_in_0101 sky130_fd_sc_hd__buf_2

xbuf0010 ref_clk clk_0010 clkb_0010 clks_0010 vdd_m 0 tqp_refbuf
cclks0010 clks_0010 0 6.5f
xs0010 clks_0010 ring_rst seed_load seed_sel0 seed_sel1 tap0 tap1 tap2 tap3
+ clk100_0010 snap0_0010 snap1_0010 snap2_0010 snap3_0010 rst_s_0010 load_s_0010
+ seed0_0010 seed1_0010 seed2_0010 seed3_0010 vdd_m 0 tqp_sync
xin0010 clk100_0010 0 0 vio vio clk100_in_0010 sky130_fd_sc_hd__buf_2

xbuf1001 ref_clk clk_1001 clkb_1001 clks_1001 vdd_m 0 tqp_refbuf
cclks1001 clks_1001 0 6.5f
xs1001 clks_1001 ring_rst seed_load seed_sel0 seed_sel1 tap0 tap1 tap2 tap3
+ clk100_1001 snap0_1001 snap1_1001 snap2_1001 snap3_1001 rst_s_1001 load_s_1001
+ seed0_1001 seed1_1001 seed2_1001 seed3_1001 vdd_m 0 tqp_sync
xin1001 clk100_1001 0 0 vio vio clk100_in_1001 sky130_fd_sc_hd__buf_2

* counter state as named, clk100 flip-flop low; the clock is low until 0.3 ns, so each
* flip-flop holds its state on its floating output-stage node z, which is set to match q
.ic v(xs0100.j0)=0 v(xs0100.xj0.z)={vdd} v(xs0100.j1)={vdd} v(xs0100.xj1.z)=0 v(xs0100.j2)=0 v(xs0100.xj2.z)={vdd}
+ v(xs0100.j3)=0 v(xs0100.xj3.z)={vdd} v(xs0100.c)=0 v(xs0100.xc.z)={vdd}
.ic v(xs1010.j0)={vdd} v(xs1010.xj0.z)=0 v(xs1010.j1)=0 v(xs1010.xj1.z)={vdd} v(xs1010.j2)={vdd} v(xs1010.xj2.z)=0
+ v(xs1010.j3)=0 v(xs1010.xj3.z)={vdd} v(xs1010.c)=0 v(xs1010.xc.z)={vdd}
.ic v(xs1101.j0)={vdd} v(xs1101.xj0.z)=0 v(xs1101.j1)={vdd} v(xs1101.xj1.z)=0 v(xs1101.j2)=0 v(xs1101.xj2.z)={vdd}
+ v(xs1101.j3)={vdd} v(xs1101.xj3.z)=0 v(xs1101.c)=0 v(xs1101.xc.z)={vdd}
.ic v(xs0110.j0)=0 v(xs0110.xj0.z)={vdd} v(xs0110.j1)={vdd} v(xs0110.xj1.z)=0 v(xs0110.j2)={vdd} v(xs0110.xj2.z)=0
+ v(xs0110.j3)=0 v(xs0110.xj3.z)={vdd} v(xs0110.c)=0 v(xs0110.xc.z)={vdd}
.ic v(xs1011.j0)={vdd} v(xs1011.xj0.z)=0 v(xs1011.j1)=0 v(xs1011.xj1.z)={vdd} v(xs1011.j2)={vdd} v(xs1011.xj2.z)=0
+ v(xs1011.j3)={vdd} v(xs1011.xj3.z)=0 v(xs1011.c)=0 v(xs1011.xc.z)={vdd}
.ic v(xs0101.j0)=0 v(xs0101.xj0.z)={vdd} v(xs0101.j1)={vdd} v(xs0101.xj1.z)=0 v(xs0101.j2)=0 v(xs0101.xj2.z)={vdd}
+ v(xs0101.j3)={vdd} v(xs0101.xj3.z)=0 v(xs0101.c)=0 v(xs0101.xc.z)={vdd}
.ic v(xs0010.j0)=0 v(xs0010.xj0.z)={vdd} v(xs0010.j1)=0 v(xs0010.xj1.z)={vdd} v(xs0010.j2)={vdd} v(xs0010.xj2.z)=0
+ v(xs0010.j3)=0 v(xs0010.xj3.z)={vdd} v(xs0010.c)=0 v(xs0010.xc.z)={vdd}
.ic v(xs1001.j0)={vdd} v(xs1001.xj0.z)=0 v(xs1001.j1)=0 v(xs1001.xj1.z)={vdd} v(xs1001.j2)=0 v(xs1001.xj2.z)={vdd}
+ v(xs1001.j3)={vdd} v(xs1001.xj3.z)=0 v(xs1001.c)=0 v(xs1001.xc.z)={vdd}

* nineteen reference edges, so every block shows two rises of clk100
.tran 50p 24n
.control
set num_threads=1
save v(clks_0100) v(xs0100.j0) v(xs0100.j1) v(xs0100.j2) v(xs0100.j3) v(clk100_0100)
save v(clks_1010) v(xs1010.j0) v(xs1010.j1) v(xs1010.j2) v(xs1010.j3) v(clk100_1010)
save v(clks_1101) v(xs1101.j0) v(xs1101.j1) v(xs1101.j2) v(xs1101.j3) v(clk100_1101)
save v(clks_0110) v(xs0110.j0) v(xs0110.j1) v(xs0110.j2) v(xs0110.j3) v(clk100_0110)
save v(clks_1011) v(xs1011.j0) v(xs1011.j1) v(xs1011.j2) v(xs1011.j3) v(clk100_1011)
save v(clks_0101) v(xs0101.j0) v(xs0101.j1) v(xs0101.j2) v(xs0101.j3) v(clk100_0101)
save v(clks_0010) v(xs0010.j0) v(xs0010.j1) v(xs0010.j2) v(xs0010.j3) v(clk100_0010)
save v(clks_1001) v(xs1001.j0) v(xs1001.j1) v(xs1001.j2) v(xs1001.j3) v(clk100_1001)
run
wrdata restart_0100.txt v(clks_0100) v(xs0100.j0) v(xs0100.j1) v(xs0100.j2) v(xs0100.j3) v(clk100_0100)
wrdata restart_1010.txt v(clks_1010) v(xs1010.j0) v(xs1010.j1) v(xs1010.j2) v(xs1010.j3) v(clk100_1010)
wrdata restart_1101.txt v(clks_1101) v(xs1101.j0) v(xs1101.j1) v(xs1101.j2) v(xs1101.j3) v(clk100_1101)
wrdata restart_0110.txt v(clks_0110) v(xs0110.j0) v(xs0110.j1) v(xs0110.j2) v(xs0110.j3) v(clk100_0110)
wrdata restart_1011.txt v(clks_1011) v(xs1011.j0) v(xs1011.j1) v(xs1011.j2) v(xs1011.j3) v(clk100_1011)
wrdata restart_0101.txt v(clks_0101) v(xs0101.j0) v(xs0101.j1) v(xs0101.j2) v(xs0101.j3) v(clk100_0101)
wrdata restart_0010.txt v(clks_0010) v(xs0010.j0) v(xs0010.j1) v(xs0010.j2) v(xs0010.j3) v(clk100_0010)
wrdata restart_1001.txt v(clks_1001) v(xs1001.j0) v(xs1001.j1) v(xs1001.j2) v(xs1001.j3) v(clk100_1001)
.endc
.end
