v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ota_fd.sch  fully differential folded-cascode charge-amplifier OTA
------------------------------------------------------------} -1400 -1500 0 0 0.4 0.4 {}
T {Ports} -1400 -1200 0 0 0.2 0.2 {}
C {iopin.sym} -1300 -1120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -1080 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -1040 0 0 {name=p3 lab=INP}
C {ipin.sym} -1300 -1000 0 0 {name=p4 lab=INN}
C {opin.sym} -1300 -960 0 0 {name=p5 lab=OP}
C {opin.sym} -1300 -920 0 0 {name=p6 lab=ON}
C {ipin.sym} -1300 -880 0 0 {name=p7 lab=VCM}
C {ipin.sym} -1300 -840 0 0 {name=p8 lab=NB}
C {ipin.sym} -1300 -800 0 0 {name=p9 lab=PB}
C {ipin.sym} -1300 -760 0 0 {name=p10 lab=NC}
C {ipin.sym} -1300 -720 0 0 {name=p11 lab=PC}
T {PB is not used: the folding sources take a
long-L mirror from NB, which also sets
their current against the tail} -1400 -640 0 0 0.2 0.2 {}
T {Input pair} -900 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -1000 0 0 {name=Minp L=0.5 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -1030 0 1 {name=l1 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -880 -970 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -920 -1000 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -880 -1000 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gm 1.17 mS at ss 105 C, 60 uA;
WL 120 um2 each for flicker} -790 -1008 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -800 0 0 {name=Minn L=0.5 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -830 0 1 {name=l5 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} -880 -770 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} -920 -800 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} -880 -800 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {OP - ON = A (INP - INN)} -790 -808 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -560 0 0 {name=Mtail L=1 W=60 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -590 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -880 -530 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -920 -560 0 0 {name=l11 sig_type=std_logic lab=NB}
C {lab_pin.sym} -880 -560 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {15 NB units, 150 uA at tt;
Vds 0.23 V at ss -40 C, 1.62 V} -790 -568 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -380 0 0 {name=Mtailcm L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -410 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -880 -350 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -920 -380 0 0 {name=l15 sig_type=std_logic lab=cm_fast}
C {lab_pin.sym} -880 -380 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {fast CMFB: 20 uA at balance;
its noise is common mode} -790 -388 0 0 0.2 0.2 {}
T {Folding sources, boosted cascodes, sinks} -250 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -1080 0 0 {name=Msrcn L=2 W=168 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -1110 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -230 -1050 0 1 {name=l18 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -270 -1080 0 0 {name=l19 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} -230 -1080 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {105 uA, 21/4 of the reference;
long L for flicker} -140 -1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -1080 0 0 {name=Msrcp L=2 W=168 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -1110 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -1050 0 1 {name=l22 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 230 -1080 0 0 {name=l23 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 270 -1080 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -900 0 0 {name=Mcasn L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 -930 0 1 {name=l25 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -230 -870 0 1 {name=l26 sig_type=std_logic lab=ON}
C {lab_pin.sym} -270 -900 0 0 {name=l27 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} -230 -900 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {lvt: gate stays above 0.6 V
for the booster, Vdsat 0.08 V} -140 -908 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -900 0 0 {name=Mcasp L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -930 0 1 {name=l29 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 270 -870 0 1 {name=l30 sig_type=std_logic lab=OP}
C {lab_pin.sym} 230 -900 0 0 {name=l31 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 270 -900 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -250 -720 0 0 {name=Mncn L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -750 0 1 {name=l33 sig_type=std_logic lab=ON}
C {lab_pin.sym} -230 -690 0 1 {name=l34 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} -270 -720 0 0 {name=l35 sig_type=std_logic lab=NC}
C {lab_pin.sym} -230 -720 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {2 NC units, 20 uA} -140 -728 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -720 0 0 {name=Mncp L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -750 0 1 {name=l37 sig_type=std_logic lab=OP}
C {lab_pin.sym} 270 -690 0 1 {name=l38 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 230 -720 0 0 {name=l39 sig_type=std_logic lab=NC}
C {lab_pin.sym} 270 -720 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 -540 0 0 {name=Mslown L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -570 0 1 {name=l41 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} -230 -510 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -270 -540 0 0 {name=l43 sig_type=std_logic lab=cm_slow}
C {lab_pin.sym} -230 -540 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {20 uA, set by the slow CMFB;
L 4 for low gm and flicker} -140 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -540 0 0 {name=Mslowp L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -570 0 1 {name=l45 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 270 -510 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 -540 0 0 {name=l47 sig_type=std_logic lab=cm_slow}
C {lab_pin.sym} 270 -540 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {Folding-source reference, 20 uA} 700 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1080 0 0 {name=Mrefd L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1110 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -1050 0 1 {name=l50 sig_type=std_logic lab=fold_ref}
C {lab_pin.sym} 680 -1080 0 0 {name=l51 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 720 -1080 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {wide-swing diode, 4 of the 21
fingers of Msrc} 810 -1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=Mrefq L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -930 0 1 {name=l53 sig_type=std_logic lab=fold_ref}
C {lab_pin.sym} 720 -870 0 1 {name=l54 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 680 -900 0 0 {name=l55 sig_type=std_logic lab=PC}
C {lab_pin.sym} 720 -900 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {2 PC units: fold_ref at
VDD - 0.25 V, booster target} 810 -908 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -720 0 0 {name=Mrefc L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -750 0 1 {name=l57 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 720 -690 0 1 {name=l58 sig_type=std_logic lab=ref_low}
C {lab_pin.sym} 680 -720 0 0 {name=l59 sig_type=std_logic lab=NC}
C {lab_pin.sym} 720 -720 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -540 0 0 {name=Mrefn L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -570 0 1 {name=l61 sig_type=std_logic lab=ref_low}
C {lab_pin.sym} 720 -510 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -540 0 0 {name=l63 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 -540 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {2 NB units, nf 2 like the tail
so Msrc tracks the tail} 810 -548 0 0 0.2 0.2 {}
T {Booster N, holds fold_n at fold_ref} 1250 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -1080 0 0 {name=Mbpn L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -1110 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -1050 0 1 {name=l66 sig_type=std_logic lab=bn_x}
C {lab_pin.sym} 1230 -1080 0 0 {name=l67 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 1270 -1080 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {3.75 uA} 1360 -1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1080 0 0 {name=Mbqn L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -1110 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -1050 0 1 {name=l70 sig_type=std_logic lab=bn_y}
C {lab_pin.sym} 1680 -1080 0 0 {name=l71 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 1720 -1080 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -900 0 0 {name=Mbcn L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -930 0 1 {name=l73 sig_type=std_logic lab=bn_x}
C {lab_pin.sym} 1270 -870 0 1 {name=l74 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 1230 -900 0 0 {name=l75 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1270 -900 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -900 0 0 {name=Mbdn L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -930 0 1 {name=l77 sig_type=std_logic lab=bn_y}
C {lab_pin.sym} 1720 -870 0 1 {name=l78 sig_type=std_logic lab=bn_mirror}
C {lab_pin.sym} 1680 -900 0 0 {name=l79 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1720 -900 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 -720 0 0 {name=Mban L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 -750 0 1 {name=l81 sig_type=std_logic lab=bn_x}
C {lab_pin.sym} 1270 -690 0 1 {name=l82 sig_type=std_logic lab=bn_tail}
C {lab_pin.sym} 1230 -720 0 0 {name=l83 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1270 -720 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {2.5 uA: its noise reaches the
input divided by gm/gds_fold} 1360 -728 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -720 0 0 {name=Mbbn L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -750 0 1 {name=l85 sig_type=std_logic lab=bn_y}
C {lab_pin.sym} 1720 -690 0 1 {name=l86 sig_type=std_logic lab=bn_tail}
C {lab_pin.sym} 1680 -720 0 0 {name=l87 sig_type=std_logic lab=fold_ref}
C {lab_pin.sym} 1720 -720 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -540 0 0 {name=Mbtn L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -570 0 1 {name=l89 sig_type=std_logic lab=bn_tail}
C {lab_pin.sym} 1270 -510 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 -540 0 0 {name=l91 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1270 -540 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {half NB unit} 1360 -548 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -380 0 0 {name=Mbmn L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -410 0 1 {name=l93 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 1270 -350 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 -380 0 0 {name=l95 sig_type=std_logic lab=bn_mirror}
C {lab_pin.sym} 1270 -380 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {long L for gain and flicker} 1360 -388 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -380 0 0 {name=Mbnn L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -410 0 1 {name=l97 sig_type=std_logic lab=bn_mirror}
C {lab_pin.sym} 1720 -350 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -380 0 0 {name=l99 sig_type=std_logic lab=bn_mirror}
C {lab_pin.sym} 1720 -380 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 -250 0 0 {name=Cbn model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 1470 -280 0 1 {name=l101 sig_type=std_logic lab=boost_n}
C {lab_pin.sym} 1470 -220 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {2.3 pF: booster UGB near 8 MHz,
well below the az loop crossover} 1510 -258 0 0 0.2 0.2 {}
T {Booster P, holds fold_p at fold_ref} 2250 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -1080 0 0 {name=Mbpp L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -1110 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2270 -1050 0 1 {name=l104 sig_type=std_logic lab=bp_x}
C {lab_pin.sym} 2230 -1080 0 0 {name=l105 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 2270 -1080 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1080 0 0 {name=Mbqp L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -1110 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -1050 0 1 {name=l108 sig_type=std_logic lab=bp_y}
C {lab_pin.sym} 2680 -1080 0 0 {name=l109 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 2720 -1080 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -900 0 0 {name=Mbcp L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -930 0 1 {name=l111 sig_type=std_logic lab=bp_x}
C {lab_pin.sym} 2270 -870 0 1 {name=l112 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 2230 -900 0 0 {name=l113 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2270 -900 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -900 0 0 {name=Mbdp L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -930 0 1 {name=l115 sig_type=std_logic lab=bp_y}
C {lab_pin.sym} 2720 -870 0 1 {name=l116 sig_type=std_logic lab=bp_mirror}
C {lab_pin.sym} 2680 -900 0 0 {name=l117 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2720 -900 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 -720 0 0 {name=Mbap L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 -750 0 1 {name=l119 sig_type=std_logic lab=bp_x}
C {lab_pin.sym} 2270 -690 0 1 {name=l120 sig_type=std_logic lab=bp_tail}
C {lab_pin.sym} 2230 -720 0 0 {name=l121 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 2270 -720 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -720 0 0 {name=Mbbp L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -750 0 1 {name=l123 sig_type=std_logic lab=bp_y}
C {lab_pin.sym} 2720 -690 0 1 {name=l124 sig_type=std_logic lab=bp_tail}
C {lab_pin.sym} 2680 -720 0 0 {name=l125 sig_type=std_logic lab=fold_ref}
C {lab_pin.sym} 2720 -720 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -540 0 0 {name=Mbtp L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -570 0 1 {name=l127 sig_type=std_logic lab=bp_tail}
C {lab_pin.sym} 2270 -510 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2230 -540 0 0 {name=l129 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2270 -540 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -380 0 0 {name=Mbmp L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -410 0 1 {name=l131 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 2270 -350 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2230 -380 0 0 {name=l133 sig_type=std_logic lab=bp_mirror}
C {lab_pin.sym} 2270 -380 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -380 0 0 {name=Mbnp L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -410 0 1 {name=l135 sig_type=std_logic lab=bp_mirror}
C {lab_pin.sym} 2720 -350 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 -380 0 0 {name=l137 sig_type=std_logic lab=bp_mirror}
C {lab_pin.sym} 2720 -380 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2470 -250 0 0 {name=Cbp model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 2470 -280 0 1 {name=l139 sig_type=std_logic lab=boost_p}
C {lab_pin.sym} 2470 -220 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {Common-mode sense, 6 MOhm a side} 3250 -1200 0 0 0.2 0.2 {}
T {Segmented so each end carries only
1/12 of the poly capacitance} 3250 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -1040 0 0 {name=Rsp1 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -1070 0 1 {name=l141 sig_type=std_logic lab=OP}
C {lab_pin.sym} 3300 -1010 0 1 {name=l142 sig_type=std_logic lab=sense_p1}
C {lab_pin.sym} 3280 -1040 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -910 0 0 {name=Rsp2 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -940 0 1 {name=l144 sig_type=std_logic lab=sense_p1}
C {lab_pin.sym} 3300 -880 0 1 {name=l145 sig_type=std_logic lab=sense_p2}
C {lab_pin.sym} 3280 -910 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -780 0 0 {name=Rsp3 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -810 0 1 {name=l147 sig_type=std_logic lab=sense_p2}
C {lab_pin.sym} 3300 -750 0 1 {name=l148 sig_type=std_logic lab=sense_p3}
C {lab_pin.sym} 3280 -780 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -650 0 0 {name=Rsp4 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -680 0 1 {name=l150 sig_type=std_logic lab=sense_p3}
C {lab_pin.sym} 3300 -620 0 1 {name=l151 sig_type=std_logic lab=sense_p4}
C {lab_pin.sym} 3280 -650 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -520 0 0 {name=Rsp5 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -550 0 1 {name=l153 sig_type=std_logic lab=sense_p4}
C {lab_pin.sym} 3300 -490 0 1 {name=l154 sig_type=std_logic lab=sense_p5}
C {lab_pin.sym} 3280 -520 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -390 0 0 {name=Rsp6 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 -420 0 1 {name=l156 sig_type=std_logic lab=sense_p5}
C {lab_pin.sym} 3300 -360 0 1 {name=l157 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 3280 -390 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -260 0 0 {name=Csp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 -290 0 1 {name=l159 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 3400 -230 0 1 {name=l160 sig_type=std_logic lab=OP}
T {50 fF bypass} 3440 -268 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3550 -1040 0 0 {name=Rsn1 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3550 -1070 0 1 {name=l161 sig_type=std_logic lab=ON}
C {lab_pin.sym} 3550 -1010 0 1 {name=l162 sig_type=std_logic lab=sense_n1}
C {lab_pin.sym} 3530 -1040 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3550 -910 0 0 {name=Rsn2 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3550 -940 0 1 {name=l164 sig_type=std_logic lab=sense_n1}
C {lab_pin.sym} 3550 -880 0 1 {name=l165 sig_type=std_logic lab=sense_n2}
C {lab_pin.sym} 3530 -910 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3550 -780 0 0 {name=Rsn3 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3550 -810 0 1 {name=l167 sig_type=std_logic lab=sense_n2}
C {lab_pin.sym} 3550 -750 0 1 {name=l168 sig_type=std_logic lab=sense_n3}
C {lab_pin.sym} 3530 -780 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3550 -650 0 0 {name=Rsn4 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3550 -680 0 1 {name=l170 sig_type=std_logic lab=sense_n3}
C {lab_pin.sym} 3550 -620 0 1 {name=l171 sig_type=std_logic lab=sense_n4}
C {lab_pin.sym} 3530 -650 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3550 -520 0 0 {name=Rsn5 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3550 -550 0 1 {name=l173 sig_type=std_logic lab=sense_n4}
C {lab_pin.sym} 3550 -490 0 1 {name=l174 sig_type=std_logic lab=sense_n5}
C {lab_pin.sym} 3530 -520 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3550 -390 0 0 {name=Rsn6 L=1083.33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3550 -420 0 1 {name=l176 sig_type=std_logic lab=sense_n5}
C {lab_pin.sym} 3550 -360 0 1 {name=l177 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 3530 -390 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3650 -260 0 0 {name=Csn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3650 -290 0 1 {name=l179 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 3650 -230 0 1 {name=l180 sig_type=std_logic lab=ON}
T {Fast CMFB, diode loaded, on the tail} 3950 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3950 -900 0 0 {name=Mcf1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3970 -930 0 1 {name=l181 sig_type=std_logic lab=cmf_load}
C {lab_pin.sym} 3970 -870 0 1 {name=l182 sig_type=std_logic lab=cmf_tail}
C {lab_pin.sym} 3930 -900 0 0 {name=l183 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 3970 -900 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 -900 0 0 {name=Mcf2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -930 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 -870 0 1 {name=l186 sig_type=std_logic lab=cmf_tail}
C {lab_pin.sym} 4380 -900 0 0 {name=l187 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 4420 -900 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -720 0 0 {name=Mcft L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 -750 0 1 {name=l189 sig_type=std_logic lab=cmf_tail}
C {lab_pin.sym} 3970 -690 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3930 -720 0 0 {name=l191 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3970 -720 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {quarter NB unit} 4060 -728 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3950 -1080 0 0 {name=Mcfd L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3970 -1110 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3970 -1050 0 1 {name=l194 sig_type=std_logic lab=cmf_load}
C {lab_pin.sym} 3930 -1080 0 0 {name=l195 sig_type=std_logic lab=cmf_load}
C {lab_pin.sym} 3970 -1080 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -1080 0 0 {name=Mcfm L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -1110 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 -1050 0 1 {name=l198 sig_type=std_logic lab=cm_fast}
C {lab_pin.sym} 4380 -1080 0 0 {name=l199 sig_type=std_logic lab=cmf_load}
C {lab_pin.sym} 4420 -1080 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {x2} 4510 -1088 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -540 0 0 {name=Mcfn L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -570 0 1 {name=l201 sig_type=std_logic lab=cm_fast}
C {lab_pin.sym} 4420 -510 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4380 -540 0 0 {name=l203 sig_type=std_logic lab=cm_fast}
C {lab_pin.sym} 4420 -540 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {1/8 of Mtailcm} 4510 -548 0 0 0.2 0.2 {}
T {Slow CMFB, integrator on the sinks} 5000 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 -900 0 0 {name=Mcs1 L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -930 0 1 {name=l205 sig_type=std_logic lab=cms_load}
C {lab_pin.sym} 5020 -870 0 1 {name=l206 sig_type=std_logic lab=cms_tail}
C {lab_pin.sym} 4980 -900 0 0 {name=l207 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 5020 -900 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {L 16: low gm keeps the integrator
zero a decade below the fast path} 5110 -908 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5450 -900 0 0 {name=Mcs2 L=16 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5470 -930 0 1 {name=l209 sig_type=std_logic lab=cm_slow}
C {lab_pin.sym} 5470 -870 0 1 {name=l210 sig_type=std_logic lab=cms_tail}
C {lab_pin.sym} 5430 -900 0 0 {name=l211 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 5470 -900 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -720 0 0 {name=Mcst L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -750 0 1 {name=l213 sig_type=std_logic lab=cms_tail}
C {lab_pin.sym} 5020 -690 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4980 -720 0 0 {name=l215 sig_type=std_logic lab=NB}
C {lab_pin.sym} 5020 -720 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {1/8 NB unit} 5110 -728 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 -1080 0 0 {name=Mcsd L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -1110 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5020 -1050 0 1 {name=l218 sig_type=std_logic lab=cms_load}
C {lab_pin.sym} 4980 -1080 0 0 {name=l219 sig_type=std_logic lab=cms_load}
C {lab_pin.sym} 5020 -1080 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5450 -1080 0 0 {name=Mcsm L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5470 -1110 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5470 -1050 0 1 {name=l222 sig_type=std_logic lab=cm_slow}
C {lab_pin.sym} 5430 -1080 0 0 {name=l223 sig_type=std_logic lab=cms_load}
C {lab_pin.sym} 5470 -1080 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5450 -540 0 0 {name=Ccs model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 5450 -570 0 1 {name=l225 sig_type=std_logic lab=cm_slow}
C {lab_pin.sym} 5450 -510 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5450 -420 0 0 {name=Ccsu model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 5450 -450 0 1 {name=l227 sig_type=std_logic lab=cm_slow}
C {lab_pin.sym} 5450 -390 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {3.6 pF, half to each rail so that
the slow CMFB starts at VDD/2 at power-up,
near its working point. From VSS alone it
started off and held OP at 1.5 V through
a short reset at ss_cold.} 5490 -548 0 0 0.2 0.2 {}
T {CMFB reference filter} 5950 -1060 0 0 0.3 0.3 {}
T {VCM carries the C_CLS common-mode current in the estimate.
Filtering the CMFB reference (1 us) keeps that current out of
the common-mode loop, which lost 40 degrees at ss_cold without it.} 5950 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6000 -860 0 0 {name=Rref L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 6000 -890 0 1 {name=l901 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 6000 -830 0 1 {name=l902 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 5980 -860 0 0 {name=l903 sig_type=std_logic lab=VSS}
T {200 kOhm} 6040 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 -860 0 0 {name=Cref1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 6200 -890 0 1 {name=l910 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 6200 -830 0 1 {name=l920 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6350 -860 0 0 {name=Cref2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 6350 -890 0 1 {name=l911 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 6350 -830 0 1 {name=l921 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6500 -860 0 0 {name=Cref3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 6500 -890 0 1 {name=l912 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 6500 -830 0 1 {name=l922 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6650 -860 0 0 {name=Cref4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 6650 -890 0 1 {name=l913 sig_type=std_logic lab=vcm_ref}
C {lab_pin.sym} 6650 -830 0 1 {name=l923 sig_type=std_logic lab=VSS}
T {5 pF} 6240 -850 0 0 0.2 0.2 {}
