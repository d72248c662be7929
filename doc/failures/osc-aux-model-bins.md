# osc_aux and iref_tune: sizes in bins with model warnings at ss

An operating point of iref_tune and osc_aux at ss_cold, run with ngspice's model check on
(ng_nomodcheck unset, unlike sign-off's own init), warned of a negative Eta0 on six sizes:
nfet_01v8_lvt W=4 and W=8 at L=0.5, nfet_01v8_lvt W=0.42 L=1, nfet_01v8 W=1 L=1 and
nfet_01v8 W=0.42 L=1. A sweep of candidate sizes with the same check found W=2 L=0.5,
W=0.42 L=2 (lvt), W=1 L=2 and W=0.42 L=0.5 (regular) free of warnings, and every pfet size in
the two blocks as well.

The wide lvt devices are now W=2 with m=2 or m=4 (phase pull-downs, ramp resets, the bias
switch, the reference cascode), the detector inverters' nfets are L=2, the burst-stop trip
device is W=1 L=2 and its hysteresis switch W=0.42 L=0.5. The same check now gives no warning
for either block (schematic).
