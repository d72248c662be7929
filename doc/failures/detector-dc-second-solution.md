# trim: DC points on the four-times bank at ss_cold agree on a wrong trigger

With every reference and stack branch of the bank made four times wider, the trim bench at
ss_cold (extracted bank, mismatch sample 1) gave LD420 at code 13 a trigger of 407.84 mV, with
every DC point of its bisection and both confirming points in agreement. The same deck, bisected
over the wide span instead of the near one, gave 411.57 mV, and strobed readings (READY low for
1 ms, then read 1 s later, as a search decision is read) gave 411.88 mV. The nominal bank at
ss_cold stopped on LD310 with "the output does not stay above 0.55 for 0.001 after any rise" in
the rising sweep that stood in for disagreeing points.

Cause: an operating point that needs gmin or source stepping can land on a second solution,
with the comparison node x near 0.55 V and the starved stage's output near 0.42 V, and a DC
sweep that starts there stays on it. A sweep of LD310's tap from 301.8 to 322.3 mV with reltol
at 1e-5 held x at 0.545 V over the whole range, where the default tolerances took x from 1.05 V
to 0.31 V across 308 to 310 mV. The circuit in time never reaches that state: READY low holds x
at VAUX and clears y, and every decision starts from there.

The trim_drift run of the previous sign-off run also stopped, on a ValueError, where the one wrong
point was the outermost point of the bisection, so that no low point lay under the first high one.

Fix: each bisected trigger is now checked by two strobed readings 1 mV either side of it; where
those or the DC points disagree, the trigger is bisected over strobed readings between the
points that bracket it, or over every point read when the wrong one is the outermost. A strobed
reading that has not decided by the end of its settle reads low, so at ss, 0 C such a trigger can
read up to about 1 mV high (a detector 1 mV over its trigger decides in about 0.11 s there,
schematic). The rising sweep and its flip-band reading are gone.
