# cal_header: latches flipped inside a single time step

The CAL_DONE, arm and codes_valid latches changed state in some runs with no input to set
them, for example CAL_DONE clearing within one 13 ns step while CAL_GO passed 0.95 V at
ff_hot. Results changed with the maximum step (2, 1 and 0.1 us gave different latch states),
and a run limited to 20 ns steps was right but took 3.6 CPU minutes. Each latch node holds
only a few fC (3 fF of wire and its gates), under ngspice's default charge tolerance of
1e-14 C, so the truncation-error control never saw the flip, and the Newton step of a
neighbouring Schmitt stage carried the latch into its other state.

The bench now sets chgtol=1e-16 with reltol=1e-4 and abstol=1e-15, and every gate output has
an estimated 3 fF wire load. The figures are then the same to 0.1 mV and 0.1 pA for maximum
steps of 2 us, 1 us and 200 ns at ff_hot, at 0.4 CPU minutes a run.
