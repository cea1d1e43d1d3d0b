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
C {lab_pin.sym} 420 30 0 0 {name=l12 sig_type=std_logic lab=ibias}
T {ibias, 8 units} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MB2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 30 0 0 {name=l16 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MB3 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 30 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MB4 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 30 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MB5 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1220 0 0 0 {name=l26 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 30 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MB6 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 30 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MB7 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l33 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1620 0 0 0 {name=l34 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 30 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MB8 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l37 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1820 0 0 0 {name=l38 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 -30 0 0 {name=l39 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 30 0 0 {name=l40 sig_type=std_logic lab=ibias}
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
C {iopin.sym} 400 1200 0 0 {name=p1 lab=vddh}
C {iopin.sym} 550 1200 0 0 {name=p2 lab=vss}
C {opin.sym} 700 1200 0 0 {name=p3 lab=ibias}
C {opin.sym} 850 1200 0 0 {name=p4 lab=iramp}
C {opin.sym} 1000 1200 0 0 {name=p5 lab=loop_out}
C {ipin.sym} 1150 1200 0 0 {name=p6 lab=loop_in}
