# aux_pump: the stopped pump pulled 14 to 39 nA back out of VAUX

With its clock parked, the cross-coupled stages leaked from VAUX back towards VPD and the
substrate: 13.6 nA at tt and 38.9 nA at ff_hot with VAUX at 1.3 V (block bench of the pump,
schematic). That load is on VAUX for most of every aux cycle.

A pfet_01v8 (W=10, L=0.5, well on VAUX) now sits between the last stage and VAUX with its gate
on STOP, so it is off whenever the aux clock is stopped. In a block bench the stopped draw fell
under 0.01 nA at tt and ff_hot. During a cold start STOP is low and the switch conducts once
the last stage is a threshold above 0 V; the aux-only cold start at tt still reaches VH at
4.5 ms.
