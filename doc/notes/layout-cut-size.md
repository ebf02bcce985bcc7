# Vias smaller than a cut

After a clean Magic DRC, `gds write` printed "8 problems occurred. See feedback entries." The feedback boxes sat on the via1 that joins each grounding switch's guard ring to its ground rail. That via was drawn 0.23 um tall to match the ring's metal1, and Magic places no cut in a via1 under 0.26 um. A later case gave "2 problems" at the gate bars of the 3.725 um varactor, where a 0.26 um via centred on a half-grid position rounded to 0.255 um.

The ring vias are now 0.26 um tall, and the via procedure rounds every via outwards to the 5 nm grid. Look for this line in the Magic log as well as at the DRC count, because the DRC does not report it.
