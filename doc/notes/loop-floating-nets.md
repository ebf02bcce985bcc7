# Floating nets behind the stand-ins

When the settling run replaced the oscillator and dividers with `oscdiv_behav`, the nets those blocks used to drive (the tank nodes, the divider outputs, the bias lines into the removed blocks) were left with only their wire capacitance. The operating point failed through gmin and source stepping, and the transient then took about 20 Newton iterations a step.

A global `rshunt` did not help. Loading each orphaned net as the removed block did (100 kohm on signal nets, 30 kohm on the bias lines, so each bias output still carries about 20 uA) brought a 40 ns slice from 41,600 iterations and 48 s to 3,000 iterations and 9 s. The loads are listed once, in `TERMINATIONS` of `benches/loop.py`.
