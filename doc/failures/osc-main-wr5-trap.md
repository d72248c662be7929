# osc_main: a slower clock in WR5 trapped VPD above the maximum-power point

With the new reference the main clock at ss_cold in WR5 ran at 42.6 kHz, against a guess of
about 10 kHz from the pump's output resistance. A 20 fF timing capacitor switched in by WR3
slowed WR5 to about a quarter. At tt the efficiency run (schematic, `signoff sim`) then sat in
WR5: once VPD passed LD420 the clock slowed, the main pump drew less, and VPD stayed at
0.43 V, 34 mV over the maximum-power point, at 36.6% efficiency.

A region above must never run a slower clock than the one below it, or the loop has a second
stable point. The WR3 capacitor is gone, WR4 and WR5 share the 8 fF timing capacitor, and the
capacitors added below WR2's and WR1's triggers are 2 fF each, because at ff_hot the reference
at 0.29 V gives about what it gives at tt at 0.395 V.
