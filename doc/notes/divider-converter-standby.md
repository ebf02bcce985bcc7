# Converter current with EN low

The standby bench (div_standby) showed cml2cmos drawing 140 uA at tt with EN low, against nanoamperes for the other blocks. With EN low both input NAND gates go high, so both restoring inverters pull low and the weak cross-coupled pair between them is left fighting both drivers.

The cross-coupled pair now has its own pfet header, gated by the complement of EN, and nfet footer, gated by EN. With EN low the pair is open and the converter draws 1.5 nA (div_standby at tt). The cross-couple was kept because without it the clock duty cycle was 54.0 to 54.6% (div_chain at tt and ss_hot), too close to the 55% limit. It was also doubled to 0.84 um, which centres the duty cycle at 49.1 to 50.1% over the three corners.
