v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 30 0 0 {name=p2 lab=t0}
C {ipin.sym} -400 60 0 0 {name=p3 lab=t1}
C {ipin.sym} -400 90 0 0 {name=p4 lab=t2}
C {ipin.sym} -400 120 0 0 {name=p5 lab=t3}
C {ipin.sym} -400 150 0 0 {name=p6 lab=t4}
C {ipin.sym} -400 180 0 0 {name=p7 lab=vbtrim}
C {opin.sym} -400 210 0 0 {name=p8 lab=out}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vss}
T {starved stage} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {w 1u: recharges x between edges} 30 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 280 -30 0 0 {name=l6 lab=x}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {w 8u: tail follows x closely} 290 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 L=0.3 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vbtrim}
C {lab_pin.sym} 540 -30 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {base of about 300 units at l 0.3u: little channel charge to draw from x} 550 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 780 30 0 0 {name=l14 lab=vss}
T {about 24f: with the restore gates it sets the range} 810 35 0 0 0.2 0.2 {}
T {dac, binary units} 0 110 0 0 0.3 0.3 {}
T {the tail kicks each bit gate as it rises, so every pass has one finger per unit and all bits settle alike} 300 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=g0}
C {lab_pin.sym} 20 170 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l18 lab=vss}
T {unit, as the reference diode} 30 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l19 lab=t0}
C {lab_pin.sym} 280 170 0 0 {name=l20 lab=vbtrim}
C {lab_pin.sym} 280 230 0 0 {name=l21 lab=g0}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=vss}
T {gate pass, a finger per unit} 290 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l23 lab=tb0}
C {lab_pin.sym} 540 170 0 0 {name=l24 lab=g0}
C {lab_pin.sym} 540 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=vss}
T {holds an unused bit off} 550 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l27 lab=t0}
C {lab_pin.sym} 800 170 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 800 230 0 0 {name=l29 lab=tb0}
C {lab_pin.sym} 800 200 0 0 {name=l30 lab=vdd}
T {minimum, static} 810 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l31 lab=t0}
C {lab_pin.sym} 1060 170 0 0 {name=l32 lab=tb0}
C {lab_pin.sym} 1060 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l34 lab=vss}
T {minimum, static} 1070 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=g1}
C {lab_pin.sym} 20 370 0 0 {name=l36 lab=tail}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l38 lab=vss}
T {unit, as the reference diode} 30 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M10 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 400 0 0 {name=l39 lab=g1}
C {lab_pin.sym} 280 370 0 0 {name=l40 lab=tail}
C {lab_pin.sym} 280 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=vss}
T {unit} 290 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M11 L=0.15 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 400 0 0 {name=l43 lab=t1}
C {lab_pin.sym} 540 370 0 0 {name=l44 lab=vbtrim}
C {lab_pin.sym} 540 430 0 0 {name=l45 lab=g1}
C {lab_pin.sym} 540 400 0 0 {name=l46 lab=vss}
T {gate pass, a finger per unit} 550 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l47 lab=tb1}
C {lab_pin.sym} 800 370 0 0 {name=l48 lab=g1}
C {lab_pin.sym} 800 430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l50 lab=vss}
T {holds an unused bit off} 810 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 400 0 0 {name=l51 lab=t1}
C {lab_pin.sym} 1060 370 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1060 430 0 0 {name=l53 lab=tb1}
C {lab_pin.sym} 1060 400 0 0 {name=l54 lab=vdd}
T {minimum, static} 1070 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l55 lab=t1}
C {lab_pin.sym} 1320 370 0 0 {name=l56 lab=tb1}
C {lab_pin.sym} 1320 430 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l58 lab=vss}
T {minimum, static} 1330 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M15 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l59 lab=g2}
C {lab_pin.sym} 20 570 0 0 {name=l60 lab=tail}
C {lab_pin.sym} 20 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l62 lab=vss}
T {unit, as the reference diode} 30 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=M16 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 600 0 0 {name=l63 lab=g2}
C {lab_pin.sym} 280 570 0 0 {name=l64 lab=tail}
C {lab_pin.sym} 280 630 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l66 lab=vss}
T {unit} 290 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M17 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l67 lab=g2}
C {lab_pin.sym} 540 570 0 0 {name=l68 lab=tail}
C {lab_pin.sym} 540 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l70 lab=vss}
T {unit} 550 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M18 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 600 0 0 {name=l71 lab=g2}
C {lab_pin.sym} 800 570 0 0 {name=l72 lab=tail}
C {lab_pin.sym} 800 630 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l74 lab=vss}
T {unit} 810 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M19 L=0.15 W=1.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 600 0 0 {name=l75 lab=t2}
C {lab_pin.sym} 1060 570 0 0 {name=l76 lab=vbtrim}
C {lab_pin.sym} 1060 630 0 0 {name=l77 lab=g2}
C {lab_pin.sym} 1060 600 0 0 {name=l78 lab=vss}
T {gate pass, a finger per unit} 1070 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 600 0 0 {name=l79 lab=tb2}
C {lab_pin.sym} 1320 570 0 0 {name=l80 lab=g2}
C {lab_pin.sym} 1320 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l82 lab=vss}
T {holds an unused bit off} 1330 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 600 0 0 {name=l83 lab=t2}
C {lab_pin.sym} 1580 570 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1580 630 0 0 {name=l85 lab=tb2}
C {lab_pin.sym} 1580 600 0 0 {name=l86 lab=vdd}
T {minimum, static} 1590 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 600 0 0 {name=l87 lab=t2}
C {lab_pin.sym} 1840 570 0 0 {name=l88 lab=tb2}
C {lab_pin.sym} 1840 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1840 600 0 0 {name=l90 lab=vss}
T {minimum, static} 1850 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M23 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l91 lab=g3}
C {lab_pin.sym} 20 970 0 0 {name=l92 lab=tail}
C {lab_pin.sym} 20 1030 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l94 lab=vss}
T {unit, as the reference diode} 30 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=M24 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1000 0 0 {name=l95 lab=g3}
C {lab_pin.sym} 280 970 0 0 {name=l96 lab=tail}
C {lab_pin.sym} 280 1030 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l98 lab=vss}
T {unit} 290 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=M25 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l99 lab=g3}
C {lab_pin.sym} 540 970 0 0 {name=l100 lab=tail}
C {lab_pin.sym} 540 1030 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l102 lab=vss}
T {unit} 550 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=M26 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1000 0 0 {name=l103 lab=g3}
C {lab_pin.sym} 800 970 0 0 {name=l104 lab=tail}
C {lab_pin.sym} 800 1030 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l106 lab=vss}
T {unit} 810 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=M27 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 0 {name=l107 lab=g3}
C {lab_pin.sym} 1060 970 0 0 {name=l108 lab=tail}
C {lab_pin.sym} 1060 1030 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1060 1000 0 0 {name=l110 lab=vss}
T {unit} 1070 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M28 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1000 0 0 {name=l111 lab=g3}
C {lab_pin.sym} 1320 970 0 0 {name=l112 lab=tail}
C {lab_pin.sym} 1320 1030 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l114 lab=vss}
T {unit} 1330 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1000 0 0 {name=M29 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1000 0 0 {name=l115 lab=g3}
C {lab_pin.sym} 1580 970 0 0 {name=l116 lab=tail}
C {lab_pin.sym} 1580 1030 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l118 lab=vss}
T {unit} 1590 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1000 0 0 {name=M30 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1000 0 0 {name=l119 lab=g3}
C {lab_pin.sym} 1840 970 0 0 {name=l120 lab=tail}
C {lab_pin.sym} 1840 1030 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1840 1000 0 0 {name=l122 lab=vss}
T {unit} 1850 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M31 L=0.15 W=3.36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l123 lab=t3}
C {lab_pin.sym} 20 1170 0 0 {name=l124 lab=vbtrim}
C {lab_pin.sym} 20 1230 0 0 {name=l125 lab=g3}
C {lab_pin.sym} 20 1200 0 0 {name=l126 lab=vss}
T {gate pass, a finger per unit} 30 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1200 0 0 {name=l127 lab=tb3}
C {lab_pin.sym} 280 1170 0 0 {name=l128 lab=g3}
C {lab_pin.sym} 280 1230 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l130 lab=vss}
T {holds an unused bit off} 290 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1200 0 0 {name=l131 lab=t3}
C {lab_pin.sym} 540 1170 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 540 1230 0 0 {name=l133 lab=tb3}
C {lab_pin.sym} 540 1200 0 0 {name=l134 lab=vdd}
T {minimum, static} 550 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1200 0 0 {name=l135 lab=t3}
C {lab_pin.sym} 800 1170 0 0 {name=l136 lab=tb3}
C {lab_pin.sym} 800 1230 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l138 lab=vss}
T {minimum, static} 810 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M35 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l139 lab=g4}
C {lab_pin.sym} 20 1370 0 0 {name=l140 lab=tail}
C {lab_pin.sym} 20 1430 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l142 lab=vss}
T {unit, as the reference diode} 30 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=M36 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1400 0 0 {name=l143 lab=g4}
C {lab_pin.sym} 280 1370 0 0 {name=l144 lab=tail}
C {lab_pin.sym} 280 1430 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l146 lab=vss}
T {unit} 290 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1400 0 0 {name=M37 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1400 0 0 {name=l147 lab=g4}
C {lab_pin.sym} 540 1370 0 0 {name=l148 lab=tail}
C {lab_pin.sym} 540 1430 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 540 1400 0 0 {name=l150 lab=vss}
T {unit} 550 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=M38 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1400 0 0 {name=l151 lab=g4}
C {lab_pin.sym} 800 1370 0 0 {name=l152 lab=tail}
C {lab_pin.sym} 800 1430 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l154 lab=vss}
T {unit} 810 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=M39 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1400 0 0 {name=l155 lab=g4}
C {lab_pin.sym} 1060 1370 0 0 {name=l156 lab=tail}
C {lab_pin.sym} 1060 1430 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1060 1400 0 0 {name=l158 lab=vss}
T {unit} 1070 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=M40 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1400 0 0 {name=l159 lab=g4}
C {lab_pin.sym} 1320 1370 0 0 {name=l160 lab=tail}
C {lab_pin.sym} 1320 1430 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l162 lab=vss}
T {unit} 1330 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1400 0 0 {name=M41 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1400 0 0 {name=l163 lab=g4}
C {lab_pin.sym} 1580 1370 0 0 {name=l164 lab=tail}
C {lab_pin.sym} 1580 1430 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l166 lab=vss}
T {unit} 1590 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1400 0 0 {name=M42 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1400 0 0 {name=l167 lab=g4}
C {lab_pin.sym} 1840 1370 0 0 {name=l168 lab=tail}
C {lab_pin.sym} 1840 1430 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1840 1400 0 0 {name=l170 lab=vss}
T {unit} 1850 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M43 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l171 lab=g4}
C {lab_pin.sym} 20 1570 0 0 {name=l172 lab=tail}
C {lab_pin.sym} 20 1630 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l174 lab=vss}
T {unit} 30 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=M44 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1600 0 0 {name=l175 lab=g4}
C {lab_pin.sym} 280 1570 0 0 {name=l176 lab=tail}
C {lab_pin.sym} 280 1630 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l178 lab=vss}
T {unit} 290 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=M45 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1600 0 0 {name=l179 lab=g4}
C {lab_pin.sym} 540 1570 0 0 {name=l180 lab=tail}
C {lab_pin.sym} 540 1630 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 540 1600 0 0 {name=l182 lab=vss}
T {unit} 550 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=M46 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1600 0 0 {name=l183 lab=g4}
C {lab_pin.sym} 800 1570 0 0 {name=l184 lab=tail}
C {lab_pin.sym} 800 1630 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l186 lab=vss}
T {unit} 810 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M47 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1600 0 0 {name=l187 lab=g4}
C {lab_pin.sym} 1060 1570 0 0 {name=l188 lab=tail}
C {lab_pin.sym} 1060 1630 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1060 1600 0 0 {name=l190 lab=vss}
T {unit} 1070 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=M48 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1600 0 0 {name=l191 lab=g4}
C {lab_pin.sym} 1320 1570 0 0 {name=l192 lab=tail}
C {lab_pin.sym} 1320 1630 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1320 1600 0 0 {name=l194 lab=vss}
T {unit} 1330 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1600 0 0 {name=M49 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 1600 0 0 {name=l195 lab=g4}
C {lab_pin.sym} 1580 1570 0 0 {name=l196 lab=tail}
C {lab_pin.sym} 1580 1630 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1580 1600 0 0 {name=l198 lab=vss}
T {unit} 1590 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1600 0 0 {name=M50 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1600 0 0 {name=l199 lab=g4}
C {lab_pin.sym} 1840 1570 0 0 {name=l200 lab=tail}
C {lab_pin.sym} 1840 1630 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1840 1600 0 0 {name=l202 lab=vss}
T {unit} 1850 1635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M51 L=0.15 W=6.72 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l203 lab=t4}
C {lab_pin.sym} 20 1770 0 0 {name=l204 lab=vbtrim}
C {lab_pin.sym} 20 1830 0 0 {name=l205 lab=g4}
C {lab_pin.sym} 20 1800 0 0 {name=l206 lab=vss}
T {gate pass, a finger per unit} 30 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1800 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1800 0 0 {name=l207 lab=tb4}
C {lab_pin.sym} 280 1770 0 0 {name=l208 lab=g4}
C {lab_pin.sym} 280 1830 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 280 1800 0 0 {name=l210 lab=vss}
T {holds an unused bit off} 290 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1800 0 0 {name=l211 lab=t4}
C {lab_pin.sym} 540 1770 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 540 1830 0 0 {name=l213 lab=tb4}
C {lab_pin.sym} 540 1800 0 0 {name=l214 lab=vdd}
T {minimum, static} 550 1835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1800 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1800 0 0 {name=l215 lab=t4}
C {lab_pin.sym} 800 1770 0 0 {name=l216 lab=tb4}
C {lab_pin.sym} 800 1830 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 800 1800 0 0 {name=l218 lab=vss}
T {minimum, static} 810 1835 0 0 0.2 0.2 {}
T {restore} 0 2110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M55 L=0.3 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l219 lab=x}
C {lab_pin.sym} 20 2170 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 20 2230 0 0 {name=l221 lab=out}
C {lab_pin.sym} 20 2200 0 0 {name=l222 lab=vdd}
T {w 8u l 0.3u: sharp edge, small trip offset} 30 2235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2200 0 0 {name=M56 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 2200 0 0 {name=l223 lab=x}
C {lab_pin.sym} 280 2170 0 0 {name=l224 lab=out}
C {lab_pin.sym} 280 2230 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 280 2200 0 0 {name=l226 lab=vss}
T {w 3u l 0.3u: trips near half supply} 290 2235 0 0 0.2 0.2 {}
