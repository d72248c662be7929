# detector_bank: narrow pfet legs were far stronger than their size

The first detectors put the half-LSB, bit 0 and hysteresis legs on the PMOS mirror as single W=0.42 devices with a long L, sized by W/L as a few percent of the W=16 L=4 mirror output. At ss and 0 C the W=0.42 L=8.4 hysteresis leg carried 4.4 pA while the whole mirror output carried 1.8 pA, and with VAUX at 1.1 V a mid-scale detector tripped at 0.21 V instead of near 0.37 V. At VSG 0.55 V (tt) a W=1 pfet_01v8 carries about 13 times the current per square of a W=16 one, so W/L does not set the ratio of narrow devices.

The mirror is now built from W=4 L=8 units only (eight on each side), and no leg sits on it except LD250's bit 3, which is ten more of the same units. The other legs are nfet_01v8 or nfet_01v8_lvt devices at the same L as the device they extend, with W in proportion.
