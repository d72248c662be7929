# aux_pump: a stopped pump drains VAUX back towards VPD

While osc_aux is stopped the pump's clocks rest, and each stage keeps one pfet switch at a
gate-source voltage near zero between its output and a low flying node. The series of
stages then leaks from VAUX back to VPD. With VAUX held at 1.3 V the drawn pump takes
13.6 nA from VAUX at tt with VPD 0.42 V and 38.9 nA at ff_hot with VPD 0.28 V (schematic,
block bench of the drawn aux_pump with both phases held low, `signoff sim` at tt and
ff_hot). The previous pump, with W=8 pfet switches, took 5.0 nA and 16 nA at the same
points in the scratch copy of the same bench. None of this shows in the alwayson bench,
which has no pump.

A pfet between the last stage and VAUX, gated by STOP so that it is off with
its gate at VAUX while the pump rests, would block the path, but aux_pump has no STOP port
today and the core (spice/hiplux_core.spice) would have to pass it.

Fixed since: aux_pump has a STOP port and that switch, and the core passes STOP to it (see
aux-pump-idle-drain.md).
