# control: latch pfets sat in a model bin with a negative Pclm

The long-channel latch pairs used pfet_01v8_hvt at W=0.42 L=8. At ss that size falls in a
BSIM4 bin whose Pclm is negative, and ngspice stops on it ("Fatal: Pclm = -0.0463839 is not
positive") as soon as its model check is on. Sign-off runs with `set ng_nomodcheck`, so the
benches went on with an invalid model and nothing flagged it.

The twelve latch pfets are now L=6 at the same width, and the nfets stay at L=8. A single
device at W=0.42 L=6 passes the check at ss where the L=8 device fails it (schematic, decks
run by hand at ss with the check on, in build/pump/modcheck). The latches keep their 400 fF
MIM per node, which is what holds them against single-step flips. With the check on, the two
or2_1 cells also warned (a negative Eta0 in their W=0.42 nfets), so each is now a nor2_1 and
an inv_1. The main-enable latch still clears in the brown-out and not in the dim dips at
every corner (bench latch, `signoff sim` at each corner).
