# Control latches flipped with no input moving

In the first whole-harvester runs, MAIN_EN and STOP were set and cleared with ABOVE_VH and
ABOVE_MIN quiet. The latches were cross-coupled nor2_1 cells from the standard-cell library,
whose nodes carry only a few fF. After a rejected step, ngspice found the flipped state as a
valid solution of a step of about 20 ns, because the cells can move that little charge that
fast, and the truncation check accepted it. A tighter reltol, Gear integration and a smaller
step limit made it rarer, and trtol=3 stopped it but tripled the run time.

The three latches (STOP, MAIN_EN, BRIGHT) are now long-channel NOR pairs (L=8) with a 400 fF
MIM on each node. A flip needs about 2 us of current, longer than any step the benches allow,
so a single step can no longer jump states, and a few-ns glitch on VAUX or VSS cannot flip a
latch in silicon either. The decode gates stay standard cells.
