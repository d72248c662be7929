# cal_clock: stuck mid-rail, short resets and bursts of pulses

## Cause

The first clock had a plain comparator and a current-starved inverter driving the reset
switch. It found a DC point with the ramp at the trip level and the switch half on, and never
oscillated. A hold path gated by the ramp gave it hysteresis, but that hold let go as soon as
the ramp fell about 100 mV, so at ff_hot the reset sometimes ended with the ramp still at
0.2 V and the next period came out a third short. With the hold released by a delayed copy of
CLK instead, the delay node recharged in a few ns once CLK fell, while Y was still on its way
down through the starved inverter. At 1.6 V and ff_hot the hold then caught X again and the
clock fired bursts of pulses 15 us apart.

## Fix

The reset switch MR is driven from CLK, so CT empties in nanoseconds on every pulse. The
latch around X and Y holds X low through MFN and MFH, and MFH's gate DB falls and rises
through current-limited devices, about 10 us each way. A Y left at 0.35 V by the leakage at
ff, 70 C no longer turns MFN on, because MFN and the Y inverter have L=1. The bench
(benches/cal_clock.sp) shows one pulse a period at every corner and at 1.1, 1.3 and 1.6 V.
