# cal_header: a pfet_01v8_hvt bin leaked 81 pA at ss, 0 C

The first drawing used pfet_01v8_hvt at W=0.42 L=0.5 in every gate. With the logic off the
header then drew 1.06 nA from VAUX at ss_cold, twice as much as at ff_hot. A single device
at that size leaks 81 pA at ss, 0 C with its gate at the source, against about 0.01 pA for
W=0.55 L=0.5, L=0.35 or L=1 at the same width. With ngspice's model check on, the W=0.42 L=0.5
device stops the run at ss ("Fatal: Dsub = -0.0586198 is negative"), and sign-off runs with
the check off.

Every pfet_01v8_hvt in the gates is now W=0.55 L=0.5. The draw with the logic off fell to
1.0 pA at ss_cold (bench cal_header, schematic, `signoff sim` at ss_cold).
