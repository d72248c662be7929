# aux_pump: clock driver pfets leak at ff 70 C when sized for ss 0 C

At VPD 0.30 V the nfet_01v8_lvt gives only about 0.4 nA per um at ss 0 C, so the last
driver of each phase needs a 300 um nfet and a pfet of similar drive. A pfet_01v8_lvt of
that drive leaks about four times its ss 0 C on current at ff 70 C, whatever its length
(ratio 0.21 at L=0.35, 0.27 at L=1, 0.18 for a stack of two). The first drivers (L=0.35,
W=16) drew 0.91 uA from VPD at ff 70 C with the oscillator stopped.

The driver pfets are now L=1 with W=80 in the last stage, which brings the stopped draw at
ff 70 C down to 66 nA at VPD 0.30 V. That is still too much for cold start at 20 nW, and
the smaller pfets slow the clock edges at ss 0 C (see aux-ss-cold-edges). The fix we
intend is to drive the last pfet gate from the stage 1 output through a level shifter, so
that the off pfet sees a reverse gate voltage of about VPD.
