# Tuning curve folded over inside the window

A single pfet_01v8 varactor pair gave a tuning curve that peaked near VCTRL 1.0 V and fell above it (osc bench, tt, code 9: 4.126 GHz at 1.05 V, 4.123 GHz at 1.15 V), and most of its range was used below 0.7 V. The swing across the varactor is about 0.4 V, which averages the C-V curve and reaches into accumulation when the gate nears the well voltage. The well bias cannot be raised past VDD to move the transition up.

The varactor is now three sections of pfet_01v8_lvt, each with its own coupling capacitor and well bias (0.75 VDD, 0.9 VDD and VDD from one res_high_po string). Their transitions are spread over the window, so the curve rises over all of 0.4 to 1.3 V at tt, ss_hot and ff_cold. At tt the gain is 84 to 123 MHz/V over 0.55 to 1.15 V (osc bench).

At ss with -40 C and 1.71 V the curve still flattens above about 1.15 V, because the well of the top section cannot follow a lower VDD and the lower sections reach accumulation. The osc bench therefore reads the gain on the rising segment that holds 4.0 GHz rather than requiring the whole curve to rise.

The three-section varactor described here was later replaced by five sections whose wells follow a replica of the varactor's own threshold (note on the flat varactor), because its wells scaled with VDD and did not follow the threshold over the corners.
