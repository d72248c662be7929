# osc_aux: no clock from an operating point at ff_hot

In the model's aux converter run at ff_hot, with VPD applied from time zero through 10 ohm, the
aux clock sat at a static operating point (PH1 at 0.276 V) for the whole transient, while at
tt the same deck oscillated. A relaxation oscillator has an unstable equilibrium, and ngspice
found it because the operating point solves every node at once. The block run now ramps VPD
from 0 V over 20 us, as light does in the harvester, and the clock starts at every corner.
osc_main does the same at tt when its enable is high from time zero, so the pump run raises
MAIN_EN after 10 us. The harvester itself always starts from 0 V, so it does not meet this
case.
