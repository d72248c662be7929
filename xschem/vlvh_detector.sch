v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VAUX}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=BRIGHT}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=ABOVE_VL}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=ABOVE_VH}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=ABOVE_MIN}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {Reference-less rail detectors. Each level compares an hvt pull-up and an lvt pull-down gated from an eight-stage VAUX divider.} -400 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MDIV1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=TAP7}
T {divider, eight lvt diodes, body on own source (deep n-well), about 0.3 nA at 1.3 V} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MDIV2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=TAP6}
T {divider stage, W=8 for a 5 us tap settling} 220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MDIV3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=TAP5}
T {divider stage, W=8 for a 5 us tap settling} 480 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MDIV4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=TAP4}
T {divider stage, W=8 for a 5 us tap settling} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MDIV5 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=TAP3}
T {divider stage, W=8 for a 5 us tap settling} 1000 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MDIV6 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=TAP2}
T {divider stage, W=8 for a 5 us tap settling} 1260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MDIV7 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=TAP1}
T {divider stage, W=8 for a 5 us tap settling} 1520 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 0 0 0 {name=MDIV8 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 1840 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {divider stage, W=8 for a 5 us tap settling} 1780 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 240 0 0 {name=MUP_MIN L=1 W=1.05 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=SENSE_MIN}
C {lab_pin.sym} -20 240 0 0 {name=l34 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 20 210 0 1 {name=l35 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 240 0 1 {name=l36 sig_type=std_logic lab=VAUX}
T {hvt pull-up, VSG 5/8 VAUX, m=4 for about 80 pA at 1.0 V; W=1.05 because W=1 warns at ss and W=0.99 at ff} -40 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 240 0 0 {name=MHYS_MIN L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l37 sig_type=std_logic lab=HYST_MIN}
C {lab_pin.sym} 240 240 0 0 {name=l38 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 280 210 0 1 {name=l39 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 280 240 0 1 {name=l40 sig_type=std_logic lab=VAUX}
T {hysteresis leg, L=1.5 for about a fifth of the pull-up} 220 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MHSW_MIN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l41 sig_type=std_logic lab=SENSE_MIN}
C {lab_pin.sym} 500 240 0 0 {name=l42 sig_type=std_logic lab=SENSE_MIN_B}
C {lab_pin.sym} 540 210 0 1 {name=l43 sig_type=std_logic lab=HYST_MIN}
C {lab_pin.sym} 540 240 0 1 {name=l44 sig_type=std_logic lab=VAUX}
T {hysteresis switch, on while the output is high} 480 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 240 0 0 {name=MDN_MIN L=1 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l45 sig_type=std_logic lab=SENSE_MIN}
C {lab_pin.sym} 760 240 0 0 {name=l46 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 800 270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 240 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {lvt pull-down, VGS VAUX/8, m=2 (half the pull-up) sets MIN near 0.95 V, under the lowest VL (1.09 V at ff_hot) and its undershoot} 740 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=MS2SP_MIN L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l49 sig_type=std_logic lab=STARVE_P_MIN}
C {lab_pin.sym} 1020 240 0 0 {name=l50 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1060 210 0 1 {name=l51 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1060 240 0 1 {name=l52 sig_type=std_logic lab=VAUX}
T {starving pfet, gate at VAUX/4 so it still conducts at 0.8 V} 1000 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 240 0 0 {name=MS2P_MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l53 sig_type=std_logic lab=SENSE_MIN_B}
C {lab_pin.sym} 1280 240 0 0 {name=l54 sig_type=std_logic lab=SENSE_MIN}
C {lab_pin.sym} 1320 210 0 1 {name=l55 sig_type=std_logic lab=STARVE_P_MIN}
C {lab_pin.sym} 1320 240 0 1 {name=l56 sig_type=std_logic lab=VAUX}
T {second stage, minimum L keeps the sense node light} 1260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 240 0 0 {name=MS2N_MIN L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l57 sig_type=std_logic lab=SENSE_MIN_B}
C {lab_pin.sym} 1540 240 0 0 {name=l58 sig_type=std_logic lab=SENSE_MIN}
C {lab_pin.sym} 1580 270 0 1 {name=l59 sig_type=std_logic lab=STARVE_N_MIN}
C {lab_pin.sym} 1580 240 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {second stage, L=0.2 keeps the sense node light and the nfet out of the bins that warn} 1520 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 240 0 0 {name=MS2SN_MIN L=1.1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 210 0 1 {name=l61 sig_type=std_logic lab=STARVE_N_MIN}
C {lab_pin.sym} 1800 240 0 0 {name=l62 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1840 270 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 240 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {lvt starving nfet, gate at VAUX/4, under 2 nA at 1.3 V; L=1.1 because L=1 warns at ff} 1780 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 480 0 0 {name=MUP_VL_DIM L=1 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l65 sig_type=std_logic lab=SENSE_VL_DIM}
C {lab_pin.sym} -20 480 0 0 {name=l66 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 20 450 0 1 {name=l67 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 480 0 1 {name=l68 sig_type=std_logic lab=VAUX}
T {hvt pull-up, VSG 5/8 VAUX, one unit} -40 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 480 0 0 {name=MHYS_VL_DIM L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 510 0 1 {name=l69 sig_type=std_logic lab=HYST_VL_DIM}
C {lab_pin.sym} 240 480 0 0 {name=l70 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 280 450 0 1 {name=l71 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 280 480 0 1 {name=l72 sig_type=std_logic lab=VAUX}
T {hysteresis leg, L sets it near a fifth of the pull-up} 220 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MHSW_VL_DIM L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l73 sig_type=std_logic lab=SENSE_VL_DIM}
C {lab_pin.sym} 500 480 0 0 {name=l74 sig_type=std_logic lab=SENSE_VL_DIM_B}
C {lab_pin.sym} 540 450 0 1 {name=l75 sig_type=std_logic lab=HYST_VL_DIM}
C {lab_pin.sym} 540 480 0 1 {name=l76 sig_type=std_logic lab=VAUX}
T {hysteresis switch, minimum size} 480 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 480 0 0 {name=MDN_VL_DIM L=1 W=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l77 sig_type=std_logic lab=SENSE_VL_DIM}
C {lab_pin.sym} 760 480 0 0 {name=l78 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 800 510 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 480 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {lvt pull-down, m=5 moves the trip up to 1.1 V} 740 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=MS2SP_VL_DIM L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 510 0 1 {name=l81 sig_type=std_logic lab=STARVE_P_VL_DIM}
C {lab_pin.sym} 1020 480 0 0 {name=l82 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1060 450 0 1 {name=l83 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1060 480 0 1 {name=l84 sig_type=std_logic lab=VAUX}
T {starving pfet, gate at VAUX/4 so it still conducts at 0.8 V} 1000 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=MS2P_VL_DIM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 510 0 1 {name=l85 sig_type=std_logic lab=SENSE_VL_DIM_B}
C {lab_pin.sym} 1280 480 0 0 {name=l86 sig_type=std_logic lab=SENSE_VL_DIM}
C {lab_pin.sym} 1320 450 0 1 {name=l87 sig_type=std_logic lab=STARVE_P_VL_DIM}
C {lab_pin.sym} 1320 480 0 1 {name=l88 sig_type=std_logic lab=VAUX}
T {second stage, minimum L keeps the sense node light} 1260 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=MS2N_VL_DIM L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l89 sig_type=std_logic lab=SENSE_VL_DIM_B}
C {lab_pin.sym} 1540 480 0 0 {name=l90 sig_type=std_logic lab=SENSE_VL_DIM}
C {lab_pin.sym} 1580 510 0 1 {name=l91 sig_type=std_logic lab=STARVE_N_VL_DIM}
C {lab_pin.sym} 1580 480 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {second stage, L=0.2 keeps the sense node light and the nfet out of the bins that warn} 1520 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 480 0 0 {name=MS2SN_VL_DIM L=1.1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 450 0 1 {name=l93 sig_type=std_logic lab=STARVE_N_VL_DIM}
C {lab_pin.sym} 1800 480 0 0 {name=l94 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1840 510 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 480 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {lvt starving nfet, gate at VAUX/4, under 2 nA at 1.3 V} 1780 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 720 0 0 {name=MUP_VH_DIM L=1 W=1.05 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l97 sig_type=std_logic lab=SENSE_VH_DIM}
C {lab_pin.sym} -20 720 0 0 {name=l98 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 20 690 0 1 {name=l99 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 720 0 1 {name=l100 sig_type=std_logic lab=VAUX}
T {hvt pull-up, VSG VAUX/2, m=3} -40 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 720 0 0 {name=MHYS_VH_DIM L=2 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l101 sig_type=std_logic lab=HYST_VH_DIM}
C {lab_pin.sym} 240 720 0 0 {name=l102 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 280 690 0 1 {name=l103 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 280 720 0 1 {name=l104 sig_type=std_logic lab=VAUX}
T {hysteresis leg, L sets it near a fifth of the pull-up} 220 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=MHSW_VH_DIM L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l105 sig_type=std_logic lab=SENSE_VH_DIM}
C {lab_pin.sym} 500 720 0 0 {name=l106 sig_type=std_logic lab=SENSE_VH_DIM_B}
C {lab_pin.sym} 540 690 0 1 {name=l107 sig_type=std_logic lab=HYST_VH_DIM}
C {lab_pin.sym} 540 720 0 1 {name=l108 sig_type=std_logic lab=VAUX}
T {hysteresis switch, minimum size} 480 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 720 0 0 {name=MDN_VH_DIM L=1 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l109 sig_type=std_logic lab=SENSE_VH_DIM}
C {lab_pin.sym} 760 720 0 0 {name=l110 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 800 750 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 720 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {lvt pull-down, m=3 puts the trip at 1.3 V} 740 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 720 0 0 {name=MS2SP_VH_DIM L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l113 sig_type=std_logic lab=STARVE_P_VH_DIM}
C {lab_pin.sym} 1020 720 0 0 {name=l114 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1060 690 0 1 {name=l115 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1060 720 0 1 {name=l116 sig_type=std_logic lab=VAUX}
T {starving pfet, gate at VAUX/4 so it still conducts at 0.8 V} 1000 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 720 0 0 {name=MS2P_VH_DIM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 750 0 1 {name=l117 sig_type=std_logic lab=SENSE_VH_DIM_B}
C {lab_pin.sym} 1280 720 0 0 {name=l118 sig_type=std_logic lab=SENSE_VH_DIM}
C {lab_pin.sym} 1320 690 0 1 {name=l119 sig_type=std_logic lab=STARVE_P_VH_DIM}
C {lab_pin.sym} 1320 720 0 1 {name=l120 sig_type=std_logic lab=VAUX}
T {second stage, minimum L keeps the sense node light} 1260 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 720 0 0 {name=MS2N_VH_DIM L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l121 sig_type=std_logic lab=SENSE_VH_DIM_B}
C {lab_pin.sym} 1540 720 0 0 {name=l122 sig_type=std_logic lab=SENSE_VH_DIM}
C {lab_pin.sym} 1580 750 0 1 {name=l123 sig_type=std_logic lab=STARVE_N_VH_DIM}
C {lab_pin.sym} 1580 720 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {second stage, L=0.2 keeps the sense node light and the nfet out of the bins that warn} 1520 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 720 0 0 {name=MS2SN_VH_DIM L=1.1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 690 0 1 {name=l125 sig_type=std_logic lab=STARVE_N_VH_DIM}
C {lab_pin.sym} 1800 720 0 0 {name=l126 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1840 750 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 720 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {lvt starving nfet, gate at VAUX/4, under 2 nA at 1.3 V} 1780 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 960 0 0 {name=MUP_VL_BRIGHT L=1 W=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l129 sig_type=std_logic lab=SENSE_VL_BRIGHT}
C {lab_pin.sym} -20 960 0 0 {name=l130 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 20 930 0 1 {name=l131 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 960 0 1 {name=l132 sig_type=std_logic lab=VAUX}
T {hvt pull-up, VSG VAUX/2, one unit} -40 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 960 0 0 {name=MHYS_VL_BRIGHT L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 990 0 1 {name=l133 sig_type=std_logic lab=HYST_VL_BRIGHT}
C {lab_pin.sym} 240 960 0 0 {name=l134 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 280 930 0 1 {name=l135 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 280 960 0 1 {name=l136 sig_type=std_logic lab=VAUX}
T {hysteresis leg, L sets it near a fifth of the pull-up} 220 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=MHSW_VL_BRIGHT L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 990 0 1 {name=l137 sig_type=std_logic lab=SENSE_VL_BRIGHT}
C {lab_pin.sym} 500 960 0 0 {name=l138 sig_type=std_logic lab=SENSE_VL_BRIGHT_B}
C {lab_pin.sym} 540 930 0 1 {name=l139 sig_type=std_logic lab=HYST_VL_BRIGHT}
C {lab_pin.sym} 540 960 0 1 {name=l140 sig_type=std_logic lab=VAUX}
T {hysteresis switch, minimum size} 480 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 960 0 0 {name=MDN_VL_BRIGHT L=1 W=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l141 sig_type=std_logic lab=SENSE_VL_BRIGHT}
C {lab_pin.sym} 760 960 0 0 {name=l142 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 800 990 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 960 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {lvt pull-down, m=3 for 1.4 V} 740 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 960 0 0 {name=MS2SP_VL_BRIGHT L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 990 0 1 {name=l145 sig_type=std_logic lab=STARVE_P_VL_BRIGHT}
C {lab_pin.sym} 1020 960 0 0 {name=l146 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1060 930 0 1 {name=l147 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1060 960 0 1 {name=l148 sig_type=std_logic lab=VAUX}
T {starving pfet, gate at VAUX/4 so it still conducts at 0.8 V} 1000 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 960 0 0 {name=MS2P_VL_BRIGHT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 990 0 1 {name=l149 sig_type=std_logic lab=SENSE_VL_BRIGHT_B}
C {lab_pin.sym} 1280 960 0 0 {name=l150 sig_type=std_logic lab=SENSE_VL_BRIGHT}
C {lab_pin.sym} 1320 930 0 1 {name=l151 sig_type=std_logic lab=STARVE_P_VL_BRIGHT}
C {lab_pin.sym} 1320 960 0 1 {name=l152 sig_type=std_logic lab=VAUX}
T {second stage, minimum L keeps the sense node light} 1260 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=MS2N_VL_BRIGHT L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l153 sig_type=std_logic lab=SENSE_VL_BRIGHT_B}
C {lab_pin.sym} 1540 960 0 0 {name=l154 sig_type=std_logic lab=SENSE_VL_BRIGHT}
C {lab_pin.sym} 1580 990 0 1 {name=l155 sig_type=std_logic lab=STARVE_N_VL_BRIGHT}
C {lab_pin.sym} 1580 960 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {second stage, L=0.2 keeps the sense node light and the nfet out of the bins that warn} 1520 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 960 0 0 {name=MS2SN_VL_BRIGHT L=1.1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 930 0 1 {name=l157 sig_type=std_logic lab=STARVE_N_VL_BRIGHT}
C {lab_pin.sym} 1800 960 0 0 {name=l158 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1840 990 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 960 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {lvt starving nfet, gate at VAUX/4, under 2 nA at 1.3 V} 1780 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=MUP_VH_BRIGHT L=1.8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l161 sig_type=std_logic lab=SENSE_VH_BRIGHT}
C {lab_pin.sym} -20 1200 0 0 {name=l162 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 20 1170 0 1 {name=l163 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 1200 0 1 {name=l164 sig_type=std_logic lab=VAUX}
T {hvt pull-up, L=1.8 about halves the unit current; L=2 sits in bins that warn} -40 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 1200 0 0 {name=MHYS_VH_BRIGHT L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 280 1230 0 1 {name=l165 sig_type=std_logic lab=HYST_VH_BRIGHT}
C {lab_pin.sym} 240 1200 0 0 {name=l166 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 280 1170 0 1 {name=l167 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 280 1200 0 1 {name=l168 sig_type=std_logic lab=VAUX}
T {hysteresis leg, L sets it near a fifth of the pull-up} 220 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MHSW_VH_BRIGHT L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1230 0 1 {name=l169 sig_type=std_logic lab=SENSE_VH_BRIGHT}
C {lab_pin.sym} 500 1200 0 0 {name=l170 sig_type=std_logic lab=SENSE_VH_BRIGHT_B}
C {lab_pin.sym} 540 1170 0 1 {name=l171 sig_type=std_logic lab=HYST_VH_BRIGHT}
C {lab_pin.sym} 540 1200 0 1 {name=l172 sig_type=std_logic lab=VAUX}
T {hysteresis switch, minimum size} 480 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1200 0 0 {name=MDN_VH_BRIGHT L=1 W=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l173 sig_type=std_logic lab=SENSE_VH_BRIGHT}
C {lab_pin.sym} 760 1200 0 0 {name=l174 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 800 1230 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1200 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {lvt pull-down, m=5 for 1.6 V} 740 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MS2SP_VH_BRIGHT L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l177 sig_type=std_logic lab=STARVE_P_VH_BRIGHT}
C {lab_pin.sym} 1020 1200 0 0 {name=l178 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1060 1170 0 1 {name=l179 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1060 1200 0 1 {name=l180 sig_type=std_logic lab=VAUX}
T {starving pfet, gate at VAUX/4 so it still conducts at 0.8 V} 1000 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MS2P_VH_BRIGHT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1230 0 1 {name=l181 sig_type=std_logic lab=SENSE_VH_BRIGHT_B}
C {lab_pin.sym} 1280 1200 0 0 {name=l182 sig_type=std_logic lab=SENSE_VH_BRIGHT}
C {lab_pin.sym} 1320 1170 0 1 {name=l183 sig_type=std_logic lab=STARVE_P_VH_BRIGHT}
C {lab_pin.sym} 1320 1200 0 1 {name=l184 sig_type=std_logic lab=VAUX}
T {second stage, minimum L keeps the sense node light} 1260 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=MS2N_VH_BRIGHT L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l185 sig_type=std_logic lab=SENSE_VH_BRIGHT_B}
C {lab_pin.sym} 1540 1200 0 0 {name=l186 sig_type=std_logic lab=SENSE_VH_BRIGHT}
C {lab_pin.sym} 1580 1230 0 1 {name=l187 sig_type=std_logic lab=STARVE_N_VH_BRIGHT}
C {lab_pin.sym} 1580 1200 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {second stage, L=0.2 keeps the sense node light and the nfet out of the bins that warn} 1520 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1200 0 0 {name=MS2SN_VH_BRIGHT L=1.1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 1 {name=l189 sig_type=std_logic lab=STARVE_N_VH_BRIGHT}
C {lab_pin.sym} 1800 1200 0 0 {name=l190 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1840 1230 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1200 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {lvt starving nfet, gate at VAUX/4, under 2 nA at 1.3 V} 1780 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MBRP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l193 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} -20 1440 0 0 {name=l194 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 20 1410 0 1 {name=l195 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 1440 0 1 {name=l196 sig_type=std_logic lab=VAUX}
T {BRIGHT inverter, minimum size} -40 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=MBRN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1410 0 1 {name=l197 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 240 1440 0 0 {name=l198 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 280 1470 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1440 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {BRIGHT inverter, minimum size} 220 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=MSDVLN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l201 sig_type=std_logic lab=SENSE_VL_DIM_B}
C {lab_pin.sym} 500 1440 0 0 {name=l202 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 540 1470 0 1 {name=l203 sig_type=std_logic lab=SELECT_VL}
C {lab_pin.sym} 540 1440 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {dim select, transmission gate} 480 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1440 0 0 {name=MSDVLP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 1 {name=l205 sig_type=std_logic lab=SENSE_VL_DIM_B}
C {lab_pin.sym} 760 1440 0 0 {name=l206 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 800 1410 0 1 {name=l207 sig_type=std_logic lab=SELECT_VL}
C {lab_pin.sym} 800 1440 0 1 {name=l208 sig_type=std_logic lab=VAUX}
T {dim select, transmission gate} 740 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1440 0 0 {name=MSBVLN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l209 sig_type=std_logic lab=SENSE_VL_BRIGHT_B}
C {lab_pin.sym} 1020 1440 0 0 {name=l210 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 1060 1470 0 1 {name=l211 sig_type=std_logic lab=SELECT_VL}
C {lab_pin.sym} 1060 1440 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {bright select, transmission gate} 1000 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1440 0 0 {name=MSBVLP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 1 {name=l213 sig_type=std_logic lab=SENSE_VL_BRIGHT_B}
C {lab_pin.sym} 1280 1440 0 0 {name=l214 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 1320 1410 0 1 {name=l215 sig_type=std_logic lab=SELECT_VL}
C {lab_pin.sym} 1320 1440 0 1 {name=l216 sig_type=std_logic lab=VAUX}
T {bright select, transmission gate} 1260 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1440 0 0 {name=MSDVHN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 1 {name=l217 sig_type=std_logic lab=SENSE_VH_DIM_B}
C {lab_pin.sym} 1540 1440 0 0 {name=l218 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 1580 1470 0 1 {name=l219 sig_type=std_logic lab=SELECT_VH}
C {lab_pin.sym} 1580 1440 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {dim select, transmission gate} 1520 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1440 0 0 {name=MSDVHP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1470 0 1 {name=l221 sig_type=std_logic lab=SENSE_VH_DIM_B}
C {lab_pin.sym} 1800 1440 0 0 {name=l222 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 1840 1410 0 1 {name=l223 sig_type=std_logic lab=SELECT_VH}
C {lab_pin.sym} 1840 1440 0 1 {name=l224 sig_type=std_logic lab=VAUX}
T {dim select, transmission gate} 1780 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MSBVHN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l225 sig_type=std_logic lab=SENSE_VH_BRIGHT_B}
C {lab_pin.sym} -20 1680 0 0 {name=l226 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 20 1710 0 1 {name=l227 sig_type=std_logic lab=SELECT_VH}
C {lab_pin.sym} 20 1680 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {bright select, transmission gate} -40 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1680 0 0 {name=MSBVHP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1710 0 1 {name=l229 sig_type=std_logic lab=SENSE_VH_BRIGHT_B}
C {lab_pin.sym} 240 1680 0 0 {name=l230 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 280 1650 0 1 {name=l231 sig_type=std_logic lab=SELECT_VH}
C {lab_pin.sym} 280 1680 0 1 {name=l232 sig_type=std_logic lab=VAUX}
T {bright select, transmission gate} 220 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1680 0 0 {name=MOABOVE_VLP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l233 sig_type=std_logic lab=ABOVE_VL}
C {lab_pin.sym} 500 1680 0 0 {name=l234 sig_type=std_logic lab=SELECT_VL}
C {lab_pin.sym} 540 1650 0 1 {name=l235 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 540 1680 0 1 {name=l236 sig_type=std_logic lab=VAUX}
T {output inverter, drives one inv_1 input} 480 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1680 0 0 {name=MOABOVE_VLN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1650 0 1 {name=l237 sig_type=std_logic lab=ABOVE_VL}
C {lab_pin.sym} 760 1680 0 0 {name=l238 sig_type=std_logic lab=SELECT_VL}
C {lab_pin.sym} 800 1710 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1680 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {output inverter, drives one inv_1 input} 740 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1680 0 0 {name=MOABOVE_VHP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1710 0 1 {name=l241 sig_type=std_logic lab=ABOVE_VH}
C {lab_pin.sym} 1020 1680 0 0 {name=l242 sig_type=std_logic lab=SELECT_VH}
C {lab_pin.sym} 1060 1650 0 1 {name=l243 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1060 1680 0 1 {name=l244 sig_type=std_logic lab=VAUX}
T {output inverter, drives one inv_1 input} 1000 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1680 0 0 {name=MOABOVE_VHN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1650 0 1 {name=l245 sig_type=std_logic lab=ABOVE_VH}
C {lab_pin.sym} 1280 1680 0 0 {name=l246 sig_type=std_logic lab=SELECT_VH}
C {lab_pin.sym} 1320 1710 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1680 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {output inverter, drives one inv_1 input} 1260 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1680 0 0 {name=MOABOVE_MINP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1710 0 1 {name=l249 sig_type=std_logic lab=ABOVE_MIN}
C {lab_pin.sym} 1540 1680 0 0 {name=l250 sig_type=std_logic lab=SENSE_MIN_B}
C {lab_pin.sym} 1580 1650 0 1 {name=l251 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1580 1680 0 1 {name=l252 sig_type=std_logic lab=VAUX}
T {output inverter, drives one inv_1 input} 1520 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1680 0 0 {name=MOABOVE_MINN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1650 0 1 {name=l253 sig_type=std_logic lab=ABOVE_MIN}
C {lab_pin.sym} 1800 1680 0 0 {name=l254 sig_type=std_logic lab=SENSE_MIN_B}
C {lab_pin.sym} 1840 1710 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1680 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {output inverter, drives one inv_1 input} 1780 1730 0 0 0.15 0.15 {}
