# Fingers of the extracted core

Magic extracts every finger of a drawn transistor as a device of its own. The first extracted vco_core held 242 transistor fingers where the schematic holds 29 multi-finger devices, and one 16 ns free run of the osc bench at tt took 18.3 s with it against 7.0 s with the schematic (one ngspice thread, KLU, the same deck). Every bench that holds the core would have run about 2.6 times longer, which the 60-minute CI cannot take.

`layout/merge_fingers.py` therefore joins, in signoff's flat extracted netlist, the fingers that share gate, body, model, length and finger width and whose diffusions lie on the same two nets, into one card with the summed width, nf set to the count, and each diffusion's area and perimeter summed on its own net. Every other card, the 293 wiring capacitors among them, is copied unchanged. `make extract` writes the result to build/layout/vco_core_merged.spice, and both sign-off configurations simulate it as the core's extracted netlist. The same free run took 6.3 s with it.

The join is not exact, because BSIM4 spreads the drain and source geometry of an nf-finger card evenly over its fingers. On the same free run at tt the joined netlist ran at 3.4541 GHz against 3.4577 GHz with the fingers apart, 0.1% lower (both with the first drawing's 14.63 um fixed capacitors).
