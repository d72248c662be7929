# detector_bank: one device with nf fingers did not simulate like its drawn fingers

The redesigned bank was first sized with each matched device written as one instance of
total width W and nf fingers. Magic extracts a drawn multi-finger device as nf separate
devices of width W/nf, and the kit's model gives a different current for the two forms. At
tt, 27 C, with the same terminal voltages, a pfet_01v8 of W=16 L=4 nf=8 carried 0.65 pA a
finger against 1.53 pA for eight W=2 nf=1 devices, an nfet_01v8 of W=48 L=1 nf=12 carried
1.12 times the current of twelve W=4 units, and an nfet_01v8_lvt of W=62 L=0.5 nf=31 carried
0.91 times that of 31 W=2 units (a scratch deck of the three pairs, run by hand). The mirror
ratio and every trim weight would have moved between the schematic and the extracted bank,
and the triggers with them. A pfet_01v8 of W=4 L=4 nf=2 also stopped ngspice at every corner
with a fatal Vsat check in its model bin.

Every device of the bank is now written as unit fingers, W the finger width, nf=1 and m the
number of fingers, which is what the extraction gives after netgen merges parallel devices.
Note that copies made with m share one mismatch draw in the schematic, so the schematic's
mismatch run is pessimistic; the extracted bank has a draw for every finger.
