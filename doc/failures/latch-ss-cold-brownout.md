# latch: at ss_cold the main enable holds through the brown-out

The latch bench walks VAUX through two dim dips to 1.02 V and then down to 0.8 V for 5.6 ms.
At ss_cold the main enable sets at the first VH crossing, holds through both dips, and is
still high (at 0.8 V, the rail) when the run ends at 16 ms, so brownout_clears is 0 against
at least 1. tt and ff_hot clear once in the brown-out. On the DC sweep of vlvh_levels at
ss_cold, ABOVE_MIN falls at 0.981 V, so the rail sits 0.18 V under the brown-out level for
the whole 5.6 ms. The run used the control and vlvh_detector schematics of the work tree at
the time (`signoff sim` of the latch deck at ss_cold).

Either ABOVE_MIN does not fall within 5.6 ms at 0.8 V and 0 C (its stage is starved), or the
clear path in control does not act at 0.8 V. The flag and the latch's reset input need to be
probed in this run to tell which. The bench reads the enable at 0.7 V, under the 0.8 V floor
of the brown-out, so a clear would be seen.
