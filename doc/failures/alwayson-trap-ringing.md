# alwayson: trapezoidal ringing on the control supply

With control added on its own 1.3 V source, the deck first printed 9.1 nA for control at
ff_hot. The raw data showed the control supply current alternating between about +250 nA
and -250 nA from one time step to the next, with a region output 3 mV below the rail
alternating with it, the point-to-point ringing of trapezoidal integration on the small
standard-cell nodes (schematic, `signoff sim` of the deck at ff_hot and the same deck by
hand with wrdata). The mean of the ringing, not the leakage, made the figure.

The deck now runs with Gear integration. Control then draws 0.81 nA at ff_hot, and p_nw at
tt moves from 3.90 to 3.88 nW.
