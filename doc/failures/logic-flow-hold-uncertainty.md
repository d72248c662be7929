# cal_logic: the flow stopped on hold repair at the clock tree

The first run of the stock flow on cal_logic stopped in clock tree synthesis with RSZ-0060
(maximum buffer count reached). Hold repair found 108 endpoints up to 4.89 ns short and had
inserted 102 buffers with the worst still 4.55 ns short. The SDC gave the clock an uncertainty of 5 ns
with a plain set_clock_uncertainty, which applies to hold as well as to setup. The flow tried to
buy 5 ns on every register-to-register path with delay buffers and ran out of its budget.

The uncertainty is now given with -setup only. The oscillator's jitter moves the next edge,
not the launching one, so it has no place in the hold check. The flow then finished with 8 hold
buffers.

The first clean run then showed 0.06 ns of removal slack at the slow corner, on the internal
reset from the reset synchroniser into 50 flops, against a HOLD_SLACK_MARGIN of 0.1 ns that
the flow had met in its own two-corner session. With the margin at 0.3 ns the worst hold slack
is 0.39 ns at the fast corner and 2.3 ns at the slow one (flow bench, routed, working tree
on 8e078d2).
