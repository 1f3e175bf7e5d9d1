v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ctcore.sch  charge-transfer core around the charge-amplifier OTA
------------------------------------------------------------} -700 -1600 0 0 0.4 0.4 {}
T {------------------------------------------------------------
Ports
------------------------------------------------------------} -700 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -600 -1250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -1210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -1170 0 0 {name=p3 lab=VEXC}
C {ipin.sym} -600 -1130 0 0 {name=p4 lab=VCM}
C {iopin.sym} -600 -1090 0 0 {name=p5 lab=S1}
C {iopin.sym} -600 -1050 0 0 {name=p6 lab=S2}
C {opin.sym} -600 -1010 0 0 {name=p7 lab=PM}
C {iopin.sym} -600 -970 0 0 {name=p8 lab=OP}
C {iopin.sym} -600 -930 0 0 {name=p9 lab=ON}
C {opin.sym} -600 -890 0 0 {name=p10 lab=VOUTP}
C {opin.sym} -600 -850 0 0 {name=p11 lab=VOUTN}
C {ipin.sym} -600 -810 0 0 {name=p12 lab=azi_buf}
C {ipin.sym} -600 -770 0 0 {name=p13 lab=azi_bar}
C {ipin.sym} -600 -730 0 0 {name=p14 lab=az_buf}
C {ipin.sym} -600 -690 0 0 {name=p15 lab=az_bar}
C {ipin.sym} -600 -650 0 0 {name=p16 lab=re_buf}
C {ipin.sym} -600 -610 0 0 {name=p17 lab=re_bar}
C {ipin.sym} -600 -570 0 0 {name=p18 lab=ree_buf}
C {ipin.sym} -600 -530 0 0 {name=p19 lab=ree_bar}
C {ipin.sym} -600 -490 0 0 {name=p20 lab=ls_buf}
C {ipin.sym} -600 -450 0 0 {name=p21 lab=ls_bar}
C {ipin.sym} -600 -410 0 0 {name=p22 lab=x_buf}
C {ipin.sym} -600 -370 0 0 {name=p23 lab=x_bar}
C {ipin.sym} -600 -330 0 0 {name=p24 lab=rng_buf}
C {ipin.sym} -600 -290 0 0 {name=p25 lab=rng_bar}
T {------------------------------------------------------------
Feedback capacitor bank
------------------------------------------------------------} 0 -1400 0 0 0.3 0.3 {}
T {Each side has one fixed and three range units of 3.6 um x 3.6 um (28.1 fF nominal,
33.0 fF at cap high). The bottom plate (c1) faces VOUT, and the range switches sit
on that plate, so no switch comes between a sense node and the OTA.} 0 -1290 0 0 0.2 0.2 {}
T {Side P, S2 to VOUTP} 0 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1050 0 0 {name=C1 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -1080 0 1 {name=l1 sig_type=std_logic lab=S2}
C {lab_pin.sym} 0 -1020 0 1 {name=l2 sig_type=std_logic lab=VOUTP}
T {fixed unit} 40 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1050 0 0 {name=C2 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -1080 0 1 {name=l3 sig_type=std_logic lab=S2}
C {lab_pin.sym} 200 -1020 0 1 {name=l4 sig_type=std_logic lab=cfp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1050 0 0 {name=C3 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -1080 0 1 {name=l5 sig_type=std_logic lab=S2}
C {lab_pin.sym} 400 -1020 0 1 {name=l6 sig_type=std_logic lab=cfp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1050 0 0 {name=C4 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -1080 0 1 {name=l7 sig_type=std_logic lab=S2}
C {lab_pin.sym} 600 -1020 0 1 {name=l8 sig_type=std_logic lab=cfp3}
T {range units, on VOUT in the high range (112.5 fF in all)} 240 -1005 0 0 0.2 0.2 {}
T {Side N, S1 to VOUTN} 0 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -750 0 0 {name=C5 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -780 0 1 {name=l9 sig_type=std_logic lab=S1}
C {lab_pin.sym} 0 -720 0 1 {name=l10 sig_type=std_logic lab=VOUTN}
T {fixed unit} 40 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -750 0 0 {name=C6 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -780 0 1 {name=l11 sig_type=std_logic lab=S1}
C {lab_pin.sym} 200 -720 0 1 {name=l12 sig_type=std_logic lab=cfn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -750 0 0 {name=C7 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -780 0 1 {name=l13 sig_type=std_logic lab=S1}
C {lab_pin.sym} 400 -720 0 1 {name=l14 sig_type=std_logic lab=cfn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -750 0 0 {name=C8 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -780 0 1 {name=l15 sig_type=std_logic lab=S1}
C {lab_pin.sym} 600 -720 0 1 {name=l16 sig_type=std_logic lab=cfn3}
T {range units, on VOUT in the high range (112.5 fF in all)} 240 -705 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Range switches
------------------------------------------------------------} 1000 -1400 0 0 0.3 0.3 {}
T {rng moves only at tick 0.5, while az holds VOUT at VCM, so these switches never
open on a signal. 1/0.15 with 1/0.35 lvt gives 25 kOhm at VCM into one unit at
ss -40 C 1.62 V (under 1 ns). A unit left out has its plate on VCM.} 1000 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -1050 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1080 0 1 {name=l17 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 1020 -1020 0 1 {name=l18 sig_type=std_logic lab=cfp1}
C {lab_pin.sym} 980 -1050 0 0 {name=l19 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 1020 -1050 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -1050 0 0 {name=M2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -1080 0 1 {name=l21 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 1170 -1020 0 1 {name=l22 sig_type=std_logic lab=cfp1}
C {lab_pin.sym} 1130 -1050 0 0 {name=l23 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 1170 -1050 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 -1050 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 -1080 0 1 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1370 -1020 0 1 {name=l26 sig_type=std_logic lab=cfp1}
C {lab_pin.sym} 1330 -1050 0 0 {name=l27 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 1370 -1050 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1050 0 0 {name=M4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -1080 0 1 {name=l29 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1520 -1020 0 1 {name=l30 sig_type=std_logic lab=cfp1}
C {lab_pin.sym} 1480 -1050 0 0 {name=l31 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 1520 -1050 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 -1050 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 -1080 0 1 {name=l33 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 1770 -1020 0 1 {name=l34 sig_type=std_logic lab=cfp2}
C {lab_pin.sym} 1730 -1050 0 0 {name=l35 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 1770 -1050 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -1050 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -1080 0 1 {name=l37 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 1920 -1020 0 1 {name=l38 sig_type=std_logic lab=cfp2}
C {lab_pin.sym} 1880 -1050 0 0 {name=l39 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 1920 -1050 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -1050 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -1080 0 1 {name=l41 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 -1020 0 1 {name=l42 sig_type=std_logic lab=cfp2}
C {lab_pin.sym} 2080 -1050 0 0 {name=l43 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 2120 -1050 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -1050 0 0 {name=M8 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 -1080 0 1 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2270 -1020 0 1 {name=l46 sig_type=std_logic lab=cfp2}
C {lab_pin.sym} 2230 -1050 0 0 {name=l47 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 2270 -1050 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -1050 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -1080 0 1 {name=l49 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 2520 -1020 0 1 {name=l50 sig_type=std_logic lab=cfp3}
C {lab_pin.sym} 2480 -1050 0 0 {name=l51 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 2520 -1050 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2650 -1050 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2670 -1080 0 1 {name=l53 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 2670 -1020 0 1 {name=l54 sig_type=std_logic lab=cfp3}
C {lab_pin.sym} 2630 -1050 0 0 {name=l55 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 2670 -1050 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 -1050 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2870 -1080 0 1 {name=l57 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2870 -1020 0 1 {name=l58 sig_type=std_logic lab=cfp3}
C {lab_pin.sym} 2830 -1050 0 0 {name=l59 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 2870 -1050 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -1050 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -1080 0 1 {name=l61 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3020 -1020 0 1 {name=l62 sig_type=std_logic lab=cfp3}
C {lab_pin.sym} 2980 -1050 0 0 {name=l63 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 3020 -1050 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -750 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -780 0 1 {name=l65 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 1020 -720 0 1 {name=l66 sig_type=std_logic lab=cfn1}
C {lab_pin.sym} 980 -750 0 0 {name=l67 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 1020 -750 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -750 0 0 {name=M14 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -780 0 1 {name=l69 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 1170 -720 0 1 {name=l70 sig_type=std_logic lab=cfn1}
C {lab_pin.sym} 1130 -750 0 0 {name=l71 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 1170 -750 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 -750 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 -780 0 1 {name=l73 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1370 -720 0 1 {name=l74 sig_type=std_logic lab=cfn1}
C {lab_pin.sym} 1330 -750 0 0 {name=l75 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 1370 -750 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -750 0 0 {name=M16 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -780 0 1 {name=l77 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1520 -720 0 1 {name=l78 sig_type=std_logic lab=cfn1}
C {lab_pin.sym} 1480 -750 0 0 {name=l79 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 1520 -750 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 -750 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 -780 0 1 {name=l81 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 1770 -720 0 1 {name=l82 sig_type=std_logic lab=cfn2}
C {lab_pin.sym} 1730 -750 0 0 {name=l83 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 1770 -750 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -750 0 0 {name=M18 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -780 0 1 {name=l85 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 1920 -720 0 1 {name=l86 sig_type=std_logic lab=cfn2}
C {lab_pin.sym} 1880 -750 0 0 {name=l87 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 1920 -750 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -750 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -780 0 1 {name=l89 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2120 -720 0 1 {name=l90 sig_type=std_logic lab=cfn2}
C {lab_pin.sym} 2080 -750 0 0 {name=l91 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 2120 -750 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -750 0 0 {name=M20 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 -780 0 1 {name=l93 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2270 -720 0 1 {name=l94 sig_type=std_logic lab=cfn2}
C {lab_pin.sym} 2230 -750 0 0 {name=l95 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 2270 -750 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -750 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -780 0 1 {name=l97 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 2520 -720 0 1 {name=l98 sig_type=std_logic lab=cfn3}
C {lab_pin.sym} 2480 -750 0 0 {name=l99 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 2520 -750 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2650 -750 0 0 {name=M22 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2670 -780 0 1 {name=l101 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 2670 -720 0 1 {name=l102 sig_type=std_logic lab=cfn3}
C {lab_pin.sym} 2630 -750 0 0 {name=l103 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 2670 -750 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 -750 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2870 -780 0 1 {name=l105 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2870 -720 0 1 {name=l106 sig_type=std_logic lab=cfn3}
C {lab_pin.sym} 2830 -750 0 0 {name=l107 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 2870 -750 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -750 0 0 {name=M24 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -780 0 1 {name=l109 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3020 -720 0 1 {name=l110 sig_type=std_logic lab=cfn3}
C {lab_pin.sym} 2980 -750 0 0 {name=l111 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 3020 -750 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {------------------------------------------------------------
Reference capacitors and excitation drives
------------------------------------------------------------} 0 -500 0 0 0.3 0.3 {}
T {C_R, 6.92 um x 6.92 um (100 fF nominal, 114.5 fF at cap high),
bottom plate on the drive} 0 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -230 0 0 {name=C9 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -260 0 1 {name=l113 sig_type=std_logic lab=S1}
C {lab_pin.sym} 0 -200 0 1 {name=l114 sig_type=std_logic lab=cr_drive}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -230 0 0 {name=C10 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -260 0 1 {name=l115 sig_type=std_logic lab=S2}
C {lab_pin.sym} 200 -200 0 1 {name=l116 sig_type=std_logic lab=cr_drive}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -230 0 0 {name=M25 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -260 0 1 {name=l117 sig_type=std_logic lab=VEXC}
C {lab_pin.sym} 520 -200 0 1 {name=l118 sig_type=std_logic lab=PM}
C {lab_pin.sym} 480 -230 0 0 {name=l119 sig_type=std_logic lab=x_bar}
C {lab_pin.sym} 520 -230 0 1 {name=l120 sig_type=std_logic lab=VEXC}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l121 sig_type=std_logic lab=PM}
C {lab_pin.sym} 520 -70 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -100 0 0 {name=l123 sig_type=std_logic lab=x_bar}
C {lab_pin.sym} 520 -100 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {PM is at VEXC while x is high. The pull-up sits in an
n-well at VEXC, so VEXC never forward-biases a junction
to VDD when it comes up first. 20/0.35 lvt settles PM to
0.1 mV in 12 ns into 1.2 pF at ss -40 C.} 620 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -230 0 0 {name=M27 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -260 0 1 {name=l125 sig_type=std_logic lab=VEXC}
C {lab_pin.sym} 1120 -200 0 1 {name=l126 sig_type=std_logic lab=cr_drive}
C {lab_pin.sym} 1080 -230 0 0 {name=l127 sig_type=std_logic lab=x_buf}
C {lab_pin.sym} 1120 -230 0 1 {name=l128 sig_type=std_logic lab=VEXC}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l129 sig_type=std_logic lab=cr_drive}
C {lab_pin.sym} 1120 -70 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -100 0 0 {name=l131 sig_type=std_logic lab=x_buf}
C {lab_pin.sym} 1120 -100 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {The C_R drive is at VSS while x is high. Its stages
copy the PM drive, so both steps reach the sense
nodes together and their common-mode charge cancels.} 1220 -300 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Level-shift capacitors
------------------------------------------------------------} 1800 -500 0 0 0.3 0.3 {}
T {C_CLS, four 22.21 um x 22.21 um units a side (4 pF), top plate on VOUT} 1800 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -230 0 0 {name=C11 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -260 0 1 {name=l133 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 1800 -200 0 1 {name=l134 sig_type=std_logic lab=clsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -230 0 0 {name=C12 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -260 0 1 {name=l135 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 2000 -200 0 1 {name=l136 sig_type=std_logic lab=clsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -230 0 0 {name=C13 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -260 0 1 {name=l137 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 2200 -200 0 1 {name=l138 sig_type=std_logic lab=clsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -230 0 0 {name=C14 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -260 0 1 {name=l139 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 2400 -200 0 1 {name=l140 sig_type=std_logic lab=clsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -230 0 0 {name=C15 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -260 0 1 {name=l141 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 2700 -200 0 1 {name=l142 sig_type=std_logic lab=clsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -230 0 0 {name=C16 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -260 0 1 {name=l143 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 2900 -200 0 1 {name=l144 sig_type=std_logic lab=clsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -230 0 0 {name=C17 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 -260 0 1 {name=l145 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 3100 -200 0 1 {name=l146 sig_type=std_logic lab=clsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -230 0 0 {name=C18 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -260 0 1 {name=l147 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 3300 -200 0 1 {name=l148 sig_type=std_logic lab=clsn}
T {------------------------------------------------------------
Phase switches
------------------------------------------------------------} 0 50 0 0 0.3 0.3 {}
T {azi closes T switches from each OTA output to the opposite input. While azi is low the
middle node is held at VCM, so an OTA output near a rail cannot leak into a sense node
through the off lvt gates. The sense nodes only sit at VCM plus a few mV, so the inner leg
is a lone lvt nfet with no pfet and no dummy, because the lvt nfet's threshold mismatch
is half the pfet's. Its injected charge mismatch scales with the root of its area, so it
is 4/0.15, as small as the sample-phase loop allows (51 degrees at ss -40 C with 2 pF).
The outer 14/0.15 with 14/0.35 pair is 0.8 kOhm at VCM and ss -40 C 1.62 V.} 0 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M29 L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l149 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 430 0 1 {name=l150 sig_type=std_logic lab=azi_midp}
C {lab_pin.sym} -20 400 0 0 {name=l151 sig_type=std_logic lab=azi_buf}
C {lab_pin.sym} 20 400 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 400 0 0 {name=M30 L=0.35 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 370 0 1 {name=l153 sig_type=std_logic lab=OP}
C {lab_pin.sym} 170 430 0 1 {name=l154 sig_type=std_logic lab=azi_midp}
C {lab_pin.sym} 130 400 0 0 {name=l155 sig_type=std_logic lab=azi_bar}
C {lab_pin.sym} 170 400 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l157 sig_type=std_logic lab=azi_midp}
C {lab_pin.sym} 420 430 0 1 {name=l158 sig_type=std_logic lab=S2}
C {lab_pin.sym} 380 400 0 0 {name=l159 sig_type=std_logic lab=azi_buf}
C {lab_pin.sym} 420 400 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l165 sig_type=std_logic lab=azi_midp}
C {lab_pin.sym} 820 430 0 1 {name=l166 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 780 400 0 0 {name=l167 sig_type=std_logic lab=azi_bar}
C {lab_pin.sym} 820 400 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 400 0 0 {name=M33 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 370 0 1 {name=l169 sig_type=std_logic lab=azi_midp}
C {lab_pin.sym} 970 430 0 1 {name=l170 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 930 400 0 0 {name=l171 sig_type=std_logic lab=azi_buf}
C {lab_pin.sym} 970 400 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M34 L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l181 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 630 0 1 {name=l182 sig_type=std_logic lab=azi_midn}
C {lab_pin.sym} -20 600 0 0 {name=l183 sig_type=std_logic lab=azi_buf}
C {lab_pin.sym} 20 600 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 600 0 0 {name=M35 L=0.35 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 570 0 1 {name=l185 sig_type=std_logic lab=ON}
C {lab_pin.sym} 170 630 0 1 {name=l186 sig_type=std_logic lab=azi_midn}
C {lab_pin.sym} 130 600 0 0 {name=l187 sig_type=std_logic lab=azi_bar}
C {lab_pin.sym} 170 600 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M36 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l189 sig_type=std_logic lab=azi_midn}
C {lab_pin.sym} 420 630 0 1 {name=l190 sig_type=std_logic lab=S1}
C {lab_pin.sym} 380 600 0 0 {name=l191 sig_type=std_logic lab=azi_buf}
C {lab_pin.sym} 420 600 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l197 sig_type=std_logic lab=azi_midn}
C {lab_pin.sym} 820 630 0 1 {name=l198 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 780 600 0 0 {name=l199 sig_type=std_logic lab=azi_bar}
C {lab_pin.sym} 820 600 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 600 0 0 {name=M38 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 570 0 1 {name=l201 sig_type=std_logic lab=azi_midn}
C {lab_pin.sym} 970 630 0 1 {name=l202 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 930 600 0 0 {name=l203 sig_type=std_logic lab=azi_buf}
C {lab_pin.sym} 970 600 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {middle-node hold} 800 310 0 0 0.2 0.2 {}

T {az, re, ree and ls use 7/0.15 with 7/0.35 lvt. At ss -40 C 1.62 V each is 1.6 kOhm at VCM
and 1.1 kOhm at VCM + 0.42 V. L = 0.15 gives half the channel charge of L = 0.35 at equal
resistance there. Both sides share one driver, so their charge injection is equal.} 0 740 0 0 0.2 0.2 {}
T {az, VOUT to VCM} 0 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M39 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l213 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 20 1030 0 1 {name=l214 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 1000 0 0 {name=l215 sig_type=std_logic lab=az_buf}
C {lab_pin.sym} 20 1000 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 1000 0 0 {name=M40 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 970 0 1 {name=l217 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 170 1030 0 1 {name=l218 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 130 1000 0 0 {name=l219 sig_type=std_logic lab=az_bar}
C {lab_pin.sym} 170 1000 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=M41 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l221 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 420 1030 0 1 {name=l222 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 380 1000 0 0 {name=l223 sig_type=std_logic lab=az_buf}
C {lab_pin.sym} 420 1000 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 1000 0 0 {name=M42 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 970 0 1 {name=l225 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 570 1030 0 1 {name=l226 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 530 1000 0 0 {name=l227 sig_type=std_logic lab=az_bar}
C {lab_pin.sym} 570 1000 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {re, VOUT to the OTA output} 0 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M43 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l229 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 20 1230 0 1 {name=l230 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 1200 0 0 {name=l231 sig_type=std_logic lab=re_buf}
C {lab_pin.sym} 20 1200 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 1200 0 0 {name=M44 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 1170 0 1 {name=l233 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 170 1230 0 1 {name=l234 sig_type=std_logic lab=OP}
C {lab_pin.sym} 130 1200 0 0 {name=l235 sig_type=std_logic lab=re_bar}
C {lab_pin.sym} 170 1200 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=M45 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l237 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 420 1230 0 1 {name=l238 sig_type=std_logic lab=ON}
C {lab_pin.sym} 380 1200 0 0 {name=l239 sig_type=std_logic lab=re_buf}
C {lab_pin.sym} 420 1200 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 1200 0 0 {name=M46 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 1170 0 1 {name=l241 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 570 1230 0 1 {name=l242 sig_type=std_logic lab=ON}
C {lab_pin.sym} 530 1200 0 0 {name=l243 sig_type=std_logic lab=re_bar}
C {lab_pin.sym} 570 1200 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {ree, C_CLS bottom plates to VCM} 0 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=M47 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l245 sig_type=std_logic lab=clsp}
C {lab_pin.sym} 20 1430 0 1 {name=l246 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 1400 0 0 {name=l247 sig_type=std_logic lab=ree_buf}
C {lab_pin.sym} 20 1400 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 1400 0 0 {name=M48 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 1370 0 1 {name=l249 sig_type=std_logic lab=clsp}
C {lab_pin.sym} 170 1430 0 1 {name=l250 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 130 1400 0 0 {name=l251 sig_type=std_logic lab=ree_bar}
C {lab_pin.sym} 170 1400 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=M49 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l253 sig_type=std_logic lab=clsn}
C {lab_pin.sym} 420 1430 0 1 {name=l254 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 380 1400 0 0 {name=l255 sig_type=std_logic lab=ree_buf}
C {lab_pin.sym} 420 1400 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 1400 0 0 {name=M50 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 1370 0 1 {name=l257 sig_type=std_logic lab=clsn}
C {lab_pin.sym} 570 1430 0 1 {name=l258 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 530 1400 0 0 {name=l259 sig_type=std_logic lab=ree_bar}
C {lab_pin.sym} 570 1400 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {ls, C_CLS bottom plates to the OTA output} 0 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=M51 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l261 sig_type=std_logic lab=clsp}
C {lab_pin.sym} 20 1630 0 1 {name=l262 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 1600 0 0 {name=l263 sig_type=std_logic lab=ls_buf}
C {lab_pin.sym} 20 1600 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 1600 0 0 {name=M52 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 1570 0 1 {name=l265 sig_type=std_logic lab=clsp}
C {lab_pin.sym} 170 1630 0 1 {name=l266 sig_type=std_logic lab=OP}
C {lab_pin.sym} 130 1600 0 0 {name=l267 sig_type=std_logic lab=ls_bar}
C {lab_pin.sym} 170 1600 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=M53 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l269 sig_type=std_logic lab=clsn}
C {lab_pin.sym} 420 1630 0 1 {name=l270 sig_type=std_logic lab=ON}
C {lab_pin.sym} 380 1600 0 0 {name=l271 sig_type=std_logic lab=ls_buf}
C {lab_pin.sym} 420 1600 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 1600 0 0 {name=M54 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 1570 0 1 {name=l273 sig_type=std_logic lab=clsn}
C {lab_pin.sym} 570 1630 0 1 {name=l274 sig_type=std_logic lab=ON}
C {lab_pin.sym} 530 1600 0 0 {name=l275 sig_type=std_logic lab=ls_bar}
C {lab_pin.sym} 570 1600 0 1 {name=l276 sig_type=std_logic lab=VDD}
