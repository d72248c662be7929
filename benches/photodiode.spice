* Bench photodiode: photocurrent beside the kit's junction
* One unit is 1000 um2 with a 126 um edge, and units sets the area. Past 1e6 units the
* kit's series resistance shrinks to under 1e-6 ohm and the matrix loses precision, so the
* junction stays at 1e6 units and a current copy carries the rest. The photocurrent ramps up
* over rise in a transient, so that start-up has a real edge. DC analyses see all of it.
.subckt photodiode VPD VSS iph=1u units=1 rise=10u
.param copies = {max(1, units/1e6)}
xjunction VPD sense sky130_fd_pr__photodiode area=1e-9 perim=1.26e-4 m={units/copies}
vsense sense VSS 0
fcopies VPD VSS vsense {copies-1}
iphoto VSS VPD dc {iph} pwl(0 0 {rise} {iph})
.ends photodiode
