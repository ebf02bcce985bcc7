# Pump current mismatch near the rails

The first pump used 5 um by 1 um pfet fingers and 2 um by 1 um nfet fingers for its 5 uA units. On the cp_current bench at ff_cold the up and down currents differed by 4.2% at worst over OUT 0.4 to 1.3 V on a 1.71 V supply, close to the 5% limit. The down current fell 4.7% between OUT 1.3 V and 0.4 V, because the sinks ran near the edge of saturation with little output resistance.

The fingers are now 10 um by 2 um (pfet) and 8 um by 2 um (nfet), which lowers the overdrive and raises the output resistance. The worst mismatch is 2.5% at tt, 2.8% at ss_hot and 3.0% at ff_cold on the same bench. The cost is gate capacitance on the bias lines and drain capacitance on the switched nodes, which is counted in the pfd_lock results.
