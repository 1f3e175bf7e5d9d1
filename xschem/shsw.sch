v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
shsw.sch  ping-pong hold capacitors and switches of the S/H
------------------------------------------------------------} -900 -1600 0 0 0.4 0.4 {}
T {Ports} -900 -1300 0 0 0.2 0.2 {}
C {iopin.sym} -800 -1220 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -1180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -1140 0 0 {name=p3 lab=VCM}
C {ipin.sym} -800 -1100 0 0 {name=p4 lab=VOUTP}
C {ipin.sym} -800 -1060 0 0 {name=p5 lab=VOUTN}
C {iopin.sym} -800 -1020 0 0 {name=p6 lab=TOPP}
C {iopin.sym} -800 -980 0 0 {name=p7 lab=TOPN}
C {iopin.sym} -800 -940 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -800 -900 0 0 {name=p9 lab=OUTN}
C {ipin.sym} -800 -860 0 0 {name=p10 lab=TREA}
C {ipin.sym} -800 -820 0 0 {name=p11 lab=TRA}
C {ipin.sym} -800 -780 0 0 {name=p12 lab=HDEA}
C {ipin.sym} -800 -740 0 0 {name=p13 lab=HDA}
C {ipin.sym} -800 -700 0 0 {name=p14 lab=TREB}
C {ipin.sym} -800 -660 0 0 {name=p15 lab=TRB}
C {ipin.sym} -800 -620 0 0 {name=p16 lab=HDEB}
C {ipin.sym} -800 -580 0 0 {name=p17 lab=HDB}
T {------------------------------------------------------------
Hold capacitors and switches
------------------------------------------------------------} 0 -1600 0 0 0.3 0.3 {}
T {Each side has two C_H of 15.6 um x 15.6 um (0.49 pF at tt). The pair that tracks has its
top plate on VCM and its bottom plate on VOUT from tick 1.0, while az holds VOUT on VCM, so
it starts each conversion empty and the OTA charges it through re in the estimate. The
level shift then only supplies its small correction through C_CLS. tre opens first, so the
sample is taken on the top plate at VCM. The other pair holds the last sample between OUT
and the buffer input, so the off switches on its top plate see only the buffer's offset
and leak little. The buffer runs open loop from 31.0 to 31.5 while the pairs change. hde
lets go of the top plate a tick before hd leaves OUT, so the charge left on the buffer
input does not depend on the sample that was held. From the new holder's hde to its own
tre the released pair's top plate is held on VCM, because its bottom plate still follows
OUT through a full-scale step.} 0 -1500 0 0 0.2 0.2 {}
T {Side P, pair A} 0 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1200 0 0 {name=Chap model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -1230 0 1 {name=l1 sig_type=std_logic lab=topap}
C {lab_pin.sym} 0 -1170 0 1 {name=l2 sig_type=std_logic lab=botap}
T {C_H} 40 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -1230 0 1 {name=l3 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 -1170 0 1 {name=l4 sig_type=std_logic lab=topap}
C {lab_pin.sym} 180 -1200 0 0 {name=l5 sig_type=std_logic lab=trea_buf}
C {lab_pin.sym} 220 -1200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -1200 0 0 {name=M2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 -1230 0 1 {name=l7 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 370 -1170 0 1 {name=l8 sig_type=std_logic lab=topap}
C {lab_pin.sym} 330 -1200 0 0 {name=l9 sig_type=std_logic lab=trea_bar}
C {lab_pin.sym} 370 -1200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1200 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -1230 0 1 {name=l11 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 620 -1170 0 1 {name=l12 sig_type=std_logic lab=botap}
C {lab_pin.sym} 580 -1200 0 0 {name=l13 sig_type=std_logic lab=tra_buf}
C {lab_pin.sym} 620 -1200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -1200 0 0 {name=M4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -1230 0 1 {name=l15 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 770 -1170 0 1 {name=l16 sig_type=std_logic lab=botap}
C {lab_pin.sym} 730 -1200 0 0 {name=l17 sig_type=std_logic lab=tra_bar}
C {lab_pin.sym} 770 -1200 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -1200 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 -1170 0 1 {name=l20 sig_type=std_logic lab=botap}
C {lab_pin.sym} 980 -1200 0 0 {name=l21 sig_type=std_logic lab=hda_buf}
C {lab_pin.sym} 1020 -1200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -1200 0 0 {name=M6 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -1230 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1170 -1170 0 1 {name=l24 sig_type=std_logic lab=botap}
C {lab_pin.sym} 1130 -1200 0 0 {name=l25 sig_type=std_logic lab=hda_bar}
C {lab_pin.sym} 1170 -1200 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -1200 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -1230 0 1 {name=l27 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1420 -1170 0 1 {name=l28 sig_type=std_logic lab=topap}
C {lab_pin.sym} 1380 -1200 0 0 {name=l29 sig_type=std_logic lab=hdea_buf}
C {lab_pin.sym} 1420 -1200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -1200 0 0 {name=M8 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 -1230 0 1 {name=l31 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1570 -1170 0 1 {name=l32 sig_type=std_logic lab=topap}
C {lab_pin.sym} 1530 -1200 0 0 {name=l33 sig_type=std_logic lab=hdea_bar}
C {lab_pin.sym} 1570 -1200 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {tre, VCM to the top plate} 180 -1260 0 0 0.2 0.2 {}
T {tr, VOUT to the bottom plate} 580 -1260 0 0 0.2 0.2 {}
T {hd, OUT to the bottom plate} 980 -1260 0 0 0.2 0.2 {}
T {hde, buffer input to the top plate} 1380 -1260 0 0 0.2 0.2 {}
T {Side P, pair B} 0 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1000 0 0 {name=Chbp model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -1030 0 1 {name=l35 sig_type=std_logic lab=topbp}
C {lab_pin.sym} 0 -970 0 1 {name=l36 sig_type=std_logic lab=botbp}
T {C_H} 40 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1000 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 1 {name=l37 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 -970 0 1 {name=l38 sig_type=std_logic lab=topbp}
C {lab_pin.sym} 180 -1000 0 0 {name=l39 sig_type=std_logic lab=treb_buf}
C {lab_pin.sym} 220 -1000 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -1000 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 -1030 0 1 {name=l41 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 370 -970 0 1 {name=l42 sig_type=std_logic lab=topbp}
C {lab_pin.sym} 330 -1000 0 0 {name=l43 sig_type=std_logic lab=treb_bar}
C {lab_pin.sym} 370 -1000 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1000 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 1 {name=l45 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 620 -970 0 1 {name=l46 sig_type=std_logic lab=botbp}
C {lab_pin.sym} 580 -1000 0 0 {name=l47 sig_type=std_logic lab=trb_buf}
C {lab_pin.sym} 620 -1000 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -1000 0 0 {name=M12 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -1030 0 1 {name=l49 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 770 -970 0 1 {name=l50 sig_type=std_logic lab=botbp}
C {lab_pin.sym} 730 -1000 0 0 {name=l51 sig_type=std_logic lab=trb_bar}
C {lab_pin.sym} 770 -1000 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -1000 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l53 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 -970 0 1 {name=l54 sig_type=std_logic lab=botbp}
C {lab_pin.sym} 980 -1000 0 0 {name=l55 sig_type=std_logic lab=hdb_buf}
C {lab_pin.sym} 1020 -1000 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -1000 0 0 {name=M14 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -1030 0 1 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1170 -970 0 1 {name=l58 sig_type=std_logic lab=botbp}
C {lab_pin.sym} 1130 -1000 0 0 {name=l59 sig_type=std_logic lab=hdb_bar}
C {lab_pin.sym} 1170 -1000 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -1000 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -1030 0 1 {name=l61 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1420 -970 0 1 {name=l62 sig_type=std_logic lab=topbp}
C {lab_pin.sym} 1380 -1000 0 0 {name=l63 sig_type=std_logic lab=hdeb_buf}
C {lab_pin.sym} 1420 -1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -1000 0 0 {name=M16 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 -1030 0 1 {name=l65 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1570 -970 0 1 {name=l66 sig_type=std_logic lab=topbp}
C {lab_pin.sym} 1530 -1000 0 0 {name=l67 sig_type=std_logic lab=hdeb_bar}
C {lab_pin.sym} 1570 -1000 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {Side N, pair A} 0 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -800 0 0 {name=Chan model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 1 {name=l69 sig_type=std_logic lab=topan}
C {lab_pin.sym} 0 -770 0 1 {name=l70 sig_type=std_logic lab=botan}
T {C_H} 40 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -800 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l71 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 -770 0 1 {name=l72 sig_type=std_logic lab=topan}
C {lab_pin.sym} 180 -800 0 0 {name=l73 sig_type=std_logic lab=trea_buf}
C {lab_pin.sym} 220 -800 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -800 0 0 {name=M18 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 -830 0 1 {name=l75 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 370 -770 0 1 {name=l76 sig_type=std_logic lab=topan}
C {lab_pin.sym} 330 -800 0 0 {name=l77 sig_type=std_logic lab=trea_bar}
C {lab_pin.sym} 370 -800 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -800 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=l79 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 620 -770 0 1 {name=l80 sig_type=std_logic lab=botan}
C {lab_pin.sym} 580 -800 0 0 {name=l81 sig_type=std_logic lab=tra_buf}
C {lab_pin.sym} 620 -800 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -800 0 0 {name=M20 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -830 0 1 {name=l83 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 770 -770 0 1 {name=l84 sig_type=std_logic lab=botan}
C {lab_pin.sym} 730 -800 0 0 {name=l85 sig_type=std_logic lab=tra_bar}
C {lab_pin.sym} 770 -800 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -800 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -830 0 1 {name=l87 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1020 -770 0 1 {name=l88 sig_type=std_logic lab=botan}
C {lab_pin.sym} 980 -800 0 0 {name=l89 sig_type=std_logic lab=hda_buf}
C {lab_pin.sym} 1020 -800 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -800 0 0 {name=M22 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -830 0 1 {name=l91 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1170 -770 0 1 {name=l92 sig_type=std_logic lab=botan}
C {lab_pin.sym} 1130 -800 0 0 {name=l93 sig_type=std_logic lab=hda_bar}
C {lab_pin.sym} 1170 -800 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -800 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -830 0 1 {name=l95 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1420 -770 0 1 {name=l96 sig_type=std_logic lab=topan}
C {lab_pin.sym} 1380 -800 0 0 {name=l97 sig_type=std_logic lab=hdea_buf}
C {lab_pin.sym} 1420 -800 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -800 0 0 {name=M24 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 -830 0 1 {name=l99 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1570 -770 0 1 {name=l100 sig_type=std_logic lab=topan}
C {lab_pin.sym} 1530 -800 0 0 {name=l101 sig_type=std_logic lab=hdea_bar}
C {lab_pin.sym} 1570 -800 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {Side N, pair B} 0 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=Chbn model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l103 sig_type=std_logic lab=topbn}
C {lab_pin.sym} 0 -570 0 1 {name=l104 sig_type=std_logic lab=botbn}
T {C_H} 40 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l105 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 220 -570 0 1 {name=l106 sig_type=std_logic lab=topbn}
C {lab_pin.sym} 180 -600 0 0 {name=l107 sig_type=std_logic lab=treb_buf}
C {lab_pin.sym} 220 -600 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -600 0 0 {name=M26 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 -630 0 1 {name=l109 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 370 -570 0 1 {name=l110 sig_type=std_logic lab=topbn}
C {lab_pin.sym} 330 -600 0 0 {name=l111 sig_type=std_logic lab=treb_bar}
C {lab_pin.sym} 370 -600 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l113 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 620 -570 0 1 {name=l114 sig_type=std_logic lab=botbn}
C {lab_pin.sym} 580 -600 0 0 {name=l115 sig_type=std_logic lab=trb_buf}
C {lab_pin.sym} 620 -600 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -600 0 0 {name=M28 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -630 0 1 {name=l117 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 770 -570 0 1 {name=l118 sig_type=std_logic lab=botbn}
C {lab_pin.sym} 730 -600 0 0 {name=l119 sig_type=std_logic lab=trb_bar}
C {lab_pin.sym} 770 -600 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -600 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l121 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1020 -570 0 1 {name=l122 sig_type=std_logic lab=botbn}
C {lab_pin.sym} 980 -600 0 0 {name=l123 sig_type=std_logic lab=hdb_buf}
C {lab_pin.sym} 1020 -600 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -600 0 0 {name=M30 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -630 0 1 {name=l125 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1170 -570 0 1 {name=l126 sig_type=std_logic lab=botbn}
C {lab_pin.sym} 1130 -600 0 0 {name=l127 sig_type=std_logic lab=hdb_bar}
C {lab_pin.sym} 1170 -600 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -600 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l129 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1420 -570 0 1 {name=l130 sig_type=std_logic lab=topbn}
C {lab_pin.sym} 1380 -600 0 0 {name=l131 sig_type=std_logic lab=hdeb_buf}
C {lab_pin.sym} 1420 -600 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -600 0 0 {name=M32 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 -630 0 1 {name=l133 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1570 -570 0 1 {name=l134 sig_type=std_logic lab=topbn}
C {lab_pin.sym} 1530 -600 0 0 {name=l135 sig_type=std_logic lab=hdeb_bar}
C {lab_pin.sym} 1570 -600 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {tre and the top hd gate pass VCM, so 2/0.15 with 2/0.35 lvt conducts at ss -40 C (8.8 kOhm).
tr only charges C_H from VOUT. The hd gate on the bottom plate is twice as wide inside the
hold loop.
All are no wider than that, because off-state coupling grows with width. A 2 um gate measured
at most 8.8 kOhm at VCM (ss -40 C) and 6.2 kOhm at VCM +/- 0.5 V (ss 105 C), 4.4 ns
with C_H, well inside the track and hold windows.} 0 -440 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Local drivers
------------------------------------------------------------} 0 -240 0 0 0.3 0.3 {}
T {Each input is inverted for the pfet gates and again for the nfet gates. Both sides share
one driver per phase, so their charge injection is common mode.} 0 -170 0 0 0.2 0.2 {}
T {TREA driver} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l137 sig_type=std_logic lab=trea_up}
C {lab_pin.sym} 20 -10 0 1 {name=l138 sig_type=std_logic lab=trea_bar}
C {lab_pin.sym} -20 -40 0 0 {name=l139 sig_type=std_logic lab=TREA}
C {lab_pin.sym} 20 -40 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l141 sig_type=std_logic lab=trea_bar}
C {lab_pin.sym} 20 90 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 60 0 0 {name=l143 sig_type=std_logic lab=TREA}
C {lab_pin.sym} 20 60 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -10 0 1 {name=l146 sig_type=std_logic lab=trea_buf}
C {lab_pin.sym} 180 -40 0 0 {name=l147 sig_type=std_logic lab=trea_bar}
C {lab_pin.sym} 220 -40 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l149 sig_type=std_logic lab=trea_buf}
C {lab_pin.sym} 220 90 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 60 0 0 {name=l151 sig_type=std_logic lab=trea_bar}
C {lab_pin.sym} 220 60 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {TRA driver} 500 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -40 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -10 0 1 {name=l154 sig_type=std_logic lab=tra_bar}
C {lab_pin.sym} 480 -40 0 0 {name=l155 sig_type=std_logic lab=TRA}
C {lab_pin.sym} 520 -40 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l157 sig_type=std_logic lab=tra_bar}
C {lab_pin.sym} 520 90 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 60 0 0 {name=l159 sig_type=std_logic lab=TRA}
C {lab_pin.sym} 520 60 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -40 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -10 0 1 {name=l162 sig_type=std_logic lab=tra_buf}
C {lab_pin.sym} 680 -40 0 0 {name=l163 sig_type=std_logic lab=tra_bar}
C {lab_pin.sym} 720 -40 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l165 sig_type=std_logic lab=tra_buf}
C {lab_pin.sym} 720 90 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 60 0 0 {name=l167 sig_type=std_logic lab=tra_bar}
C {lab_pin.sym} 720 60 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {HDEA driver} 1000 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -40 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -10 0 1 {name=l170 sig_type=std_logic lab=hdea_bar}
C {lab_pin.sym} 980 -40 0 0 {name=l171 sig_type=std_logic lab=HDEA}
C {lab_pin.sym} 1020 -40 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l173 sig_type=std_logic lab=hdea_bar}
C {lab_pin.sym} 1020 90 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 60 0 0 {name=l175 sig_type=std_logic lab=HDEA}
C {lab_pin.sym} 1020 60 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -40 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -10 0 1 {name=l178 sig_type=std_logic lab=hdea_buf}
C {lab_pin.sym} 1180 -40 0 0 {name=l179 sig_type=std_logic lab=hdea_bar}
C {lab_pin.sym} 1220 -40 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l181 sig_type=std_logic lab=hdea_buf}
C {lab_pin.sym} 1220 90 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 60 0 0 {name=l183 sig_type=std_logic lab=hdea_bar}
C {lab_pin.sym} 1220 60 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {HDA driver} 1500 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -40 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -10 0 1 {name=l186 sig_type=std_logic lab=hda_bar}
C {lab_pin.sym} 1480 -40 0 0 {name=l187 sig_type=std_logic lab=HDA}
C {lab_pin.sym} 1520 -40 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l189 sig_type=std_logic lab=hda_bar}
C {lab_pin.sym} 1520 90 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 60 0 0 {name=l191 sig_type=std_logic lab=HDA}
C {lab_pin.sym} 1520 60 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -40 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -10 0 1 {name=l194 sig_type=std_logic lab=hda_buf}
C {lab_pin.sym} 1680 -40 0 0 {name=l195 sig_type=std_logic lab=hda_bar}
C {lab_pin.sym} 1720 -40 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 60 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l197 sig_type=std_logic lab=hda_buf}
C {lab_pin.sym} 1720 90 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 60 0 0 {name=l199 sig_type=std_logic lab=hda_bar}
C {lab_pin.sym} 1720 60 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {TREB driver} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l201 sig_type=std_logic lab=treb_up}
C {lab_pin.sym} 20 290 0 1 {name=l202 sig_type=std_logic lab=treb_bar}
C {lab_pin.sym} -20 260 0 0 {name=l203 sig_type=std_logic lab=TREB}
C {lab_pin.sym} 20 260 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l205 sig_type=std_logic lab=treb_bar}
C {lab_pin.sym} 20 390 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 360 0 0 {name=l207 sig_type=std_logic lab=TREB}
C {lab_pin.sym} 20 360 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 290 0 1 {name=l210 sig_type=std_logic lab=treb_buf}
C {lab_pin.sym} 180 260 0 0 {name=l211 sig_type=std_logic lab=treb_bar}
C {lab_pin.sym} 220 260 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=M52 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l213 sig_type=std_logic lab=treb_buf}
C {lab_pin.sym} 220 390 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 360 0 0 {name=l215 sig_type=std_logic lab=treb_bar}
C {lab_pin.sym} 220 360 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {TRB driver} 500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 260 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 290 0 1 {name=l218 sig_type=std_logic lab=trb_bar}
C {lab_pin.sym} 480 260 0 0 {name=l219 sig_type=std_logic lab=TRB}
C {lab_pin.sym} 520 260 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=M54 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l221 sig_type=std_logic lab=trb_bar}
C {lab_pin.sym} 520 390 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 360 0 0 {name=l223 sig_type=std_logic lab=TRB}
C {lab_pin.sym} 520 360 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 260 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 290 0 1 {name=l226 sig_type=std_logic lab=trb_buf}
C {lab_pin.sym} 680 260 0 0 {name=l227 sig_type=std_logic lab=trb_bar}
C {lab_pin.sym} 720 260 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M56 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l229 sig_type=std_logic lab=trb_buf}
C {lab_pin.sym} 720 390 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 360 0 0 {name=l231 sig_type=std_logic lab=trb_bar}
C {lab_pin.sym} 720 360 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {HDEB driver} 1000 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 290 0 1 {name=l234 sig_type=std_logic lab=hdeb_bar}
C {lab_pin.sym} 980 260 0 0 {name=l235 sig_type=std_logic lab=HDEB}
C {lab_pin.sym} 1020 260 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=M58 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l237 sig_type=std_logic lab=hdeb_bar}
C {lab_pin.sym} 1020 390 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 360 0 0 {name=l239 sig_type=std_logic lab=HDEB}
C {lab_pin.sym} 1020 360 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 290 0 1 {name=l242 sig_type=std_logic lab=hdeb_buf}
C {lab_pin.sym} 1180 260 0 0 {name=l243 sig_type=std_logic lab=hdeb_bar}
C {lab_pin.sym} 1220 260 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=M60 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l245 sig_type=std_logic lab=hdeb_buf}
C {lab_pin.sym} 1220 390 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 360 0 0 {name=l247 sig_type=std_logic lab=hdeb_bar}
C {lab_pin.sym} 1220 360 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {HDB driver} 1500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 290 0 1 {name=l250 sig_type=std_logic lab=hdb_bar}
C {lab_pin.sym} 1480 260 0 0 {name=l251 sig_type=std_logic lab=HDB}
C {lab_pin.sym} 1520 260 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=M62 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l253 sig_type=std_logic lab=hdb_bar}
C {lab_pin.sym} 1520 390 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 360 0 0 {name=l255 sig_type=std_logic lab=HDB}
C {lab_pin.sym} 1520 360 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 260 0 0 {name=M63 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 290 0 1 {name=l258 sig_type=std_logic lab=hdb_buf}
C {lab_pin.sym} 1680 260 0 0 {name=l259 sig_type=std_logic lab=hdb_bar}
C {lab_pin.sym} 1720 260 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 360 0 0 {name=M64 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 330 0 1 {name=l261 sig_type=std_logic lab=hdb_buf}
C {lab_pin.sym} 1720 390 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 360 0 0 {name=l263 sig_type=std_logic lab=hdb_bar}
C {lab_pin.sym} 1720 360 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {The released pair keeps its top plate on VCM while it still follows OUT, from the
new holder's hde to its own tre, so that plate cannot be driven past a rail} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -40 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -70 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 -10 0 1 {name=l266 sig_type=std_logic lab=trea_up}
C {lab_pin.sym} -420 -40 0 0 {name=l267 sig_type=std_logic lab=HDA}
C {lab_pin.sym} -380 -40 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -250 -40 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -70 0 1 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -230 -10 0 1 {name=l270 sig_type=std_logic lab=trea_up}
C {lab_pin.sym} -270 -40 0 0 {name=l271 sig_type=std_logic lab=HDEB}
C {lab_pin.sym} -230 -40 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 60 0 0 {name=M67 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 30 0 1 {name=l273 sig_type=std_logic lab=trea_bar}
C {lab_pin.sym} -380 90 0 1 {name=l274 sig_type=std_logic lab=trea_down}
C {lab_pin.sym} -420 60 0 0 {name=l275 sig_type=std_logic lab=HDA}
C {lab_pin.sym} -380 60 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 60 0 0 {name=M68 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 30 0 1 {name=l277 sig_type=std_logic lab=trea_down}
C {lab_pin.sym} -230 90 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -270 60 0 0 {name=l279 sig_type=std_logic lab=HDEB}
C {lab_pin.sym} -230 60 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 260 0 0 {name=M69 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 230 0 1 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 290 0 1 {name=l282 sig_type=std_logic lab=treb_up}
C {lab_pin.sym} -420 260 0 0 {name=l283 sig_type=std_logic lab=HDB}
C {lab_pin.sym} -380 260 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -250 260 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 230 0 1 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -230 290 0 1 {name=l286 sig_type=std_logic lab=treb_up}
C {lab_pin.sym} -270 260 0 0 {name=l287 sig_type=std_logic lab=HDEA}
C {lab_pin.sym} -230 260 0 1 {name=l288 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 360 0 0 {name=M71 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 330 0 1 {name=l289 sig_type=std_logic lab=treb_bar}
C {lab_pin.sym} -380 390 0 1 {name=l290 sig_type=std_logic lab=treb_down}
C {lab_pin.sym} -420 360 0 0 {name=l291 sig_type=std_logic lab=HDB}
C {lab_pin.sym} -380 360 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -250 360 0 0 {name=M72 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 330 0 1 {name=l293 sig_type=std_logic lab=treb_down}
C {lab_pin.sym} -230 390 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -270 360 0 0 {name=l295 sig_type=std_logic lab=HDEA}
C {lab_pin.sym} -230 360 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {Top-plate capacitors} -400 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -480 0 0 {name=Ctap model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -510 0 1 {name=l297 sig_type=std_logic lab=topap}
C {lab_pin.sym} -400 -450 0 1 {name=l298 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -480 0 0 {name=Ctbp model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -510 0 1 {name=l299 sig_type=std_logic lab=topbp}
C {lab_pin.sym} -300 -450 0 1 {name=l300 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -480 0 0 {name=Ctan model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -510 0 1 {name=l301 sig_type=std_logic lab=topan}
C {lab_pin.sym} -200 -450 0 1 {name=l302 sig_type=std_logic lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -480 0 0 {name=Ctbn model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -510 0 1 {name=l303 sig_type=std_logic lab=topbn}
C {lab_pin.sym} -100 -450 0 1 {name=l304 sig_type=std_logic lab=VCM}
T {A C_H from each top plate to VCM halves the jump of the buffer input when the new
holder's bottom plate meets OUT, so a full-scale reversal at 1.62 V leaves the input
0.35 V from either rail and the off switches on it no room to conduct. It sits on the
top plate and not on the buffer input because it is emptied on VCM with C_H. On the
input, its charge would follow the old output through the buffer's finite gain and
add 0.5 mV of the previous sample at tt. Its far plate is VCM and not VSS, so the
holder needs no charge from OUT while VCM rises at power-up. To VSS, OUT went to
VDD in reset and its off hd switches pulled vout up in the first conversion at ff_hot.} -400 -420 0 0 0.2 0.2 {}
