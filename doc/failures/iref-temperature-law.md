# iref_tune: the reference current moved 400-fold between ss_cold and ff_hot

The first reference was a pfet_01v8_lvt diode over an nfet_01v8 diode, both across VPD.
At a fixed VPD each diode runs about 0.25 V under its threshold, so the current carries the
thermal-voltage term of that gap as well as both threshold drifts, and the lvt pfet adds
its own wide process spread. The DC sweep of the schematic (scratch deck, `signoff sim`
with a development configuration, one corner each) gave for the VBN_AUX branch:

| VPD | ss_cold | tt | ff_hot |
|---|---|---|---|
| 0.28 V | 1.05 pA | 24 pA | 391 pA |
| 0.35 V | 3.06 pA | 70 pA | 1.31 nA |

The aux clock followed it, from 1.19 kHz at ss_cold to 330 kHz at ff_hot at VPD 0.35 V.

The law is now a single nfet_01v8_lvt diode (W=0.42, L=8) fed from VPD. Of the single
devices swept at the three corners it has the smallest spread: the VPD that gives 100 pA is
0.325, 0.265 and 0.187 V at ss_cold, tt and ff_hot, so the current at 0.28 V moves 43-fold
(23 pA, 152 pA, 989 pA) instead of 370-fold. An nfet_01v8 moves 43-fold as well, a
pfet_01v8_lvt 750-fold. A native nfet_03v3_nvt moves only 3-fold, but at microamps, and no
binned size brings it to nanoamps.

A single device cannot hold its current at a fixed VPD from 0 to 70 C in weak inversion,
because its threshold falls by about 0.8 mV/K. What is left is closed in osc_aux by a burst
stop on VPD (see osc-aux-burst-stop.md).
