* Detector bank sizes and connections, read by gen.py to draw the schematics
* W is the total width of nf unit fingers; gen.py writes each device as its finger with m=nf

.subckt code_latch D LOAD LOADB Q QB VAUX VSS
* transparent while LOAD is high; a weak long-channel inverter holds Q while LOAD is low
XMtn Q LOAD D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMtp Q LOADB D VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMfp QB Q VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
XMfn QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
XMkp Q QB VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
XMkn Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1
.ends

.subckt detector_channel VPD TAP CAL_SEL CAL_SELB HALFB LOAD LOADB T0 T1 T2 T3 READY VIN N S WR VAUX VSS
* input select: VPD in operation, the divider tap during the search
XMsv VIN CAL_SELB VPD VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
XMst VIN CAL_SEL TAP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1
* reference: nfet_01v8_lvt units at VGS=0, half-LSB leg (on while HALFB high), bit 0 and bit 2 legs
XMref r VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=15
XMrh rh VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1
XMsh r HALFB rh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XMr0 r0 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2
XMs0 r q0 r0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XMr2 r2 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=0.5 nf=8
XMs2 r q2 r2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
* reference cascode, gate on the input
XMcr a VIN r VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=0.5 nf=4
* PMOS mirror: diode side with the bit 1 leg (on while the bit is clear), output side with the bit 3 leg (on while set)
XMpd a a VAUX VAUX sky130_fd_pr__pfet_01v8 W=26 L=4 nf=13
XMpo x a VAUX VAUX sky130_fd_pr__pfet_01v8 W=20 L=4 nf=10
XMp1 a a m1 VAUX sky130_fd_pr__pfet_01v8 W=6 L=4 nf=3
XMsp1 m1 q1 VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
XMp3 x a m3 VAUX sky130_fd_pr__pfet_01v8 W=24 L=4 nf=12
XMsp3 m3 qb3 VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
* input cascode onto the comparison node x
XMci x VIN N VSS sky130_fd_pr__nfet_01v8_lvt W=64 L=0.5 nf=4
* hysteresis: one more input unit while WR is high, off during the search
XMhy N VIN hy VSS sky130_fd_pr__nfet_01v8 W=1.26 L=1 nf=1
XMsy hy WR hz VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XMsc hz CAL_SELB S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
* x held at VAUX until READY
XMhold x READY VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
* output: starved stage (lvt leakage load), then two inverters
XMp2 y x VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1
XMn2 y VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1
XMp3o z y VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
XMn3o z y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
XMp4o WR z VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
XMn4o WR z VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
* strobe: READY low clears y as well as x
XMrbp ready_b READY VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
XMrbn ready_b READY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
XMry y ready_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
* code latches
Xb0 T0 LOAD LOADB q0 qb0 VAUX VSS code_latch
Xb1 T1 LOAD LOADB q1 qb1 VAUX VSS code_latch
Xb2 T2 LOAD LOADB q2 qb2 VAUX VSS code_latch
Xb3 T3 LOAD LOADB q3 qb3 VAUX VSS code_latch
.ends

.subckt detector_bank VPD TAP250 TAP310 TAP370 TAP420 CAL_SEL HALF LOAD T250_0 T250_1 T250_2 T250_3 T310_0 T310_1 T310_2 T310_3
+ T370_0 T370_1 T370_2 T370_3 T420_0 T420_1 T420_2 T420_3 WR0 WR1 WR2 WR3 VAUX VSS READY
* shared control inverters
XMcbp CAL_SELB CAL_SEL VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
XMcbn CAL_SELB CAL_SEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
XMhbp HALFB HALF VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
XMhbn HALFB HALF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
XMlbp LOADB LOAD VAUX VAUX sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
XMlbn LOADB LOAD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
* channels
X250 VPD TAP250 CAL_SEL CAL_SELB HALFB LOAD LOADB T250_0 T250_1 T250_2 T250_3 READY vin250 n250 s250 WR0 VAUX VSS detector_channel
X310 VPD TAP310 CAL_SEL CAL_SELB HALFB LOAD LOADB T310_0 T310_1 T310_2 T310_3 READY vin310 n310 s310 WR1 VAUX VSS detector_channel
X370 VPD TAP370 CAL_SEL CAL_SELB HALFB LOAD LOADB T370_0 T370_1 T370_2 T370_3 READY vin370 n370 s370 WR2 VAUX VSS detector_channel
X420 VPD TAP420 CAL_SEL CAL_SELB HALFB LOAD LOADB T420_0 T420_1 T420_2 T420_3 READY vin420 n420 s420 WR3 VAUX VSS detector_channel
* level stacks: nfet_01v8 input over an nfet_01v8 diode of the same size
XMi250 n250 vin250 s250 VSS sky130_fd_pr__nfet_01v8 W=79.8 L=1 nf=7
XMd250 s250 s250 VSS VSS sky130_fd_pr__nfet_01v8 W=79.8 L=1 nf=7
XMi310 n310 vin310 s310 VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4
XMd310 s310 s310 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4
XMi370 n370 vin370 s370 VSS sky130_fd_pr__nfet_01v8 W=20.2 L=1 nf=2
XMd370 s370 s370 VSS VSS sky130_fd_pr__nfet_01v8 W=20.2 L=1 nf=2
XMi420 n420 vin420 s420 VSS sky130_fd_pr__nfet_01v8 W=10.8 L=1 nf=1
XMd420 s420 s420 VSS VSS sky130_fd_pr__nfet_01v8 W=10.8 L=1 nf=1
.ends
