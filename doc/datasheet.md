# HIPLUX datasheet

HIPLUX is a solar-harvesting power-management macro in SKY130 for an always-on domain. It
lifts an on-die photodiode at 0.2 to 0.5 V into a 1.2 V reservoir, starts cold from the
photodiode alone, and tracks the photodiode's maximum-power point open loop. Four trimmed
subthreshold level detectors on VPD choose the main charge pump's gain (4x to 7x) and its
capacitance per stage, and a current reference biased by VPD sets the main clock within each
region. A calibration logic trims the four detectors against taps of a divider on the host's
reference after the first start.

## Operation

From 0 V, the aux clock runs from VPD and the aux pump charges VAUX (100 pF). At the first
VH crossing (1.3 V in dim light) the main-enable latch sets and the main pump starts on
mid-scale trim codes. From then on the aux pump holds VAUX between VL and VH (1.1/1.3 V dim,
1.4/1.6 V bright), and the main pump runs until VAUX falls under the brown-out level of about
0.95 V.

The detectors split VPD into five regions. In each the control sets the gain, adds flying
capacitance on the first three stages (the later stages keep 75 pF), and picks the main
oscillator's timing capacitor, and VBN_MAIN then tunes the clock within the region:

| Region | VPD | Gain | Flying capacitance, stages 1 to 3 |
|---|---|---|---|
| WR1 | below 0.25 V | 7x | 75 pF |
| WR2 | 0.25 to 0.31 V | 6x | 100 pF |
| WR3 | 0.31 to 0.37 V | 5x | 125 pF |
| WR4 | 0.37 to 0.42 V | 4x | 150 pF |
| WR5 | above 0.42 V | 4x | 150 pF |

## Calibration

After the first VH crossing the logic header powers the calibration logic, which raises
CAL_REQ and waits for the host's CAL_GO. Without CAL_GO it never searches, so codes from a
host reference that is not yet up are never kept. On CAL_GO the logic forces the dim levels,
waits until VAUX is down at 1.3 V, enables the divider (taps at 0.50, 0.62, 0.74 and 0.84 of
VHOST), and runs four successive-approximation bits on all four detectors at once, with the
half-LSB leg on so that the result rounds. Each decision is a READY strobe followed by 512
cycles of the calibration clock, which has a fixed timing capacitor, so a step lasts at
least 0.2 s at 2.56 kHz against the detectors' slowest decision of 0.13 s at ss, 0 C
(trim bench of the drawn bank's own configuration, extracted, sign-off run of 3700226). The
logic then loads the codes, releases the divider, the inputs and the levels, raises CAL_DONE
and powers down. A later CAL_GO searches again, and a search that loses CAL_GO ends on
mid-scale codes.

| Logic port | Direction | Function |
|---|---|---|
| clk, rst_n | in | calibration clock, reset from the header |
| cal_go | in | host request, synchronised |
| above_vh | in | VAUX over VH, for the wait at the dim levels |
| codes_valid | in | codes in the bank's latches are from a finished search |
| wr[3:0] | in | detector outputs, read after each strobe |
| cal_req, done | out | to CAL_REQ and the CAL_DONE latch |
| force_dim, div_en, cal_sel, half | out | dim levels, divider, detector inputs on the taps, half-LSB leg |
| ready, load, trim[15:0] | out | READY strobe, code latch load, codes under trial |

The logic is 52 flip-flops with binary-coded states, because every flop leaks from VAUX while
it is powered. It passes the stock OpenROAD flow on sky130hd at the slow and fast Liberty
corners with a 5% derate and a 1 us clock (flow bench, sign-off run of 1ff5843).

## Calibration clock and header

The calibration clock (cal_clock) runs from the logic's supply VLOG alone. A current of about
3 nA, set by a gate-source difference across a 17 MOhm high-resistance poly resistor, charges
a 6.3 pF MIM capacitor until an nfet comparator trips, and a latch then sends a 10 to 20 us
pulse that empties the capacitor. The frequency does not depend on VPD, moves by under 3.5%
from VLOG 1.1 to 1.6 V, and lies between 0.67 kHz (ss_cold) and 1.88 kHz (ff_hot) (cal_clock
bench, schematic, sign-off run of 1ff5843).

The header (cal_header) switches VLOG from VAUX with a pfet from the main enable until the
logic reports done, and again at each rising CAL_GO. While the logic is off, VLOG is clamped
to 0 V and the logic is held in reset. Latches on VAUX keep CAL_DONE and a codes-valid flag
through the power-down (the flag clears only in a brown-out), and every logic output passes
an isolation gate into the VAUX domain, so nothing floats while VLOG is off. READY to the
detector bank is MAIN_EN and (ready or not logic on).

| Header pin | Domain | Function |
|---|---|---|
| VLOG | switched | supply of the calibration logic and its clock |
| MAIN_EN, CAL_GO | VAUX, host | main enable; start or restart of the calibration (rising edge) |
| RST_N, CODES_VALID | VAUX | logic reset; codes in the bank are from a finished search |
| CAL_REQ, CAL_DONE | VAUX | macro pins |
| READY, FORCE_DIM, DIV_EN, CAL_SEL, HALF, LOAD | VAUX | isolated logic outputs |

## Averaged model

The model in model/ has one Verilog-A module a block and no event or timer, so it solves the
macro as a DC operating point at each available power. The photodiode is a photocurrent
beside one junction, whose saturation current and emission coefficient are fitted at the
corner. In region r the main pump is a switched-capacitor converter with output current
(G VPD - VOUT)/R, where

R = kr (3/C_fly + (G - 4)/75 pF) / f,

so a gain of G has three stages with the region's capacitance C_fly and the rest at 75 pF.
It draws G times that current from VPD, plus the bottom-plate charge cbp VPD f, and its gate
drive takes qdrv f from VAUX. The main clock is f = I_ref exp((VPD - 0.3 V)/v_slope)/(C_T
swing), with C_T the region's timing capacitor. The region weights come from the four
detectors, each a smooth step at its trigger. The aux converter delivers into VAUX, and draws
from VPD, currents that are exponential in VPD between four points, stop under the aux
clock's halt level, and are scaled by the duty that holds VAUX in the middle of its dim or
bright window. The always-on blocks draw a constant current.

Every parameter (kr, cbp, qdrv, swing and f per region, the aux currents and halt level, the
standby draw and the junction) comes from block simulations of the transistor netlists that
the model bench runs at the same corner before it sweeps the power, so a change to a block
moves the model. The planted fault aux_flying_cap_unit, which draws the aux pump's flying
capacitors a hundred times too small, takes the model's efficiency at 1 uW from 64.7% to 0%
at tt (model, block runs on the schematics with the extracted bank; one-bench runs of the model
bench on the working tree of a4e5313 and on a patched copy, and the faults check of the sign-off
run of 1ff5843).

## Pins

| Pin | Function |
|---|---|
| VPD | photodiode anode, with 1 nF on the die |
| VOUT | reservoir, 1.1 to 1.3 V |
| VAUX | aux rail, 100 pF on the die; not for loads of the host |
| VHOST | host reference, 0.5 V with up to 10 kOhm source resistance |
| VSS | ground |
| WR[3:0] | detector outputs (region), VAUX logic levels |
| CAL_REQ, CAL_GO, CAL_DONE | calibration handshake, VAUX logic levels |

The transistor core, hiplux_core, still takes the sixteen trim bits and the search controls
(CAL, CAL_SEL, HALF, LOAD, DIV_EN) as pins. The calibration logic drives them in the
co-simulation, and the harvester benches set them from the trim search.

## Operating range

| Quantity | Range |
|---|---|
| Photodiode maximum-power point | 0.2 to 0.5 V (0.35 to 0.5 V for cold start) |
| Available power | 2 nW to 10 uW (model), 20 nW to 10 uW (transistors) |
| Reservoir | 1.1 to 1.3 V |
| Temperature | 0 to 70 C |
| Corners | tt (27 C), ss_cold (0 C), ff_hot (70 C) |

The range of the maximum-power point is not yet met at 1 uW. The harvester fails the efficiency
limit with the maximum-power point at 0.2 V at every corner, at 0.28 V at tt and ss_cold, and
at 0.35 V at ss_cold, because the main clock follows VPD alone and so suits a photodiode of the
bench photodiode's area (crossing runs in the README).

## Results

Every row at every corner, the worst over mismatch samples where a row has them. In the View
column, "model" is the averaged model, "schematic" means that at least one block of the run is
a schematic (the detector bank is extracted in every bench that uses it), "configured" is a
bench that builds what it runs itself (the RTL, the flow, the bench photodiode), and "from the
run log" is a row that the sign-off tool left out of its table because one of its runs gave
no value, read from the runs that did. Rows that miss stand on the pending list with their best figure, and only a last
line of SIGNOFF PASS from the sign-off tool means signed off.

<!-- table: generated by hiplux/datasheet.py from the sign-off run's spec/values.csv -->

From the sign-off run of 32ff4db (schematic and extracted views as the View column says; the model rows come from the averaged model).

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| Efficiency at 1 uW available into 1.2 V, calibrated codes, typical (efficiency_typ) | at least 35 % | 60.53 | not run | not run | schematic | met |
| Efficiency at 1 uW available into the corner's reservoir, that corner's calibrated codes (efficiency) | at least 25 % | 60.53 | 35.54 | 36.07 | schematic | met |
| Efficiency at 1 uW available into 1.2 V, typical (stretch) (efficiency_stretch) | at least 40 % (stretch) | 60.53 | not run | not run | schematic | stretch, met |
| Cold start, 100 nW available, photodiode open circuit at 0.35 V (cold_start) | at most 30 ms | 5.33 | 11.6 | no figure | from the run log | unmet, pending |
| Cold start, 100 nW available, photodiode open circuit at 0.30 V (printed) (cold_start_below) | at most 30 ms (stretch) | 6.397 | no figure | no figure | from the run log | stretch, not met |
| Cold start, 20 nW available, photodiode open circuit at 0.35 V (stretch) (cold_start_20n) | at most 30 ms (stretch) | 28.96 | no figure | no figure | from the run log | stretch, not met |
| 0.25 V trigger error after trim (trigger_250) | -10 to 10 mV | -6.134 | -3.075 | -5.876 | schematic | met |
| 0.31 V trigger error after trim (trigger_310) | -10 to 10 mV | -5.335 | -5.062 | 5.985 | schematic | met |
| 0.37 V trigger error after trim (trigger_370) | -10 to 10 mV | 4.146 | -7.068 | 5.75 | schematic | met |
| 0.42 V trigger error after trim (trigger_420) | -10 to 10 mV | -6.405 | -7.715 | -6.204 | schematic | met |
| Largest untrimmed trigger error of the four, nominal code (printed) (trigger_untrimmed) | at most 10 mV (stretch) | 10.7 | 49.43 | 78.1 | schematic | stretch, not met |
| Always-on draw, auxiliary rail at 1.3 V, photodiode at 0.42 V, typical (always_on) | at most 10 nW | 8.431 | not run | not run | schematic | met |
| Highest auxiliary rail with 10 uW available (aux_rail_max) | at most 1.95 V | 1.779 | 1.884 | 1.674 | schematic | met |
| Lowest model efficiency from 50 nW to 10 uW available (model_efficiency) | at least 10 % | 50.4 | 53.89 | 0 | model | unmet, pending |
| Model efficiency at 1 uW relative to the transistors at the same corner (model_agreement) | -15 to 15 % | no figure | no figure | no figure |  | unmet, pending |
| Failed checks of the calibration bench around the detector model (logic_bench) | at most 0 | 0 | not run | not run | configured | met |
| Outputs that are unknown after reset in Icarus (logic_reset) | at most 0 | 0 | not run | not run | configured | met |
| Worst setup slack, slow and fast Liberty corners, 5 percent derate (flow_setup_slack) | at least 0 ns | 784.6 | not run | not run | configured | met |
| Worst hold slack, slow and fast Liberty corners, 5 percent derate (flow_hold_slack) | at least 0 ns | 0.3882 | not run | not run | configured | met |
| Routing and DRC violations after the stock flow (flow_route_violations) | at most 0 | 0 | not run | not run | configured | met |
| Main-enable clears while VAUX cycles through the dim window (main_enable_dim) | at most 0 | 0 | 0 | 0 | schematic | met |
| Main-enable clears in a brown-out to 0.8 V (main_enable_brownout) | at least 1 | 1 | 1 | 1 | schematic | met |
| Brown-out level (ABOVE_MIN) under the dim VL, falling trips, DC (brownout_margin) | at least 0.1 V | 0.16 | 0.14 | 0.22 | schematic | met |
| Bench photodiode junction against the kit photodiode, I-V above 1 nA (photodiode_match) | at most 1 % | 0.05434 | 0.1171 | 0.07076 | configured | met |
| Points of the photodiode I-V comparison above 1 nA (photodiode_points) | at least 20 | 41 | 25 | 67 | configured | met |
| Main-enable clears on a slow light ramp through LD370 (ramp_latch_clears) | at most 0 | 0 | 0 | 0 | schematic | met |
| WR2 edges while VPD falls from above 0.38 V to below 0.36 V (ramp_region_changes) | exactly 1 | 0 | 0 | 0 | schematic | unmet, pending |
| Worst trigger error at 0 and 70 C after one trim at 27 C, tt (trigger_drift) | -10 to 10 mV | 46.67 | not run | not run | schematic | unmet, pending |
| Mean VPD minus the maximum-power point at 1 uW, over one aux cycle (tracking) | -30 to 30 mV | -2.406 | 10.57 | 34.09 | schematic | unmet, pending |
| VPD ripple at 1 uW, peak to peak, over one aux cycle (vpd_ripple) | at most 40 mV | 83.46 | 102.9 | 78.67 | schematic | unmet, pending |
| Region the WR outputs show for most of the window, minus the region of mean VPD (region_match) | exactly 0 | 1 | -1 | 0 | schematic | unmet, pending |
| Mean VPD minus the maximum-power point through an aux-only cold start (auxstart_tracking) | -30 to 30 mV | -0.2818 | 47.79 | -6.373 | from the run log | unmet, pending |
| Model efficiency at 1 uW available, as the transistor row at every corner (model_efficiency_1u) | at least 25 % | 64.65 | 58.5 | 39.46 | model | met |
| Calibration clock, highest frequency at VLOG 1.1, 1.3 and 1.6 V (cal_clock_max) | at most 2560 Hz | 1092 | 704.9 | 1884 | schematic | met |
| Calibration clock, lowest frequency at VLOG 1.1, 1.3 and 1.6 V (cal_clock_min) | at least 500 Hz | 1056 | 672.8 | 1845 | schematic | met |
| Calibration clock, supply current from VLOG, worst of 1.1, 1.3 and 1.6 V (cal_clock_current) | at most 40 nA | 10.64 | 7.914 | 27.24 | schematic | met |
| Calibration clock, CLK 10 to 90 percent edges into a standard-cell input (cal_clock_edges) | at most 5 ns | 1.351 | 1.949 | 1.202 | schematic | met |
| Codes stored by the co-simulated logic against the trim search, worst detector (cal_cosim_codes) | at most 1 | 1 | not run | not run | schematic | met |
| VAUX draw of the calibration header with the logic off, after CAL_DONE and after a brown-out (header_off_leak) | at most 1 nA | 0.002648 | 0.001003 | 0.04443 | schematic | met |
| Worst VLOG drop under VAUX while the calibration logic runs, 2.56 kHz clock (header_vlog_drop) | at most 50 mV | 36.44 | 24.32 | 45.6 | schematic | met |
| Standby draw of the always-on blocks, control and latches at 1.3 V, VPD 0.42 V (standby_hot) | at most 13 nW | not run | not run | 62.8 | schematic | unmet, pending |

<!-- end of generated table -->

The efficiency rows use the bench photodiode of 2e6 units, whose maximum-power point at 1 uW
lies at 0.395 V at tt, 0.465 V at ss_cold and 0.290 V at ff_hot.

## Curves

The plots are made by `make datasheet` (hiplux/datasheet.py) from the same sign-off run as the
table above, and are committed with it.

![Efficiency against available power](efficiency.png)

Efficiency against available power from the averaged model at each corner, with the
transistor harvester at 1 uW. The shaded span is where the model row applies.

![Cold start](coldstart.png)

Cold start from 0 V at tt at the three points of light of the cold-start bench, until VAUX
crosses VH.

![Trigger errors](trim.png)

Trigger errors of the four detectors over the mismatch run, at mid-scale codes and after the
search, extracted bank. The shaded band is the 10 mV limit.

![Detector bank layout](../layout/detector_bank.png)

The drawn detector bank.
