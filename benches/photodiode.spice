* Bench photodiode: photocurrent beside one junction
* The junction carries the kit photodiode's area and edge saturation currents, emission
* coefficient, temperature law and capacitance, scaled to units of 1000 um2 with a 126 um
* edge, in a single device. The kit's per-unit series resistance is left out: at 1e6 units and
* more it falls under 1e-6 ohm and stalls the transient, and the diode carries microamps.
* The photocurrent ramps up over rise in a transient, so that start-up has a real edge.
.subckt photodiode VPD VSS iph=1u units=1 rise=10u
djunction VPD VSS photodiode_junction area={units*1e-9} pj={units*1.26e-4}
iphoto VSS VPD dc {iph} pwl(0 0 {rise} {iph})
.ends photodiode

* sky130_fd_pr__photodiode's diode model without its series resistance. The sidewall
* capacitance is linearised from 0.9 of its built-in potential (fcs) rather than ngspice's
* 0.5, because at 1e8 units and more its break near 0.29 V at 0 C stops the transient.
.model photodiode_junction d level=3 tlevc=1 area=1e12
+ cj={7.8544e-005*1e-12*sw_func_psd_nw_cj} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_psd_nw_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 fcs=0.9
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.95/sw_func_psd_nw_cj} ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
