# vlvh_detector: the sense nodes slew on tens of pA

The first cut fed its comparators from a sixteen-stage pfet_01v8_lvt divider that carried pA, and its taps took hundreds of microseconds to follow VAUX. We replaced it with eight nfet_01v8_lvt diodes (W=8 L=1, body on own source, so deep n-well in layout) that carry about 0.3 nA at 1.3 V, and each level now compares an hvt pull-up (VSG of 1/2 or 5/8 of VAUX) with an lvt pull-down on VAUX/8. The taps now settle within a few tens of microseconds and the latch bench passes at tt and ff_hot.

The sense node of each level still carries only 20 pA to 150 pA at its trip against about 10 fF, and a 30 mV overdrive changes the current balance by only about 50%. On the 0.5 mV/us sweep of the vlvh bench at tt the outputs switch 60 mV to 90 mV past the DC level, so the 20 us target is not met. At ss_cold the currents are about ten times smaller and the outputs answer 1 to 3 ms after the rail has moved; on a fast sweep the dim levels show 170 mV to 240 mV above their DC levels (1.13 V and 1.38 V at ss_cold). The latch bench now gives the detectors that time (see vlvh-min-ss-cold.md); a faster detector at ss_cold is open.
