v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VHOST}
C {opin.sym} -400 20 0 0 {name=p2 lab=TAP250}
C {opin.sym} -400 40 0 0 {name=p3 lab=TAP310}
C {opin.sym} -400 60 0 0 {name=p4 lab=TAP370}
C {opin.sym} -400 80 0 0 {name=p5 lab=TAP420}
C {ipin.sym} -400 100 0 0 {name=p6 lab=DIV_EN}
C {iopin.sym} -400 120 0 0 {name=p7 lab=VAUX}
C {iopin.sym} -400 140 0 0 {name=p8 lab=VSS}
T {res_high_po string, 50 units} 0 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bot}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 0 0 0 {name=R2 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=l4 lab=n2}
C {lab_pin.sym} 120 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 0 0 0 {name=R3 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=n3}
C {lab_pin.sym} 240 30 0 0 {name=l8 lab=n2}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 0 0 0 {name=R4 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -30 0 0 {name=l10 lab=n4}
C {lab_pin.sym} 360 30 0 0 {name=l11 lab=n3}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 0 0 0 {name=R5 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l13 lab=n5}
C {lab_pin.sym} 480 30 0 0 {name=l14 lab=n4}
C {lab_pin.sym} 460 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R6 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l16 lab=n6}
C {lab_pin.sym} 600 30 0 0 {name=l17 lab=n5}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 0 0 0 {name=R7 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l19 lab=n7}
C {lab_pin.sym} 720 30 0 0 {name=l20 lab=n6}
C {lab_pin.sym} 700 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 0 0 0 {name=R8 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l22 lab=n8}
C {lab_pin.sym} 840 30 0 0 {name=l23 lab=n7}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 0 0 0 {name=R9 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l25 lab=n9}
C {lab_pin.sym} 960 30 0 0 {name=l26 lab=n8}
C {lab_pin.sym} 940 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 0 0 0 {name=R10 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l28 lab=n10}
C {lab_pin.sym} 1080 30 0 0 {name=l29 lab=n9}
C {lab_pin.sym} 1060 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 120 0 0 {name=R11 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l31 lab=n11}
C {lab_pin.sym} 0 150 0 0 {name=l32 lab=n10}
C {lab_pin.sym} -20 120 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 120 0 0 {name=R12 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 90 0 0 {name=l34 lab=n12}
C {lab_pin.sym} 120 150 0 0 {name=l35 lab=n11}
C {lab_pin.sym} 100 120 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 120 0 0 {name=R13 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 90 0 0 {name=l37 lab=n13}
C {lab_pin.sym} 240 150 0 0 {name=l38 lab=n12}
C {lab_pin.sym} 220 120 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 120 0 0 {name=R14 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 90 0 0 {name=l40 lab=n14}
C {lab_pin.sym} 360 150 0 0 {name=l41 lab=n13}
C {lab_pin.sym} 340 120 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 120 0 0 {name=R15 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 90 0 0 {name=l43 lab=n15}
C {lab_pin.sym} 480 150 0 0 {name=l44 lab=n14}
C {lab_pin.sym} 460 120 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 120 0 0 {name=R16 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 90 0 0 {name=l46 lab=n16}
C {lab_pin.sym} 600 150 0 0 {name=l47 lab=n15}
C {lab_pin.sym} 580 120 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 120 0 0 {name=R17 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 90 0 0 {name=l49 lab=n17}
C {lab_pin.sym} 720 150 0 0 {name=l50 lab=n16}
C {lab_pin.sym} 700 120 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 120 0 0 {name=R18 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 90 0 0 {name=l52 lab=n18}
C {lab_pin.sym} 840 150 0 0 {name=l53 lab=n17}
C {lab_pin.sym} 820 120 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 120 0 0 {name=R19 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 90 0 0 {name=l55 lab=n19}
C {lab_pin.sym} 960 150 0 0 {name=l56 lab=n18}
C {lab_pin.sym} 940 120 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 120 0 0 {name=R20 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 90 0 0 {name=l58 lab=n20}
C {lab_pin.sym} 1080 150 0 0 {name=l59 lab=n19}
C {lab_pin.sym} 1060 120 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 240 0 0 {name=R21 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 0 {name=l61 lab=n21}
C {lab_pin.sym} 0 270 0 0 {name=l62 lab=n20}
C {lab_pin.sym} -20 240 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 240 0 0 {name=R22 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 210 0 0 {name=l64 lab=n22}
C {lab_pin.sym} 120 270 0 0 {name=l65 lab=n21}
C {lab_pin.sym} 100 240 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 240 0 0 {name=R23 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 210 0 0 {name=l67 lab=n23}
C {lab_pin.sym} 240 270 0 0 {name=l68 lab=n22}
C {lab_pin.sym} 220 240 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 240 0 0 {name=R24 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 210 0 0 {name=l70 lab=n24}
C {lab_pin.sym} 360 270 0 0 {name=l71 lab=n23}
C {lab_pin.sym} 340 240 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 240 0 0 {name=R25 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 210 0 0 {name=l73 lab=TAP250}
C {lab_pin.sym} 480 270 0 0 {name=l74 lab=n24}
C {lab_pin.sym} 460 240 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 240 0 0 {name=R26 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 210 0 0 {name=l76 lab=n26}
C {lab_pin.sym} 600 270 0 0 {name=l77 lab=TAP250}
C {lab_pin.sym} 580 240 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 240 0 0 {name=R27 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 210 0 0 {name=l79 lab=n27}
C {lab_pin.sym} 720 270 0 0 {name=l80 lab=n26}
C {lab_pin.sym} 700 240 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 240 0 0 {name=R28 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 210 0 0 {name=l82 lab=n28}
C {lab_pin.sym} 840 270 0 0 {name=l83 lab=n27}
C {lab_pin.sym} 820 240 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 240 0 0 {name=R29 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 210 0 0 {name=l85 lab=n29}
C {lab_pin.sym} 960 270 0 0 {name=l86 lab=n28}
C {lab_pin.sym} 940 240 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 240 0 0 {name=R30 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 210 0 0 {name=l88 lab=n30}
C {lab_pin.sym} 1080 270 0 0 {name=l89 lab=n29}
C {lab_pin.sym} 1060 240 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 360 0 0 {name=R31 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 330 0 0 {name=l91 lab=TAP310}
C {lab_pin.sym} 0 390 0 0 {name=l92 lab=n30}
C {lab_pin.sym} -20 360 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 360 0 0 {name=R32 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 330 0 0 {name=l94 lab=n32}
C {lab_pin.sym} 120 390 0 0 {name=l95 lab=TAP310}
C {lab_pin.sym} 100 360 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 360 0 0 {name=R33 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 330 0 0 {name=l97 lab=n33}
C {lab_pin.sym} 240 390 0 0 {name=l98 lab=n32}
C {lab_pin.sym} 220 360 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 360 0 0 {name=R34 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 330 0 0 {name=l100 lab=n34}
C {lab_pin.sym} 360 390 0 0 {name=l101 lab=n33}
C {lab_pin.sym} 340 360 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 360 0 0 {name=R35 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 330 0 0 {name=l103 lab=n35}
C {lab_pin.sym} 480 390 0 0 {name=l104 lab=n34}
C {lab_pin.sym} 460 360 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 360 0 0 {name=R36 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 330 0 0 {name=l106 lab=n36}
C {lab_pin.sym} 600 390 0 0 {name=l107 lab=n35}
C {lab_pin.sym} 580 360 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 360 0 0 {name=R37 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 330 0 0 {name=l109 lab=TAP370}
C {lab_pin.sym} 720 390 0 0 {name=l110 lab=n36}
C {lab_pin.sym} 700 360 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 360 0 0 {name=R38 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 330 0 0 {name=l112 lab=n38}
C {lab_pin.sym} 840 390 0 0 {name=l113 lab=TAP370}
C {lab_pin.sym} 820 360 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 360 0 0 {name=R39 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 330 0 0 {name=l115 lab=n39}
C {lab_pin.sym} 960 390 0 0 {name=l116 lab=n38}
C {lab_pin.sym} 940 360 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 360 0 0 {name=R40 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 330 0 0 {name=l118 lab=n40}
C {lab_pin.sym} 1080 390 0 0 {name=l119 lab=n39}
C {lab_pin.sym} 1060 360 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 480 0 0 {name=R41 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 0 {name=l121 lab=n41}
C {lab_pin.sym} 0 510 0 0 {name=l122 lab=n40}
C {lab_pin.sym} -20 480 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 480 0 0 {name=R42 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 450 0 0 {name=l124 lab=TAP420}
C {lab_pin.sym} 120 510 0 0 {name=l125 lab=n41}
C {lab_pin.sym} 100 480 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 480 0 0 {name=R43 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 450 0 0 {name=l127 lab=n43}
C {lab_pin.sym} 240 510 0 0 {name=l128 lab=TAP420}
C {lab_pin.sym} 220 480 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 480 0 0 {name=R44 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 450 0 0 {name=l130 lab=n44}
C {lab_pin.sym} 360 510 0 0 {name=l131 lab=n43}
C {lab_pin.sym} 340 480 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 480 0 0 {name=R45 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 450 0 0 {name=l133 lab=n45}
C {lab_pin.sym} 480 510 0 0 {name=l134 lab=n44}
C {lab_pin.sym} 460 480 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 480 0 0 {name=R46 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 450 0 0 {name=l136 lab=n46}
C {lab_pin.sym} 600 510 0 0 {name=l137 lab=n45}
C {lab_pin.sym} 580 480 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 480 0 0 {name=R47 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 450 0 0 {name=l139 lab=n47}
C {lab_pin.sym} 720 510 0 0 {name=l140 lab=n46}
C {lab_pin.sym} 700 480 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 480 0 0 {name=R48 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 450 0 0 {name=l142 lab=n48}
C {lab_pin.sym} 840 510 0 0 {name=l143 lab=n47}
C {lab_pin.sym} 820 480 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 480 0 0 {name=R49 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 450 0 0 {name=l145 lab=n49}
C {lab_pin.sym} 960 510 0 0 {name=l146 lab=n48}
C {lab_pin.sym} 940 480 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 480 0 0 {name=R50 L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 450 0 0 {name=l148 lab=VHOST}
C {lab_pin.sym} 1080 510 0 0 {name=l149 lab=n49}
C {lab_pin.sym} 1060 480 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mbp1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l151 lab=enb}
C {lab_pin.sym} 1380 0 0 0 {name=l152 lab=DIV_EN}
C {lab_pin.sym} 1420 -30 0 0 {name=l153 lab=VAUX}
C {lab_pin.sym} 1420 0 0 0 {name=l154 lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mbn1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l155 lab=enb}
C {lab_pin.sym} 1580 0 0 0 {name=l156 lab=DIV_EN}
C {lab_pin.sym} 1620 30 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mbp2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l159 lab=en}
C {lab_pin.sym} 1780 0 0 0 {name=l160 lab=enb}
C {lab_pin.sym} 1820 -30 0 0 {name=l161 lab=VAUX}
C {lab_pin.sym} 1820 0 0 0 {name=l162 lab=VAUX}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mbn2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l163 lab=en}
C {lab_pin.sym} 1980 0 0 0 {name=l164 lab=enb}
C {lab_pin.sym} 2020 30 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Mfoot L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l167 lab=bot}
C {lab_pin.sym} 2180 0 0 0 {name=l168 lab=en}
C {lab_pin.sym} 2220 30 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l170 lab=VSS}
C {capa.sym} 1400 300 0 0 {name=cw0 m=1 value=5f}
C {lab_pin.sym} 1400 270 0 0 {name=l171 lab=TAP250}
C {lab_pin.sym} 1400 330 0 0 {name=l172 lab=VSS}
C {capa.sym} 1600 300 0 0 {name=cw1 m=1 value=5f}
C {lab_pin.sym} 1600 270 0 0 {name=l173 lab=TAP310}
C {lab_pin.sym} 1600 330 0 0 {name=l174 lab=VSS}
C {capa.sym} 1800 300 0 0 {name=cw2 m=1 value=5f}
C {lab_pin.sym} 1800 270 0 0 {name=l175 lab=TAP370}
C {lab_pin.sym} 1800 330 0 0 {name=l176 lab=VSS}
C {capa.sym} 2000 300 0 0 {name=cw3 m=1 value=5f}
C {lab_pin.sym} 2000 270 0 0 {name=l177 lab=TAP420}
C {lab_pin.sym} 2000 330 0 0 {name=l178 lab=VSS}
