# vlvh_detector: the tap divider lags a moving rail

With divider stages of pfet_01v8_lvt W=0.42 L=4, each stage carried only a few pA and the taps, loaded by about 100 fF of pull-down gates, lagged VAUX. On a 0.18 mV/us ramp at tt the VAUX/4 tap read 0.236 of VAUX instead of 0.25 and every level came out 60 mV to 200 mV late. Widening the stages to W=1 L=1 brought the taps within 1% of their ratio on the same ramp, for about 0.1 nA more at 1.3 V.

The sense nodes still switch on tens of pA, so on the 0.2 mV/us ramp of the vlvh bench the crossings are about 50 mV late rising and early falling, against DC levels within 10 mV of target at tt. At ss_cold the divider is slow enough during the ramp from 0 V that ABOVE_MIN is asserted below 0.8 V. Both are open.
