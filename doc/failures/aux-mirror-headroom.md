# osc_aux: pfet mirror ran out of headroom at VPD 0.30 V, ss 0 C

With a W=1 L=4 pfet_01v8_lvt diode, the mirror needed almost all of the 0.30 V supply to
carry 0.3 nA at ss 0 C. The nfet copy of the reference and its enable switch were left in
triode, the ramp current fell to a fraction of Iref and the frequency dropped to 0.9 kHz.

The diode and the two ramp sources are now W=8 L=1 and the enable switch is W=4, which
leaves the nfet copy about 70 mV of drain voltage. The frequency at ss 0 C rose to 3.4 kHz
at VPD 0.30 V with a 4 x 4 um timing capacitor.
