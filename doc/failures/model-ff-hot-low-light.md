# model: no harvest under 100 nW at ff_hot

The averaged model at ff_hot (`signoff sim` of the model bench on the work tree's schematics,
17:11 UTC) gave 0% at 50 nW and 8.8% at 100 nW against the 10% that the specification asks
from 50 nW up. Two extracted figures meet there. The aux clock halts below 0.268 V at ff_hot
(0.241 V at tt), while the photodiode's maximum-power point at 50 nW lies near 0.19 V, so the
aux converter cannot hold VAUX and the main enable drops. Above the halt, the always-on blocks
draw 26.9 nA from VAUX (2.3 nA at tt), which costs more than 50 nW at VPD through the aux
converter.

This is open. It is the same cause as the cold-start miss at ff_hot: the burst stop in
osc_aux tracks the corner upward, and the rail detectors' draw grows about tenfold from tt.
The fix is a halt level that stays under the maximum-power point of the dimmest light at
ff_hot, and the rail detectors' draw within its 4 nA budget there.
