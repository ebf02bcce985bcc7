# One bottom plate sheet per bank bit

With the bank units stacked at the 0.84 um plate spacing of capm.2a, Magic reported 320 errors "MiM cap spacing to unrelated metal3 < 1.34um (capm.11)". Every generated unit brings its own metal3 bottom plate, and plates that do not touch count as unrelated metal3.

Each bit now has one metal3 sheet painted over all of its units, so the rule applies only between bits. Where a column holds bits 1 and 0, the plates of the two bits are 1.54 um apart, and neighbouring columns of different bits keep 1.34 um from the bottom plate contact of one column to the plate of the next.
