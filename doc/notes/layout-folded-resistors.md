# Folded filter resistors and the transient run time

## What failed

The first extraction of the core with the well filters drew each 4 Mohm res_xhigh_po_0p35 resistor as 14 pieces of 50 um, and the extracted netlist kept all 84 pieces. Every transient of the oscillator fixture then ran about four times slower. In a development run at ss_hot (`signoff sim signoff/midrune.toml osc tank pn`, build/dev/wf2) the pn bench's 60 ns settling run took 619 s of CPU against 144 s on the core before the filters, and each band run of the osc bench 29 to 43 s against 16 to 17 s.

## Cause

The kit's res_xhigh_po model has behavioural end resistances whose value depends on the voltage across the piece through its magnitude. With the pass gates closed, every piece sits near 0 V, where that dependence has a corner, and each of the 84 pieces and its 83 joints adds to the solver's work at every step. A 4 ns cut of the settling deck at ss_hot took 45.7 s of CPU with the pieces, 12.5 s with one resistor of l = 700 um a well, and 11.8 s with plain 4 Mohm resistors.

## Fix

`layout/merge_fingers.py`, which already joins the fingers of the extracted transistors, now also joins pieces of res_xhigh_po of one width and body that meet at a net Magic named itself and that nothing else touches but wiring capacitors. Each joint's capacitors move to the nearer end of the chain, so the resistor keeps its capacitance as a pi section. A capacitor between two joints that move to the same end lies inside the resistor and is dropped, 20 fF of the 2755 fF in all. LVS and the extraction check are untouched, since they read the netlist that `signoff extract` writes. `tests/test_merge_fingers.py` covers a folded resistor and a piece that must stay apart.

The filters are now res_high_po in the same pieces (note on the well filters' resistor), so the join takes res_high_po as well, but only chains whose pieces are all at least 50 um long: the joined card keeps one piece's contact resistance, which is about 1% of a filter and would be 2% of the reference resistor, whose twelve 25 um pieces stay as drawn.
