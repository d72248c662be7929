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
least 0.2 s at 2.56 kHz against the detectors' slowest decision of 0.13 s at ss, 0 C. The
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
corners with a 5% derate and a 1 us clock.

## Calibration clock and header

The calibration clock (cal_clock) runs from the logic's supply VLOG alone. A current of about
3 nA, set by a gate-source difference across a 17 MOhm high-resistance poly resistor, charges
a 6.3 pF MIM capacitor until an nfet comparator trips, and a latch then sends a 10 to 20 us
pulse that empties the capacitor. The frequency does not depend on VPD, moves by under 3.5%
from VLOG 1.1 to 1.6 V, and lies between about 0.67 kHz (ss_cold) and 1.9 kHz (ff_hot).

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
at tt (one-bench runs of the model bench on the working tree of a4e5313 and on a patched copy).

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

## Results

Every row at every corner, the worst over mismatch samples where a row has them. The view
says whether a figure comes from the model, from schematics, or with the detector bank
extracted. Rows that miss stand on the pending list with their best figure, and only a last
line of SIGNOFF PASS from the sign-off tool means signed off.

<!-- table: generated by hiplux/datasheet.py from the sign-off run's spec/values.csv -->
<!-- end of generated table -->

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
