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
T {isink, 8 units} 340 50 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MB5 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1220 0 0 0 {name=l26 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 30 0 0 {name=l28 sig_type=std_logic lab=isink}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MB6 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 30 0 0 {name=l32 sig_type=std_logic lab=isink}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MB7 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l33 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1620 0 0 0 {name=l34 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 30 0 0 {name=l36 sig_type=std_logic lab=isink}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MB8 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l37 sig_type=std_logic lab=loop_out}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=MK1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l600 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 20 1500 0 0 {name=l601 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 1470 0 0 {name=l602 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 1530 0 0 {name=l603 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1500 0 0 {name=MK2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=l604 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 220 1500 0 0 {name=l605 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 1470 0 0 {name=l606 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 1530 0 0 {name=l607 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1500 0 0 {name=MK3 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l608 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 420 1500 0 0 {name=l609 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 1470 0 0 {name=l610 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 1530 0 0 {name=l611 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1500 0 0 {name=MK4 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l612 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 620 1500 0 0 {name=l613 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 1470 0 0 {name=l614 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 1530 0 0 {name=l615 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1500 0 0 {name=MK5 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l616 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 820 1500 0 0 {name=l617 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 1470 0 0 {name=l618 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 1530 0 0 {name=l619 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1500 0 0 {name=MK6 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l620 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1020 1500 0 0 {name=l621 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 1470 0 0 {name=l622 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 1530 0 0 {name=l623 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1500 0 0 {name=MK7 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l624 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1220 1500 0 0 {name=l625 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 1470 0 0 {name=l626 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 1530 0 0 {name=l627 sig_type=std_logic lab=icascode}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1500 0 0 {name=MK8 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 1500 0 0 {name=l628 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1420 1500 0 0 {name=l629 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 1470 0 0 {name=l630 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 1530 0 0 {name=l631 sig_type=std_logic lab=icascode}
T {icascode, 8 units} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MT1 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l632 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 20 1800 0 0 {name=l633 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 1770 0 0 {name=l634 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 1830 0 0 {name=l635 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1800 0 0 {name=MT2 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 1800 0 0 {name=l636 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 220 1800 0 0 {name=l637 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 1770 0 0 {name=l638 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 1830 0 0 {name=l639 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1800 0 0 {name=MT3 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l640 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 420 1800 0 0 {name=l641 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 1770 0 0 {name=l642 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 1830 0 0 {name=l643 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1800 0 0 {name=MT4 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l644 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 620 1800 0 0 {name=l645 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 1770 0 0 {name=l646 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 1830 0 0 {name=l647 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1800 0 0 {name=MT5 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l648 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 820 1800 0 0 {name=l649 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 1770 0 0 {name=l650 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 1830 0 0 {name=l651 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1800 0 0 {name=MT6 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=l652 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1020 1800 0 0 {name=l653 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 1770 0 0 {name=l654 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 1830 0 0 {name=l655 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MT7 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l656 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1220 1800 0 0 {name=l657 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 1770 0 0 {name=l658 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 1830 0 0 {name=l659 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1800 0 0 {name=MT8 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 1800 0 0 {name=l660 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1420 1800 0 0 {name=l661 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 1770 0 0 {name=l662 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 1830 0 0 {name=l663 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1800 0 0 {name=MT9 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l664 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1620 1800 0 0 {name=l665 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 1770 0 0 {name=l666 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 1830 0 0 {name=l667 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1800 0 0 {name=MT10 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1780 1800 0 0 {name=l668 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1820 1800 0 0 {name=l669 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 1770 0 0 {name=l670 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 1830 0 0 {name=l671 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1800 0 0 {name=MT11 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l672 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 2020 1800 0 0 {name=l673 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2020 1770 0 0 {name=l674 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2020 1830 0 0 {name=l675 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1800 0 0 {name=MT12 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 1800 0 0 {name=l676 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 2220 1800 0 0 {name=l677 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2220 1770 0 0 {name=l678 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2220 1830 0 0 {name=l679 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1800 0 0 {name=MT13 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2380 1800 0 0 {name=l680 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 2420 1800 0 0 {name=l681 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2420 1770 0 0 {name=l682 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2420 1830 0 0 {name=l683 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1800 0 0 {name=MT14 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2580 1800 0 0 {name=l684 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 2620 1800 0 0 {name=l685 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2620 1770 0 0 {name=l686 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2620 1830 0 0 {name=l687 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1800 0 0 {name=MT15 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2780 1800 0 0 {name=l688 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 2820 1800 0 0 {name=l689 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2820 1770 0 0 {name=l690 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2820 1830 0 0 {name=l691 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1800 0 0 {name=MT16 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2980 1800 0 0 {name=l692 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 3020 1800 0 0 {name=l693 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 3020 1770 0 0 {name=l694 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 3020 1830 0 0 {name=l695 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=MT17 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l696 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 20 2100 0 0 {name=l697 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 2070 0 0 {name=l698 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 2130 0 0 {name=l699 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2100 0 0 {name=MT18 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 180 2100 0 0 {name=l700 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 220 2100 0 0 {name=l701 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 2070 0 0 {name=l702 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 220 2130 0 0 {name=l703 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2100 0 0 {name=MT19 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l704 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 420 2100 0 0 {name=l705 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 2070 0 0 {name=l706 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 420 2130 0 0 {name=l707 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2100 0 0 {name=MT20 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 580 2100 0 0 {name=l708 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 620 2100 0 0 {name=l709 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 2070 0 0 {name=l710 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 2130 0 0 {name=l711 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2100 0 0 {name=MT21 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l712 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 820 2100 0 0 {name=l713 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 2070 0 0 {name=l714 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 2130 0 0 {name=l715 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 2100 0 0 {name=MT22 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 2100 0 0 {name=l716 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1020 2100 0 0 {name=l717 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 2070 0 0 {name=l718 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 2130 0 0 {name=l719 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2100 0 0 {name=MT23 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1180 2100 0 0 {name=l720 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1220 2100 0 0 {name=l721 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 2070 0 0 {name=l722 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 2130 0 0 {name=l723 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2100 0 0 {name=MT24 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1380 2100 0 0 {name=l724 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1420 2100 0 0 {name=l725 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 2070 0 0 {name=l726 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 2130 0 0 {name=l727 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2100 0 0 {name=MT25 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 2100 0 0 {name=l728 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1620 2100 0 0 {name=l729 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 2070 0 0 {name=l730 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1620 2130 0 0 {name=l731 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2100 0 0 {name=MT26 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1780 2100 0 0 {name=l732 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 1820 2100 0 0 {name=l733 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 2070 0 0 {name=l734 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 2130 0 0 {name=l735 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2100 0 0 {name=MT27 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1980 2100 0 0 {name=l736 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 2020 2100 0 0 {name=l737 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2020 2070 0 0 {name=l738 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2020 2130 0 0 {name=l739 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2100 0 0 {name=MT28 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 2100 0 0 {name=l740 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 2220 2100 0 0 {name=l741 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2220 2070 0 0 {name=l742 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2220 2130 0 0 {name=l743 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 2100 0 0 {name=MT29 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2380 2100 0 0 {name=l744 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 2420 2100 0 0 {name=l745 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2420 2070 0 0 {name=l746 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2420 2130 0 0 {name=l747 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 2100 0 0 {name=MT30 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2580 2100 0 0 {name=l748 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 2620 2100 0 0 {name=l749 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2620 2070 0 0 {name=l750 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2620 2130 0 0 {name=l751 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 2100 0 0 {name=MT31 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2780 2100 0 0 {name=l752 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 2820 2100 0 0 {name=l753 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2820 2070 0 0 {name=l754 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2820 2130 0 0 {name=l755 sig_type=std_logic lab=irestore}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 2100 0 0 {name=MT32 W=4 L=8 model=pfet_g5v0d10v5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2980 2100 0 0 {name=l756 sig_type=std_logic lab=loop_out}
C {lab_pin.sym} 3020 2100 0 0 {name=l757 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 3020 2070 0 0 {name=l758 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 3020 2130 0 0 {name=l759 sig_type=std_logic lab=irestore}
T {irestore, 32 units} -60 1850 0 0 0.2 0.2 {}
C {iopin.sym} 400 1200 0 0 {name=p1 lab=vddh}
C {iopin.sym} 550 1200 0 0 {name=p2 lab=vss}
C {opin.sym} 700 1200 0 0 {name=p3 lab=isink}
C {opin.sym} 850 1200 0 0 {name=p4 lab=iramp}
C {opin.sym} 1000 1200 0 0 {name=p5 lab=loop_out}
C {ipin.sym} 1150 1200 0 0 {name=p6 lab=loop_in}
C {opin.sym} 1300 1200 0 0 {name=p7 lab=icascode}
C {opin.sym} 1450 1200 0 0 {name=p8 lab=irestore}
