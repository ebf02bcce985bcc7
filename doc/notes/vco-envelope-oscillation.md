# Envelope oscillation in the low bands

An earlier sizing (pair 240 um, 3.0 mA from the source, one 56 um pfet_01v8 varactor a side) oscillated in band 0 with its amplitude swinging between 0.3 V and 1.0 V at about 170 to 250 MHz, and the centre tap moved by up to 0.1 V with it (osc bench, tt, VCTRL 0.4 V and 1.3 V). Bands 8 and up settled. The modulation grew with C3 (40 pF was worse than 20 pF, and 5 pF settled), so the loop of centre-tap voltage and amplitude through C3 is the likely cause. A 3 ohm or 15 ohm resistor in series with C3, a lower source current, and wider bank switches did not remove it.

It is gone in the present sizing (pair 400 um, 4.5 mA, three varactor sections, C3 about 32 pF). After 6 ns the differential amplitude in band 0 stays within 1.5% at tt, 1.7% at ss_hot, 0.9% at ff_cold and 2.4% at ss with -40 C and 1.71 V (osc bench). The cause was not isolated, so you should check the settled amplitude in band 0 whenever the pair, the source current or C3 changes. The osc bench prints the peak gate-drain voltage of every run, which shows the modulation.
