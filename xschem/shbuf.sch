v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
shbuf.sch  single-ended folded-cascode hold buffer
------------------------------------------------------------} -900 -1500 0 0 0.4 0.4 {}
T {Ports} -900 -1200 0 0 0.2 0.2 {}
C {iopin.sym} -800 -1120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -1080 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -1040 0 0 {name=p3 lab=INP}
C {ipin.sym} -800 -1000 0 0 {name=p4 lab=INN}
C {opin.sym} -800 -960 0 0 {name=p5 lab=OUT}
C {ipin.sym} -800 -920 0 0 {name=p6 lab=NB}
C {ipin.sym} -800 -880 0 0 {name=p7 lab=PB}
C {ipin.sym} -800 -840 0 0 {name=p8 lab=NC}
C {ipin.sym} -800 -800 0 0 {name=p9 lab=PC}
T {PB, NC and PC are not used. With the PC cascode the PB unit
drain sits 0.32 V below VDD at ss 105 C, which leaves no room
for VCM + 0.42 V at 1.62 V, so the sources and cascodes take
local references that track the headroom they need} -900 -720 0 0 0.2 0.2 {}
T {The input stays on VCM in hold, so only the output swings.
Two stacked devices on each side need about 4kT/q each at
105 C. At fs 1.62 V 105 C the loop gain at half feedback is
68 dB at VCM and 39 dB at VCM + 0.5 V, against a full scale
of VCM +/- 0.47 V there} -900 -560 0 0 0.2 0.2 {}
T {Input pair} 0 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1000 0 0 {name=Minp L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l1 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 20 -970 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -1000 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -1000 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {weak inversion, gm 52 uS
at ss -40 C; lvt leaves 0.24 V
on the tail at VCM 0.81 V} 110 -1008 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -800 0 0 {name=Minn L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l5 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 20 -770 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -800 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 -800 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {OUT = A (INP - INN)} 110 -808 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Mtail L=1 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -570 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -600 0 0 {name=l11 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {three fingers of the Mref width,
so 3x the reference, 7.1 uA at tt} 110 -608 0 0 0.2 0.2 {}
T {Source reference} 700 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=Mrs L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1030 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -970 0 1 {name=l14 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 680 -1000 0 0 {name=l15 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 720 -1000 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {1/3 of Msa} 810 -1008 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -850 0 0 {name=Mrc L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -880 0 1 {name=l17 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 720 -820 0 1 {name=l18 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 680 -850 0 0 {name=l19 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 720 -850 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {2/3 of Mcpa, same density} 810 -858 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -700 0 0 {name=Rp L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -730 0 1 {name=l21 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 700 -670 0 1 {name=l22 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 680 -700 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {about 65 kOhm; holds Msa 40 to 100 mV
above its Vdsat over the corners} 810 -708 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -550 0 0 {name=Mref L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -580 0 1 {name=l24 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 720 -520 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -550 0 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 -550 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {1/4 NB unit wide, 2.5 uA at tt} 810 -558 0 0 0.2 0.2 {}
T {Folding sources and cascodes} 1400 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1000 0 0 {name=Msa L=2 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1030 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -970 0 1 {name=l29 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1380 -1000 0 0 {name=l30 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 1420 -1000 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {7.4 uA at tt; L 2 and low
density for ro and Vdsat} 1510 -1008 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1000 0 0 {name=Msb L=2 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1030 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -970 0 1 {name=l33 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 1980 -1000 0 0 {name=l34 sig_type=std_logic lab=src_gate}
C {lab_pin.sym} 2020 -1000 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -850 0 0 {name=Mcpa L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -880 0 1 {name=l36 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1420 -820 0 1 {name=l37 sig_type=std_logic lab=mir_top}
C {lab_pin.sym} 1380 -850 0 0 {name=l38 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 1420 -850 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {Vdsat 0.1 V at ss 105 C
for the top of the swing} 1510 -858 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -850 0 0 {name=Mcpb L=1 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -880 0 1 {name=l40 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 2020 -820 0 1 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 -850 0 0 {name=l42 sig_type=std_logic lab=casc_p}
C {lab_pin.sym} 2020 -850 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {Self-biased cascode mirror} 1400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -600 0 0 {name=Rn L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -630 0 1 {name=l44 sig_type=std_logic lab=mir_top}
C {lab_pin.sym} 1400 -570 0 1 {name=l45 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1380 -600 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {about 55 kOhm; its drop sets the
Vds of Mma and Mmb, 0.19 V at tt} 1510 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -450 0 0 {name=Mcna L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 1 {name=l47 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1420 -420 0 1 {name=l48 sig_type=std_logic lab=low_a}
C {lab_pin.sym} 1380 -450 0 0 {name=l49 sig_type=std_logic lab=mir_top}
C {lab_pin.sym} 1420 -450 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {weak inversion, Vdsat under 0.1 V} 1510 -458 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -450 0 0 {name=Mcnb L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 -420 0 1 {name=l52 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 1980 -450 0 0 {name=l53 sig_type=std_logic lab=mir_top}
C {lab_pin.sym} 2020 -450 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=Mma L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l55 sig_type=std_logic lab=low_a}
C {lab_pin.sym} 1420 -270 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -300 0 0 {name=l57 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1420 -300 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {L 4 for ro} 1510 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=Mmb L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l59 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 2020 -270 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -300 0 0 {name=l61 sig_type=std_logic lab=mir}
C {lab_pin.sym} 2020 -300 0 1 {name=l62 sig_type=std_logic lab=VSS}
