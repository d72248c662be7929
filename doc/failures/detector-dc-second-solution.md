# trim: DC points on the four-times bank at ss_cold agree on a wrong trigger

With every reference and stack branch of the bank made four times wider, the trim bench at
ss_cold (extracted bank, mismatch sample 1, run by hand on the working tree before f405284,
with the earlier leg counts) gave LD420 at code 13 a trigger of 407.84 mV, with
every DC point of its bisection and both confirming points in agreement. The same deck, bisected
over the wide span instead of the near one, gave 411.57 mV, and strobed readings (READY low for
1 ms, then read 1 s later, as a search decision is read) gave 411.88 mV. The nominal bank at
ss_cold stopped on LD310 with "the output does not stay above 0.55 for 0.001 after any rise" in
the rising sweep that stood in for disagreeing points.

Cause: an operating point that needs gmin or source stepping can land on a second solution,
with the comparison node x near 0.55 V and the starved stage's output near 0.42 V, and a DC
sweep that starts there stays on it. A sweep of LD310's tap from 301.8 to 322.3 mV with reltol
at 1e-5 (extracted nominal bank at ss_cold, scratch decks run by hand on the working tree
before f405284) held x at 0.545 V over the whole range, where the default tolerances took x from 1.05 V
to 0.31 V across 308 to 310 mV. The circuit in time never reaches that state: READY low holds x
at VAUX and clears y, and every decision starts from there.

The trim_drift runs of the sign-off runs of e6ba49c and cb73d31 (extracted bank) also stopped,
on a ValueError, where the one wrong point was the outermost point of the bisection, so that no
low point lay under the first high one.

Fix: the triggers are no longer bisected over DC points at all. Each reading is taken as a
search decision is, READY low for 1 ms and the output read 1 s later, from its own strobe, so it
cannot land on the second solution; at ss_cold such a reading costs about 1 s of CPU against
about 1.7 s for a DC point that needs gmin stepping. A detector that has not decided by the end of
its settle reads low, so at ss, 0 C a trigger can read up to about 1 mV high (a detector 1 mV
over its trigger decides in about 0.11 s there, schematic, run by hand on a scratch netlist).
The rising sweep and its flip-band reading are gone. Reading triggers this way also brought the
bank's own trim bench at ss_cold under its 30-minute time-out, which the DC readings passed on
a loaded machine (17.8 minutes in the sign-off run of 3700226).

The host level for a given tap, as the decision time needs for its reading 5 mV over a trigger,
now comes from a straight line fitted to the taps read. TAP_FRACTION alone put that reading
about 3 mV low in the bank's own bench, where the host's 10 kOhm dropped 4 mV under four 5 MOhm
bench dividers, so the decision times printed before were taken at about 1.6 mV of overdrive.
The bench dividers are now 20 MOhm each, together the 5 MOhm load of cal_divider.
