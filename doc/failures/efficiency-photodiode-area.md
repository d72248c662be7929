# efficiency: a photodiode whose 1 uW maximum-power point lies low is left near open circuit

The crossing configuration runs the harvester at 1 uW with photodiodes sized so that their
maximum-power point lies at 0.28 V and at 0.35 V (`make crossing-inside`, one `signoff sim` a
corner and point, schematic with the extracted bank, on the working tree of 27d293c):

| Corner | 0.28 V | 0.35 V |
|---|---|---|
| tt | -3.6%, mean VPD 0.340 V, region read WR4 against WR3 | 50.4%, mean VPD 0.388 V |
| ss_cold | no figure: one aux restart in 25 ms, so no whole aux cycle | 9.8%, mean VPD 0.413 V |
| ff_hot | 32.3%, mean VPD 0.321 V | 42.8%, mean VPD 0.330 V |

The limits are 35% at tt and 25% at every corner, so tt at 0.28 V and ss_cold at both points
miss. The bench photodiode (2e6 units) puts its 1 uW point at 0.395, 0.465 and 0.290 V and
passes at all three corners.

## Cause

At 1 uW a photodiode delivers 1 uW divided by its maximum-power voltage, whatever its area:
3.6 uA at 0.28 V and 2.9 uA at 0.35 V. The main clock follows one lvt diode fed from VPD, so at
a given VPD the pump draws the same current whatever photodiode is attached. Below the bench
photodiode's point that draw falls e-fold every 38 mV, and at a fixed VPD it is about 5 times
lower at ss_cold and 5 times higher at ff_hot than at tt. A photodiode with a low
maximum-power point therefore gives more current than the pump takes, and VPD climbs toward
open circuit. A probe of the tt 0.28 V run (VPD, VBN_MAIN, the main clock and the WR outputs
to 3 ms) shows what follows:

- After the main enable at 1.23 ms VBN_MAIN settles within 0.15 ms, but the first main clock
  edge comes 0.45 ms later, and in WR1 and WR2 the clock stays at a few kHz, so VPD rests at
  its open-circuit 0.347 V and the reservoir takes under 20 nA.
- VPD reaches 0.352 V, over its open circuit, so charge flows back into it from the pump,
  and LD370 reads high from 2.6 ms with VPD at 0.336 to 0.347 V, under its 0.37 V trigger. The gain
  then steps down to 4x and the output turns negative. The decode that holds the highest
  gain until the detectors have held (R40) is not built.
- The low regions' pump cannot carry 1 uW in the dim window. Block runs of iref_tune,
  osc_main, control and main_pump with VPD and VAUX (1.2 V) held, tt:

| Region, VPD | Main clock | Current from VPD | Needed at 1 uW |
|---|---|---|---|
| WR2, 0.28 V, as built | 1.1 kHz | 0.05 uA | 3.6 uA |
| WR2, 0.28 V, attempt 2 | 58 kHz | 0.33 uA | 3.6 uA |
| WR3, 0.34 V, as built | 6.6 kHz | 0.32 uA | 2.9 uA |
| WR3, 0.34 V, attempt 2 | 185 kHz | 0.58 uA | 2.9 uA |
| WR3, 0.34 V, attempt 3 | 185 kHz | 0.92 uA | 2.9 uA |

## Attempts

1. Faster WR2 and WR3 clocks: switched charge and discharge legs in osc_main, 11 and 48 more
   units of the W=3 L=4 mirror device from LD370 down and from LD310 down. The legs put about
   6 pF on VBN_MAIN, which the law current charged to only 0.19 V by 1.3 ms after the enable,
   so the main clock had not started: 0.005% at tt, 0.28 V.
2. The same legs as W=0.42 L=0.5 units (10 and 43), which came to 27 and 55 times the WR3 and
   WR2 currents at tt: 2.2% at tt, 0.28 V (region read WR5, mean VPD 0.342 V), -8.4% at
   ss_cold, 0.35 V (VAUX down to 0.98 V), and 59.5% with the bench photodiode at tt (60.5%
   as built).
3. Attempt 2 with the Dickson's stage and output switches four times wider: 5.2% at tt, 0.28
   V (region read WR5, mean VPD 0.342 V) and 9.1% at ss_cold, 0.35 V (mean VPD 0.410 V). The
   WR2 pump at 0.28 V still takes 0.32 uA at 58 kHz and delivers 17 nA, its bottom plates
   alone taking about 0.4 uA at that clock by the model bench's fit. At ss_cold the same legs
   give WR3 39 kHz and 0.28 uA at 0.35 V, and WR4 3.2 kHz and 0.17 uA at 0.38 V, against 2.9
   uA: the law is about five times weaker there, and legs five times stronger again would
   pull the bench photodiode at tt far under its maximum-power point.

None of the attempts was kept. Their netlists were edits of the built netlists in scratch
copies of the tree, run with `signoff sim`.

## Why the clock law cannot close it alone

The same VPD must serve two photodiodes. At tt and 0.34 V a photodiode sized for 1 uW gives
2.9 uA, while the bench photodiode at 100 nW gives about 0.3 uA there, so no law of
VPD alone can take the right current from both. A law sized for 1 uW at every VPD must also be
free of the lvt diode's process and temperature spread, which needs a resistor-based
reference: at the nanoamperes that fit the always-on budget that is over 100 MOhm of poly. In
a scratch run of the averaged model (its modules and the model bench's parameters at each
corner) with such a law, the 0.28 and 0.35 V photodiodes reach 47 to 62% at tt and ss_cold, but
the bench photodiode at 50 and 100 nW falls to VPD near 0.25 V with 30 to 37%, and a law 30%
too strong pulls even the 1 uW bench photodiode down to that level. No fix is built, so
the rows stand on the pending list. Closing them needs a main pump whose low regions carry
1 uW in the dim window, a reference whose draw does not follow one photodiode area, and the
R40 decode hold, which is more than a change of the clock law.
