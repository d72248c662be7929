v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MTOP_AUX L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l1 sig_type=std_logic lab=VBN_AUX}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=VBN_AUX}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=VPD}
T {upper diode, takes about half of VPD} 360 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MOUT_AUX L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l5 sig_type=std_logic lab=VBN_AUX}
C {lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=VBN_AUX}
C {lab_pin.sym} 680 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {output diode, W=1 L=4 by interface} 620 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MGEN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l9 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=VBN_AUX}
C {lab_pin.sym} 940 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {copies the VPD stack current} 880 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 0 0 0 {name=MMIR_IN L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 30 0 1 {name=l13 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1200 -30 0 1 {name=l15 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1200 0 0 1 {name=l16 sig_type=std_logic lab=VAUX}
T {mirror input on VAUX} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MMIR_OUT L=2 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 sig_type=std_logic lab=VBN_MAIN}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=VAUX}
T {eight copies, main current is 8x the aux one} 1400 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MOUT_MAIN L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l21 sig_type=std_logic lab=VBN_MAIN}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=VBN_MAIN}
C {lab_pin.sym} 1720 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {output diode, W=1 L=4 by interface} 1660 50 0 0 0.15 0.15 {}
T {VPD-biased reference, no loop. VBN_AUX runs from VPD alone and carries one eighth of the main current.} -200 -200 0 0 0.25 0.25 {}
T {VBN_MAIN is the same current times eight through a VAUX mirror.} -200 -230 0 0 0.25 0.25 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VPD}
C {iopin.sym} 0 -80 0 0 {name=p2 lab=VAUX}
C {iopin.sym} 0 -60 0 0 {name=p3 lab=VBN_AUX}
C {iopin.sym} 0 -40 0 0 {name=p4 lab=VBN_MAIN}
C {iopin.sym} 0 -20 0 0 {name=p5 lab=VSS}
