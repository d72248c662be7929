# efficiency: 12% at ff_hot with VPD above its maximum-power point

`signoff sim` of the efficiency bench at ff_hot, on the work tree's schematics at 10:00 UTC,
gave 12.2% against 25%. The search chose codes 4, 3, 2 and 1 (LD250 to LD420). Over the
0.90 ms aux cycle mean VPD was 0.324 V against a maximum-power point of 0.290 V
(track_mv = +34), with 76 mV of ripple, and the WR outputs read WR3, the region of mean VPD.
VAUX stayed above 1.37 V and the main enable was high throughout. The commit before this
work tree gave 40.1% at ff_hot.

VPD sitting above the maximum-power point means the main pump takes less current than the
photodiode offers at 0.29 V. Inside a region that current is set by the main clock, which
follows VBN_MAIN from iref_tune, and iref_tune's temperature law was being changed in the same
work tree. We have not yet probed the clock in this run, so the fix is to measure the WR3 main
clock at ff_hot and bring VBN_MAIN to where the pump's output resistance, N/(C f), matches the
photodiode at 0.29 V. The tracking row (within 30 mV) catches this before the efficiency does.
