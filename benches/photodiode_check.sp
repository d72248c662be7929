* Bench photodiode against the kit photodiode: I-V of one junction and of the kit's device
* Both at 1e4 units (0.01 mm2). The kit's series resistance loses the current to rounding
* below about 1 nA there, so only points above 1 nA are compared.

vsweep sweep 0 0
vkit sweep kit 0
xkit kit 0 sky130_fd_pr__photodiode area=1e-5 perim=1.26
vbench sweep bench 0
xbench bench 0 photodiode iph=0 units=1e4

.control
set num_threads=1
dc vsweep 0.15 0.6 0.005
let valid = i(vkit) ge 1n
let error = valid * abs(i(vbench) - i(vkit)) / (abs(i(vkit)) + 1e-30)
let points = mean(valid) * length(valid)
let error_pct = 100 * vecmax(error)
echo "points = $&points"
echo "error_pct = $&error_pct"
.endc
.end
