# Temperature in lock

A part calibrated at one temperature must keep VCTRL between DAC taps 1 and 14 (0.46 to 1.24 V at 1.8 V) at every other temperature of -40 to 125 C, or the logic raises loss of lock and reruns the bank search. The model bench measures the tank's drift from two free runs of the oscillator, at the corner's temperature and 40 K above it, and its temperature case moves VCTRL along the band's tuning curve from a calibration anywhere in the lock range at any temperature. In the sign-off run of commit 4605fe6 (schematic) the drift is -665 kHz/K at tt, -790 kHz/K at ss_hot and -480 kHz/K at ff_cold. Over the 165 K of the range that is 79 to 130 MHz, more than the 86 MHz that band 9 spans over the whole control window of 0.4 to 1.3 V at tt, so no position of the lock point can absorb it. VCTRL would have to reach -1.1 to 2.4 V.

## Where the drift comes from

`make drift-split` (script `benches/drift_split.py`) runs the model bench's own free-run deck at both temperatures as built, and again with the oscillator's reference current held at its value at the corner's temperature by an ideal sink. The figures below are from its run on the model folder of the sign-off run of commit 4605fe6, schematic, at the three sign-off corners. The ideal sink and the well sources of the attempts below exist only in that script, to bound what a route can give. No product netlist has them.

| Corner | As built | Reference held | Part from the reference |
|---|---|---|---|
| tt, 27 to 67 C | -665 kHz/K | -408 kHz/K | 39% |
| ss_hot, 125 to 165 C | -790 kHz/K | -553 kHz/K | 30% |
| ff_cold, -40 to 0 C | -480 kHz/K | -166 kHz/K | 65% |

- The reference current comes from the beta multiplier, which rises with temperature. At tt it goes from 19.9 uA to 22.4 uA over 40 K. The oscillator pushes at -4.5 GHz/mA of reference current (model bench, push_mhz_ma), so a larger tail current and a larger swing lower the frequency.
- The rest is the tank itself. The coil's copper resistance rises by 0.39%/K, which by f = f0 (1 - 1/(2 Q^2)) lowers the resonance of a Q-of-10 tank by about 39 ppm/K (about -156 kHz/K); this is a calculation, not a run. The pfet varactors' threshold falls with temperature, so their C-V curve slides along VCTRL. The tank bench's small-signal resonance at code 8 drifts by -125 kHz/K at 0.55 V, -277 kHz/K at 0.85 V and -399 kHz/K at 1.15 V between -40 and 125 C at tt. Those runs were ngspice decks of the sign-off run's tank fixture with a `.temp` line, run directly, outside any bench.

## Attempts

Each attempt was judged by the model's own temperature sweep (`model.temperature.sweep`) with that corner's tuning curve and lock range from the same sign-off run.

1. **A reference current with no temperature term.** This is bounded by holding the reference at its value at the corner's temperature. The drift falls to -408, -553 and -166 kHz/K, but VCTRL would still need -0.42 to 1.92 V at tt, -0.80 to 1.94 V at ss_hot and 0.13 to 1.53 V at ff_cold. All three corners miss.
2. **As 1, with a temperature term of 3.37 mV/K on every varactor well.** The wells move down as the part warms, which cancels the held-reference drift at tt. The residual drift is +32 kHz/K at tt, -77 kHz/K at ss_hot and +148 kHz/K at ff_cold. tt stays inside taps 3 to 13. ss_hot reaches 0.42 V (tap 0) and ff_cold reaches 0.20 to 1.49 V (taps 0 to 15). This is the best figure of the three.
3. **As 1, with 3.05 mV/K, chosen to balance the ss_hot and ff_cold residuals.** The residuals are -9, -121 and +115 kHz/K. tt stays inside taps 3 to 12. ss_hot reaches 0.30 to 1.20 V and ff_cold 0.32 to 1.42 V, and both miss.

## Why a fixed compensation cannot meet it

The taps scale with VDD, and the room from the edge of the lock range to tap 1 or tap 14 is 0.14 to 0.20 V at the three corners. At the lowest gain near the window's ends, about 90 MHz/V, that is about 13 MHz over 165 K, so the residual drift must stay within roughly 80 kHz/K at every corner. With the terms tried, the drift left at ss_hot and at ff_cold differs by about 240 kHz/K, and attempts 2 and 3 show that no single term brings both inside. A fixed term also has a practical limit. 3.37 mV/K over the range moves the wells by 0.56 V, and the top section's well, which already sits at VDD, would have to rise 0.23 V above VDD at -40 C.

What can meet the requirement is a compensation that is closed around the loop, so that it takes no notice of the process corner. In lock, the logic would move a slow actuator whenever the tracked DAC code leaves the middle taps, so that VCTRL is walked back to the middle. The actuator could be the varactor wells' level through a second DAC and a long RC, or a second varactor. It would also need a reference current with no temperature term, because the varactor's remaining swing is less than the drift. This changed the plan: a steady reference, a varactor bias that follows its own threshold, a tracking varactor driven by trk_dac, and a tracker in the logic.

## Tracking in lock

The tracker is built (`rtl/midrune_track.sv`). In lock it watches the pair of taps between which the tracked DAC code dithers over each 64-cycle window, and after TRKCFG windows (reset 128, 65.5 us) on one side of taps 7 and 8 it moves TRK by one code toward the centre. The model follows the same rule window by window, with the drift measured at -40, 40 and 125 C, the tracking range at both temperature ends and trk_dac's step on transistors (note on the drift inside the range). In development runs of the model bench on the tracker's sources (extracted core), the sweep from every calibration holds the tracked code in taps 6 to 9 at tt and ff_cold and 5 to 10 at ss_hot once the tracker has centred VCTRL, against taps 3 to 12. TRK reaches code 0 or 127 at ss_hot and ff_cold, where the tracking range is short of its budget, and VCTRL then carries the rest. One tracking step costs 0.40, 0.53 and 0.38 ps of phase error at tt, ss_hot and ff_cold, against 2 ps.
