* HIPLUX always-on draw: detectors, reference and rail detectors on a 1.3 V rail, VPD at 0.42 V,
* and the standby load with control and its latches on a second 1.3 V source

* supplies behind their source resistance, both ramped from 0 V so the detectors start defined
vauxsrc auxsrc 0 pwl(0 0 1m 1.3)
raux auxsrc vaux 1k
vpdsrc pdsrc 0 pwl(0 0 1m 0.42 5m 0.42 6m 0.22 16m 0.45)
rpd pdsrc vpd 1k
vbright brightsrc 0 0

* detectors and the reference's main branch released once the rail is up, both on the
* main enable as in the macro
vready readysrc 0 pwl(0 0 1.5m 0 1.51m 1.3)
rready readysrc ready 10k
rbright brightsrc bright 10k

* detector codes at mid-scale (1000), calibration idle, latches transparent
rcal cal_sel 0 100k
rhalf half 0 100k
rload load vaux 100k
rcode3 code_high vaux 100k
rcode0 code_low 0 100k
rtaps taps 0 100k
xbank vpd taps taps taps taps cal_sel half load
+ code_low code_low code_low code_high code_low code_low code_low code_high
+ code_low code_low code_low code_high code_low code_low code_low code_high
+ wr0 wr1 wr2 wr3 vaux_bank 0 ready detector_bank
vmbank vaux vaux_bank 0

xiref vpd vaux ready vbn_aux vbn_main 0 iref_tune
vmvlvh vaux vaux_vlvh 0
xvlvh vaux_vlvh bright above_vl above_vh above_min 0 vlvh_detector

* control on its own source, fed by the rail detectors and the region outputs. Its latches
* are held reset while the rail is under the detector levels, so the ramp gives them a start.
vctlsrc ctlsrc 0 pwl(0 0 1m 1.3)
rctl ctlsrc vaux_ctl 1k
vout vout 0 {vdd}
rcalin cal 0 100k
xcontrol vaux_ctl vout vmax wr0 wr1 wr2 wr3 above_vl above_vh above_min cal stop main_en bright_ctl
+ g4 g5 g6 g7 k5 k6 k7 c0 c1 0 control

* next stages: oscillator mirror gates and a few standard-cell inputs
cbnaux vbn_aux 0 10f
cbnmain vbn_main 0 10f
cvl above_vl 0 5f
cvh above_vh 0 5f
cmin above_min 0 5f
cwr0 wr0 0 10f
cwr1 wr1 0 10f
cwr2 wr2 0 10f
cwr3 wr3 0 10f
cstop stop 0 10f
cen main_en 0 30f
cbr bright_ctl 0 10f
cvmax vmax 0 100f
cg4 g4 0 10f
cg5 g5 0 10f
cg6 g6 0 10f
cg7 g7 0 10f
ck5 k5 0 10f
ck6 k6 0 10f
ck7 k7 0 10f
cc0 c0 0 10f
cc1 c1 0 10f

* Gear integration, because trapezoidal rings from step to step on the standard-cell nodes
* and puts hundreds of nA of alternating current on the control supply
.options method=gear

.save i(vauxsrc) i(vpdsrc) i(vctlsrc) i(vmbank) i(vmvlvh) v(vpd)
.control
set num_threads=1
tran 2u 16m 0 5u
linearize i(vauxsrc) i(vpdsrc) i(vctlsrc) i(vmbank) i(vmvlvh)
let iaux = -i(vauxsrc)
let ipd = -i(vpdsrc)
let ictl = -i(vctlsrc)
let ibank = i(vmbank)
let ivlvh = i(vmvlvh)

* settled draw, 3 ms to 5 ms
let window = (time ge 3m) * (time le 5m)
let p_nw = 1e9 * (1.3 * mean(iaux * window) + 0.42 * mean(ipd * window)) / mean(window)
let bank_na = 1e9 * mean(ibank * window) / mean(window)
let vlvh_na = 1e9 * mean(ivlvh * window) / mean(window)
let iref_na = 1e9 * mean((iaux - ibank - ivlvh) * window) / mean(window)
let control_na = 1e9 * mean(ictl * window) / mean(window)
let vpd_na = 1e9 * mean(ipd * window) / mean(window)
let standby_nw = p_nw + 1.3 * control_na

* VPD sweep 0.22 V to 0.45 V through the four triggers
let sweep = time ge 6m
let peak_na = 1e9 * vecmax(iaux * sweep)

echo "p_nw = $&p_nw"
echo "peak_na = $&peak_na"
echo "standby_nw = $&standby_nw"
echo "iref_na = $&iref_na"
echo "vlvh_na = $&vlvh_na"
echo "bank_na = $&bank_na"
echo "control_na = $&control_na"
echo "vpd_na = $&vpd_na"
.endc
.end
