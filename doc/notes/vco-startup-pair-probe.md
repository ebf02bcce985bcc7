# Start-up gain lost on an extracted core

The osc bench read the pair's gm as `@m.xcore.xpairp.msky130_fd_pr__nfet_01v8[gm]` and the same for `xpairn`. Extraction renumbers devices and can split the 80-finger pair into separate devices, so on the drawn core the probe would name a device that does not exist and `startup_gain` could not be measured.

The bench now finds the pair in `$SIGNOFF_NETLIST` before any simulation. Every nfet inside `vco_core` whose gate is on one tank port (TP or TN) and whose drain or source is on the other counts, whatever its name and whichever way round drain and source are written. Pieces of a net split by an RC extraction (`TP__1`) count as the net. The gm of every device is printed after the operating point, the devices of each side are summed, and the mean of the two sides is taken as the pair's gm. The bench stops with an error when either side has no device, when `vco_core` contains an instance of another project cell whose devices it cannot see, or when a card cannot be read.

ngspice reports the same gm for a device with drain and source swapped (1.334 mS both ways at 0.55 V, tt). With the pair rewritten as 160 single-finger devices under other names, half of them swapped, the start-up deck at code 0 and 0.4 V read 36.67 mS a side (tt, schematic), exactly as the two named devices did. Its start-up gain was 4.34 against 4.25, because the rewritten fingers carry different junction areas.
