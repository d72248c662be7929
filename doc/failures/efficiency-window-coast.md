# efficiency: the window could end while VAUX coasted

The efficiency bench averaged the output from 1 ms after the main enable to the end of a
4.5 ms run, cut to whole aux cycles only where two aux restarts fell in it. At tt only one
did, so the window ran from 1.9 ms to 4.5 ms and ended while VAUX coasted down from VH on its
100 pF with the aux pump stopped: the aux pump's share of the photodiode was partly left out.
That run printed 62.2% at tt.

The bench now pauses its transient at the first main enable, then at the first aux restart at
least 1 ms later, and ends at the next restart, and the measurement refuses a run without two
such restarts. Over that whole aux cycle tt gives 60.8% (window 1.76 ms), ss_cold 25.4% and
ff_hot 40.1% (`signoff sim signoff/hiplux.toml efficiency --corner ...` on the schematic).

A shorter run was tried first: VPD started at its maximum-power point and VAUX at 1.42 V, to
skip the cold start. At ss_cold the level detectors then had not settled 3 ms later (their
outputs take milliseconds there), the region decode stayed in the lowest region and the main
pump delivered nothing (-0.7%). The run starts from 0 V again, as the macro does.
