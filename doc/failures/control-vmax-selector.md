# control: a long VMAX selector starved the main pump's gate drive

To cut standby leakage at ff_hot the VMAX selector's two pfets were lengthened from W=2 L=0.15
to W=1 L=1. In normal operation VAUX and VOUT sit within a threshold of each other, so VMAX
lives on the subthreshold current of these devices while the main pump's level shifters draw
their gate charge from it. An efficiency run at ss_cold on that tree (schematic, `signoff sim`
with a development configuration) delivered a negative output power (-10.8%) with mean VPD
47 mV over the maximum-power point.

The selector is back at short devices, now W=8 L=0.15, so that VMAX also holds when the new
reference runs the main clock at 50 to 170 kHz at ss_cold (vlvh-slow-restart-ss-cold.md). Its
leakage at ff_hot counts in the standby row.
