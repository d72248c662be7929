* vlvh_detector DC levels: rising and falling trips on slow DC sweeps of VAUX, dim and bright
* One source feeds two detectors through 1 kOhm each, one held dim and one held bright. BRIGHT
* comes from VAUX-powered logic, so the bright one takes its own rail through 10 kOhm. Each
* output drives one sky130_fd_sc_hd inv_1 input of control.
* A DC sweep starts each point from the last, so the downward sweep keeps the detectors' state
* and gives the falling trips that a brown-out crosses. hiplux.rails reads the four files.

vauxsrc auxsrc 0 1.3
raux auxsrc vaux 1k
rdim dim 0 10k
xdim vaux dim above_vl above_vh above_min 0 vlvh_detector
cvl above_vl 0 3f
cvh above_vh 0 3f
cmin above_min 0 3f

rauxb auxsrc vauxb 1k
rbright vauxb bright 10k
xbright vauxb bright above_vlb above_vhb above_minb 0 vlvh_detector
cvlb above_vlb 0 3f
cvhb above_vhb 0 3f
cminb above_minb 0 3f

.control
set num_threads=1
dc vauxsrc 0.7 1.8 0.002
wrdata levels_dim_rise.txt v(vaux) v(above_vl) v(above_vh) v(above_min)
wrdata levels_bright_rise.txt v(vauxb) v(above_vlb) v(above_vhb) v(above_minb)
dc vauxsrc 1.8 0.7 -0.002
wrdata levels_dim_fall.txt v(vaux) v(above_vl) v(above_vh) v(above_min)
wrdata levels_bright_fall.txt v(vauxb) v(above_vlb) v(above_vhb) v(above_minb)
.endc
.end
