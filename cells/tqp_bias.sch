v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -600 0 0 {name=p1 lab=vbn}
C {opin.sym} -400 -560 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 -520 0 0 {name=p3 lab=vbtrim}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
T {constant-gm core} 0 -120 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pgate}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pgate}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {w 4u l 4u: unit of the core mirror, long for matching} 60 -10 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=pgate}
C {lab_pin.sym} 520 -30 0 0 {name=l6 lab=psrc}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=ngate}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vdd}
T {k = 4: four units against one} 560 -10 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 1020 -30 0 0 {name=l10 lab=psrc}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=ngate}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 1520 -30 0 0 {name=l14 lab=psrc}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=ngate}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M5 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 2020 -30 0 0 {name=l18 lab=psrc}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=ngate}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=R1 W=1.41 L=53.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2500 30 0 0 {name=l22 lab=rs1}
C {lab_pin.sym} 2480 0 0 0 {name=l23 lab=vss}
T {three of l 53.8u: 10 ua at tt} 2540 -10 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=R2 W=1.41 L=53.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l24 lab=rs1}
C {lab_pin.sym} 3000 30 0 0 {name=l25 lab=rs2}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 0 0 0 {name=R3 W=1.41 L=53.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -30 0 0 {name=l27 lab=rs2}
C {lab_pin.sym} 3500 30 0 0 {name=l28 lab=psrc}
C {lab_pin.sym} 3480 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M6 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l30 lab=ncas}
C {lab_pin.sym} 20 130 0 0 {name=l31 lab=pgate}
C {lab_pin.sym} 20 190 0 0 {name=l32 lab=nleft}
C {lab_pin.sym} 20 160 0 0 {name=l33 lab=vss}
T {cascode: holds the mirror drains equal over vdd} 60 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M7 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=ngate}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=nleft}
C {lab_pin.sym} 20 350 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l37 lab=vss}
T {w 32u l 8u: weak inversion even at ff, 105 c} 60 310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 160 0 0 {name=M8 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 160 0 0 {name=l38 lab=ncas}
C {lab_pin.sym} 520 130 0 0 {name=l39 lab=ngate}
C {lab_pin.sym} 520 190 0 0 {name=l40 lab=nright}
C {lab_pin.sym} 520 160 0 0 {name=l41 lab=vss}
T {same as the left cascode} 560 150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 320 0 0 {name=M9 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 320 0 0 {name=l42 lab=ngate}
C {lab_pin.sym} 520 290 0 0 {name=l43 lab=nright}
C {lab_pin.sym} 520 350 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 520 320 0 0 {name=l45 lab=vss}
T {same as the left mirror} 560 310 0 0 0 0.2 0.2 {}
T {cascode bias} 0 480 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M10 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=pgate}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l48 lab=ncas}
C {lab_pin.sym} 20 600 0 0 {name=l49 lab=vdd}
T {w 1u: quarter of the core current} 60 590 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M11 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l50 lab=ncas}
C {lab_pin.sym} 520 570 0 0 {name=l51 lab=ncas}
C {lab_pin.sym} 520 630 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l53 lab=vss}
T {standard vt over the lvt cascodes leaves 0.2 v of drain} 560 590 0 0 0 0.2 0.2 {}
T {vbn and vbp} 0 760 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=M12 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l54 lab=pgate}
C {lab_pin.sym} 20 850 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 910 0 0 {name=l56 lab=pmid}
C {lab_pin.sym} 20 880 0 0 {name=l57 lab=vdd}
T {two core units: 10 ua} 60 870 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 880 0 0 {name=M13 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 880 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 520 850 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 520 910 0 0 {name=l60 lab=pmid}
C {lab_pin.sym} 520 880 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 880 0 0 {name=M14 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 880 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1020 850 0 0 {name=l63 lab=pmid}
C {lab_pin.sym} 1020 910 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 1020 880 0 0 {name=l65 lab=vdd}
T {cascode gate on vbp, the one line referred to vdd} 1060 870 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 880 0 0 {name=M15 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 880 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1520 850 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 1520 910 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1520 880 0 0 {name=l69 lab=vss}
T {w 2u l 1u: the comparator tail device} 1560 870 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=M16 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l70 lab=ngate}
C {lab_pin.sym} 20 1010 0 0 {name=l71 lab=nmid}
C {lab_pin.sym} 20 1070 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l73 lab=vss}
T {two core units: 10 ua} 60 1030 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1040 0 0 {name=M17 L=8 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1040 0 0 {name=l74 lab=ngate}
C {lab_pin.sym} 520 1010 0 0 {name=l75 lab=nmid}
C {lab_pin.sym} 520 1070 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 520 1040 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1040 0 0 {name=M18 L=2 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1040 0 0 {name=l78 lab=ncas}
C {lab_pin.sym} 1020 1010 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} 1020 1070 0 0 {name=l80 lab=nmid}
C {lab_pin.sym} 1020 1040 0 0 {name=l81 lab=vss}
T {w 32u: saturated with 0.2 v under the pfet diode} 1060 1030 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=M19 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1040 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 1520 1010 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1520 1070 0 0 {name=l84 lab=vbp}
C {lab_pin.sym} 1520 1040 0 0 {name=l85 lab=vdd}
T {w 4u l 1u: the comparator tail device} 1560 1030 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 880 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 850 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 2000 910 0 0 {name=l87 lab=vss}
T {kit-maximum mim} 2040 870 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1040 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2000 1070 0 0 {name=l89 lab=vbp}
T {kit-maximum mim, to vdd} 2040 1030 0 0 0 0.2 0.2 {}
T {start-up} 0 1200 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1320 0 0 {name=M20 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 20 1290 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1350 0 0 {name=l92 lab=pullup}
C {lab_pin.sym} 20 1320 0 0 {name=l93 lab=vdd}
T {l 20u twice: about 0.6 ua of pull-up} 60 1310 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1480 0 0 {name=M21 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1480 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 20 1450 0 0 {name=l95 lab=pullup}
C {lab_pin.sym} 20 1510 0 0 {name=l96 lab=wake}
C {lab_pin.sym} 20 1480 0 0 {name=l97 lab=vdd}
T {second half of the pull-up} 60 1470 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1480 0 0 {name=M22 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1480 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 520 1450 0 0 {name=l99 lab=wake}
C {lab_pin.sym} 520 1510 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 520 1480 0 0 {name=l101 lab=vss}
T {overrides the pull-up once vbn is up} 560 1470 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1480 0 0 {name=M23 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1480 0 0 {name=l102 lab=wake}
C {lab_pin.sym} 1020 1450 0 0 {name=l103 lab=pgate}
C {lab_pin.sym} 1020 1510 0 0 {name=l104 lab=ngate}
C {lab_pin.sym} 1020 1480 0 0 {name=l105 lab=vss}
T {source on ngate: firmly off in operation} 1060 1470 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1480 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1480 0 0 {name=l106 lab=wake}
C {lab_pin.sym} 1520 1450 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1520 1510 0 0 {name=l108 lab=vbtrim}
C {lab_pin.sym} 1520 1480 0 0 {name=l109 lab=vss}
T {presets vbtrim until vbn is up} 1560 1470 0 0 0 0.2 0.2 {}
T {v/r reference} 0 1680 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 1800 0 0 {name=M51 L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 1800 0 0 {name=l264 lab=dtop}
C {lab_pin.sym} -480 1770 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} -480 1830 0 0 {name=l266 lab=dtop}
C {lab_pin.sym} -480 1800 0 0 {name=l267 lab=vdd}
T {lvt diode, w 20u l 1u: its drop follows the threshold, so ss cold gets less trim current and ff hot more} -460 1790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R4 W=0.69 L=148.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l110 lab=dtop}
C {lab_pin.sym} 0 1830 0 0 {name=l111 lab=div1}
C {lab_pin.sym} -20 1800 0 0 {name=l112 lab=vss}
T {four equal units: vtap = (vdd - |vgs|) / 4} 40 1790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1800 0 0 {name=R5 W=0.69 L=148.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1770 0 0 {name=l113 lab=div1}
C {lab_pin.sym} 500 1830 0 0 {name=l114 lab=div2}
C {lab_pin.sym} 480 1800 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1800 0 0 {name=R6 W=0.69 L=148.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l116 lab=div2}
C {lab_pin.sym} 1000 1830 0 0 {name=l117 lab=vtap}
C {lab_pin.sym} 980 1800 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1800 0 0 {name=R7 W=0.69 L=148.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l119 lab=vtap}
C {lab_pin.sym} 1500 1830 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 1480 1800 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 1800 0 0 {name=R9 W=0.69 L=148.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1770 0 0 {name=l125 lab=vres}
C {lab_pin.sym} 2500 1830 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2480 1800 0 0 {name=l127 lab=vss}
T {two units in parallel: 9 ua at tt} 2540 1790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 1800 0 0 {name=R10 W=0.69 L=148.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1770 0 0 {name=l128 lab=vres}
C {lab_pin.sym} 3000 1830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2980 1800 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 1800 0 0 {name=R11 W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 1770 0 0 {name=l131 lab=vres}
C {lab_pin.sym} 3500 1830 0 0 {name=l132 lab=vsense}
C {lab_pin.sym} 3480 1800 0 0 {name=l133 lab=vss}
T {loop break point for the stability bench, no dc current} 3540 1790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=M25 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1960 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 20 1930 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 20 1990 0 0 {name=l136 lab=tail}
C {lab_pin.sym} 20 1960 0 0 {name=l137 lab=vdd}
T {half a vbp unit: 5 ua} 60 1950 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1960 0 0 {name=M26 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1960 0 0 {name=l138 lab=vsense}
C {lab_pin.sym} 520 1930 0 0 {name=l139 lab=tail}
C {lab_pin.sym} 520 1990 0 0 {name=l140 lab=left}
C {lab_pin.sym} 520 1960 0 0 {name=l141 lab=vdd}
T {lvt pair: input near 0.3 v, large for offset} 560 1950 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1960 0 0 {name=M27 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1960 0 0 {name=l142 lab=vtap}
C {lab_pin.sym} 1020 1930 0 0 {name=l143 lab=tail}
C {lab_pin.sym} 1020 1990 0 0 {name=l144 lab=right}
C {lab_pin.sym} 1020 1960 0 0 {name=l145 lab=vdd}
T {matches the left input} 1060 1950 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2120 0 0 {name=M28 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2120 0 0 {name=l146 lab=left}
C {lab_pin.sym} 520 2090 0 0 {name=l147 lab=left}
C {lab_pin.sym} 520 2150 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 520 2120 0 0 {name=l149 lab=vss}
T {l 8u: mirror accuracy sets the offset} 560 2110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2120 0 0 {name=M29 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2120 0 0 {name=l150 lab=right}
C {lab_pin.sym} 1020 2090 0 0 {name=l151 lab=right}
C {lab_pin.sym} 1020 2150 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1020 2120 0 0 {name=l153 lab=vss}
T {same as the left diode} 1060 2110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2120 0 0 {name=M30 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2120 0 0 {name=l154 lab=left}
C {lab_pin.sym} 1520 2090 0 0 {name=l155 lab=pmirror}
C {lab_pin.sym} 1520 2150 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 1520 2120 0 0 {name=l157 lab=vss}
T {1 to 1 copy} 1560 2110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2120 0 0 {name=M31 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 2120 0 0 {name=l158 lab=right}
C {lab_pin.sym} 2020 2090 0 0 {name=l159 lab=vgate}
C {lab_pin.sym} 2020 2150 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 2020 2120 0 0 {name=l161 lab=vss}
T {1 to 1 copy} 2060 2110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1960 0 0 {name=M32 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1960 0 0 {name=l162 lab=pmirror}
C {lab_pin.sym} 1520 1930 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1520 1990 0 0 {name=l164 lab=pmirror}
C {lab_pin.sym} 1520 1960 0 0 {name=l165 lab=vdd}
T {output swings to vdd - 0.2 v} 1560 1950 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1960 0 0 {name=M33 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1960 0 0 {name=l166 lab=pmirror}
C {lab_pin.sym} 2020 1930 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 2020 1990 0 0 {name=l168 lab=vgate}
C {lab_pin.sym} 2020 1960 0 0 {name=l169 lab=vdd}
T {1 to 1 copy} 2060 1950 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1960 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 1930 0 0 {name=l170 lab=vgate}
C {lab_pin.sym} 2500 1990 0 0 {name=l171 lab=vss}
T {dominant pole: about 2 mhz unity gain} 2540 1950 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1960 0 0 {name=M34 L=0.5 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 1960 0 0 {name=l172 lab=vgate}
C {lab_pin.sym} 3020 1930 0 0 {name=l173 lab=vpass}
C {lab_pin.sym} 3020 1990 0 0 {name=l174 lab=vres}
C {lab_pin.sym} 3020 1960 0 0 {name=l175 lab=vss}
T {w 40u: low vgs keeps the amplifier in range} 3060 1950 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2280 0 0 {name=M35 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2280 0 0 {name=l176 lab=vpass}
C {lab_pin.sym} 20 2250 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 20 2310 0 0 {name=l178 lab=vpass}
C {lab_pin.sym} 20 2280 0 0 {name=l179 lab=vdd}
T {two units: l 4u, w/l 1 for matching with headroom} 60 2270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2280 0 0 {name=M36 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 2280 0 0 {name=l180 lab=vpass}
C {lab_pin.sym} 520 2250 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 520 2310 0 0 {name=l182 lab=vpass}
C {lab_pin.sym} 520 2280 0 0 {name=l183 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2280 0 0 {name=M37 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 2280 0 0 {name=l184 lab=vpass}
C {lab_pin.sym} 1020 2250 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1020 2310 0 0 {name=l186 lab=vbtrim}
C {lab_pin.sym} 1020 2280 0 0 {name=l187 lab=vdd}
T {four units: 18 ua at tt} 1060 2270 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2280 0 0 {name=M38 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2280 0 0 {name=l188 lab=vpass}
C {lab_pin.sym} 1520 2250 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1520 2310 0 0 {name=l190 lab=vbtrim}
C {lab_pin.sym} 1520 2280 0 0 {name=l191 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2280 0 0 {name=M39 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 2280 0 0 {name=l192 lab=vpass}
C {lab_pin.sym} 2020 2250 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 2020 2310 0 0 {name=l194 lab=vbtrim}
C {lab_pin.sym} 2020 2280 0 0 {name=l195 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 2280 0 0 {name=M40 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 2280 0 0 {name=l196 lab=vpass}
C {lab_pin.sym} 2520 2250 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 2520 2310 0 0 {name=l198 lab=vbtrim}
C {lab_pin.sym} 2520 2280 0 0 {name=l199 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2440 0 0 {name=M41 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2440 0 0 {name=l200 lab=vbtrim}
C {lab_pin.sym} 20 2410 0 0 {name=l201 lab=vbtrim}
C {lab_pin.sym} 20 2470 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 20 2440 0 0 {name=l203 lab=vss}
T {ten trim units: 1.8 ua each at tt} 60 2430 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2440 0 0 {name=M42 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2440 0 0 {name=l204 lab=vbtrim}
C {lab_pin.sym} 520 2410 0 0 {name=l205 lab=vbtrim}
C {lab_pin.sym} 520 2470 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 520 2440 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2440 0 0 {name=M43 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2440 0 0 {name=l208 lab=vbtrim}
C {lab_pin.sym} 1020 2410 0 0 {name=l209 lab=vbtrim}
C {lab_pin.sym} 1020 2470 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1020 2440 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2440 0 0 {name=M44 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2440 0 0 {name=l212 lab=vbtrim}
C {lab_pin.sym} 1520 2410 0 0 {name=l213 lab=vbtrim}
C {lab_pin.sym} 1520 2470 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1520 2440 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2440 0 0 {name=M45 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 2440 0 0 {name=l216 lab=vbtrim}
C {lab_pin.sym} 2020 2410 0 0 {name=l217 lab=vbtrim}
C {lab_pin.sym} 2020 2470 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 2020 2440 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2440 0 0 {name=M46 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2440 0 0 {name=l220 lab=vbtrim}
C {lab_pin.sym} 2520 2410 0 0 {name=l221 lab=vbtrim}
C {lab_pin.sym} 2520 2470 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 2520 2440 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2440 0 0 {name=M47 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 2440 0 0 {name=l224 lab=vbtrim}
C {lab_pin.sym} 3020 2410 0 0 {name=l225 lab=vbtrim}
C {lab_pin.sym} 3020 2470 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 3020 2440 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2440 0 0 {name=M48 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 2440 0 0 {name=l228 lab=vbtrim}
C {lab_pin.sym} 3520 2410 0 0 {name=l229 lab=vbtrim}
C {lab_pin.sym} 3520 2470 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 3520 2440 0 0 {name=l231 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2440 0 0 {name=M49 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 2440 0 0 {name=l232 lab=vbtrim}
C {lab_pin.sym} 4020 2410 0 0 {name=l233 lab=vbtrim}
C {lab_pin.sym} 4020 2470 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 4020 2440 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4500 2440 0 0 {name=M50 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 2440 0 0 {name=l236 lab=vbtrim}
C {lab_pin.sym} 4520 2410 0 0 {name=l237 lab=vbtrim}
C {lab_pin.sym} 4520 2470 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 4520 2440 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l240 lab=vbtrim}
C {lab_pin.sym} 0 2630 0 0 {name=l241 lab=vss}
T {twelve kit-maximum mims: trim kick-back under 5 mv} 40 2590 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2600 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 2570 0 0 {name=l242 lab=vbtrim}
C {lab_pin.sym} 500 2630 0 0 {name=l243 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2600 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 0 {name=l244 lab=vbtrim}
C {lab_pin.sym} 1000 2630 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2600 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 0 {name=l246 lab=vbtrim}
C {lab_pin.sym} 1500 2630 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2600 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 2570 0 0 {name=l248 lab=vbtrim}
C {lab_pin.sym} 2000 2630 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2600 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 2570 0 0 {name=l250 lab=vbtrim}
C {lab_pin.sym} 2500 2630 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2600 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 2570 0 0 {name=l252 lab=vbtrim}
C {lab_pin.sym} 3000 2630 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2600 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 2570 0 0 {name=l254 lab=vbtrim}
C {lab_pin.sym} 3500 2630 0 0 {name=l255 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 2600 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 2570 0 0 {name=l256 lab=vbtrim}
C {lab_pin.sym} 4000 2630 0 0 {name=l257 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 2600 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 2570 0 0 {name=l258 lab=vbtrim}
C {lab_pin.sym} 4500 2630 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 2600 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 2570 0 0 {name=l260 lab=vbtrim}
C {lab_pin.sym} 5000 2630 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 2600 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 5500 2570 0 0 {name=l262 lab=vbtrim}
C {lab_pin.sym} 5500 2630 0 0 {name=l263 lab=vss}
