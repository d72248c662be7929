v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VPD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=PH1}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=PH2}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=VAUX}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPCKA1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=cka1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MNCKA1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=cka1}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=PH1}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPCKA2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=cka2}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=cka1}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MNCKA2 L=0.5 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=cka2}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=cka1}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPCKA3 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=cka3}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=cka2}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MNCKA3 L=0.5 W=75 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=cka3}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=cka2}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MPCKA4 L=1 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=cka3}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=VPD}
T {the nfet_01v8_lvt gives 0.4 nA/um at 0.3 V, ss 0 C} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MNCKA4 L=0.5 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sig_type=std_logic lab=cka3}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {capa.sym} 0 250 0 0 {name=CBPCKA m=1 value=1.2p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 220 0 1 {name=l33 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 0 280 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {estimated parasitic, MIM bottom plate (2 percent of 5 x 10 pF) plus wire} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=MPCKB1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l35 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 280 250 0 0 {name=l36 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 320 220 0 1 {name=l37 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 320 250 0 1 {name=l38 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=MNCKB1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l39 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 580 250 0 0 {name=l40 sig_type=std_logic lab=PH2}
C {lab_pin.sym} 620 280 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=MPCKB2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 280 0 1 {name=l43 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 880 250 0 0 {name=l44 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 920 220 0 1 {name=l45 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 920 250 0 1 {name=l46 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=MNCKB2 L=0.5 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l47 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 1180 250 0 0 {name=l48 sig_type=std_logic lab=ckb1}
C {lab_pin.sym} 1220 280 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 250 0 0 {name=MPCKB3 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 280 0 1 {name=l51 sig_type=std_logic lab=ckb3}
C {lab_pin.sym} 1480 250 0 0 {name=l52 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 1520 220 0 1 {name=l53 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1520 250 0 1 {name=l54 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 250 0 0 {name=MNCKB3 L=0.5 W=75 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 220 0 1 {name=l55 sig_type=std_logic lab=ckb3}
C {lab_pin.sym} 1780 250 0 0 {name=l56 sig_type=std_logic lab=ckb2}
C {lab_pin.sym} 1820 280 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 250 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 250 0 0 {name=MPCKB4 L=1 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 280 0 1 {name=l59 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2080 250 0 0 {name=l60 sig_type=std_logic lab=ckb3}
C {lab_pin.sym} 2120 220 0 1 {name=l61 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 2120 250 0 1 {name=l62 sig_type=std_logic lab=VPD}
T {the nfet_01v8_lvt gives 0.4 nA/um at 0.3 V, ss 0 C} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MNCKB4 L=0.5 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l63 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 500 0 0 {name=l64 sig_type=std_logic lab=ckb3}
C {lab_pin.sym} 20 530 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {capa.sym} 300 500 0 0 {name=CBPCKB m=1 value=1.2p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 470 0 1 {name=l67 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 300 530 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {estimated parasitic, MIM bottom plate (2 percent of 5 x 10 pF) plus wire} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MNA1 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l69 sig_type=std_logic lab=FA1}
C {lab_pin.sym} 580 500 0 0 {name=l70 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 620 530 0 1 {name=l71 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 620 500 0 1 {name=l72 sig_type=std_logic lab=VPD}
T {W=60 for 30 nA at VGS 0.3 V, ss 0 C; p-well on the stage input} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 500 0 0 {name=MNB1 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l73 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 880 500 0 0 {name=l74 sig_type=std_logic lab=FA1}
C {lab_pin.sym} 920 530 0 1 {name=l75 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 920 500 0 1 {name=l76 sig_type=std_logic lab=VPD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MPA1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l77 sig_type=std_logic lab=FA1}
C {lab_pin.sym} 1180 500 0 0 {name=l78 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 1220 470 0 1 {name=l79 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 500 0 1 {name=l80 sig_type=std_logic lab=N1}
T {n-well joins the stage's own deep n-well on the stage output} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MPB1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 530 0 1 {name=l81 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 1480 500 0 0 {name=l82 sig_type=std_logic lab=FA1}
C {lab_pin.sym} 1520 470 0 1 {name=l83 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1520 500 0 1 {name=l84 sig_type=std_logic lab=N1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=CFA1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 1 {name=l85 sig_type=std_logic lab=FA1}
C {lab_pin.sym} 1800 530 0 1 {name=l86 sig_type=std_logic lab=CKA}
T {10 pF flying capacitor} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=CFB1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 1 {name=l87 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 2100 530 0 1 {name=l88 sig_type=std_logic lab=CKB}
C {capa.sym} 0 750 0 0 {name=CWA1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 720 0 1 {name=l89 sig_type=std_logic lab=FA1}
C {lab_pin.sym} 0 780 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {estimated parasitic, top plate and wire} 40 690 0 0 0.2 0.2 {}
C {capa.sym} 300 750 0 0 {name=CWB1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 720 0 1 {name=l91 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 300 780 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {estimated parasitic} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 750 0 0 {name=DPW1 model=model__parasitic__diode_pw2dn area=4e-10 perim=8e-5 spiceprefix=X}
C {lab_pin.sym} 600 780 0 1 {name=l93 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 600 720 0 1 {name=l94 sig_type=std_logic lab=N1}
T {isolated p-well to deep n-well, 20 x 20 um} 640 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 900 750 0 0 {name=DNW1 model=model__parasitic__diode_ps2dn area=9e-10 perim=1.2e-4 spiceprefix=X}
C {lab_pin.sym} 900 780 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 720 0 1 {name=l96 sig_type=std_logic lab=N1}
T {deep n-well tub to substrate, 30 x 30 um} 940 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 750 0 0 {name=MNA2 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l97 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 1180 750 0 0 {name=l98 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 1220 780 0 1 {name=l99 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 750 0 1 {name=l100 sig_type=std_logic lab=N1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 750 0 0 {name=MNB2 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l101 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 1480 750 0 0 {name=l102 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 1520 780 0 1 {name=l103 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1520 750 0 1 {name=l104 sig_type=std_logic lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 750 0 0 {name=MPA2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 780 0 1 {name=l105 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 1780 750 0 0 {name=l106 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 1820 720 0 1 {name=l107 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1820 750 0 1 {name=l108 sig_type=std_logic lab=N2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 750 0 0 {name=MPB2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 780 0 1 {name=l109 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 2080 750 0 0 {name=l110 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 2120 720 0 1 {name=l111 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2120 750 0 1 {name=l112 sig_type=std_logic lab=N2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CFA2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l113 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 0 1030 0 1 {name=l114 sig_type=std_logic lab=CKA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CFB2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l115 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 300 1030 0 1 {name=l116 sig_type=std_logic lab=CKB}
C {capa.sym} 600 1000 0 0 {name=CWA2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 970 0 1 {name=l117 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 600 1030 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {estimated parasitic} 640 940 0 0 0.2 0.2 {}
C {capa.sym} 900 1000 0 0 {name=CWB2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 970 0 1 {name=l119 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 900 1030 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {estimated parasitic} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 1000 0 0 {name=DPW2 model=model__parasitic__diode_pw2dn area=4e-10 perim=8e-5 spiceprefix=X}
C {lab_pin.sym} 1200 1030 0 1 {name=l121 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1200 970 0 1 {name=l122 sig_type=std_logic lab=N2}
C {sky130_fd_pr/diode.sym} 1500 1000 0 0 {name=DNW2 model=model__parasitic__diode_ps2dn area=9e-10 perim=1.2e-4 spiceprefix=X}
C {lab_pin.sym} 1500 1030 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 970 0 1 {name=l124 sig_type=std_logic lab=N2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MNA3 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l125 sig_type=std_logic lab=FA3}
C {lab_pin.sym} 1780 1000 0 0 {name=l126 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 1820 1030 0 1 {name=l127 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1820 1000 0 1 {name=l128 sig_type=std_logic lab=N2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1000 0 0 {name=MNB3 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l129 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 2080 1000 0 0 {name=l130 sig_type=std_logic lab=FA3}
C {lab_pin.sym} 2120 1030 0 1 {name=l131 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2120 1000 0 1 {name=l132 sig_type=std_logic lab=N2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1250 0 0 {name=MPA3 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l133 sig_type=std_logic lab=FA3}
C {lab_pin.sym} -20 1250 0 0 {name=l134 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 20 1220 0 1 {name=l135 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 1250 0 1 {name=l136 sig_type=std_logic lab=N3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1250 0 0 {name=MPB3 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1280 0 1 {name=l137 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 280 1250 0 0 {name=l138 sig_type=std_logic lab=FA3}
C {lab_pin.sym} 320 1220 0 1 {name=l139 sig_type=std_logic lab=N3}
C {lab_pin.sym} 320 1250 0 1 {name=l140 sig_type=std_logic lab=N3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1250 0 0 {name=CFA3 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1220 0 1 {name=l141 sig_type=std_logic lab=FA3}
C {lab_pin.sym} 600 1280 0 1 {name=l142 sig_type=std_logic lab=CKA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1250 0 0 {name=CFB3 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1220 0 1 {name=l143 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 900 1280 0 1 {name=l144 sig_type=std_logic lab=CKB}
C {capa.sym} 1200 1250 0 0 {name=CWA3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1220 0 1 {name=l145 sig_type=std_logic lab=FA3}
C {lab_pin.sym} 1200 1280 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {estimated parasitic} 1240 1190 0 0 0.2 0.2 {}
C {capa.sym} 1500 1250 0 0 {name=CWB3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1220 0 1 {name=l147 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 1500 1280 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {estimated parasitic} 1540 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1800 1250 0 0 {name=DPW3 model=model__parasitic__diode_pw2dn area=4e-10 perim=8e-5 spiceprefix=X}
C {lab_pin.sym} 1800 1280 0 1 {name=l149 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1800 1220 0 1 {name=l150 sig_type=std_logic lab=N3}
C {sky130_fd_pr/diode.sym} 2100 1250 0 0 {name=DNW3 model=model__parasitic__diode_ps2dn area=9e-10 perim=1.2e-4 spiceprefix=X}
C {lab_pin.sym} 2100 1280 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 1220 0 1 {name=l152 sig_type=std_logic lab=N3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MNA4 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l153 sig_type=std_logic lab=FA4}
C {lab_pin.sym} -20 1500 0 0 {name=l154 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 20 1530 0 1 {name=l155 sig_type=std_logic lab=N3}
C {lab_pin.sym} 20 1500 0 1 {name=l156 sig_type=std_logic lab=N3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1500 0 0 {name=MNB4 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l157 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 280 1500 0 0 {name=l158 sig_type=std_logic lab=FA4}
C {lab_pin.sym} 320 1530 0 1 {name=l159 sig_type=std_logic lab=N3}
C {lab_pin.sym} 320 1500 0 1 {name=l160 sig_type=std_logic lab=N3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=MPA4 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l161 sig_type=std_logic lab=FA4}
C {lab_pin.sym} 580 1500 0 0 {name=l162 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 620 1470 0 1 {name=l163 sig_type=std_logic lab=N4}
C {lab_pin.sym} 620 1500 0 1 {name=l164 sig_type=std_logic lab=N4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1500 0 0 {name=MPB4 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l165 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 880 1500 0 0 {name=l166 sig_type=std_logic lab=FA4}
C {lab_pin.sym} 920 1470 0 1 {name=l167 sig_type=std_logic lab=N4}
C {lab_pin.sym} 920 1500 0 1 {name=l168 sig_type=std_logic lab=N4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CFA4 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l169 sig_type=std_logic lab=FA4}
C {lab_pin.sym} 1200 1530 0 1 {name=l170 sig_type=std_logic lab=CKA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1500 0 0 {name=CFB4 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 1 {name=l171 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 1500 1530 0 1 {name=l172 sig_type=std_logic lab=CKB}
C {capa.sym} 1800 1500 0 0 {name=CWA4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1470 0 1 {name=l173 sig_type=std_logic lab=FA4}
C {lab_pin.sym} 1800 1530 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {estimated parasitic} 1840 1440 0 0 0.2 0.2 {}
C {capa.sym} 2100 1500 0 0 {name=CWB4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1470 0 1 {name=l175 sig_type=std_logic lab=FB4}
C {lab_pin.sym} 2100 1530 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {estimated parasitic} 2140 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 1750 0 0 {name=DPW4 model=model__parasitic__diode_pw2dn area=4e-10 perim=8e-5 spiceprefix=X}
C {lab_pin.sym} 0 1780 0 1 {name=l177 sig_type=std_logic lab=N3}
C {lab_pin.sym} 0 1720 0 1 {name=l178 sig_type=std_logic lab=N4}
C {sky130_fd_pr/diode.sym} 300 1750 0 0 {name=DNW4 model=model__parasitic__diode_ps2dn area=9e-10 perim=1.2e-4 spiceprefix=X}
C {lab_pin.sym} 300 1780 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1720 0 1 {name=l180 sig_type=std_logic lab=N4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1750 0 0 {name=MNA5 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l181 sig_type=std_logic lab=FA5}
C {lab_pin.sym} 580 1750 0 0 {name=l182 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 620 1780 0 1 {name=l183 sig_type=std_logic lab=N4}
C {lab_pin.sym} 620 1750 0 1 {name=l184 sig_type=std_logic lab=N4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1750 0 0 {name=MNB5 L=0.5 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l185 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 880 1750 0 0 {name=l186 sig_type=std_logic lab=FA5}
C {lab_pin.sym} 920 1780 0 1 {name=l187 sig_type=std_logic lab=N4}
C {lab_pin.sym} 920 1750 0 1 {name=l188 sig_type=std_logic lab=N4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1750 0 0 {name=MPA5 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1780 0 1 {name=l189 sig_type=std_logic lab=FA5}
C {lab_pin.sym} 1180 1750 0 0 {name=l190 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 1220 1720 0 1 {name=l191 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1220 1750 0 1 {name=l192 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1750 0 0 {name=MPB5 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1780 0 1 {name=l193 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 1480 1750 0 0 {name=l194 sig_type=std_logic lab=FA5}
C {lab_pin.sym} 1520 1720 0 1 {name=l195 sig_type=std_logic lab=VAUX}
C {lab_pin.sym} 1520 1750 0 1 {name=l196 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1750 0 0 {name=CFA5 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1720 0 1 {name=l197 sig_type=std_logic lab=FA5}
C {lab_pin.sym} 1800 1780 0 1 {name=l198 sig_type=std_logic lab=CKA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1750 0 0 {name=CFB5 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1720 0 1 {name=l199 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 2100 1780 0 1 {name=l200 sig_type=std_logic lab=CKB}
C {capa.sym} 0 2000 0 0 {name=CWA5 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1970 0 1 {name=l201 sig_type=std_logic lab=FA5}
C {lab_pin.sym} 0 2030 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {estimated parasitic} 40 1940 0 0 0.2 0.2 {}
C {capa.sym} 300 2000 0 0 {name=CWB5 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1970 0 1 {name=l203 sig_type=std_logic lab=FB5}
C {lab_pin.sym} 300 2030 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {estimated parasitic} 340 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 600 2000 0 0 {name=DPW5 model=model__parasitic__diode_pw2dn area=4e-10 perim=8e-5 spiceprefix=X}
C {lab_pin.sym} 600 2030 0 1 {name=l205 sig_type=std_logic lab=N4}
C {lab_pin.sym} 600 1970 0 1 {name=l206 sig_type=std_logic lab=VAUX}
C {sky130_fd_pr/diode.sym} 900 2000 0 0 {name=DNW5 model=model__parasitic__diode_ps2dn area=9e-10 perim=1.2e-4 spiceprefix=X}
C {lab_pin.sym} 900 2030 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1970 0 1 {name=l208 sig_type=std_logic lab=VAUX}
