# detector_bank: 40 ms per search decision left small overdrives undecided

The first search read each detector 40 ms after setting the trial code. At tt the nominal bank then chose code 7 for LD310, LD370 and LD420 where code 8 was right: the tap was 0.6 mV above the trial trigger, and a detector carries its output across in about 72 ms for 1 mV of overdrive, 23 ms for 3 mV, and 258 ms for 3 mV at ss 0 C. The time scales with the overdrive and with the reference current, which is 13 times lower at ss 0 C than at tt.

Each decision now waits 0.5 s, enough for about 2 mV of overdrive at ss 0 C. A decision that has not settled can only err when the tap is within that overdrive of the trial trigger, so it moves the result by at most one code next to a rounding boundary. The calibration logic needs the same wait.
