v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=VPD}
C {iopin.sym} -600 -680 0 0 {name=p2 lab=PH1}
C {iopin.sym} -600 -660 0 0 {name=p3 lab=PH2}
C {iopin.sym} -600 -640 0 0 {name=p4 lab=VAUX}
C {iopin.sym} -600 -620 0 0 {name=p5 lab=VSS}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=STOP}
T {Cross-coupled aux pump. The clock drivers and the switches tie each body to its gate, so a device sees forward body bias only while it conducts.} -600 -820 0 0 0.3 0.3 {}
T {clock driver CKA, from PH1 on VPD} -560 -490 0 0 0.2 0.2 {}
C {lab_pin.sym} -500 -300 0 0 {name=l1 sig_type=std_logic lab=PH1}
N -500 -300 -350 -300 {lab=PH1}
N -350 -300 -320 -300 {lab=PH1}
N -320 -360 -320 -300 {lab=PH1}
N -320 -300 -320 -240 {lab=PH1}
N -280 -360 -250 -360 {lab=PH1}
N -250 -360 -250 -420 {lab=PH1}
N -250 -420 -350 -420 {lab=PH1}
N -350 -420 -350 -300 {lab=PH1}
N -280 -240 -250 -240 {lab=PH1}
N -250 -240 -250 -180 {lab=PH1}
N -250 -180 -350 -180 {lab=PH1}
N -350 -180 -350 -300 {lab=PH1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -360 0 0 {name=MPDA1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -240 0 0 {name=MNDA1 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -390 0 1 {name=l2 sig_type=std_logic lab=VPD}
C {lab_pin.sym} -280 -210 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -280 -330 -280 -300 {lab=cka1}
N -280 -300 -280 -270 {lab=cka1}
C {lab_pin.sym} -280 -300 0 1 {name=l4 sig_type=std_logic lab=cka1}
T {first inverter, about 50 fF with its wells on the oscillator output} -240 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} -180 -50 0 0 {name=DNWDA1 model=model__parasitic__diode_ps2dn area=1.751e-11 perim=1.676e-05 spiceprefix=X}
C {lab_pin.sym} -180 -20 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -80 0 1 {name=l6 sig_type=std_logic lab=PH1}
C {sky130_fd_pr/diode.sym} -100 -50 0 0 {name=DPWDA1 model=model__parasitic__diode_pw2dn area=2.149e-11 perim=1.876e-05 spiceprefix=X}
C {lab_pin.sym} -100 -20 0 1 {name=l7 sig_type=std_logic lab=PH1}
C {lab_pin.sym} -100 -80 0 1 {name=l8 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/diode.sym} -20 -50 0 0 {name=DDNDA1 model=model__parasitic__diode_ps2dn area=3.224e-11 perim=2.251e-05 spiceprefix=X}
C {lab_pin.sym} -20 -20 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -80 0 1 {name=l10 sig_type=std_logic lab=VPD}
N -280 -300 70 -300 {lab=cka1}
N 70 -300 100 -300 {lab=cka1}
N 100 -360 100 -300 {lab=cka1}
N 100 -300 100 -240 {lab=cka1}
N 140 -360 170 -360 {lab=cka1}
N 170 -360 170 -420 {lab=cka1}
N 170 -420 70 -420 {lab=cka1}
N 70 -420 70 -300 {lab=cka1}
N 140 -240 170 -240 {lab=cka1}
N 170 -240 170 -180 {lab=cka1}
N 170 -180 70 -180 {lab=cka1}
N 70 -180 70 -300 {lab=cka1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -360 0 0 {name=MPDA2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -240 0 0 {name=MNDA2 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -390 0 1 {name=l11 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 140 -210 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 140 -330 140 -300 {lab=cka2}
N 140 -300 140 -270 {lab=cka2}
C {lab_pin.sym} 140 -300 0 1 {name=l13 sig_type=std_logic lab=cka2}
T {taper of about 8 toward the last driver} 180 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 240 -50 0 0 {name=DNWDA2 model=model__parasitic__diode_ps2dn area=5.024e-11 perim=2.850e-05 spiceprefix=X}
C {lab_pin.sym} 240 -20 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -80 0 1 {name=l15 sig_type=std_logic lab=cka1}
C {sky130_fd_pr/diode.sym} 320 -50 0 0 {name=DPWDA2 model=model__parasitic__diode_pw2dn area=5.809e-11 perim=3.050e-05 spiceprefix=X}
C {lab_pin.sym} 320 -20 0 1 {name=l16 sig_type=std_logic lab=cka1}
C {lab_pin.sym} 320 -80 0 1 {name=l17 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/diode.sym} 400 -50 0 0 {name=DDNDA2 model=model__parasitic__diode_ps2dn area=8.714e-11 perim=3.660e-05 spiceprefix=X}
C {lab_pin.sym} 400 -20 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -80 0 1 {name=l19 sig_type=std_logic lab=VPD}
N 140 -300 490 -300 {lab=cka2}
N 490 -300 520 -300 {lab=cka2}
N 520 -360 520 -300 {lab=cka2}
N 520 -300 520 -240 {lab=cka2}
N 560 -360 590 -360 {lab=cka2}
N 590 -360 590 -420 {lab=cka2}
N 590 -420 490 -420 {lab=cka2}
N 490 -420 490 -300 {lab=cka2}
N 560 -240 590 -240 {lab=cka2}
N 590 -240 590 -180 {lab=cka2}
N 590 -180 490 -180 {lab=cka2}
N 490 -180 490 -300 {lab=cka2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -360 0 0 {name=MPDA3 L=1 W=140 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -240 0 0 {name=MNDA3 L=1 W=168 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 -390 0 1 {name=l20 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 560 -210 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 560 -330 560 -300 {lab=CKA}
N 560 -300 560 -270 {lab=CKA}
T {last driver, 3 us edges on 102 pF at VPD 0.35 V, ss 0 C (6 us at 0.30 V); about 40 nA off-state draw at ff 70 C} 600 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 660 -50 0 0 {name=DNWDA3 model=model__parasitic__diode_ps2dn area=2.573e-10 perim=6.630e-05 spiceprefix=X}
C {lab_pin.sym} 660 -20 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -80 0 1 {name=l23 sig_type=std_logic lab=cka2}
C {sky130_fd_pr/diode.sym} 740 -50 0 0 {name=DPWDA3 model=model__parasitic__diode_pw2dn area=2.988e-10 perim=7.030e-05 spiceprefix=X}
C {lab_pin.sym} 740 -20 0 1 {name=l24 sig_type=std_logic lab=cka2}
C {lab_pin.sym} 740 -80 0 1 {name=l25 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/diode.sym} 820 -50 0 0 {name=DDNDA3 model=model__parasitic__diode_ps2dn area=4.482e-10 perim=8.436e-05 spiceprefix=X}
C {lab_pin.sym} 820 -20 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l27 sig_type=std_logic lab=VPD}
N 560 -300 680 -300 {lab=CKA}
C {lab_pin.sym} 680 -300 0 1 {name=l28 sig_type=std_logic lab=CKA}
C {capa.sym} 680 -240 0 0 {name=CBPA m=1 value=2.2p footprint=1206 device="ceramic capacitor"}
N 680 -300 680 -270 {lab=CKA}
C {lab_pin.sym} 680 -210 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {estimated MIM bottom plate (2 percent of 5 x 20 pF) and wire} 720 -280 0 0 0.15 0.15 {}
T {clock driver CKB, from PH2 on VPD} -560 10 0 0 0.2 0.2 {}
C {lab_pin.sym} -500 200 0 0 {name=l30 sig_type=std_logic lab=PH2}
N -500 200 -350 200 {lab=PH2}
N -350 200 -320 200 {lab=PH2}
N -320 140 -320 200 {lab=PH2}
N -320 200 -320 260 {lab=PH2}
N -280 140 -250 140 {lab=PH2}
N -250 140 -250 80 {lab=PH2}
N -250 80 -350 80 {lab=PH2}
N -350 80 -350 200 {lab=PH2}
N -280 260 -250 260 {lab=PH2}
N -250 260 -250 320 {lab=PH2}
N -250 320 -350 320 {lab=PH2}
N -350 320 -350 200 {lab=PH2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 140 0 0 {name=MPDB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 260 0 0 {name=MNDB1 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 110 0 1 {name=l31 sig_type=std_logic lab=VPD}
C {lab_pin.sym} -280 290 0 1 {name=l32 sig_type=std_logic lab=VSS}
N -280 170 -280 200 {lab=ckb1}
N -280 200 -280 230 {lab=ckb1}
C {lab_pin.sym} -280 200 0 1 {name=l33 sig_type=std_logic lab=ckb1}
T {first inverter, about 50 fF with its wells on the oscillator output} -240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} -180 450 0 0 {name=DNWDB1 model=model__parasitic__diode_ps2dn area=1.751e-11 perim=1.676e-05 spiceprefix=X}
C {lab_pin.sym} -180 480 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 420 0 1 {name=l35 sig_type=std_logic lab=PH2}
C {sky130_fd_pr/diode.sym} -100 450 0 0 {name=DPWDB1 model=model__parasitic__diode_pw2dn area=2.149e-11 perim=1.876e-05 spiceprefix=X}
C {lab_pin.sym} -100 480 0 1 {name=l36 sig_type=std_logic lab=PH2}
C {lab_pin.sym} -100 420 0 1 {name=l37 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/diode.sym} -20 450 0 0 {name=DDNDB1 model=model__parasitic__diode_ps2dn area=3.224e-11 perim=2.251e-05 spiceprefix=X}
C {lab_pin.sym} -20 480 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 420 0 1 {name=l39 sig_type=std_logic lab=VPD}
N -280 200 70 200 {lab=ckb1}
N 70 200 100 200 {lab=ckb1}
N 100 140 100 200 {lab=ckb1}
N 100 200 100 260 {lab=ckb1}
N 140 140 170 140 {lab=ckb1}
N 170 140 170 80 {lab=ckb1}
N 170 80 70 80 {lab=ckb1}
N 70 80 70 200 {lab=ckb1}
N 140 260 170 260 {lab=ckb1}
N 170 260 170 320 {lab=ckb1}
N 170 320 70 320 {lab=ckb1}
N 70 320 70 200 {lab=ckb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 140 0 0 {name=MPDB2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 260 0 0 {name=MNDB2 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 110 0 1 {name=l40 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 140 290 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 140 170 140 200 {lab=ckb2}
N 140 200 140 230 {lab=ckb2}
C {lab_pin.sym} 140 200 0 1 {name=l42 sig_type=std_logic lab=ckb2}
T {taper of about 8 toward the last driver} 180 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 240 450 0 0 {name=DNWDB2 model=model__parasitic__diode_ps2dn area=5.024e-11 perim=2.850e-05 spiceprefix=X}
C {lab_pin.sym} 240 480 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 420 0 1 {name=l44 sig_type=std_logic lab=ckb1}
C {sky130_fd_pr/diode.sym} 320 450 0 0 {name=DPWDB2 model=model__parasitic__diode_pw2dn area=5.809e-11 perim=3.050e-05 spiceprefix=X}
C {lab_pin.sym} 320 480 0 1 {name=l45 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 320 420 0 1 {name=l46 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/diode.sym} 400 450 0 0 {name=DDNDB2 model=model__parasitic__diode_ps2dn area=8.714e-11 perim=3.660e-05 spiceprefix=X}
C {lab_pin.sym} 400 480 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 420 0 1 {name=l48 sig_type=std_logic lab=VPD}
N 140 200 490 200 {lab=ckb2}
N 490 200 520 200 {lab=ckb2}
N 520 140 520 200 {lab=ckb2}
N 520 200 520 260 {lab=ckb2}
N 560 140 590 140 {lab=ckb2}
N 590 140 590 80 {lab=ckb2}
N 590 80 490 80 {lab=ckb2}
N 490 80 490 200 {lab=ckb2}
N 560 260 590 260 {lab=ckb2}
N 590 260 590 320 {lab=ckb2}
N 590 320 490 320 {lab=ckb2}
N 490 320 490 200 {lab=ckb2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 140 0 0 {name=MPDB3 L=1 W=140 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 260 0 0 {name=MNDB3 L=1 W=168 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 110 0 1 {name=l49 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 560 290 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 560 170 560 200 {lab=CKB}
N 560 200 560 230 {lab=CKB}
T {last driver, 3 us edges on 102 pF at VPD 0.35 V, ss 0 C (6 us at 0.30 V); about 40 nA off-state draw at ff 70 C} 600 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 660 450 0 0 {name=DNWDB3 model=model__parasitic__diode_ps2dn area=2.573e-10 perim=6.630e-05 spiceprefix=X}
C {lab_pin.sym} 660 480 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 420 0 1 {name=l52 sig_type=std_logic lab=ckb2}
C {sky130_fd_pr/diode.sym} 740 450 0 0 {name=DPWDB3 model=model__parasitic__diode_pw2dn area=2.988e-10 perim=7.030e-05 spiceprefix=X}
C {lab_pin.sym} 740 480 0 1 {name=l53 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 740 420 0 1 {name=l54 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/diode.sym} 820 450 0 0 {name=DDNDB3 model=model__parasitic__diode_ps2dn area=4.482e-10 perim=8.436e-05 spiceprefix=X}
C {lab_pin.sym} 820 480 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 420 0 1 {name=l56 sig_type=std_logic lab=VPD}
N 560 200 680 200 {lab=CKB}
C {lab_pin.sym} 680 200 0 1 {name=l57 sig_type=std_logic lab=CKB}
C {capa.sym} 680 260 0 0 {name=CBPB m=1 value=2.2p footprint=1206 device="ceramic capacitor"}
N 680 200 680 230 {lab=CKB}
C {lab_pin.sym} 680 290 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {estimated MIM bottom plate (2 percent of 5 x 20 pF) and wire} 720 220 0 0 0.15 0.15 {}
T {well junctions of each driver: n-well to substrate (ps2dn as the estimate), p-well to its deep n-well, deep n-well to substrate} -560 360 0 0 0.15 0.15 {}
T {stage 1, VPD to N1} -560 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 1000 0 0 {name=MNA1 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 1000 0 0 {name=MNB1 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 800 0 0 {name=MPA1 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 800 0 0 {name=MPB1 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -480 830 -480 900 {lab=FA1}
N -480 900 -480 970 {lab=FA1}
N -180 830 -180 900 {lab=FB1}
N -180 900 -180 970 {lab=FB1}
N -520 800 -520 1000 {lab=FB1}
N -520 800 -540 800 {lab=FB1}
N -540 800 -540 720 {lab=FB1}
N -540 720 -120 720 {lab=FB1}
N -120 720 -120 900 {lab=FB1}
N -120 900 -180 900 {lab=FB1}
N -220 800 -220 1000 {lab=FA1}
N -220 1000 -240 1000 {lab=FA1}
N -240 1000 -240 1080 {lab=FA1}
N -240 1080 -420 1080 {lab=FA1}
N -420 1080 -420 900 {lab=FA1}
N -420 900 -480 900 {lab=FA1}
N -480 800 -450 800 {lab=FB1}
N -450 800 -450 720 {lab=FB1}
N -480 1000 -450 1000 {lab=FB1}
N -450 1000 -450 1040 {lab=FB1}
N -450 1040 -520 1040 {lab=FB1}
N -520 1040 -520 1000 {lab=FB1}
N -180 800 -150 800 {lab=FA1}
N -150 800 -150 760 {lab=FA1}
N -150 760 -220 760 {lab=FA1}
N -220 760 -220 800 {lab=FA1}
N -180 1000 -150 1000 {lab=FA1}
N -150 1000 -150 1080 {lab=FA1}
N -150 1080 -240 1080 {lab=FA1}
N -480 1030 -480 1120 {lab=VPD}
N -480 1120 -180 1120 {lab=VPD}
N -180 1030 -180 1120 {lab=VPD}
C {lab_pin.sym} -180 1120 0 1 {name=l59 sig_type=std_logic lab=VPD}
N -480 770 -480 680 {lab=N1}
N -480 680 -180 680 {lab=N1}
N -180 770 -180 680 {lab=N1}
C {lab_pin.sym} -180 680 0 1 {name=l60 sig_type=std_logic lab=N1}
N -240 1080 -240 1160 {lab=FA1}
N -240 1160 -20 1160 {lab=FA1}
N -20 1160 -20 1190 {lab=FA1}
N -120 900 100 900 {lab=FB1}
N 100 900 100 1190 {lab=FB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 1220 0 0 {name=CFA1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1220 0 0 {name=CFB1 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} -20 1250 0 1 {name=l61 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 100 1250 0 1 {name=l62 sig_type=std_logic lab=CKB}
C {capa.sym} -20 1380 0 0 {name=CWA1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 100 1380 0 0 {name=CWB1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -20 1350 0 1 {name=l63 sig_type=std_logic lab=FA1}
C {lab_pin.sym} -20 1410 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1350 0 1 {name=l65 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 100 1410 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 900 0 1 {name=l67 sig_type=std_logic lab=FA1}
C {lab_pin.sym} -120 900 0 1 {name=l68 sig_type=std_logic lab=FB1}
C {sky130_fd_pr/diode.sym} -500 1300 0 0 {name=DPWA1 model=model__parasitic__diode_pw2dn area=8.134e-11 perim=3.792e-05 spiceprefix=X}
C {lab_pin.sym} -500 1330 0 1 {name=l69 sig_type=std_logic lab=FA1}
C {lab_pin.sym} -500 1270 0 1 {name=l70 sig_type=std_logic lab=N1}
C {sky130_fd_pr/diode.sym} -420 1300 0 0 {name=DPWB1 model=model__parasitic__diode_pw2dn area=8.134e-11 perim=3.792e-05 spiceprefix=X}
C {lab_pin.sym} -420 1330 0 1 {name=l71 sig_type=std_logic lab=FB1}
C {lab_pin.sym} -420 1270 0 1 {name=l72 sig_type=std_logic lab=N1}
C {sky130_fd_pr/diode.sym} -340 1300 0 0 {name=DNWA1 model=model__parasitic__diode_ps2dn area=8.326e-11 perim=3.882e-05 spiceprefix=X}
C {lab_pin.sym} -340 1330 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 1270 0 1 {name=l74 sig_type=std_logic lab=FA1}
C {sky130_fd_pr/diode.sym} -260 1300 0 0 {name=DNWB1 model=model__parasitic__diode_ps2dn area=8.326e-11 perim=3.882e-05 spiceprefix=X}
C {lab_pin.sym} -260 1330 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -260 1270 0 1 {name=l76 sig_type=std_logic lab=FB1}
C {sky130_fd_pr/diode.sym} -180 1300 0 0 {name=DDNW1 model=model__parasitic__diode_ps2dn area=9.000e-10 perim=1.200e-04 spiceprefix=X}
C {lab_pin.sym} -180 1330 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 1270 0 1 {name=l78 sig_type=std_logic lab=N1}
T {nfets W=30 L=1 (DTMOS): about 85 nA at VGS 0.30 V, ss 0 C, and 0.2 nA off at ff 70 C} -560 1460 0 0 0.15 0.15 {}
T {pfets W=32 L=1 (DTMOS): L=1 trades conduction at ss 0 C against reverse leakage at ff 70 C} -560 1490 0 0 0.15 0.15 {}
T {100 x 100 um MIM, about 20 pF: 70 um gave 7 nA instead of 10 nA into 1.3 V at VPD 0.30 V, ss 0 C, 5 kHz; 30 fF wire load per flying node} -560 1520 0 0 0.15 0.15 {}
T {each switch in its own well on its gate node, p-wells in the deep n-well of the stage output} -560 1550 0 0 0.15 0.15 {}
T {stage 2, N1 to N2} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MNA2 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MNB2 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MPA2 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MPB2 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 320 830 320 900 {lab=FA2}
N 320 900 320 970 {lab=FA2}
N 620 830 620 900 {lab=FB2}
N 620 900 620 970 {lab=FB2}
N 280 800 280 1000 {lab=FB2}
N 280 800 260 800 {lab=FB2}
N 260 800 260 720 {lab=FB2}
N 260 720 680 720 {lab=FB2}
N 680 720 680 900 {lab=FB2}
N 680 900 620 900 {lab=FB2}
N 580 800 580 1000 {lab=FA2}
N 580 1000 560 1000 {lab=FA2}
N 560 1000 560 1080 {lab=FA2}
N 560 1080 380 1080 {lab=FA2}
N 380 1080 380 900 {lab=FA2}
N 380 900 320 900 {lab=FA2}
N 320 800 350 800 {lab=FB2}
N 350 800 350 720 {lab=FB2}
N 320 1000 350 1000 {lab=FB2}
N 350 1000 350 1040 {lab=FB2}
N 350 1040 280 1040 {lab=FB2}
N 280 1040 280 1000 {lab=FB2}
N 620 800 650 800 {lab=FA2}
N 650 800 650 760 {lab=FA2}
N 650 760 580 760 {lab=FA2}
N 580 760 580 800 {lab=FA2}
N 620 1000 650 1000 {lab=FA2}
N 650 1000 650 1080 {lab=FA2}
N 650 1080 560 1080 {lab=FA2}
N 320 1030 320 1120 {lab=N1}
N 320 1120 620 1120 {lab=N1}
N 620 1030 620 1120 {lab=N1}
C {lab_pin.sym} 620 1120 0 1 {name=l79 sig_type=std_logic lab=N1}
N 320 770 320 680 {lab=N2}
N 320 680 620 680 {lab=N2}
N 620 770 620 680 {lab=N2}
C {lab_pin.sym} 620 680 0 1 {name=l80 sig_type=std_logic lab=N2}
N 560 1080 560 1160 {lab=FA2}
N 560 1160 780 1160 {lab=FA2}
N 780 1160 780 1190 {lab=FA2}
N 680 900 900 900 {lab=FB2}
N 900 900 900 1190 {lab=FB2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1220 0 0 {name=CFA2 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1220 0 0 {name=CFB2 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1250 0 1 {name=l81 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 900 1250 0 1 {name=l82 sig_type=std_logic lab=CKB}
C {capa.sym} 780 1380 0 0 {name=CWA2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 900 1380 0 0 {name=CWB2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1350 0 1 {name=l83 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 780 1410 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1350 0 1 {name=l85 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 900 1410 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 900 0 1 {name=l87 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 680 900 0 1 {name=l88 sig_type=std_logic lab=FB2}
C {sky130_fd_pr/diode.sym} 300 1300 0 0 {name=DPWA2 model=model__parasitic__diode_pw2dn area=8.134e-11 perim=3.792e-05 spiceprefix=X}
C {lab_pin.sym} 300 1330 0 1 {name=l89 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 300 1270 0 1 {name=l90 sig_type=std_logic lab=N2}
C {sky130_fd_pr/diode.sym} 380 1300 0 0 {name=DPWB2 model=model__parasitic__diode_pw2dn area=8.134e-11 perim=3.792e-05 spiceprefix=X}
C {lab_pin.sym} 380 1330 0 1 {name=l91 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 380 1270 0 1 {name=l92 sig_type=std_logic lab=N2}
C {sky130_fd_pr/diode.sym} 460 1300 0 0 {name=DNWA2 model=model__parasitic__diode_ps2dn area=8.326e-11 perim=3.882e-05 spiceprefix=X}
C {lab_pin.sym} 460 1330 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1270 0 1 {name=l94 sig_type=std_logic lab=FA2}
C {sky130_fd_pr/diode.sym} 540 1300 0 0 {name=DNWB2 model=model__parasitic__diode_ps2dn area=8.326e-11 perim=3.882e-05 spiceprefix=X}
C {lab_pin.sym} 540 1330 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1270 0 1 {name=l96 sig_type=std_logic lab=FB2}
C {sky130_fd_pr/diode.sym} 620 1300 0 0 {name=DDNW2 model=model__parasitic__diode_ps2dn area=9.000e-10 perim=1.200e-04 spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1270 0 1 {name=l98 sig_type=std_logic lab=N2}
T {stage 3, N2 to N3} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1000 0 0 {name=MNA3 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1000 0 0 {name=MNB3 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 800 0 0 {name=MPA3 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MPB3 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1120 830 1120 900 {lab=FA3}
N 1120 900 1120 970 {lab=FA3}
N 1420 830 1420 900 {lab=FB3}
N 1420 900 1420 970 {lab=FB3}
N 1080 800 1080 1000 {lab=FB3}
N 1080 800 1060 800 {lab=FB3}
N 1060 800 1060 720 {lab=FB3}
N 1060 720 1480 720 {lab=FB3}
N 1480 720 1480 900 {lab=FB3}
N 1480 900 1420 900 {lab=FB3}
N 1380 800 1380 1000 {lab=FA3}
N 1380 1000 1360 1000 {lab=FA3}
N 1360 1000 1360 1080 {lab=FA3}
N 1360 1080 1180 1080 {lab=FA3}
N 1180 1080 1180 900 {lab=FA3}
N 1180 900 1120 900 {lab=FA3}
N 1120 800 1150 800 {lab=FB3}
N 1150 800 1150 720 {lab=FB3}
N 1120 1000 1150 1000 {lab=FB3}
N 1150 1000 1150 1040 {lab=FB3}
N 1150 1040 1080 1040 {lab=FB3}
N 1080 1040 1080 1000 {lab=FB3}
N 1420 800 1450 800 {lab=FA3}
N 1450 800 1450 760 {lab=FA3}
N 1450 760 1380 760 {lab=FA3}
N 1380 760 1380 800 {lab=FA3}
N 1420 1000 1450 1000 {lab=FA3}
N 1450 1000 1450 1080 {lab=FA3}
N 1450 1080 1360 1080 {lab=FA3}
N 1120 1030 1120 1120 {lab=N2}
N 1120 1120 1420 1120 {lab=N2}
N 1420 1030 1420 1120 {lab=N2}
C {lab_pin.sym} 1420 1120 0 1 {name=l99 sig_type=std_logic lab=N2}
N 1120 770 1120 680 {lab=N3}
N 1120 680 1420 680 {lab=N3}
N 1420 770 1420 680 {lab=N3}
C {lab_pin.sym} 1420 680 0 1 {name=l100 sig_type=std_logic lab=N3}
N 1360 1080 1360 1160 {lab=FA3}
N 1360 1160 1580 1160 {lab=FA3}
N 1580 1160 1580 1190 {lab=FA3}
N 1480 900 1700 900 {lab=FB3}
N 1700 900 1700 1190 {lab=FB3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 1220 0 0 {name=CFA3 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1220 0 0 {name=CFB3 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 1580 1250 0 1 {name=l101 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1700 1250 0 1 {name=l102 sig_type=std_logic lab=CKB}
C {capa.sym} 1580 1380 0 0 {name=CWA3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1700 1380 0 0 {name=CWB3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1580 1350 0 1 {name=l103 sig_type=std_logic lab=FA3}
C {lab_pin.sym} 1580 1410 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1350 0 1 {name=l105 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 1700 1410 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 900 0 1 {name=l107 sig_type=std_logic lab=FA3}
C {lab_pin.sym} 1480 900 0 1 {name=l108 sig_type=std_logic lab=FB3}
C {sky130_fd_pr/diode.sym} 1100 1300 0 0 {name=DPWA3 model=model__parasitic__diode_pw2dn area=8.134e-11 perim=3.792e-05 spiceprefix=X}
C {lab_pin.sym} 1100 1330 0 1 {name=l109 sig_type=std_logic lab=FA3}
C {lab_pin.sym} 1100 1270 0 1 {name=l110 sig_type=std_logic lab=N3}
C {sky130_fd_pr/diode.sym} 1180 1300 0 0 {name=DPWB3 model=model__parasitic__diode_pw2dn area=8.134e-11 perim=3.792e-05 spiceprefix=X}
C {lab_pin.sym} 1180 1330 0 1 {name=l111 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 1180 1270 0 1 {name=l112 sig_type=std_logic lab=N3}
C {sky130_fd_pr/diode.sym} 1260 1300 0 0 {name=DNWA3 model=model__parasitic__diode_ps2dn area=8.326e-11 perim=3.882e-05 spiceprefix=X}
C {lab_pin.sym} 1260 1330 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1270 0 1 {name=l114 sig_type=std_logic lab=FA3}
C {sky130_fd_pr/diode.sym} 1340 1300 0 0 {name=DNWB3 model=model__parasitic__diode_ps2dn area=8.326e-11 perim=3.882e-05 spiceprefix=X}
C {lab_pin.sym} 1340 1330 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1270 0 1 {name=l116 sig_type=std_logic lab=FB3}
C {sky130_fd_pr/diode.sym} 1420 1300 0 0 {name=DDNW3 model=model__parasitic__diode_ps2dn area=9.000e-10 perim=1.200e-04 spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1270 0 1 {name=l118 sig_type=std_logic lab=N3}
T {stage 4, N3 to N4} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1000 0 0 {name=MNA4 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1000 0 0 {name=MNB4 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 800 0 0 {name=MPA4 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 800 0 0 {name=MPB4 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1920 830 1920 900 {lab=FA4}
N 1920 900 1920 970 {lab=FA4}
N 2220 830 2220 900 {lab=FB4}
N 2220 900 2220 970 {lab=FB4}
N 1880 800 1880 1000 {lab=FB4}
N 1880 800 1860 800 {lab=FB4}
N 1860 800 1860 720 {lab=FB4}
N 1860 720 2280 720 {lab=FB4}
N 2280 720 2280 900 {lab=FB4}
N 2280 900 2220 900 {lab=FB4}
N 2180 800 2180 1000 {lab=FA4}
N 2180 1000 2160 1000 {lab=FA4}
N 2160 1000 2160 1080 {lab=FA4}
N 2160 1080 1980 1080 {lab=FA4}
N 1980 1080 1980 900 {lab=FA4}
N 1980 900 1920 900 {lab=FA4}
N 1920 800 1950 800 {lab=FB4}
N 1950 800 1950 720 {lab=FB4}
N 1920 1000 1950 1000 {lab=FB4}
N 1950 1000 1950 1040 {lab=FB4}
N 1950 1040 1880 1040 {lab=FB4}
N 1880 1040 1880 1000 {lab=FB4}
N 2220 800 2250 800 {lab=FA4}
N 2250 800 2250 760 {lab=FA4}
N 2250 760 2180 760 {lab=FA4}
N 2180 760 2180 800 {lab=FA4}
N 2220 1000 2250 1000 {lab=FA4}
N 2250 1000 2250 1080 {lab=FA4}
N 2250 1080 2160 1080 {lab=FA4}
N 1920 1030 1920 1120 {lab=N3}
N 1920 1120 2220 1120 {lab=N3}
N 2220 1030 2220 1120 {lab=N3}
C {lab_pin.sym} 2220 1120 0 1 {name=l119 sig_type=std_logic lab=N3}
N 1920 770 1920 680 {lab=N4}
N 1920 680 2220 680 {lab=N4}
N 2220 770 2220 680 {lab=N4}
C {lab_pin.sym} 2220 680 0 1 {name=l120 sig_type=std_logic lab=N4}
N 2160 1080 2160 1160 {lab=FA4}
N 2160 1160 2380 1160 {lab=FA4}
N 2380 1160 2380 1190 {lab=FA4}
N 2280 900 2500 900 {lab=FB4}
N 2500 900 2500 1190 {lab=FB4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 1220 0 0 {name=CFA4 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1220 0 0 {name=CFB4 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 2380 1250 0 1 {name=l121 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2500 1250 0 1 {name=l122 sig_type=std_logic lab=CKB}
C {capa.sym} 2380 1380 0 0 {name=CWA4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2500 1380 0 0 {name=CWB4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2380 1350 0 1 {name=l123 sig_type=std_logic lab=FA4}
C {lab_pin.sym} 2380 1410 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 1350 0 1 {name=l125 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 2500 1410 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 900 0 1 {name=l127 sig_type=std_logic lab=FA4}
C {lab_pin.sym} 2280 900 0 1 {name=l128 sig_type=std_logic lab=FB4}
C {sky130_fd_pr/diode.sym} 1900 1300 0 0 {name=DPWA4 model=model__parasitic__diode_pw2dn area=8.134e-11 perim=3.792e-05 spiceprefix=X}
C {lab_pin.sym} 1900 1330 0 1 {name=l129 sig_type=std_logic lab=FA4}
C {lab_pin.sym} 1900 1270 0 1 {name=l130 sig_type=std_logic lab=N4}
C {sky130_fd_pr/diode.sym} 1980 1300 0 0 {name=DPWB4 model=model__parasitic__diode_pw2dn area=8.134e-11 perim=3.792e-05 spiceprefix=X}
C {lab_pin.sym} 1980 1330 0 1 {name=l131 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 1980 1270 0 1 {name=l132 sig_type=std_logic lab=N4}
C {sky130_fd_pr/diode.sym} 2060 1300 0 0 {name=DNWA4 model=model__parasitic__diode_ps2dn area=8.326e-11 perim=3.882e-05 spiceprefix=X}
C {lab_pin.sym} 2060 1330 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 1270 0 1 {name=l134 sig_type=std_logic lab=FA4}
C {sky130_fd_pr/diode.sym} 2140 1300 0 0 {name=DNWB4 model=model__parasitic__diode_ps2dn area=8.326e-11 perim=3.882e-05 spiceprefix=X}
C {lab_pin.sym} 2140 1330 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 1270 0 1 {name=l136 sig_type=std_logic lab=FB4}
C {sky130_fd_pr/diode.sym} 2220 1300 0 0 {name=DDNW4 model=model__parasitic__diode_ps2dn area=9.000e-10 perim=1.200e-04 spiceprefix=X}
C {lab_pin.sym} 2220 1330 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1270 0 1 {name=l138 sig_type=std_logic lab=N4}
T {stage 5, N4 to VAUX} 2640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1000 0 0 {name=MNA5 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1000 0 0 {name=MNB5 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 800 0 0 {name=MPA5 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 800 0 0 {name=MPB5 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2720 830 2720 900 {lab=FA5}
N 2720 900 2720 970 {lab=FA5}
N 3020 830 3020 900 {lab=FB5}
N 3020 900 3020 970 {lab=FB5}
N 2680 800 2680 1000 {lab=FB5}
N 2680 800 2660 800 {lab=FB5}
N 2660 800 2660 720 {lab=FB5}
N 2660 720 3080 720 {lab=FB5}
N 3080 720 3080 900 {lab=FB5}
N 3080 900 3020 900 {lab=FB5}
N 2980 800 2980 1000 {lab=FA5}
N 2980 1000 2960 1000 {lab=FA5}
N 2960 1000 2960 1080 {lab=FA5}
N 2960 1080 2780 1080 {lab=FA5}
N 2780 1080 2780 900 {lab=FA5}
N 2780 900 2720 900 {lab=FA5}
N 2720 800 2750 800 {lab=FB5}
N 2750 800 2750 720 {lab=FB5}
N 2720 1000 2750 1000 {lab=FB5}
N 2750 1000 2750 1040 {lab=FB5}
N 2750 1040 2680 1040 {lab=FB5}
N 2680 1040 2680 1000 {lab=FB5}
N 3020 800 3050 800 {lab=FA5}
N 3050 800 3050 760 {lab=FA5}
N 3050 760 2980 760 {lab=FA5}
N 2980 760 2980 800 {lab=FA5}
N 3020 1000 3050 1000 {lab=FA5}
N 3050 1000 3050 1080 {lab=FA5}
N 3050 1080 2960 1080 {lab=FA5}
N 2720 1030 2720 1120 {lab=N4}
N 2720 1120 3020 1120 {lab=N4}
N 3020 1030 3020 1120 {lab=N4}
C {lab_pin.sym} 3020 1120 0 1 {name=l139 sig_type=std_logic lab=N4}
N 2720 770 2720 680 {lab=OUT}
N 2720 680 3020 680 {lab=OUT}
N 3020 770 3020 680 {lab=OUT}
N 3020 680 3520 680 {lab=OUT}
C {lab_pin.sym} 3260 680 0 1 {name=l140o sig_type=std_logic lab=OUT}
T {output switch} 3440 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 710 0 0 {name=MOUT L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off while STOP is high, so the idle pump cannot pull VAUX back; W=10 drops under 1 mV at 200 nA} 3560 640 0 0 0.2 0.2 {}
N 3520 710 3580 710 {lab=VAUX}
N 3580 710 3580 740 {lab=VAUX}
N 3520 740 3580 740 {lab=VAUX}
C {lab_pin.sym} 3580 740 0 1 {name=l140 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 3480 710 0 0 {name=l140s sig_type=std_logic lab=STOP}
N 2960 1080 2960 1160 {lab=FA5}
N 2960 1160 3180 1160 {lab=FA5}
N 3180 1160 3180 1190 {lab=FA5}
N 3080 900 3300 900 {lab=FB5}
N 3300 900 3300 1190 {lab=FB5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3180 1220 0 0 {name=CFA5 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 1220 0 0 {name=CFB5 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 3180 1250 0 1 {name=l141 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 3300 1250 0 1 {name=l142 sig_type=std_logic lab=CKB}
C {capa.sym} 3180 1380 0 0 {name=CWA5 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 3300 1380 0 0 {name=CWB5 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3180 1350 0 1 {name=l143 sig_type=std_logic lab=FA5}
C {lab_pin.sym} 3180 1410 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 1350 0 1 {name=l145 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 3300 1410 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 900 0 1 {name=l147 sig_type=std_logic lab=FA5}
C {lab_pin.sym} 3080 900 0 1 {name=l148 sig_type=std_logic lab=FB5}
C {sky130_fd_pr/diode.sym} 2700 1300 0 0 {name=DPWA5 model=model__parasitic__diode_pw2dn area=8.134e-11 perim=3.792e-05 spiceprefix=X}
C {lab_pin.sym} 2700 1330 0 1 {name=l149 sig_type=std_logic lab=FA5}
C {lab_pin.sym} 2700 1270 0 1 {name=l150 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/diode.sym} 2780 1300 0 0 {name=DPWB5 model=model__parasitic__diode_pw2dn area=8.134e-11 perim=3.792e-05 spiceprefix=X}
C {lab_pin.sym} 2780 1330 0 1 {name=l151 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 2780 1270 0 1 {name=l152 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/diode.sym} 2860 1300 0 0 {name=DNWA5 model=model__parasitic__diode_ps2dn area=8.326e-11 perim=3.882e-05 spiceprefix=X}
C {lab_pin.sym} 2860 1330 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 1270 0 1 {name=l154 sig_type=std_logic lab=FA5}
C {sky130_fd_pr/diode.sym} 2940 1300 0 0 {name=DNWB5 model=model__parasitic__diode_ps2dn area=8.326e-11 perim=3.882e-05 spiceprefix=X}
C {lab_pin.sym} 2940 1330 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 1270 0 1 {name=l156 sig_type=std_logic lab=FB5}
C {sky130_fd_pr/diode.sym} 3020 1300 0 0 {name=DDNW5 model=model__parasitic__diode_ps2dn area=9.000e-10 perim=1.200e-04 spiceprefix=X}
C {lab_pin.sym} 3020 1330 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1270 0 1 {name=l158 sig_type=std_logic lab=VAUX}
