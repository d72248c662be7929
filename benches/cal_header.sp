* HIPLUX calibration header: power-up, first search, CAL_DONE, a second CAL_GO and a brown-out

* VAUX from the corner's rail through 10 kOhm, with the 100 pF reservoir
vsupply vs 0 pwl(0 0 0.1m {vaux})
rsupply vs vaux 10k
xcaux vaux 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=80 m=80
vmhdr vaux vaux_hdr 0

* control and host inputs, through resistors with 1 us edges
vmain mainsrc 0 pwl(0 0 0.2m 0 0.201m {vaux} 2.8m {vaux} 2.801m 0)
rmain mainsrc main_en 10k
vgo gosrc 0 pwl(0 0 0.1m {vaux} 1.5m {vaux} 1.501m 0 2.0m 0 2.001m {vaux})
rgo gosrc cal_go 10k

* Logic outputs: bench levels into VLOG-powered buffers, so that they collapse with VLOG
* exactly as the logic's own outputs do. done is a pulse because the logic clears it in reset.
vdone donesrc 0 pwl(0 0 1.2m 0 1.201m {vaux} 1.45m {vaux} 1.451m 0)
vready readysrc 0 pwl(0 {vaux} 0.7m {vaux} 0.701m 0 0.9m 0 0.901m {vaux})
vreq reqsrc 0 pwl(0 0 0.3m 0 0.301m {vaux} 1.25m {vaux} 1.251m 0 2.1m 0 2.101m {vaux})
vsearch searchsrc 0 pwl(0 0 0.5m 0 0.501m {vaux} 1.3m {vaux} 1.301m 0)
rdone donesrc done_in 10k
rready readysrc ready_in 10k
rreq reqsrc req_in 10k
rsearch searchsrc search_in 10k
xbdone done_in 0 0 vlog vlog done_log sky130_fd_sc_hd__buf_1
xbready ready_in 0 0 vlog vlog ready_log sky130_fd_sc_hd__buf_1
xbreq req_in 0 0 vlog vlog req_log sky130_fd_sc_hd__buf_1
xbdim search_in 0 0 vlog vlog dim_log sky130_fd_sc_hd__buf_1
xbdiv search_in 0 0 vlog vlog div_log sky130_fd_sc_hd__buf_1
xbsel search_in 0 0 vlog vlog sel_log sky130_fd_sc_hd__buf_1
xbhalf search_in 0 0 vlog vlog half_log sky130_fd_sc_hd__buf_1
xbload search_in 0 0 vlog vlog load_log sky130_fd_sc_hd__buf_1

* Logic clock at 2.56 kHz, the fastest the logic allows, into a clock buffer on VLOG
vclk clksrc 0 pulse(0 {vaux} 0.1m 100n 100n 195u 390.6u)
rclk clksrc clk_in 10k
xbclk clk_in 0 0 vlog vlog clk sky130_fd_sc_hd__clkbuf_4

* Switched capacitance. A dfrtp_1 with steady data takes about 8 fC a clock cycle at tt and
* 1.3 V, and its clock pin 1.8 fF, so the 52 flops, the clock tree and the few data bits that
* change come to about 0.6 pC a cycle. The clock buffer dumps 0.4 pF (14 x 14 um MIM) at the
* rising edge on top of a four-flop divider in reset with the logic, which puts the whole
* charge on one edge and so gives the worst droop.
xcsw clk 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xd0 clk d0 rst_n 0 0 vlog vlog q0 sky130_fd_sc_hd__dfrtp_1
xi0 q0 0 0 vlog vlog d0 sky130_fd_sc_hd__inv_1
xd1 q0 d1 rst_n 0 0 vlog vlog q1 sky130_fd_sc_hd__dfrtp_1
xi1 q1 0 0 vlog vlog d1 sky130_fd_sc_hd__inv_1
xd2 q1 d2 rst_n 0 0 vlog vlog q2 sky130_fd_sc_hd__dfrtp_1
xi2 q2 0 0 vlog vlog d2 sky130_fd_sc_hd__inv_1
xd3 q2 d3 rst_n 0 0 vlog vlog q3 sky130_fd_sc_hd__dfrtp_1
xi3 q3 0 0 vlog vlog d3 sky130_fd_sc_hd__inv_1

* Leakage of the rest of the logic's 415 cells. At ff_hot (70 C, 1.6 V) a dfrtp_1 leaks
* 0.55 nA and a small gate 0.05 nA, so 48 idle flops and 350 gates take about 44 nA. Copies
* multiplied by m lose their m inside the cell library, so we use the cells' own devices, off,
* at the widths that leak the same: 1100 um of nfet_01v8 (26 nA) and 200 um of pfet_01v8_hvt
* (18 nA), both at L=0.15. At tt this gives 1.7 nA against 1.8 nA for the cells.
xleakn vlog 0 0 0 sky130_fd_pr__nfet_01v8 W=1100 L=0.15 nf=110 ad=159.5 as=162.4 pd=1131.9
+ ps=1152.5 nrd=0.00026 nrs=0.00026 sa=0 sb=0 sd=0
xleakp 0 vlog vlog vlog sky130_fd_pr__pfet_01v8_hvt W=200 L=0.15 nf=20 ad=29 as=31.9 pd=205.8
+ ps=226.4 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0

* codes_valid into a logic input
xbvalid codes_valid 0 0 vlog vlog valid_log sky130_fd_sc_hd__buf_1

xhdr vaux_hdr vlog 0 main_en cal_go done_log ready_log req_log dim_log div_log sel_log half_log
+ load_log rst_n codes_valid cal_req cal_done ready force_dim div_en cal_sel half load cal_header

* next stages: macro pins, the rail detectors, divider switches, the bank's inputs and the
* sixteen code latches
ccalreq cal_req 0 50f
ccaldone cal_done 0 50f
cready ready 0 20f
cdim force_dim 0 10f
cdiv div_en 0 20f
csel cal_sel 0 20f
chalf half 0 20f
cload load 0 50f

* The latch nodes hold a few fC, under the default charge tolerance, so the step control
* would not see a latch flip. With chgtol=1e-16 the results no longer move with the step.
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16
.save v(vaux) v(vaux_hdr) v(vlog) v(main_en) v(cal_go) v(rst_n) v(codes_valid) v(cal_req)
+ v(cal_done) v(ready) v(force_dim) v(div_en) v(cal_sel) v(half) v(load) v(xhdr.on_b) i(vmhdr)
.control
set num_threads=1
tran 20n 3.2m 0 2u

* drop while the logic runs: reset released and the header gate held low
let running = (v(rst_n) gt 0.7) * (v(xhdr.on_b) lt 0.3)
let vlog_drop_mv = 1e3 * vecmax((v(vaux_hdr) - v(vlog)) * running)
meas tran vaux_before find v(vaux_hdr) at=0.19m
meas tran vaux_low min v(vaux_hdr) from=0.19m to=0.4m
let vaux_dip_mv = 1e3 * (vaux_before - vaux_low)

* draw with the logic off, after done and after the brown-out, clear of the CAL_GO edge
meas tran leak_done avg i(vmhdr) from=1.6m to=1.95m
meas tran leak_main avg i(vmhdr) from=2.9m to=3.2m
let off_leak_na = 1e9 * leak_done
if leak_main > leak_done
  let off_leak_na = 1e9 * leak_main
end

* reset releases, counted as rising crossings of 0.7 V
let tlen = length(time)
let high = v(rst_n) gt 0.7
let later = high[1,tlen-1]
let earlier = high[0,tlen-2]
let rst_releases = mean(later gt earlier) * (tlen - 1)
let early = time le 0.19m
let vlog_early_mv = 1e3 * vecmax(v(vlog) * early)
meas tran t_main when v(main_en)=0.7 rise=1
meas tran t_rst1 when v(rst_n)=0.7 rise=1
meas tran t_rst2 when v(rst_n)=0.7 rise=2
meas tran vlog_rst1 find v(vlog) at=t_rst1
meas tran vaux_rst1 find v(vaux_hdr) at=t_rst1
meas tran vlog_rst2 find v(vlog) at=t_rst2
meas tran vaux_rst2 find v(vaux_hdr) at=t_rst2
let rst_delay_us = 1e6 * (t_rst1 - t_main)
let rst_gap_mv = 1e3 * (vaux_rst1 - vlog_rst1)
if vaux_rst2 - vlog_rst2 > vaux_rst1 - vlog_rst1
  let rst_gap_mv = 1e3 * (vaux_rst2 - vlog_rst2)
end

* latch states while off, in the second search and after the brown-out
meas tran done_off find v(cal_done) at=1.9m
meas tran done_again find v(cal_done) at=2.6m
meas tran done_main find v(cal_done) at=3.15m
meas tran valid_off find v(codes_valid) at=1.9m
meas tran valid_again find v(codes_valid) at=2.6m
meas tran valid_main find v(codes_valid) at=3.15m
meas tran vlog_off find v(vlog) at=1.9m
meas tran vlog_again find v(vlog) at=2.6m
let cal_done_held = done_off gt 0.7
let cal_done_search = done_again gt 0.7
let cal_done_brownout = done_main gt 0.7
let codes_valid_held = valid_off gt 0.7
let codes_valid_search = valid_again gt 0.7
let codes_valid_brownout = valid_main gt 0.7
let header_off_done = vlog_off lt 0.1
let header_on_go = vlog_again gt 1.0

* isolated outputs: passed while the logic runs, low while it is off
meas tran dim_on find v(force_dim) at=1.0m
meas tran div_on find v(div_en) at=1.0m
meas tran sel_on find v(cal_sel) at=1.0m
meas tran half_on find v(half) at=1.0m
meas tran load_on find v(load) at=1.0m
meas tran req_on find v(cal_req) at=1.0m
let outputs_passed = (dim_on gt 0.7) + (div_on gt 0.7) + (sel_on gt 0.7) + (half_on gt 0.7)
+ + (load_on gt 0.7) + (req_on gt 0.7)
let off = ((time ge 1.22m) * (time le 1.95m)) + (time ge 2.82m)
let isolated = v(force_dim) + v(div_en) + v(cal_sel) + v(half) + v(load) + v(cal_req)
let outputs_off_mv = 1e3 * vecmax(isolated * off)
meas tran ready_low find v(ready) at=0.8m
meas tran ready_high find v(ready) at=1.0m
meas tran ready_off find v(ready) at=1.9m
meas tran ready_main find v(ready) at=3.15m
let ready_follows = (ready_low lt 0.3) * (ready_high gt 0.7)
let ready_held_off = ready_off gt 0.7
let ready_brownout = ready_main gt 0.7

echo "vlog_drop_mv = $&vlog_drop_mv"
echo "off_leak_na = $&off_leak_na"
echo "vaux_dip_mv = $&vaux_dip_mv"
echo "vlog_early_mv = $&vlog_early_mv"
echo "rst_releases = $&rst_releases"
echo "rst_delay_us = $&rst_delay_us"
echo "rst_gap_mv = $&rst_gap_mv"
echo "cal_done_held = $&cal_done_held"
echo "cal_done_search = $&cal_done_search"
echo "cal_done_brownout = $&cal_done_brownout"
echo "codes_valid_held = $&codes_valid_held"
echo "codes_valid_search = $&codes_valid_search"
echo "codes_valid_brownout = $&codes_valid_brownout"
echo "header_off_done = $&header_off_done"
echo "header_on_go = $&header_on_go"
echo "outputs_passed = $&outputs_passed"
echo "outputs_off_mv = $&outputs_off_mv"
echo "ready_follows = $&ready_follows"
echo "ready_held_off = $&ready_held_off"
echo "ready_brownout = $&ready_brownout"
.endc
.end
