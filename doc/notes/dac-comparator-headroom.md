# DAC comparator error at the end taps

At code 15 the comparator first tripped 69 mV above its tap (dac_cmp, tt), while codes 0, 5 and 10 were within 6 mV. The nfet input pair worked into standard-vt pfet diode loads near 0.9 V, so with 1.3 V on its gates the pair sat in triode and lost its gain, and the mirror errors showed at the input. The loads and the pfet mirrors that copy them were changed to low-vt pfets, which lift those drains to about 1.2 V.

That moved the error to code 0 (−13.9 mV at tt). The nfet mirror that copies the pfet pair's current out of the higher drain now saw about 0.65 V more drain voltage than its diode, and at 0.5 um its output conductance was too high. Every load and mirror device of the summing stage was lengthened to 1 um, which brought the worst trip point to −5.5 mV at tt, −5.7 mV at ss_hot and −6.1 mV at ff_cold (dac_cmp).
