# detector_bank: mismatch of short stack diodes widened the step at the top bit

The first mismatch run gave -7.3 mV for LD370 at tt. That sample's step from code 7 to code 8 was 11.0 mV against 8.4 mV nominal, and its tap sat 0.1 mV above the trial trigger, too little to settle. The step at the top bit is the bit-3 weight less the three lower weights, so it carries the mismatch of every leg, and the nfet_01v8_lvt diodes of LD370 and LD420 were only about 40 square microns at L=2.

The stack diodes and their legs now keep their W/L with four times the area (L=4 in LD370 and LD420, L=2 in LD310). Over 16 samples at tt the step from code 7 to code 8 of LD370 has a standard deviation of 1.0 mV, and no step of any sample is more than 25 percent off that sample's mean step.
