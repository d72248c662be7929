v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=VPD}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=VAUX}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=MAIN_EN}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=VBN_AUX}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VBN_MAIN}
C {iopin.sym} -300 -120 0 0 {name=p6 lab=VSS}
T {law: the current that VPD sets} 0 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -80 0 0 {name=MFEED L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {feed, W/L 8 against 0.05: tens of mV under VPD, room for the cascode} 160 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 40 0 0 {name=MLAW L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {law: one lvt diode, 140 mV from ss_cold to ff_hot at fixed current (a two-diode stack: 300 mV)} 160 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -110 0 1 {name=l1 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 120 -80 0 1 {name=l2 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 80 -80 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 120 -50 120 -20 {lab=VBN_AUX}
N 120 -20 120 10 {lab=VBN_AUX}
N 80 40 60 40 {lab=VBN_AUX}
N 60 40 60 -20 {lab=VBN_AUX}
N 60 -20 120 -20 {lab=VBN_AUX}
N 120 -20 220 -20 {lab=VBN_AUX}
C {lab_pin.sym} 220 -20 0 1 {name=l4 sig_type=std_logic lab=VBN_AUX}
C {lab_pin.sym} 120 70 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 40 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {main copy: a quarter of the law, cascoded, off while MAIN_EN is low} 420 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MCOPY1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {four L=8 in series make a quarter of the law; one long device fails the ss model check} 560 90 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 160 0 0 {name=MCOPY2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 220 0 0 {name=MCOPY3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 280 0 0 {name=MCOPY4 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 280 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 460 60 460 100 {lab=VBN_AUX}
N 460 100 460 160 {lab=VBN_AUX}
N 460 160 460 220 {lab=VBN_AUX}
N 460 220 460 280 {lab=VBN_AUX}
N 480 100 460 100 {lab=VBN_AUX}
N 480 160 460 160 {lab=VBN_AUX}
N 480 220 460 220 {lab=VBN_AUX}
N 480 280 460 280 {lab=VBN_AUX}
C {lab_pin.sym} 460 60 0 0 {name=l11 sig_type=std_logic lab=VBN_AUX}
C {lab_pin.sym} 520 310 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 40 0 0 {name=MCASC L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode on VPD, 2 x W=2: the copies keep about 0.2 V of drain whatever VAUX is} 560 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 40 0 0 {name=l13 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 520 40 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=MEN L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MAIN_EN switch: no VAUX current with the main clock off} 560 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 -20 0 0 {name=l15 sig_type=std_logic lab=MAIN_EN}
C {lab_pin.sym} 520 -20 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -110 0 0 {name=MPIN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -110 0 0 {name=MPOUT L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {VAUX mirror 1:1, L=4} 700 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -140 0 1 {name=l17 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 520 -110 0 1 {name=l18 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 660 -140 0 1 {name=l19 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 660 -110 0 1 {name=l20 sig_type=std_logic lab=VAUX}
N 520 -50 520 -65 {lab=mirror_gate}
N 520 -65 520 -80 {lab=mirror_gate}
N 480 -110 460 -110 {lab=mirror_gate}
N 460 -110 460 -65 {lab=mirror_gate}
N 460 -65 520 -65 {lab=mirror_gate}
N 620 -110 580 -110 {lab=mirror_gate}
N 580 -110 580 -65 {lab=mirror_gate}
N 580 -65 520 -65 {lab=mirror_gate}
C {sky130_fd_pr/nfet_01v8.sym} 640 40 0 0 {name=MMAIN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1 L=4: osc_main mirrors this diode} 700 30 0 0 0.15 0.15 {}
N 660 -80 660 -20 {lab=VBN_MAIN}
N 660 -20 660 10 {lab=VBN_MAIN}
N 620 40 600 40 {lab=VBN_MAIN}
N 600 40 600 -20 {lab=VBN_MAIN}
N 600 -20 660 -20 {lab=VBN_MAIN}
N 660 -20 760 -20 {lab=VBN_MAIN}
C {lab_pin.sym} 760 -20 0 1 {name=l21 sig_type=std_logic lab=VBN_MAIN}
C {lab_pin.sym} 660 70 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 40 0 1 {name=l23 sig_type=std_logic lab=VSS}
