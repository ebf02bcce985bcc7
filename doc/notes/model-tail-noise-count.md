# Tail noise counted twice, and taps taken at 1.8 V

The first model bench run at tt gave 5.17 ps of jitter, with 4.02 ps from the oscillator and 3.23 ps from the bias. Both terms carried the same noise. The oscillator term took the pn bench's whole estimate, whose tail group (the current source and the bias block, -87.2 dBc/Hz at 1 MHz) is the reference current's noise mirrored into the tail. The bias term added that noise again through the measured pushing (-4.5 GHz per mA of reference current).

The oscillator term now takes the pn bench's estimate without its tail group, and the bias term alone carries the tail. The bias noise is now read as the tail's own current noise, referred to the reference by the measured mirror ratio, and passed to the model as a spectrum. A filter on the tail's gate is then counted at every frequency, where the white-and-corner form could not have held it.

The same run took the DAC taps at their 1.8 V voltages at every corner. The string is ratiometric, so at ss_hot (1.71 V) tap 12 is 1.064 V and at ff_cold (1.89 V) it is 1.176 V. The gain calibration, the search tap and the tracked-tap limits of the temperature case now scale with the corner's supply.
