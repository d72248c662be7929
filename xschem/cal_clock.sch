v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {calibration clock, about 1 kHz from VLOG alone} 0 -500 0 0 0.4 0.4 {}
T {A PTAT current charges CT until the comparator MC trips. The latch around X and Y then turns CLK on, MR empties CT in nanoseconds,
and the pulse ends after the DB delay. The period is CT times the trip voltage over the current, and neither depends on VLOG.} 0 -450 0 0 0.2 0.2 {}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VLOG}
C {opin.sym} -300 -350 0 0 {name=p2 lab=CLK}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=VSS}

T {reference} 60 -260 0 0 0.3 0.3 {}
T {n Vt ln 8 over R: about 3 nA at tt} 60 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 0 {name=MP1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=MP2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1:1 mirror, L=8 for output resistance at nA} 340 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 L=4 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {eight of MN1: both deep in weak inversion,
so 70 mV across R, L=4 to keep DIBL out} 350 5 0 0 0.15 0.15 {}
N 120 -90 120 -60 {lab=VN}
N 120 -60 120 -30 {lab=VN}
N 80 0 60 0 {lab=VN}
N 60 0 60 -60 {lab=VN}
N 60 -60 120 -60 {lab=VN}
N 120 -60 240 -60 {lab=VN}
N 240 -60 240 0 {lab=VN}
N 240 0 280 0 {lab=VN}
N 320 -90 320 -70 {lab=VP}
N 320 -70 320 -30 {lab=VP}
N 280 -120 260 -120 {lab=VP}
N 260 -120 260 -70 {lab=VP}
N 260 -70 320 -70 {lab=VP}
N 80 -120 60 -120 {lab=VP}
N 60 -120 60 -180 {lab=VP}
N 60 -180 260 -180 {lab=VP}
N 260 -180 260 -120 {lab=VP}
C {lab_pin.sym} 120 -150 0 1 {name=l1 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 120 -120 0 1 {name=l2 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 320 -150 0 1 {name=l3 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 320 -120 0 1 {name=l4 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 120 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -30 0 1 {name=l8 sig_type=std_logic lab=VN}
C {lab_pin.sym} 320 -90 0 1 {name=l9 sig_type=std_logic lab=VP}

C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 90 0 0 {name=R1 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 170 0 0 {name=R2 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 250 0 0 {name=R3 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 330 0 0 {name=R4 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 410 0 0 {name=R5 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 490 0 0 {name=R6 L=500 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
T {six 500 um legs of xhigh poly, 17 MOhm in all.
The kit model drops the poly's -1.5e-3/K in ngspice,
so the silicon runs about 6 % faster at 70 C.} 350 250 0 0 0.15 0.15 {}
N 320 30 320 60 {lab=NS}
N 320 120 320 140 {lab=R12}
N 320 200 320 220 {lab=R23}
N 320 280 320 300 {lab=R34}
N 320 360 320 380 {lab=R45}
N 320 440 320 460 {lab=R56}
C {lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=NS}
C {lab_pin.sym} 320 520 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 90 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 170 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 250 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 330 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 410 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 490 0 0 {name=l17 sig_type=std_logic lab=VSS}

T {start-up} 480 -260 0 0 0.3 0.3 {}
T {CSU holds SU low while VLOG rises, so MSI pushes current into MN1.
Once the loop runs, MSC pulls SU to VLOG and MSI is off for good.} 480 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -120 0 0 {name=MSC L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -20 0 0 {name=CSU model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {130 fF, bottom plate on VSS} 540 -5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -120 0 0 {name=MSI L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L=4 keeps the kick under 1 uA.
MSC is one more copy of the reference} 690 -85 0 0 0.15 0.15 {}
N 520 -90 520 -70 {lab=SU}
N 520 -70 520 -50 {lab=SU}
N 630 -120 600 -120 {lab=SU}
N 600 -120 600 -70 {lab=SU}
N 600 -70 520 -70 {lab=SU}
C {lab_pin.sym} 480 -120 0 0 {name=l18 sig_type=std_logic lab=VP}
C {lab_pin.sym} 520 -150 0 1 {name=l19 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 520 -120 0 1 {name=l20 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 520 10 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 -150 0 1 {name=l22 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 670 -120 0 1 {name=l23 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 670 -90 0 1 {name=l24 sig_type=std_logic lab=VN}
C {lab_pin.sym} 520 -90 0 1 {name=l25 sig_type=std_logic lab=SU}

T {ramp} 830 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -120 0 0 {name=MPC L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of the reference current} 830 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 -10 0 0 {name=CT model=cap_mim_m3_1 W=56 L=56 MF=1 spiceprefix=X}
T {6.3 pF sets the period: 0.43 V at 3 nA
is 0.9 ms at tt. Bottom plate on VSS.} 780 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 20 0 0 {name=MR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {empties CT in tens of ns on full CLK} 960 100 0 0 0.15 0.15 {}
N 870 -90 870 -60 {lab=RAMP}
N 870 -60 870 -40 {lab=RAMP}
N 1000 -10 1000 -60 {lab=RAMP}
N 1000 -60 870 -60 {lab=RAMP}
N 1000 -60 1080 -60 {lab=RAMP}
N 1080 -60 1080 20 {lab=RAMP}
N 1080 20 1140 20 {lab=RAMP}
C {lab_pin.sym} 830 -120 0 0 {name=l26 sig_type=std_logic lab=VP}
C {lab_pin.sym} 870 -150 0 1 {name=l27 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 870 -120 0 1 {name=l28 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 870 20 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 20 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1000 20 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 50 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 -90 0 1 {name=l33 sig_type=std_logic lab=RAMP}

T {comparator and latch} 1140 -380 0 0 0.3 0.3 {}
T {MC trips when it outgrows MPL and MPF. Y then turns MFB off and MFN on,
which holds X low until DB falls.} 1140 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -200 0 0 {name=MPL L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 20 0 0 {name=MC L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {trip at its Vgs for 6 nA,
0.43 V at tt. MPL is one copy} 1110 70 0 0 0.15 0.15 {}
N 1180 -170 1180 -100 {lab=X}
N 1180 -100 1180 -10 {lab=X}
C {lab_pin.sym} 1140 -200 0 0 {name=l34 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1180 -230 0 1 {name=l35 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1180 -200 0 1 {name=l36 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1180 20 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 50 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -10 0 1 {name=l39 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -280 0 0 {name=MPF L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MFB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second copy while Y is low} 1340 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=MFN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=1 so a Y left at 0.35 V
at ff, 70 C holds nothing} 1340 25 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 110 0 0 {name=MFH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W=1 L=0.5: the hold outpulls
MPL and MPF many times over} 1340 125 0 0 0.15 0.15 {}
N 1320 -250 1320 -230 {lab=F}
N 1320 -170 1320 -100 {lab=X}
N 1320 -100 1180 -100 {lab=X}
N 1320 -100 1320 -10 {lab=X}
N 1320 50 1320 80 {lab=H}
N 1320 -100 1440 -100 {lab=X}
C {lab_pin.sym} 1280 -280 0 0 {name=l40 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1320 -310 0 1 {name=l41 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1320 -280 0 1 {name=l42 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1280 -200 0 0 {name=l43 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 -200 0 1 {name=l44 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1280 20 0 0 {name=l45 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 20 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 110 0 0 {name=l47 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1320 110 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 140 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -250 0 1 {name=l50 sig_type=std_logic lab=F}
C {lab_pin.sym} 1320 80 0 1 {name=l51 sig_type=std_logic lab=H}

T {current-limited inverter} 1440 -300 0 0 0.2 0.2 {}
T {X crosses slowly, so MPS and MNS
cap the crossing current at the reference} 1440 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPS L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -120 0 0 {name=MPI L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 20 0 0 {name=MNI L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L=1 against leakage at ff, 70 C} 1540 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 110 0 0 {name=MNS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 -170 1520 -150 {lab=S1}
N 1520 -90 1520 -50 {lab=Y}
N 1520 -50 1520 -10 {lab=Y}
N 1520 50 1520 80 {lab=S2}
N 1480 -120 1440 -120 {lab=X}
N 1440 -120 1440 -100 {lab=X}
N 1440 -100 1440 20 {lab=X}
N 1440 20 1480 20 {lab=X}
N 1520 -50 1580 -50 {lab=Y}
C {lab_pin.sym} 1480 -200 0 0 {name=l52 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1520 -230 0 1 {name=l53 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1520 -200 0 1 {name=l54 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1520 -120 0 1 {name=l55 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1520 20 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 110 0 0 {name=l57 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1520 110 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 140 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -170 0 1 {name=l60 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1520 80 0 1 {name=l61 sig_type=std_logic lab=S2}

T {output} 1680 -300 0 0 0.3 0.3 {}
T {MPA and MNA at L=1 limit the crossing
current while Y slews at nA} 1680 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -120 0 0 {name=MPA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 20 0 0 {name=MNA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -120 0 0 {name=MPB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1850 20 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three minimum inverters after YB
bring the edges to a few ns} 1890 70 0 0 0.15 0.15 {}
N 1720 -90 1720 -50 {lab=YB}
N 1720 -50 1720 -10 {lab=YB}
N 1680 -120 1640 -120 {lab=Y}
N 1640 -120 1640 -50 {lab=Y}
N 1640 -50 1640 20 {lab=Y}
N 1640 20 1680 20 {lab=Y}
N 1580 -50 1640 -50 {lab=Y}
N 1870 -90 1870 -50 {lab=YC}
N 1870 -50 1870 -10 {lab=YC}
N 1830 -120 1790 -120 {lab=YB}
N 1790 -120 1790 -50 {lab=YB}
N 1790 -50 1790 20 {lab=YB}
N 1790 20 1830 20 {lab=YB}
N 1720 -50 1790 -50 {lab=YB}
C {lab_pin.sym} 1580 -50 0 1 {name=l62 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1720 -150 0 1 {name=l63 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1720 -120 0 1 {name=l64 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1720 20 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 50 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 -150 0 1 {name=l67 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1870 -120 0 1 {name=l68 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1870 20 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 50 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -90 0 1 {name=l71 sig_type=std_logic lab=YB}

N 1870 -50 1940 -50 {lab=YC}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -120 0 0 {name=MPE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 20 0 0 {name=MNE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1980 -120 1940 -120 {lab=YC}
N 1940 -120 1940 -50 {lab=YC}
N 1940 -50 1940 20 {lab=YC}
N 1940 20 1980 20 {lab=YC}
N 2020 -90 2020 -50 {lab=YD}
N 2020 -50 2020 -10 {lab=YD}
N 2020 -50 2090 -50 {lab=YD}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -120 0 0 {name=MPO L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2150 20 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives MR, MPD, MND and the
clock input of the logic} 2190 -15 0 0 0.15 0.15 {}
N 2130 -120 2090 -120 {lab=YD}
N 2090 -120 2090 -50 {lab=YD}
N 2090 -50 2090 20 {lab=YD}
N 2090 20 2130 20 {lab=YD}
N 2170 -90 2170 -50 {lab=CLK}
N 2170 -50 2170 -10 {lab=CLK}
N 2170 -50 2240 -50 {lab=CLK}
C {lab_pin.sym} 2240 -50 0 1 {name=l72 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1870 -90 0 1 {name=l118 sig_type=std_logic lab=YC}
C {lab_pin.sym} 2020 -90 0 1 {name=l119 sig_type=std_logic lab=YD}
C {lab_pin.sym} 2020 -150 0 1 {name=l120 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 2020 -120 0 1 {name=l121 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 2020 20 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 50 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 -150 0 1 {name=l124 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 2170 -120 0 1 {name=l125 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 2170 20 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 50 0 1 {name=l127 sig_type=std_logic lab=VSS}

T {pulse length} 1640 200 0 0 0.3 0.3 {}
T {DB falls about 10 us after CLK rises and ends the pulse. It rises as slowly,
so the hold is armed again only once Y is fully low.} 1640 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 310 0 0 {name=MPDS L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 390 0 0 {name=MPD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 510 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MNDS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 480 0 0 {name=CDB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {35 fF with MFH's gate:
about 10 us at 3 nA} 1840 500 0 0 0.15 0.15 {}
N 1720 340 1720 360 {lab=S4}
N 1720 420 1720 450 {lab=DB}
N 1720 450 1720 480 {lab=DB}
N 1720 540 1720 570 {lab=S3}
N 1680 390 1640 390 {lab=CLK}
N 1640 390 1640 450 {lab=CLK}
N 1640 450 1640 510 {lab=CLK}
N 1640 510 1680 510 {lab=CLK}
N 1720 450 1820 450 {lab=DB}
C {lab_pin.sym} 1640 450 0 0 {name=l73 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1680 310 0 0 {name=l74 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1720 280 0 1 {name=l75 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1720 310 0 1 {name=l76 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1720 390 0 1 {name=l77 sig_type=std_logic lab=VLOG}
C {lab_pin.sym} 1720 510 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 600 0 0 {name=l79 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1720 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 630 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 510 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 450 0 1 {name=l83 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1720 340 0 1 {name=l84 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1720 540 0 1 {name=l85 sig_type=std_logic lab=S3}

T {estimated wire loads: 1 fF on short links, 2 fF on bias and signal nets, 3 to 5 fF on the longer runs} 0 700 0 0 0.2 0.2 {}
C {capa.sym} 0 780 0 0 {name=CW1 m=1 value=2f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 0 750 0 0 {name=l86 sig_type=std_logic lab=VP}
C {lab_pin.sym} 0 810 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {capa.sym} 80 780 0 0 {name=CW2 m=1 value=2f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 80 750 0 0 {name=l88 sig_type=std_logic lab=VN}
C {lab_pin.sym} 80 810 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {capa.sym} 160 780 0 0 {name=CW3 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 160 750 0 0 {name=l90 sig_type=std_logic lab=NS}
C {lab_pin.sym} 160 810 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {capa.sym} 240 780 0 0 {name=CW4 m=1 value=2f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 240 750 0 0 {name=l92 sig_type=std_logic lab=SU}
C {lab_pin.sym} 240 810 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {capa.sym} 320 780 0 0 {name=CW5 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 320 750 0 0 {name=l94 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 320 810 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {capa.sym} 400 780 0 0 {name=CW6 m=1 value=2f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 400 750 0 0 {name=l96 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 810 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {capa.sym} 480 780 0 0 {name=CW7 m=1 value=1f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 480 750 0 0 {name=l98 sig_type=std_logic lab=F}
C {lab_pin.sym} 480 810 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {capa.sym} 560 780 0 0 {name=CW8 m=1 value=1f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 560 750 0 0 {name=l100 sig_type=std_logic lab=H}
C {lab_pin.sym} 560 810 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {capa.sym} 640 780 0 0 {name=CW9 m=1 value=1f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 640 750 0 0 {name=l102 sig_type=std_logic lab=S1}
C {lab_pin.sym} 640 810 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {capa.sym} 720 780 0 0 {name=CW10 m=1 value=1f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 720 750 0 0 {name=l104 sig_type=std_logic lab=S2}
C {lab_pin.sym} 720 810 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {capa.sym} 800 780 0 0 {name=CW11 m=1 value=2f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 800 750 0 0 {name=l106 sig_type=std_logic lab=Y}
C {lab_pin.sym} 800 810 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {capa.sym} 880 780 0 0 {name=CW12 m=1 value=3f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 880 750 0 0 {name=l108 sig_type=std_logic lab=YB}
C {lab_pin.sym} 880 810 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {capa.sym} 960 780 0 0 {name=CW13 m=1 value=5f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 960 750 0 0 {name=l110 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 960 810 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {capa.sym} 1040 780 0 0 {name=CW14 m=1 value=1f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1040 750 0 0 {name=l112 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1040 810 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {capa.sym} 1120 780 0 0 {name=CW15 m=1 value=1f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1120 750 0 0 {name=l114 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1120 810 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 780 0 0 {name=CW16 m=1 value=2f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1200 750 0 0 {name=l116 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1200 810 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {capa.sym} 1280 780 0 0 {name=CW17 m=1 value=1f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1280 750 0 0 {name=l128 sig_type=std_logic lab=YC}
C {lab_pin.sym} 1280 810 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {capa.sym} 1360 780 0 0 {name=CW18 m=1 value=1f footprint=1206 device="estimated parasitic"}
C {lab_pin.sym} 1360 750 0 0 {name=l130 sig_type=std_logic lab=YD}
C {lab_pin.sym} 1360 810 0 0 {name=l131 sig_type=std_logic lab=VSS}
