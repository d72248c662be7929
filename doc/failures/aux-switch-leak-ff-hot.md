# aux_pump: pfet switches strong enough at ss 0 C leak backwards at ff 70 C

With the DTMOS drivers in place, the pump's pfet switches set both corners. Plain
pfet_01v8_lvt switches of W=48 L=0.35 gave 14.8 nA into 1.3 V from VPD 0.30 V at ss 0 C and
5 kHz, but at ff 70 C and VPD 0.28 V the same switches leaked so much from each stage
output back into its low flying node that the output current was negative at 10 kHz
(schematic, scratch block benches in build/pump, `signoff sim` at ss_cold and ff_hot). In a
running stage the off pfet sees a gate-source voltage of only the stage's unused margin, a
few tens of mV, so its leakage is close to the VSG=0 value, and every unit of it has to be
pumped again by the stage.

The switches now tie their bodies to their gates as the drivers do, in wells of their own,
and are L=1: the nfets W=30 and the pfets W=32. This trades the two corners. At ss 0 C and
5 kHz the drawn pump gives 10.1 nA into 1.3 V from VPD 0.30 V and 23.3 nA from VPD 0.35 V.
At ff 70 C, VPD 0.28 V and 12 kHz it gives 14.3 nA into 1.3 V for 359 nA of input. Both
15 nA points at VPD 0.30 V (ss 0 C) and 0.28 V (ff 70 C, under 360 nA) are still open, and
neither six stages nor other widths from 24 to 96 um moved both at once.
