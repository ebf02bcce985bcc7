# A short layout script

The rewrite took `layout/vco_core.tcl` from 1073 lines to 598 (the well filters added later are in note "Well filters in the core layout"). The rewritten script drew the same cell: the XOR of the new GDS against the one from the former script is empty on every layer, and the extracted netlist is the same byte for byte.

## What changed

The former script worked out the vertical stack from the device sizes. `band_plan` and `parts` placed the cap rows, varactor rows and well arrays of the tracking and main bands. `varactor_band` searched each section's route x with `clear`, trying offsets from its cap centre until one stayed inside the cap, 0.75 um from the routes already chosen and 2.5 um off the centre line. `bank_columns` packed the bank units into columns, and `to_line` stopped the script when a drop in the bias block came within 0.7 um of another net's drop. The search and the checks are gone. Their results were read once from a scratch copy of the former script with `puts` added (row tops, routes, column centres, sheets, the stack below the bands), and they are typed into the variable block at the top:

- `bank_columns` and `sheets`: each column's centre with the bits of its units, and each bit's bottom plate sheet.
- `tracking_sections` and `main_sections`: for each section the coupling cap's side, centre and row top, the route x and the layer on which it leaves the plate, the fingers of a part, the number of parts, the first varactor row and the well. `tracking_band` and `main_band` give each band's metal2 turn and well array centre.
- `gate_x` and `gate_tops` for the gate lines on the centre line, `feed_y`, `feed_join`, `hold_y`, `well_caps`, `spine_top`, `landing` and the rows of the bias block down to `cell_bottom`.

Repeated blocks were merged. The tap string `xrdiv` and the reference `xrref` are one proc, `serpentine`. The pair quarter's strap is `strap` without gate x positions, the grounding and series switches share `switch_fet`, the VTRK, VCTRL and EN pins share `edge_pin`, and fixed groups of shapes (the inverters, the string switch, the feed, the hold cap, the well caps, the edge ground rail) are painted from short lists by `shapes`. Device names are unchanged.

Each route still keeps 2.5 um off the centre line and 0.75 um from the other routes, and each drop keeps clear of the others, but nothing checks that any more. A change of a device size now needs the positions worked out again by hand.

## Check

Before the rewrite, the former script (commit ae53b8e) was built with `make layout` and `make extract`, and its GDS and extracted netlist were kept outside the tree. After it, both were built again from the new script.

The XOR flattens the top cell `vco_core` of both GDS files with the klayout module of `$PYTHON_EXE`, merges each layer into a `klayout.db.Region` and takes the XOR layer by layer. All 32 layer and datatype pairs give no polygon, and the labels are the same. The two files still differ as bytes: GDS records a write time for every cell, Magic writes the 49 device cells in another order, and the top cell's records come in another order. Apart from its write time, each device cell has the same records in both files.

`signoff run signoff/vco_core.toml --only drc,lvs,pex` passes: DRC finds no violation (Magic's full rules print "No errors found", and the kit's KLayout deck reports no item), LVS matches 205 devices and 11 ports, and PEX finds 2468 fF of wiring. The former script gave the same three results.

build/extracted/vco_core.spice, build/layout/vco_core_merged.spice and signoff's PEX netlist are identical to the former ones, so every extracted capacitance is the same. The capacitors to VSS of some nets, and the whole wiring, added up from build/extracted/vco_core.spice (fF):

| Net | Former script | New script |
|---|---|---|
| All wiring | 2468.48 | 2468.48 |
| TP to VSS | 107.42 | 107.42 |
| TN to VSS | 106.53 | 106.53 |
| vgate to VSS | 33.76 | 33.76 |
| VTRK to VSS | 28.68 | 28.68 |
| vtf to VSS | 9.50 | 9.50 |
| vmp1 to vmp5 to VSS | 15.23, 12.23, 13.86, 11.89, 24.88 | 15.23, 12.23, 13.86, 11.89, 24.88 |
| vmn1 to vmn5 to VSS | 15.27, 12.24, 13.74, 11.89, 24.88 | 15.27, 12.24, 13.74, 11.89, 24.88 |

## Fault patches

`tests/faults/layout_bank_column_via.patch` and the layout part of `tests/faults/vco_tracking_varactor_floating.patch` were made again against the new script. Both apply to a clean copy with `git apply --check` and `patch -p1 --dry-run`. The bank patch draws the metal4 strip but no via4 on the two TP columns of grounded bit 3 units. The tracking patch puts the grounded tracking gates on the floating gate line and starts the VTRK line at the VTRK join. The schematic part of the tracking patch did not change.

Each was built in a scratch copy (`git archive`, the patch, `make layout`) next to a copy of the former script with its former patch. The XOR of the two faulted GDS files is empty for both faults, and the tracking fault's merged extracted netlists (`make extract`) are identical. On the bank fault `signoff run signoff/vco_core.toml --only lvs` fails with "cap_mim_m3_1: 48 in the layout, 47 in the schematic (parallel ones as one); 72 nets in the layout, 70 in the schematic; in the layout, port TP lacks 1 cap_mim_m3_1 top plate". On the tracking fault, where the schematic is patched too, LVS matches, as it does with the former patch. The sign-off faults checks themselves (`--only faults`, and the tank bench for the tracking fault) were not run on the new patches.
