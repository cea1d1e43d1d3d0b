v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=loop_out}
T {mirror diode, long L for supply rejection} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MP2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=loop_in}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 30 0 0 {name=l8 sig_type=std_logic lab=ncas}
T {mirror, loop input gate} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MB1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 30 0 0 {name=l12 sig_type=std_logic lab=isink}
T {isink, 4 constant-gm units} 340 50 0 0 0.2 0.2 {}
T {isink, 4 branch units} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MB2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 30 0 0 {name=l16 sig_type=std_logic lab=isink}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MB3 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 30 0 0 {name=l20 sig_type=std_logic lab=isink}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MB4 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 30 0 0 {name=l24 sig_type=std_logic lab=isink}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MBT1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 1220 0 0 0 {name=l26 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 30 0 0 {name=l28 sig_type=std_logic lab=isink}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MBT2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 30 0 0 {name=l32 sig_type=std_logic lab=isink}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MBT3 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l33 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 1620 0 0 0 {name=l34 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 30 0 0 {name=l36 sig_type=std_logic lab=isink}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MBT4 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l37 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 1820 0 0 0 {name=l38 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 -30 0 0 {name=l39 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 30 0 0 {name=l40 sig_type=std_logic lab=isink}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MR1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l41 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 20 300 0 0 {name=l42 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 270 0 0 {name=l43 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 330 0 0 {name=l44 sig_type=std_logic lab=iramp}
T {iramp, 4 units} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=MR2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l45 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 220 300 0 0 {name=l46 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 270 0 0 {name=l47 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 330 0 0 {name=l48 sig_type=std_logic lab=iramp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=MR3 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l49 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 420 300 0 0 {name=l50 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 270 0 0 {name=l51 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 330 0 0 {name=l52 sig_type=std_logic lab=iramp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=MR4 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l53 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 620 300 0 0 {name=l54 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 270 0 0 {name=l55 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 330 0 0 {name=l56 sig_type=std_logic lab=iramp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MC1 W=2 L=1 model=nfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l57 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 820 300 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l59 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 820 330 0 0 {name=l60 sig_type=std_logic lab=ngate}
T {cascode diode, sets ncas} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=MC2 W=2 L=1 model=nfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l61 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1020 300 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 270 0 0 {name=l63 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1020 330 0 0 {name=l64 sig_type=std_logic lab=ndrain}
T {cascode, holds core below 1.8 V} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN1 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l65 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 300 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l67 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 330 0 0 {name=l68 sig_type=std_logic lab=vss}
T {core unit, moderate inversion} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN2_1 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l69 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1420 300 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 270 0 0 {name=l71 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 1420 330 0 0 {name=l72 sig_type=std_logic lab=vres}
T {core, K = 8 units} 1340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN2_2 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l73 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1620 300 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 270 0 0 {name=l75 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 1620 330 0 0 {name=l76 sig_type=std_logic lab=vres}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN2_3 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l77 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1820 300 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 270 0 0 {name=l79 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 1820 330 0 0 {name=l80 sig_type=std_logic lab=vres}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN2_4 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l81 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 600 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l83 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 20 630 0 0 {name=l84 sig_type=std_logic lab=vres}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN2_5 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l85 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 600 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 570 0 0 {name=l87 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 220 630 0 0 {name=l88 sig_type=std_logic lab=vres}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN2_6 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l89 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 600 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l91 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 420 630 0 0 {name=l92 sig_type=std_logic lab=vres}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN2_7 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l93 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 600 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 570 0 0 {name=l95 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 620 630 0 0 {name=l96 sig_type=std_logic lab=vres}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN2_8 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l97 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 820 600 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l99 sig_type=std_logic lab=ndrain}
C {lab_pin.sym} 820 630 0 0 {name=l100 sig_type=std_logic lab=vres}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 600 0 0 {name=MS1 W=0.42 L=20 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l101 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1020 600 0 0 {name=l102 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 570 0 0 {name=l103 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 630 0 0 {name=l104 sig_type=std_logic lab=start}
T {weak start-up pull-up} 940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MS2 W=0.42 L=1 model=nfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l105 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1220 600 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l107 sig_type=std_logic lab=start}
C {lab_pin.sym} 1220 630 0 0 {name=l108 sig_type=std_logic lab=sense}
T {cascode, keeps MS4 below 1.8 V} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MS4 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l109 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1420 600 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 570 0 0 {name=l111 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1420 630 0 0 {name=l112 sig_type=std_logic lab=vss}
T {copy of MN1, releases start-up} 1340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=MS3 W=0.42 L=1 model=nfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l113 sig_type=std_logic lab=start}
C {lab_pin.sym} 1620 600 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 570 0 0 {name=l115 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1620 630 0 0 {name=l116 sig_type=std_logic lab=vss}
T {start-up kick} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 0 1200 0 0 {name=R1 W=0.5 L=387 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l117 sig_type=std_logic lab=vres}
C {lab_pin.sym} 0 1230 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l119 sig_type=std_logic lab=vss}
T {n+ diffusion, +1400 ppm/K, 93 kohm} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=MT1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l121 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 20 1500 0 0 {name=l122 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 1470 0 0 {name=l123 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 1530 0 0 {name=l124 sig_type=std_logic lab=lift}
T {core copy into the stack} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1500 0 0 {name=MD2 W=2 L=2 model=nfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=l125 sig_type=std_logic lab=lift}
C {lab_pin.sym} 220 1500 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1470 0 0 {name=l127 sig_type=std_logic lab=lift}
C {lab_pin.sym} 220 1530 0 0 {name=l128 sig_type=std_logic lab=vgs}
T {level shift, matched to MF} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MD1 W=4 L=4 model=nfet_01v8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l129 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 420 1500 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1470 0 0 {name=l131 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 420 1530 0 0 {name=l132 sig_type=std_logic lab=vss}
T {diode, sets the branch voltage} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1500 0 0 {name=MF1 W=2 L=2 model=nfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l133 sig_type=std_logic lab=lift}
C {lab_pin.sym} 620 1500 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1470 0 0 {name=l135 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 620 1530 0 0 {name=l136 sig_type=std_logic lab=vctat}
T {follower, 2 units of MD2} 540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1500 0 0 {name=MF2 W=2 L=2 model=nfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l137 sig_type=std_logic lab=lift}
C {lab_pin.sym} 820 1500 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1470 0 0 {name=l139 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 820 1530 0 0 {name=l140 sig_type=std_logic lab=vctat}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1500 0 0 {name=MK1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l141 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 1020 1500 0 0 {name=l142 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 1470 0 0 {name=l143 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 1530 0 0 {name=l144 sig_type=std_logic lab=ctat_gate}
T {branch mirror diode, 2 units} 940 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1500 0 0 {name=MK2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l145 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 1220 1500 0 0 {name=l146 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 1470 0 0 {name=l147 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 1530 0 0 {name=l148 sig_type=std_logic lab=ctat_gate}
C {sky130_fd_pr/res_generic_nd.sym} 1400 1500 0 0 {name=R2 W=0.5 L=1548 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1470 0 0 {name=l149 sig_type=std_logic lab=vctat}
C {lab_pin.sym} 1400 1530 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1500 0 0 {name=l151 sig_type=std_logic lab=vss}
T {n+ diffusion, four times R1} 1340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MQ1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l152 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 20 1800 0 0 {name=l153 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 1770 0 0 {name=l154 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 1830 0 0 {name=l155 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=MQT1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l156 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 20 2100 0 0 {name=l157 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 2070 0 0 {name=l158 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 2130 0 0 {name=l159 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1800 0 0 {name=MQ2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 1800 0 0 {name=l160 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 220 1800 0 0 {name=l161 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 1770 0 0 {name=l162 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 1830 0 0 {name=l163 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2100 0 0 {name=MQT2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 2100 0 0 {name=l164 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 220 2100 0 0 {name=l165 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 2070 0 0 {name=l166 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 2130 0 0 {name=l167 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1800 0 0 {name=MQ3 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l168 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 420 1800 0 0 {name=l169 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 1770 0 0 {name=l170 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 1830 0 0 {name=l171 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2100 0 0 {name=MQT3 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l172 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 420 2100 0 0 {name=l173 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 2070 0 0 {name=l174 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 2130 0 0 {name=l175 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1800 0 0 {name=MQ4 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l176 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 620 1800 0 0 {name=l177 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 1770 0 0 {name=l178 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 1830 0 0 {name=l179 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2100 0 0 {name=MQT4 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 2100 0 0 {name=l180 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 620 2100 0 0 {name=l181 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 2070 0 0 {name=l182 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 2130 0 0 {name=l183 sig_type=std_logic lab=icascode}
T {icascode, 4 constant-gm units} -60 1850 0 0 0.2 0.2 {}
T {icascode, 4 branch units} -60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2400 0 0 {name=MW1 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l184 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 20 2400 0 0 {name=l185 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 2370 0 0 {name=l186 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 2430 0 0 {name=l187 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2700 0 0 {name=MW17 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l188 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 20 2700 0 0 {name=l189 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 2670 0 0 {name=l190 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 2730 0 0 {name=l191 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2400 0 0 {name=MW2 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 2400 0 0 {name=l192 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 220 2400 0 0 {name=l193 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 2370 0 0 {name=l194 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 2430 0 0 {name=l195 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2700 0 0 {name=MW18 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 2700 0 0 {name=l196 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 220 2700 0 0 {name=l197 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 2670 0 0 {name=l198 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 2730 0 0 {name=l199 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2400 0 0 {name=MW3 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 2400 0 0 {name=l200 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 420 2400 0 0 {name=l201 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 2370 0 0 {name=l202 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 2430 0 0 {name=l203 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2700 0 0 {name=MW19 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 2700 0 0 {name=l204 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 420 2700 0 0 {name=l205 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 2670 0 0 {name=l206 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 2730 0 0 {name=l207 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2400 0 0 {name=MW4 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 2400 0 0 {name=l208 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 620 2400 0 0 {name=l209 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 2370 0 0 {name=l210 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 2430 0 0 {name=l211 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2700 0 0 {name=MW20 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 2700 0 0 {name=l212 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 620 2700 0 0 {name=l213 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 2670 0 0 {name=l214 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 2730 0 0 {name=l215 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2400 0 0 {name=MW5 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l216 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 820 2400 0 0 {name=l217 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 2370 0 0 {name=l218 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 2430 0 0 {name=l219 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2700 0 0 {name=MW21 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 2700 0 0 {name=l220 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 820 2700 0 0 {name=l221 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 2670 0 0 {name=l222 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 2730 0 0 {name=l223 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 2400 0 0 {name=MW6 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 2400 0 0 {name=l224 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1020 2400 0 0 {name=l225 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 2370 0 0 {name=l226 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 2430 0 0 {name=l227 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 2700 0 0 {name=MW22 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 2700 0 0 {name=l228 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1020 2700 0 0 {name=l229 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 2670 0 0 {name=l230 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 2730 0 0 {name=l231 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2400 0 0 {name=MW7 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=l232 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1220 2400 0 0 {name=l233 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 2370 0 0 {name=l234 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 2430 0 0 {name=l235 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2700 0 0 {name=MW23 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 2700 0 0 {name=l236 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1220 2700 0 0 {name=l237 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 2670 0 0 {name=l238 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 2730 0 0 {name=l239 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2400 0 0 {name=MW8 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 2400 0 0 {name=l240 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1420 2400 0 0 {name=l241 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 2370 0 0 {name=l242 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 2430 0 0 {name=l243 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2700 0 0 {name=MW24 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 2700 0 0 {name=l244 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1420 2700 0 0 {name=l245 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 2670 0 0 {name=l246 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 2730 0 0 {name=l247 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2400 0 0 {name=MW9 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l248 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1620 2400 0 0 {name=l249 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 2370 0 0 {name=l250 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 2430 0 0 {name=l251 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2700 0 0 {name=MW25 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 2700 0 0 {name=l252 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1620 2700 0 0 {name=l253 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 2670 0 0 {name=l254 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 2730 0 0 {name=l255 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2400 0 0 {name=MW10 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1780 2400 0 0 {name=l256 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1820 2400 0 0 {name=l257 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 2370 0 0 {name=l258 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 2430 0 0 {name=l259 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2700 0 0 {name=MW26 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1780 2700 0 0 {name=l260 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1820 2700 0 0 {name=l261 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 2670 0 0 {name=l262 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 2730 0 0 {name=l263 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2400 0 0 {name=MW11 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1980 2400 0 0 {name=l264 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 2020 2400 0 0 {name=l265 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2020 2370 0 0 {name=l266 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2020 2430 0 0 {name=l267 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2700 0 0 {name=MW27 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1980 2700 0 0 {name=l268 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 2020 2700 0 0 {name=l269 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2020 2670 0 0 {name=l270 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2020 2730 0 0 {name=l271 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2400 0 0 {name=MW12 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 2400 0 0 {name=l272 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 2220 2400 0 0 {name=l273 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2220 2370 0 0 {name=l274 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2220 2430 0 0 {name=l275 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2700 0 0 {name=MW28 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 2700 0 0 {name=l276 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 2220 2700 0 0 {name=l277 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2220 2670 0 0 {name=l278 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2220 2730 0 0 {name=l279 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 2400 0 0 {name=MW13 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2380 2400 0 0 {name=l280 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 2420 2400 0 0 {name=l281 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2420 2370 0 0 {name=l282 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2420 2430 0 0 {name=l283 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 2700 0 0 {name=MW29 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2380 2700 0 0 {name=l284 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 2420 2700 0 0 {name=l285 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2420 2670 0 0 {name=l286 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2420 2730 0 0 {name=l287 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 2400 0 0 {name=MW14 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2580 2400 0 0 {name=l288 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 2620 2400 0 0 {name=l289 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2620 2370 0 0 {name=l290 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2620 2430 0 0 {name=l291 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 2700 0 0 {name=MW30 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2580 2700 0 0 {name=l292 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 2620 2700 0 0 {name=l293 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2620 2670 0 0 {name=l294 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2620 2730 0 0 {name=l295 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 2400 0 0 {name=MW15 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2780 2400 0 0 {name=l296 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 2820 2400 0 0 {name=l297 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2820 2370 0 0 {name=l298 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2820 2430 0 0 {name=l299 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 2700 0 0 {name=MW31 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2780 2700 0 0 {name=l300 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 2820 2700 0 0 {name=l301 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2820 2670 0 0 {name=l302 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2820 2730 0 0 {name=l303 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 2400 0 0 {name=MW16 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2980 2400 0 0 {name=l304 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 3020 2400 0 0 {name=l305 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 3020 2370 0 0 {name=l306 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 3020 2430 0 0 {name=l307 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 2700 0 0 {name=MW32 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2980 2700 0 0 {name=l308 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 3020 2700 0 0 {name=l309 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 3020 2670 0 0 {name=l310 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 3020 2730 0 0 {name=l311 sig_type=std_logic lab=irestore}
T {irestore, 32 units on restore_bias} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3000 0 0 {name=MCF1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l313 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 20 3000 0 0 {name=l314 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 2970 0 0 {name=l315 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 3030 0 0 {name=l316 sig_type=std_logic lab=restore_feed}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 3000 0 0 {name=MCF2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 3000 0 0 {name=l317 sig_type=std_logic lab=ctat_gate}
C {lab_pin.sym} 220 3000 0 0 {name=l318 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 2970 0 0 {name=l319 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 3030 0 0 {name=l320 sig_type=std_logic lab=restore_feed}
T {chain feed, one core and one branch unit} -60 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3000 0 0 {name=MCN1 W=4 L=8 model=nfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 3000 0 0 {name=l321 sig_type=std_logic lab=restore_feed}
C {lab_pin.sym} 420 3000 0 0 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2970 0 0 {name=l323 sig_type=std_logic lab=restore_feed}
C {lab_pin.sym} 420 3030 0 0 {name=l324 sig_type=std_logic lab=vss}
T {chain diode} 340 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 3000 0 0 {name=MCN2 W=4 L=8 model=nfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 3000 0 0 {name=l325 sig_type=std_logic lab=restore_feed}
C {lab_pin.sym} 620 3000 0 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2970 0 0 {name=l327 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 620 3030 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3000 0 0 {name=MCN3 W=4 L=8 model=nfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 3000 0 0 {name=l337 sig_type=std_logic lab=restore_feed}
C {lab_pin.sym} 820 3000 0 0 {name=l338 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2970 0 0 {name=l339 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 820 3030 0 0 {name=l340 sig_type=std_logic lab=vss}
T {chain mirror, 2 units} 540 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 3000 0 0 {name=MCP1 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 3000 0 0 {name=l341 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1020 3000 0 0 {name=l342 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 2970 0 0 {name=l343 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 3030 0 0 {name=l344 sig_type=std_logic lab=restore_bias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3000 0 0 {name=MCP2 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 3000 0 0 {name=l345 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1220 3000 0 0 {name=l346 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 2970 0 0 {name=l347 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 3030 0 0 {name=l348 sig_type=std_logic lab=restore_bias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 3000 0 0 {name=MCP3 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 3000 0 0 {name=l349 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1420 3000 0 0 {name=l350 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 2970 0 0 {name=l351 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 3030 0 0 {name=l352 sig_type=std_logic lab=restore_bias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 3000 0 0 {name=MCP4 W=1 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 3000 0 0 {name=l353 sig_type=std_logic lab=restore_bias}
C {lab_pin.sym} 1620 3000 0 0 {name=l354 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 2970 0 0 {name=l355 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 3030 0 0 {name=l356 sig_type=std_logic lab=restore_bias}
T {restore_bias diode, 4 units} 940 3050 0 0 0.2 0.2 {}
T {The irestore units have a gate of their own. The charge they move when the restore switch closes settles on MCP1 to MCP4 and never reaches loop_out or ctat_gate.} -60 3120 0 0 0.2 0.2 {}
C {iopin.sym} 400 1200 0 0 {name=p1 lab=vddh}
C {iopin.sym} 550 1200 0 0 {name=p2 lab=vss}
C {opin.sym} 700 1200 0 0 {name=p3 lab=isink}
C {opin.sym} 850 1200 0 0 {name=p4 lab=icascode}
C {opin.sym} 1000 1200 0 0 {name=p5 lab=irestore}
C {opin.sym} 1150 1200 0 0 {name=p6 lab=iramp}
C {opin.sym} 1300 1200 0 0 {name=p7 lab=loop_out}
C {ipin.sym} 1450 1200 0 0 {name=p8 lab=loop_in}
