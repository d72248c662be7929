# detector_bank: the simulator's junction shunt moved the triggers at ss_cold

At ss and 0 C the reference runs on about 5 pA and the whole bank on 62 pA. ngspice puts gmin across every junction, 1 pS by default, which adds about 1 pA per volt to each high-impedance node. With the default, LD310's trigger at mid-scale fell by about 40 mV at ss 0 C, and LD420 gave no clean trip at all. At tt the shift was about 4 mV and at ff 70 C it was negligible.

The trim decks set gmin to 1e-15 S, which moves the ss 0 C triggers by 0.4 mV or less against 1e-14 S. Any other deck that simulates the bank at ss_cold needs the same option, or its triggers are not the trimmed ones.
