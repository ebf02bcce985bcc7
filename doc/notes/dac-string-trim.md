# DAC precharge string trimmed against a loaded tap

The first tap bench held the filter of its precharging instance at 0.85 V through Rz, so about 48 uA flowed into the selected tap and lifted it by some 17 mV. The bottom resistor of the precharge string was shortened to cancel that apparent error, and the filter then settled 30 mV below the tracking tap (dac_precharge, tt).

The tap bench now loads the precharging instance with capacitors only, and the bottom resistor was returned to its computed length. The two strings agree within 3.2 mV at tt (dac_tap).
