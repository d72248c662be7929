# cal_header: VLOG droop at the clock edge

With a 45 x 45 um MIM (about 4 pF) on VLOG the worst drop under VAUX while the logic ran was
52 mV at ff_hot, at every rising clock edge. The stand-in dumps 0.4 pF of switched capacitance
and a four-flop divider on one edge at 1.6 V, and the header cannot follow an edge that lasts
a nanosecond.

The decoupling is now 60 x 60 um (about 7 pF), and the drop is 46 mV at ff_hot, 36 mV at tt
and 24 mV at ss_cold. A larger capacitor costs VAUX at switch-on, because it is charged from
the 100 pF reservoir: the step is now 124 mV at ff_hot (1.6 V) and 59 mV at ss_cold (1.1 V),
which leaves ss_cold 90 mV over the brown-out level.
