* HIPLUX core: the leaf blocks, reservoirs and estimated wiring
.subckt hiplux_core VPD VOUT VAUX VHOST VSS WR0 WR1 WR2 WR3 CAL CAL_SEL HALF LOAD DIV_EN
+ T250_0 T250_1 T250_2 T250_3 T310_0 T310_1 T310_2 T310_3
+ T370_0 T370_1 T370_2 T370_3 T420_0 T420_1 T420_2 T420_3

* always on
xdetectors VPD TAP250 TAP310 TAP370 TAP420 CAL_SEL HALF LOAD
+ T250_0 T250_1 T250_2 T250_3 T310_0 T310_1 T310_2 T310_3
+ T370_0 T370_1 T370_2 T370_3 T420_0 T420_1 T420_2 T420_3
+ WR0 WR1 WR2 WR3 VAUX VSS MAIN_EN detector_bank
xdivider VHOST TAP250 TAP310 TAP370 TAP420 DIV_EN VAUX VSS cal_divider
xreference VPD VAUX MAIN_EN VBN_AUX VBN_MAIN VSS iref_tune
xrails VAUX BRIGHT ABOVE_VL ABOVE_VH ABOVE_MIN VSS vlvh_detector
xcontrol VAUX VOUT VMAX WR0 WR1 WR2 WR3 ABOVE_VL ABOVE_VH ABOVE_MIN CAL STOP MAIN_EN BRIGHT
+ G4 G5 G6 G7 K5 K6 K7 C0 C1 VSS control

* auxiliary converter, clocked from VPD alone
xaux_clock VPD VBN_AUX STOP PH1A PH2A VSS osc_aux
xaux_pump VPD PH1A PH2A VAUX VSS STOP aux_pump

* main converter
xmain_clock VAUX VBN_MAIN WR0 WR1 WR2 WR3 MAIN_EN PH1M PH2M VSS osc_main
xmain_pump VPD VOUT VMAX PH1M PH2M MAIN_EN G4 G5 G6 G7 K5 K6 K7 C0 C1 VSS main_pump

* reservoirs: CIN 1 nF and 100 pF on VAUX, 25x25 um MIM units
xcin VPD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=800 m=800
xcaux VAUX VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=80 m=80

* estimated wiring
cw_vpd VPD VSS 200f
cw_vaux VAUX VSS 200f
cw_vout VOUT VSS 200f
cw_vmax VMAX VSS 100f
cw_ph1a PH1A VSS 20f
cw_ph2a PH2A VSS 20f
cw_ph1m PH1M VSS 30f
cw_ph2m PH2M VSS 30f
cw_wr0 WR0 VSS 20f
cw_wr1 WR1 VSS 20f
cw_wr2 WR2 VSS 20f
cw_wr3 WR3 VSS 20f
cw_stop STOP VSS 20f
cw_en MAIN_EN VSS 30f
.ends hiplux_core
