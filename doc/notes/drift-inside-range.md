# Drift measured inside the range

The osc and model benches used to take the tank's drift from one free run 40 K above the corner's temperature. At ss_hot that run sat at 165 C, above the specified range, and at ff_cold it covered only -40 to 0 C, where the slope is shallowest. Both benches also ran at a VCTRL other than the one where the tracker holds the loop. The tracking range on each side of mid-code was measured at the corner's own temperature, although each side is spent at one end of the range.

## Fix

Both benches now make free runs at the lock band with TRK at 64 and VCTRL at 0.85 V x VDD / 1.8 (between DAC taps 7 and 8, which scale with VDD) at -40, 40 and 125 C, at the corner's process and supply. A quadratic through the three points (`model/drift.py`) gives the drift of the cold and hot segments, and its span over the range is the largest change from any calibration temperature. The tracking codes 0, 32, 64, 96 and 127 are run at -40 and 125 C. The side that raises the frequency (codes above 64) is judged at 125 C, where warming spends it, and the other side at -40 C. The budget for each side is 1.3 times the span plus 0.3 of the lock band's span. The model's temperature sweep, the drift relock (worst 40 K segment of the same curve) and the tracking-range budget all use that curve. No bench runs outside -40 to 125 C.

The free runs' VTRK source in `benches/tank.py` also sat half a code high (VDD x (code + 0.5) / 128 against trk_dac's VDD x code / 128), which moved every tracking and drift figure by about 1 MHz. It now gives trk_dac's own levels.

## Figures

Old figures are from the sign-off run of commit bd7c06a, new figures from the clean-clone sign-off run of commit 5fc929b (osc bench, extracted core, other blocks schematic).

| Figure | tt old | tt new | ss_hot old | ss_hot new | ff_cold old | ff_cold new |
|---|---|---|---|---|---|---|
| Drift (kHz/K) | -168, 27 to 67 C | -146 cold, -209 hot | -265, 125 to 165 C | -292 cold, -245 hot | -51, -40 to 0 C | -74 cold, -204 hot |
| Drift span over the range (MHz) | 27.7 (one slope x 165 K) | 29.4 | 43.7 | 44.1 | 8.4 | 23.2 |
| Range that warming spends (MHz) | 68.0 at 27 C | 58.8 at 125 C | 64.4 at 125 C | 65.4 at 125 C | 69.1 at -40 C | 56.6 at 125 C |
| Range that cooling spends (MHz) | 54.2 at 27 C | 46.6 at -40 C | 66.6 at 125 C | 58.3 at -40 C | 39.2 at -40 C | 38.6 at -40 C |
| Budget a side (MHz) | 59.4 | 61.6 | 85.5 | 86.0 | 28.0 | 47.2 |
| trk_margin | 0.91 | 0.757 | 0.75 | 0.678 | 1.40 | 0.817 |

The cold and hot segments differ by up to a factor of almost three at ff_cold, so the old single slope understated the drift there by a factor of almost three. Each side of the range is 10 to 20% smaller at the end where it is spent than at the other end. The margins stay under 1 at every corner and are listed in `signoff/pending` (`trk_range`). The model bench's sweep with the tracker acting on these curves and ranges still holds the tracked code inside taps 5 to 10 at all three corners once the tracker has centred VCTRL, because VCTRL takes up what the range lacks after TRK reaches an end.
