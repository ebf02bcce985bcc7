# Fault in the core's schematic

The fault `fixed_cap_across_tank` wires the TP side's fixed tank capacitor across the tank in the core's schematic. Until the core was drawn, the tank bench simulated that schematic and the row `cm_ratio_high` caught the fault. Once every bench of `signoff/midrune.toml` simulates the extracted core, a slip in the schematic alone no longer reaches any bench, and the sign-off run of commit 99092b8 failed its faults check on it: the patch no longer applied, because the fixed capacitors had shrunk to 9.5 um.

The patch was made again for the 9.5 um capacitors and moved to `signoff/vco_core.toml`, whose LVS compares the drawn core with its schematic. There it is caught with "in the layout, port TN lacks 1 cap_mim_m3_1 bottom plate" (`signoff run signoff/vco_core.toml --only faults`). `signoff/midrune.toml` is of the models kind and has no LVS check to name. A fault in vco_source aimed at the tank bench instead was tried: the source's centre-tap capacitor wired to VDD left no common-mode resonance inside the bench's sweep, so the bench stopped with an error, which is no catch. It was not kept.
