# Narrow mirror devices in the dividers

The clocked tails were first biased from a 0.42 um wide diode scaled to a 6 um tail. At tt the diode sat at 0.96 V for 20 uA, and the tails drew several times the intended current, because the kit's nfet_01v8 loses much of its drive below about 1 um of finger width (a 1 um finger gives 11 uA at 0.8 V against 77 uA/um for 3 um fingers, device probe at tt).

Every mirror now uses equal finger widths on both sides. The divider diodes are one 1.5 um finger and the tails are whole multiples of that finger. In outbuf the unit is one 3 um finger, so its tails have 75 and 225 fingers.
