# aux rail: the bench missed a bright restart that came with the aux restart

The aux-rail bench pauses its transient at the first main enable, at the aux stop that
follows, at the first time STOP is low with BRIGHT high, and at the next STOP rise. Its
measurement then looked for a STOP fall and read BRIGHT at that crossing. At ff_hot with
10 uW BRIGHT rises within a time step of STOP falling (the aux restart and the bright
selection come from the same VAUX dip), so BRIGHT read low at the crossing, the transient had
already ended at 0.19 ms after the bright cycle, and the bench refused a figure: the
aux_rail_max row had no value at ff_hot in the sign-off run of b711bbd (schematic).

The measurement now takes the restart as the first time after that aux stop at which STOP is
low and BRIGHT high together, the condition the transient pauses on; a unit test has BRIGHT
rising a step after, a step before and well after the STOP fall. `signoff sim
signoff/hiplux.toml auxmax --corner ff_hot` (schematic) gives 1.66 V, restart 0.112 ms,
bright VH 0.144 ms; the tt and ss_cold files of the b711bbd run read the same times as before.
