# Extracted capacitance of the flat-varactor core

When the core was redrawn for the flat varactor, its extracted netlist ran about 10% below the schematic, with no band holding 4 GHz at tt. The cause is the drawn wiring, which the schematic does not carry and which the fixed capacitors had not been resized for. The fixed MIM was cut from 12 to 2 um a side and the pair from 400 to 320 um, which brings every row of the core back at tt, ss_hot and ff_cold on the extracted netlist.

## Where the capacitance sits

The comparison deck drives the core alone (no coil) from two voltage sources at 0.55 V on TP and TN, AC at 4 GHz, in differential and in common mode, and reads the capacitance on TP from the imaginary part of its current (tt, tracking input at 0.9 V). It was run on the schematic, on the merged extracted netlist, on that netlist without its wiring capacitors, and on copies that keep one group of wiring capacitors at a time (run folder build/dev/extract/cap).

| Netlist, code 0 at 0.4 V | Differential (fF) | Common mode (fF) |
|---|---|---|
| Schematic | 2155 | 1232 |
| Extracted, devices only | 2164 | 1243 |
| Extracted, with wiring | 2629 | 1621 |

The devices after merge_fingers add only 9 fF, all of it from the pair's drain perimeter. The wiring adds 465 fF at 0.4 V and 487 fF at 1.3 V, split as below.

| Wiring group, code 0 | 0.4 V (fF) | 1.3 V (fF) |
|---|---|---|
| TP to VSS | 129 | 129 |
| TP to TN (counted twice in the differential mode) | 60 | 60 |
| TP to the bank plate nets | 47 | 47 |
| TP to the varactor plate nets, beside the coupling MIMs | 4 | 3 |
| Varactor plate nets to their gates, wells and VSS | 218 | 242 |

The largest part does not touch TP at all. Each varactor plate net (vmp1 to vmp5, vtgp1 to vtgp3, vtfp1 to vtfp3 and their TN twins) carries about 0.45 fF a finger to its own gate net and 0.37 fF a finger to VSS, much of the latter being the n-well area capacitance that Magic extracts at 0.12 fF/um². That is about half the varactor's own maximum, and it sits behind the coupling MIM as fixed capacitance. It also shrinks the varactor's swing from 104 to 83 fF a side, so the band span falls with it.

## Changes

| Device | Before | After | Reason |
|---|---|---|---|
| xcfixgp, xcfixgn | 12 um | 2 um | The drawn wiring to VSS and the n-well capacitance take the fixed part's place. |
| xpairp, xpairn | 400 um, 5 um fingers | 320 um, 4 um fingers | The pair is the largest single load (885 fF a side differential at 400 um, about 2.25 fF/um). |

In `layout/vco_core.tcl` the pair rows moved in from 3.285 to 2.785 um, so the guard rings of the upper and lower quarters still overlap at the centre line, and the tank bar stays at 9.185 um. With 4 um fingers and the old rows, the rings met edge to edge and Magic reported 12 metal1 spacing errors. After the change the core deck gives 1581 fF for code 15 at 1.3 V against 1558 fF on the schematic, and a differential to common-mode ratio of 1.73 to 1.74 against 1.74 to 1.75, so the common-mode ratio needed no change to the tracking split.

DRC, LVS and PEX of `signoff run signoff/vco_core.toml --only drc,lvs,pex` pass at commit 18bd3a3, and `--only faults` passes, with LVS catching both deliberate faults.

## Results

Extracted core, schematic for the other blocks, commit 18bd3a3, osc and tank benches from `signoff sim signoff/midrune.toml`. The run folders are build/dev/extract/s1_osc_CORNER and s1_tank_CORNER.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band_low | at most 3.90 GHz | 3.639 GHz | 3.518 GHz | 3.748 GHz |
| band_high | at least 4.10 GHz | 4.170 GHz | 4.117 GHz | 4.204 GHz |
| band_overlap | at least 0.333 | 0.420 | 0.393 | 0.372 |
| startup_gain | at least 2.5 | 3.93 | 2.70 | 5.43 |
| vgd_peak | under 1.95 V | 1.25 V | 1.03 V | 1.49 V |
| cm_ratio, lowest | at least 1.8 | 2.087 | 2.078 | 2.089 |
| cm_ratio, highest | at most 2.2 | 2.165 | 2.147 | 2.170 |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| kv_spread | 0.100 | 0.056 | 0.154 |
| band_span_min_mhz | 70.3 | 72.0 | 57.5 |
| span_step_ratio | 1.54 | 1.40 | 1.44 |
| trk_range_low_mhz | 56.3 | 64.7 | 44.2 |
| trk_range_high_mhz | 65.5 | 65.2 | 67.6 |
| trk_step_max_mhz | 1.67 | 1.65 | 1.60 |
| drift_khz_k | -355 | -444 | -310 |
| Load on VCTRL | 757 fF | 732 fF | 775 fF |

The tank bench covers all 16 bands at both window ends and tracking codes 0, 64 and 127.

## Goals not met

- The top band at ss_hot reaches 4.117 GHz, short of the 4.14 GHz aim, and the start-up gain at ss_hot is 2.70, short of the target of 3. Both come from the pair's width, so a narrower pair buys the first only by losing the second.
- The band span is 57.5 to 72.0 MHz, under 80 MHz at every corner, and the gain spread at ff_cold is 0.154, over 0.12. Both follow from the varactor swing lost to the plate nets' own capacitance.
- The tracking range below mid-code is 44.2 MHz at ff_cold and 56.3 MHz at tt.
- The load on VCTRL is 732 to 775 fF, against about 540 fF on the schematic, because the gate net vgate carries 216 fF of wiring. The loop filter's last section has not been checked against it.

To recover the span and the top band together, you must cut the plate nets' capacitance in the varactor drawing. The likely sources are the metal1 gate strips, which run 0.175 um from the metal1 sheet over the fingers, and the n-well around each section, but they were not measured one by one and the drawing was not changed. The crossing corners, the pn bench and a full sign-off run were not run on this state.

## Bank and tail current for the resistor-referenced bias

The bias block's oscillator reference now goes as 1/R, so it gives 17.6 uA at ss_hot and 23.7 uA at ff_cold where the beta multiplier gave about 20 uA at both. On the core of commit 18bd3a3 the start-up gain at ss_hot fell to 2.389 and the band overlap at ff_cold to 0.314, both under their rows (osc bench, extracted core, run folders build/dev/osc_b_CORNER).

### Cause

At code 0 and 0.4 V at ss_hot the coil's copper, 5.8 ohm differential at 125 C, takes about 4.2 mS of the 5.6 mS tank loss (estimated from the coil model and the bench's gm and gain). That share falls as 1/f², which is nearly all of the rise in start-up gain from 2.39 in band 0 to 3.17 in band 15. The rest of the loss differs by only about 0.36 mS between code 0 and code 15, so wider bank switches would buy a few percent at most, while a wider pair costs about 2.25 fF/um that the top band at ss_hot cannot spare. The start-up gain is therefore raised by moving the lowest band up and by more tail current.

The smallest overlap is always between codes 7 and 8. Every bank plate net carries wiring that does not scale with its bit (bit 0 about 12 fF a plate net, bit 3 about 5 fF a unit), so each bit switches less than its binary share, and the carry into bit 3 is about twice an odd-code step (39.2 against 17 to 22 MHz at ff_cold). Smaller unit plates cut that step by their own share and leave the span, so the overlap rises at every corner.

### Changes

| Device | Before | After |
|---|---|---|
| Grounded bank unit (xcg) | 3.31 um, 24 fF | 2.96 um, 19 fF |
| Floating bank unit (xcf) | 2.57 um, 15 fF | 2.3 um, 12 fF |
| xsource in vco_source | 1000 um, nf 100, 250 units | 1060 um, nf 106, 265 units |

Both bank units shrink by the same 19%, so each bit keeps its split between grounded and floating parts. In `layout/vco_core.tcl` only `unit_side` changed, and the columns close up inward. (The script then placed the columns from the unit sizes; it now takes their centres and the bottom plate sheets as numbers, so a new unit size needs new `bank_columns` and `sheets` too, note "A short layout script".) The sizes were chosen on a development deck that edits the extracted netlist (bank MIMs scaled, tail fingers changed) and runs the osc bench's own decks for codes 0, 3, 4, 7, 8 and 15 at both window ends and the start-up deck at code 0 (run folders build/dev/tune/sur_NAME, extracted). On the old sizes it gave the base run's figures for those codes exactly.

| Point | Bank area | Tail units | ss_hot start-up | ff_cold overlap, 7 to 8 | ff_cold band_low | ff_cold vgd_peak |
|---|---|---|---|---|---|---|
| base | 1.0 | 250 | 2.389 | 0.313 | 3.741 GHz | 1.68 V |
| A | 0.8 | 250 | 2.554 | 0.427 | 3.825 GHz | 1.70 V |
| B | 0.8 | 275 | 2.732 | 0.396 | 3.821 GHz | 1.82 V |
| E | 0.75 | 265 | 2.707 | 0.438 | 3.845 GHz | 1.77 V |
| G, built | 0.8 | 265 | 2.662 | 0.408 | 3.823 GHz | 1.77 V |

DRC, LVS and PEX of `signoff run signoff/vco_core.toml --only drc,lvs,pex` pass, and `--only faults` passes with LVS catching both layout and schematic faults. With the tracking varactor fault applied to schematic and layout, the tank bench at tt gives a highest ratio of 2.350 (run folder build/dev/tune/fault_trk_tank_tt), so cm_ratio_high still catches it.

### Results

Extracted core, schematic for the other blocks, commit f23ac71, osc and tank benches from `signoff sim signoff/midrune.toml`, run folders build/dev/tune/osc1_CORNER and tank1_CORNER.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band_low | at most 3.90 GHz | 3.734 GHz | 3.625 GHz | 3.829 GHz |
| band_high | at least 4.10 GHz | 4.174 GHz | 4.138 GHz | 4.195 GHz |
| band_overlap | at least 0.333 | 0.503 | 0.512 | 0.421 |
| startup_gain | at least 2.5 | 4.34 | 2.67 | 6.09 |
| vgd_peak | under 1.95 V | 1.33 V | 0.95 V | 1.77 V |
| cm_ratio, lowest | at least 1.8 | 2.087 | 2.073 | 2.093 |
| cm_ratio, highest | at most 2.2 | 2.167 | 2.148 | 2.173 |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| icore | 4.94 mA | 4.32 mA | 5.68 mA |
| band_span_min_mhz | 70.2 | 78.9 | 52.6 |
| bank_step_max_mhz | 38.1 | 44.2 | 33.0 |
| kv_spread | 0.107 | 0.053 | 0.156 |
| trk_range_low_mhz | 54.2 | 66.6 | 39.2 |
| trk_range_high_mhz | 68.0 | 64.4 | 69.1 |
| drift_khz_k | -168 | -265 | -51 |

The core draws 0.28 mA more at tt, about 0.5 mW. The carry into bit 3 is still about twice an odd-code step, so sizing bits 0 to 2 up against their fixed plate wiring would raise the overlap further without moving the band ends. The crossing corners, the pn, spur and loop benches and a full sign-off run were not run on this state, and the tracking fault was run at tt only.
