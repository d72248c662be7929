# model: 65% over the transistors at ss_cold

At ss_cold and 1 uW the averaged model gave 58.6% and the transistor harvester 35.5% over the
same whole aux cycle (agreement bench, work tree's schematics, 16:43 to 17:16 UTC), an error of
+65% against the 15% allowed. At tt the two agreed within +7.5%.

Reading the harvester's waveform over that aux cycle shows where the model falls short. The
photodiode gave 96% of its maximum power, so tracking and ripple cost little. VAUX swung from
1.13 to 1.73 V, well outside the bright 1.4/1.6 V window, and its load while the aux pump was
stopped was 29 nA, where the model's block runs give about 8 nA (main clock and drive 7.5 nA
at VPD 0.45 V, always-on 0.2 nA). The aux pump ran 17% of the time, and meanwhile VPD
sagged to 0.43 V and the main pump carried 111 nA back from the reservoir. If the aux converter
drew what its block runs give, the main pump converted about 45% of the rest, against 61% in
its block run at a steady 0.45 V.

This is open. The next steps are to find the 20 nA on VAUX that no block run shows (the main
pump's level shifters and the VMAX selector while VAUX is under VOUT are the first suspects),
and to give the model the aux burst's VPD sag and the main pump's reverse current during it.
