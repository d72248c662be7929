# osc_aux: the ramp sources ran out of headroom at ss 0 C

With a W=8 L=1 pfet_01v8_lvt mirror diode, the mirror needed almost all of VPD to carry the
reference at ss 0 C. The nfet copy and its enable switch were squeezed into triode, and the
ramp comparator, an inverter with a W=1 L=1 lvt pfet against a W=1 L=0.5 lvt nfet, tripped
at 0.33 V of a 0.35 V supply, where the ramp source had almost no drain voltage left. The
ramp current fell to about a third of the reference and the clock ran at 3.8 kHz at VPD
0.35 V (iref_tune's new law, osc_aux and aux_pump on their own, VAUX held at 0.8 V,
`signoff sim` at ss_cold), against the 5 kHz that the cold start needs.

Each change was run at the same point:

| Change | Clock at VPD 0.35 V, ss 0 C |
|---|---|
| first design (W=8 mirror, 4 x 4 um timing capacitors) | 3.8 kHz |
| mirror diode and ramp sources W=8 to W=16 | 4.5 kHz |
| comparator with a W=2 nfet and a W=0.42 L=1 pfet, so that it trips under VPD/2 | 4.8 kHz |
| timing capacitors 3.5 x 3.5 um | 5.4 kHz |

The mirror diode now takes about 0.2 V of VSG at ss 0 C, which leaves the copy 0.11 V of
drain at VPD 0.35 V. In the final schematic the bias copy is two of iref_tune's law devices
(nfet_01v8_lvt W=0.42 L=8, m=2) and the phase drivers are W=8 and W=4 at L=0.5; with the
current aux_pump as load the clock runs at 9.9 kHz at VPD 0.35 V, ss 0 C, with edges of 6.5%
(rising) and 5.0% (falling) of a half period (schematic).
