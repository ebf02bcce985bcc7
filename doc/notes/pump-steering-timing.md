# Static phase offset from the steering gates

HIZ gating in the pump puts a NAND in front of the up switch and a NOR in front of the down switch. With the first sizes the up switch stayed on 200 ps and the down switch 166 ps for equal UP and DN pulses, because the NAND pull-up (one pfet) and the NOR pull-up (two pfets in series) were slow against the switch gates. That gave 10.5 fC of net up charge per cycle at zero skew, about 33 ps of static phase offset. This was seen at tt on a short scratch deck of the detector and pump with OUT held at 0.85 V, which is not kept in the project.

The gates were resized until the net charge at zero skew was small at all three corners, not only at tt: NAND 3.0 um nfets and 4.0 um pfets, NOR 6.0 um pfets and 1.6 um nfets. Note that balancing the 50% crossings of the switch gates was not enough, since the pfet and nfet switches turn on at different points of their gate swing. The remaining offset is listed with the pfd_lock results.
