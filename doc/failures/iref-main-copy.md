# iref_tune: the VBN_MAIN copy drew from VAUX with the main clock off

The first reference copied its current into the VAUX domain through a W=1 L=4 nfet_01v8
whose drain sat at about 0.9 V while its diode sat at 0.15 V. At ff_hot, VAUX 1.3 V and VPD
0.42 V, DIBL raised the copy about 4.7-fold, and the 1:8 pfet mirror that fed VBN_MAIN stayed
on with the main clock off: 31.7 nA from VAUX in all.

The copy is now four nfet_01v8_lvt of the law's size in series, under a W=4 L=0.5 lvt cascode
whose gate is on VPD, so its drain stays near 0.2 V whatever VAUX is. A MAIN_EN switch in the
same branch cuts the VAUX mirror while the main clock is off. The VAUX mirror is 1:1, and
VBN_MAIN carries a quarter of the law current. An operating point of iref_tune alone, VAUX
1.3 V, VPD 0.42 V (scratch deck, `signoff sim` at each corner), gives:

| Corner | From VAUX, MAIN_EN low | From VAUX, MAIN_EN high | From VPD |
|---|---|---|---|
| ss_cold | 0.02 pA | 0.84 nA | 1.6 nA |
| tt | 0.19 pA | 3.2 nA | 6.0 nA |
| ff_hot | 4.1 pA | 10.5 nA | 20.8 nA |

With MAIN_EN high at ff_hot the branch still takes 10.5 nA from VAUX, which is the main
clock's bias while the main pump runs (schematic).
