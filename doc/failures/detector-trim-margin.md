# detector_bank: the redesigned bank misses the trimmed trigger rows by up to 0.8 mV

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
