v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VPD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VBN}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=STOP}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=PH1}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=PH2}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=VSS}
T {burst stop: LOW is high while VPD is under the trip} 0 -300 0 0 0.2 0.2 {}
T {trip where one nfet_01v8 (full VPD) outgrows two nfet_01v8_lvt in series (half VPD each): their threshold difference and a PTAT term set it, 0.26 V rising and 0.24 V falling at tt} 0 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSTACK1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {two lvt diodes in series, W=4 L=1} 45 -45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MSTACK2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VPD}
N -20 0 -40 0 {}
N -40 0 -40 -50 {}
N -40 -50 20 -50 {}
N 20 -50 20 -30 {}
N 20 30 20 50 {}
N 20 50 20 70 {}
N -20 100 -40 100 {}
N -40 100 -40 50 {}
N -40 50 20 50 {}
C {lab_pin.sym} 20 130 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MSCOPY L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {copy of the stack current, outside the sense path} 245 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 100 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 20 50 120 50 {}
N 120 50 120 100 {}
N 120 100 180 100 {}
C {lab_pin.sym} 220 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -20 0 0 {name=MSLOADIN L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {pfet mirror 1:1, L=2} 245 -65 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -20 0 1 {name=l7 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 220 -50 0 1 {name=l8 sig_type=std_logic lab=VPD}
N 220 10 220 40 {}
N 220 40 220 70 {}
N 180 -20 160 -20 {}
N 160 -20 160 40 {}
N 160 40 220 40 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -20 0 0 {name=MSLOADOUT L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -20 0 1 {name=l9 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 380 -50 0 1 {name=l10 sig_type=std_logic lab=VPD}
N 340 -20 320 -20 {}
N 320 -20 320 -60 {}
N 320 -60 160 -60 {}
N 160 -60 160 -20 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=MSENSE L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one nfet_01v8, gate on VPD, W=1 L=2 sets the trip} 405 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 100 0 0 {name=l12 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 380 130 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 380 10 380 40 {}
N 380 40 380 70 {}
N 380 40 460 40 {}
N 460 40 600 40 {}
C {lab_pin.sym} 600 40 0 1 {name=l14 sig_type=std_logic lab=cmp}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=MSENSEX L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hysteresis: a sixth more pull-down while LOW is low, about 15 mV} 485 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l16 sig_type=std_logic lab=VPD}
N 460 70 460 40 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=MSENSESW L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch of regular Vt: an lvt one leaks a share of the comparison current at ff 70 C} 485 115 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 160 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 190 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MPLOWB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=0.42, L=1 and 2: little crowbar while the comparison node moves slowly} 685 -45 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 0 0 1 {name=l19 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 80 0 0 {name=MNLOWB L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 80 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -30 0 1 {name=l21 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 660 110 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 660 30 660 40 {}
N 660 40 660 50 {}
N 660 40 700 40 {}
N 620 0 600 0 {}
N 600 0 600 40 {}
N 600 40 600 80 {}
N 600 80 620 80 {}
N 600 40 600 40 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MPLOW L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 0 0 1 {name=l23 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 80 0 0 {name=MNLOW L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -30 0 1 {name=l25 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 800 110 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 800 30 800 40 {}
N 800 40 800 50 {}
N 800 40 840 40 {}
N 760 0 740 0 {}
N 740 0 740 40 {}
N 740 40 740 80 {}
N 740 80 760 80 {}
N 700 40 740 40 {}
C {lab_pin.sym} 700 40 0 1 {name=l27 sig_type=std_logic lab=low_b}
N 700 40 700 240 {}
N 700 240 400 240 {}
N 400 240 400 160 {}
N 400 160 420 160 {}
C {lab_pin.sym} 840 40 0 1 {name=l28 sig_type=std_logic lab=LOW}
C {capa.sym} 900 140 0 0 {name=CW1 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 900 110 0 0 {name=l29 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 900 170 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {enable: RUN unless STOP or LOW} 900 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MSTOP L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak pull-down, L=8 keeps STOP low while VAUX is off} 945 15 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 60 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=l32 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 880 60 0 0 {name=l33 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 920 90 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -60 0 0 {name=MPRUNA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -60 0 1 {name=l35 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 0 0 0 {name=MPRUNB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 0 0 1 {name=l36 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 90 0 0 {name=MNRUNA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 90 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 90 0 0 {name=MNRUNB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 90 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -90 0 1 {name=l39 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1160 120 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 120 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 1160 30 1160 45 {}
N 1160 45 1160 60 {}
N 1240 60 1240 45 {}
N 1240 45 1160 45 {}
N 1240 45 1280 45 {}
N 1120 -60 1100 -60 {}
N 1100 -60 1100 90 {}
N 1100 90 1120 90 {}
N 1120 0 1080 0 {}
N 1080 0 1080 150 {}
N 1080 150 1200 150 {}
N 1200 150 1200 90 {}
C {lab_pin.sym} 1100 -60 0 0 {name=l42 sig_type=std_logic lab=STOP}
C {lab_pin.sym} 1080 0 0 0 {name=l43 sig_type=std_logic lab=LOW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 5 0 0 {name=MPHALT L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 5 0 1 {name=l44 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 85 0 0 {name=MNHALT L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 85 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -25 0 1 {name=l46 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1380 115 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 1380 35 1380 45 {}
N 1380 45 1380 55 {}
N 1380 45 1420 45 {}
N 1340 5 1320 5 {}
N 1320 5 1320 45 {}
N 1320 45 1320 85 {}
N 1320 85 1340 85 {}
N 1280 45 1300 45 {}
N 1300 45 1320 45 {}
C {lab_pin.sym} 1300 45 0 1 {name=l48 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1420 45 0 1 {name=l49 sig_type=std_logic lab=HALT}
C {capa.sym} 1460 140 0 0 {name=CW2 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1460 110 0 0 {name=l50 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1460 170 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {capa.sym} 1520 140 0 0 {name=CW3 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1520 110 0 0 {name=l52 sig_type=std_logic lab=HALT}
C {lab_pin.sym} 1520 170 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {bias: VBN copy, switched by RUN, into the ramp sources} 1700 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 160 0 0 {name=MMIRN L=8 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {2 x the law diode of iref_tune (same device), so 2 x its current} 1745 115 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 160 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 160 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1720 190 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 80 0 0 {name=MMIREN L=0.5 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {switch, 4 x W=2: a few mV in triode} 1745 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 80 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 80 0 0 {name=l58 sig_type=std_logic lab=RUN}
N 1720 110 1720 130 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -40 0 0 {name=MMIRP L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W=16 L=1: about 0.2 V of VSG at ss 0 C, which leaves the copy 0.11 V at VPD 0.35 V} 1745 -85 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 -40 0 1 {name=l59 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1720 -70 0 1 {name=l60 sig_type=std_logic lab=VPD}
N 1720 -10 1720 20 {}
N 1720 20 1720 50 {}
N 1680 -40 1660 -40 {}
N 1660 -40 1660 20 {}
N 1660 20 1720 20 {}
N 1720 20 1800 20 {}
C {lab_pin.sym} 1800 20 0 1 {name=l61 sig_type=std_logic lab=VBP}
T {ramp sources, 1:1 with the mirror} 1860 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -40 0 0 {name=MSRCA L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -40 0 1 {name=l62 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1920 -70 0 1 {name=l63 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1880 -40 0 0 {name=l64 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1920 -10 0 1 {name=l65 sig_type=std_logic lab=SRCA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 120 0 0 {name=MSRCB L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l66 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1920 90 0 1 {name=l67 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1880 120 0 0 {name=l68 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1920 150 0 1 {name=l69 sig_type=std_logic lab=SRCB}
T {ramp A} 0 360 0 0 0.2 0.2 {}
T {ramp A runs whenever PH1 is low, not only while PH2 is high, so that a latch left metastable at power-up, with both phases low, is set by SETA} 0 385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MSWA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {switch to the ramp} 45 455 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 500 0 1 {name=l70 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 20 470 0 1 {name=l71 sig_type=std_logic lab=SRCA}
C {lab_pin.sym} -20 500 0 0 {name=l72 sig_type=std_logic lab=PH1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 620 0 0 {name=MRESETA L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {reset to VSS, 2 x W=2: an nfet leaks far less than a pfet at ff 70 C} 45 575 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 620 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 620 0 0 {name=l74 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 650 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 20 530 20 560 {}
N 20 560 20 590 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 620 0 0 {name=CTA model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {timing capacitor 3.5 x 3.5 um: about 10 kHz at VPD 0.35 V, ss 0 C} 170 575 0 0 0.15 0.15 {}
N 20 560 140 560 {}
N 140 560 140 590 {}
C {lab_pin.sym} 140 650 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 140 560 260 560 {}
C {lab_pin.sym} 260 560 0 1 {name=l77 sig_type=std_logic lab=RAMPA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 520 0 0 {name=MPSENSEA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {strong nfet, weak pfet: trips under VPD/2 at ss 0 C, while the source has headroom} 385 475 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 520 0 1 {name=l78 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 600 0 0 {name=MNSENSEA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 600 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 490 0 1 {name=l80 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 360 630 0 1 {name=l81 sig_type=std_logic lab=VSS}
N 360 550 360 560 {}
N 360 560 360 570 {}
N 360 560 400 560 {}
N 320 520 300 520 {}
N 300 520 300 560 {}
N 300 560 300 600 {}
N 300 600 320 600 {}
N 260 560 300 560 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 520 0 0 {name=MPSETA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 520 0 1 {name=l82 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 600 0 0 {name=MNSETA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 600 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 490 0 1 {name=l84 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 500 630 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 500 550 500 560 {}
N 500 560 500 570 {}
N 500 560 540 560 {}
N 460 520 440 520 {}
N 440 520 440 560 {}
N 440 560 440 600 {}
N 440 600 460 600 {}
N 400 560 440 560 {}
C {lab_pin.sym} 400 560 0 1 {name=l86 sig_type=std_logic lab=sensea_b}
C {lab_pin.sym} 540 560 0 1 {name=l87 sig_type=std_logic lab=SETA}
T {ramp B} 0 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MSWB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {switch to the ramp} 45 855 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 900 0 1 {name=l88 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 20 870 0 1 {name=l89 sig_type=std_logic lab=SRCB}
C {lab_pin.sym} -20 900 0 0 {name=l90 sig_type=std_logic lab=PH1B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1020 0 0 {name=MRESETB L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {reset to VSS, 2 x W=2: an nfet leaks far less than a pfet at ff 70 C} 45 975 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1020 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1020 0 0 {name=l92 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 20 1050 0 1 {name=l93 sig_type=std_logic lab=VSS}
N 20 930 20 960 {}
N 20 960 20 990 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 1020 0 0 {name=CTB model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {timing capacitor 3.5 x 3.5 um: about 10 kHz at VPD 0.35 V, ss 0 C} 170 975 0 0 0.15 0.15 {}
N 20 960 140 960 {}
N 140 960 140 990 {}
C {lab_pin.sym} 140 1050 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 140 960 260 960 {}
C {lab_pin.sym} 260 960 0 1 {name=l95 sig_type=std_logic lab=RAMPB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 920 0 0 {name=MPSENSEB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {strong nfet, weak pfet: trips under VPD/2 at ss 0 C, while the source has headroom} 385 875 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 920 0 1 {name=l96 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1000 0 0 {name=MNSENSEB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 1000 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 890 0 1 {name=l98 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 360 1030 0 1 {name=l99 sig_type=std_logic lab=VSS}
N 360 950 360 960 {}
N 360 960 360 970 {}
N 360 960 400 960 {}
N 320 920 300 920 {}
N 300 920 300 960 {}
N 300 960 300 1000 {}
N 300 1000 320 1000 {}
N 260 960 300 960 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 920 0 0 {name=MPSETB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 920 0 1 {name=l100 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1000 0 0 {name=MNSETB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1000 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 890 0 1 {name=l102 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 500 1030 0 1 {name=l103 sig_type=std_logic lab=VSS}
N 500 950 500 960 {}
N 500 960 500 970 {}
N 500 960 540 960 {}
N 460 920 440 920 {}
N 440 920 440 960 {}
N 440 960 440 1000 {}
N 440 1000 460 1000 {}
N 400 960 440 960 {}
C {lab_pin.sym} 400 960 0 1 {name=l104 sig_type=std_logic lab=senseb_b}
C {lab_pin.sym} 540 960 0 1 {name=l105 sig_type=std_logic lab=SETB}
T {NOR latch, one gate delay of non-overlap} 800 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 460 0 0 {name=MPQA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 460 0 1 {name=l106 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 520 0 0 {name=MPQB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 520 0 1 {name=l107 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 610 0 0 {name=MNQA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 610 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 610 0 0 {name=MNQB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 610 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 430 0 1 {name=l110 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 880 640 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 640 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 880 550 880 565 {}
N 880 565 880 580 {}
N 960 580 960 565 {}
N 960 565 880 565 {}
N 960 565 1000 565 {}
N 840 460 820 460 {}
N 820 460 820 610 {}
N 820 610 840 610 {}
N 840 520 800 520 {}
N 800 520 800 670 {}
N 800 670 920 670 {}
N 920 670 920 610 {}
C {lab_pin.sym} 820 460 0 0 {name=l113 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 800 520 0 0 {name=l114 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1000 565 0 1 {name=l115 sig_type=std_logic lab=Q}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 860 0 0 {name=MPQBA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 860 0 1 {name=l116 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 920 0 0 {name=MPQBB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 920 0 1 {name=l117 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1010 0 0 {name=MNQBA L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1010 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1010 0 0 {name=MNQBB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1010 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 830 0 1 {name=l120 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 880 1040 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1040 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 880 950 880 965 {}
N 880 965 880 980 {}
N 960 980 960 965 {}
N 960 965 880 965 {}
N 960 965 1000 965 {}
N 840 860 820 860 {}
N 820 860 820 1010 {}
N 820 1010 840 1010 {}
N 840 920 800 920 {}
N 800 920 800 1070 {}
N 800 1070 920 1070 {}
N 920 1070 920 1010 {}
C {lab_pin.sym} 820 860 0 0 {name=l123 sig_type=std_logic lab=SETA}
C {lab_pin.sym} 800 920 0 0 {name=l124 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1000 965 0 1 {name=l125 sig_type=std_logic lab=QB}
T {phases, both low while HALT. W=8 pfets and 2 x W=2 nfets at L=0.5: edges under 10% of a half period at ss 0 C, VPD 0.35 V; W=4 nfets in one device have a model warning at ss} 1300 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 500 0 0 {name=MPQN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 500 0 1 {name=l126 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 580 0 0 {name=MNQN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 580 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 470 0 1 {name=l128 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1360 610 0 1 {name=l129 sig_type=std_logic lab=VSS}
N 1360 530 1360 540 {}
N 1360 540 1360 550 {}
N 1360 540 1400 540 {}
N 1320 500 1300 500 {}
N 1300 500 1300 540 {}
N 1300 540 1300 580 {}
N 1300 580 1320 580 {}
C {lab_pin.sym} 1300 540 0 0 {name=l130 sig_type=std_logic lab=Q}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 460 0 0 {name=MPDRIVE1A L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 460 0 1 {name=l131 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 520 0 0 {name=MPDRIVE1B L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 520 0 1 {name=l132 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 610 0 0 {name=MNDRIVE1A L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 610 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 610 0 0 {name=MNDRIVE1B L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1640 610 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 430 0 1 {name=l135 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1560 640 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 640 0 1 {name=l137 sig_type=std_logic lab=VSS}
N 1560 550 1560 565 {}
N 1560 565 1560 580 {}
N 1640 580 1640 565 {}
N 1640 565 1560 565 {}
N 1640 565 1680 565 {}
N 1520 460 1500 460 {}
N 1500 460 1500 610 {}
N 1500 610 1520 610 {}
N 1520 520 1480 520 {}
N 1480 520 1480 670 {}
N 1480 670 1600 670 {}
N 1600 670 1600 610 {}
N 1400 540 1460 540 {}
N 1460 540 1460 460 {}
N 1460 460 1500 460 {}
C {lab_pin.sym} 1460 540 0 1 {name=l138 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1480 520 0 0 {name=l139 sig_type=std_logic lab=HALT}
C {lab_pin.sym} 1680 565 0 1 {name=l140 sig_type=std_logic lab=PH1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 525 0 0 {name=MPPH1B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 525 0 1 {name=l141 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 605 0 0 {name=MNPH1B L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 605 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 495 0 1 {name=l143 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1800 635 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 1800 555 1800 565 {}
N 1800 565 1800 575 {}
N 1800 565 1840 565 {}
N 1760 525 1740 525 {}
N 1740 525 1740 565 {}
N 1740 565 1740 605 {}
N 1740 605 1760 605 {}
N 1680 565 1740 565 {}
C {lab_pin.sym} 1840 565 0 1 {name=l145 sig_type=std_logic lab=PH1B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 900 0 0 {name=MPQBN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 900 0 1 {name=l146 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 980 0 0 {name=MNQBN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 980 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 870 0 1 {name=l148 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1360 1010 0 1 {name=l149 sig_type=std_logic lab=VSS}
N 1360 930 1360 940 {}
N 1360 940 1360 950 {}
N 1360 940 1400 940 {}
N 1320 900 1300 900 {}
N 1300 900 1300 940 {}
N 1300 940 1300 980 {}
N 1300 980 1320 980 {}
C {lab_pin.sym} 1300 940 0 0 {name=l150 sig_type=std_logic lab=QB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 860 0 0 {name=MPDRIVE2A L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 860 0 1 {name=l151 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 920 0 0 {name=MPDRIVE2B L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 920 0 1 {name=l152 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 1010 0 0 {name=MNDRIVE2A L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 1010 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 1010 0 0 {name=MNDRIVE2B L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1640 1010 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 830 0 1 {name=l155 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1560 1040 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 1040 0 1 {name=l157 sig_type=std_logic lab=VSS}
N 1560 950 1560 965 {}
N 1560 965 1560 980 {}
N 1640 980 1640 965 {}
N 1640 965 1560 965 {}
N 1640 965 1680 965 {}
N 1520 860 1500 860 {}
N 1500 860 1500 1010 {}
N 1500 1010 1520 1010 {}
N 1520 920 1480 920 {}
N 1480 920 1480 1070 {}
N 1480 1070 1600 1070 {}
N 1600 1070 1600 1010 {}
N 1400 940 1460 940 {}
N 1460 940 1460 860 {}
N 1460 860 1500 860 {}
C {lab_pin.sym} 1460 940 0 1 {name=l158 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1480 920 0 0 {name=l159 sig_type=std_logic lab=HALT}
C {lab_pin.sym} 1680 965 0 1 {name=l160 sig_type=std_logic lab=PH2}
T {estimated wire, 5 fF on each logic node} 0 1400 0 0 0.2 0.2 {}
C {capa.sym} 0 1480 0 0 {name=CW4 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 0 1450 0 0 {name=l161 sig_type=std_logic lab=Q}
C {lab_pin.sym} 0 1510 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {capa.sym} 80 1480 0 0 {name=CW5 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 80 1450 0 0 {name=l163 sig_type=std_logic lab=QB}
C {lab_pin.sym} 80 1510 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {capa.sym} 160 1480 0 0 {name=CW6 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 160 1450 0 0 {name=l165 sig_type=std_logic lab=SETA}
C {lab_pin.sym} 160 1510 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {capa.sym} 240 1480 0 0 {name=CW7 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 240 1450 0 0 {name=l167 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 240 1510 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {capa.sym} 320 1480 0 0 {name=CW8 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 320 1450 0 0 {name=l169 sig_type=std_logic lab=QN}
C {lab_pin.sym} 320 1510 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {capa.sym} 400 1480 0 0 {name=CW9 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 400 1450 0 0 {name=l171 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 400 1510 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {capa.sym} 480 1480 0 0 {name=CW10 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 480 1450 0 0 {name=l173 sig_type=std_logic lab=PH1B}
C {lab_pin.sym} 480 1510 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {capa.sym} 560 1480 0 0 {name=CW11 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 560 1450 0 0 {name=l175 sig_type=std_logic lab=sensea_b}
C {lab_pin.sym} 560 1510 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {capa.sym} 640 1480 0 0 {name=CW12 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 640 1450 0 0 {name=l177 sig_type=std_logic lab=senseb_b}
C {lab_pin.sym} 640 1510 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {capa.sym} 720 1480 0 0 {name=CW13 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 720 1450 0 0 {name=l179 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 720 1510 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {capa.sym} 800 1480 0 0 {name=CW14 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 800 1450 0 0 {name=l181 sig_type=std_logic lab=low_b}
C {lab_pin.sym} 800 1510 0 0 {name=l182 sig_type=std_logic lab=VSS}
