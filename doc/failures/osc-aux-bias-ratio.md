# osc_aux ran eight times slow in the core

osc_aux was first sized against a VBN that carries the whole reference current, with a 1:1
copy. iref_tune's VBN_AUX branch runs from VPD alone and carries one eighth of the reference,
so in the core the aux clock ran about eight times slower than on its own bench, and the aux
pump charged VAUX at a few nA instead of about 100 nA at the 1 uW operating point.

The mirror device (MMIRN) is now W=8, L=4, which restores the oscillator's own design current.
