# osc_aux stopped the simulator at its first edge

On a slow VPD ramp (100 nW into the 1 nF CIN) the first aux clock edge, near VPD 0.26 V,
ended every run with "timestep too small" at VPD or at the phase buffers. The NOR latch and the
phase buffers had no capacitance on their nodes but the gates, so at the regenerative edge
the solver was asked for an infinitely fast transition. Every logic node of osc_aux now
carries its estimated wire load of 5 fF, and the cold-start runs go through the edge.
