# Tank wiring capacitance

The extracted core ran about 11% below its schematic frequency because the tank nodes carried too much wiring capacitance. The figures below are sums of the Cw capacitors in the flat netlist from `signoff extract signoff/vco_core.toml vco_core`, per side (TN is within 1.5 fF of TP throughout).

| From TP to | Before (fF) | After (fF) |
|---|---|---|
| VSS | 169.1 | 112.1 |
| TN | 55.4 | 28.8 |
| Bank plates (gp3 to gp0, fp3 to fp0) | 60.6 | 45.2 |
| Varactor wells (vwp1 to vwp3) | 41.1 | 40.9 |
| All nets | 330.4 | 230.0 |

The total wiring capacitance of the cell (`vco_core.wiring_fF`) fell from 1160 fF to 986 fF.

## Where the coupling comes from

The sources were found by extracting variants of the script in a scratch folder, with labels on the pieces of interest where a variant broke the connectivity.

Most of the TP to TN coupling sits in the cross-coupled pair itself. Each device couples its drain to its own gate (the other tank node) through the local interconnect and metal1 stripes beside the poly fingers, and this gives about 17 fF for the whole pair that no strapping change removes. The metal2 layer that ran along both gate bars added about 8 fF, because it sat 0.33 um from the drain bar over the full 19.6 um of each half. The metal3 straps added about 1.5 fF each, mostly where they run over the other net's devices, so the sixteen straps of the first drawing, with their landings and the metal4 bars, gave about 22 fF.

Most of the coupling from VSS came from the pair's metal1 stripes. The kit generator draws every source and drain stripe over the full finger, so every drain stripe ran under the source bar and every source stripe under the drain bar.

About 15 fF of the coupling to the bank plates came from the metal5 plane over the bank, which lay over the bottom plate contact (metal4) of every unit. The rest, and nearly all of the coupling to the well nets, belongs to the MIM cells. Magic extracts about 0.1 fF/um² of wiring capacitance between the top plate metal4 and the bottom plate of every MIM capacitor, on top of the device. An isolated 13.36 um capacitor gives 16.5 fF of it, an 11.1 um one 11.6 fF, a 10.68 um one 10.7 fF, a 14.63 um one 19.6 fF and a 3.31 um unit 1.24 fF. A column of four bit 3 units on their shared sheet gives 6.2 fF. You can reduce these figures only by making the capacitors smaller, so the well couplings cannot be halved in the wiring.

## Changes

The pair's stripes now carry metal1 only over the half of the finger that meets its own bar (`viadrn +45 viasrc -45`), and the drain bar keeps 0.76 um from the gate bar. The gate bars are metal1 only, with a metal2 pad and via2 where a strap lands. Each net has two straps in each column of the pair instead of four.

The metal5 planes over the bank, the fixed capacitors and the coupling capacitors were replaced by narrow buses. A bus joins the bank column tops above the columns (y from -11.45 to -9.4 um), a 4 um strap over each fixed top plate joins the bank bus to the TP or TN pin, and the coupling capacitor bus runs from x = -42 to -5.6 um with a 1.7 um riser at x = -42 to -40.3 um.

The fixed capacitor side is set by `fixed_side` at the top of the script. The inner plate edge stays at 23.685 um from the centre line, and a metal4 riser joins a smaller top plate to its tank bar. The TP and TN pins are 4 um wide over the fixed capacitors on the top edge, and the cell is still 88.91 x 115.1 um.

## Checks

With `fixed_side` at 14.63 um, `--only drc,lvs,pex` passes with no Magic or KLayout violation and 125 devices and 10 ports matched. With 7, 9.3, 11.5 and 13.1 um, Magic and KLayout DRC are clean as well. LVS fails at these sizes only because the schematic still has 14.63 um capacitors.

The first bus layout left 0.45 um between the bank bus and the TN metal5 bar beside the right fixed capacitor. Magic reported 35 errors "Metal5 spacing < 1.6um (met5.2)" and KLayout 2 of m5.2. The bank bus now ends at y = -9.4 um, where it abuts the TN bar.

A variant without the upper gate bar failed the LVS in `signoff extract` with 80 unmatched nets, each holding one gate. The generator contacts alternate fingers at the top and at the bottom, so both gate bars are needed.

Two further options were measured and not kept. One strap for each net in each column gives 24.8 fF from TP to TN but feeds each 19.6 um drain bar from one point. Metal1 over 30% of each stripe instead of 45% saves about 1.2 fF from TP to TN and 4 fF to VSS but makes the drain current run further in the local interconnect.

The schematic and the script now both use 9.5 um (note "Bands of the extracted core"), where `--only drc,lvs,pex` passes as well, with 963 fF of wiring capacitance in all and 219 fF on each tank node: 101 fF to VSS, 29 fF from TP to TN, 44 fF to the bank plates and 41 fF to the wells.
