* Main-enable latch through dim aux cycles and a brown-out
* VAUX walks twice down through the dim VL, where the aux pump restarts, then down to 0.8 V.
* The main enable must stay set through the dim cycles and clear once, in the brown-out.

vsupply vs 0 pwl(0 0 200u 1.38 500u 1.38 700u 1.02 900u 1.02 1100u 1.38 1400u 1.38
+ 1600u 1.02 1800u 1.02 2000u 1.38 2300u 1.38 2500u 0.8 2800u 0.8)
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
save v(vaux) v(main_en) v(stop)
tran 0.5u 2800u 0 1u
meas tran enable_set when v(main_en)=0.6 rise=1
meas tran first_clear when v(main_en)=0.6 fall=1
meas tran aux_restart when v(stop)=0.6 fall=2
let dim_clears = first_clear lt 2300u
let brownout_clears = first_clear ge 2300u
echo "dim_clears = $&dim_clears"
echo "brownout_clears = $&brownout_clears"
.endc
.end
