# Flat varactor with a threshold-following bias

## Design

The main varactor of vco_core is five pfet_01v8_lvt sections, each AC-coupled to TP and TN through its own MIM and biased through a 33 kohm res_high_po from a well tap. The gates of every section share the node vgate, which is fed from VCTRL through xriso and floats in common mode. A section's capacitance falls when VCTRL rises past its well voltage less the device threshold, so the sections' wells set where each one tunes.

Each well tap is a res_high_po string tap plus the |Vgs| of a follower (xrep1 to xrep10) that has the same 0.5 um fingers and 0.35 um length as the varactors. Because the follower and the varactor share their threshold, the C-V curves stay put on VCTRL and VTRK when the threshold moves with corner and temperature. The followers are fed by pfet mirrors (xmsrc) of one reference (xmref and xrref0 to xrref2, about 4 uA), so that a well can rise to within 0.1 V of VDD before it saturates. The string itself (xrdiv0 to xrdiv11, twelve equal units) stands on a diode-connected replica (xdiode) at its foot. That replica adds part of its own |Vgs| to every tap, which lowers the wells by a further 0.6 to 1.1 mV/K as the part warms (about -2.7 mV/K at vwell1 and -2.1 mV/K at vwell7 at tt) and provides the fixed temperature term against the coil copper. The string, the reference and the followers are opened by xdivsw when EN is low, as before.

Narrow fingers lower the varactor threshold by about 0.07 V against 4 um fingers. The transition of a 16 um section sits at a |Vgs| of 0.66 V at ss_cold and 0.18 V at ff_hot_low (C-V at 100 MHz, schematic, subfolders cvl_CORNER), so 0.5 um fingers at 0.35 um length leave the most room below VDD for the top wells.

| Section | Well tap | Width a side | Coupling MIM | Role |
|---|---|---|---|---|
| 1 | vwell1 | 20 um, nf 40 | 10.36 um | bottom of the window, larger because it has one neighbour |
| 2 | vwell3 | 14 um, nf 28 | 8.67 um | |
| 3 | vwell5 | 14 um, nf 28 | 8.67 um | |
| 4 | vwell7 | 16 um, nf 32 | 9.26 um | |
| 5 | vwell10 | 36 um, nf 72 | 13.9 um | top of the window, its well near VDD |

The tracking varactor is three pfet_01v8_lvt sections on wells vwell3, vwell5 and vwell9, tuned by VTRK. Each section is split into a floating part (gate node vtf, fed from VTRK through the 50 kohm xrtf, floating in common mode like vgate) and a grounded part whose gates take VTRK directly. The grounded gates are held at the tank frequencies by the tracking DAC filter and the local MIM xctg. A quarter of each section is floating and three quarters grounded. The split is more grounded than the 0.42 floating share that 2C1/C2 = 0.714 gives, because the main varactor, which is wholly floating, grew, and the ratio then moves by at most 0.007 over the tracking codes at every corner but ss_cold (0.018).

| Tracking section | Well tap | Floating width a side | Grounded width a side |
|---|---|---|---|
| 1 | vwell3 | 7 um | 23 um |
| 2 | vwell5 | 9 um | 25 um |
| 3 | vwell9 | 11 um | 31 um |

The tracking varactor's capacitance at mid-code counts in the top band. The fixed grounded capacitors xcfixgp and xcfixgn nevertheless grew from 9.5 to 12 um a side, because the larger floating main varactor raised the common-mode ratio and only grounded capacitance brings it back under 2.2 at ff_cold. The top band then reaches 4.116 GHz at ss_hot, and the band that holds 4 GHz moves up to code 9 to 14.

## Results

Every figure below is from the schematic, on the netlist of commit 89b5627 (later commits change only comments in it). The osc bench rows come from `signoff sim` of the sign-off configuration (tt, ss_hot, ff_cold) and of a development configuration that adds the four crossings, with run folders build/dev/varactor/osc_CORNER. The tuning curves, drift, tracking and common-mode figures come from development decks built on the osc and tank benches' own fixture (16 ns free runs at 5 ps, frequency from the zero crossings after 6 ns, and the tank bench's AC sweeps), run folder build/dev/varactor with the subfolder named in each table.

### Oscillator rows

| Corner | band_low | band_high | overlap_min | startup_gain | vgd_peak | Lock band | Gain at lock, 0.55 to 1.15 V |
|---|---|---|---|---|---|---|---|
| tt | 3.623 GHz | 4.190 GHz | 0.638 | 4.08 | 1.21 V | 11 | 109 to 132 MHz/V |
| ss_hot | 3.486 GHz | 4.116 GHz | 0.615 | 2.79 | 1.00 V | 14 | 121 to 141 MHz/V |
| ff_cold | 3.744 GHz | 4.241 GHz | 0.629 | 5.63 | 1.43 V | 9 | 82 to 111 MHz/V |
| ss_cold | 3.542 GHz | 4.232 GHz | 0.708 | 4.09 | 1.06 V | 11 | 104 to 232 MHz/V |
| ff_hot_low | 3.693 GHz | 4.175 GHz | 0.597 | 3.37 | 1.42 V | 11 | 81 to 97 MHz/V |
| ss_passive_low | 3.677 GHz | 4.150 GHz | 0.631 | 4.63 | 1.53 V | 11 | 89 to 109 MHz/V |
| ff_passive_high | 3.549 GHz | 4.207 GHz | 0.608 | 4.02 | 1.02 V | 12 | 118 to 136 MHz/V |

### Gain spread and span

Spread is (max - min)/(max + min) of the gain over the six 0.1 V segments from 0.55 to 1.15 V, and span is the band's change over 0.4 to 1.3 V (subfolder final_curves). The lock band is the band nearest 4 GHz at 0.85 V.

| Corner | Band 0 spread, span | Lock band | Lock band spread, span | Band 15 spread, span |
|---|---|---|---|---|
| tt | 0.085, 85.4 MHz | 11 | 0.097, 99.9 MHz | 0.096, 105.8 MHz |
| ss_hot | 0.048, 86.2 MHz | 13 | 0.074, 109.2 MHz | 0.082, 113.2 MHz |
| ff_cold | 0.139, 72.0 MHz | 9 | 0.147, 81.7 MHz | 0.148, 90.3 MHz |
| ss_cold | 0.363, 120.5 MHz | 11 | 0.380, 144.3 MHz | 0.352, 154.0 MHz |
| ff_hot_low | 0.071, 66.9 MHz | 10 | 0.090, 75.9 MHz | 0.101, 81.1 MHz |
| ss_passive_low | 0.094, 72.8 MHz | 11 | 0.103, 82.6 MHz | 0.110, 86.3 MHz |
| ff_passive_high | 0.096, 87.8 MHz | 12 | 0.071, 109.2 MHz | 0.076, 116.7 MHz |

The gain at the lock band runs from 82 to 139 MHz/V over 0.55 to 1.15 V at every corner except ss_cold, where it reaches 232 MHz/V. At ss_cold the wells of sections 4 and 5 want to sit above VDD (1.71 V) and are held near 1.61 and 1.71 V, so the upper sections crowd together near 0.9 V on VCTRL and the gain falls from 232 to 104 MHz/V above it.

### Drift

The drift is the change between free runs at the corner's temperature and 40 K above it, at the lock band and 0.85 V (subfolder final). It is given as built, with the bias block of this branch, and with the oscillator reference current held at its value at the corner's temperature by an ideal sink in the development deck only (subfolder final_held). The second column bounds what a reference current without a temperature term leaves.

| Corner | Lock band | As built | Reference held |
|---|---|---|---|
| tt | 11 | -431 kHz/K | -161 kHz/K |
| ss_hot | 13 | -529 kHz/K | -299 kHz/K |
| ff_cold | 9 | -307 kHz/K | +89 kHz/K |
| ss_cold | 11 | -813 kHz/K | -402 kHz/K |
| ff_hot_low | 10 | -553 kHz/K | -311 kHz/K |
| ss_passive_low | 11 | -545 kHz/K | -333 kHz/K |
| ff_passive_high | 12 | -318 kHz/K | +93 kHz/K |

### Tracking range

Range is the change from code 64 to code 0 and from code 64 to code 127 at the lock band and 0.85 V, and the step is the largest mean step of one code over the 8 and 16 code intervals that were run (subfolder final).

| Corner | Below mid-code | Above mid-code | Largest step | Smallest step |
|---|---|---|---|---|
| tt | 71.7 MHz | 79.3 MHz | 2.36 MHz | -0.03 MHz |
| ss_hot | 79.6 MHz | 74.9 MHz | 2.29 MHz | -0.05 MHz |
| ff_cold | 57.3 MHz | 86.0 MHz | 2.14 MHz | 0.15 MHz |
| ss_cold | 92.5 MHz | 67.1 MHz | 3.38 MHz | -0.70 MHz |
| ff_hot_low | 60.8 MHz | 76.4 MHz | 1.76 MHz | 0.33 MHz |
| ss_passive_low | 53.7 MHz | 86.2 MHz | 1.80 MHz | 0.26 MHz |
| ff_passive_high | 85.9 MHz | 68.2 MHz | 2.67 MHz | -0.62 MHz |

### Common-mode ratio

Ratio of the common-mode to the differential resonance from the tank bench's AC sweeps at tracking codes 0, 64 and 127, in bands 0, 8 and 15 at both window ends (subfolder cm). The table gives the lowest and highest of those 18 values.

| Corner | Lowest | Highest | Largest change over the codes |
|---|---|---|---|
| tt | 2.082 | 2.170 | 0.006 |
| ss_hot | 2.061 | 2.131 | 0.007 |
| ff_cold | 2.092 | 2.192 | 0.006 |
| ss_cold | 2.166 | 2.288 | 0.018 |
| ff_hot_low | 2.090 | 2.184 | 0.007 |
| ss_passive_low | 2.076 | 2.165 | 0.006 |
| ff_passive_high | 2.074 | 2.158 | 0.007 |

The tank bench itself (all 16 bands at both window ends, tracking at mid-code, run folders build/dev/varactor/tank_CORNER) gives the rows below. The load on VCTRL is the core's own capacitance at 1 MHz, which was 398 fF at ss_cold before this change (build/dev/varactor/base_tank_sscold), so the loop filter's last section sees about 0.16 pF more.

| Corner | ratio_min | ratio_max | Load on VCTRL |
|---|---|---|---|
| tt | 2.084 | 2.167 | 540 fF |
| ss_hot | 2.063 | 2.129 | 518 fF |
| ff_cold | 2.093 | 2.187 | 557 fF |
| ss_cold | 2.175 | 2.281 | 556 fF |
| ff_hot_low | 2.090 | 2.179 | 506 fF |
| ss_passive_low | 2.078 | 2.161 | 531 fF |
| ff_passive_high | 2.076 | 2.155 | 546 fF |

## Goals not met

- Gain within ±12% (goal 1) holds at tt, ss_hot and the three other crossings, but not at ss_cold (spread 0.35 to 0.38 in the bands run) and only just misses at ff_cold (0.139 to 0.148). The lock band spans 75.9 MHz at ff_hot_low, under the 80 MHz that 1.5 bank steps need, and 81.7 to 144.3 MHz elsewhere.
- The wells follow the varactor threshold (goal 2), but the foot replica makes them follow it by up to 1.9 times at the lowest tap, and at ss_cold the two top wells cannot reach their place below VDD. The top section therefore still needs a well above VDD at ss_cold.
- The drift left (goal 3) is neither small nor alike across corners. With the reference held it spans -402 to +93 kHz/K, with the warm corners near -300 kHz/K and the cold ff corners near +90 kHz/K, so the temperature term is too strong at -40 C and too weak at 125 C.
- The tracking range (goal 4) falls short of 65 MHz below mid-code at ff_cold (57.3 MHz), ff_hot_low (60.8 MHz) and ss_passive_low (53.7 MHz). The budget that the measured drift sets is larger still: with the held-reference drift of -402 kHz/K at ss_cold and a bank step of about 36 MHz it is about 97 MHz a side. The step reaches 3.38 MHz at ss_cold and 2.67 MHz at ff_passive_high, and there the top 15 codes move the frequency back down by up to 0.70 MHz a code, because the lower tracking wells reach accumulation near VTRK = VDD. VTRK sees 0.66 pF at code 0, 0.46 pF at code 64 and 0.26 pF at code 127 (AC at 1 MHz, tt, subfolder vtrkload), against about 0.3 pF.
- The load on VCTRL rises from about 0.40 pF to 0.51 to 0.56 pF, which the loop filter's last section has not been checked against.
- The common-mode ratio at ss_cold reaches 2.288, over the 2.2 limit. The core before this change gave 2.285 there in the tank bench (run folder build/dev/varactor/base_tank_sscold), so the excess does not come from the varactor. The start-up gain at ss_hot is 2.79, which meets the 2.5 row but not the design target of 3, and the top band at ss_hot reaches 4.116 GHz, 16 MHz above its row.

## Attempts

Each attempt below was judged on the development decks (subfolders named after the attempt, schematic, tt unless a corner is named). Spread in the first two rows is taken over the seven 0.1 V segments from 0.5 to 1.2 V in band 8.

| Goal | Attempt | Figures | Outcome |
|---|---|---|---|
| 1 | four equal 14 um sections of 0.5 um length on taps at 0.6 to 1.2 V, mirror-fed followers (v1) | spread 0.50, gain 25 MHz/V at 1.2 to 1.3 V | wells too low |
| 1 | the same on taps at 0.8 to 1.4 V (v2, v2s) | spread 0.23 at tt, 0.75 at ss_cold, where the wells crowd into 1.32 to 1.61 V | 0.5 um fingers adopted to gain headroom |
| 1 | five sections of 24, 16, 16, 16 and 24 um on taps 1 to 9 (c2) | spread 0.197 at tt and 0.208 at ss_hot over 0.55 to 1.15 V | top section widened and moved to tap 10 (adopted) |
| 3 | followers alone, no foot replica (v3) | -357 kHz/K with the reference held | foot replica added |
| 3 | p+ to n-well junction of a pfet_01v8_lvt as a diode at the string foot (v4, vf_tt) | the kit model carries almost no forward junction current, a 10 um device at 12 uA sat at 3.3 kV | dropped |
| 3 | pfet_01v8_lvt in triode at the string top, whose resistance rises with temperature (rp_tt and the others) | its ratio to res_high_po spans 0.22 to 0.80 over the corners | dropped before a tank run |
| 4 | two tracking sections on wells 3 and 5, each 8 um floating and 12 um grounded (t1) | 45.3 MHz below and 12.6 MHz above mid-code | too small and too low |
| 4 | three sections on taps 2, 5 and 8 (t2) | 62.3 and 41.8 MHz, -0.32 MHz a code over codes 112 to 127 | moved up one tap |
| 4 | three sections on taps 3, 5 and 9, 30, 34 and 42 um (t5) | 76.4 and 76.7 MHz at tt, largest step 3.32 MHz at ss_cold | adopted, not met at ss_cold |
| 5 | fixed MIM 9.5 um, tracking split 0.4 floating (commit 1e625e0, subfolder cm) | ratio up to 2.253 at tt | more fixed MIM |
| 5 | fixed MIM 14 um (r4) | ratio up to 2.261 at ss_cold, top band 4.008 GHz at ss_hot | fails band_high |
| 5 | main varactor at 0.85 of its size with 11.5 um (r5) | band 8 spans 64 to 70 MHz at ff_hot_low, ss_passive_low and ff_cold | fails the 80 MHz span |
