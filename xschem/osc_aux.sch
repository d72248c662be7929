v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VPD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VBN}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=STOP}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=PH1}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=PH2}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSTOP L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=STOP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {weak pull-down, L=8 keeps STOP low while VAUX is off} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPRUN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VPD}
T {STOP arrives at VAUX level, the pfet stays off} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MNRUN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MMIRN L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=mirror_tail}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {W=8: VBN_AUX carries one eighth of the reference} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MMIREN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=mirror_tail}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cuts the pfet mirror while stopped} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MMIRP L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VPD}
T {pfet mirror, W=8 L=1 leaves the nfet mirror 70 mV at ss 0 C} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MSRCA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 sig_type=std_logic lab=srca}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=VPD}
T {ramp current source, 1:1 with the reference} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MSWA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l29 sig_type=std_logic lab=RAMPA}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 sig_type=std_logic lab=srca}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MRESETA L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 sig_type=std_logic lab=RAMPA}
C {lab_pin.sym} -20 250 0 0 {name=l34 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 20 280 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {ramp reset to VSS, an nfet leaks far less than a pfet at ff 70 C} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=CTA model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l37 sig_type=std_logic lab=RAMPA}
C {lab_pin.sym} 300 280 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {timing capacitor, sets about 11 kHz at 0.3 nA} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=MPSENSEA L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l39 sig_type=std_logic lab=seta_bar}
C {lab_pin.sym} 580 250 0 0 {name=l40 sig_type=std_logic lab=RAMPA}
C {lab_pin.sym} 620 220 0 1 {name=l41 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 620 250 0 1 {name=l42 sig_type=std_logic lab=VPD}
T {ramp comparator, inverter threshold} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=MNSENSEA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l43 sig_type=std_logic lab=seta_bar}
C {lab_pin.sym} 880 250 0 0 {name=l44 sig_type=std_logic lab=RAMPA}
C {lab_pin.sym} 920 280 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=MPSETA L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l47 sig_type=std_logic lab=SETA}
C {lab_pin.sym} 1180 250 0 0 {name=l48 sig_type=std_logic lab=seta_bar}
C {lab_pin.sym} 1220 220 0 1 {name=l49 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1220 250 0 1 {name=l50 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=MNSETA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l51 sig_type=std_logic lab=SETA}
C {lab_pin.sym} 1480 250 0 0 {name=l52 sig_type=std_logic lab=seta_bar}
C {lab_pin.sym} 1520 280 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 250 0 0 {name=MSRCB L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 280 0 1 {name=l55 sig_type=std_logic lab=srcb}
C {lab_pin.sym} 1780 250 0 0 {name=l56 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 220 0 1 {name=l57 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1820 250 0 1 {name=l58 sig_type=std_logic lab=VPD}
T {ramp current source, 1:1 with the reference} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 250 0 0 {name=MSWB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 280 0 1 {name=l59 sig_type=std_logic lab=RAMPB}
C {lab_pin.sym} 2080 250 0 0 {name=l60 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 2120 220 0 1 {name=l61 sig_type=std_logic lab=srcb}
C {lab_pin.sym} 2120 250 0 1 {name=l62 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MRESETB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l63 sig_type=std_logic lab=RAMPB}
C {lab_pin.sym} -20 500 0 0 {name=l64 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 20 530 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {ramp reset to VSS, an nfet leaks far less than a pfet at ff 70 C} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CTB model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l67 sig_type=std_logic lab=RAMPB}
C {lab_pin.sym} 300 530 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {timing capacitor, sets about 11 kHz at 0.3 nA} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MPSENSEB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l69 sig_type=std_logic lab=setb_bar}
C {lab_pin.sym} 580 500 0 0 {name=l70 sig_type=std_logic lab=RAMPB}
C {lab_pin.sym} 620 470 0 1 {name=l71 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 620 500 0 1 {name=l72 sig_type=std_logic lab=VPD}
T {ramp comparator, inverter threshold} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 500 0 0 {name=MNSENSEB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l73 sig_type=std_logic lab=setb_bar}
C {lab_pin.sym} 880 500 0 0 {name=l74 sig_type=std_logic lab=RAMPB}
C {lab_pin.sym} 920 530 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MPSETB L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l77 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1180 500 0 0 {name=l78 sig_type=std_logic lab=setb_bar}
C {lab_pin.sym} 1220 470 0 1 {name=l79 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1220 500 0 1 {name=l80 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 500 0 0 {name=MNSETB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l81 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1480 500 0 0 {name=l82 sig_type=std_logic lab=setb_bar}
C {lab_pin.sym} 1520 530 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 500 0 0 {name=MPLATCHQA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l85 sig_type=std_logic lab=latchq_mid}
C {lab_pin.sym} 1780 500 0 0 {name=l86 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1820 470 0 1 {name=l87 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1820 500 0 1 {name=l88 sig_type=std_logic lab=VPD}
T {NOR latch, one NOR delay of non-overlap} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 500 0 0 {name=MPLATCHQB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2080 500 0 0 {name=l90 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 470 0 1 {name=l91 sig_type=std_logic lab=latchq_mid}
C {lab_pin.sym} 2120 500 0 1 {name=l92 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MNLATCHQA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l93 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 750 0 0 {name=l94 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 20 780 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 750 0 0 {name=MNLATCHQB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 750 0 0 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 780 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 750 0 0 {name=MPLATCHQBA L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 780 0 1 {name=l101 sig_type=std_logic lab=latchqb_mid}
C {lab_pin.sym} 580 750 0 0 {name=l102 sig_type=std_logic lab=SETA}
C {lab_pin.sym} 620 720 0 1 {name=l103 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 620 750 0 1 {name=l104 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 750 0 0 {name=MPLATCHQBB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 780 0 1 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 880 750 0 0 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 720 0 1 {name=l107 sig_type=std_logic lab=latchqb_mid}
C {lab_pin.sym} 920 750 0 1 {name=l108 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 750 0 0 {name=MNLATCHQBA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l109 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 750 0 0 {name=l110 sig_type=std_logic lab=SETA}
C {lab_pin.sym} 1220 780 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 750 0 0 {name=MNLATCHQBB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l113 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1480 750 0 0 {name=l114 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1520 780 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 750 0 0 {name=MPQN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 780 0 1 {name=l117 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1780 750 0 0 {name=l118 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1820 720 0 1 {name=l119 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1820 750 0 1 {name=l120 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 750 0 0 {name=MNQN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l121 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2080 750 0 0 {name=l122 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 780 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 750 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPQBN L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l125 sig_type=std_logic lab=QBN}
C {lab_pin.sym} -20 1000 0 0 {name=l126 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 970 0 1 {name=l127 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 20 1000 0 1 {name=l128 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MNQBN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l129 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 280 1000 0 0 {name=l130 sig_type=std_logic lab=QB}
C {lab_pin.sym} 320 1030 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MPGATE1A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l133 sig_type=std_logic lab=gate1_mid}
C {lab_pin.sym} 580 1000 0 0 {name=l134 sig_type=std_logic lab=QN}
C {lab_pin.sym} 620 970 0 1 {name=l135 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 620 1000 0 1 {name=l136 sig_type=std_logic lab=VPD}
T {STOP forces both phases low} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=MPGATE1B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l137 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 880 1000 0 0 {name=l138 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 920 970 0 1 {name=l139 sig_type=std_logic lab=gate1_mid}
C {lab_pin.sym} 920 1000 0 1 {name=l140 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MNGATE1A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l141 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1180 1000 0 0 {name=l142 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1220 1030 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=MNGATE1B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l145 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1480 1000 0 0 {name=l146 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1520 1030 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=MPGATE2A L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 1 {name=l149 sig_type=std_logic lab=gate2_mid}
C {lab_pin.sym} 1780 1000 0 0 {name=l150 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1820 970 0 1 {name=l151 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1820 1000 0 1 {name=l152 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1000 0 0 {name=MPGATE2B L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l153 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 2080 1000 0 0 {name=l154 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 2120 970 0 1 {name=l155 sig_type=std_logic lab=gate2_mid}
C {lab_pin.sym} 2120 1000 0 1 {name=l156 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1250 0 0 {name=MNGATE2A L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l157 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -20 1250 0 0 {name=l158 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 20 1280 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1250 0 0 {name=MNGATE2B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l161 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 280 1250 0 0 {name=l162 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 320 1280 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1250 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1250 0 0 {name=MPPH1B L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1280 0 1 {name=l165 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 580 1250 0 0 {name=l166 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 620 1220 0 1 {name=l167 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 620 1250 0 1 {name=l168 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1250 0 0 {name=MNPH1B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l169 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 880 1250 0 0 {name=l170 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 920 1280 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1250 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1250 0 0 {name=MPPH2B L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1280 0 1 {name=l173 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1180 1250 0 0 {name=l174 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1220 1220 0 1 {name=l175 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1220 1250 0 1 {name=l176 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1250 0 0 {name=MNPH2B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l177 sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1480 1250 0 0 {name=l178 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1520 1280 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {capa.sym} 0 1400 0 0 {name=CW1 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 0 1370 0 0 {name=lw1a sig_type=std_logic lab=Q}
C {lab_pin.sym} 0 1430 0 0 {name=lw1b sig_type=std_logic lab=VSS}
C {capa.sym} 200 1400 0 0 {name=CW2 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 200 1370 0 0 {name=lw2a sig_type=std_logic lab=QB}
C {lab_pin.sym} 200 1430 0 0 {name=lw2b sig_type=std_logic lab=VSS}
C {capa.sym} 400 1400 0 0 {name=CW3 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 400 1370 0 0 {name=lw3a sig_type=std_logic lab=SETA}
C {lab_pin.sym} 400 1430 0 0 {name=lw3b sig_type=std_logic lab=VSS}
C {capa.sym} 600 1400 0 0 {name=CW4 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 600 1370 0 0 {name=lw4a sig_type=std_logic lab=SETB}
C {lab_pin.sym} 600 1430 0 0 {name=lw4b sig_type=std_logic lab=VSS}
C {capa.sym} 800 1400 0 0 {name=CW5 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 800 1370 0 0 {name=lw5a sig_type=std_logic lab=seta_bar}
C {lab_pin.sym} 800 1430 0 0 {name=lw5b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 1400 0 0 {name=CW6 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1000 1370 0 0 {name=lw6a sig_type=std_logic lab=setb_bar}
C {lab_pin.sym} 1000 1430 0 0 {name=lw6b sig_type=std_logic lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=CW7 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1200 1370 0 0 {name=lw7a sig_type=std_logic lab=QN}
C {lab_pin.sym} 1200 1430 0 0 {name=lw7b sig_type=std_logic lab=VSS}
C {capa.sym} 1400 1400 0 0 {name=CW8 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1400 1370 0 0 {name=lw8a sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1400 1430 0 0 {name=lw8b sig_type=std_logic lab=VSS}
C {capa.sym} 1600 1400 0 0 {name=CW9 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1600 1370 0 0 {name=lw9a sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 1600 1430 0 0 {name=lw9b sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1400 0 0 {name=CW10 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1800 1370 0 0 {name=lw10a sig_type=std_logic lab=PH2B}
C {lab_pin.sym} 1800 1430 0 0 {name=lw10b sig_type=std_logic lab=VSS}
C {capa.sym} 2000 1400 0 0 {name=CW11 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 2000 1370 0 0 {name=lw11a sig_type=std_logic lab=latchq_mid}
C {lab_pin.sym} 2000 1430 0 0 {name=lw11b sig_type=std_logic lab=VSS}
C {capa.sym} 2200 1400 0 0 {name=CW12 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 2200 1370 0 0 {name=lw12a sig_type=std_logic lab=latchqb_mid}
C {lab_pin.sym} 2200 1430 0 0 {name=lw12b sig_type=std_logic lab=VSS}
C {capa.sym} 2400 1400 0 0 {name=CW13 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 2400 1370 0 0 {name=lw13a sig_type=std_logic lab=gate1_mid}
C {lab_pin.sym} 2400 1430 0 0 {name=lw13b sig_type=std_logic lab=VSS}
C {capa.sym} 2600 1400 0 0 {name=CW14 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 2600 1370 0 0 {name=lw14a sig_type=std_logic lab=gate2_mid}
C {lab_pin.sym} 2600 1430 0 0 {name=lw14b sig_type=std_logic lab=VSS}
T {estimated wire, 5 fF on each logic node} 0 1300 0 0 0.2 0.2 {}
