# ramp: LD370 does not change while VPD passes it

The ramp bench runs the detector bank, control and the rail detectors alone, codes at
mid-scale, VAUX held at 1.3 V after a first VH crossing, and VPD falling from 0.40 V to 0.34 V
at 3 mV/ms through 100 kOhm and CIN. It counts WR2 edges while VPD goes from 0.38 V to 0.36 V
and needs exactly one. On the work tree's schematics every corner printed wr2_changes = 0
(`signoff sim` of the ramp deck at each corner):

| Corner | What WR2 (LD370) does |
|---|---|
| tt | high from power-up, falls at about 26 ms with VPD at 0.34 V, 8 ms after VPD went under 0.36 V (WR3 releases at about 14 ms, with VPD near 0.37 V) |
| ss_cold | all four outputs high from 0.2 ms to the end of the 27 ms run |
| ff_hot | falls at 0.99 ms with VPD at 0.40 V, before the ramp; WR1 (LD310) falls at 21.6 ms with VPD at 0.351 V |

At tt and ss_cold this is R31: the outputs come up high with VAUX and release only when the
bank's bias has settled, tens of milliseconds later. The fix is a defined power-up state
(outputs held low until the bias has settled) and a release within the run. At ff_hot the
untrimmed triggers sit about 40 mV above their targets (R23's temperature law), so at
mid-scale LD370 is already low at 0.40 V. The bench needs no change for either.
