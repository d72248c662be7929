# detector_bank: outputs came up high and released 10 to 20 ms later

With VAUX ramped from 0 to 1.3 V in 1 ms and VPD held at 0.34 V (bank alone, codes at
mid-scale, tt, schematic, a scratch deck under `signoff sim`), all four outputs came up high
with the rail. WR3 fell at 12.9 ms and WR2 at 16.3 ms. Each comparison node x starts at 0 V,
where the output stage reads "VPD above the trigger", and only the mirrored reference current
of about 0.1 nA charges its picofarads back up. Every harvester run so far ended within about
5 ms, so the bank read WR5 in every efficiency window.

The bank now has a READY input, tied to MAIN_EN in the core. A minimum-size pfet_01v8 on each
x holds the node at VAUX, so every output is low, until READY rises at the first VH crossing.
In the same deck with READY rising at 6 ms, WR2 and WR3 never rise at VPD 0.34 V. At VPD 0.39 V
LD370 reads high 1.7 ms after READY at tt. The hold draws what the bank draws in operation
(1.0 nA at tt, 15 nA at ff_hot), because the input legs still run while x is held.

A detector whose input sits only a few mV over its trigger still takes milliseconds to pull x
down, and one whose input falls through its trigger takes about ten at tt (the ramp bench reads
WR2 falling at 0.34 V on a 3 mV/ms ramp). That is the node capacitance of R24, which the bank's
redesign removes.
