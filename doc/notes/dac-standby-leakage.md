# DAC standby current at fast, hot corners

With EN low the DAC drew 21 uA at ff, 1.71 V and 125 °C (dac_tap, ff_hot_low crossing), against 0.4 uA at ss_hot. Nearly all of it was subthreshold leakage of the 200 um, 0.15 um pfet header of the precharge string, which has the whole supply across it when the string rests at VSS.

The header was lengthened to 0.3 um and widened to 300 um to keep its resistance near 24 ohm, and the top resistor was shortened to match. The standby current at that crossing fell to 2.1 uA.
