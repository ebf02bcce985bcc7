# The well filters' resistor and the run time

## What failed

The clean-clone `.ci/run` of commit 02b9ed7, the first with the well filters, ran for 6358 s and 638.9 core-minutes and failed: the osc bench at ff_cold had not finished after its 30-minute time-out, so band_overlap and startup_gain gave no value there. The run of 70386a5, before the filters, took 2217 s and 228.4 core-minutes on this machine. The clean-clone run of 3c4e632 on this machine (the same benches) took 5286 s in its sign-off step alone.

## Cause

Each filter resistor was a res_xhigh_po_0p35 of 4 Mohm. The kit's model of that resistor gives its end resistance as a sum of exponentials of the magnitude of the voltage across it, which ngspice evaluates, with its derivatives, at every iteration. Six of them cost more than the 64 res_high_po resistors of the core together.

CPU seconds on this machine move by 30% from one run of the same deck to the next and by up to twice that when eight run at once, so the cost was counted in instructions instead (`valgrind --tool=callgrind`, which counts the same for the same deck whatever else runs). The deck is the loop bench's oscillator fixture at tt (bank code 10, the settling deck of the run of 3c4e632 cut to 3 and to 6 ns), with the core's netlist swapped; the figure is the difference between the two lengths, so the netlist's loading and the operating point drop out.

| Core in the fixture | Instructions per 3 ns of transient | Against the core before the filters |
|---|---|---|
| before the filters (as extracted for 70386a5) | 4.872e9 | 1 |
| with the filters, res_xhigh_po, as in 3c4e632 | 6.150e9 | 1.262 |
| the same with the pass gates and inverter taken out | 5.780e9 | 1.186 |
| the same with plain 4 Mohm resistors for res_xhigh_po | 5.402e9 | 1.109 |
| the same with res_high_po_0p35 of l = 1259 um for res_xhigh_po | 5.425e9 | 1.114 |
| the redrawn core with res_high_po, as now extracted | 5.430e9 | 1.115 |

The second to fifth rows are edits of the extracted netlist for the count only, not designs. Each run took the same 1220 time points and about the same Newton iterations, so the difference is the work of each evaluation.

## Fix

The filter resistor is now res_high_po, drawn in the same column of 14 pieces of 50 um, so the layout moved by nothing but the device's implant. That is 700 um at about 1.1 kohm/um, about 0.78 Mohm in place of 4 Mohm, and the filter's corner rises from near 30 kHz to near 150 kHz: the well network's noise at 1 MHz falls by about 16 dB instead of 30. Keeping 4 Mohm in res_high_po would take 3600 um a filter, five times the column.

`layout/merge_fingers.py` joins the pieces as before. It now joins chains of res_high_po as well as res_xhigh_po, but only where every piece is at least 50 um long, because the joined card keeps the contact resistance of one piece: 1% of the filter's resistance is lost, while the reference resistor's twelve pieces of 25 um, where it would be 2%, stay as drawn.

`signoff run signoff/vco_core.toml --only drc,lvs,pex` passes DRC, LVS and PEX on the redrawn core, and the six fault patches still apply.

## What it costs in phase noise

The filter's own thermal noise reaches the bodies as 1/sqrt(R) above its corner, and the well network's as 1/R, so the lower resistance gives up part of the margin. Development run build/dev/hp (`signoff sim signoff/midrune.toml osc pn --corner tt,ss_hot,ff_cold`, extracted core, other blocks schematic, estimate; stopped before ff_cold's pn estimate ended, so it gives no figure there):

| Corner | Tuning nodes at 1 MHz | Tuning group | Total | With 4 Mohm (run of 3c4e632) |
|---|---|---|---|---|
| tt | 2.81 Hz/sqrt(Hz) | -114.05 dBc/Hz | -111.93 dBc/Hz | -115.0 dBc/Hz |
| ss_hot | 2.81 Hz/sqrt(Hz) | -114.02 dBc/Hz | -109.78 dBc/Hz | -111.2 dBc/Hz |

The row is at most -108 dBc/Hz, so the margin at ss_hot falls from 3.2 to 1.8 dB. At ss_hot the three largest terms are the filter resistors of wells 7, 1 and 3 themselves (1.70, 1.16 and 0.71 Hz/sqrt(Hz)). A longer resistor would buy part of it back: 1.56 Mohm, in pieces of 100 um and a cell about 50 um taller, would take the resistors' own terms down by 3 dB and the network's by 6 dB. That has not been drawn.

The clean-clone `.ci/run` of commit b4990d9 (exit 0, 5471 s, 568.2 core-minutes; note "Sign-off run time") gave, from the pn bench on the extracted core with the other blocks as schematics: phase noise -111.9, -109.8 and -115.7 dBc/Hz at tt, ss_hot and ff_cold, of which the tuning group -114.0, -114.0 and -117.5; jitter 0.455, 0.642 and 0.292 ps (model bench). vco_core signed off with SIGNOFF PASS and the PLL's sign-off step met 29 of 30 rows, as before the change.
