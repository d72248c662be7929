* vlvh_detector DC levels: each output's rising trip on a slow DC sweep of VAUX, dim then bright,
* and how far the brown-out level (ABOVE_MIN) sits under the dim VL
* VAUX comes through 1 kOhm; each output drives one sky130_fd_sc_hd inv_1 input of control.

vauxsrc auxsrc 0 1.3
raux auxsrc vaux 1k
vbright brightsrc 0 0
rbright brightsrc bright 10k
xdut vaux bright above_vl above_vh above_min 0 vlvh_detector
cvl above_vl 0 3f
cvh above_vh 0 3f
cmin above_min 0 3f

* the detectors carry pA at ss_cold, so the sweep sets gmin under them
.options gmin=1e-15
.control
set num_threads=1
dc vauxsrc 0.7 1.8 0.002
let half = 0.5 * v(vaux)
meas dc min_v find v(vaux) when v(above_min)=half rise=1
meas dc vl_dim_v find v(vaux) when v(above_vl)=half rise=1
meas dc vh_dim_v find v(vaux) when v(above_vh)=half rise=1
let min_margin_v = vl_dim_v - min_v
echo "min_margin_v = $&min_margin_v"
alter vbright dc=1.8
dc vauxsrc 0.7 1.8 0.002
let half = 0.5 * v(vaux)
meas dc vl_bright_v find v(vaux) when v(above_vl)=half rise=1
meas dc vh_bright_v find v(vaux) when v(above_vh)=half rise=1
.endc
.end
