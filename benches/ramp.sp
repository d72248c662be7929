* Slow fall of light through LD370: region changes and main-enable clears
* Detectors and control alone, with the rail detectors for their flags; no pumps. VAUX first
* rises over the dim VH (1.36 V at ss_cold), so that the first VH crossing sets the main
* enable, and is then held at 1.3 V. VPD rests at 0.40 V, then falls to 0.34 V at 3 mV/ms
* through the 100 kOhm and CIN that a photodiode would see. hiplux.rails reads the waveforms.

vsupply vs 0 pwl(0 0 0.3m 1.45 3.0m 1.45 3.5m 1.3)
rsupply vs vaux 10k
xcaux vaux 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=80 m=80
vlight light 0 pwl(0 0 0.3m 0.40 5m 0.40 25m 0.34)
rlight light vpd 100k
xcin vpd 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=800 m=800
vout vout 0 {vdd}

* codes at mid-scale (1000), calibration idle, latches transparent, taps unused
rcal cal 0 100k
rcalsel cal_sel 0 100k
rhalf half 0 100k
rload load vaux 100k
rcode3 code_high vaux 100k
rcode0 code_low 0 100k
rtaps taps 0 100k
xbank vpd taps taps taps taps cal_sel half load
+ code_low code_low code_low code_high code_low code_low code_low code_high
+ code_low code_low code_low code_high code_low code_low code_low code_high
+ wr0 wr1 wr2 wr3 vaux 0 main_en detector_bank
xrails vaux bright above_vl above_vh above_min 0 vlvh_detector
xcontrol vaux vout vmax wr0 wr1 wr2 wr3 above_vl above_vh above_min cal stop main_en bright
+ g4 g5 g6 g7 k5 k6 k7 c0 c1 0 control

* next stages: the oscillators' inputs, main pump switch drivers, macro pins
cstop stop 0 30f
cen main_en 0 60f
cvmax vmax 0 100f
cg4 g4 0 50f
cg5 g5 0 50f
cg6 g6 0 50f
cg7 g7 0 50f
ck5 k5 0 50f
ck6 k6 0 50f
ck7 k7 0 50f
cc0 c0 0 50f
cc1 c1 0 50f
cwr0 wr0 0 30f
cwr1 wr1 0 30f
cwr2 wr2 0 30f
cwr3 wr3 0 30f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vpd) v(vaux) v(main_en) v(wr0) v(wr1) v(wr2) v(wr3)
tran 2u 27m 0 5u
wrdata ramp.txt v(vpd) v(vaux) v(main_en) v(wr0) v(wr1) v(wr2) v(wr3)
.endc
.end
