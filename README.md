# HIPLUX

HIPLUX is a solar-harvesting power-management macro in SKY130. It lifts an on-die
photodiode at 0.2 to 0.5 V into a 1.2 V reservoir, starts cold from the photodiode alone,
and tracks the maximum-power point open loop in two dimensions: four trimmed subthreshold
level detectors on VPD pick the main charge pump's gain and capacitance per stage, and a
current reference biased by VPD sets its clock.

```
               +---------------- always on (VAUX, VPD) -----------------+
  VPD --+----->| detector_bank  LD250 LD310 LD370 LD420, 4-bit trims     |--WR[3:0]--+
   |    |      | iref_tune      VPD-biased reference, VBN_AUX, VBN_MAIN  |           |
   |    |      | vlvh_detector  VL/VH, dim or bright, brown-out ABOVE_MIN|--levels-+ |
   |    |      +---------------------------------------------------------+         | |
   |    +--> osc_aux (runs on VPD, STOP) --> aux_pump (lvt in deep n-well) --> VAUX, 100 pF
   |    |                                                                          | |
   |    +--> main_pump (Dickson, TG switches, 4x to 7x) <-- osc_main (on VAUX) <-- control
   |               |                                                 region decode, latches,
   |               +--> VOUT (reservoir)                             BRIGHT, VMAX selector
  VHOST --> cal_divider (res_high_po, switched) --> taps --> detector_bank
  CIN 1 nF on VPD
```

In normal operation the aux pump holds VAUX between VL and VH (1.1/1.3 V in dim light,
1.4/1.6 V in bright light). The main pump runs from the first VH crossing on, and stops only
if VAUX falls under the brown-out level of vlvh_detector (0.94 V at tt). The region decode
sets the gain, the capacitance per stage and the main oscillator's timing capacitor, and
VBN_MAIN tunes the clock inside a region.

The reference is one nfet_01v8_lvt diode fed from VPD, so both clocks rise steeply with VPD.
Its current at a fixed VPD still moves about 40-fold from ss_cold to ff_hot, so osc_aux also
stops in bursts while VPD is under a trip near the photodiode's maximum-power point (about
0.26 V), set by the nfet_01v8 to nfet_01v8_lvt threshold difference in the VPD domain. The
detector bank holds its outputs low until the main enable (its READY input), and the aux
pump's output switch is off while STOP is high.

## Detector bank

Each of the four detectors compares an nfet_01v8 stack on its input (an input device over a
diode of the same size) with an nfet_01v8_lvt reference held at zero gate-source voltage. A
pfet_01v8 mirror copies the reference current onto the comparison node x, and the detector
trips where the stack carries as much. The trigger is therefore set by the threshold
difference between the two device flavours and by the stack's size against the reference,
and only the stack differs from one detector to the next:

| Detector | Trigger | Input and diode |
|---|---|---|
| LD250 | 0.25 V | 7 fingers of 11.4/1 each |
| LD310 | 0.31 V | 4 fingers of 10/1 each |
| LD370 | 0.37 V | 2 fingers of 10.1/1 each |
| LD420 | 0.42 V | 1 finger of 10.8/1 each |

The reference is built from lvt units of 8/0.5 (15 fixed, 2 for bit 0, 8 for bit 2, 1 for the
half LSB), and both branches have a cascode of four lvt fingers of 16/0.5 with its gate on the
input, so the trigger does not move with VAUX. The mirror is built from pfet_01v8 units of 2/4:
13 on its input side plus 3 while bit 1 is clear, 10 on its output side plus 12 while bit 3 is
set. The 4-bit trim thus scales currents by factors whose logarithms are close to binary
weighted, each bit on its own devices; these leg counts keep every step within about a third of
the mean step on the schematic (run by hand on the sizes of f405284), where the first counts (18, 2 and 10 on the reference, 12 and 3
on the input side, 8 and 10 on the output side) left the steps 5 to 6 and 13 to 14 about 60%
over it (doc/failures/detector-trim-margin.md). A half-LSB reference leg is off only during
the search. A narrow extra input device, switched in while WR is high, gives a
few mV of hysteresis in operation (most for LD420, whose stack is the narrowest). The outputs pass a starved stage and two inverters. While READY is low, x is held
at VAUX and the starved stage's output is pulled low, so every WR output is low. READY is the
main enable in the core, and the trim search strobes it low before each decision.

Every device is built from unit fingers, written in the schematic as the finger with m, because
the kit models a device with nf fingers differently from the separate fingers that the
extraction finds. The leaves detector_bank, detector_channel and code_latch are drawn by
`xschem/draw/gen.py` from the sizes in `xschem/draw/sizes.spice`, and `layout/detector_bank.tcl`
draws the bank in Magic: interdigitated rows for the mirror and for the reference legs, dummies
at the row ends, guard rings, and every net on its own straight track. Every bench that uses the
bank runs on its extraction (capacitance only).

![Detector bank layout](layout/detector_bank.png)

## Results

All figures here are from the sign-off run of 32ff4db: `.ci/run` in a fresh clone with
../shared beside it and an empty HOME, eight cores, 62.4 minutes and 355.8 CPU minutes of user
time (`time .ci/run`), over the budget of 60 minutes and 200 CPU minutes (ci_time on the
pending list). doc/datasheet.md holds every row at every corner from the same run. Every bench ran on the
extracted detector bank (capacitance only); the other blocks are schematics, so the sign-off
tool marks those rows "on the schematic". `signoff run
signoff/hiplux.toml` ended SIGNOFF OPEN, every row that failed being on the pending list, and
`signoff run signoff/detector_bank.toml` ended SIGNOFF PASS. Rows marked (own) are the project's
own; the others are the specification's. A full run leaves every figure in
build/signoff/hiplux/spec/table.md.

| Row (figure) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Efficiency at 1 uW, one whole aux cycle (efficiency.eff_pct) | at least 35% at tt, 25% at each corner | 60.5% | 35.5% | 36.1% |
| Mean VPD and maximum-power point (efficiency) | printed | 0.392, 0.395 V | 0.475, 0.465 V | 0.324, 0.290 V |
| Tracking error (efficiency.track_mv) | within 30 mV (own) | -2 mV | +11 mV | +34 mV |
| VPD ripple (efficiency.vpd_ripple_mv) | at most 40 mV (own) | 83 mV | 103 mV | 79 mV |
| Region read and region of mean VPD (efficiency.region_error) | equal (own) | 5 and 4 | 4 and 5 | 3 and 3 |
| Cold start, 100 nW, open circuit 0.35 V (coldstart.t_vh_ms) | at most 30 ms | 5.33 ms | 11.60 ms | no VH in 30 ms (VAUX 1.07 V) |
| Cold start, 100 nW, open circuit 0.30 V | printed | 6.40 ms | no VH in 30 ms (VAUX 1.30 V) | no VH in 30 ms (VAUX 0.80 V) |
| Cold start, 20 nW, open circuit 0.35 V | stretch, 30 ms | 28.96 ms | no VH in 30 ms (VAUX 1.32 V) | no VH in 30 ms (VAUX 0.52 V) |
| Aux-only cold start, VH time and tracking (auxstart.track_mv) | tracking within 30 mV (own) | VH at 5.33 ms, -0 mV | VH at 11.61 ms, +48 mV | no VH in 30 ms, -6 mV |
| LD250 error after trim, worst of 16 (trim.err250_mv) | within 10 mV | -6.1 mV | -3.1 mV | -5.9 mV |
| LD310 error after trim, worst of 16 (trim.err310_mv) | within 10 mV | -5.3 mV | -5.1 mV | +6.0 mV |
| LD370 error after trim, worst of 16 (trim.err370_mv) | within 10 mV | +4.1 mV | -7.1 mV | +5.8 mV |
| LD420 error after trim, worst of 16 (trim.err420_mv) | within 10 mV | -6.4 mV | -7.7 mV | -6.2 mV |
| Largest untrimmed error, worst of 16 (trim.untrimmed_mv) | printed | 11 mV | 49 mV | 78 mV |
| Always-on draw, VAUX 1.3 V, VPD 0.42 V, main enable on (alwayson.p_nw) | at most 10 nW at tt | 8.43 nW | not run | 60.53 nW |
| Standby with control and latches (alwayson.standby_nw) | at most 13 nW at ff_hot (own) | 8.44 nW | not run | 62.80 nW |
| Highest VAUX at 10 uW (auxmax.vaux_max_v) | at most 1.95 V | 1.78 V | 1.88 V | 1.67 V |
| Main-enable clears in dim cycles and in a brown-out (latch) | 0 and at least 1 (own) | 0 and 1 | 0 and 1 | 0 and 1 |
| Brown-out level under the dim VL, falling (vlvh_levels.min_margin_v) | at least 0.1 V (own) | 0.160 V | 0.140 V | 0.220 V |
| WR2 edges and main-enable clears on the light ramp (ramp) | exactly 1 and 0 (own) | 0 and 0 | 0 and 0 | 0 and 0 |
| Bench photodiode against the kit device (photodiode.error_pct) | at most 1% (own) | 0.05% | 0.12% | 0.07% |
| Model, lowest efficiency from 50 nW to 10 uW (model.eff_min_pct) | at least 10% | 50.4% (50 nW) | 53.9% (10 uW) | 0% (50 nW) |
| Model efficiency at 1 uW (model.eff_1u_pct) | at least 25% (own) | 64.7% | 58.5% | 39.5% |
| Calibration bench failures and unknown outputs after reset (logic) | 0 and 0 | 0 and 0 | not run | not run |
| Flow: setup slack, hold slack, routing violations (flow) | at least 0, at least 0, 0 | 784.6 ns, 0.388 ns, 0 | not run | not run |
| Codes of the co-simulated logic against the trim search (cosim.code_error_lsb) | at most 1 (own) | 1 | not run | not run |
| Calibration clock, lowest and highest frequency over VLOG 1.1 to 1.6 V (cal_clock) | 500 to 2560 Hz (own) | 1056 to 1092 Hz | 673 to 705 Hz | 1846 to 1886 Hz |
| Calibration header, VAUX draw with the logic off and VLOG drop (cal_header) | at most 1 nA and 50 mV (own) | 0.003 nA, 36 mV | 0.001 nA, 24 mV | 0.044 nA, 46 mV |

The agreement of the model with the transistors at 1 uW is not part of the sign-off, because
its transistor run repeats the efficiency bench's (`make -j3 agreement`, outside CI). In
one-bench runs on the working tree before 8ae9a3c it gave +6.8% at tt, +64.8% at ss_cold and
+9.4% at ff_hot against 15%. In the co-simulation the logic stored codes 7, 7, 8 and 7 against
the trim search's 7, 8, 8 and 8 and raised done at 194 ms. It runs with 40 settling cycles a
step instead of 512 to keep the run near 12 CPU minutes, so LD310 and LD420, about 0.6 mV from
a trial trigger, had not decided and read low.

The search picked codes 7, 8, 8 and 8 (LD250 to LD420) at tt, 12, 13, 14 and 14 at ss_cold and
3, 2, 2 and 0 at ff_hot in the efficiency runs. Trim errors and the untrimmed error are the worst
of 16 mismatch samples at each corner. Rows not yet met, and every part of the specification
not built yet, are listed with their figure or reason in `signoff/pending`, which CI prints.

The drawn bank alone, from the trim bench of signoff/detector_bank.toml in the same run
(extracted, nominal sample, bench dividers in place of cal_divider; the step spread is read from
the steps 0 to 1, 7 to 8 and 14 to 15):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Worst trimmed error (trim.err_worst_mv), limit 10 mV | +3.9 mV | +2.2 mV | -5.0 mV |
| Untrimmed error at mid-scale (trim.untrimmed_mv) | 5.4 mV | 46.4 mV | 71.6 mV |
| Mean trim step (trim.lsb_mv) | 8.41 mV | 7.59 mV | 9.67 mV |
| Largest deviation of the steps 0 to 1, 7 to 8 and 14 to 15 from the mean (trim.step_spread_pct) | 21% | 21% | 22% |
| Decision at 5 mV of overdrive after the strobe (trim.decision_ms) | 16.0 ms | 128.5 ms | 1.3 ms |

The drawn bank passes DRC in KLayout and Magic with zero errors and LVS (261 devices), measures
48,137 um2, and its planted layout fault is caught by LVS. After one trim at 27 C, trim_drift
finds the triggers up to 22.3 mV low at 0 C and 46.7 mV high at 70 C at tt (row trigger_drift,
missed and on the pending list).

## Running it

The machine needs ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenVAF,
Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under
`$PDK_ROOT`, Python 3 and the `signoff` command, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from
`signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

```
make efficiency     # the harvester at typical: trim search, then 1 uW into 1.2 V
make check          # unit tests, the layout, then signoff run on both configurations (what .ci/run calls)
```

`make logic` runs the calibration logic's Icarus benches and `make logic-flow` the stock
OpenROAD flow on it, outside the sign-off.

Both install the Python packages in `requirements.txt` first. `.ci/run` installs what is
missing, builds every netlist from source and runs `make check`.

## Benches

The sign-off runs every bench at tt, ss_cold and ff_hot (the trim bench over 16 mismatch
samples each, the cold start at three points of light). Every deck and command bench runs at
one gmin, 1e-15 S, from the sign-off configuration, and reads its crossings at absolute levels
(logic at 0.7 V, a rail at its detector's level). The minutes are those of one run in the
sign-off run named under Results.

| Bench | Kind | What it runs | Runs | CPU minutes each |
|---|---|---|---|---|
| efficiency | command | photodiode sizing, trim search, then the harvester at 1 uW from 0 V over one whole aux cycle at least 1 ms after the main enable | 3 | 11.7 to 25.6 |
| coldstart | command | photodiode sized by open-circuit voltage, dim VL by DC sweep, harvester from 0 V until ABOVE_VH with VAUX at the dim VL, or 30 ms | 9 | 2.3 to 18.8 |
| auxstart | command | aux converter with the always-on blocks and control as load, from 0 V until VH or 30 ms | 3 | 1.6 to 10.7 |
| auxmax | command | harvester at 10 uW through the first VH crossing and the first bright aux cycle | 3 | 2.8 to 18.6 |
| trim | command | SAR search on detector_bank and cal_divider with a READY strobe before each decision, then each trigger bisected over strobed readings; in signoff/detector_bank.toml the bank alone on bench dividers, with the triggers at codes 0, 1, 7, 8, 14 and 15 and the decision time | 48 and 3 | 1.6 to 2.6 (48); 17.0 to 18.0 (3) |
| trim_drift | command | SAR search at 27 C, then each trigger with those codes at 27, 0 and 70 C, VAUX 1.3 V, tt only | 1 | 3.6 |
| alwayson | deck | always-on blocks and control at VAUX 1.3 V, VPD 0.42 V, then a VPD sweep | 2 | 0.3 |
| latch | deck + post | control and vlvh_detector through two dim aux cycles and a brown-out | 3 | 0.1 |
| vlvh_levels | deck + post | DC sweeps of vlvh_detector up and down, dim then bright | 3 | 0.4 |
| ramp | deck + post | detectors, rail detectors and control on a 3 mV/ms VPD fall through LD370 | 3 | 0.5 to 0.6 |
| photodiode | deck | DC sweep of the bench photodiode against the kit device | 3 | under 0.1 |
| model | command | block runs of the reference, aux converter, main clock and pump per region, standby and photodiode junction, then the averaged model from 2 nW to 10 uW | 3 | 4.1 to 5.1 |
| cosim | command | trim search as reference, then cal_logic in Icarus through d_cosim on the extracted bank, cal_divider, cal_clock and vlvh_detector until done, tt | 1 | 11.8 |
| cal_clock | deck | calibration clock at VLOG 1.1, 1.3 and 1.6 V into a standard-cell input | 3 | 0.4 to 0.8 |
| cal_header | deck | header through power-up, a search, done, a second CAL_GO and a brown-out | 3 | 0.3 to 0.4 |
| logic | command | the calibration logic's Icarus bench and reset test, no corners | 1 | under 0.1 |
| flow | command | the stock OpenROAD flow on cal_logic, sky130hd, two threads, no corners | 1 | 1.9 (wall) |
| agreement | command, outside CI | the model bench's extraction and the efficiency bench's run at 1 uW | 3 | 13.0 to 33.2 (one-bench runs) |

Each run is one ngspice thread, and its minutes are read as the time from its start to its
end in the sign-off run of 3700226 (model, cosim, cal_clock and cal_header: the sign-off run of
1ff5843), so on a loaded machine they are about its CPU minutes. The two configurations run side
by side; the whole `.ci/run` of 32ff4db took 62.4 minutes on eight cores and 355.8 CPU minutes.
In that run the longest single runs were the efficiency run at ss_cold (about 32 minutes) and
the aux-rail run at ss_cold (about 22 minutes, both read from the times of their run folders'
files), which the tool started only after the trim runs; in the less loaded run of 3700226
they took 25.6 and 18.6 minutes.

The trim bench also prints the worst trimmed error with its sign (err_worst_mv). In the drawn
bank's own configuration, signoff/detector_bank.toml, it runs on the extracted bank alone, with
plain bench dividers in place of cal_divider, and with `--steps` it also prints the largest mean
trim step of the four detectors (lsb_mv), the largest deviation of a single step from its
detector's mean (step_spread_pct, from the steps 0 to 1, 7 to 8 and 14 to 15) and the slowest
search decision at 5 mV of overdrive (decision_ms). The sampled runs leave these out.

Each search decision starts with READY held low for 1 ms, which sets every detector's output
low, and is read 1 s after READY rises. Each trigger is bisected over readings taken the same
way, each from its own strobe, to 0.1 mV. DC operating points are not used: at ss_cold one that
needs gmin or source stepping can land on a second solution that the circuit in time never
reaches, and a bisection over them agreed with itself 4 mV off
(doc/failures/detector-dc-second-solution.md). A detector that has not decided 1 s after its
strobe reads low, which can put a trigger up to about 1 mV high at ss, 0 C. The locked limits
describe the trigger as found by a DC sweep; this bench departs from that. Where DC points do
agree, the two readings match: on the extracted nominal bank at tt, LD250 at code 7 reads 246.25 mV both
ways, and LD420 at code 8 reads 423.99 mV by DC bisection and 423.95 mV strobed (DC by hand on
21977ef, strobed in the sign-off run of 3700226). At ss_cold, in mismatch sample 1 of the extracted
bank with the earlier leg counts (by hand, on the working tree before f405284), LD420 at code 13 read
411.57 mV by a DC bisection over the wide span and 411.88 mV strobed.

The trim_drift bench searches once at 27 C and then measures the triggers with those codes at
27, 0 and 70 C in the same ngspice process, VAUX at 1.3 V. The temperature is changed with
`option temp`, and the run fails unless ngspice reports the new temperature and some trigger
moves by more than 0.25 mV between 0 and 70 C. Its figure drift_err_mv is the error of largest
magnitude over both temperatures, with its sign.

benches/vlvh.sp is a block bench of the rail detectors alone, run by hand; its 0.5 mV/us
sweep outruns the detectors, so it reads their delay rather than their levels.

## Crossing runs

The specification's ranges are crossed outside CI by `make crossing` (`make -j4`), which runs
crossing/hiplux.toml: the CI corners plus ss_cold with low passives (ss_cold_rc_low), ff_hot
with high passives (ff_hot_rc_high), and ff_hot with the aux rail at 1.1 V (ff_hot_low_aux).
`crossing-blocks` runs each block's shortest bench there, and `crossing-harvester` runs the
harvester at 1 uW with the photodiode's maximum-power point at 0.2 V and at 0.5 V at each CI
corner. `crossing-inside` (`make -j3`) runs it with the maximum-power point at 0.28 V and at
0.35 V, inside the range, against rows of the project's own in crossing/hiplux.toml (25% at
every corner, 35% at tt). Logs land in build/crossing/.

`make -j2 crossing-blocks` was run on commit 0e4b5a3 (schematic; the trim bench at the nominal
sample only). The block results:

| Bench, figure | ss_cold_rc_low | ff_hot_rc_high | ff_hot_low_aux |
|---|---|---|---|
| photodiode, I-V error against the kit device | 0.12% | 0.07% | 0.07% |
| alwayson, p_nw and standby_nw, reference's main branch off | 1.14 and 1.14 nW | 48.4 and 50.7 nW (missed) | 48.4 and 50.7 nW (missed) |
| latch, dim and brown-out clears | 0 and 1 | 0 and 1 | 0 and 1 |
| vlvh_levels, brown-out margin under the dim VL | 0.140 V | 0.220 V | 0.220 V |
| ramp, WR2 edges and main-enable clears | 0 and 0 (missed) | 0 and 0 (missed) | 0 and 0 (missed) |
| auxstart, VH time and tracking | 9.62 ms, +48.3 mV (missed) | no VH within 30 ms (missed) | no VH within 30 ms, VAUX 1.07 V (missed) |
| trim, worst trimmed and untrimmed error | 3.5 and 36.9 mV | 1.6 and 66.2 mV | 1.6 and 66.1 mV |

`make -j3 crossing-harvester` was run on the working tree of 27d293c (schematic with the
extracted bank). The harvester at 1 uW, with the photodiode sized for its maximum-power point
at 0.2 V and at 0.5 V (efficiency bench, from 0 V):

| Corner | Maximum-power point 0.2 V | Maximum-power point 0.5 V |
|---|---|---|
| tt | no figure: the main enable sets at 9.4 ms, then VAUX stays under VH with one aux restart in 25 ms; mean VPD 0.258 V | 49.4%, mean VPD 0.386 V (-114 mV), region read 5 against 4 |
| ss_cold | no figure: VPD sits at 0.256 V, under the aux clock's burst-stop release, and VAUX stays at 0.27 V | 31.8%, mean VPD 0.478 V (-22 mV), region read 4 against 5 |
| ff_hot | no figure: VAUX reaches only 0.71 V in 25 ms | 28.5%, mean VPD 0.312 V (-188 mV) |

The six crossing-inside cases were run on the working tree of 27d293c, one `signoff sim` a
corner and point (schematic with the extracted bank):

| Corner | Maximum-power point 0.28 V | Maximum-power point 0.35 V |
|---|---|---|
| tt | -3.6%, mean VPD 0.340 V (+60 mV), region read 4 against 3 | 50.4%, mean VPD 0.388 V (+37 mV) |
| ss_cold | no figure: one aux restart in 25 ms, so no whole aux cycle | 9.8%, mean VPD 0.413 V (+63 mV) |
| ff_hot | 32.3%, mean VPD 0.321 V (+40 mV) | 42.8%, mean VPD 0.330 V (-21 mV) |

At 1 uW the harvester therefore fails the efficiency row with the maximum-power point at 0.2 V
at every corner, at 0.28 V at tt and ss_cold, and at 0.35 V at ss_cold. With it at 0.5 V the
row is met, although the main clock loads the photodiode far under its maximum-power point at
tt and ff_hot. The main clock follows VPD alone, so a photodiode whose maximum-power point lies
under the bench photodiode's is left near open circuit, and the WR2 and WR3 pumps cannot take 1
uW in the dim window (doc/failures/efficiency-photodiode-area.md). These stand on the pending
list (crossing_runs and efficiency_inside). The block misses are the same as at the CI corners
(ramp, aux-only tracking at ss_cold, the ff_hot cold start, always-on draw and standby) and
stand there too.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | one schematic per leaf block; the detector bank's leaves and cal_divider are drawn by `xschem/draw/gen.py` from `xschem/draw/sizes.spice` (`make schematics`) |
| `layout/` | the Magic script that draws the detector bank (`make layout`), and its picture (`make picture`) |
| `spice/hiplux_core.spice` | the core above the leaves, with CIN, the VAUX reservoir and wire loads |
| `rtl/` | the calibration logic in SystemVerilog, and its wrapper for d_cosim |
| `flow/cal_logic/` | the stock OpenROAD flow's configuration, constraints and report script for the logic |
| `model/` | the averaged Verilog-A model, one module a block (`make models`) |
| `benches/` | ngspice decks and the command benches, and the bench photodiode |
| `hiplux/` | measurement code of the command benches |
| `tests/` | unit tests of the measurement code, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossing/` | the configuration of the crossing runs, outside CI |
| `doc/` | the datasheet, the design review and the notes on design failures |
