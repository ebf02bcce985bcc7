# Bank code ran the wrong way

In the first cut of vco_core, code 0 gave the highest band (4.70 GHz at VCTRL 0.4 V, tank bench, tt) and code 15 the lowest. The bank switches were driven by the bits themselves, so a set bit added capacitance. The switch gates now take the inverted bit and the plate bias resistors take the bit, so a cleared bit switches its plates in and code 0 is the lowest band.
