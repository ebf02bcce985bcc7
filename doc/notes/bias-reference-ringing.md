# Ringing of the separate vbe-to-resistor loop

The second attempt at the oscillator reference built its two shares in two loops. The first loop held the pnp pair at equal emitter currents and gave the ΔVbe share. A second amplifier copied vbe onto a 128 kohm res_high_po string through its own pfet and gave the vbe share. In DC sweeps it met every temperature target, but in bias_start at tt the vbe loop rang at about 55 MHz for more than 1 us after EN. IBP_VCO swung between 17 and 23 uA, was still 10.8% off at 200 ns and left its 2% band last at 950 ns (run folder build/dev/bias/v5_tt, schematic).

## Cause

The pfet that drives the string has a gain of about 6 into 128 kohm (twice vbe over its overdrive), and the string node, with its own capacitance and the amplifier's gate, has a pole near 16 MHz. The amplifier's output is the dominant pole, and with about 200 of amplifier gain the loop crosses unity far above that pole. A capacitor that would make the amplifier's output dominant enough needs about 5 pF, and the 5 uA tail would then slew it for over a microsecond at every enable.

## Fix

The vbe share now flows in the pnp branches themselves. An equal string from vbe and from sum to VSS carries vbe/R in each branch, and one amplifier holds vbe and sum equal. The nodes that the loop sees are the pnp diodes, 6 to 18 kohm, and its gain through the pfet is about 0.6, so a single loop settles without added capacitance.
