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
if VAUX falls under the 1.0 V brown-out level. The region decode sets the gain, the
capacitance per stage and the main oscillator's timing capacitor, and VBN_MAIN tunes the
clock inside a region.

## Results

RESULTS_TABLE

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

BENCH_TABLE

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
