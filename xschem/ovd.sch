v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ovd.sch  overload window comparator with its strobed latch
------------------------------------------------------------} -900 -1500 0 0 0.4 0.4 {}
T {------------------------------------------------------------
Ports
------------------------------------------------------------} -900 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -800 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -1160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -1120 0 0 {name=p3 lab=OP}
C {ipin.sym} -800 -1080 0 0 {name=p4 lab=ON}
C {ipin.sym} -800 -1040 0 0 {name=p5 lab=ST}
C {ipin.sym} -800 -1000 0 0 {name=p6 lab=NB}
C {opin.sym} -800 -960 0 0 {name=p7 lab=OVL}
T {The CMFB holds (OP + ON)/2 at VCM, so OVL is high when OP
or ON is above VTH, which sits 0.32 VDD above VCM. The
comparators run continuously and the latch is transparent
while ST is high, so no regenerative decision rests on the
strobe edge and nothing switches on OP or VTH.} -900 -850 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Threshold
------------------------------------------------------------} -50 -1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1200 0 0 {name=Rth1 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -1170 0 1 {name=l2 sig_type=std_logic lab=tap1}
C {lab_pin.sym} -20 -1200 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {11 equal units of 140 kOhm, VTH at 9/11 VDD, 0.52 V above
VCM at 1.62 V and 0.63 V at 1.98 V, so the full-scale estimate
with cap low (0.47 V) stays below it at 1.62 V; 1.2 uA at 1.8 V} 40 -1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1100 0 0 {name=Rth2 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1130 0 1 {name=l4 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 0 -1070 0 1 {name=l5 sig_type=std_logic lab=vth}
C {lab_pin.sym} -20 -1100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -1000 0 0 {name=Rth3 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1030 0 1 {name=l7 sig_type=std_logic lab=vth}
C {lab_pin.sym} 0 -970 0 1 {name=l8 sig_type=std_logic lab=tap3}
C {lab_pin.sym} -20 -1000 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -900 0 0 {name=Rth4 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -930 0 1 {name=l10 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 0 -870 0 1 {name=l11 sig_type=std_logic lab=tap4}
C {lab_pin.sym} -20 -900 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -800 0 0 {name=Rth5 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -830 0 1 {name=l13 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 0 -770 0 1 {name=l14 sig_type=std_logic lab=tap5}
C {lab_pin.sym} -20 -800 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -700 0 0 {name=Rth6 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -730 0 1 {name=l16 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 0 -670 0 1 {name=l17 sig_type=std_logic lab=tap6}
C {lab_pin.sym} -20 -700 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -600 0 0 {name=Rth7 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l19 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 0 -570 0 1 {name=l20 sig_type=std_logic lab=tap7}
C {lab_pin.sym} -20 -600 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -500 0 0 {name=Rth8 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l22 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 0 -470 0 1 {name=l23 sig_type=std_logic lab=tap8}
C {lab_pin.sym} -20 -500 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=Rth9 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l25 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 0 -370 0 1 {name=l26 sig_type=std_logic lab=tap9}
C {lab_pin.sym} -20 -400 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=Rth10 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l28 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 0 -270 0 1 {name=l29 sig_type=std_logic lab=tap10}
C {lab_pin.sym} -20 -300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=Rth11 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l31 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 0 -170 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -900 0 0 {name=Cth model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -930 0 1 {name=l40 sig_type=std_logic lab=vth}
C {lab_pin.sym} 500 -870 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {0.5 pF: 0.16 us with the ladder,
filters supply steps} 540 -908 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Comparator, OP against VTH
------------------------------------------------------------} 950 -1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=Mtailp L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l42 sig_type=std_logic lab=p_tail}
C {lab_pin.sym} 1220 -570 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -600 0 0 {name=l44 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 -600 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {1/8 NB unit, 1.6 uA at tt} 1310 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -750 0 0 {name=Minp L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -780 0 1 {name=l46 sig_type=std_logic lab=p_mirror}
C {lab_pin.sym} 1020 -720 0 1 {name=l47 sig_type=std_logic lab=p_tail}
C {lab_pin.sym} 980 -750 0 0 {name=l48 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1020 -750 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {nfet_01v8, saturated up to 0.77 VDD
at ss -40 C; WL 4 um2 keeps the load
on each OTA output near 25 fF} 1110 -758 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -750 0 0 {name=Mthp L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -780 0 1 {name=l50 sig_type=std_logic lab=p_first}
C {lab_pin.sym} 1420 -720 0 1 {name=l51 sig_type=std_logic lab=p_tail}
C {lab_pin.sym} 1380 -750 0 0 {name=l52 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1420 -750 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=Mmdp L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -930 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -870 0 1 {name=l55 sig_type=std_logic lab=p_mirror}
C {lab_pin.sym} 980 -900 0 0 {name=l56 sig_type=std_logic lab=p_mirror}
C {lab_pin.sym} 1020 -900 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {lvt mirror leaves the input pair 0.45 V
at ss -40 C; offset sigma 3.5 mV in all} 1110 -908 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -900 0 0 {name=Mmop L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -930 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -870 0 1 {name=l59 sig_type=std_logic lab=p_first}
C {lab_pin.sym} 1380 -900 0 0 {name=l60 sig_type=std_logic lab=p_mirror}
C {lab_pin.sym} 1420 -900 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -900 0 0 {name=Mgpp L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -870 0 1 {name=l63 sig_type=std_logic lab=p_second}
C {lab_pin.sym} 1780 -900 0 0 {name=l64 sig_type=std_logic lab=p_first}
C {lab_pin.sym} 1820 -900 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {copy of the mirror, so the second stage
balances where the first does} 1910 -908 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=Mgnp L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l66 sig_type=std_logic lab=p_second}
C {lab_pin.sym} 1820 -570 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -600 0 0 {name=l68 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1820 -600 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {1/16 NB unit, half the tail} 1910 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -900 0 0 {name=Mspp L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -930 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -870 0 1 {name=l71 sig_type=std_logic lab=p_above}
C {lab_pin.sym} 2180 -900 0 0 {name=l72 sig_type=std_logic lab=p_second}
C {lab_pin.sym} 2220 -900 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {L 0.5 limits the crowbar current
while the second stage slews} 2310 -908 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -750 0 0 {name=Msnp L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -780 0 1 {name=l74 sig_type=std_logic lab=p_above}
C {lab_pin.sym} 2220 -720 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -750 0 0 {name=l76 sig_type=std_logic lab=p_second}
C {lab_pin.sym} 2220 -750 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {------------------------------------------------------------
Comparator, ON against VTH
------------------------------------------------------------} 950 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mtailn L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l78 sig_type=std_logic lab=n_tail}
C {lab_pin.sym} 1220 330 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=l80 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 300 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=Minn L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l82 sig_type=std_logic lab=n_mirror}
C {lab_pin.sym} 1020 180 0 1 {name=l83 sig_type=std_logic lab=n_tail}
C {lab_pin.sym} 980 150 0 0 {name=l84 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1020 150 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=Mthn L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l86 sig_type=std_logic lab=n_first}
C {lab_pin.sym} 1420 180 0 1 {name=l87 sig_type=std_logic lab=n_tail}
C {lab_pin.sym} 1380 150 0 0 {name=l88 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1420 150 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=Mmdn L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l91 sig_type=std_logic lab=n_mirror}
C {lab_pin.sym} 980 0 0 0 {name=l92 sig_type=std_logic lab=n_mirror}
C {lab_pin.sym} 1020 0 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Mmon L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 30 0 1 {name=l95 sig_type=std_logic lab=n_first}
C {lab_pin.sym} 1380 0 0 0 {name=l96 sig_type=std_logic lab=n_mirror}
C {lab_pin.sym} 1420 0 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mgpn L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 30 0 1 {name=l99 sig_type=std_logic lab=n_second}
C {lab_pin.sym} 1780 0 0 0 {name=l100 sig_type=std_logic lab=n_first}
C {lab_pin.sym} 1820 0 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=Mgnn L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l102 sig_type=std_logic lab=n_second}
C {lab_pin.sym} 1820 330 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 300 0 0 {name=l104 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1820 300 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Mspn L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 30 0 1 {name=l107 sig_type=std_logic lab=n_above}
C {lab_pin.sym} 2180 0 0 0 {name=l108 sig_type=std_logic lab=n_second}
C {lab_pin.sym} 2220 0 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=Msnn L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 120 0 1 {name=l110 sig_type=std_logic lab=n_above}
C {lab_pin.sym} 2220 180 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 150 0 0 {name=l112 sig_type=std_logic lab=n_second}
C {lab_pin.sym} 2220 150 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {------------------------------------------------------------
Latch
------------------------------------------------------------} 950 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=Mor1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 830 0 1 {name=l115 sig_type=std_logic lab=or_mid}
C {lab_pin.sym} 980 800 0 0 {name=l116 sig_type=std_logic lab=p_above}
C {lab_pin.sym} 1020 800 0 1 {name=l117 sig_type=std_logic lab=VDD}
T {NOR of the two decisions} 1110 792 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 950 0 0 {name=Mor2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 920 0 1 {name=l118 sig_type=std_logic lab=or_mid}
C {lab_pin.sym} 1020 980 0 1 {name=l119 sig_type=std_logic lab=clear}
C {lab_pin.sym} 980 950 0 0 {name=l120 sig_type=std_logic lab=n_above}
C {lab_pin.sym} 1020 950 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=Mor3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l122 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1020 1130 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1100 0 0 {name=l124 sig_type=std_logic lab=p_above}
C {lab_pin.sym} 1020 1100 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=Mor4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l126 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1420 1130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1100 0 0 {name=l128 sig_type=std_logic lab=n_above}
C {lab_pin.sym} 1420 1100 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=Mck1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 830 0 1 {name=l131 sig_type=std_logic lab=st_n}
C {lab_pin.sym} 1780 800 0 0 {name=l132 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1820 800 0 1 {name=l133 sig_type=std_logic lab=VDD}
T {local complement of ST} 1910 792 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 950 0 0 {name=Mck2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 920 0 1 {name=l134 sig_type=std_logic lab=st_n}
C {lab_pin.sym} 1820 980 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 950 0 0 {name=l136 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1820 950 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=Mtg1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l138 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2220 830 0 1 {name=l139 sig_type=std_logic lab=clear}
C {lab_pin.sym} 2180 800 0 0 {name=l140 sig_type=std_logic lab=ST}
C {lab_pin.sym} 2220 800 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {transparent while ST is high} 2310 792 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 950 0 0 {name=Mtg2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 920 0 1 {name=l142 sig_type=std_logic lab=clear}
C {lab_pin.sym} 2220 980 0 1 {name=l143 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2180 950 0 0 {name=l144 sig_type=std_logic lab=st_n}
C {lab_pin.sym} 2220 950 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=Mhd1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 830 0 1 {name=l147 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 2580 800 0 0 {name=l148 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2620 800 0 1 {name=l149 sig_type=std_logic lab=VDD}
T {holds the decision until the
next strobe} 2710 792 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 950 0 0 {name=Mhd2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 920 0 1 {name=l150 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 2620 980 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 950 0 0 {name=l152 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2620 950 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=Mfb1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 830 0 1 {name=l155 sig_type=std_logic lab=back}
C {lab_pin.sym} 2980 800 0 0 {name=l156 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 3020 800 0 1 {name=l157 sig_type=std_logic lab=VDD}
T {weak feedback} 3110 792 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 950 0 0 {name=Mfb2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 920 0 1 {name=l158 sig_type=std_logic lab=back}
C {lab_pin.sym} 3020 980 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 950 0 0 {name=l160 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 3020 950 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 800 0 0 {name=Mtg3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 770 0 1 {name=l162 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3420 830 0 1 {name=l163 sig_type=std_logic lab=back}
C {lab_pin.sym} 3380 800 0 0 {name=l164 sig_type=std_logic lab=st_n}
C {lab_pin.sym} 3420 800 0 1 {name=l165 sig_type=std_logic lab=VSS}
T {closes the loop while ST is low} 3510 792 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 950 0 0 {name=Mtg4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 920 0 1 {name=l166 sig_type=std_logic lab=back}
C {lab_pin.sym} 3420 980 0 1 {name=l167 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3380 950 0 0 {name=l168 sig_type=std_logic lab=ST}
C {lab_pin.sym} 3420 950 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 800 0 0 {name=Mout1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 770 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 830 0 1 {name=l171 sig_type=std_logic lab=OVL}
C {lab_pin.sym} 3780 800 0 0 {name=l172 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3820 800 0 1 {name=l173 sig_type=std_logic lab=VDD}
T {drives the route to the sequencer} 3910 792 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 950 0 0 {name=Mout2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 920 0 1 {name=l174 sig_type=std_logic lab=OVL}
C {lab_pin.sym} 3820 980 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 950 0 0 {name=l176 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3820 950 0 1 {name=l177 sig_type=std_logic lab=VSS}
