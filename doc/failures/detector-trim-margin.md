# detector_bank: the redesigned bank misses the trimmed trigger rows and the cold efficiency

The sign-off run of e6ba49c (extracted bank, 16 mismatch samples) found the trimmed triggers
within 10 mV at tt in 15 samples of 16. In sample 4 the search gave LD370 code 7, 10.8 mV low,
where code 8 would have been 5.1 mV high: that sample's step from code 7 to code 8 is 16 mV
against a mean step of about 8.4 mV, and the half-LSB leg moves the trial trigger by half the
mean step only. The bit-3 leg sits on the mirror's output side, and its mismatch against the
rest of the mirror, summed with that of the lower legs, lands in this one step.

At ss_cold the errors lean low, from -2.7 to -10.1 mV over the samples that had finished when
this note was written (sample 6: -10.1 mV). A decision that the 1 s step cannot resolve reads
low, and at ss, 0 C a detector needs 0.45 s for 5 mV of overdrive, so a trial trigger less than
about 2.5 mV under the tap is taken as over it. With a mean step of 7.7 mV there, the rounding
and that bias add up to about -6.5 mV before mismatch.

Both rows were met by the old bank (worst -6.0 mV), so this is a regression and it is not on
the pending list. The next steps are larger mirror units for the bit legs (their current
mismatch falls with the square root of their area), and a faster decision at ss_cold (R24),
which removes the low bias.

The same run gave -11.2% efficiency at ss_cold (35.1% with the old bank), with the WR outputs
reading region 3 while mean VPD, near 0.52 V, selects region 5. The new reference carries
about a tenth of the old one's current at ss, 0 C (the bank draws 3.95 nA at ff_hot against
14.9 nA before), so after READY rises at the main enable LD370 and LD420 take milliseconds to
cross even with 100 mV of overdrive, and the efficiency window runs on too high a gain. Scaling
every branch of the bank by about four would restore the old current at ss_cold, and the speed
with it, at about the old standby draw at ff_hot.

A first check of that step, outside CI on the schematic only: with every reference leg,
cascode and stack of xschem/draw/sizes.spice given four times its fingers (mirror unchanged),
the triggers at code 8 moved by under 5 mV (248, 307, 374 and 427 mV at tt), the bank drew
0.81 nA at tt and 15.4 nA at ff, 70 C (VPD 0.42 V, VAUX 1.3 V), and a detector 5 mV over its
trigger at ss, 0 C read high 34 ms after the strobe. It is not drawn or signed off yet.

## Fix

Every reference unit, cascode finger and stack finger is now wider rather than more numerous,
so that the drawn rows keep their length: reference units 8/0.5 (four times), cascode fingers
16/0.5 (four times), and stack fingers about three times as wide (11.4, 10, 10.1 and 10.8 um
for LD250 to LD420), which put the triggers back near their targets and midway between ss, 0 C
and ff, 70 C. Four-times-wider stacks had put every trigger about 20 mV low at tt (schematic,
DC sweeps run by hand): the wide fingers do not scale like the extra fingers of the first check. Mirror units twice as wide
(4/4) were tried as well and dropped: a detector 5 mV over its trigger at ss, 0 C then had not
decided after 300 ms, against 37 ms with the 2/4 units (schematic, run by hand on scratch
netlists).

The leg counts were changed too. With 18, 2 and 10 reference units, 12 and 3 mirror input units
and 8 and 10 output units, the step from code 5 to 6 and from 13 to 14 (bit 1 set, bit 0
cleared while bit 2 is set) was about 60% over the mean step at every corner on the schematic,
because a reference leg's share shrinks as the other reference leg is switched in. Counts of
15, 2 and 8 on the reference, 13 and 3 on the input side and 10 and 12 on the output side keep
every step within 25 to 36% of the mean at ss, 0 C, tt and ff, 70 C (schematic, codes 0 to 15,
DC sweeps of the bank run by hand on the sizes of f405284), with the same mean step.
