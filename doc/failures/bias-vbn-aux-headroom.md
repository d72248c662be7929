# iref_tune: 50 pA at VPD 0.2 V does not fit the VBN_AUX diode

The output diode is an nfet_01v8 W=1 L=4, which needs about 0.27 V of gate voltage for 50 pA and 0.33 V for the 230 pA that the target line gives at 0.3 V. A branch powered from VPD alone cannot lift VBN_AUX above VPD, so the full reference current on VBN_AUX is out of reach below about 0.35 V.

VBN_AUX now carries one eighth of the reference. A pfet_01v8_lvt diode (W=4 L=1) from VPD sits above the output diode and splits VPD roughly in half. An nfet copy of that current feeds a 1:8 pfet_01v8 mirror on VAUX, which drives the VBN_MAIN diode with the full current (49 pA at 0.2 V to 4.3 nA at 0.5 V at tt). The auxiliary oscillator must mirror VBN_AUX with eight times the width to see the same current.
