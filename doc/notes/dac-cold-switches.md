# DAC precharge slow at ss and −40 °C

At ss, 1.71 V and −40 °C the precharge needed 394 ns to come within 60 mV, and code 7 from VDD stopped 120 mV above its tap at 300 ns (dac_precharge, ss_cold crossing). The tree used standard-vt pfets, whose threshold near 1.1 V at that corner left the transmission gates with little conduction between about 0.9 and 1.1 V, where the low-vt nfets also run out of gate drive.

Every pfet in the precharge path is now a low-vt device at 0.35 um, and the output nfet was doubled to 80 um because it keeps standard vt for low leakage. Codes 10 and 11 were added to the bench to cover the middle of that gap. The worst case now takes 202 ns at ss_cold.
