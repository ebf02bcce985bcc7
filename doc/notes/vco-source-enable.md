# Source off with EN high, and short of 4.5 mA

The first vco_source held the centre tap near 0 V with EN high (osc bench, tt). The pull-up on the mirror gate had its gate on the inverted enable, so it was on in normal operation. It is now driven by EN and conducts only in standby.

With that fixed the core drew 3.0 mA, because the output device was 150 units of the diode instead of 225. At 225 units it drew 4.0 mA, since the diode runs at a larger drain voltage than the output device. The output device then became 250 units, which gave 4.55 mA at tt, 4.82 mA at ss_hot and 4.50 mA at ff_cold (osc bench, with the beta multiplier feeding IBP). It is now 265 units, for the start-up gain at ss_hot on the resistor-referenced bias (note "Extracted capacitance of the flat-varactor core"). The core current follows IBP, so it also follows the bias block's spread over crossed resistor corners (2.76 mA at ss, -40 C, 1.71 V with res high).
