# Oscillator rows with the resistor-referenced bias

With the new oscillator reference in the bias block, the osc bench on the extracted core gives a band overlap of 0.305 at ff_cold against the row's 0.333 (0.3753 before), and a start-up gain of 2.528 at ss_hot against 2.5 (2.866 before). The same runs give 0.2249 against 0.355 at the ss, -40 C, 1.71 V crossing (run folders build/dev/bias/ext_new and build/dev/bias/ext_old, other blocks schematic).

## Cause

The sign-off corners pair ss with resistors high and ff with resistors low. The beta multiplier's current, 1/(mu R^2), stayed near 20 uA at both, because the mobility and the resistor moved it in opposite directions, and the oscillator was sized around that. The new reference goes as 1/R alone, so it gives 17.6 uA at ss_hot and 23.7 uA at ff_cold. The core then draws 5.37 mA at ff_cold instead of 4.50 mA. Its gate-drain peak rises from 1.52 to 1.73 V and the oscillator gain at the 4 GHz point falls from 94 to 79 MHz/V, so each band tunes over less and overlaps its neighbour less. The likely mechanism is the larger swing averaging the varactors' capacitance over more of their curve, which these runs do not separate. At ss_hot the core draws 4.08 mA instead of 4.82 mA, and the pair's transconductance and the start-up gain fall with it.

No single scale of the reference holds both rows. From the two runs at each corner, the overlap at ff_cold falls by about 0.019 per uA, so it needs at most about 22.2 uA there, and a reference scaled down to give that would leave about 16.5 uA at ss_hot. The start-up gain falls by about 0.11 per uA, so it would drop to about 2.4. These are straight-line estimates from two points and were not run.

## Fix

None in this block. The oscillator was adapted instead: smaller bank unit plates lower the bank's step and raise the lowest band, where the coil's loss sets the start-up gain, and a tail source of 265 units instead of 250 takes back the current lost at ss_hot. On the extracted core the overlap is then 0.421 at ff_cold and the start-up gain 2.67 at ss_hot (note on the extracted capacitance).
