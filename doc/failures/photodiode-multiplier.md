# Bench photodiode junction did not scale

The bench photodiode first passed its area as `m={mult}` to the kit junction. The kit's
sky130_fd_pr__photodiode subcircuit declares a parameter of that same name, and ngspice left
the junction at one unit, so the diode current was near gmin and VPD rose far above the
intended maximum-power point. The bench parameter is now called units, and the junction
scales as expected (2e6 units put 1 uW at 0.395 V at tt, 27 C).
