# Reference pfets out of headroom at ss

In the first sizing of the two-loop reference, the pfets that feed the pnp branches were 2 um wide and 2 um long for 5 uA. The kit's pfet_01v8 has a threshold near 1 V at that length, so their shared gate sat at 0.33 V at ss, 1.71 V and 25 C, and the amplifier's input pair, whose drains follow that gate, was left with about 0.1 V across it. The pair fell out of saturation, the amplifier's gain dropped, and its offset grew to about 2 mV, about 4% of the ΔVbe across the PTAT resistor. IBP_VCO then moved by ±8.2% over -40 to 125 C at ss against ±5% at tt (DC sweep deck in build/dev/bias, schematic).

The pfets now run at four times the width for their current (16 um, 2 um long, for 10 uA). With 1.71 V the gate line sits at 0.42 V or more at ss with its own passives and at 0.39 V with resistors low, both at -40 C, and the amplifier's offset stays between -0.5 and +0.9 mV over every corner and temperature of the DC sweep.
