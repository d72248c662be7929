# osc_aux: the phase latch stayed metastable at power-up, ss 0 C

In the aux converter's cold start at ss_cold (auxstart deck, VPD rising at 0.3 V/ms from
0 V), osc_aux never gave an edge: at VPD 0.29 V both NOR latch outputs sat at 0.189 V, RUN
was high and both ramps were held in reset. Each ramp was reset by the complement of the
other phase, and both phases are low while the latch is undecided, so nothing could set it.
The symmetric latch rose with VPD and never left its balance point, since the run starts from
uic with every node at 0 V and the schematic has no mismatch.

Ramp A is now switched by PH1 itself: it charges whenever PH1 is low (phase 2, the
non-overlap gap, or a halt, when RUN has cut its current anyway) and is reset while PH1 is
high. At power-up ramp A runs, SETA decides the latch, and the cycle starts with PH1. The
PH2B inverter, which only fed ramp A, is gone.
