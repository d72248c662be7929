* HIPLUX always-on draw: detectors, reference and rail detectors on a 1.3 V rail, VPD at 0.42 V

* supplies behind their source resistance, both ramped from 0 V so the detectors start defined
vauxsrc auxsrc 0 pwl(0 0 1m 1.3)
raux auxsrc vaux 1k
vpdsrc pdsrc 0 pwl(0 0 1m 0.42 5m 0.42 6m 0.22 16m 0.45)
rpd pdsrc vpd 1k
vbright brightsrc 0 0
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
+ wr0 wr1 wr2 wr3 vaux 0 detector_bank

xiref vpd vaux vbn_aux vbn_main 0 iref_tune
xvlvh vaux bright above_vl above_vh above_min 0 vlvh_detector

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

.save i(vauxsrc) i(vpdsrc) v(vpd)
.control
set num_threads=1
tran 2u 16m 0 5u
linearize i(vauxsrc) i(vpdsrc)
let iaux = -i(vauxsrc)
let ipd = -i(vpdsrc)

* settled draw, 3 ms to 5 ms
let window = (time ge 3m) * (time le 5m)
let p_nw = 1e9 * (1.3 * mean(iaux * window) + 0.42 * mean(ipd * window)) / mean(window)

* VPD sweep 0.22 V to 0.45 V through the four triggers
let sweep = time ge 6m
let peak_na = 1e9 * vecmax(iaux * sweep)

echo "p_nw = $&p_nw"
echo "peak_na = $&peak_na"
.endc
.end
