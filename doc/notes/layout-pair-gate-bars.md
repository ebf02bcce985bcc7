# Gate bar vias in the cross-coupled pair

The first strap of the pair gave 1312 Magic errors "Metal1 spacing < 0.14um (met1.2)" along the gate bars. The generator ends the source and drain stripes 0.16 um from its gate pads, and the 0.06 um of metal1 that the via procedure normally grows around a via1 brought the gate bar to 0.13 um of the stripe ends.

The gate bar vias now grow their metal by 0.03 um, which is what via1 needs beyond Magic's 0.26 um via on its two long sides.
