# auxstart at ss_cold: the run stops at VPD 0.29 V

The aux converter's cold start at ss_cold (benches/auxstart.py, 100 nW, open circuit at
0.35 V, so 5.9e8 units of the bench junction) stops at 0.93 ms on "timestep too small" at
VPD, where VPD reaches about 0.29 V. It stops at the same time with the aux clock held by
STOP, with every block taken off VPD, with trapezoidal integration, a 0.1 us step limit or
tighter tolerances. A deck of the bench photodiode alone on 1 nF stops the same way; with
its sidewall junction removed it runs, with the area junction removed it stops. The cause
is in the sidewall part of the bench photodiode at that size and 0 C, which is outside the
blocks. That bench photodiode was many copies of the kit junction; auxstart had no ss_cold
figures while it stood.

With VPD fed instead from 0.35 V through 200 kOhm (a debug run, not a bench), the aux clock
starts at 1.25 ms at ss_cold and runs at about 5 kHz with VPD at 0.32 V.

Fix: the bench photodiode is now one junction with the kit's parameters at the chosen area
(benches/photodiode.spice), and its sidewall capacitance is linearised from 0.9 of the
built-in potential (fcs) instead of ngspice's 0.5, which moves the capacitance's break away
from 0.29 V at 0 C. Its I-V stays within 0.12% of the kit device at every corner (row
photodiode_match), and the auxstart run at ss_cold reaches VH at 11.53 ms (schematic,
sign-off run of b711bbd).
