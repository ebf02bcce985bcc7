# Tuning plot without its core source

`make tuning` ran its sweep on the extracted core (160 points at tt), and then `doc/plots.py` stopped with "no summary line naming the netlist of vco_core".

Cause: the plot read the core's source from signoff's last line, which once named it ("Schematic of vco_core" or the like). signoff now lists only the blocks that are still schematics ("Not a sign-off. Schematic of vco_source, bias, ..."), so an extracted core is not named there at all.

Fix: the plot reads the netlist copies that signoff puts in the run folder. A `vco_core.schematic.spice` means the schematic; a `vco_core.spice` whose first line says it was extracted means the extracted core; anything else stops the plot. The tuning plot of the sweep on the sources of commit ffa956e is titled "extracted core".
