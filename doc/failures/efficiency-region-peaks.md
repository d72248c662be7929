# efficiency: the regions follow VPD's peaks at tt

The efficiency bench now prints the share of its aux-cycle window that each WR output is above
0.7 V, the region those outputs show for most of the window, and the region of mean VPD. At tt
(`signoff sim` on the work tree's schematics at 09:30 UTC) all four outputs were high for the
whole 1.43 ms window, so the bank read WR5, while mean VPD was 0.393 V, in WR4
(region_error = 1). VPD swung by 57 mV peak to peak, so its peaks passed LD420 at 0.42 V. The
tracking itself was good (track_mv = -1.2).

This is R30, with R31 behind it: LD420 comes up high with VAUX and does not release within the
run, and the ripple's peaks would hold it there even if it did. The fix is a detector that
reads the mean (a filter at its input, or a reading at a fixed clock phase), a release within
the run, and VPD ripple within 40 mV, which the vpd_ripple row holds.
