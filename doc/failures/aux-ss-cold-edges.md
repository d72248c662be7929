# aux_pump: no output current at ss 0 C

At ss 0 C and VPD 0.30 to 0.34 V the pump delivers no current at VAUX 0.9 V or above,
although it delivers 113 nA at 1.1 V at tt (VPD 0.395 V) and 135 nA at 1.3 V at ff 70 C
(VPD 0.30 V). The driver chain delays each phase by about 100 us and its falling edges
take about 40 us, so the two clocks of a stage spend a large part of each cycle in an
overlap where the cross-coupled switches conduct backwards. The stage 1 output stays near
0.35 to 0.40 V instead of 0.55 V.

This is open. Faster falling edges are needed at ss 0 C, either from a steeper taper with
wider nfets or from fewer, larger stages in the chain.
