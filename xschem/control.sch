v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VAUX}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=VMAX}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=WR0}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=WR1}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=WR2}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=WR3}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=ABOVE_VL}
C {iopin.sym} -400 -340 0 0 {name=p9 lab=ABOVE_VH}
C {iopin.sym} -400 -320 0 0 {name=p10 lab=ABOVE_MIN}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=CAL}
C {iopin.sym} -400 -280 0 0 {name=p12 lab=STOP}
C {iopin.sym} -400 -260 0 0 {name=p13 lab=MAIN_EN}
C {iopin.sym} -400 -240 0 0 {name=p14 lab=BRIGHT}
C {iopin.sym} -400 -220 0 0 {name=p15 lab=G4}
C {iopin.sym} -400 -200 0 0 {name=p16 lab=G5}
C {iopin.sym} -400 -180 0 0 {name=p17 lab=G6}
C {iopin.sym} -400 -160 0 0 {name=p18 lab=G7}
C {iopin.sym} -400 -140 0 0 {name=p19 lab=K5}
C {iopin.sym} -400 -120 0 0 {name=p20 lab=K6}
C {iopin.sym} -400 -100 0 0 {name=p21 lab=K7}
C {iopin.sym} -400 -80 0 0 {name=p22 lab=C0}
C {iopin.sym} -400 -60 0 0 {name=p23 lab=C1}
C {iopin.sym} -400 -40 0 0 {name=p24 lab=VSS}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xivl VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=ABOVE_VL}
C {lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=BELOW_VL}
T {reset held while VAUX is under VL} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 0 0 0 {name=MPSTOPa L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l3 sig_type=std_logic lab=STOP_m}
C {lab_pin.sym} 480 0 0 0 {name=l4 sig_type=std_logic lab=BELOW_VL}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 520 0 0 1 {name=l6 sig_type=std_logic lab=VAUX}
T {L=8 nfets, L=6 pfets (L=8 hvt has a negative Pclm at ss) and 400 fF: no latch flip on a glitch of a few ns} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MPSTOPb L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l7 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 980 0 0 0 {name=l8 sig_type=std_logic lab=STOP_B}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=STOP_m}
C {lab_pin.sym} 1020 0 0 1 {name=l10 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNSTOPa L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l11 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1480 0 0 0 {name=l12 sig_type=std_logic lab=BELOW_VL}
C {lab_pin.sym} 1520 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNSTOPb L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1980 0 0 0 {name=l16 sig_type=std_logic lab=STOP_B}
C {lab_pin.sym} 2020 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=CSTOP model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l19 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 2500 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 250 0 0 {name=MPSTOPBa L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l21 sig_type=std_logic lab=STOPB_m}
C {lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=ABOVE_VH}
C {lab_pin.sym} 20 220 0 1 {name=l23 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 250 0 1 {name=l24 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 250 0 0 {name=MPSTOPBb L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 280 0 1 {name=l25 sig_type=std_logic lab=STOP_B}
C {lab_pin.sym} 480 250 0 0 {name=l26 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 520 220 0 1 {name=l27 sig_type=std_logic lab=STOPB_m}
C {lab_pin.sym} 520 250 0 1 {name=l28 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MNSTOPBa L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l29 sig_type=std_logic lab=STOP_B}
C {lab_pin.sym} 980 250 0 0 {name=l30 sig_type=std_logic lab=ABOVE_VH}
C {lab_pin.sym} 1020 280 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MNSTOPBb L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l33 sig_type=std_logic lab=STOP_B}
C {lab_pin.sym} 1480 250 0 0 {name=l34 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1520 280 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 250 0 0 {name=CSTOPB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l37 sig_type=std_logic lab=STOP_B}
C {lab_pin.sym} 2000 280 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 2500 250 0 0 {name=xivm VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2460 250 0 0 {name=l39 sig_type=std_logic lab=ABOVE_MIN}
C {lab_pin.sym} 2540 250 0 1 {name=l40 sig_type=std_logic lab=BELOW_MIN}
T {under 1.0 V, below the dim VL, so aux restarts never clear it} 2560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 500 0 0 {name=MPENa L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l41 sig_type=std_logic lab=EN_m}
C {lab_pin.sym} -20 500 0 0 {name=l42 sig_type=std_logic lab=BELOW_MIN}
C {lab_pin.sym} 20 470 0 1 {name=l43 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 500 0 1 {name=l44 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 500 0 0 {name=MPENb L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l45 sig_type=std_logic lab=MAIN_EN}
C {lab_pin.sym} 480 500 0 0 {name=l46 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 520 470 0 1 {name=l47 sig_type=std_logic lab=EN_m}
C {lab_pin.sym} 520 500 0 1 {name=l48 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MNENa L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l49 sig_type=std_logic lab=MAIN_EN}
C {lab_pin.sym} 980 500 0 0 {name=l50 sig_type=std_logic lab=BELOW_MIN}
C {lab_pin.sym} 1020 530 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MNENb L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l53 sig_type=std_logic lab=MAIN_EN}
C {lab_pin.sym} 1480 500 0 0 {name=l54 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1520 530 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=CEN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l57 sig_type=std_logic lab=MAIN_EN}
C {lab_pin.sym} 2000 530 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 500 0 0 {name=MPENBa L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2520 530 0 1 {name=l59 sig_type=std_logic lab=ENB_m}
C {lab_pin.sym} 2480 500 0 0 {name=l60 sig_type=std_logic lab=ABOVE_VH}
C {lab_pin.sym} 2520 470 0 1 {name=l61 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 2520 500 0 1 {name=l62 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 750 0 0 {name=MPENBb L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l63 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} -20 750 0 0 {name=l64 sig_type=std_logic lab=MAIN_EN}
C {lab_pin.sym} 20 720 0 1 {name=l65 sig_type=std_logic lab=ENB_m}
C {lab_pin.sym} 20 750 0 1 {name=l66 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 500 750 0 0 {name=MNENBa L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 720 0 1 {name=l67 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 480 750 0 0 {name=l68 sig_type=std_logic lab=ABOVE_VH}
C {lab_pin.sym} 520 780 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=MNENBb L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l71 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 980 750 0 0 {name=l72 sig_type=std_logic lab=MAIN_EN}
C {lab_pin.sym} 1020 780 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 750 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 750 0 0 {name=CENB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=l75 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1500 780 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_stdcells/nor2_1.sym} 2000 750 0 0 {name=xset VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 730 0 0 {name=l77 sig_type=std_logic lab=WR2_B}
C {lab_pin.sym} 1940 770 0 0 {name=l78 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2060 750 0 1 {name=l79 sig_type=std_logic lab=BR_SET}
C {sky130_stdcells/nor2_1.sym} 2500 750 0 0 {name=xrst VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2440 730 0 0 {name=l80 sig_type=std_logic lab=WR1}
C {lab_pin.sym} 2440 770 0 0 {name=l81 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2560 750 0 1 {name=l82 sig_type=std_logic lab=BR_DIM}
C {sky130_stdcells/nor2_1.sym} 0 1000 0 0 {name=xcold VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 980 0 0 {name=l83 sig_type=std_logic lab=BR_DIM}
C {lab_pin.sym} -60 1020 0 0 {name=l84 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 60 1000 0 1 {name=l85 sig_type=std_logic lab=BR_RSTB}
C {sky130_stdcells/inv_1.sym} 250 1000 0 0 {name=xcoldi VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 1000 0 0 {name=l201 sig_type=std_logic lab=BR_RSTB}
C {lab_pin.sym} 290 1000 0 1 {name=l202 sig_type=std_logic lab=BR_RST}
T {nor2 and inv in place of or2_1, whose small nfet sits in a model bin that warns at ss} 60 1060 0 0 0.2 0.2 {}
T {held dim until the first VH: bright VH is out of reach at cold start} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 1000 0 0 {name=MPBRa L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=l86 sig_type=std_logic lab=BR_m}
C {lab_pin.sym} 480 1000 0 0 {name=l87 sig_type=std_logic lab=BR_RST}
C {lab_pin.sym} 520 970 0 1 {name=l88 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 520 1000 0 1 {name=l89 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1000 0 0 {name=MPBRb L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 1 {name=l90 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 980 1000 0 0 {name=l91 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 1020 970 0 1 {name=l92 sig_type=std_logic lab=BR_m}
C {lab_pin.sym} 1020 1000 0 1 {name=l93 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MNBRa L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l94 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 1480 1000 0 0 {name=l95 sig_type=std_logic lab=BR_RST}
C {lab_pin.sym} 1520 1030 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MNBRb L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l98 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 1980 1000 0 0 {name=l99 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 2020 1030 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1000 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1000 0 0 {name=CBR model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 970 0 0 {name=l102 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 2500 1030 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1250 0 0 {name=MPBRBa L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l104 sig_type=std_logic lab=BRB_m}
C {lab_pin.sym} -20 1250 0 0 {name=l105 sig_type=std_logic lab=BR_SET}
C {lab_pin.sym} 20 1220 0 1 {name=l106 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 20 1250 0 1 {name=l107 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 1250 0 0 {name=MPBRBb L=6 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 1280 0 1 {name=l108 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 480 1250 0 0 {name=l109 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 520 1220 0 1 {name=l110 sig_type=std_logic lab=BRB_m}
C {lab_pin.sym} 520 1250 0 1 {name=l111 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=MNBRBa L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 1 {name=l112 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 980 1250 0 0 {name=l113 sig_type=std_logic lab=BR_SET}
C {lab_pin.sym} 1020 1280 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1250 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MNBRBb L=8 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l116 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 1480 1250 0 0 {name=l117 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 1520 1280 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1250 0 0 {name=CBRB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1220 0 0 {name=l120 sig_type=std_logic lab=BRIGHT_B}
C {lab_pin.sym} 2000 1280 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 2500 1250 0 0 {name=xk7 VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2460 1250 0 0 {name=l122 sig_type=std_logic lab=WR0}
C {lab_pin.sym} 2540 1250 0 1 {name=l123 sig_type=std_logic lab=K7}
T {gain 7x below LD250} 2560 1190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1500 0 0 {name=xk6 VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1500 0 0 {name=l124 sig_type=std_logic lab=WR1}
C {lab_pin.sym} 40 1500 0 1 {name=l125 sig_type=std_logic lab=K6}
C {sky130_stdcells/inv_1.sym} 500 1500 0 0 {name=xk5 VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1500 0 0 {name=l126 sig_type=std_logic lab=WR2}
C {lab_pin.sym} 540 1500 0 1 {name=l127 sig_type=std_logic lab=K5}
C {sky130_stdcells/buf_1.sym} 1000 1500 0 0 {name=xw2b VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1500 0 0 {name=l128 sig_type=std_logic lab=K5}
C {lab_pin.sym} 1040 1500 0 1 {name=l129 sig_type=std_logic lab=WR2_B}
C {sky130_stdcells/buf_1.sym} 1500 1500 0 0 {name=xg7 VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1500 0 0 {name=l130 sig_type=std_logic lab=K7}
C {lab_pin.sym} 1540 1500 0 1 {name=l131 sig_type=std_logic lab=G7}
C {sky130_stdcells/nor2_1.sym} 2000 1500 0 0 {name=xg6 VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 1480 0 0 {name=l132 sig_type=std_logic lab=K7}
C {lab_pin.sym} 1940 1520 0 0 {name=l133 sig_type=std_logic lab=WR1}
C {lab_pin.sym} 2060 1500 0 1 {name=l134 sig_type=std_logic lab=G6}
C {sky130_stdcells/nor2_1.sym} 2500 1500 0 0 {name=xg5 VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2440 1480 0 0 {name=l135 sig_type=std_logic lab=K6}
C {lab_pin.sym} 2440 1520 0 0 {name=l136 sig_type=std_logic lab=WR2}
C {lab_pin.sym} 2560 1500 0 1 {name=l137 sig_type=std_logic lab=G5}
C {sky130_stdcells/buf_1.sym} 0 1750 0 0 {name=xg4 VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1750 0 0 {name=l138 sig_type=std_logic lab=WR2}
C {lab_pin.sym} 40 1750 0 1 {name=l139 sig_type=std_logic lab=G4}
C {sky130_stdcells/buf_1.sym} 500 1750 0 0 {name=xc1 VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1750 0 0 {name=l140 sig_type=std_logic lab=WR1}
C {lab_pin.sym} 540 1750 0 1 {name=l141 sig_type=std_logic lab=C1}
T {C1: 100 pF more per stage from WR3 up} 560 1690 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1000 1750 0 0 {name=xc0 VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1730 0 0 {name=l142 sig_type=std_logic lab=G6}
C {lab_pin.sym} 940 1770 0 0 {name=l143 sig_type=std_logic lab=WR2}
C {lab_pin.sym} 1060 1750 0 1 {name=l144 sig_type=std_logic lab=C0B}
C {sky130_stdcells/inv_1.sym} 1250 1750 0 0 {name=xc0i VGND=VSS VNB=VSS VPB=VAUX VPWR=VAUX prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1210 1750 0 0 {name=l203 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 1290 1750 0 1 {name=l204 sig_type=std_logic lab=C0}
T {C0: 50 pF more in WR2, WR4 and WR5} 1060 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1750 0 0 {name=MPA L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1780 0 1 {name=l145 sig_type=std_logic lab=VMAX}
C {lab_pin.sym} 1480 1750 0 0 {name=l146 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1520 1720 0 1 {name=l147 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1520 1750 0 1 {name=l148 sig_type=std_logic lab=VMAX}
T {VMAX = higher of VAUX and VOUT; short and wide, because with the two rails within a threshold VMAX lives on these devices' subthreshold current while the main pump's drivers draw from it} 1560 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1750 0 0 {name=MPO L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1780 0 1 {name=l149 sig_type=std_logic lab=VMAX}
C {lab_pin.sym} 1980 1750 0 0 {name=l150 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 2020 1720 0 1 {name=l151 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 2020 1750 0 1 {name=l152 sig_type=std_logic lab=VMAX}
C {capa.sym} 2500 1750 0 0 {name=CW0 m=1 value=10f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 2500 1720 0 0 {name=l153 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 2500 1780 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {estimated wire} 2560 1690 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=CW1 m=1 value=10f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 0 1970 0 0 {name=l155 sig_type=std_logic lab=MAIN_EN}
C {lab_pin.sym} 0 2030 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {capa.sym} 500 2000 0 0 {name=CW2 m=1 value=10f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 500 1970 0 0 {name=l157 sig_type=std_logic lab=BRIGHT}
C {lab_pin.sym} 500 2030 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 2000 0 0 {name=CW3 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1000 1970 0 0 {name=l159 sig_type=std_logic lab=BELOW_MIN}
C {lab_pin.sym} 1000 2030 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 2000 0 0 {name=CW4 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1500 1970 0 0 {name=l161 sig_type=std_logic lab=BELOW_VL}
C {lab_pin.sym} 1500 2030 0 0 {name=l162 sig_type=std_logic lab=VSS}
