* vlvh_detector levels, hysteresis, start-up and draw on a 0.5 mV/us VAUX sweep

* VAUX ramps up from 0 V, then sweeps 0.8 V to 1.8 V and back, first dim and then bright
vauxsrc auxsrc 0 pwl(0 0 200u 0.8 2.2m 1.8 4.2m 0.8 4.4m 0.8 6.4m 1.8 8.4m 0.8)
raux auxsrc vaux 1k

* BRIGHT comes from VAUX-powered logic, so drive it through an inverter pair on VAUX
vselect select 0 pwl(0 0 4.3m 0 4.30002m 1.8)
rselect select select_in 10k
xselp select_b select_in vaux vaux sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xseln select_b select_in 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbrp bright select_b vaux vaux sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbrn bright select_b 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdut vaux bright above_vl above_vh above_min 0 vlvh_detector

* each output drives one sky130_fd_sc_hd inv_1 input in control (estimated)
cvl above_vl 0 3f
cvh above_vh 0 3f
cmin above_min 0 3f

.options method=gear reltol=1e-4
.save v(vaux) v(above_vl) v(above_vh) v(above_min) i(vauxsrc)
.control
set num_threads=1
tran 1u 8.4m 0 1u
let half = 0.5 * v(vaux)

* dim sweep
meas tran min_rise_v find v(vaux) when v(above_min)=half rise=1 from=0.2m to=2.2m
meas tran min_fall_v find v(vaux) when v(above_min)=half fall=1 from=2.2m to=4.2m
meas tran vl_dim_rise_v find v(vaux) when v(above_vl)=half rise=1 from=0.2m to=2.2m
meas tran vl_dim_fall_v find v(vaux) when v(above_vl)=half fall=1 from=2.2m to=4.2m
meas tran vh_dim_rise_v find v(vaux) when v(above_vh)=half rise=1 from=0.2m to=2.2m
meas tran vh_dim_fall_v find v(vaux) when v(above_vh)=half fall=1 from=2.2m to=4.2m

* bright sweep
meas tran vl_bright_rise_v find v(vaux) when v(above_vl)=half rise=1 from=4.4m to=6.4m
meas tran vl_bright_fall_v find v(vaux) when v(above_vl)=half fall=1 from=6.4m to=8.4m
meas tran vh_bright_rise_v find v(vaux) when v(above_vh)=half rise=1 from=4.4m to=6.4m
meas tran vh_bright_fall_v find v(vaux) when v(above_vh)=half fall=1 from=6.4m to=8.4m

* outputs while VAUX ramps up from 0 V
meas tran startup_vh_max_v max v(above_vh) from=0 to=190u
meas tran startup_vl_max_v max v(above_vl) from=0 to=190u
meas tran startup_min_max_v max v(above_min) from=0 to=190u

* draw at 1.3 V, dim, on the rising sweep
let isupply = -i(vauxsrc)
meas tran i13_a find isupply at=1.2m
let p13_nw = 1.3e9 * i13_a
echo "p13_nw = $&p13_nw"
.endc
.end
