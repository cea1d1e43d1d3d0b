v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_driver.sch: array gate driver with kick, sink and ramp} -100 -300 0 0 0.4 0.4 {}
T {At the wake edge the kick pulls pg through the dead zone until its follower stops, then the sink on the replica sets it.} -100 -200 0 0 0.25 0.25 {}
T {When inject falls the hold gate opens and iramp discharges sg, so the sink and the array ramp to zero.} -100 -160 0 0 0.25 0.25 {}
T {active keeps the sink enabled until sg falls below the done detector, then the keeper closes.} -100 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MREP W=168 L=0.5 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vddh}
T {replica, 3 array units of 8 fingers, K = 20} -60 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MKEEP W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=kgate}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vddh}
T {weak keeper, leakage only} 200 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MKF W=300 L=0.5 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=kick_top}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=kick_ref}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vddh}
T {kick follower, stops at kick_ref + |Vgs|} 460 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 780 0 0 0 {name=MKC W=300 L=0.9 nf=20 mult=1 model=nfet_05v0_nvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=kick_top}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {native cascode, gate on vdd} 720 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MKS W=96 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=kick_stop_b}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=kick_low}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {kick stop, opens after two delay gates} 980 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MKT W=96 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=kick_low}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {kick start, gate straight on inject} 1240 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 0 0 0 {name=MKD1 W=2.8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 30 0 1 {name=l25 sig_type=std_logic lab=kick_diode}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=kick_diode}
C {lab_pin.sym} 1580 -30 0 1 {name=l27 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vddh}
T {stop diodes, bulk on vddh like the follower, 2.8 um so that the kick carries pg past the threshold at ss_cold without an overshoot at ff_hot} 1500 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 0 0 0 {name=MKD2 W=2.8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 30 0 1 {name=l29 sig_type=std_logic lab=kick_ref}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=kick_ref}
C {lab_pin.sym} 1840 -30 0 1 {name=l31 sig_type=std_logic lab=kick_diode}
C {lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 320 0 0 {name=MKRC W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=kick_ref}
C {lab_pin.sym} -20 320 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l35 sig_type=std_logic lab=kick_sink}
C {lab_pin.sym} 20 320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {keeps kick_ref off the 1.8 V mirror} -60 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MKRM W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 290 0 1 {name=l37 sig_type=std_logic lab=kick_sink}
C {lab_pin.sym} 240 320 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 350 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {copy of the sink diode} 200 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 320 0 0 {name=CKREF W=31.62 L=31.62 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l41 sig_type=std_logic lab=kick_ref}
C {lab_pin.sym} 520 350 0 0 {name=l42 sig_type=std_logic lab=vddh}
T {holds kick_ref to vddh, 2 pF because 0.5 pF let the kick overshoot to 71 mA} 460 380 0 0 0.18 0.18 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 780 320 0 0 {name=XDLY1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 320 0 0 {name=l43 sig_type=std_logic lab=inject}
C {lab_pin.sym} 820 320 0 1 {name=l44 sig_type=std_logic lab=delay_1}
T {timeout, two delay gates} 720 380 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_8.sym} 1300 320 0 0 {name=XSTOP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 320 0 0 {name=l47 sig_type=std_logic lab=delay_2}
C {lab_pin.sym} 1340 320 0 1 {name=l48 sig_type=std_logic lab=kick_stop_b}
C {sky130_stdcells/inv_1.sym} 1560 320 0 0 {name=XINJB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1520 320 0 0 {name=l951 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1600 320 0 1 {name=l952 sig_type=std_logic lab=inject_b}
T {active is a dynamic node, so it has one DC state} 1500 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 320 0 0 {name=MSET W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 290 0 1 {name=l901 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 320 0 0 {name=l902 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 1840 350 0 1 {name=l903 sig_type=std_logic lab=active}
C {lab_pin.sym} 1840 320 0 1 {name=l904 sig_type=std_logic lab=vdd}
T {sets active while inject is high} 1760 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2880 0 0 {name=MRESET W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 2850 0 1 {name=l905 sig_type=std_logic lab=active}
C {lab_pin.sym} 1540 2880 0 0 {name=l906 sig_type=std_logic lab=done}
C {lab_pin.sym} 1580 2910 0 1 {name=l907 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2880 0 1 {name=l908 sig_type=std_logic lab=vss}
T {clears active when the ramp is done} 1500 2940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2880 0 0 {name=MLEAK W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 2850 0 1 {name=l909 sig_type=std_logic lab=active}
C {lab_pin.sym} 1800 2880 0 0 {name=l910 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1840 2910 0 1 {name=l911 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2880 0 1 {name=l912 sig_type=std_logic lab=vss}
T {0.4 uA bleed, the only DC path of active} 1760 2940 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 2880 0 0 {name=CACTIVE W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2080 2850 0 1 {name=l990 sig_type=std_logic lab=active}
C {lab_pin.sym} 2080 2910 0 1 {name=l991 sig_type=std_logic lab=vss}
T {0.5 pF keeps the ramp state} 2020 2940 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 2340 2880 0 0 {name=XACTB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2300 2880 0 0 {name=l953 sig_type=std_logic lab=active}
C {lab_pin.sym} 2380 2880 0 1 {name=l954 sig_type=std_logic lab=active_b}
C {sky130_stdcells/or2_4.sym} 0 640 0 0 {name=XSWEN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 620 0 0 {name=l55 sig_type=std_logic lab=inject}
C {lab_pin.sym} -60 660 0 0 {name=l56 sig_type=std_logic lab=active}
C {lab_pin.sym} 60 640 0 1 {name=l57 sig_type=std_logic lab=sw_en}
C {sky130_stdcells/nor2_1.sym} 260 640 0 0 {name=XRAMP VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 620 0 0 {name=l58 sig_type=std_logic lab=inject}
C {lab_pin.sym} 200 660 0 0 {name=l59 sig_type=std_logic lab=active_b}
C {lab_pin.sym} 320 640 0 1 {name=l60 sig_type=std_logic lab=ramping}
C {sky130_stdcells/inv_1.sym} 520 640 0 0 {name=XHOLD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 480 640 0 0 {name=l61 sig_type=std_logic lab=ramping}
C {lab_pin.sym} 560 640 0 1 {name=l62 sig_type=std_logic lab=hold}
C {sky130_stdcells/inv_16.sym} 780 640 0 0 {name=XENB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 640 0 0 {name=l63 sig_type=std_logic lab=enable_fast_b}
C {lab_pin.sym} 820 640 0 1 {name=l64 sig_type=std_logic lab=enable_base}
C {sky130_stdcells/nor2_4.sym} 2340 3200 0 0 {name=XENF VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2280 3180 0 0 {name=l1401 sig_type=std_logic lab=inject}
C {lab_pin.sym} 2280 3220 0 0 {name=l1402 sig_type=std_logic lab=active}
C {lab_pin.sym} 2400 3200 0 1 {name=l1403 sig_type=std_logic lab=enable_fast_b}
T {base enable in two stages from inject, because the extracted or2 and buf_16 came 0.3 ns late at ss_cold} 2280 3260 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_2.sym} 1040 640 0 0 {name=XENBN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 640 0 0 {name=l65 sig_type=std_logic lab=sw_en}
C {lab_pin.sym} 1080 640 0 1 {name=l66 sig_type=std_logic lab=enable_base_b}
C {sky130_stdcells/nand2_1.sym} 1560 640 0 0 {name=XENN1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1500 620 0 0 {name=l70 sig_type=std_logic lab=sw_en}
C {lab_pin.sym} 1500 660 0 0 {name=l71 sig_type=std_logic lab=strength1}
C {lab_pin.sym} 1620 640 0 1 {name=l72 sig_type=std_logic lab=enable_1_b}
C {sky130_stdcells/nand2_1.sym} 0 960 0 0 {name=XENN2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 940 0 0 {name=l76 sig_type=std_logic lab=sw_en}
C {lab_pin.sym} -60 980 0 0 {name=l77 sig_type=std_logic lab=strength2}
C {lab_pin.sym} 60 960 0 1 {name=l78 sig_type=std_logic lab=enable_2_b}
C {sky130_stdcells/nand2_1.sym} 520 960 0 0 {name=XENN3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 940 0 0 {name=l82 sig_type=std_logic lab=sw_en}
C {lab_pin.sym} 460 980 0 0 {name=l83 sig_type=std_logic lab=strength3}
C {lab_pin.sym} 580 960 0 1 {name=l84 sig_type=std_logic lab=enable_3_b}
C {sky130_stdcells/nand2_1.sym} 1040 960 0 0 {name=XENN4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 940 0 0 {name=l88 sig_type=std_logic lab=sw_en}
C {lab_pin.sym} 980 980 0 0 {name=l89 sig_type=std_logic lab=strength4}
C {lab_pin.sym} 1100 960 0 1 {name=l90 sig_type=std_logic lab=enable_4_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 960 0 0 {name=MCB W=49.6 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 930 0 1 {name=l91 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 960 0 0 {name=l92 sig_type=std_logic lab=enable_base}
C {lab_pin.sym} 1320 990 0 1 {name=l93 sig_type=std_logic lab=drain_base}
C {lab_pin.sym} 1320 960 0 1 {name=l94 sig_type=std_logic lab=vss}
T {5 V cascode, keeps vddh off the sink} 1240 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=MSB W=248 L=0.5 nf=248 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 930 0 1 {name=l95 sig_type=std_logic lab=drain_base}
C {lab_pin.sym} 1540 960 0 0 {name=l96 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1580 990 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 960 0 1 {name=l98 sig_type=std_logic lab=vss}
T {base sink, 1 um fingers matched to the diode} 1500 1020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 960 0 0 {name=MC1 W=3.0 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 930 0 1 {name=l99 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1800 960 0 0 {name=l100 sig_type=std_logic lab=enable_1}
C {lab_pin.sym} 1840 990 0 1 {name=l101 sig_type=std_logic lab=drain_1}
C {lab_pin.sym} 1840 960 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MS1 W=15 L=0.5 nf=15 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1250 0 1 {name=l103 sig_type=std_logic lab=drain_1}
C {lab_pin.sym} -20 1280 0 0 {name=l104 sig_type=std_logic lab=sg}
C {lab_pin.sym} 20 1310 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l106 sig_type=std_logic lab=vss}
T {strength1, 15 fingers} -60 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1280 0 0 {name=MC2 W=6.0 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 1250 0 1 {name=l107 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 1280 0 0 {name=l108 sig_type=std_logic lab=enable_2}
C {lab_pin.sym} 280 1310 0 1 {name=l109 sig_type=std_logic lab=drain_2}
C {lab_pin.sym} 280 1280 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1280 0 0 {name=MS2 W=30 L=0.5 nf=30 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1250 0 1 {name=l111 sig_type=std_logic lab=drain_2}
C {lab_pin.sym} 500 1280 0 0 {name=l112 sig_type=std_logic lab=sg}
C {lab_pin.sym} 540 1310 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1280 0 1 {name=l114 sig_type=std_logic lab=vss}
T {strength2, 30 fingers} 460 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1280 0 0 {name=MC3 W=12.0 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1250 0 1 {name=l115 sig_type=std_logic lab=pg}
C {lab_pin.sym} 760 1280 0 0 {name=l116 sig_type=std_logic lab=enable_3}
C {lab_pin.sym} 800 1310 0 1 {name=l117 sig_type=std_logic lab=drain_3}
C {lab_pin.sym} 800 1280 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1280 0 0 {name=MS3 W=60 L=0.5 nf=60 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1250 0 1 {name=l119 sig_type=std_logic lab=drain_3}
C {lab_pin.sym} 1020 1280 0 0 {name=l120 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1060 1310 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1280 0 1 {name=l122 sig_type=std_logic lab=vss}
T {strength3, 60 fingers} 980 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1280 0 0 {name=MC4 W=24.0 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1250 0 1 {name=l123 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 1280 0 0 {name=l124 sig_type=std_logic lab=enable_4}
C {lab_pin.sym} 1320 1310 0 1 {name=l125 sig_type=std_logic lab=drain_4}
C {lab_pin.sym} 1320 1280 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1280 0 0 {name=MS4 W=120 L=0.5 nf=120 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1250 0 1 {name=l127 sig_type=std_logic lab=drain_4}
C {lab_pin.sym} 1540 1280 0 0 {name=l128 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1580 1310 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1280 0 1 {name=l130 sig_type=std_logic lab=vss}
T {strength4, 120 fingers} 1500 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1280 0 0 {name=CQB W=4.31 L=4.31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 0 {name=l131 sig_type=std_logic lab=enable_base_b}
C {lab_pin.sym} 1820 1310 0 0 {name=l132 sig_type=std_logic lab=sg}
T {cancels cascode kickback on sg, 0.15 fF a finger} 1760 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CQ2 W=2.0 L=2.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l133 sig_type=std_logic lab=enable_2_b}
C {lab_pin.sym} 0 1630 0 0 {name=l134 sig_type=std_logic lab=sg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1600 0 0 {name=CQ3 W=2.12 L=2.12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l135 sig_type=std_logic lab=enable_3_b}
C {lab_pin.sym} 260 1630 0 0 {name=l136 sig_type=std_logic lab=sg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1600 0 0 {name=CQ4 W=3.0 L=3.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l137 sig_type=std_logic lab=enable_4_b}
C {lab_pin.sym} 520 1630 0 0 {name=l138 sig_type=std_logic lab=sg}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=MDIODE W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 1570 0 1 {name=l139 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 760 1600 0 0 {name=l140 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 1630 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1600 0 1 {name=l142 sig_type=std_logic lab=vss}
T {sink diode, one finger in the middle of the sink array, drain held like the sink drains} 720 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1600 0 0 {name=MHOLDN W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1570 0 1 {name=l143 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 1600 0 0 {name=l144 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1060 1630 0 1 {name=l145 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1060 1600 0 1 {name=l146 sig_type=std_logic lab=vss}
T {hold gate, low Vt to conduct at ss_cold; 16 um so the reservoir takes a kick within 1 ns} 980 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1600 0 0 {name=MHOLDP W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1630 0 1 {name=l147 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 1600 0 0 {name=l148 sig_type=std_logic lab=ramping}
C {lab_pin.sym} 1320 1570 0 1 {name=l149 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1320 1600 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1600 0 0 {name=MRD W=3 L=8 nf=3 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1570 0 1 {name=l151 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 1540 1600 0 0 {name=l152 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 1580 1630 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1600 0 1 {name=l154 sig_type=std_logic lab=vss}
T {ramp mirror of 1/8 units, three in MRD and four in MRM, interdigitated between two dummies. A third above unity centres the ramp of the drawn driver, whose sink gate carries some 0.4 pF of wiring, between the passive corners} 1500 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1600 0 0 {name=MRM W=4 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 1570 0 1 {name=l155 sig_type=std_logic lab=ramp_source}
C {lab_pin.sym} 1800 1600 0 0 {name=l156 sig_type=std_logic lab=iramp}
C {lab_pin.sym} 1840 1630 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1600 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MRS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1890 0 1 {name=l159 sig_type=std_logic lab=sg}
C {lab_pin.sym} -20 1920 0 0 {name=l160 sig_type=std_logic lab=ramping}
C {lab_pin.sym} 20 1950 0 1 {name=l161 sig_type=std_logic lab=ramp_source}
C {lab_pin.sym} 20 1920 0 1 {name=l162 sig_type=std_logic lab=vss}
T {ramp switch} -60 1980 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1920 0 0 {name=CRAMP W=11.07 L=11.07 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 1890 0 0 {name=l163 sig_type=std_logic lab=sg}
C {lab_pin.sym} 260 1950 0 0 {name=l164 sig_type=std_logic lab=vss}
T {integrator, one MIM unit of 11.07 um (0.25 pF), in one row with the two units of CT0 and the four of CT1} 200 1980 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1920 0 0 {name=CT0 W=15.65 L=15.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1890 0 0 {name=l165 sig_type=std_logic lab=sg}
C {lab_pin.sym} 520 1950 0 0 {name=l166 sig_type=std_logic lab=toff_cap_0}
T {toff0 adds a quarter of the whole sg capacitance} 460 1980 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1920 0 0 {name=CT1 W=22.14 L=22.14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 780 1890 0 0 {name=l167 sig_type=std_logic lab=sg}
C {lab_pin.sym} 780 1950 0 0 {name=l168 sig_type=std_logic lab=toff_cap_1}
T {toff1 adds a half} 720 1980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1920 0 0 {name=MT0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1890 0 1 {name=l169 sig_type=std_logic lab=toff_cap_0}
C {lab_pin.sym} 1020 1920 0 0 {name=l170 sig_type=std_logic lab=toff0}
C {lab_pin.sym} 1060 1950 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1920 0 1 {name=l172 sig_type=std_logic lab=vss}
T {bottom-plate switch, source on vss so it stays on at ss_cold} 980 1980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1920 0 0 {name=MT1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1890 0 1 {name=l173 sig_type=std_logic lab=toff_cap_1}
C {lab_pin.sym} 1280 1920 0 0 {name=l174 sig_type=std_logic lab=toff1}
C {lab_pin.sym} 1320 1950 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1920 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1920 0 0 {name=MDN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1890 0 1 {name=l177 sig_type=std_logic lab=done_sense}
C {lab_pin.sym} 1540 1920 0 0 {name=l178 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1580 1950 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1920 0 1 {name=l180 sig_type=std_logic lab=vss}
T {trips near 3% of peak current} 1500 1980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1920 0 0 {name=MDP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 1950 0 1 {name=l181 sig_type=std_logic lab=done_sense}
C {lab_pin.sym} 1800 1920 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1890 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1920 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} 1760 1980 0 0 0.18 0.18 {}
C {sky130_stdcells/buf_1.sym} 0 2240 0 0 {name=XDONE VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2240 0 0 {name=l185 sig_type=std_logic lab=done_sense}
C {lab_pin.sym} 40 2240 0 1 {name=l186 sig_type=std_logic lab=done}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 3200 0 0 {name=MC0 W=1.6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 3170 0 1 {name=l1004 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 3200 0 0 {name=l1005 sig_type=std_logic lab=enable_0}
C {lab_pin.sym} 280 3230 0 1 {name=l1006 sig_type=std_logic lab=drain_0}
C {lab_pin.sym} 280 3200 0 1 {name=l1007 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 3200 0 0 {name=MS0 W=8 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 3170 0 1 {name=l1008 sig_type=std_logic lab=drain_0}
C {lab_pin.sym} 500 3200 0 0 {name=l1009 sig_type=std_logic lab=sg}
C {lab_pin.sym} 540 3230 0 1 {name=l1010 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3200 0 1 {name=l1011 sig_type=std_logic lab=vss}
T {strength0, 8 fingers} 460 3260 0 0 0.18 0.18 {}
C {ipin.sym} 1500 2720 0 0 {name=p16 lab=strength0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 3200 0 0 {name=MCD W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 3170 0 1 {name=l1101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 760 3200 0 0 {name=l1102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 3230 0 1 {name=l1103 sig_type=std_logic lab=diode_drain}
C {lab_pin.sym} 800 3200 0 1 {name=l1104 sig_type=std_logic lab=vss}
T {diode cascode, gate on vdd like the enabled sink cascodes, 0.42/1 for their 0.2/0.5 a finger} 720 3260 0 0 0.18 0.18 {}
C {iopin.sym} 0 2560 0 0 {name=p1 lab=vddh}
C {iopin.sym} 150 2560 0 0 {name=p2 lab=vdd}
C {iopin.sym} 300 2560 0 0 {name=p3 lab=vss}
C {ipin.sym} 450 2560 0 0 {name=p4 lab=inject}
C {ipin.sym} 600 2560 0 0 {name=p5 lab=toff1}
C {ipin.sym} 750 2560 0 0 {name=p6 lab=toff0}
C {ipin.sym} 900 2560 0 0 {name=p7 lab=strength4}
C {ipin.sym} 1050 2560 0 0 {name=p8 lab=strength3}
C {ipin.sym} 1200 2560 0 0 {name=p9 lab=strength2}
C {ipin.sym} 1350 2560 0 0 {name=p10 lab=strength1}
C {ipin.sym} 1500 2560 0 0 {name=p11 lab=ibias}
C {ipin.sym} 1650 2560 0 0 {name=p12 lab=iramp}
C {ipin.sym} 1800 2560 0 0 {name=p13 lab=kgate}
C {opin.sym} 1950 2560 0 0 {name=p14 lab=pg}
C {opin.sym} 2100 2560 0 0 {name=p15 lab=sw_en}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1600 0 0 {name=CRES1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2080 1570 0 1 {name=l3001 sig_type=std_logic lab=reservoir}
C {lab_pin.sym} 2080 1630 0 1 {name=l3002 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1600 0 0 {name=CRES2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2240 1570 0 1 {name=l3003 sig_type=std_logic lab=reservoir}
C {lab_pin.sym} 2240 1630 0 1 {name=l3004 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1600 0 0 {name=CRES3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l3005 sig_type=std_logic lab=reservoir}
C {lab_pin.sym} 2400 1630 0 1 {name=l3006 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 1600 0 0 {name=CRES4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2560 1570 0 1 {name=l3007 sig_type=std_logic lab=reservoir}
C {lab_pin.sym} 2560 1630 0 1 {name=l3008 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 1600 0 0 {name=CRES5 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 1 {name=l3009 sig_type=std_logic lab=reservoir}
C {lab_pin.sym} 2720 1630 0 1 {name=l3010 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1600 0 0 {name=CRES6 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2880 1570 0 1 {name=l3011 sig_type=std_logic lab=reservoir}
C {lab_pin.sym} 2880 1630 0 1 {name=l3012 sig_type=std_logic lab=vss}
T {sink gate reservoir, six 30 x 30 um MIM units (10.9 pF, four times the sink gate): a kick into sg during the on-time moves it a fifth as far; the vss plate is the bottom one and shields the rows below} 2020 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1800 0 0 {name=MRESN W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1770 0 1 {name=l3013 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2060 1800 0 0 {name=l3014 sig_type=std_logic lab=res_on}
C {lab_pin.sym} 2100 1830 0 1 {name=l3015 sig_type=std_logic lab=reservoir}
C {lab_pin.sym} 2100 1800 0 1 {name=l3016 sig_type=std_logic lab=vss}
T {reservoir switch, sized like the hold gate} 2020 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1800 0 0 {name=MRESP W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 1830 0 1 {name=l3017 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2320 1800 0 0 {name=l3018 sig_type=std_logic lab=res_on_b}
C {lab_pin.sym} 2360 1770 0 1 {name=l3019 sig_type=std_logic lab=reservoir}
C {lab_pin.sym} 2360 1800 0 1 {name=l3020 sig_type=std_logic lab=vdd}
C {sky130_stdcells/nand2_1.sym} 2660 1800 0 0 {name=XRESN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2600 1780 0 0 {name=l3021 sig_type=std_logic lab=restore}
C {lab_pin.sym} 2600 1820 0 0 {name=l3022 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 2720 1800 0 1 {name=l3023 sig_type=std_logic lab=res_on}
C {sky130_stdcells/inv_1.sym} 2900 1800 0 0 {name=XRESB VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2860 1800 0 0 {name=l3024 sig_type=std_logic lab=res_on}
C {lab_pin.sym} 2940 1800 0 1 {name=l3025 sig_type=std_logic lab=res_on_b}
T {reservoir open while restore is high and inject low} 2580 1860 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2000 0 0 {name=MRSET W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 2030 0 1 {name=l3026 sig_type=std_logic lab=restore}
C {lab_pin.sym} 2060 2000 0 0 {name=l3027 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2100 1970 0 1 {name=l3028 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 2000 0 1 {name=l3029 sig_type=std_logic lab=vdd}
T {holds restore high through the ramp} 2020 2060 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2000 0 0 {name=MRBLEED W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 1970 0 1 {name=l3030 sig_type=std_logic lab=restore}
C {lab_pin.sym} 2320 2000 0 0 {name=l3031 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2360 2030 0 1 {name=l3032 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 2000 0 1 {name=l3033 sig_type=std_logic lab=vss}
T {0.4 uA bleed like that of active: restore falls some 0.5 us after the ramp ends} 2280 2060 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2000 0 0 {name=CRESTORE W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2600 1970 0 1 {name=l3034 sig_type=std_logic lab=restore}
C {lab_pin.sym} 2600 2030 0 1 {name=l3035 sig_type=std_logic lab=vss}
T {0.2 pF: the diode restores sg alone before the reservoir rejoins it} 2540 2060 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_1.sym} 2080 2240 0 0 {name=XSB0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2040 2240 0 0 {name=l3101 sig_type=std_logic lab=strength0}
C {lab_pin.sym} 2120 2240 0 1 {name=l3102 sig_type=std_logic lab=strength0_b}
C {sky130_stdcells/inv_1.sym} 2280 2240 0 0 {name=XSB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2240 2240 0 0 {name=l3103 sig_type=std_logic lab=strength1}
C {lab_pin.sym} 2320 2240 0 1 {name=l3104 sig_type=std_logic lab=strength1_b}
C {sky130_stdcells/inv_1.sym} 2480 2240 0 0 {name=XSB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2440 2240 0 0 {name=l3105 sig_type=std_logic lab=strength2}
C {lab_pin.sym} 2520 2240 0 1 {name=l3106 sig_type=std_logic lab=strength2_b}
C {sky130_stdcells/inv_1.sym} 2680 2240 0 0 {name=XSB3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2640 2240 0 0 {name=l3107 sig_type=std_logic lab=strength3}
C {lab_pin.sym} 2720 2240 0 1 {name=l3108 sig_type=std_logic lab=strength3_b}
C {sky130_stdcells/inv_1.sym} 2880 2240 0 0 {name=XSB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2840 2240 0 0 {name=l3109 sig_type=std_logic lab=strength4}
C {lab_pin.sym} 2920 2240 0 1 {name=l3110 sig_type=std_logic lab=strength4_b}
T {static strength complements for the bit gates} 2020 2300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3680 2480 0 0 {name=MGN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3700 2450 0 1 {name=l3201 sig_type=std_logic lab=enable_bits}
C {lab_pin.sym} 3660 2480 0 0 {name=l3202 sig_type=std_logic lab=strength0}
C {lab_pin.sym} 3700 2510 0 1 {name=l3203 sig_type=std_logic lab=enable_0}
C {lab_pin.sym} 3700 2480 0 1 {name=l3204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3810 2480 0 0 {name=MGP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3830 2510 0 1 {name=l3205 sig_type=std_logic lab=enable_bits}
C {lab_pin.sym} 3790 2480 0 0 {name=l3206 sig_type=std_logic lab=strength0_b}
C {lab_pin.sym} 3830 2450 0 1 {name=l3207 sig_type=std_logic lab=enable_0}
C {lab_pin.sym} 3830 2480 0 1 {name=l3208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3940 2480 0 0 {name=MGOFF0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3960 2450 0 1 {name=l3209 sig_type=std_logic lab=enable_0}
C {lab_pin.sym} 3920 2480 0 0 {name=l3210 sig_type=std_logic lab=strength0_b}
C {lab_pin.sym} 3960 2510 0 1 {name=l3211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 2480 0 1 {name=l3212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 2480 0 0 {name=MGN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3300 2450 0 1 {name=l3213 sig_type=std_logic lab=enable_bits}
C {lab_pin.sym} 3260 2480 0 0 {name=l3214 sig_type=std_logic lab=strength1}
C {lab_pin.sym} 3300 2510 0 1 {name=l3215 sig_type=std_logic lab=enable_1}
C {lab_pin.sym} 3300 2480 0 1 {name=l3216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3410 2480 0 0 {name=MGP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3430 2510 0 1 {name=l3217 sig_type=std_logic lab=enable_bits}
C {lab_pin.sym} 3390 2480 0 0 {name=l3218 sig_type=std_logic lab=strength1_b}
C {lab_pin.sym} 3430 2450 0 1 {name=l3219 sig_type=std_logic lab=enable_1}
C {lab_pin.sym} 3430 2480 0 1 {name=l3220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3540 2480 0 0 {name=MGOFF1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3560 2450 0 1 {name=l3221 sig_type=std_logic lab=enable_1}
C {lab_pin.sym} 3520 2480 0 0 {name=l3222 sig_type=std_logic lab=strength1_b}
C {lab_pin.sym} 3560 2510 0 1 {name=l3223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3560 2480 0 1 {name=l3224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2480 0 0 {name=MGN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 2450 0 1 {name=l3225 sig_type=std_logic lab=enable_bits}
C {lab_pin.sym} 2860 2480 0 0 {name=l3226 sig_type=std_logic lab=strength2}
C {lab_pin.sym} 2900 2510 0 1 {name=l3227 sig_type=std_logic lab=enable_2}
C {lab_pin.sym} 2900 2480 0 1 {name=l3228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3010 2480 0 0 {name=MGP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3030 2510 0 1 {name=l3229 sig_type=std_logic lab=enable_bits}
C {lab_pin.sym} 2990 2480 0 0 {name=l3230 sig_type=std_logic lab=strength2_b}
C {lab_pin.sym} 3030 2450 0 1 {name=l3231 sig_type=std_logic lab=enable_2}
C {lab_pin.sym} 3030 2480 0 1 {name=l3232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3140 2480 0 0 {name=MGOFF2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3160 2450 0 1 {name=l3233 sig_type=std_logic lab=enable_2}
C {lab_pin.sym} 3120 2480 0 0 {name=l3234 sig_type=std_logic lab=strength2_b}
C {lab_pin.sym} 3160 2510 0 1 {name=l3235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 2480 0 1 {name=l3236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 2480 0 0 {name=MGN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2500 2450 0 1 {name=l3237 sig_type=std_logic lab=enable_bits}
C {lab_pin.sym} 2460 2480 0 0 {name=l3238 sig_type=std_logic lab=strength3}
C {lab_pin.sym} 2500 2510 0 1 {name=l3239 sig_type=std_logic lab=enable_3}
C {lab_pin.sym} 2500 2480 0 1 {name=l3240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2610 2480 0 0 {name=MGP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2630 2510 0 1 {name=l3241 sig_type=std_logic lab=enable_bits}
C {lab_pin.sym} 2590 2480 0 0 {name=l3242 sig_type=std_logic lab=strength3_b}
C {lab_pin.sym} 2630 2450 0 1 {name=l3243 sig_type=std_logic lab=enable_3}
C {lab_pin.sym} 2630 2480 0 1 {name=l3244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2740 2480 0 0 {name=MGOFF3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2760 2450 0 1 {name=l3245 sig_type=std_logic lab=enable_3}
C {lab_pin.sym} 2720 2480 0 0 {name=l3246 sig_type=std_logic lab=strength3_b}
C {lab_pin.sym} 2760 2510 0 1 {name=l3247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 2480 0 1 {name=l3248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2480 0 0 {name=MGN4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 2450 0 1 {name=l3249 sig_type=std_logic lab=enable_bits}
C {lab_pin.sym} 2060 2480 0 0 {name=l3250 sig_type=std_logic lab=strength4}
C {lab_pin.sym} 2100 2510 0 1 {name=l3251 sig_type=std_logic lab=enable_4}
C {lab_pin.sym} 2100 2480 0 1 {name=l3252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2210 2480 0 0 {name=MGP4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2230 2510 0 1 {name=l3253 sig_type=std_logic lab=enable_bits}
C {lab_pin.sym} 2190 2480 0 0 {name=l3254 sig_type=std_logic lab=strength4_b}
C {lab_pin.sym} 2230 2450 0 1 {name=l3255 sig_type=std_logic lab=enable_4}
C {lab_pin.sym} 2230 2480 0 1 {name=l3256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2480 0 0 {name=MGOFF4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 2450 0 1 {name=l3257 sig_type=std_logic lab=enable_4}
C {lab_pin.sym} 2320 2480 0 0 {name=l3258 sig_type=std_logic lab=strength4_b}
C {lab_pin.sym} 2360 2510 0 1 {name=l3259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 2480 0 1 {name=l3260 sig_type=std_logic lab=vss}
T {bit cascode gates joined by static pass gates to enable_bits, a twin of the base enable, so every bit switches with the base; gate width in step with the cascode it drives, and a pull-down for an unused bit} 2020 2540 0 0 0.18 0.18 {}
C {sky130_stdcells/inv_16.sym} 2080 2720 0 0 {name=XENBITS VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2040 2720 0 0 {name=l3301 sig_type=std_logic lab=enable_fast_b}
C {lab_pin.sym} 2120 2720 0 1 {name=l3302 sig_type=std_logic lab=enable_bits}
T {bit enable, its own inv_16 so that the base enable keeps its load} 2020 2780 0 0 0.18 0.18 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1040 320 0 0 {name=XDLY2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1000 320 0 0 {name=l45 sig_type=std_logic lab=delay_1}
C {lab_pin.sym} 1080 320 0 1 {name=l46 sig_type=std_logic lab=delay_2}
