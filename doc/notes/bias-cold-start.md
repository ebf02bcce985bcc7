# Bias stuck near zero at ss and −40 °C

At ss, 1.71 V and −40 °C the bias settled at 0.5 uA instead of 20 uA (bias_start, ss_cold crossing). The start-up nfet was connected from the pfet gate line to the nfet gate line, and the sum of the pfet's Vsg and the nfet's Vgs at 20 uA exceeds 1.71 V at that corner. The start-up device therefore clamped both lines near 0.6 V, where neither diode conducts, and the nfet that should switch the start-up off never saw enough gate voltage.

The start-up nfet now pulls the pfet gate line to VSS, so the pfets pour current into the nfet diode until it rises and the start-up branch turns off. The pfet mirror devices were widened from 6 to 12 um for headroom at that corner. The bias now reaches 12.9 uA at ss_cold in 21 ns, and it settles in 17 ns at tt instead of 85 ns.
