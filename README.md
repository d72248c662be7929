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
the mean step on the schematic, where the first counts (18, 2 and 10 on the reference, 12 and 3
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

The detector bank has been redesigned and drawn since the last complete sign-off run. A
sign-off run of e6ba49c (`.ci/run` in a fresh clone, eight cores, every bench on the extracted
bank) was still running after 78 minutes, past the 60-minute limit, and had not finished when
this was written. What it had printed by then, all on the extracted bank (each trigger row is
missed in one sample of 16 at its corner, and every other sample is within 10 mV):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Efficiency at 1 uW (efficiency.eff_pct), at least 35% at tt and 25% at each corner | 42.0% | -11.2% (missed) | 37.2% |
| Tracking error (efficiency.track_mv) and region read against the region of mean VPD | -7 mV | +57 mV, region 3 against 5 | +35 mV |
| Worst trimmed error over 16 samples, limit 10 mV | -10.8 mV (sample 4, LD370; missed) | -10.1 mV (sample 6; missed) | -8.6 mV |
| Largest untrimmed error over 16 samples (printed) | 15.2 mV | 53.6 mV | 77.0 mV |
| Always-on draw and standby (alwayson), bank share | 5.99 nW, 1.70 nA | not run | 34.1 and 36.4 nW, 3.95 nA |
| Cold start, 100 nW, open circuit 0.35 V (coldstart.t_vh_ms) | 5.29 ms | 11.55 ms | no VH, VAUX 1.19 V at 30 ms |
| WR2 edges on the light ramp (ramp.wr2_changes), exactly 1 (own) | 0 | 1 | 0 |

At ss_cold the harvester read region 3 with VPD near 0.52 V: after READY rises at the main
enable, the cold reference's few pA need milliseconds to carry LD370 and LD420 across, so the
short efficiency window runs on too high a gain. Both misses, and the trigger rows' cause, are
in doc/failures/detector-trim-margin.md; they are regressions of rows the old bank met and are
not on the pending list. The drawn bank passes DRC in KLayout and Magic and LVS, and measures
32,990 um2 (run by hand on e6ba49c).

Bank figures on the extracted layout, nominal sample, from the trim bench of
signoff/detector_bank.toml and trim_drift, run by hand on the working tree just before e6ba49c
(the strobe then held x only, and the hysteresis unit was 4/1):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Worst trimmed error (trim.err_worst_mv), limit 10 mV | -3.5 mV | the search then ran to code 15 (fixed in e6ba49c) | -4.5 mV |
| Untrimmed error at mid-scale (trim.untrimmed_mv) | 6.1 mV | 42.5 mV | 69.2 mV |
| Mean trim step (trim.lsb_mv) | 8.4 mV | 7.7 mV | 9.7 mV |
| Largest single-step deviation (trim.step_spread_pct) | 37% | 38% | 37% |
| Decision at 5 mV of overdrive after the strobe | 34 ms | 0.45 s | not measured |
| Worst error at 0 and 70 C after a trim at 27 C (trim_drift.drift_err_mv), limit 10 mV (own) | +34.2 mV (-26.0 at 0 C) | | |

The figures in the next table are from the sign-off run of a40921e, with the old detector bank
on its schematic, and are kept until a complete run of the new bank replaces them. Rows marked
(own) are the project's own; the others are the specification's. A full run leaves every figure
in build/signoff/hiplux/spec/table.md.

| Row (figure) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Efficiency at 1 uW, one whole aux cycle (efficiency.eff_pct) | at least 35% at tt, 25% at each corner | 60.6% | 35.1% | 36.5% |
| Mean VPD and maximum-power point (efficiency) | printed | 0.392, 0.395 V | 0.482, 0.465 V | 0.323, 0.290 V |
| Tracking error (efficiency.track_mv) | within 30 mV (own) | -3 mV | +18 mV | +33 mV |
| VPD ripple (efficiency.vpd_ripple_mv) | at most 40 mV (own) | 81 mV | 104 mV | 76 mV |
| Region read and region of mean VPD (efficiency.region_error) | equal (own) | 5 and 4 | 5 and 5 | 3 and 3 |
| Cold start, 100 nW, open circuit 0.35 V (coldstart.t_vh_ms) | at most 30 ms | 5.30 ms | 11.52 ms | no VH in 30 ms (VAUX 1.07 V) |
| Cold start, 100 nW, open circuit 0.30 V | printed | 6.36 ms | no VH in 30 ms (VAUX 1.30 V) | no VH in 30 ms (VAUX 0.75 V) |
| Cold start, 20 nW, open circuit 0.35 V | stretch, 30 ms | 29.09 ms | no VH in 30 ms (VAUX 1.33 V) | no VH in 30 ms (VAUX 0.53 V) |
| Aux-only cold start, VH time and tracking (auxstart.track_mv) | tracking within 30 mV (own) | VH at 5.30 ms, -0 mV | VH at 11.53 ms, +48 mV | no VH in 30 ms, -6 mV |
| LD250 error after trim, worst of 16 (trim.err250_mv) | within 10 mV | -4.4 mV | -4.2 mV | -4.2 mV |
| LD310 error after trim, worst of 16 (trim.err310_mv) | within 10 mV | -4.5 mV | +5.5 mV | -3.9 mV |
| LD370 error after trim, worst of 16 (trim.err370_mv) | within 10 mV | +3.9 mV | -5.9 mV | -5.3 mV |
| LD420 error after trim, worst of 16 (trim.err420_mv) | within 10 mV | -4.9 mV | -6.0 mV | -5.7 mV |
| Largest untrimmed error, worst of 16 (trim.untrimmed_mv) | printed | 9 mV | 42 mV | 71 mV |
| Always-on draw, VAUX 1.3 V, VPD 0.42 V (alwayson.p_nw) | at most 10 nW at tt | 4.26 nW | not run | 48.41 nW |
| Standby with control and latches (alwayson.standby_nw) | at most 13 nW at ff_hot (own) | 4.3 nW | not run | 50.7 nW |
| Highest VAUX at 10 uW (auxmax.vaux_max_v) | at most 1.95 V | 1.80 V | 1.88 V | 1.66 V |
| Main-enable clears in dim cycles and in a brown-out (latch) | 0 and at least 1 (own) | 0 and 1 | 0 and 1 | 0 and 1 |
| Brown-out level under the dim VL, falling (vlvh_levels.min_margin_v) | at least 0.1 V (own) | 0.160 V | 0.140 V | 0.220 V |
| WR2 edges and main-enable clears on the light ramp (ramp) | exactly 1 and 0 (own) | 0 and 0 | 0 and 0 | 0 and 0 |
| Bench photodiode against the kit device (photodiode.error_pct) | at most 1% (own) | 0.05% | 0.12% | 0.07% |

The search picked code 8 for every detector at tt, codes 11 to 13 at ss_cold and codes 4 to 1
(LD250 to LD420) at ff_hot. The model, the calibration logic and its flow are not built yet,
so their rows have no figure. Rows not yet met, and every part of the specification not built
yet, are listed with their figure or reason in `signoff/pending`, which CI prints.

## Running it

The machine needs ngspice 45, xschem, Magic, Netgen, KLayout, the sky130A PDK under
`$PDK_ROOT`, Python 3 and the `signoff` command, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from
`signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

```
make efficiency     # the harvester at typical: trim search, then 1 uW into 1.2 V
make check          # unit tests, the layout, then signoff run on both configurations (what .ci/run calls)
```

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
| efficiency | command | photodiode sizing, trim search, then the harvester at 1 uW from 0 V over one whole aux cycle at least 1 ms after the main enable | 3 | 8.5 to 21.6 |
| coldstart | command | photodiode sized by open-circuit voltage, dim VL by DC sweep, harvester from 0 V until ABOVE_VH with VAUX at the dim VL, or 30 ms | 9 | 2.4 to 13.2 |
| auxstart | command | aux converter with the always-on blocks and control as load, from 0 V until VH or 30 ms | 3 | 1.2 to 10.1 |
| auxmax | command | harvester at 10 uW through the first VH crossing and the first bright aux cycle | 3 | 2.3 to 16.0 |
| trim | command | SAR search on detector_bank and cal_divider with a READY strobe before each decision, then each trigger by DC bisection; in signoff/detector_bank.toml the bank alone on bench dividers, with the triggers at codes 0, 1, 7, 8, 14 and 15 and the decision time | 48 and 3 | 0.5 to 1.6 with the old bank; see below |
| trim_drift | command | SAR search at 27 C, then each trigger with those codes at 27, 0 and 70 C, VAUX 1.3 V, tt only | 1 | 5.9 on the extracted bank, run by hand |
| alwayson | deck | always-on blocks and control at VAUX 1.3 V, VPD 0.42 V, then a VPD sweep | 2 | 0.2 |
| latch | deck + post | control and vlvh_detector through two dim aux cycles and a brown-out | 3 | 0.1 |
| vlvh_levels | deck + post | DC sweeps of vlvh_detector up and down, dim then bright | 3 | 0.4 to 0.5 |
| ramp | deck + post | detectors, rail detectors and control on a 3 mV/ms VPD fall through LD370 | 3 | 0.4 to 0.5 |
| photodiode | deck | DC sweep of the bench photodiode against the kit device | 3 | under 0.1 |

Each run is one ngspice thread, and its minutes are read as the time from its start to its
end in that run, so on a loaded machine they are about its CPU minutes. The whole `.ci/run`
took 30.4 minutes on eight cores; the longest single runs are the efficiency run at ss_cold
(21.6 minutes), the aux-rail run at ss_cold (16.0 minutes) and the 30 ms cold start at ff_hot
that does not reach VH (13.2 minutes).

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
strobe reads low, which can put a trigger up to about 1 mV high at ss, 0 C.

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
corner. Logs land in build/crossing/.

`make -j2 crossing-blocks` and `make -j3 crossing-harvester` were run on commit 0e4b5a3
(schematic; the trim bench at the nominal sample only). The block results:

| Bench, figure | ss_cold_rc_low | ff_hot_rc_high | ff_hot_low_aux |
|---|---|---|---|
| photodiode, I-V error against the kit device | 0.12% | 0.07% | 0.07% |
| alwayson, p_nw and standby_nw | 1.14 and 1.14 nW | 48.4 and 50.7 nW (missed) | 48.4 and 50.7 nW (missed) |
| latch, dim and brown-out clears | 0 and 1 | 0 and 1 | 0 and 1 |
| vlvh_levels, brown-out margin under the dim VL | 0.140 V | 0.220 V | 0.220 V |
| ramp, WR2 edges and main-enable clears | 0 and 0 (missed) | 0 and 0 (missed) | 0 and 0 (missed) |
| auxstart, VH time and tracking | 9.62 ms, +48.3 mV (missed) | no VH within 30 ms (missed) | no VH within 30 ms, VAUX 1.07 V (missed) |
| trim, worst trimmed and untrimmed error | 3.5 and 36.9 mV | 1.6 and 66.2 mV | 1.6 and 66.1 mV |

The harvester at 1 uW, with the photodiode sized for its maximum-power point at 0.2 V and at
0.5 V (efficiency bench, from 0 V):

| Corner | Maximum-power point 0.2 V | Maximum-power point 0.5 V |
|---|---|---|
| tt | no figure: the main enable sets at 9.4 ms, then VAUX sags to 1.20 V with the aux pump running and never reaches VH again; mean VPD 0.259 V, almost no output | 49.8%, mean VPD 0.386 V (-114 mV), region read 5 against 4 |
| ss_cold | no figure: VPD sits at 0.256 V, under the aux clock's burst-stop release, and VAUX stays at 0.27 V | -25.4%: current flows back out of the reservoir; mean VPD 0.539 V (+39 mV), VAUX falls to 0.98 V in a 0.26 ms window |
| ff_hot | no figure: VAUX reaches only 0.68 V in 25 ms | 28.6%, mean VPD 0.313 V (-188 mV) |

Every case with its maximum-power point at 0.2 V fails, and at 0.5 V the main clock loads the
photodiode far below its maximum-power point at tt and ff_hot, and the reservoir discharges
into the macro at ss_cold. These stand on the pending list (crossing_runs). The block misses
are the same as at the CI corners (ramp, aux-only tracking at ss_cold, the ff_hot cold start,
always-on draw and standby) and stand there too.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | one schematic per leaf block; the detector bank's leaves and cal_divider are drawn by `xschem/draw/gen.py` from `xschem/draw/sizes.spice` (`make schematics`) |
| `layout/` | the Magic script that draws the detector bank (`make layout`), and its picture (`make picture`) |
| `spice/hiplux_core.spice` | the core above the leaves, with CIN, the VAUX reservoir and wire loads |
| `benches/` | ngspice decks and the command benches, and the bench photodiode |
| `hiplux/` | measurement code of the command benches |
| `tests/` | unit tests of the measurement code, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossing/` | the configuration of the crossing runs, outside CI |
| `doc/` | the design review and the notes on design failures |
