# cal_header bench: m on a standard cell was ignored

The logic's leakage was first written as a few sky130_fd_sc_hd cells with m=48 or m=120.
ngspice warns that m on the instance line is overridden, and the cells' own device models
carry m=1, so each copy leaked as one cell: an inv_1 with m=100 drew 28.7 pA at ff_hot, the
same as with m=1. The stand-in would have understated the leakage by a factor of about 100.

The bench now stands in for the idle cells with the cells' own devices held off, 1100 um of
nfet_01v8 and 200 um of pfet_01v8_hvt at L=0.15, sized from a dfrtp_1 (0.55 nA) and a small
gate (0.05 nA) at ff_hot.
