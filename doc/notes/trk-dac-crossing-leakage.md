# Tracking DAC reversing at mid-scale when hot

The first trk_dac used low-vt pfets (2/0.5 um) throughout the upper half of its tree. At ff_hot_low the step from code 63 to 64 was −1.18 LSB and the step from 95 to 96 was −0.36 LSB (schematic, run folder `build/dev/trk/final2/ff_hot_low` of the first version).

An open switch leaks only when its source sits close to the rail that holds its gate. An open pfet has its gate at VDD, so it leaks when one of its terminals is near VDD. At code 63 the upper subtree decoded the low six bits as well and selected code 127, so the open top pfet had VDD on its source and leaked about 0.2 uA into the selected path. That current returned through the string from tap 63 to tap 127, which is 31.5 units (about 160 kohm) of transfer resistance, and lifted code 63 by about two codes. The level-6 pfet did the same at code 95 with 24 units. The low-vt pfet at 0.5 um leaks 127 nA/um at ff and 125 C with its source at VDD, and 0.006 nA/um with its source at 0.75 VDD (`build/dev/trk2/probe_ff_hot_low`), so only switches whose terminals can reach the top few codes matter.

The fix keeps every switch that can hold a code near VDD off the low-vt device:

- The subtree of codes 96 to 127 and its level-6 switch use standard-vt pfets (2/0.35 um), which leak 0.014 nA/um at VDD.
- The upper tree's level-6 switches are driven by T6 AND T5 instead of T5. While T6 is low, the upper tree selects a code between 64 and 95, so the open top pfet sees at most 0.75 VDD.
- The low-vt pfets of codes 64 to 95 then never see more than 0.75 VDD and were shortened to 0.35 um for conduction.

The one low-vt pfet left that can see VDD is the level-6 switch to codes 64 to 95 (xms6_1a, kept at 0.5 um). Its leakage flows from the selected path toward lower codes, through at most 0.25 units of string, and changes smoothly from code to code. The smallest step at ff_hot_low is now 0.96 LSB (see the results table of the design note).
