# cal_logic co-simulation: a search of 512-cycle steps would take hours

## Cause

With the extracted detector bank in the deck every time point costs about 20 ms, and each
period of cal_clock takes about 200 points, most of them on the pulse edges and the reset.
That is 3 to 4 CPU seconds a clock cycle. A search with 512 settling cycles a step runs about
2100 cycles (2 s at tt), or more than two CPU hours. The first complete run also failed on
its own stop, because the pause after `stop when` carries the operating point's iteration
note ("doAnalyses: Too many iterations without convergence"), which the batch log check
reads as a failure.

## Fix

The co-simulation bench (benches/cosim.py) builds its own copy of the logic with
`-P cal_logic_cosim.SETTLE_CYCLES=40`, 37 ms a step at tt, where an extracted detector
crosses on 5 mV of overdrive in 34 ms. A detector closer than that to its trial trigger can
still be undecided, which costs at most one code next to a rounding boundary. At tt the
logic stores 7 for LD310 and LD420, where the reference search with its 1 s wait picks 8.
The full wait of 512 cycles is checked in the logic's own Icarus bench. DONE then rises 0.19
s after power-up, and the co-simulation with the rail detectors takes about 15 CPU minutes
with KLU. `hiplux.cosim.check_log` passes over the pause notes that follow the stop line, as
the trim search does, and fails on anything else or on a run that never reached its stop.
