# coldstart: at ff_hot VAUX stalls near 1.0 V

With 100 nW available and the photodiode open at 0.35 V, the cold start at ff_hot (work tree's
schematics at 10:10 UTC, `signoff sim` of the coldstart bench) ran the whole 30 ms without a VH
crossing. The aux clock started at 0.07 ms and VPD stayed at 0.27 to 0.28 V, on the
maximum-power point of 0.2775 V, so the clock no longer drags the photodiode down as in R15.
VAUX rose to 0.75 V at 5 ms and 0.95 V at 10 ms and then flattened: 0.99 V at 20 ms and 1.00 V
at 30 ms, under the dim VL of 1.08 V.

The aux pump's output at 70 C levels off where its delivered current meets the rail's leakage
and the always-on loads, a little under 1 V. The fix is on the aux pump: its output current at
1.1 to 1.3 V from VPD 0.28 V at ff_hot must exceed the standby load with margin (the aux_pump
budget of 15 nA at 1.3 V), which the aux-only cold-start bench shows at every corner. See also
aux-switch-leak-ff-hot.md.
