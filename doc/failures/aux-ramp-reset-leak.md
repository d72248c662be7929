# osc_aux: ramp reset leaked more than the ramp current at ff 70 C

The first osc_aux discharged each timing capacitor with a 1:1 copy of the reference
current and reset it to VPD with a pfet_01v8_lvt. At ff and 70 C that pfet leaks about
1.8 nA per um with its gate at VPD, six times the 0.3 nA bench reference at VPD 0.30 V, so
the ramp never reached the comparator threshold and the oscillator stopped with PH2 high.

The ramps now charge upward from a pfet mirror of the reference and reset to VSS through
an nfet_01v8_lvt, whose off current at ff 70 C is about 11 pA per um. The oscillator runs at
ss 0 C, tt 27 C and ff 70 C in benches/auxconv.sp and in the block runs under /tmp.
