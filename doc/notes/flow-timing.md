# Logic through the stock flow

`flow/flow.py` (bench `flow`) runs the kit's stock OpenROAD flow on `midrune_ctrl` through `finish` and its KLayout DRC. It then times the routed design alone at the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V) with a 5% derate, in `flow/sta.tcl`. The SDC (`flow/midrune_ctrl.sdc`) times REF at 8 ns and DIV at 7 ns, the fastest that the bank search can reach, and treats the two clocks as asynchronous. The kit's Liberty gives no fanout limit, so the SDC sets 16. In the first run, without that limit, 16 buffers drove 20 to 41 loads. OpenSTA's `sta::max_fanout_violation_count` crashed OpenROAD (a segmentation fault) on the routed design with no fanout limit, and still did with the limit set. The timing script therefore counts the lines that `report_check_types -violators` marks VIOLATED for slew, capacitance and fanout.

## First run: 2.7 ns short at the slow corner

The first run mapped every adder and comparator to the kit's full- and half-adder cells (the flow's default adder map), and the routed design missed setup at the slow corner by 2.70 ns (REF's minimum period 10.3 ns). The worst path ran from the count window's result through the search's error subtractors and comparisons into the sequencer's timer: 21 cells, 10 of them ripple-carry adder stages at 0.4 to 0.8 ns each.

Fix: the flow's adder map is emptied, so ABC builds the arithmetic for speed. The worst slack became -0.52 ns.

## Second run: half-cycle outputs and the window's subtractor

What was left:

- CP_HIZ and PFD_RSTN (-0.52 and -0.15 ns). These are launched on the falling REF edge and were held to a 2 ns output delay from the rising edge, which left them only 2 ns. They are released half a cycle before the detector can act, so the SDC now asks them, and DAC_DRIVE, to arrive 1 ns before the next rising edge.
- The window's count register (-0.26 ns). The sum of the rise and fall counts fed the window's subtractor in the same cycle. The window now holds the sum in a register for one cycle (`total_held`), and reads it at both ends of the window. The window therefore keeps its length. The logic bench still passes all 35 cases with no unknown after reset (development run `signoff sim signoff/midrune.toml logic`).

## Third run: met3 spacing at the right edge

With that RTL, the detailed router kept 10 met3 spacing errors between five output pins on the right edge (REG_RDATA[0], ICP[1], CAL_FAIL, BANK[3], BANK[0]) and VSS. It was still at 10 after 19 stubborn-tile iterations, and the run was stopped. The die was 233.4 um square at 35% utilisation. At 30% and at 40%, the same design routed with no errors. At 40% the figures (development runs, build/flow_u40) are:

| Figure | Slow | Fast |
|---|---|---|
| Setup slack, 5% derate | +0.19 ns | +1.99 ns |
| Hold slack, 5% derate | +0.33 ns | +0.08 ns |
| Slew, capacitance and fanout violators | 0 | 0 |

Routing DRC and antenna violations were 0. The configuration keeps 40%. The setup margin at the slow corner is small. The slow Liberty is at 1.60 V, below the 1.71 V floor of the supply.

The bench itself, run through `signoff sim signoff/midrune.toml flow` on the working tree that adds it, gave the same figures: 0 violations, setup slack +0.1905 ns and hold slack +0.0773 ns. The cell area is 21,546 um2, and the flow's power estimate, at its default switching activity, is 4.95 mW.

## Drift tracker: setup missed by 0.27 ns at the slow corner

With the tracker added, the routed design missed setup at the slow corner by 0.267 ns (development run `signoff sim signoff/midrune.toml flow`, hold +0.087 ns, no violations). The failing path was the bank search's final choice, from `count_above` through the count error and its comparison into the state and code enables, which had had only 0.19 ns of slack before. The gain calibration's decision was at +0.20 ns. The tracker's registers and the wider read mux moved placement enough to tip the first over.

Fix: the search's choice and the gain difference are each held in a register for one cycle, so each decision lands one REF cycle later (16 ns over a cold start). The logic bench still passes every case. The development run on the final logic gives setup slack +0.142 ns at the slow corner and +1.93 ns at the fast one, hold slack +0.448 and +0.094 ns, no violations, 25,122 um2 of cells and 6.48 mW from the flow's estimate. The worst path left is the sequencer's `trial_bit` to `count_low`, then REG_ADDR to REG_RDATA.
