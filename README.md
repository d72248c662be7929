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
if VAUX falls under the brown-out level of vlvh_detector (0.94 V at tt). The region decode sets the gain, the
capacitance per stage and the main oscillator's timing capacitor, and VBN_MAIN tunes the
clock inside a region.

## Results

Every figure below is from the schematic. They come from `signoff run signoff/hiplux.toml` in
a fresh clone of commit ce48e5a, run as `.ci/run` with an empty HOME. The commits after it
change the pending list, comments, documents and the reason of the own row brownout_margin,
which that run refused for want of one; so the two vlvh_levels rows of the table are from
`signoff sim signoff/hiplux.toml vlvh_levels --corner ...` on the same netlists. The aux-rail
run at ff_hot reached its 90-minute limit there; the 1.67 V is from a second `.ci/run` in a
fresh clone with the same netlists and benches, where it ended after 89 minutes, and the
limit is now 120 minutes. A full run leaves every figure in
build/signoff/hiplux/spec/table.md.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Efficiency at 1 uW over one aux cycle (efficiency.eff_pct) | at least 35% at tt, 25% at each corner | 60.8% | 25.4% | 40.1% |
| VPD mean and maximum-power point (efficiency) | | 0.385 V, 0.395 V | 0.524 V, 0.465 V | 0.315 V, 0.290 V |
| VPD ripple at 1 uW (efficiency.vpd_ripple_mv) | 40 mV, from the plan | 60 mV | 31 mV | 44 mV |
| Lowest VAUX and main-enable duty (efficiency) | | 1.405 V, 100% | 1.42 V, 100% | 1.06 V, 100% |
| Cold start, 100 nW, open circuit 0.35 V (coldstart.t_vh_ms) | at most 30 ms | 6.39 ms | time-step failure at VPD, see pending | no result within 60 minutes, see pending |
| First aux clock edge (coldstart.t_clk_ms) | | 0.54 ms | | |
| Trigger error after trim, 16 samples (trim.errNNN_mv) | within 10 mV | within 6.05 mV over all 48 samples and four triggers (worst -6.05 mV, LD420 at ss_cold) | | |
| Always-on draw (alwayson.p_nw) | at most 10 nW at tt | 4.40 nW | | |
| Peak VAUX draw while VPD sweeps the triggers (alwayson.peak_na) | printed | 26 nA | | |
| Highest VAUX at 10 uW (auxmax.vaux_max_v) | at most 1.95 V | 1.70 V | 1.72 V | 1.67 V (see above) |
| Main-enable clears in dim aux cycles (latch.dim_clears) | 0 | 0 | 0 | 0 |
| Main-enable clears in a brown-out to 0.8 V (latch.brownout_clears) | at least 1 | 1 | 1 | 1 |
| Brown-out level under the dim VL (vlvh_levels.min_margin_v) | at least 0.1 V | 0.164 V | 0.146 V | 0.210 V |
| Brown-out, dim VL and dim VH levels (vlvh_levels) | | 0.94, 1.10, 1.33 V | 0.97, 1.12, 1.36 V | 0.87, 1.08, 1.27 V |
| Main-enable clears and LD370 changes on a slow light ramp (ramp) | 0 and at most 1 (printed, tt) | 0 and 0 | | |

The model, the calibration logic and its flow are not built yet, so their rows have no
figure. The search picked code 8 for every detector at tt, codes 11 to 13 at ss_cold and
codes 4, 3, 2 and 1 (LD250 to LD420) at ff_hot.

Every figure above comes from the schematic (the xschem leaves netlisted with their junction
areas and estimated wire loads), never from an extracted layout, because nothing is drawn yet.
Rows not yet met, and every part of the specification not built yet, are listed with their
figure or reason in `signoff/pending`, which CI prints.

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
samples each). The minutes are the wall time of one run, one core each, in the sign-off run
that made the figures above; for its last 70 minutes a second sign-off run shared the eight
cores, so the long runs are longer than on a quiet machine.

| Bench | Kind | What it runs | Runs | Minutes each |
|---|---|---|---|---|
| efficiency | command | photodiode sizing, trim search, then the harvester at 1 uW from 0 V until the second aux restart at least 1 ms after the main enable (at most 25 ms) | 3 | 19 to 29 |
| coldstart | command | photodiode sized by open-circuit voltage, harvester from 0 V until ABOVE_VH (at most 31 ms) | 9 | under 1 to 60 (the limit of one ngspice run) |
| auxmax | command | harvester at 10 uW from 0 V until 2 ms after the first VH crossing (at most 25 ms), highest VAUX | 3 | 10 to 89 |
| trim | command | SAR search on detector_bank and cal_divider, then each trigger by bisection | 48 | 0.6 to 2.8 |
| alwayson | deck | detectors, reference and rail detectors at VAUX 1.3 V, VPD 0.42 V, then a VPD sweep | 1 | 0.3 |
| latch | deck | control and vlvh_detector through two dim aux cycles and a brown-out | 3 | 0.2 |
| vlvh_levels | deck | DC sweep of vlvh_detector: the rising level of each output, dim then bright, and the brown-out level's distance under the dim VL | 3 | under 0.1 |
| ramp | command | harvester at 1 uW, then light falling so that VPD crosses LD370 | 1 | 35 |

That sign-off run took 113 minutes on eight cores, and the whole CI run about two hours,
far over the 60 minutes aimed at. The whole-harvester runs are long: the cold start at
ff_hot reaches the 60-minute limit of one ngspice run (it stands on the pending list), and
the aux-rail run at 10 uW at ff_hot takes about 89 minutes. benches/vlvh.sp is a
block bench of the rail detectors alone, run by hand.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | one schematic per leaf block |
| `spice/hiplux_core.spice` | the core above the leaves, with CIN, the VAUX reservoir and wire loads |
| `benches/` | ngspice decks and the command benches, and the bench photodiode |
| `hiplux/` | measurement code of the command benches |
| `tests/` | unit tests of the measurement code, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the notes on design failures |
