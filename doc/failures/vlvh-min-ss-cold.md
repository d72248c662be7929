# vlvh_detector: the brown-out level sat in the dim window at ss_cold

With the brown-out comparator's pull-down at m=4, equal to its pull-up, ABOVE_MIN tripped at
0.99 V at tt, 0.94 V at ff_hot and 1.03 V at ss_cold (schematic, DC sweeps of the leaf at each corner,
run by hand before the vlvh_levels bench existed).
At ss_cold that is above the 1.02 V floor that the latch bench gives a dim aux cycle (the dim
VL of 1.13 V there, less its undershoot), so a dim cycle could clear the main enable. The
same bench also drove the rail at 1 mV/us with 0.2 ms dwells at every corner, while the
detector's branches carry a few pA at ss_cold and answer in 1 to 3 ms: ABOVE_MIN had not
fallen 0.3 ms into the 0.8 V brown-out, and ABOVE_VH never rose at the 1.38 V top, which
is at the ss_cold VH of 1.377 V.

The pull-down is now m=2, half the pull-up, which puts ABOVE_MIN at 0.94 V at tt, 0.97 V at
ss_cold and 0.87 V at ff_hot (schematic, bench vlvh_levels, `signoff sim` at each corner), against dim
VL levels of 1.10 V, 1.12 V and 1.08 V; the own row brownout_margin keeps that distance at
0.1 V or more. The latch bench now lifts the rail to 1.45 V, over VH at every corner, holds
each dim floor for 1.6 ms and the brown-out for 5.6 ms, and the ramps stay at 1 mV/us. At
ss_cold the latch clears 2.8 ms into the brown-out and not in the dim cycles (schematic,
`signoff sim signoff/hiplux.toml latch --corner ss_cold`). Making the
detector itself faster at ss_cold (a few pA against about 10 fF, and the divider taps
lagging the rail) is open.
