# vlvh_detector: narrow and short hvt pull-ups were far stronger than their size

The reworked comparators first used W=0.42 and L=0.5 devices to keep the sense nodes light. The pfet_01v8_hvt hysteresis leg of W=0.42 L=0.5 then carried more current than the W=2 L=0.5 pull-up beside it (271 pA against 196 pA at VSG 0.65 V, tt), and an L=0.5 hvt device carried five times the current of an L=1 one. The hysteresis of the dim VH detector came out near 100 mV in DC instead of about 10 mV.

Every pull-up and pull-down is now a W=1 L=1 unit (pfet_01v8_hvt or nfet_01v8_lvt), ratioed by m, and a weaker device is made by a longer L on the same W. The hysteresis legs are single units with L from 1.5 to 4.
