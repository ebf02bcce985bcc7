# Static offset of the settling run

The loop settles where the pump's net charge over a reference cycle is zero. Charge that the pump delivers at zero skew, a DC draw on the filter, and any difference in how early the detector sees a slow edge against a fast one all leave a fixed skew between the PFD pins. The offset is given throughout as DIV minus REF at the half-supply crossings of the pins, as the loop bench prints it. The model bench reads its `static_offset_ps` from the detector, pump and filter with like 40 ps edges on both pins behind 200 ohm, pump code 4 and the filter at 0.85 V. In the clean-clone sign-off run it gave -3.39 ps at tt and +1.09 ps at ss_hot (schematic runs for the model, run folders build/signoff/midrune/spec/loop/tt/blocks/pfd and ss_hot/blocks/pfd).

## What the settling run shows

The settling run of the same sign-off run (schematic, `oscdiv_behav` in place of the oscillator and divider, logic cosimulated, 40 ps step, run folders build/signoff/midrune/spec/loop/tt and ss_hot) prints -8.6 ps at tt and -10.9 ps at ss_hot. That figure is the mean of the last 20 REF cycles, and neither corner has settled by then. Between the last two groups of 20 cycles the mean still moves by +0.32 ps at tt and +0.77 ps at ss_hot.

The ss_hot settling deck was therefore run 2 us longer, once at the bench's 40 ps step and once at 20 ps (schematic, run folders build/dev/offset/ss_hot/settle_long40 and settle_long20, 558 s and 798 s of CPU). Up to 3.4 us the 40 ps run repeats the sign-off run's errors exactly.

| Time at the end of 20 cycles | ss_hot, 40 ps step | ss_hot, 20 ps step |
|---|---|---|
| 3.40 us (end of the sign-off run) | -10.95 ps | -11.09 ps |
| 4.40 us | -8.32 ps | -8.41 ps |
| 5.40 us | -7.99 ps | -8.07 ps |
| 5.97 us | -7.97 ps | -8.04 ps |

The settled offset at ss_hot is -8.0 ps, and halving the step moves it by 0.07 ps. The tt deck was not extended. From the rate at which it still moves, tt would settle near -7.5 ps, but that is an estimate and no run.

## Block runs

Each candidate was isolated on the model bench's PFD deck, copied from the sign-off run with one thing changed at a time. Every deck runs at three skews with a 1 ps step (2 ps at most, trapezoidal), the net charge through the pump's output over the fourth REF period (24 to 32 ns) is fitted against the skew measured at the pins, and the offset is the skew at zero charge. The first row reproduces the model bench's figures exactly. The last rows use the settling run's own `pll_top_oscdiv.sp` with an ammeter at the pump's output, a fixed-frequency copy of the stand-in's source on DIV, and the logic's outputs at their lock levels behind 1 kohm (pump code 3 and DAC code 11 at tt, pump code 2 and DAC code 10 at ss_hot, DAC_EN high and DAC_DRIVE low). All figures are schematic, and the run folders are build/dev/offset/tt/NAME and build/dev/offset/ss_hot/NAME. You rerun a row with `python3 build/dev/offset/offset_runs.py tt,ss_hot NAME`, which writes the fits to build/dev/offset/results.json.

| Deck change, each on top of the row above | NAME | tt | Shift | ss_hot | Shift |
|---|---|---|---|---|---|
| Model bench as it is | m1_model | -3.39 ps | | +1.09 ps | |
| Pump code 3 at tt, 2 at ss_hot | m2_code | -3.97 ps | -0.58 ps | -0.92 ps | -2.01 ps |
| Filter at the lock point (1.000 V at tt, 0.986 V at ss_hot) | m3_lockv | -7.01 ps | -3.04 ps | -2.39 ps | -1.47 ps |
| REF as the loop bench drives it (100 ps edge behind 100 ohm) | m6_refonly | -2.59 ps | +4.42 ps | +4.55 ps | +6.94 ps |
| DIV from the stand-in's source behind 200 ohm | m4_standin | -7.27 ps | -4.68 ps | -8.87 ps | -13.42 ps |
| 15 fF wire on DIV | m8_divwire | -7.32 ps | -0.05 ps | -8.89 ps | -0.02 ps |
| 10 fF on VCTRL instead of 440 fF | m9_vctrlcap | -7.32 ps | 0.00 ps | -8.89 ps | 0.00 ps |
| Bias outputs loaded by 30 kohm instead of 20 kohm | m10_bias | -7.32 ps | 0.00 ps | -8.89 ps | 0.00 ps |
| 3 fF on UP, UPB, DN and DNB instead of 5 fF | m11_pfdload | -8.78 ps | -1.46 ps | -9.79 ps | -0.90 ps |
| Pump output and VCZ loaded as in pll_top | m7_loads | -8.78 ps | 0.00 ps | -9.78 ps | +0.01 ps |
| Settling run's pll_top with the DAC | l1_loop | -8.80 ps | -0.02 ps | -9.82 ps | -0.04 ps |
| The same without the DAC | l4_nodac | -8.80 ps | 0.00 ps | -9.82 ps | 0.00 ps |

Run for 20 REF cycles instead of four (l5_long), the loop deck gives -8.76 ps at tt and -9.73 ps at ss_hot from the eighth cycle on, against -8.80 ps and -9.82 ps in the fourth. The pump's nodes are thus close to steady state when the charge is read. The same deck with Gear integration at the same fine step (l7_gearfine) gives -8.75 ps and -9.78 ps, so the method alone does not move the figure.

### Pump at the lock point

The DC currents of the pump bench with OUT at the lock point instead of 0.85 V (schematic, build/dev/offset/CORNER/pump) give this mismatch. The offset that it alone would cause is the mismatch times the reset pulse (165 ps at tt and 221 ps at ss_hot, from the model bench's PFD runs in the sign-off run) over the pump current.

| Corner, code | OUT | Up | Down | Offset from the mismatch alone |
|---|---|---|---|---|
| tt, code 3 | 0.85 V | 277.3 uA | 280.5 uA | +1.9 ps |
| tt, code 3 | 1.000 V | 277.0 uA | 281.4 uA | +2.6 ps |
| ss_hot, code 2 | 0.85 V | 186.9 uA | 189.3 uA | +2.8 ps |
| ss_hot, code 2 | 0.986 V | 186.6 uA | 189.6 uA | +3.6 ps |

The DC mismatch therefore moves the offset by +0.7 ps (tt) and +0.8 ps (ss_hot) from 0.85 V to the lock point, against the -3.0 ps and -1.5 ps that the transient runs give (row m3_lockv). The pump's dependence on OUT near lock comes from its switching, not from its DC currents, as described in Static phase offset in lock.

### Leakage onto the filter

A DC operating point held VCTRL, VCZ and the pump's output at the lock point, with the pump idle (UP and DN low), the DAC at its lock code with DAC_EN high and DAC_DRIVE low, and the filter alone (schematic, build/dev/offset/CORNER/dc). The offset is the summed draw times 8 ns over the pump current (279 uA at tt, 188 uA at ss_hot).

| Pin | tt, 1.000 V, 27 C | ss_hot, 0.986 V, 125 C |
|---|---|---|
| Pump output, idle | 0.0002 nA | 0.0074 nA |
| DAC, VCZ switch | 0.0029 nA | 1.153 nA |
| DAC, tap switch and comparator on VCTRL | 0.0003 nA | 0.0139 nA |
| Filter resistors and MIMs | 0 | 0 |
| Offset | +0.0001 ps | +0.05 ps |

The settling deck has neither vco_core nor trk_dac. The stand-in reads VCTRL through a behavioural source that draws no current, and VTRK ends in a 1 Mohm stand-in resistor with no path to VCTRL or VCZ. Neither pin was measured here.

### Stand-in edge against div8

At the DIV pin the stand-in's edge takes 353 ps from 10% to 90% at both corners (schematic, settle_oscdiv.txt of the sign-off run's loop folders). div8's edge takes 195 ps at tt and 226 ps at ss_hot in the check run of the same folders (check.txt), in which div8 and the divider chain are schematic and vco_core is its extracted layout. REF takes 81 ps in both runs. With div8's pin waveform, copied from the check run and repeated every 8 ns, in place of the stand-in's source, the offset is more negative, not less.

| DIV edge | Deck | tt | ss_hot |
|---|---|---|---|
| Stand-in | model deck (m4_standin) | -7.27 ps | -8.87 ps |
| div8 | model deck (m5_div8) | -10.15 ps | -9.55 ps |
| Stand-in | loop deck (l1_loop) | -8.80 ps | -9.82 ps |
| div8 | loop deck (l3_loopdiv8) | -11.60 ps | -10.47 ps |

The stand-in thus adds no offset of its own against div8. With div8 on DIV the loop would settle 2.8 ps (tt) and 0.65 ps (ss_hot) further from zero.

## Sum

| Contribution | tt | ss_hot |
|---|---|---|
| Model bench | -3.39 ps | +1.09 ps |
| Pump code and lock point (candidate 1) | -3.62 ps | -3.48 ps |
| REF edge of the loop bench | +4.42 ps | +6.94 ps |
| DIV edge of the stand-in with its wire (candidate 3) | -4.73 ps | -13.44 ps |
| Detector output loads of the model deck against pll_top | -1.46 ps | -0.90 ps |
| Rest of pll_top, DAC included | -0.02 ps | -0.03 ps |
| Leakage (candidate 2) | +0.0001 ps | +0.05 ps |
| Sum | -8.80 ps | -9.77 ps |
| Settling run, last 20 cycles to 3.4 us | -8.6 ps | -10.9 ps |
| Settling run, settled | not run (about -7.5 ps) | -8.0 ps |

Most of the gap between the model bench and the settling run comes from the lock point (pump code and OUT voltage) and from the pins' edges. The REF and DIV edges of the loop bench pull in opposite directions, and their net is -0.3 ps at tt and -6.5 ps at ss_hot. The model bench's 5 fF on the detector outputs, against the 3 fF wires of pll_top, accounts for 1.5 ps and 0.9 ps. Leakage does not matter at either corner.

## What stays open

Against the sign-off run's printed figures the sum is within 0.2 ps at tt and 1.1 ps at ss_hot. Against the settled ss_hot run it is 1.7 ps too negative (-9.73 ps for the block deck in steady state, -8.0 ps for the loop), and a difference of that size at tt is likely once tt settles.

The DAC's code toggling is not the cause either. The logic toggles the DAC between codes 10 and 11 every 8 REF cycles in lock (22 times in the last 1.4 us of the settling run at both corners). The loop deck with DAC0 switched 10 ps after every eighth REF edge and ammeters on the DAC's VCZ and VCTRL pins (l6_toggle, schematic, one skew, 160 ns) draws 0.005 fC a cycle more from the filter than the steady deck, which is worth +0.01 ps at tt and +0.02 ps at ss_hot. The pump's charge in the cycles around each toggle stays within 0.03 fC of the others.

The solver's accuracy in the whole loop is the one suspect left. The loop deck gives -6.05 ps at tt and -5.40 ps at ss_hot with Gear at a 40 ps step (l2_loopstep), and -5.88 ps and -6.95 ps at a 20 ps step (l8_gear20), all against the fine step's -8.8 and -9.8 ps. The block deck is therefore 2.8 to 4.4 ps off at those steps, and not monotonically in the step. The two long ss_hot loop runs agree within 0.07 ps at 40 and 20 ps, but their steps near the edges are set by the truncation error (5 to 10 ps) rather than by the maximum step, so that agreement does not prove that the loop's figure is converged. The block deck at the 40 ps step with reltol 1e-4 comes to -8.23 ps at tt and -8.56 ps at ss_hot (l9_gear40_reltol), so its error shrinks with the tolerance. The settling deck runs at ngspice's default reltol of 1e-3. An error of the block decks' size and sign would account for the 1.7 ps at ss_hot, but only a loop run at a much finer step, or at a tighter reltol, would show it.

The loop bench removes the mean of the last 20 cycles as the settled offset before it compares the run with the model. At 3.4 us that mean still carries the tail of the filter zero (Rz Cz is 0.47 us at tt and 0.62 us at ss_hot), 3 ps of it at ss_hot.

## Not run

- A longer tt settling run, so the settled tt figure is an estimate.
- A settling run at a fine step or a tighter reltol.
- ff_cold.
- The DC draw of vco_core's VCTRL pin and of trk_dac, which the settling deck does not contain.
