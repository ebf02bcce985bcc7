# Varactor bands of the drawn core

The varactors now fill two bands under the bank. They were first drawn from their section sizes by a band planner in `layout/vco_core.tcl`; since the note "A short layout script" the script draws them with `band` from tables of fixed positions that hold that planner's results. The tracking band comes first, in the former spare band, with each section's floating and grounded parts side by side in one cap row, so both parts reach the tank bus through the same metal5 bus and riser. The main band follows, then the six well hold caps and the bias block. Every varactor has its own row, and a section wider than 48 fingers is drawn as equal parts on consecutive rows. The well lines come down both edges as metal3 spines, and the supply comes down on metal4 at the right edge.

Three faults were found on the way to a clean sign-off, and one imbalance in the extraction.

## Section node on the gate bar

LVS first failed with the well node of the second floating section joined to `vtf`. Its route had been placed 3 um inside its cap, 2.1 um from the centre line, while the varactor was pushed out to keep its well 0.68 um from the centre. The via that lands the route on the diffusion sheet then fell on the metal2 join at the end of the gate bars. Routes are now kept at least 2.5 um from the centre line, which keeps them inside the gate bar ends of any varactor.

## VCTRL on the ground line

LVS then reported VCTRL and VSS shorted. The metal2 pad under the metal4 pin stack at the lower head of `xriso` sat on the VSS line at the top of the channel. The isolation resistor was moved 2 um above the mirrors.

## Supply landing on a spine

With the channel lines reordered, the via stack that lands the supply on the VDD line touched the `vwell10` spine, and LVS found VDD joined to one well. The supply now lands at 1.05 um inside the first spine and carries on down to the VDD pin from there.

## TN coupled to the supply

The first extraction of the merged design gave TN 4.5 fF more to VDD than TP, because the metal4 supply ran 0.6 um beside the TN metal5 riser. The supply was moved to the cell edge, 1.5 um from the riser.

| Net pair | Supply beside the riser (fF) | Supply at the edge (fF) |
|---|---|---|
| TP to VDD | 0.5 | 0.5 |
| TN to VDD | 5.0 | 2.2 |
| TP, all wiring | 321.6 | 321.6 |
| TN, all wiring | 325.0 | 322.3 |

Note that each tank node now carries about 322 fF of wiring, against 219 fF in the drawing that the fixed capacitors were last sized with. Most of the increase is the MIM cells' own plate-to-plate wiring capacitance on the eleven coupling caps a side and the longer metal5 riser, so you should rerun the core and osc benches on the extracted netlist before trusting the band edges.
