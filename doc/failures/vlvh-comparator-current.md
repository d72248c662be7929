# vlvh_detector: cutting the comparators for 4 nA slowed them at ss_cold

This design was later reverted; see vlvh-slow-restart-ss-cold.md.

With the divider down to about 0.9 nA (see vlvh-divider-bottom-plate.md) the block still
drew 12.7 nA at ff_hot and 1.3 V. Of that, 4 nA was the second stages: their
pfet_01v8 of L=0.15 leaked 1 to 2 nA each with the sense node a few mV under VAUX. An hvt
device of the same size (or a pfet_01v8 of L=0.5) brings the block to 8.7 nA. The five
first stages carried the other 7.8 nA, set by the lvt pull-downs on VAUX/8.

Doubling every first-stage length and taking the pull-down multipliers back to hold the
levels gave 3.7 nA, but at ss_cold the brown-out comparator, now four times weaker, no
longer cleared the main enable within the 5.6 ms brown-out of the latch bench
(brownout_clears 0, scratch netlist r3 in build/pump2/vl, `signoff sim` at ss_cold). The
brown-out comparator is back at L=1 with half of its first multipliers (pull-up m=2,
pull-down m=1), and the others run at L=2.2, because hvt W=1.05 L=2 warns at ss and lvt W=1
L=1.8 to 2 at ff with the model check on (bin decks in build/pump2/bins).

The hvt second stage needs the sense node to fall further before it switches, which made
ABOVE_VL fall 4.0 ms after the rail at ss_cold. The VL and brown-out comparators, whose
sense nodes rest firmly at VAUX, therefore use a pfet_01v8 of L=0.28 instead: it leaks
little at ff_hot and brings the fall to 3.2 ms (L=0.15 leaked 1 nA, and L=0.18 to 0.25
warn at ss). The two VH comparators and the bright VL keep the hvt device.

The block now draws 3.77 nA at ff_hot and 0.33 nA at tt (bench alwayson, `signoff sim` at
each corner), and the latch bench passes at every corner. The cost is speed at ss_cold.
On a 100 pF rail driven through 10 kOhm from 1.45 V to 1.02 V (deck in build/pump2/resp,
`signoff sim` at each corner), ABOVE_VL falls 3.2 ms after the rail crosses VL at ss_cold,
against 1.3 ms before this round, 0.07 ms at tt and 0.01 ms at ff_hot. ABOVE_VH rises
0.27 ms after the start at ss_cold, against 0.62 ms before. The
subthreshold currents that set the trips still move by about three orders of magnitude
from ff_hot at 1.3 V to ss_cold at 1.0 V. A bias with a flatter corner law is what would
remove this trade.
