# vlvh_detector: 15 nA from VAUX at ff_hot

At ff_hot with VAUX at 1.3 V the rail detectors draw 15.5 nA against a budget of 4 nA
(schematic, operating-point transient of the leaf, `signoff sim` at ff_hot). The share is
3.8 nA in the eight-diode divider (W=8 L=1), 7.7 nA in the five first stages and 3.9 nA in
the starved second stages, whose sense nodes rest between the rails at 1.3 V.

We tried the divider at W=2, which brought the block to 12.8 nA at ff_hot with the DC
levels within 50 mV. At ss_cold it made the taps so slow that ABOVE_VL fell 5.6 ms after the
rail had dropped below VL, against 1.4 ms with W=8 (schematic, 100 pF rail driven through
10 kOhm from 1.45 V down to 1.02 V, scratch deck in build/pump/vl, `signoff sim` at
ss_cold), which the latch bench's 1.6 ms dim dwell does not allow. The divider is back at
W=8. Longer starving nfets did not help either, because an nfet_01v8_lvt of L=4 carries
about what an L=1 device does at 70 C.

This is open. The lvt and hvt currents that set the trips and the speed move about 200-fold
from ss_cold to ff_hot, so 4 nA at ff_hot leaves a few pA at ss_cold. The next step is a
biased comparator whose tail current follows a reference with a flatter temperature law.
