v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
shsw.sch  hold capacitors and switches of the flip-around S/H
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
C {ipin.sym} -800 -860 0 0 {name=p10 lab=TRE}
C {ipin.sym} -800 -820 0 0 {name=p11 lab=TR}
C {ipin.sym} -800 -780 0 0 {name=p12 lab=HD}
T {VCM is not used. A switch from OUT to VCM cannot hold the
open-loop buffer, because VCM is also its INP: the path is
positive feedback through the 10 pF on VCM, and it moved
VCM by 67 mV within one tick at tt.} -900 -700 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Hold capacitors and switches
------------------------------------------------------------} 0 -1600 0 0 0.3 0.3 {}
T {C_H is 15.6 um x 15.6 um (0.49 pF at tt) with its top plate on the buffer input. tre opens
first, so the sample is taken on the top plate at VCM, and the charge that tr and hd inject
into the bottom plate leaves the held value alone. Between tre and hd the buffer keeps a loop
through C_G (5 um x 5 um, 53 fF): C_G takes up the charge that tre leaves on the top plate,
so OUT stays within about 0.1 V of VCM and hd moves the top plate by no more than the signal.
The gap switch opens just before tr and leaves C_G floating with that charge, which cancels
it in hold. From tr to hd the buffer runs open loop for half a tick on the small step that
tr couples into the top plate. Both sides share one driver per phase, so their charge
injection is common mode.} 0 -1500 0 0 0.2 0.2 {}
T {Side P} 0 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1000 0 0 {name=Chp model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -1030 0 1 {name=l1 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 0 -970 0 1 {name=l2 sig_type=std_logic lab=botp}
T {C_H} 40 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1000 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 220 -970 0 1 {name=l4 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 180 -1000 0 0 {name=l5 sig_type=std_logic lab=tre_buf}
C {lab_pin.sym} 220 -1000 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -1000 0 0 {name=M2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 -1030 0 1 {name=l7 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 370 -970 0 1 {name=l8 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 330 -1000 0 0 {name=l9 sig_type=std_logic lab=tre_bar}
C {lab_pin.sym} 370 -1000 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {tre, OUT to the top plate} 180 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1000 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 1 {name=l11 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 620 -970 0 1 {name=l12 sig_type=std_logic lab=botp}
C {lab_pin.sym} 580 -1000 0 0 {name=l13 sig_type=std_logic lab=tr_buf}
C {lab_pin.sym} 620 -1000 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -1000 0 0 {name=M4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -1030 0 1 {name=l15 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 770 -970 0 1 {name=l16 sig_type=std_logic lab=botp}
C {lab_pin.sym} 730 -1000 0 0 {name=l17 sig_type=std_logic lab=tr_bar}
C {lab_pin.sym} 770 -1000 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {tr, VOUT to the bottom plate} 580 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -1000 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 -970 0 1 {name=l20 sig_type=std_logic lab=botp}
C {lab_pin.sym} 980 -1000 0 0 {name=l21 sig_type=std_logic lab=hd_buf}
C {lab_pin.sym} 1020 -1000 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -1000 0 0 {name=M6 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -1030 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1170 -970 0 1 {name=l24 sig_type=std_logic lab=botp}
C {lab_pin.sym} 1130 -1000 0 0 {name=l25 sig_type=std_logic lab=hd_bar}
C {lab_pin.sym} 1170 -1000 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {hd, OUT to the bottom plate} 980 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1000 0 0 {name=Cgp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -1030 0 1 {name=l27 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1400 -970 0 1 {name=l28 sig_type=std_logic lab=gapp}
T {C_G} 1440 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -1000 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1620 -970 0 1 {name=l30 sig_type=std_logic lab=gapp}
C {lab_pin.sym} 1580 -1000 0 0 {name=l31 sig_type=std_logic lab=gap_on}
C {lab_pin.sym} 1620 -1000 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -1000 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 -1030 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1770 -970 0 1 {name=l34 sig_type=std_logic lab=gapp}
C {lab_pin.sym} 1730 -1000 0 0 {name=l35 sig_type=std_logic lab=gap_bar}
C {lab_pin.sym} 1770 -1000 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {gap, OUT to C_G while tr is high} 1580 -1100 0 0 0.2 0.2 {}
T {Side N} 0 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -700 0 0 {name=Chn model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -730 0 1 {name=l37 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 0 -670 0 1 {name=l38 sig_type=std_logic lab=botn}
T {C_H} 40 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -700 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 220 -670 0 1 {name=l40 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 180 -700 0 0 {name=l41 sig_type=std_logic lab=tre_buf}
C {lab_pin.sym} 220 -700 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -700 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 -730 0 1 {name=l43 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 370 -670 0 1 {name=l44 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 330 -700 0 0 {name=l45 sig_type=std_logic lab=tre_bar}
C {lab_pin.sym} 370 -700 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -700 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l47 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 620 -670 0 1 {name=l48 sig_type=std_logic lab=botn}
C {lab_pin.sym} 580 -700 0 0 {name=l49 sig_type=std_logic lab=tr_buf}
C {lab_pin.sym} 620 -700 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -700 0 0 {name=M12 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -730 0 1 {name=l51 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 770 -670 0 1 {name=l52 sig_type=std_logic lab=botn}
C {lab_pin.sym} 730 -700 0 0 {name=l53 sig_type=std_logic lab=tr_bar}
C {lab_pin.sym} 770 -700 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -700 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l55 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1020 -670 0 1 {name=l56 sig_type=std_logic lab=botn}
C {lab_pin.sym} 980 -700 0 0 {name=l57 sig_type=std_logic lab=hd_buf}
C {lab_pin.sym} 1020 -700 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -700 0 0 {name=M14 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -730 0 1 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1170 -670 0 1 {name=l60 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1130 -700 0 0 {name=l61 sig_type=std_logic lab=hd_bar}
C {lab_pin.sym} 1170 -700 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -700 0 0 {name=Cgn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -730 0 1 {name=l63 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1400 -670 0 1 {name=l64 sig_type=std_logic lab=gapn}
T {C_G} 1440 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -700 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1620 -670 0 1 {name=l66 sig_type=std_logic lab=gapn}
C {lab_pin.sym} 1580 -700 0 0 {name=l67 sig_type=std_logic lab=gap_on}
C {lab_pin.sym} 1620 -700 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -700 0 0 {name=M16 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 -730 0 1 {name=l69 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1770 -670 0 1 {name=l70 sig_type=std_logic lab=gapn}
C {lab_pin.sym} 1730 -700 0 0 {name=l71 sig_type=std_logic lab=gap_bar}
C {lab_pin.sym} 1770 -700 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {tre 2/0.15 with 2/0.35 lvt is 8.8 kOhm at VCM at ss -40 C, a pole near 30 MHz with the
0.6 pF on the buffer input. It is no wider because its off-state coupling from OUT to the
top plate grows with width: at 4 um it gave a 0.09 % gain error. hd is twice as wide inside
the hold loop (3.4 kOhm). tr only charges C_H from VOUT. The gap switch carries only the
charge of C_G, so it has the smallest width.} 0 -600 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Local drivers
------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
T {Each input is inverted for the pfet gates and again for the nfet gates. TR passes two
more stages before the tr switch, so the gap switch opens before tr does.} 0 -330 0 0 0.2 0.2 {}
T {TRE driver} 0 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l74 sig_type=std_logic lab=tre_bar}
C {lab_pin.sym} -20 -200 0 0 {name=l75 sig_type=std_logic lab=TRE}
C {lab_pin.sym} 20 -200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l77 sig_type=std_logic lab=tre_bar}
C {lab_pin.sym} 20 -70 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l79 sig_type=std_logic lab=TRE}
C {lab_pin.sym} 20 -100 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l82 sig_type=std_logic lab=tre_buf}
C {lab_pin.sym} 180 -200 0 0 {name=l83 sig_type=std_logic lab=tre_bar}
C {lab_pin.sym} 220 -200 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l85 sig_type=std_logic lab=tre_buf}
C {lab_pin.sym} 220 -70 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -100 0 0 {name=l87 sig_type=std_logic lab=tre_bar}
C {lab_pin.sym} 220 -100 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {TR driver} 500 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -170 0 1 {name=l90 sig_type=std_logic lab=gap_bar}
C {lab_pin.sym} 480 -200 0 0 {name=l91 sig_type=std_logic lab=TR}
C {lab_pin.sym} 520 -200 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l93 sig_type=std_logic lab=gap_bar}
C {lab_pin.sym} 520 -70 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -100 0 0 {name=l95 sig_type=std_logic lab=TR}
C {lab_pin.sym} 520 -100 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -170 0 1 {name=l98 sig_type=std_logic lab=gap_on}
C {lab_pin.sym} 680 -200 0 0 {name=l99 sig_type=std_logic lab=gap_bar}
C {lab_pin.sym} 720 -200 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l101 sig_type=std_logic lab=gap_on}
C {lab_pin.sym} 720 -70 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -100 0 0 {name=l103 sig_type=std_logic lab=gap_bar}
C {lab_pin.sym} 720 -100 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l106 sig_type=std_logic lab=tr_bar}
C {lab_pin.sym} 880 -200 0 0 {name=l107 sig_type=std_logic lab=gap_on}
C {lab_pin.sym} 920 -200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l109 sig_type=std_logic lab=tr_bar}
C {lab_pin.sym} 920 -70 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -100 0 0 {name=l111 sig_type=std_logic lab=gap_on}
C {lab_pin.sym} 920 -100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -170 0 1 {name=l114 sig_type=std_logic lab=tr_buf}
C {lab_pin.sym} 1080 -200 0 0 {name=l115 sig_type=std_logic lab=tr_bar}
C {lab_pin.sym} 1120 -200 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l117 sig_type=std_logic lab=tr_buf}
C {lab_pin.sym} 1120 -70 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -100 0 0 {name=l119 sig_type=std_logic lab=tr_bar}
C {lab_pin.sym} 1120 -100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {HD driver} 1400 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -170 0 1 {name=l122 sig_type=std_logic lab=hd_bar}
C {lab_pin.sym} 1380 -200 0 0 {name=l123 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1420 -200 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l125 sig_type=std_logic lab=hd_bar}
C {lab_pin.sym} 1420 -70 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -100 0 0 {name=l127 sig_type=std_logic lab=HD}
C {lab_pin.sym} 1420 -100 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -170 0 1 {name=l130 sig_type=std_logic lab=hd_buf}
C {lab_pin.sym} 1580 -200 0 0 {name=l131 sig_type=std_logic lab=hd_bar}
C {lab_pin.sym} 1620 -200 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l133 sig_type=std_logic lab=hd_buf}
C {lab_pin.sym} 1620 -70 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -100 0 0 {name=l135 sig_type=std_logic lab=hd_bar}
C {lab_pin.sym} 1620 -100 0 1 {name=l136 sig_type=std_logic lab=VSS}
