# detector_bank: LD250's bottom diode was not saturated

LD250 first used the same three-device stack as the others (nfet_01v8 input over two nfet_01v8_lvt diodes), made wide to bring the trigger down to 0.25 V. The bottom diode then sat at 66 mV, about 2.5 kT/q, and the one above it at 54 mV. Their currents depended on their own drain voltage, so the weight of each bit changed with the other bits: at tt the steps alternated between 6.4 and 10.5 mV in the upper half of the codes, 58 percent off the mean step.

LD250 is now an nfet_01v8 input over a single nfet_01v8 diode, which sits at 115 mV at tt, with bit 3 as ten extra mirror-output units switched in while the bit is set. Its steps are within 4 percent of the mean at tt and 5 percent at ss 0 C, and within 20 percent at ff 70 C.
