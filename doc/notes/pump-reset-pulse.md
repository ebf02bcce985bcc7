# PFD reset pulse too long

The first detector took its reset from a NAND of the buffered UP and DN, a four-inverter delay chain and a second NAND with RSTN. Its reset pulse was 415 ps on the pfd_lock bench at tt, more than twice the 150 to 200 ps wanted, so the pump would have carried both currents for 0.4 ns every cycle and the reference spur would have grown with it. Most of the time went into slow internal edges, because the qb inverters were loaded by long keeper gates and each stage drove a heavier one.

The reset is now a single complex gate driven straight from the two qb nodes, with the RSTN clear merged into it, followed by two inverters. The keepers use 0.5 um gates, and the devices that discharge the precharge node and pull qb high are wider. The pulse is 165 ps on the pfd_lock bench at tt. It moves with gate delay, so it is longer at ss_hot and shorter at ff_cold (see the pfd_lock results).
