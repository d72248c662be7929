# vlvh_detector: a capacitor divider with bottom plates cleared the latch in a dim dip

This design was later reverted; see vlvh-slow-restart-ss-cold.md.

To take the divider out of the ss_cold speed budget, we narrowed its eight lvt diodes to
W=2 and put a MIM capacitor across each one, so that the taps follow a step of VAUX through
the capacitors and the diodes only hold the DC ratio. With eight equal capacitors of
1.25 pF and no parasitics this worked at every corner (scratch netlists and decks in
build/pump2/vl, `signoff sim` at each corner). Once each capacitor got its estimated
bottom plate, 25 fF on the lower tap (the same 2% that aux_pump carries), the latch bench
at tt gave dim_clears 1 (schematic, `signoff sim signoff/hiplux.toml latch --corner tt`).
We read it as the shunt capacitance making every tap fall by less than its share on the
0.43 V step down into the dim floor, so that TAP1 stays high, the pull-downs win and
ABOVE_MIN falls until the slow diodes restore the ratio. The taps were not probed; the fix
below is what confirmed it.

Two corrections are now in the schematic. The divider capacitors grow towards VAUX by
25 fF times the number of taps below each one, from 1.25 pF at TAP1 to 1.95 pF at VAUX,
which cancels the bottom plates. TAP2, TAP3 and TAP4 also get 0.16 to 0.2 pF to VSS, which
balances the gate capacitance of the pfets that hang on those taps and couple them to
VAUX. Without the second correction ABOVE_VH rose 10.9 ms after the rail at ss_cold instead
of 0.6 ms, because TAP4 overshot on the power-up step. With both the latch bench gives
dim_clears 0 and brownout_clears 1 at every corner.
