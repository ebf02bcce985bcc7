# Phase noise against the common-mode ratio

`make -j8 ratio-sweep` moves the common-mode ratio about the design by the coil's coupling alone. It sets k to 0.31, 0.36, 0.40, 0.44, 0.48 and 0.54 through `COIL_K`, a variant of the tank fixture that only this target sets, and shortens or lengthens each coil half so that L (1 + k) stays at 0.84 nH. The differential resonance and the coil's Q therefore stay, and only the common-mode resonance moves. Each point runs the tank bench at the corner's own temperature and the pn bench, at tt and ss_hot, and `python3 doc/plots.py --only ratio` draws `doc/ratio_phase_noise.png` from the run folder build/ratio. The ratio on the plot is that of the pn bench's lock band at TRK 64, averaged over both window ends.

The run below was made on the sources of commit f924579 (extracted core, other blocks schematic, estimate from the impulse sensitivity function and `.noise`), at about 4000 s of CPU in all. Its centre-tap capacitor is the 80 pF nfet of the note on the centre-tap capacitor, which is not in vco_source yet, so the sweep has not been run on the product's pfet. It stays out of CI.

| k | tt ratio | tt total | tt tail | ss_hot ratio | ss_hot total | ss_hot tail |
|---|---|---|---|---|---|---|
| 0.31 | 1.863 | -108.9 | -109.4 | 1.854 | -107.9 | -109.1 |
| 0.36 | 1.970 | -111.5 | -112.3 | 1.961 | -110.1 | -112.0 |
| 0.40 (design) | 2.063 | -114.6 | -116.3 | 2.053 | -111.8 | -115.3 |
| 0.44 | 2.166 | -117.8 | -124.5 | not run to the end | | |
| 0.48 | 2.278 | -117.0 | -130.0 | 2.264 | -112.7 | -117.8 |
| 0.54 | 2.469 | -114.7 | -121.7 | 2.452 | -111.8 | -115.5 |

Phase noise is at 1 MHz in dBc/Hz. The tail group (the source, C3 and the bias) carries the change: from a ratio of 1.86 to 2.17 its noise falls by 15 dB at tt, and the total by 9 dB, before the pair and the coil take over. Below the design point each 0.1 of ratio costs about 3 dB at tt and 2 dB at ss_hot. The design sits at 2.06, 3.2 dB above the best total at tt, because the ratio's row and its spread over corners and temperature set it (note on the centre-tap capacitor), not the phase noise.

The pn run at k = 0.44 and ss_hot stopped on the bench's own check (the amplitude moved from 0.8836 to 0.8746 V over the kicks, 1.0%), so that point is missing from the plot and the table. The tank runs at k of 0.44 and above miss cm_ratio_high, as the sweep intends, so their `signoff sim` exits 1, which the target reports and passes over.
