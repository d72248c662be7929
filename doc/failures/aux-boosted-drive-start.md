# aux_pump: a clock drive boosted from the stage 1 output did not start

At ss 0 C and VPD 0.35 V an nfet_01v8_lvt carries about 1.3 nA per um, so 10 us edges on
the 51 pF of CKA or CKB need about 1000 um of nfet. A pfet_01v8_lvt sized for the same edge
leaks at ff 70 C and VPD 0.28 V about as much as it conducts at ss 0 C (0.2 to 0.3 for L from
0.35 to 1), which is the conflict that aux-driver-leakage.md describes. We first tried to
power the last driver gates from a rail at the stage 1 output, about twice VPD, so that the
nfet would see a gate drive of 2 VPD and the off pfet a reverse gate voltage.

It never started (schematic, scratch netlists of the block and block benches in build/pump,
`signoff sim` at ss_cold). Before the pump runs, the stage 1 output rests at about 0.28 V,
under VPD, so the boosted rail sat at 0.15 to 0.2 V, the last gates could not swing, CKA
stayed near VPD and the flying nodes never rose above VPD. A selector that held the rail at
VPD while VAUX was low kept it up for a few cycles, but a last nfet sized for the boosted
drive was too weak to swing the clocks from VPD alone, and the rail fell again as VAUX rose.

The drivers now run from VPD alone and tie each body to its gate (DTMOS, the nfets in deep
n-well). A device then sees a forward body bias of VPD only while it conducts, which gives
about ten times the current of a plain lvt device of L=1 at ss 0 C and VPD 0.35 V, while its
off state is unchanged. With three inverters of taper 8 the
edges on CKA and CKB are 3.0 us at ss 0 C, VPD 0.35 V and 5 kHz, 3% of a half period, and
5.9 us at VPD 0.30 V (block bench of the drawn aux_pump, `signoff sim` at ss_cold). CK is the
inverse of PH, so a stopped oscillator parks both clocks high with the last pfets on, where
they do not leak.
