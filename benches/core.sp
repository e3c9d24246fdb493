four retimed phases of the drawn core
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include spice/tqp_core.spice
.include build/netlist/tqp_tspc.spice
.include build/netlist/tqp_tspc_hold.spice
.include build/netlist/tqp_inv.spice
.include build/netlist/tqp_trim.spice
.include build/netlist/tqp_srlatch.spice
.include build/netlist/tqp_bias.spice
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

* synchronised controls, moving 0.5 ns after a reference rising edge as the
* sync block's flip-flops move them: reset for three cycles, then one cycle of load
vrst rst_src 0 pwl(0 {vdd} 3.3n {vdd} 3.38n 0)
xrst rst_src 0 0 vio vio rst_s sky130_fd_sc_hd__buf_2
vload load_src 0 pwl(0 0 3.3n 0 3.38n {vdd} 4.55n {vdd} 4.63n 0)
xload load_src 0 0 vio vio load_s sky130_fd_sc_hd__buf_2
vseed seed_src 0 {vdd}
xseed0 seed_src 0 0 vio vio seed0 sky130_fd_sc_hd__buf_2
xseed1 0 0 0 vio vio seed1 sky130_fd_sc_hd__buf_2
xseed2 0 0 0 vio vio seed2 sky130_fd_sc_hd__buf_2
xseed3 0 0 0 vio vio seed3 sky130_fd_sc_hd__buf_2
* sync to core, 40 um
cseed0 seed0 0 8f
cseed1 seed1 0 8f
cseed2 seed2 0 8f
cseed3 seed3 0 8f

xdut ref_clk rst_s load_s seed0 seed1 seed2 seed3 clks p0 p1 p2 p3 tap0 tap1 tap2 tap3 vdd_m 0 tqp_core

.include benches/sync_load.spice

* each phase: the servo tap pair, then 80 um of wire to a lane's trim cell at mid-scale and its latch
xbias vbn vbp vbtrim vdd_m 0 tqp_bias
cvbtrim vbtrim 0 32f
xtapa0 p0 pb0 vdd_m 0 tqp_inv
xtapb0 pb0 pt0 vdd_m 0 tqp_inv
cpt0 pt0 0 11f
rwire0 p0 pl0 45
cwire0 pl0 0 14f
xtrim0 pl0 0 0 0 0 vdd_m vbtrim set0 vdd_m 0 tqp_trim
xlatch0 set0 0 q0 qb0 vdd_m 0 tqp_srlatch
xtapa1 p1 pb1 vdd_m 0 tqp_inv
xtapb1 pb1 pt1 vdd_m 0 tqp_inv
cpt1 pt1 0 11f
rwire1 p1 pl1 45
cwire1 pl1 0 14f
xtrim1 pl1 0 0 0 0 vdd_m vbtrim set1 vdd_m 0 tqp_trim
xlatch1 set1 0 q1 qb1 vdd_m 0 tqp_srlatch
xtapa2 p2 pb2 vdd_m 0 tqp_inv
xtapb2 pb2 pt2 vdd_m 0 tqp_inv
cpt2 pt2 0 11f
rwire2 p2 pl2 45
cwire2 pl2 0 14f
xtrim2 pl2 0 0 0 0 vdd_m vbtrim set2 vdd_m 0 tqp_trim
xlatch2 set2 0 q2 qb2 vdd_m 0 tqp_srlatch
xtapa3 p3 pb3 vdd_m 0 tqp_inv
xtapb3 pb3 pt3 vdd_m 0 tqp_inv
cpt3 pt3 0 11f
rwire3 p3 pl3 45
cwire3 pl3 0 14f
xtrim3 pl3 0 0 0 0 vdd_m vbtrim set3 vdd_m 0 tqp_trim
xlatch3 set3 0 q3 qb3 vdd_m 0 tqp_srlatch

.tran 2p 20.5n
.control
set num_threads=1
save v(p0) v(p1) v(p2) v(p3)
run
wrdata core.txt v(p0) v(p1) v(p2) v(p3)
.endc
.end
