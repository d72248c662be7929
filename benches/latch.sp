* Main-enable latch through dim aux cycles and a brown-out
* VAUX walks twice down through the dim VL, where the aux pump restarts, then down to 0.8 V.
* The main enable must be set before the first dip, stay set through the dim cycles and
* clear in the brown-out. hiplux.rails reads the waveforms and counts the clears.

* Ramps of about 1 mV/us, as the 100 pF rail moves in dim light at ff_hot. The rail detectors
* carry a few pA at ss_cold and answer there 1 to 3 ms after the rail has moved, so the dim
* dwells last 1.6 ms and the brown-out 5.6 ms. The top level 1.45 V is over the dim VH at
* every corner (1.36 V at ss_cold, bench vlvh_levels), as the aux pump lifts the rail until
* ABOVE_VH fires.
vsupply vs 0 pwl(0 0 0.3m 1.45 2.0m 1.45 2.4m 1.02 4.0m 1.02 4.4m 1.45 6.0m 1.45
+ 6.4m 1.02 8.0m 1.02 8.4m 1.45 10.0m 1.45 10.4m 0.8 16.0m 0.8)
rsupply vs vaux 10k
xcaux vaux 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=80 m=80

* region inputs dim (WR all low), calibration idle
vlow low 0 0
vout vout 0 {vdd}
xrails vaux bright above_vl above_vh above_min 0 vlvh_detector
xcontrol vaux vout vmax low low low low above_vl above_vh above_min low stop main_en bright
+ g4 g5 g6 g7 k5 k6 k7 c0 c1 0 control

* next stages: osc_aux STOP input, osc_main and main_pump enable inputs
cstop stop 0 10f
cen main_en 0 30f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vaux) v(main_en)
tran 1u 16m 0 2u
wrdata latch.txt v(vaux) v(main_en)
.endc
.end
