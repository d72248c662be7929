# detector_bank: the input cascode took the input device's headroom

The first redesigned channel kept an nfet_01v8_lvt cascode of W=1 L=1, gate on the input,
above the input stack. At the 0.25 V trigger it needed 143 mV of gate-source voltage at the
branch current, so the input device sat at 5 mV of drain-source voltage and the stack diodes
at 10 to 20 mV, all out of saturation (tt, operating point of the scratch bank deck). The
trigger then followed the devices' drain voltages rather than their thresholds.

Both cascodes are now four 4/0.5 nfet_01v8_lvt fingers, a quarter of the reference's W/L, so
they need only a few tens of mV at the reference current and the input device keeps about
100 mV of drain-source voltage at every trigger. The comparison node carries the drains of
four small fingers instead of one W=80 device.
