# vlvh_detector: a 3.8 nA detector restarted the aux pump too late at ss_cold

The rail detectors were brought to 3.8 nA at ff_hot with a narrow divider bypassed by MIM
capacitors and long first stages (vlvh-divider-bottom-plate.md, vlvh-comparator-current.md).
At ss_cold that left ABOVE_VL falling 3.2 ms after the rail crossed VL. In the efficiency run
at ss_cold the main clock, which the new reference runs at 50 to 170 kHz there, drew about
43 nA from VAUX. VAUX fell from 1.33 V to 0.94 V before the aux pump restarted, VMAX followed
it under VOUT (1.3 V), the main pump's switches conducted backwards, VPD rose to 0.52 V and the
clock ran faster still. The run delivered -13.5% (schematic, sign-off run of 198d019).

The faster detector of the previous design is back, and the VMAX selector's pfets are W=8
instead of W=2, so that VMAX follows the higher rail when VAUX and VOUT are close. With both
changes the same run gives 35.1% at ss_cold with mean VPD 18 mV over the maximum-power point
(`signoff sim` with a development configuration); the selector alone gave -10.4%. The
detectors' ff_hot draw is back at about 15 nA, which the standby row lists.
