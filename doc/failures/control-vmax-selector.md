# control: a long VMAX selector starved the main pump's gate drive

To cut standby leakage at ff_hot the VMAX selector's two pfets were lengthened from W=2 L=0.15
to W=1 L=1. In normal operation VAUX and VOUT sit within a threshold of each other, so VMAX
lives on the subthreshold current of these devices while the main pump's level shifters draw
their gate charge from it. An efficiency run at ss_cold on that tree (schematic, `signoff sim`
with a development configuration) delivered a negative output power (-10.8%) with mean VPD
47 mV over the maximum-power point.

The selector is back at W=2 L=0.15. It costs about 0.7 nA of standby at ff_hot, which the
standby row still counts.
