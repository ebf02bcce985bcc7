# DAC precharge path leaking into Cz

In tracking, the precharge string was first switched off by an nfet footer. It then floated up to VDD through its top resistor, and the selected tree path held the far side of the output switch at VDD. At ss_hot the 80 um output pfet leaked 76 nA into Cz (dac_precharge, from the drift of VCZ after release at code 0).

The footer was replaced by a 200 um pfet header, so the idle string now rests at VSS. The output pfet is then held off by its gate at VDD, and the output nfet was changed to standard vt. The leakage into Cz fell to 0.6 nA at ss_hot, and the step on VCTRL at release fell from about 10 mV to 0.5 mV. The top resistor was shortened by the header's 18 ohm.
