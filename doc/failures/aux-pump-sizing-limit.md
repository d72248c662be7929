# aux_pump: no switch, driver or capacitor size meets both cold-start corners

In each cross-coupled stage the switches are driven by the opposite flying node, so their
gate drive is the stage's own voltage step, not VPD. At ss 0 C, VPD 0.30 V and 1.3 V out,
the steps of the present pump are 0.14, 0.21, 0.21, 0.22 and 0.22 V, and the pump gives
10.1 nA. At ff 70 C, VPD 0.28 V and 12 kHz it gives 14.3 nA for 359 nA of input. Of that
input, 347 nA passes through the clock drivers: about 76 nA is drawn by the DTMOS drivers
at rest, about 2.4 nA per kHz charges their own capacitance, and the rest is charge the
flying capacitors pass back at the clock edges or lose through the off switches (about
14 nA from VAUX with the clocks running and the pump giving nothing).

We swept the block on its own (scratch netlists and block benches in build/pump2, the
schematic pump's figures reproduced first with `signoff sim` at each corner). Each
change moved the two corners in opposite directions:

| Change | ss_cold, 0.30 V, 5 kHz | ff_hot, 0.28 V, 12 kHz |
|---|---|---|
| present pump | 10.1 nA | 14.3 nA, 359 nA in |
| drivers at half width | 7.2 nA | 13.7 nA, 315 nA in |
| drivers at 1.5 times the width | 11.2 nA | 14.3 nA, 401 nA in |
| stage 1 switches twice as wide | 11.0 nA | 11.3 nA, 367 nA in |
| output stage switches half as wide | 8.8 nA | 16.6 nA, 361 nA in |
| switches twice as wide | 12.3 nA | -4.3 nA |
| flying capacitors 28.8 pF (288 pF in all) | 10.9 nA | 28.3 nA, 449 nA in |
| six stages, same total capacitance | 9.7 nA | 25.5 nA, 440 nA in |
| four stages, same total capacitance | 8.4 nA | -17 nA |
| clocks without the non-overlap gap | 10.4 nA | 11.7 nA, 290 nA in |
| nfet switches with their body on the stage input, no DTMOS | 7.9 nA | 18.1 nA, 323 nA in (23.2 nA, 359 nA in at 14 kHz) |

At ff_hot, 18 kHz gives 29 nA for 454 nA of input. The 15 nA at ss_cold and the 30 nA
for 360 nA at ff_hot are therefore still open. They need a gate drive larger than the
stage step, for example switch gates driven from a separate small pump of twice the clock
amplitude, and drivers whose rest current does not grow with a forward-biased body at
70 C.

The stopped pump is a separate matter (see aux-stop-leak.md). A pfet_01v8 of W=10 L=0.5
between the last stage and VAUX, body on VAUX, gate on STOP, cuts the draw from VAUX at
1.3 V with the clocks parked from 38.9 nA to under 0.01 nA at ff_hot and from 13.6 nA to
under 0.01 nA at tt, and leaves the running figures unchanged (10.1 nA at ss_cold,
14.3 nA at ff_hot, 82 nA at tt into 1.1 V; scratch block benches with the gate tied to
VSS or VAUX). It needs a STOP port on aux_pump, which the core would have to pass, and
its start from VAUX at 0 V had not been simulated then. It has since been built, with the
STOP port passed by the core (see aux-pump-idle-drain.md).
