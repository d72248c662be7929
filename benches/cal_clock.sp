* Calibration clock at VLOG 1.1, 1.3 and 1.6 V: frequency, supply current, CLK edges
* Three copies run side by side, each behind 2 kOhm (the logic header and its wiring) and
* loaded with a standard-cell clock buffer on the same rail, as the synthesized logic's clock
* root. The rails ramp from 0 V in 0.5 ms, so each copy goes through its own start-up.

vsrc1 src1 0 pwl(0 0 0.5m 1.1)
rsrc1 src1 vlog1 2k
vm1 vlog1 vclk1 0
x1 vclk1 clk1 0 cal_clock
cw1 clk1 0 5f
xload1 clk1 0 0 vlog1 vlog1 out1 sky130_fd_sc_hd__clkbuf_1
cout1 out1 0 5f

vsrc2 src2 0 pwl(0 0 0.5m 1.3)
rsrc2 src2 vlog2 2k
vm2 vlog2 vclk2 0
x2 vclk2 clk2 0 cal_clock
cw2 clk2 0 5f
xload2 clk2 0 0 vlog2 vlog2 out2 sky130_fd_sc_hd__clkbuf_1
cout2 out2 0 5f

vsrc3 src3 0 pwl(0 0 0.5m 1.6)
rsrc3 src3 vlog3 2k
vm3 vlog3 vclk3 0
x3 vclk3 clk3 0 cal_clock
cw3 clk3 0 5f
xload3 clk3 0 0 vlog3 vlog3 out3 sky130_fd_sc_hd__clkbuf_1
cout3 out3 0 5f

.options method=gear trtol=1
.save v(clk1) v(clk2) v(clk3) i(vm1) i(vm2) i(vm3)
.control
set num_threads=1

* 12 ms holds six rising edges at 0.5 kHz, the slowest rate we accept. The first edge
* ends the start-up ramp, so the period is taken over edges 2 to 6.
tran 1u 12m 0 1u

meas tran a1 when v(clk1)=0.55 rise=2
meas tran b1 when v(clk1)=0.55 rise=6
meas tran a2 when v(clk2)=0.65 rise=2
meas tran b2 when v(clk2)=0.65 rise=6
meas tran a3 when v(clk3)=0.8 rise=2
meas tran b3 when v(clk3)=0.8 rise=6
let f1 = 4 / (b1 - a1)
let f2 = 4 / (b2 - a2)
let f3 = 4 / (b3 - a3)

* supply current over the same four periods
meas tran i1 avg i(vm1) from=$&a1 to=$&b1
meas tran i2 avg i(vm2) from=$&a2 to=$&b2
meas tran i3 avg i(vm3) from=$&a3 to=$&b3

* CLK edges, 10 % to 90 %, and the pulse width at half the rail, on the second pulse
let s1 = a1 - 5u
let s3 = a3 - 5u
meas tran r1 trig v(clk1) val=0.11 td=$&s1 rise=1 targ v(clk1) val=0.99 td=$&s1 rise=1
meas tran d1 trig v(clk1) val=0.99 td=$&s1 fall=1 targ v(clk1) val=0.11 td=$&s1 fall=1
meas tran r3 trig v(clk3) val=0.16 td=$&s3 rise=1 targ v(clk3) val=1.44 td=$&s3 rise=1
meas tran d3 trig v(clk3) val=1.44 td=$&s3 fall=1 targ v(clk3) val=0.16 td=$&s3 fall=1
meas tran w1 trig v(clk1) val=0.55 td=$&s1 rise=1 targ v(clk1) val=0.55 td=$&s1 fall=1
meas tran w3 trig v(clk3) val=0.8 td=$&s3 rise=1 targ v(clk3) val=0.8 td=$&s3 fall=1

let f_max_hz = max(max(f1, f2), f3)
let f_min_hz = min(min(f1, f2), f3)
let i_max_na = 1e9 * max(max(i1, i2), i3)
let edge_ns = 1e9 * max(max(r1, d1), max(r3, d3))
let pulse_us = 1e6 * min(w1, w3)

echo "f_1v1_hz = $&f1"
echo "f_1v3_hz = $&f2"
echo "f_1v6_hz = $&f3"
echo "f_max_hz = $&f_max_hz"
echo "f_min_hz = $&f_min_hz"
echo "i_max_na = $&i_max_na"
echo "edge_ns = $&edge_ns"
echo "pulse_us = $&pulse_us"
.endc
.end
