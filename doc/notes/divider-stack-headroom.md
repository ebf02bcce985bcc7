# Divider latch headroom

The first cut of cml_div2_4g used the textbook three-level latch: a mirrored tail, a clock pair, and the sense and hold pairs above it. It did not divide at tt. The clock-pair bias from the replica settled at 0.45 V and the tail node at 0 V, because the sense device (Vgs near 1.0 V with body effect) and the clock device (about 0.9 V) together need more than the 1.58 V left under the load drop.

Both dividers now clock their tails directly. The sense pair and the hold pair each have their own tail, and these two tails are the clocked devices, AC-coupled from the input and biased at the gate voltage of the IBN diode, which is one finger of the same device. The stack is two transistors high and the sense-pair source sits near 0.8 V at tt. The supply current now rises with the input swing (1.05 mA for the first version of cml_div2_4g at 0.5 V peak, div_chain at tt).
