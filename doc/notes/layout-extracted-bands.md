# Bands of the extracted core

The first clean drawing of vco_core carried 330 fF of wiring capacitance on each tank node: 169 fF to VSS, 55 fF from TP to TN and about 100 fF to the bank's plate nets and the varactor wells. Against the schematic, the core bench (core and coil alone, tt) put code 15 at 1.3 V at 3.864 GHz instead of 4.331 GHz, 10.8% lower, so the top band at ss_hot would have fallen near 3.72 GHz against the 4.1 GHz row. The 55 fF between TP and TN also counts only in the differential mode, so it raises the ratio of common-mode to differential resonance. Removing the fixed capacitors alone brought the frequency back but left the ratio at 2.27, over the 2.2 row.

Two mends were made. The drawing was changed first, as the note on tank parasitics describes, which brought the tank nodes to 219 fF each (101 fF to VSS, 29 fF from TP to TN, 44 fF to the plate nets and 41 fF to the wells, with the new fixed capacitors). The fixed capacitors cfixgp and cfixgn then shrank from 14.63 to 9.5 um a side, because their part of the tank is now partly the wiring's. Extracted netlists with the fixed side set to 8, 9, 10 and 11 um gave 4.353, 4.305, 4.254 and 4.200 GHz for code 15 at 1.3 V and a worst ratio of 2.183, 2.163, 2.143 and 2.123 at tt (core bench), so the top band and the ratio pull in opposite directions and 9.5 um sits between them.

At 9.5 um the development runs on the extracted core gave these figures (schematic for the other blocks):

| Figure | Extracted | Schematic (run of fc67eaa) | Run |
|---|---|---|---|
| Core bench, worst ratio at tt, ss_hot, ff_cold | 2.159, 2.128, 2.183 | - | build/dev/layout_check4 |
| Tank bench, highest ratio at ff_cold | 2.174 | 2.117 | build/dev/tank_ff |
| Osc bench at ss_hot, top band at 1.3 V | 4.158 GHz | 4.165 GHz | build/dev/osc_ss |
| Osc bench at ss_hot, smallest band overlap | 0.412 | 0.565 | build/dev/osc_ss |
| Osc bench at ss_hot, start-up gain | 2.866 | 2.883 | build/dev/osc_ss |
| Pn bench at tt, 1 MHz | -115.19 dBc/Hz | -112.84 dBc/Hz | build/dev/pn_ext |

The ratio at ff_cold keeps only 0.026 of margin to its row, because the wiring's share of the tank does not follow the capacitors' corner. The band overlap fell because the well couplings add capacitance in series with the varactors that does not tune.
