# Gain count quantisation

The logic measures the oscillator's gain by counting both DIV edges over 1024 REF cycles at DAC taps 3 and 12. It then takes the pump code from the difference d of the two counts (datasheet, Control logic). The count window is not locked to DIV, so each count can read one high or one low, and d can be up to two counts off. The model bench prints the bandwidth with d two either side (bw_count_spread_low_mhz and bw_count_spread_high_mhz). In the sign-off run of commit 4605fe6 (model, from schematic block runs) the low end is 1.50 MHz at ss_hot, below the 1.75 MHz row, and 1.99 MHz at ff_cold. At the ss, 125 C, 1.71 V crossing with resistors and capacitors low (development run build/dev/xnew) it is 1.64 MHz.

## Cause

A one-count error moves the code only where d lies within two counts of a threshold of the code table. At ss_hot d is 32 and the threshold of code 1 is 33, so d + 1 or d + 2 takes code 1 (195 uA) instead of code 2 (235 uA). The pump current steps by 10 to 26% from one code to the next, and by 17% from code 2 down to code 1. The bandwidth at a single code already spans 1.83 to 2.98 MHz at ss_hot over the lock points that the band search can leave, because the oscillator's gain there runs from 90 to 140 MHz/V (kv_low_mhz_v, kv_high_mhz_v). Its low end is only 5% above the row, so any step down misses.

## Attempts

The model was run on the parameters of the sign-off run of commit 4605fe6 and of the development crossing runs. The code table was scaled with the window, and d was moved two counts either side, as the model bench does. Each figure below is the lowest bandwidth over the lock range at the worst of the five codes, in MHz.

| Window | tt | ss_hot | ff_cold | ss, 125 C, 1.71 V, passives low | ff, -40 C, 1.89 V, passives high |
|---|---|---|---|---|---|
| 1024 cycles, as built (d 30, 32, 26, 22, 36) | 2.16 | 1.50 | 1.99 | 1.64 | 2.23 |
| 2048 cycles, table doubled | 2.16 | 1.50 | 2.32 | 1.85 | 2.23 |
| 4096 cycles, table four times | 2.16 | 1.83 | 2.32 | 1.85 | 2.23 |

1. **2048 cycles.** ss_hot still misses, because d = 64 lies two counts below the doubled threshold of 66.
2. **4096 cycles.** No code moves at these five corners. That is only because no d happens to lie within two counts of a threshold. A part whose d lies next to a threshold still takes the neighbouring code, and the step is as large as before. The counts would also need 13 bits instead of 12, and cold start would grow by 49 us.
3. **Moving the thresholds.** Any table has thresholds, and a part whose d lies next to one takes either code. Moving them only chooses which parts those are.

## Conclusion

No choice of window or table makes the worst case hold. That needs the bandwidth at one code to span less than the row's 1.75 to 3.25 MHz divided by one code step: about 1.55 to 1 for a 20% step, instead of the 1.63 to 1 at ss_hot, that is, a flatter oscillator gain over the control window (pending kv_spread). Nothing was changed in the logic, and `gain_count_quantisation` stays listed with the model's figures.

## Every outcome at each corner

The rows bandwidth_calibrated_low and _high take the lowest and highest bandwidth over every pump code that the calibration can choose at the corner, at the lowest and highest lock-point gain, and `pm_deg` is the worst margin over the same codes. The model finds those codes from the unrounded counts at taps 3 and 12 on the corner's tuning curve (`gain_count_exact` is their difference). The logic's counters run free in the DIV domain and the window takes the difference of two Gray-coded snapshots on REF edges, so each count reads the floor or the ceiling of its exact value, and the two counts err independently. A count of both edges reads one further only where DIV's duty is off 50%, so the model widens each count by 0.02 of a count and by the tap's settling error (`gain_tap_count_error`). The difference can therefore take three values, not the five that "two either side" assumed.

Figures from the model on the parameter files of the sign-off run of commit 5fc929b (extracted core, schematic blocks). The model bench of the sign-off run of commit b511039 printed the same figures:

| Corner | Exact difference | Differences reachable | Codes | bw_calibrated_low and _high | pm_deg |
|---|---|---|---|---|---|
| tt | 25.99 | 25 to 27 | 3 | 2.38 and 2.80 MHz | 58.3 |
| ss_hot | 29.64 | 28 to 30 | 2 | 2.18 and 2.49 MHz | 58.2 |
| ff_cold | 20.04 | 19 to 21 | 5 | 2.09 and 3.03 MHz | 57.3 |

No corner's difference lies within a count of a threshold, so each takes one code, and both rows hold. The transistor loop bench read differences of 26, 28 and 20 in the same run, inside these sets. At ss_hot 28 is the threshold of code 2, so a count 1.6 below the model's exact value would reach code 3. The loop bench's free runs read the frequency in their first tens of nanoseconds, before the oscillator settles, which can explain part of that gap.

A part whose difference lies next to a threshold still takes the code on either side. The model prints that case as `bw_adjacent_low_mhz` and `bw_adjacent_high_mhz`, over the chosen code and both neighbours: 2.02 to 3.24 MHz at tt, 1.79 to 2.92 MHz at ss_hot and 1.86 to 3.39 MHz at ff_cold. The high end at ff_cold misses 3.25 MHz, because the lock-point gain there spans 52.8 to 76.0 MHz/V, 1.44 to 1, and code 6 is 10% above code 5. `gain_count_quantisation` stays in the pending list with these figures. Measuring the gain where the loop runs once the tracker has centred VCTRL (taps 7 and 8) would narrow the gain span at one code, but the lock point sits anywhere in the band for the first 1.1 to 1.4 ms after calibration, so that needs the lock point centred before the count. That change has not been tried.
