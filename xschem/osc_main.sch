v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VAUX}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VBN}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=WR0}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=WR1}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=WR2}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=WR3}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=EN}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=PH1}
C {iopin.sym} -400 -340 0 0 {name=p9 lab=PH2}
C {iopin.sym} -400 -320 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ER}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {mirrors VBN 1:1, L=4 as the reference} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNER L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=ER}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPR L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VAUX}
T {source-side reference} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPC L=4 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l13 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=VAUX}
T {charge current 3x} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=MPS L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l17 sig_type=std_logic lab=VT}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 sig_type=std_logic lab=CS}
C {lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNS L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 sig_type=std_logic lab=VT}
C {lab_pin.sym} 2480 0 0 0 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2520 30 0 1 {name=l23 sig_type=std_logic lab=DS}
C {lab_pin.sym} 2520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNC L=4 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 sig_type=std_logic lab=DS}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 280 0 1 {name=l27 sig_type=std_logic lab=ED}
C {lab_pin.sym} 20 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {discharge current 3x} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MNED L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l29 sig_type=std_logic lab=ED}
C {lab_pin.sym} 480 250 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 520 280 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 250 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 250 0 0 {name=CT model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 220 0 0 {name=l33 sig_type=std_logic lab=VT}
C {lab_pin.sym} 1000 280 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {8 fF sets WR4 and WR5} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 250 0 0 {name=MPW0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 280 0 1 {name=l35 sig_type=std_logic lab=WR2_B}
C {lab_pin.sym} 1480 250 0 0 {name=l36 sig_type=std_logic lab=WR2}
C {lab_pin.sym} 1520 220 0 1 {name=l37 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1520 250 0 1 {name=l38 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MNW0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l39 sig_type=std_logic lab=WR2_B}
C {lab_pin.sym} 1980 250 0 0 {name=l40 sig_type=std_logic lab=WR2}
C {lab_pin.sym} 2020 280 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 250 0 0 {name=MNT0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 220 0 1 {name=l43 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2480 250 0 0 {name=l44 sig_type=std_logic lab=WR2_B}
C {lab_pin.sym} 2520 280 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CT0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l47 sig_type=std_logic lab=VT}
C {lab_pin.sym} 0 530 0 0 {name=l48 sig_type=std_logic lab=T0}
T {added below WR2's trigger; 2 fF, because VBN rises steeply with VPD and WR2 and WR3 at the fast corner need almost the WR4 clock} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 500 0 0 {name=MPW1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l49 sig_type=std_logic lab=WR1_B}
C {lab_pin.sym} 480 500 0 0 {name=l50 sig_type=std_logic lab=WR1}
C {lab_pin.sym} 520 470 0 1 {name=l51 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 520 500 0 1 {name=l52 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MNW1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l53 sig_type=std_logic lab=WR1_B}
C {lab_pin.sym} 980 500 0 0 {name=l54 sig_type=std_logic lab=WR1}
C {lab_pin.sym} 1020 530 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l57 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1480 500 0 0 {name=l58 sig_type=std_logic lab=WR1_B}
C {lab_pin.sym} 1520 530 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=CT1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l61 sig_type=std_logic lab=VT}
C {lab_pin.sym} 2000 530 0 0 {name=l62 sig_type=std_logic lab=T1}
T {added below WR1's trigger, 2 fF} 2060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 500 0 0 {name=MPW2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2520 530 0 1 {name=l63 sig_type=std_logic lab=WR0_B}
C {lab_pin.sym} 2480 500 0 0 {name=l64 sig_type=std_logic lab=WR0}
C {lab_pin.sym} 2520 470 0 1 {name=l65 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 2520 500 0 1 {name=l66 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MNW2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l67 sig_type=std_logic lab=WR0_B}
C {lab_pin.sym} -20 750 0 0 {name=l68 sig_type=std_logic lab=WR0}
C {lab_pin.sym} 20 780 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=MNT2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 720 0 1 {name=l71 sig_type=std_logic lab=T2}
C {lab_pin.sym} 480 750 0 0 {name=l72 sig_type=std_logic lab=WR0_B}
C {lab_pin.sym} 520 780 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 750 0 0 {name=CT2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l75 sig_type=std_logic lab=VT}
C {lab_pin.sym} 1000 780 0 0 {name=l76 sig_type=std_logic lab=T2}
T {added below WR0's trigger} 1060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=MSP0 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 780 0 1 {name=l77 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 1480 750 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 720 0 1 {name=l79 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1520 750 0 1 {name=l80 sig_type=std_logic lab=VAUX}
T {2x starve: no crowbar on the slow ramp} 1560 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=MSP1 L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 780 0 1 {name=l81 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1980 750 0 0 {name=l82 sig_type=std_logic lab=VT}
C {lab_pin.sym} 2020 720 0 1 {name=l83 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 2020 750 0 1 {name=l84 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8.sym} 2500 750 0 0 {name=MSP2 L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 780 0 1 {name=l85 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2480 750 0 0 {name=l86 sig_type=std_logic lab=VT}
C {lab_pin.sym} 2520 720 0 1 {name=l87 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 2520 750 0 1 {name=l88 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MSPF L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l90 sig_type=std_logic lab=SO}
C {lab_pin.sym} 20 970 0 1 {name=l91 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 20 1000 0 1 {name=l92 sig_type=std_logic lab=VAUX}
T {hysteresis feedback} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MSN2 L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l93 sig_type=std_logic lab=SO}
C {lab_pin.sym} 480 1000 0 0 {name=l94 sig_type=std_logic lab=VT}
C {lab_pin.sym} 520 1030 0 1 {name=l95 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 520 1000 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MSN1 L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l97 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 980 1000 0 0 {name=l98 sig_type=std_logic lab=VT}
C {lab_pin.sym} 1020 1030 0 1 {name=l99 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 1020 1000 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MSNF L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l101 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1480 1000 0 0 {name=l102 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1520 1030 0 1 {name=l103 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1520 1000 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MSN0 L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l105 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 1980 1000 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2020 1030 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {2x starve} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 1000 0 0 {name=MPQ L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2520 1030 0 1 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2480 1000 0 0 {name=l110 sig_type=std_logic lab=SO}
C {lab_pin.sym} 2520 970 0 1 {name=l111 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 2520 1000 0 1 {name=l112 sig_type=std_logic lab=VAUX}
T {long L: small crowbar on a slow edge} 2560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MNQ L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l113 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 1250 0 0 {name=l114 sig_type=std_logic lab=SO}
C {lab_pin.sym} 20 1280 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 1250 0 0 {name=MPQB L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 1280 0 1 {name=l117 sig_type=std_logic lab=QB}
C {lab_pin.sym} 480 1250 0 0 {name=l118 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 1220 0 1 {name=l119 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 520 1250 0 1 {name=l120 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=MNQB L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 1 {name=l121 sig_type=std_logic lab=QB}
C {lab_pin.sym} 980 1250 0 0 {name=l122 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 1280 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1250 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 1250 0 0 {name=MPENB L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1520 1280 0 1 {name=l125 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1480 1250 0 0 {name=l126 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1520 1220 0 1 {name=l127 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1520 1250 0 1 {name=l128 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1250 0 0 {name=MNENB L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 1 {name=l129 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1980 1250 0 0 {name=l130 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2020 1280 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1250 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1250 0 0 {name=MNZ L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1220 0 1 {name=l133 sig_type=std_logic lab=VT}
C {lab_pin.sym} 2480 1250 0 0 {name=l134 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2520 1280 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1250 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {VT held low while disabled: a defined start} 2560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1500 0 0 {name=MPN1a L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l137 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} -20 1500 0 0 {name=l138 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 1470 0 1 {name=l139 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 1500 0 1 {name=l140 sig_type=std_logic lab=VAUX}
T {dead time from D1/D2} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 1500 0 0 {name=MPN1b L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 1530 0 1 {name=l141 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 480 1500 0 0 {name=l142 sig_type=std_logic lab=D2}
C {lab_pin.sym} 520 1470 0 1 {name=l143 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 520 1500 0 1 {name=l144 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1500 0 0 {name=MPN1c L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l145 sig_type=std_logic lab=A1}
C {lab_pin.sym} 980 1500 0 0 {name=l146 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 1470 0 1 {name=l147 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 1020 1500 0 1 {name=l148 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNN1a L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l149 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1480 1500 0 0 {name=l150 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1520 1530 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNN1b L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l153 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1980 1500 0 0 {name=l154 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2020 1530 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1500 0 0 {name=MNN1c L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l157 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2480 1500 0 0 {name=l158 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2520 1530 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1500 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1750 0 0 {name=MPN2a L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l161 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} -20 1750 0 0 {name=l162 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1720 0 1 {name=l163 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 1750 0 1 {name=l164 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 1750 0 0 {name=MPN2b L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 1780 0 1 {name=l165 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 480 1750 0 0 {name=l166 sig_type=std_logic lab=D1}
C {lab_pin.sym} 520 1720 0 1 {name=l167 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 520 1750 0 1 {name=l168 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1750 0 0 {name=MPN2c L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 1780 0 1 {name=l169 sig_type=std_logic lab=A2}
C {lab_pin.sym} 980 1750 0 0 {name=l170 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 1720 0 1 {name=l171 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 1020 1750 0 1 {name=l172 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1750 0 0 {name=MNN2a L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 1 {name=l173 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1480 1750 0 0 {name=l174 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1520 1780 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1750 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1750 0 0 {name=MNN2b L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 1 {name=l177 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1980 1750 0 0 {name=l178 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2020 1780 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1750 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1750 0 0 {name=MNN2c L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1720 0 1 {name=l181 sig_type=std_logic lab=A2}
C {lab_pin.sym} 2480 1750 0 0 {name=l182 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2520 1780 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1750 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2000 0 0 {name=MPD1a L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l185 sig_type=std_logic lab=D1x}
C {lab_pin.sym} -20 2000 0 0 {name=l186 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 1970 0 1 {name=l187 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 2000 0 1 {name=l188 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MND1a L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l189 sig_type=std_logic lab=D1x}
C {lab_pin.sym} 480 2000 0 0 {name=l190 sig_type=std_logic lab=A1}
C {lab_pin.sym} 520 2030 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2000 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 2000 0 0 {name=MPD1b L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 2030 0 1 {name=l193 sig_type=std_logic lab=D1}
C {lab_pin.sym} 980 2000 0 0 {name=l194 sig_type=std_logic lab=D1x}
C {lab_pin.sym} 1020 1970 0 1 {name=l195 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1020 2000 0 1 {name=l196 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MND1b L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l197 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1480 2000 0 0 {name=l198 sig_type=std_logic lab=D1x}
C {lab_pin.sym} 1520 2030 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2000 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 2000 0 0 {name=MPD2a L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 1 {name=l201 sig_type=std_logic lab=D2x}
C {lab_pin.sym} 1980 2000 0 0 {name=l202 sig_type=std_logic lab=A2}
C {lab_pin.sym} 2020 1970 0 1 {name=l203 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 2020 2000 0 1 {name=l204 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2000 0 0 {name=MND2a L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1970 0 1 {name=l205 sig_type=std_logic lab=D2x}
C {lab_pin.sym} 2480 2000 0 0 {name=l206 sig_type=std_logic lab=A2}
C {lab_pin.sym} 2520 2030 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 2000 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2250 0 0 {name=MPD2b L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2280 0 1 {name=l209 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 2250 0 0 {name=l210 sig_type=std_logic lab=D2x}
C {lab_pin.sym} 20 2220 0 1 {name=l211 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 2250 0 1 {name=l212 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 500 2250 0 0 {name=MND2b L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2220 0 1 {name=l213 sig_type=std_logic lab=D2}
C {lab_pin.sym} 480 2250 0 0 {name=l214 sig_type=std_logic lab=D2x}
C {lab_pin.sym} 520 2280 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2250 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 2250 0 0 {name=MPO1a L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 2280 0 1 {name=l217 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 980 2250 0 0 {name=l218 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1020 2220 0 1 {name=l219 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1020 2250 0 1 {name=l220 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2250 0 0 {name=MNO1a L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2220 0 1 {name=l221 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 1480 2250 0 0 {name=l222 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1520 2280 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2250 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 2250 0 0 {name=MPO1b L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2020 2280 0 1 {name=l225 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1980 2250 0 0 {name=l226 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 2020 2220 0 1 {name=l227 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 2020 2250 0 1 {name=l228 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2250 0 0 {name=MNO1b L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2220 0 1 {name=l229 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 2480 2250 0 0 {name=l230 sig_type=std_logic lab=A1B}
C {lab_pin.sym} 2520 2280 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 2250 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2500 0 0 {name=MPO2a L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l233 sig_type=std_logic lab=A2B}
C {lab_pin.sym} -20 2500 0 0 {name=l234 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 2470 0 1 {name=l235 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 2500 0 1 {name=l236 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 500 2500 0 0 {name=MNO2a L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2470 0 1 {name=l237 sig_type=std_logic lab=A2B}
C {lab_pin.sym} 480 2500 0 0 {name=l238 sig_type=std_logic lab=A2}
C {lab_pin.sym} 520 2530 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2500 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 2500 0 0 {name=MPO2b L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 2530 0 1 {name=l241 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 980 2500 0 0 {name=l242 sig_type=std_logic lab=A2B}
C {lab_pin.sym} 1020 2470 0 1 {name=l243 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1020 2500 0 1 {name=l244 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2500 0 0 {name=MNO2b L=0.15 W=0.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 1 {name=l245 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1480 2500 0 0 {name=l246 sig_type=std_logic lab=A2B}
C {lab_pin.sym} 1520 2530 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2500 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 2500 0 0 {name=CW1 m=1 value=2f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 2000 2470 0 0 {name=l249 sig_type=std_logic lab=VT}
C {lab_pin.sym} 2000 2530 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {estimated wire} 2060 2440 0 0 0.2 0.2 {}
