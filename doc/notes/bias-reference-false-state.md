# Oscillator reference stuck with its pnps off

The joined reference (vbe and sum each with a string to VSS, one amplifier holding them equal) has a state in which both pnps carry almost nothing. The two branches are then equal resistors, vbe equals sum at any current, and the amplifier gives no correction. Two versions stopped there.

- With the amplifier's tail copied from the reference's own gate line, and the start-up kick released by that line, the DC sweep at tt held 1.7 uA on IBP_VCO with vbe and sum at 0.12 V (build/dev/bias sweep deck, schematic). The pair's gates were below its threshold, the tail carried nothing, and the kick had already let go at well under 1 uA.
- With the tail taken from the beta multiplier and an amplifier load that balanced at the branch current, the DC sweep at ff with resistors low started at -40 C in a state of 6.3 uA per branch and 12.4 uA on IBP_VCO, with vbe and sum at 0.675 V. At -40 C the pnp needs about 0.88 V for its 4 uA, and 6.3 uA through the 111 kohm string gives only 0.7 V.

## Fix

The tail now comes from the beta multiplier (xma5), which has its own start-up, so the amplifier is always biased once EN is high. The kick senses vbe and pulls the reference's pfet gates down until vbe is past an nfet threshold, where the low-threshold pair is on at every corner. The amplifier's pfet load (xma3, xma4) has half the width per unit of current of xmt1 and xmt2, so at balance the branches carry about twice their design current. In the pnp-off state the amplifier therefore drives the branches up until the pnps conduct, which is the only state in which the loop can settle. At the design point the amplifier needs a systematic input offset of under 1 mV to hold the branches at half their balance current, and that offset is in every figure of the results.
