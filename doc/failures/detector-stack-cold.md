# detector_bank: taller nfet_01v8 stacks lost the triggers at 0 C

Stacks of three to five nfet_01v8 units under the input (input over two to four diodes) came
closest to a flat trigger between 0 and 70 C when each device was written as one nf device:
within 5 mV at tt for triggers from 0.25 to 0.5 V. Written as unit fingers, as the layout
is extracted, the same stacks fell 15 to 60 mV at 0 C at tt and 90 to 185 mV at ss, 0 C,
because each device then sat at under three kT/q of drain-source voltage on the few pA of the
cold reference. Their corner spread was also about 64 mV either side of tt, wider than the
16 codes can cover.

The bank uses the two-device stack of the reference design (an nfet_01v8 input over one
nfet_01v8 diode of the same size) for all four triggers, sized per trigger. It holds its
trigger at ss, 0 C, and its spread at the corners fits the trim range, but its trigger rises
with temperature, about 0.2 mV/K for LD250 to 0.7 mV/K for LD420 at tt. That drift is the
open row trigger_drift.
