# Well filters in the core layout

Each varactor well (vwell1, 3, 5, 7, 9 and 10) reaches its plate resistors and its well capacitor through a filter, the resistor xrfN from vwellN to vbodyN (about 0.78 Mohm of res_high_po; it was 4 Mohm of res_xhigh_po in the same column until the note on the well filters' resistor). The pass gates xbnN and xbpN across it are closed by BYPASS through the inverter xbypassp and xbypassn. They are low-threshold devices, nfet_01v8_lvt with W = 1 um and L = 0.15 um and pfet_01v8_lvt with W = 1 um and L = 0.35 um, because at ss and -40 C regular devices both stay off for wells between 0.8 and 1.1 V. In `layout/vco_core.tcl` the metal3 spines at the cell edges, which collect the plate resistor ends and the well capacitors, now carry vbodyN. They pass over the bias channel without a via and end on a second channel of lines below the tap string, where the filters are drawn.

## Placement

| Part | Where it is placed |
|---|---|
| Filter lines | Twelve metal2 lines from y = -316.6 um down at 0.7 um pitch, vbody1 to vbody10 and then vwell1 to vwell10 |
| Well drops | Metal3 from each vwell line of the bias channel down to its filter line, at x = 30.4 to 36.25 um, right of xdiode |
| xrf1 to xrf10 | One column per well at x = -33.4, -20.2, -7.0, 6.2, 19.4 and 32.6 um, centred at y = -356.1 um, both ends at the top |
| xbn and xbp | A row at y = -326.5 um, 2 um either side of their column, between the BYPASS rail below and the bypassb rail above |
| xbypassp, xbypassn | The left end of that row at x = -41.7 um, BYPASS in on metal4 from the left edge at y = -324.5 um |

Each xrfN is drawn as 14 pieces of res_high_po_0p35 with l = 50 um, joined in series by metal1 at alternate ends. netgen adds up series resistors of the same width, so the schematic keeps one device of l = 700 um and was not split.

The six resistors take about 3,500 um2 at the kit's 0.83 um piece pitch, while the free area above the mirrors is about 65 by 24 um. The filters are therefore placed in a block added below the tap string, and the cell grows from 88.9 by 326.6 um (29,030 um2) to 88.9 by 395.1 um (35,124 um2, signoff's `vco_core.area_um2`). The tank, the bank and the varactor parts did not move. The feed resistor xrtf is now 10 um long and the isolation resistor xriso 2 um, as in the schematic. The script is 683 lines.

The low-threshold pass gates fit the row without moving it. Their gate vias sit directly on the rails, and the metal1 supply bars along the row lie on the devices' tap rings, 1.33 um above and 1.285 um below the row's centre. The bypass inverter's pfet is shorter, so a metal1 piece widens its supply bar up to the row's.

Nothing in the script checks clearances. If you change the piece length or the number of pieces, you must work out `filter_y`, the column x positions and `cell_bottom` again.

## Check

`make layout`, `make extract` and `signoff run signoff/vco_core.toml --only drc,lvs,pex` end in SIGNOFF PARTIAL with all three checks passed. DRC finds no violation, LVS matches 225 devices and 12 ports, and PEX finds 2755 fF of wiring (2468 fF before).

The capacitances below are to VSS, summed from the extracted layout in build/extracted/vco_core.spice, which `make extract` writes with `signoff extract` (capacitance only). The former layout (the script as of 590008b, with its own schematic) was built and extracted the same way in a separate worktree. Its plate resistor ends and well capacitors were on vwellN, so its vwellN compares with vbodyN of the new layout.

| Net | Before (fF) | After (fF) |
|---|---|---|
| TP | 107.42 | 107.36 |
| TN | 106.53 | 106.54 |
| vwell1, then vbody1 | 32.62 | 34.05 |
| vwell3, then vbody3 | 22.74 | 21.03 |
| vwell5, then vbody5 | 22.51 | 20.78 |
| vwell7, then vbody7 | 21.60 | 19.90 |
| vwell9, then vbody9 | 23.54 | 21.91 |
| vwell10, then vbody10 | 42.93 | 44.62 |
| vwell1, 3, 5, 7, 9, 10 (after only) | | 7.52, 6.74, 6.80, 6.75, 6.58, 7.06 |
| vtf | 9.50 | 7.79 |

The plates vmp1 to vmp5, vmn1 to vmn5, vtfp1 to vtfp3 and vtfn1 to vtfn3 are unchanged to within 0.01 fF. vtgp3 and vtgn3 rose by 0.21 and 0.23 fF, and vtf fell with the shorter feed resistor.

The fault patches `tests/faults/layout_bank_column_via.patch` and `tests/faults/vco_tracking_varactor_floating.patch` were made again against the new script and schematic, and they and `tests/faults/vco_fixed_cap_across_tank.patch` still apply with the low-threshold pass gates. On a copy of the project, `signoff run signoff/vco_core.toml --only lvs` fails on the bank fault (port TP lacks 1 cap_mim_m3_1 top plate) and on the fixed capacitor fault (port TN lacks 1 cap_mim_m3_1 bottom plate), and matches on the tracking fault, whose schematic is patched as well. The sign-off fault checks themselves were not run.
