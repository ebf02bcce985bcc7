# Wide metal3 spacing beside the bank plates

The metal3 tap that brings the bit 0 ground plate (gp0) down to its resistor ran 0.375 um from the bottom plate contact of the bit 2 column. Magic reported 38 errors "Metal3 > 3um spacing to unrelated m3 < 0.4um (met3.3d)" and 5 of met3.3c. A plate sheet is wider than 3 um, so metal3 beside it needs 0.4 um, not the usual 0.3 um.

The tap and its resistor pair (rg1 and rg0 of each side) were moved 0.1 um outwards.
