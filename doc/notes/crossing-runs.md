# Crossing-corner runs

Each block's shortest bench was run once, outside CI, at corners that the specification's ranges allow but the three sign-off corners do not cover. All runs are schematic. The crossing configurations were development files and are not kept.

| Block | Bench | Crossings run | Result |
|---|---|---|---|
| vco_core, vco_source | osc, tank | ss -40 C 1.71 V; ff 125 C 1.71 V res and cap low; ss 125 C res and cap low; ff -40 C 1.89 V res and cap high | every oscillator row met; worst ratio 2.161 (ss -40 C), worst overlap 0.492, lowest start-up gain 3.48 |
| cml_div2_4g to div8, outbuf | div_chain, out_spine, div_div8 | ss -40 C 1.71 V; ff 125 C 1.71 V | divides at both; outbuf 0.73 Vpp at ff 125 C from a 0.4 V tank |
| bias, dac | bias_start, dac_tap, dac_precharge, dac_cmp | ss -40 C; ff 125 C 1.71 V; ss and ff with res and cap reversed | bias first stuck at 0.5 uA at ss -40 C 1.71 V (fixed, see the bias note); precharge first 394 ns at ss cold (fixed, 202 ns) |
| pfd, cp, lpf | pfd_lock, cp_current, cp_modes, pfd_clear, lpf_values | ss -40 C 1.71 V; ff 125 C 1.71 V | static offset -21.6 ps at ss -40 C against the plan's 15 ps (listed) |

These cases stay open and are listed in `signoff/pending`:

- At ss, -40 C, 1.71 V the tuning curve flattens above 1.15 V (35 MHz/V), because the varactor's well cannot be biased above VDD.
- The bias current follows 1/(mobility x R squared) and spans 12 to 39 uA over the crossed resistor corners, so the oscillator core draws 2.6 to 8.6 mA there.
- The PFD's static offset at ss, -40 C, 1.71 V is -21.6 ps.

The divider and pump blocks were not run with the passive corners reversed at first, because `signoff sim --at` sets only voltage, temperature and parameters. The pump and filter then ran reversed in the model and spur benches (below), and the dividers and the output buffer in the section after that.

## Dividers and output buffer with the passives reversed

The divider chain (`benches/div_chain.py` with DIV_SWEEP=0, that is the nominal 4 GHz run and the input capacitances), div8 (`benches/div_div8.sp`) and the output buffer into the spine (`benches/out_spine.sp`) were run once each with `signoff sim` of a development configuration. That configuration is the sign-off one with the corners below and these three benches added, schematic, on the sources of commit d213fe9, run folder build/dev/xdiv.

| Figure | ss, 125 C, 1.71 V, res and cap low | ff, -40 C, 1.89 V, res and cap high |
|---|---|---|
| First stage swing a side, from 0.5 V a side at 4 GHz | 0.46 V | 0.98 V |
| Second stage swing a side | 0.63 V | 1.50 V |
| Converter output duty, DIV duty | 0.503, 0.500 | 0.490, 0.499 |
| Chain delay, tank to DIV | 755 ps | 490 ps |
| Input capacitance on the tank, a side | 27.2 fF | 30.7 fF |
| div8 ratio, duty, first edge after release | 8, 0.500, edge 2 | 8, 0.499, edge 2 |
| Output swing at the spine's far end (row at least 600 mVpp) | 757 mVpp | 1127 mVpp |

The chain divides by 32 and the buffer holds its row at both. Nothing failed, so no case is listed for the dividers.

## New benches at the crossings

The pn, model, spur, standby and loop benches were run once at four crossings with `signoff sim` of a development configuration that adds these corners to the sign-off one (schematic, with the sources of the commit that adds this section, run folder build/dev/xnew):

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_passive_low | ss | 1.71 V | 125 C | low |
| ff_passive_high | ff | 1.89 V | -40 C | high |

| Bench | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|
| pn, phase noise at 1 MHz | -106.9 dBc/Hz | -115.5 dBc/Hz | -115.4 dBc/Hz | -110.1 dBc/Hz |
| model, bandwidth and margin | stopped | stopped | 1.85 MHz, 59.7 deg | 3.24 MHz, 58.8 deg |
| model, jitter and relock | stopped | stopped | 0.43 ps, 1.45 us | 0.52 ps, 1.74 us |
| spur, two mismatch samples | -103.3 and -102.1 dBc | -108.5 and -105.2 dBc | -102.6 and -97.8 dBc | -115.3 and -112.6 dBc |
| spur, static offset | -27.4 and -15.9 ps | +2.1 and +7.8 ps | -7.6 and +7.1 ps | -10.9 and +5.7 ps |
| standby current | 0.004 uA | 7.16 uA | 0.28 uA | 0.006 uA |
| loop, settling run with the logic | 39.3 ps lock error, -39.2 ps offset, LOCK 2.56 us after release | 11.3 ps, +11.1 ps, LOCK 2.56 us | 1.8 ps, -1.7 ps, LOCK 2.56 us | 12.0 ps, +11.6 ps, LOCK 2.56 us |
| loop, model error on the settling run | - | - | 3.6% | 8.5% |
| loop, check run power | - | - | 39.5 mW | 19.8 mW |

The model bench stopped at ss_cold and ff_hot_low because a lock point that the band search can leave lies off the band's tuning curve. At ss_cold code 9 spans only 3.920 to 4.004 GHz over the whole 0.4 to 1.3 V window, and at ff_hot_low code 8 spans 3.965 to 4.027 GHz, so a search that ends a count and half a band step from the target can leave the loop at the edge of the control window. The logic then reruns the search when the tracked code reaches its end, but the bench cannot give the rows there. This is listed as `crossing_lock_range`.

At ss_passive_low the model's bandwidth with the gain count two below its value is 1.64 MHz, under the 1.75 MHz row, as at ss_hot (`gain_count_quantisation`). At ff_passive_high the bandwidth is 3.24 MHz against the 3.25 MHz row.

The spur bench's static offset at ss_cold reaches -27.4 ps in one sample, and the loop settles at -39.2 ps there, against the 15 ps budget, as the detector alone did there before (`crossing_pfd_offset`). The loop's lock error of 39.3 ps still meets the 50 ps of lock_corners.

The loop bench at ss_cold and ff_hot_low ran its settling and check runs, and then stopped on the same lock-range error as the model bench, so its figures there were read from the settling run's phase-error file with the bench's own lock-error function. At ss_passive_low and ff_passive_high the loop bench was stopped during its preset to save time and gives no figure (listed under `crossing_new_benches`).

The loop bench at ss_passive_low and ff_passive_high was run later, with `signoff sim` of a development configuration that is the sign-off one with these corners and three divider benches added, schematic, on the sources of commit d213fe9 (run folder build/dev/xloop). Both settled and locked, with the logic's LOCK high and LOL low at the end and the tracked DAC code at 4 and 5. The chip's gain calibration chose pump codes 5 and 1. The check run at ss_passive_low draws 39.5 mW, above the 36 mW that the power row allows at tt, because the bias current, and with it the oscillator core's current, rises as the resistors fall (finding L4). This case is listed as `crossing_power`.

## The redrawn core at the crossings

After the flat main varactor, the tracking varactor, trk_dac and the pnp reference were built, the osc, tank and pn benches were run once at each of the four crossings above with `make -j4 crossings` (extracted vco_core, the other blocks schematic, sources of commit ffa956e, run folders build/crossings/BENCH-CORNER). The loop bench was run once at ss_passive_low, the highest-current crossing, with `signoff sim` of the same configuration on the same sources (run folder build/crossings/loop-ss_passive_low).

| Figure | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|
| band_low, band_high | 3.657, 4.178 GHz | 3.805, 4.185 GHz | 3.790, 4.167 GHz | 3.662, 4.163 GHz |
| overlap_min, startup_gain | 0.545, 5.28 | 0.513, 3.07 | 0.583, 3.62 | 0.375, 5.12 |
| IBP_VCO, and its change 40 K up | 17.73 uA, +0.71% | 23.16 uA, -2.03% | 23.67 uA, -0.44% | 17.66 uA, +0.49% |
| kv_spread (worst band) | 0.252 (band 0) | 0.029 | 0.099 | 0.114 |
| band_span_min, span_step_ratio | 86.6 MHz, 2.01 | 64.2 MHz, 1.88 | 73.0 MHz, 2.20 | 62.2 MHz, 1.45 |
| trk_range_low, _high | 58.6, 75.1 MHz | 55.1, 58.4 MHz | 48.4, 69.0 MHz | 56.1, 67.7 MHz |
| drift_khz_k, trk_budget, trk_margin | -303, 94.2 MHz, 0.62 | -302, 85.7 MHz, 0.64 | -286, 85.2 MHz, 0.57 | -33, 28.4 MHz, 1.97 |
| cm ratio min, max (TRK 0, 64, 127) | 2.230, 2.334 | 2.082, 2.157 | 2.070, 2.145 | 2.094, 2.177 |
| q_loaded (lock band) | 7.71 | 4.46 | 5.06 | 6.78 |
| phase noise at 1 MHz | -116.97 dBc/Hz | -114.28 dBc/Hz | -114.30 dBc/Hz | -116.23 dBc/Hz |

Every band, overlap, start-up and phase-noise row holds at the four crossings. The lowest oscillator reference is 17.66 uA (ff_passive_high), where the phase noise is -116.2 dBc/Hz; with the beta multiplier the lowest-current crossing gave -106.9 dBc/Hz. The loop bench at ss_passive_low locked (LOCK high 2.56 us after release, LOL low, lock error 5.1 ps, pump code 3, bank 10) and its check run drew 34.2 mW against the 36 mW of the power row, where the beta multiplier's current gave 39.5 mW. Its model error was 7.0% on the settling run and 28.5% on the check run, the second comparison that V4 names.

These cases still fail and stay listed:

- The common-mode ratio reaches 2.334 at ss_cold against 2.2 (`crossing_cm_ratio`). The core before the varactor change gave 2.285 there on the schematic, so the excess is older than the change; only more grounded capacitance brings it down, and that costs the top band, which has 38 MHz of room at ss_hot. An nfet centre-tap capacitor mends it in development runs (section on the inverted nfet below).
- The gain spread is 0.252 at ss_cold in band 0, where the top wells cannot sit above VDD (`crossing_vco_flat_top`).
- One band spans 62.2 MHz at ff_passive_high, 1.45 bank steps against 1.5 (`crossing_lock_range`).
- The tracking range misses the D1 budget at ss_cold, ff_hot_low and ss_passive_low (margins 0.57 to 0.64), where the drift left is -286 to -303 kHz/K (`trk_range`).

## Oscillator benches with the inverted nfet as C3

The osc, tank and pn benches were run again at the four crossings with the nfet centre-tap capacitor of the note on the centre-tap capacitor, which is not in the product yet, and the model bench at ss_cold and ff_hot_low (`make crossings` and `make crossing-model-ss_cold crossing-model-ff_hot_low`, sources of commit f924579, extracted core, other blocks schematic, run folders build/dev/cross_final and build/dev/cross80).

| Figure | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|
| band_low, band_high | 3.653, 4.151 GHz | 3.807, 4.180 GHz | 3.793, 4.162 GHz | 3.655, 4.146 GHz |
| overlap_min, startup_gain | 0.521, 5.28 | 0.510, 3.07 | 0.581, 3.61 | 0.353, 5.12 |
| kv_spread, span_step_ratio | 0.229, 1.90 | 0.034, 1.87 | 0.103, 2.20 | 0.126, 1.38 |
| drift cold, hot segment | -101.5, -137.5 kHz/K | +13.6, -122.5 kHz/K | -118.3, -164.1 kHz/K | +54.6, -122.0 kHz/K |
| trk_margin | 1.03 | 1.12 | 0.74 | 1.46 |
| cm ratio min, max (both temperature ends) | 1.996, 2.100 | 2.021, 2.117 | 1.996, 2.094 | 2.027, 2.122 |
| C3 (tank bench, 100 MHz) | 80.0 pF | 81.0 pF | 79.3 pF | 82.8 pF |
| phase noise at 1 MHz | -112.1 dBc/Hz | -113.9 dBc/Hz | -113.8 dBc/Hz | -115.3 dBc/Hz |

With the nfet the ratio holds at every crossing; `crossing_cm_ratio` stays listed while vco_source keeps the pfet. Every band, overlap, start-up and phase-noise row holds. The gain spread at ss_cold (0.229) and the band span at ff_passive_high (1.38 bank steps) stay listed as `crossing_vco_flat_top` and `crossing_lock_range`. The tracking range misses its budget at ss_passive_low (0.74), which `trk_range` covers.

The model bench gave no row at either crossing. At ss_cold the band search did not settle within 4 codes, as before. At ff_hot_low the bench stopped after its noise estimate, because `model/wake.py` holds wake runs only at the three sign-off corners.
