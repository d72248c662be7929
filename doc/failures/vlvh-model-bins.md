# vlvh_detector: pull-ups and second-stage nfets in warning bins

With ngspice's model check on, the hvt pull-ups of W=1 L=1 fall in a bin with A2 above 1
at ss, the W=1 L=2 hvt devices in one with a negative Eta0 at ss, the second-stage
nfet_01v8 of W=0.42 L=0.15 in one with a negative Eta0 at every corner, and the lvt
starving nfets of W=0.42 L=1 in one with a negative Eta0 at ff (schematic, alwayson deck run
by hand at each corner with the check on, logs in build/pump/modcheck). Moving a size by a
few percent can land in a neighbour bin that warns at another corner, as W=0.99 L=1 does at
ff, so every candidate was checked at all three corners.

The L=1 pull-ups are now W=1.05, the dim VH hysteresis leg W=1.05 L=2, the bright VH
pull-up W=1 L=1.8, the second-stage nfets L=0.2 and the starving nfets L=1.1. No device of
the block warns at any corner after the change. The levels move by up to 24 mV on the
bright VH and by at most 10 mV elsewhere (bench vlvh_levels, `signoff sim` at every corner,
rising and falling trips in V):

| Corner | Dim VL | Dim VH | Bright VL | Bright VH | ABOVE_MIN | Margin under dim VL |
|---|---|---|---|---|---|---|
| tt | 1.103 / 1.103 | 1.331 / 1.341 | 1.445 / 1.453 | 1.583 / 1.599 | 0.939 / 0.943 | 0.160 |
| ss_cold | 1.119 / 1.119 | 1.367 / 1.377 | 1.459 / 1.459 | 1.571 / 1.571 | 0.975 / 0.979 | 0.140 |
| ff_hot | 1.079 / 1.087 | 1.267 / 1.267 | 1.397 / 1.417 | 1.629 / 1.629 | 0.867 / 0.867 | 0.220 |
