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

## Results

@@RESULTS@@

## Running it

The machine needs ngspice 45, xschem, the sky130A PDK under `$PDK_ROOT`, Python 3 and the
`signoff` command, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from
`signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

```
make efficiency     # the harvester at typical: trim search, then 1 uW into 1.2 V
make check          # unit tests, then signoff run on signoff/hiplux.toml (what .ci/run calls)
```

Both install the Python packages in `requirements.txt` first. `.ci/run` installs what is
missing, builds every netlist from source and runs `make check`.

## Benches

The sign-off runs every bench at tt, ss_cold and ff_hot (the trim bench over 16 mismatch
samples each, the cold start at three points of light). Every deck and command bench runs at
one gmin, 1e-15 S, from the sign-off configuration, and reads its crossings at absolute levels
(logic at 0.7 V, a rail at its detector's level). The minutes are CPU minutes of one run
(one ngspice thread) in the sign-off run named under Results.

@@BENCHES@@

benches/vlvh.sp is a block bench of the rail detectors alone, run by hand; its 0.5 mV/us
sweep outruns the detectors, so it reads their delay rather than their levels.

## Crossing runs

The specification's ranges are crossed outside CI by `make crossing` (`make -j4`), which runs
crossing/hiplux.toml: the CI corners plus ss_cold with low passives (ss_cold_rc_low), ff_hot
with high passives (ff_hot_rc_high), and ff_hot with the aux rail at 1.1 V (ff_hot_low_aux).
`crossing-blocks` runs each block's shortest bench there, and `crossing-harvester` runs the
harvester at 1 uW with the photodiode's maximum-power point at 0.2 V and at 0.5 V at each CI
corner. Logs land in build/crossing/.

`make -j4 crossing-blocks` was run on the netlists of commit 198d019 (schematic; the trim
bench at the nominal sample only). Its results:

| Bench, figure | ss_cold_rc_low | ff_hot_rc_high | ff_hot_low_aux |
|---|---|---|---|
| photodiode, I-V error against the kit device | 0.12% | 0.07% | 0.07% |
| alwayson, p_nw and standby_nw | 1.06 and 1.37 nW | 33.1 and 34.1 nW | 33.1 and 34.1 nW |
| latch, dim and brown-out clears | 0 and 1 | 0 and 1 | 0 and 1 |
| vlvh_levels, brown-out margin under the dim VL | 0.150 V | 0.230 V | 0.230 V |
| ramp, WR2 edges and main-enable clears | 0 and 0 (missed) | 0 and 0 (missed) | 0 and 0 (missed) |
| auxstart, VH time and tracking | 6.95 ms, +47.7 mV (missed) | not run | no VH within 30 ms (missed) |
| trim, worst trimmed and untrimmed error | 3.5 and 36.9 mV | 1.6 and 66.2 mV | 1.6 and 66.1 mV |

The auxstart run at ff_hot_rc_high collided with another run's folder and gave no result, and
`crossing-harvester` has not been run; both stand on the pending list. The misses are the same
as at the CI corners (ramp, aux-only tracking at ss_cold, the ff_hot cold start and standby),
and stand there too.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | one schematic per leaf block |
| `spice/hiplux_core.spice` | the core above the leaves, with CIN, the VAUX reservoir and wire loads |
| `benches/` | ngspice decks and the command benches, and the bench photodiode |
| `hiplux/` | measurement code of the command benches |
| `tests/` | unit tests of the measurement code, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossing/` | the configuration of the crossing runs, outside CI |
| `doc/` | the design review and the notes on design failures |
