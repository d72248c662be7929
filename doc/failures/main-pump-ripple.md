# VPD ripple at the first clock choice

The first main pump had 300 pF per stage at about 16 kHz in WR4. Each half period the pump
takes its charge from CIN in a few microseconds and the photodiode refills it over the rest,
so VPD swung by about 100 mV, more than twice the 40 mV allowed at 1 uW. The ripple goes as
the input current times the half period over CIN, so we kept the product of clock and
capacitance and moved to 150 pF per stage at about 30 kHz (a 2 pF smaller timing capacitor and
3x charge current in osc_main). The switch and plate-driver gates were shrunk at the same
time, to hold the gate-drive power from VAUX near where it was.
