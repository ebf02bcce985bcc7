# Standby current

The standby row of the enable table turns off the bias, the oscillator source, the dividers, the pump and the DAC. In that state the chip should draw only leakage. The standby bench measured 28.78 uA at tt, and the stretch row allows at most 10 uA. Almost all of this current flows through one resistor string in vco_core, which has no enable.

## Where the current goes

The breakdown comes from an operating point of the standby deck in which the VDD pin of every block is fed through its own 0 V source. REF was held low and then high. The two results differ by 4 pA at most, which shows that REF has no part in the current. At tt the operating point gives 28.773 uA, and the transient bench gives 28.775 uA.

| Block | tt (nA) | ff_cold (nA) | ss_hot (nA) |
|---|---|---|---|
| vco_core | 28761 | 35187 | 23432 |
| vco_source | 0.11 | 0.10 | 0.17 |
| cml_div2_4g | 0.05 | 0.04 | 1.45 |
| cml_div2_2g | 0.05 | 0.04 | 1.68 |
| cml2cmos | 1.48 | 0.29 | 27.3 |
| div8 | 2.85 | 0.53 | 53.8 |
| pfd | 3.91 | 0.80 | 68.6 |
| cp | 0.72 | 0.19 | 14.3 |
| dac | 2.98 | 0.81 | 55.4 |
| bias | 0.02 | 0.02 | 0.31 |
| outbuf | 0.44 | 0.03 | 27.4 |
| Total | 28773 | 35190 | 23682 |

The vco_core current flows through the varactor well-bias string (xrdivtop, xrdivmid and xrdivbot, from VDD through vbias2 and vbias1 to VSS). This string is about 63 kohm of res_high_po at tt. The cell has no enable pin, and the string conducts whenever VDD is present. Its current follows the supply and the resistor corner, which makes ff_cold (1.89 V, resistors low) the worst case at 35.2 uA. All the other blocks together draw 13 nA at tt and 250 nA at ss_hot. At ss_hot, most of that is leakage in the logic of div8, pfd and dac.

The bias, outbuf, cml_div2_4g, cml_div2_2g, cml2cmos and div8 cells were left unchanged. Each of them draws under 3 nA at tt and under 60 nA at ss_hot.

## Fix in vco_core

vco_core now has an EN pin, driven by VCO_EN, and an nfet footer between xrdivbot and VSS:

```
xrdivbot vbias1 vfoot VSS sky130_fd_pr__res_high_po w=0.35 l=45
xdivsw vfoot EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
```

With EN low the string is open. vbias1 and vbias2 then rise to VDD, which keeps the varactor wells reverse biased. The footer is 4 um wide so that its on-resistance stays small against the 46 kohm bottom leg, and it moves vbias1 by less than 2 mV when the core is on.  The new pin is tied to VCO_EN in pll_top and to the enable of the tank and tail_start fixtures.

The footer was first tried on a copy of the netlists, then put in `ip/vco_core.sp`. With it the standby bench gives 0.017 uA at tt (schematic, run `v2_standby` of the development tree), and the tank bench's ratios at tt are unchanged (2.0318 and 2.0937).

| Figure | tt | ff_cold | ss_hot |
|---|---|---|---|
| Standby current, operating point (nA) | 13.2 | 2.95 | 263 |
| Standby current, standby bench deck (nA) | 15.1 | not run | not run |
| vbias1 shift with EN high (mV) | +1.5 | +1.2 | +1.8 |
| vbias2 shift with EN high (mV) | +0.6 | +0.5 | +0.7 |

The wake timing was checked at tt with EN stepped high. vbias1 settles within 1 mV in 100 ns, and the well of varactor section 1 settles within 1 mV in 112 ns. Both settle well before div8 is released at 384 ns. After the change is made in vco_core, you should rerun the tank, osc and standby benches.

## Runs

The run folders are development folders under build/dev and are not kept.

| Folder | Content |
|---|---|
| build/dev/stby_run | standby bench at tt on the unchanged netlists, 28.7753 uA |
| build/dev/stby_op/tt, ff_cold, ss_hot | operating point by block on the unchanged netlists, REF low and high |
| build/dev/stby_trial | copy of the netlists with the footer, covering the standby bench deck at tt, the operating points at three corners, the vbias check with EN high and the wake step |
