# UPB edge ahead of UP

The complementary outputs of the detector take two paths of equal depth from the same node: two inverters for UP, and a transmission gate and an inverter for UPB (DN and DNB alike). With a unit first inverter (0.65 um nfet) the transmission gate was faster, and UPB fell 8.5 ps before UP rose on the pfd_lock bench at tt (9.4 ps at ss_hot, 8.0 ps at ff_cold). The pump then saw its dump switch open before its output switch closed.

The first inverter is now 0.8 um and 1.6 um. The UP to UPB skew is within 3 ps at all three corners on the pfd_lock bench. Because the pump's steering gates see both signals, the gate sizes in the pump were tuned again after this change.
