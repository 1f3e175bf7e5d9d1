v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ctdrv.sch  switch drivers of the charge-transfer core
------------------------------------------------------------} -700 -600 0 0 0.4 0.4 {}
T {------------------------------------------------------------
Ports
------------------------------------------------------------} -700 -400 0 0 0.3 0.3 {}
C {iopin.sym} -600 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -170 0 0 {name=p3 lab=AZI}
C {ipin.sym} -600 -130 0 0 {name=p4 lab=AZ}
C {ipin.sym} -600 -90 0 0 {name=p5 lab=REE}
C {ipin.sym} -600 -50 0 0 {name=p6 lab=RE}
C {ipin.sym} -600 -10 0 0 {name=p7 lab=X}
C {ipin.sym} -600 30 0 0 {name=p8 lab=LS}
C {ipin.sym} -600 70 0 0 {name=p9 lab=RNG}
C {opin.sym} -600 110 0 0 {name=p10 lab=azi_buf}
C {opin.sym} -600 150 0 0 {name=p11 lab=azi_bar}
C {opin.sym} -600 190 0 0 {name=p12 lab=az_buf}
C {opin.sym} -600 230 0 0 {name=p13 lab=az_bar}
C {opin.sym} -600 270 0 0 {name=p14 lab=re_buf}
C {opin.sym} -600 310 0 0 {name=p15 lab=re_bar}
C {opin.sym} -600 350 0 0 {name=p16 lab=ree_buf}
C {opin.sym} -600 390 0 0 {name=p17 lab=ree_bar}
C {opin.sym} -600 430 0 0 {name=p18 lab=ls_buf}
C {opin.sym} -600 470 0 0 {name=p19 lab=ls_bar}
C {opin.sym} -600 510 0 0 {name=p20 lab=x_buf}
C {opin.sym} -600 550 0 0 {name=p21 lab=x_bar}
C {opin.sym} -600 590 0 0 {name=p22 lab=rng_buf}
C {opin.sym} -600 630 0 0 {name=p23 lab=rng_bar}
T {------------------------------------------------------------
Local drivers
------------------------------------------------------------} 0 50 0 0 0.3 0.3 {}
T {Each input is buffered once and split. The true drive passes an always-on gate (0.42/1)
that stands in for the extra inverter of the complement, so both edges leave together
(within 70 ps over the corners). The complement loads the pfet gates, twice the true load.} 0 160 0 0 0.2 0.2 {}
T {AZI driver} 0 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l2 sig_type=std_logic lab=azi_inv}
C {lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=AZI}
C {lab_pin.sym} 20 400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l5 sig_type=std_logic lab=azi_inv}
C {lab_pin.sym} 20 530 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l7 sig_type=std_logic lab=AZI}
C {lab_pin.sym} 20 500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l9 sig_type=std_logic lab=azi_inv}
C {lab_pin.sym} 320 430 0 1 {name=l10 sig_type=std_logic lab=azi_dly}
C {lab_pin.sym} 280 400 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l13 sig_type=std_logic lab=azi_inv}
C {lab_pin.sym} 320 530 0 1 {name=l14 sig_type=std_logic lab=azi_dly}
C {lab_pin.sym} 280 500 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 430 0 1 {name=l18 sig_type=std_logic lab=azi_buf}
C {lab_pin.sym} 580 400 0 0 {name=l19 sig_type=std_logic lab=azi_dly}
C {lab_pin.sym} 620 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l21 sig_type=std_logic lab=azi_buf}
C {lab_pin.sym} 620 530 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l23 sig_type=std_logic lab=azi_dly}
C {lab_pin.sym} 620 500 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 430 0 1 {name=l26 sig_type=std_logic lab=azi_pre}
C {lab_pin.sym} 880 400 0 0 {name=l27 sig_type=std_logic lab=azi_inv}
C {lab_pin.sym} 920 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l29 sig_type=std_logic lab=azi_pre}
C {lab_pin.sym} 920 530 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 500 0 0 {name=l31 sig_type=std_logic lab=azi_inv}
C {lab_pin.sym} 920 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M9 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 430 0 1 {name=l34 sig_type=std_logic lab=azi_bar}
C {lab_pin.sym} 1180 400 0 0 {name=l35 sig_type=std_logic lab=azi_pre}
C {lab_pin.sym} 1220 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l37 sig_type=std_logic lab=azi_bar}
C {lab_pin.sym} 1220 530 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=l39 sig_type=std_logic lab=azi_pre}
C {lab_pin.sym} 1220 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {AZ driver} 0 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l42 sig_type=std_logic lab=az_inv}
C {lab_pin.sym} -20 720 0 0 {name=l43 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 20 720 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l45 sig_type=std_logic lab=az_inv}
C {lab_pin.sym} 20 850 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 820 0 0 {name=l47 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 20 820 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l49 sig_type=std_logic lab=az_inv}
C {lab_pin.sym} 320 750 0 1 {name=l50 sig_type=std_logic lab=az_dly}
C {lab_pin.sym} 280 720 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 720 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 820 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l53 sig_type=std_logic lab=az_inv}
C {lab_pin.sym} 320 850 0 1 {name=l54 sig_type=std_logic lab=az_dly}
C {lab_pin.sym} 280 820 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 820 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 750 0 1 {name=l58 sig_type=std_logic lab=az_buf}
C {lab_pin.sym} 580 720 0 0 {name=l59 sig_type=std_logic lab=az_dly}
C {lab_pin.sym} 620 720 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 820 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 790 0 1 {name=l61 sig_type=std_logic lab=az_buf}
C {lab_pin.sym} 620 850 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 820 0 0 {name=l63 sig_type=std_logic lab=az_dly}
C {lab_pin.sym} 620 820 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 750 0 1 {name=l66 sig_type=std_logic lab=az_pre}
C {lab_pin.sym} 880 720 0 0 {name=l67 sig_type=std_logic lab=az_inv}
C {lab_pin.sym} 920 720 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 820 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 790 0 1 {name=l69 sig_type=std_logic lab=az_pre}
C {lab_pin.sym} 920 850 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 820 0 0 {name=l71 sig_type=std_logic lab=az_inv}
C {lab_pin.sym} 920 820 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l74 sig_type=std_logic lab=az_bar}
C {lab_pin.sym} 1180 720 0 0 {name=l75 sig_type=std_logic lab=az_pre}
C {lab_pin.sym} 1220 720 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 820 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 790 0 1 {name=l77 sig_type=std_logic lab=az_bar}
C {lab_pin.sym} 1220 850 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 820 0 0 {name=l79 sig_type=std_logic lab=az_pre}
C {lab_pin.sym} 1220 820 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {RE driver} 0 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1070 0 1 {name=l82 sig_type=std_logic lab=re_inv}
C {lab_pin.sym} -20 1040 0 0 {name=l83 sig_type=std_logic lab=RE}
C {lab_pin.sym} 20 1040 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l85 sig_type=std_logic lab=re_inv}
C {lab_pin.sym} 20 1170 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1140 0 0 {name=l87 sig_type=std_logic lab=RE}
C {lab_pin.sym} 20 1140 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l89 sig_type=std_logic lab=re_inv}
C {lab_pin.sym} 320 1070 0 1 {name=l90 sig_type=std_logic lab=re_dly}
C {lab_pin.sym} 280 1040 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1040 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1140 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1110 0 1 {name=l93 sig_type=std_logic lab=re_inv}
C {lab_pin.sym} 320 1170 0 1 {name=l94 sig_type=std_logic lab=re_dly}
C {lab_pin.sym} 280 1140 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1140 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=M25 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1070 0 1 {name=l98 sig_type=std_logic lab=re_buf}
C {lab_pin.sym} 580 1040 0 0 {name=l99 sig_type=std_logic lab=re_dly}
C {lab_pin.sym} 620 1040 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1140 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1110 0 1 {name=l101 sig_type=std_logic lab=re_buf}
C {lab_pin.sym} 620 1170 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1140 0 0 {name=l103 sig_type=std_logic lab=re_dly}
C {lab_pin.sym} 620 1140 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1070 0 1 {name=l106 sig_type=std_logic lab=re_pre}
C {lab_pin.sym} 880 1040 0 0 {name=l107 sig_type=std_logic lab=re_inv}
C {lab_pin.sym} 920 1040 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1140 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1110 0 1 {name=l109 sig_type=std_logic lab=re_pre}
C {lab_pin.sym} 920 1170 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1140 0 0 {name=l111 sig_type=std_logic lab=re_inv}
C {lab_pin.sym} 920 1140 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1070 0 1 {name=l114 sig_type=std_logic lab=re_bar}
C {lab_pin.sym} 1180 1040 0 0 {name=l115 sig_type=std_logic lab=re_pre}
C {lab_pin.sym} 1220 1040 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1140 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1110 0 1 {name=l117 sig_type=std_logic lab=re_bar}
C {lab_pin.sym} 1220 1170 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1140 0 0 {name=l119 sig_type=std_logic lab=re_pre}
C {lab_pin.sym} 1220 1140 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {REE driver} 0 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1390 0 1 {name=l122 sig_type=std_logic lab=ree_inv}
C {lab_pin.sym} -20 1360 0 0 {name=l123 sig_type=std_logic lab=REE}
C {lab_pin.sym} 20 1360 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1460 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l125 sig_type=std_logic lab=ree_inv}
C {lab_pin.sym} 20 1490 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1460 0 0 {name=l127 sig_type=std_logic lab=REE}
C {lab_pin.sym} 20 1460 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1360 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1330 0 1 {name=l129 sig_type=std_logic lab=ree_inv}
C {lab_pin.sym} 320 1390 0 1 {name=l130 sig_type=std_logic lab=ree_dly}
C {lab_pin.sym} 280 1360 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1360 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1460 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l133 sig_type=std_logic lab=ree_inv}
C {lab_pin.sym} 320 1490 0 1 {name=l134 sig_type=std_logic lab=ree_dly}
C {lab_pin.sym} 280 1460 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1460 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1360 0 0 {name=M35 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1390 0 1 {name=l138 sig_type=std_logic lab=ree_buf}
C {lab_pin.sym} 580 1360 0 0 {name=l139 sig_type=std_logic lab=ree_dly}
C {lab_pin.sym} 620 1360 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1460 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1430 0 1 {name=l141 sig_type=std_logic lab=ree_buf}
C {lab_pin.sym} 620 1490 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1460 0 0 {name=l143 sig_type=std_logic lab=ree_dly}
C {lab_pin.sym} 620 1460 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1360 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1330 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1390 0 1 {name=l146 sig_type=std_logic lab=ree_pre}
C {lab_pin.sym} 880 1360 0 0 {name=l147 sig_type=std_logic lab=ree_inv}
C {lab_pin.sym} 920 1360 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1460 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1430 0 1 {name=l149 sig_type=std_logic lab=ree_pre}
C {lab_pin.sym} 920 1490 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1460 0 0 {name=l151 sig_type=std_logic lab=ree_inv}
C {lab_pin.sym} 920 1460 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1360 0 0 {name=M39 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1390 0 1 {name=l154 sig_type=std_logic lab=ree_bar}
C {lab_pin.sym} 1180 1360 0 0 {name=l155 sig_type=std_logic lab=ree_pre}
C {lab_pin.sym} 1220 1360 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1460 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l157 sig_type=std_logic lab=ree_bar}
C {lab_pin.sym} 1220 1490 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1460 0 0 {name=l159 sig_type=std_logic lab=ree_pre}
C {lab_pin.sym} 1220 1460 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {LS driver} 0 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1710 0 1 {name=l162 sig_type=std_logic lab=ls_inv}
C {lab_pin.sym} -20 1680 0 0 {name=l163 sig_type=std_logic lab=LS}
C {lab_pin.sym} 20 1680 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1780 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l165 sig_type=std_logic lab=ls_inv}
C {lab_pin.sym} 20 1810 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1780 0 0 {name=l167 sig_type=std_logic lab=LS}
C {lab_pin.sym} 20 1780 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1680 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1650 0 1 {name=l169 sig_type=std_logic lab=ls_inv}
C {lab_pin.sym} 320 1710 0 1 {name=l170 sig_type=std_logic lab=ls_dly}
C {lab_pin.sym} 280 1680 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1680 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1780 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1750 0 1 {name=l173 sig_type=std_logic lab=ls_inv}
C {lab_pin.sym} 320 1810 0 1 {name=l174 sig_type=std_logic lab=ls_dly}
C {lab_pin.sym} 280 1780 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1780 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1680 0 0 {name=M45 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1650 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1710 0 1 {name=l178 sig_type=std_logic lab=ls_buf}
C {lab_pin.sym} 580 1680 0 0 {name=l179 sig_type=std_logic lab=ls_dly}
C {lab_pin.sym} 620 1680 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 1780 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1750 0 1 {name=l181 sig_type=std_logic lab=ls_buf}
C {lab_pin.sym} 620 1810 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1780 0 0 {name=l183 sig_type=std_logic lab=ls_dly}
C {lab_pin.sym} 620 1780 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1680 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1650 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1710 0 1 {name=l186 sig_type=std_logic lab=ls_pre}
C {lab_pin.sym} 880 1680 0 0 {name=l187 sig_type=std_logic lab=ls_inv}
C {lab_pin.sym} 920 1680 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1780 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1750 0 1 {name=l189 sig_type=std_logic lab=ls_pre}
C {lab_pin.sym} 920 1810 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1780 0 0 {name=l191 sig_type=std_logic lab=ls_inv}
C {lab_pin.sym} 920 1780 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1680 0 0 {name=M49 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1710 0 1 {name=l194 sig_type=std_logic lab=ls_bar}
C {lab_pin.sym} 1180 1680 0 0 {name=l195 sig_type=std_logic lab=ls_pre}
C {lab_pin.sym} 1220 1680 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1780 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1750 0 1 {name=l197 sig_type=std_logic lab=ls_bar}
C {lab_pin.sym} 1220 1810 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1780 0 0 {name=l199 sig_type=std_logic lab=ls_pre}
C {lab_pin.sym} 1220 1780 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {X driver} 0 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2030 0 1 {name=l202 sig_type=std_logic lab=x_inv}
C {lab_pin.sym} -20 2000 0 0 {name=l203 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 2000 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M52 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l205 sig_type=std_logic lab=x_inv}
C {lab_pin.sym} 20 2130 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2100 0 0 {name=l207 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 2100 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l209 sig_type=std_logic lab=x_inv}
C {lab_pin.sym} 320 2030 0 1 {name=l210 sig_type=std_logic lab=x_dly}
C {lab_pin.sym} 280 2000 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2000 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l213 sig_type=std_logic lab=x_inv}
C {lab_pin.sym} 320 2130 0 1 {name=l214 sig_type=std_logic lab=x_dly}
C {lab_pin.sym} 280 2100 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2100 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=M55 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2030 0 1 {name=l218 sig_type=std_logic lab=x_buf}
C {lab_pin.sym} 580 2000 0 0 {name=l219 sig_type=std_logic lab=x_dly}
C {lab_pin.sym} 620 2000 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=M56 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l221 sig_type=std_logic lab=x_buf}
C {lab_pin.sym} 620 2130 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2100 0 0 {name=l223 sig_type=std_logic lab=x_dly}
C {lab_pin.sym} 620 2100 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2030 0 1 {name=l226 sig_type=std_logic lab=x_pre}
C {lab_pin.sym} 880 2000 0 0 {name=l227 sig_type=std_logic lab=x_inv}
C {lab_pin.sym} 920 2000 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=M58 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2070 0 1 {name=l229 sig_type=std_logic lab=x_pre}
C {lab_pin.sym} 920 2130 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 2100 0 0 {name=l231 sig_type=std_logic lab=x_inv}
C {lab_pin.sym} 920 2100 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M59 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2030 0 1 {name=l234 sig_type=std_logic lab=x_bar}
C {lab_pin.sym} 1180 2000 0 0 {name=l235 sig_type=std_logic lab=x_pre}
C {lab_pin.sym} 1220 2000 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M60 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l237 sig_type=std_logic lab=x_bar}
C {lab_pin.sym} 1220 2130 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2100 0 0 {name=l239 sig_type=std_logic lab=x_pre}
C {lab_pin.sym} 1220 2100 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {RNG driver} 0 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2320 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2290 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2350 0 1 {name=l242 sig_type=std_logic lab=rng_inv}
C {lab_pin.sym} -20 2320 0 0 {name=l243 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 20 2320 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=M62 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l245 sig_type=std_logic lab=rng_inv}
C {lab_pin.sym} 20 2450 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2420 0 0 {name=l247 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 20 2420 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 2320 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2290 0 1 {name=l249 sig_type=std_logic lab=rng_inv}
C {lab_pin.sym} 320 2350 0 1 {name=l250 sig_type=std_logic lab=rng_dly}
C {lab_pin.sym} 280 2320 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 2320 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2420 0 0 {name=M64 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2390 0 1 {name=l253 sig_type=std_logic lab=rng_inv}
C {lab_pin.sym} 320 2450 0 1 {name=l254 sig_type=std_logic lab=rng_dly}
C {lab_pin.sym} 280 2420 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2420 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 2320 0 0 {name=M65 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2290 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2350 0 1 {name=l258 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 580 2320 0 0 {name=l259 sig_type=std_logic lab=rng_dly}
C {lab_pin.sym} 620 2320 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2420 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2390 0 1 {name=l261 sig_type=std_logic lab=rng_buf}
C {lab_pin.sym} 620 2450 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2420 0 0 {name=l263 sig_type=std_logic lab=rng_dly}
C {lab_pin.sym} 620 2420 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 2320 0 0 {name=M67 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2290 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2350 0 1 {name=l266 sig_type=std_logic lab=rng_pre}
C {lab_pin.sym} 880 2320 0 0 {name=l267 sig_type=std_logic lab=rng_inv}
C {lab_pin.sym} 920 2320 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 2420 0 0 {name=M68 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2390 0 1 {name=l269 sig_type=std_logic lab=rng_pre}
C {lab_pin.sym} 920 2450 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 2420 0 0 {name=l271 sig_type=std_logic lab=rng_inv}
C {lab_pin.sym} 920 2420 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2320 0 0 {name=M69 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2290 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2350 0 1 {name=l274 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 1180 2320 0 0 {name=l275 sig_type=std_logic lab=rng_pre}
C {lab_pin.sym} 1220 2320 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2420 0 0 {name=M70 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2390 0 1 {name=l277 sig_type=std_logic lab=rng_bar}
C {lab_pin.sym} 1220 2450 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2420 0 0 {name=l279 sig_type=std_logic lab=rng_pre}
C {lab_pin.sym} 1220 2420 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {azi drives six 14 um gates,
so its output stages are doubled} 1500 310 0 0 0.2 0.2 {}
T {x drives the two excitation
stages, equal loads} 1500 1910 0 0 0.2 0.2 {}
