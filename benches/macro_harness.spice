* KLU is twice as fast here; the noise benches, which it breaks, do not include this file
.option klu

* package supply and the clean supply of the driving logic
vsup sup 0 {vdd}
rsup sup sup_r 1
lsup sup_r vdd_m 1n
vio vio 0 {vdd}

* reference through a kit clock buffer
vrefclk ref_src 0 pulse(0 {vdd} 0.3n 80p 80p 545p 1.25n)
xrefclk ref_src 0 0 vio vio ref_clk sky130_fd_sc_hd__clkbuf_4

* trim codes, one bit a buffer
.param c0_0='floor(code0/1)-2*floor(code0/2)'
.param c0_1='floor(code0/2)-2*floor(code0/4)'
.param c0_2='floor(code0/4)-2*floor(code0/8)'
.param c0_3='floor(code0/8)-2*floor(code0/16)'
.param c0_4='floor(code0/16)-2*floor(code0/32)'
.param c1_0='floor(code1/1)-2*floor(code1/2)'
.param c1_1='floor(code1/2)-2*floor(code1/4)'
.param c1_2='floor(code1/4)-2*floor(code1/8)'
.param c1_3='floor(code1/8)-2*floor(code1/16)'
.param c1_4='floor(code1/16)-2*floor(code1/32)'
.param c2_0='floor(code2/1)-2*floor(code2/2)'
.param c2_1='floor(code2/2)-2*floor(code2/4)'
.param c2_2='floor(code2/4)-2*floor(code2/8)'
.param c2_3='floor(code2/8)-2*floor(code2/16)'
.param c2_4='floor(code2/16)-2*floor(code2/32)'
.param c3_0='floor(code3/1)-2*floor(code3/2)'
.param c3_1='floor(code3/2)-2*floor(code3/4)'
.param c3_2='floor(code3/4)-2*floor(code3/8)'
.param c3_3='floor(code3/8)-2*floor(code3/16)'
.param c3_4='floor(code3/16)-2*floor(code3/32)'
vt0_0 t0_0_src 0 {c0_0*vdd}
xt0_0 t0_0_src 0 0 vio vio trim0_0 sky130_fd_sc_hd__buf_2
vt0_1 t0_1_src 0 {c0_1*vdd}
xt0_1 t0_1_src 0 0 vio vio trim0_1 sky130_fd_sc_hd__buf_2
vt0_2 t0_2_src 0 {c0_2*vdd}
xt0_2 t0_2_src 0 0 vio vio trim0_2 sky130_fd_sc_hd__buf_2
vt0_3 t0_3_src 0 {c0_3*vdd}
xt0_3 t0_3_src 0 0 vio vio trim0_3 sky130_fd_sc_hd__buf_2
vt0_4 t0_4_src 0 {c0_4*vdd}
xt0_4 t0_4_src 0 0 vio vio trim0_4 sky130_fd_sc_hd__buf_2
vt1_0 t1_0_src 0 {c1_0*vdd}
xt1_0 t1_0_src 0 0 vio vio trim1_0 sky130_fd_sc_hd__buf_2
vt1_1 t1_1_src 0 {c1_1*vdd}
xt1_1 t1_1_src 0 0 vio vio trim1_1 sky130_fd_sc_hd__buf_2
vt1_2 t1_2_src 0 {c1_2*vdd}
xt1_2 t1_2_src 0 0 vio vio trim1_2 sky130_fd_sc_hd__buf_2
vt1_3 t1_3_src 0 {c1_3*vdd}
xt1_3 t1_3_src 0 0 vio vio trim1_3 sky130_fd_sc_hd__buf_2
vt1_4 t1_4_src 0 {c1_4*vdd}
xt1_4 t1_4_src 0 0 vio vio trim1_4 sky130_fd_sc_hd__buf_2
vt2_0 t2_0_src 0 {c2_0*vdd}
xt2_0 t2_0_src 0 0 vio vio trim2_0 sky130_fd_sc_hd__buf_2
vt2_1 t2_1_src 0 {c2_1*vdd}
xt2_1 t2_1_src 0 0 vio vio trim2_1 sky130_fd_sc_hd__buf_2
vt2_2 t2_2_src 0 {c2_2*vdd}
xt2_2 t2_2_src 0 0 vio vio trim2_2 sky130_fd_sc_hd__buf_2
vt2_3 t2_3_src 0 {c2_3*vdd}
xt2_3 t2_3_src 0 0 vio vio trim2_3 sky130_fd_sc_hd__buf_2
vt2_4 t2_4_src 0 {c2_4*vdd}
xt2_4 t2_4_src 0 0 vio vio trim2_4 sky130_fd_sc_hd__buf_2
vt3_0 t3_0_src 0 {c3_0*vdd}
xt3_0 t3_0_src 0 0 vio vio trim3_0 sky130_fd_sc_hd__buf_2
vt3_1 t3_1_src 0 {c3_1*vdd}
xt3_1 t3_1_src 0 0 vio vio trim3_1 sky130_fd_sc_hd__buf_2
vt3_2 t3_2_src 0 {c3_2*vdd}
xt3_2 t3_2_src 0 0 vio vio trim3_2 sky130_fd_sc_hd__buf_2
vt3_3 t3_3_src 0 {c3_3*vdd}
xt3_3 t3_3_src 0 0 vio vio trim3_3 sky130_fd_sc_hd__buf_2
vt3_4 t3_4_src 0 {c3_4*vdd}
xt3_4 t3_4_src 0 0 vio vio trim3_4 sky130_fd_sc_hd__buf_2

* duty references through 10 kohm and 1 pF
vr0 vr0_src 0 {vref_0}
rr0 vr0_src vref0 10k
cr0 vref0 0 1p
vr1 vr1_src 0 {vref_1}
rr1 vr1_src vref1 10k
cr1 vref1 0 1p
vr2 vr2_src 0 {vref_2}
rr2 vr2_src vref2 10k
cr2 vref2 0 1p
vr3 vr3_src 0 {vref_3}
rr3 vr3_src vref3 10k
cr3 vref3 0 1p

xdut ref_clk ring_rst seed_load seed_sel0 seed_sel1
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ vref0 vref1 vref2 vref3 clk100 snap0 snap1 snap2 snap3 ph0 ph1 ph2 ph3 vdd_m 0 tubquadphase

* sequencer inputs
xin_clk100 clk100 0 0 vio vio clk100_in sky130_fd_sc_hd__buf_2
xin_snap0 snap0 0 0 vio vio snap0_in sky130_fd_sc_hd__buf_2
xin_snap1 snap1 0 0 vio vio snap1_in sky130_fd_sc_hd__buf_2
xin_snap2 snap2 0 0 vio vio snap2_in sky130_fd_sc_hd__buf_2
xin_snap3 snap3 0 0 vio vio snap3_in sky130_fd_sc_hd__buf_2

* serializer load: 200 um of met2, then four switch gates at mid supply
vmid mid 0 0.9
cw0a ph0 0 15f
rw0 ph0 phl0 90
cw0b phl0 0 15f
xsw0_0 mid phl0 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw0_1 mid phl0 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw0_2 mid phl0 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw0_3 mid phl0 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw1a ph1 0 15f
rw1 ph1 phl1 90
cw1b phl1 0 15f
xsw1_0 mid phl1 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw1_1 mid phl1 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw1_2 mid phl1 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw1_3 mid phl1 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw2a ph2 0 15f
rw2 ph2 phl2 90
cw2b phl2 0 15f
xsw2_0 mid phl2 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2_1 mid phl2 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2_2 mid phl2 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2_3 mid phl2 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw3a ph3 0 15f
rw3 ph3 phl3 90
cw3b phl3 0 15f
xsw3_0 mid phl3 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3_1 mid phl3 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3_2 mid phl3 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3_3 mid phl3 mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
