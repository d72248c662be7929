# osc_aux: the burst stop settled in its linear region

osc_aux stops its clock while VPD is under a trip near the photodiode's maximum-power point
in cold start, so that a fast corner cannot pull VPD down. The trip is set where one
nfet_01v8 with its gate on VPD outgrows two nfet_01v8_lvt diodes in series across VPD. The
threshold difference of the two device types is nearly constant over the corners (the VPD
for 100 pA differs by 66 to 71 mV at ss_cold, tt and ff_hot), and the sizes add a PTAT term.

The first detector had its pfet mirror diode in series with the lvt stack, so the pfet
threshold took part of VPD, and the trip moved from 0.16 V at ss_cold to 0.28 V at ff_hot.
With the mirror fed from a copy of the stack current instead, outside the sense path, it
moved from 0.24 to 0.30 V (a VPD sweep at 0, 27 and 70 C at each corner, scratch deck).

In the aux converter's cold start at ff_hot the loop then settled where the comparison node
sat in its linear region: LOW and RUN hovered at 0.25 V, the clock ran at a fraction of its
speed with 10 us edges, and the run cost 36 CPU seconds a simulated ms. A hysteresis of a
few mV that added pull-up current to the comparison node had no effect, because that node
sits within 50 mV of VPD when LOW is high and the extra source has no drain voltage left.
The hysteresis now removes a share of the pull-down instead (MSENSEX, a W=0.42 L=4 nfet_01v8,
switched off while LOW is high by a regular-Vt nfet, since an lvt switch leaks a share of the
comparison current at ff 70 C). The trip device is a W=1 L=2 nfet_01v8, because W=1 L=1 sits in
a bin with a model warning at ss. On a 25 mV/ms VPD ramp the trip is 0.263 V rising and 0.231 V
falling at tt, and 0.268 and 0.267 V at ff_hot (schematic).

At ss_cold the detector's logic carries picoamps, so on the same ramp it releases at 0.262 V
but halts only at 0.171 V. That corner needs no burst stop, since its clock cannot draw the
photodiode's current there. In the auxstart bench the aux clock then holds mean VPD at 1.5 mV
under the maximum-power point at tt and 6.1 mV under it at ff_hot.
