# Static phase offset in lock

The loop settles where the pump's net charge over a reference cycle is zero. Any difference in how the detector sees the REF and DIV edges, and any charge that the pump delivers at zero skew, therefore shows up as a fixed offset between the two pins. The settling run of the loop bench (schematic, `oscdiv_behav` stand-in) settled at -35.2 ps at tt, -37.9 ps at ss_hot and -15.7 ps at ff_cold, against the 15 ps budget. The offset is given throughout as DIV minus REF at the half-supply crossings, as the loop bench reports it.

## Cause

Most of the offset came from the detector's input gates. Each input passes a NAND (with RSTN on the REF side and a tie-high on the DIV side) and an inverter before it clocks its edge stage. The delay from the pin's half-supply crossing to the clock grows with the input's transition time, because a gate only starts to pull its output once the input is well past its threshold. The stand-in draws DIV as a tanh of a sine, which takes about 350 ps from 10% to 90%, while REF has a 100 ps edge. With the old unit-size gates the detector saw the stand-in's DIV edge later than REF by 23.5 ps at tt, 34.4 ps at ss_hot and 12.8 ps at ff_cold (detector alone, REF behind 100 ohm, DIV behind 200 ohm and 15 fF), so the loop settled with DIV early by about that much. The div8 output edge is also slower than the REF edge, and it was seen 6.5 ps late at tt and 13.0 ps late at ss_hot.

The remainder came from the pump, and it is largest at tt, where the loop locks at the highest VCTRL. Two effects add up there:

- With OUT held at 0.99 V, the pump delivers 4.0 fC of net up charge per cycle at zero skew. As OUT rises, the pfet output switch turns on earlier and off later in its gate swing, and the nfet switch does the opposite. The steering gates were balanced at 0.85 V and code 0 (see Static phase offset from the steering gates), so at 0.99 V and 315 uA the up switch conducts longer.
- CP_HIZ comes from the logic behind about 1 kohm. The HIZ gates of the two steering NORs kick that line by +0.20 V and -0.25 V on every pump pulse, which adds another 2.1 fC of up charge at tt.

A DC draw on VCTRL or VCZ is not a cause. The table lists what each block draws from the filter at the lock point, with DAC_DRIVE low. The largest draw, 0.93 nA into the DAC's VCZ switch at ss_hot, is worth 0.03 ps. About 1.4 uA would be needed for 35 ps.

| Block | Pin | tt, 0.99 V | ss_hot, 0.72 V | ff_cold, 0.81 V |
|---|---|---|---|---|
| Pump, idle | OUT | 0.0002 nA | 0.007 nA | -0.0003 nA |
| DAC, tap switch and comparator | VCTRL | 0.0003 nA | 0.012 nA | -0.0003 nA |
| DAC, filter switch | VCZ | 0.003 nA | 0.93 nA | -0.0003 nA |
| Varactor network of vco_core | VCTRL | 0 | 0 | 0 |

## First attempt, taken out, then landed

The input NANDs of the detector were given 8 um series nfets and 2 um pfets instead of 1.3 um for both, which puts their threshold at 0.41 of VDD so that a slow edge is seen nearly as early as a fast one, and the pump was given a 0.5 pF MIM capacitor from HIZ to VSS, which holds the kick near 20 mV. On the offset bench this cut the offset with the stand-in's edge to -7.8 ps at tt, -1.7 ps at ss_hot and +8.2 ps at ff_cold, with div8's edge to -10.6 ps, -2.5 ps and +1.8 ps, and with equal edges to -7.4 ps, +4.7 ps and -1.1 ps.

In the first whole sign-off run with this change, which was stopped once this was seen, mismatch samples 1 and 10 of the spur bench read the pump's UP current as -0.05 and -0.07 uA in its hold runs, where samples 2 to 8 completed with a positive UP current, and the bench stopped. The same hold run of sample 1, repeated with the earlier detector and pump and nothing else changed, gave 198.5 uA at pump code 1 (a development run of that one deck, schematic, seed 1). The change was taken out, so the detector and pump are as they were before it, and the offset stands as listed in `signoff/pending`. The UP pulse was lost in the bench's start, not in the pump. The spur bench holds PFD_RSTN high from time zero, so the detector's starting state comes from the operating point. In sample 1 with the wider input gates the operating point has DN set, the first REF edge only clears it, and from then on each REF edge follows a DIV edge by 5.8 ns, so the hold run sees reset pulses where it expects a 2.2 ns UP pulse. The same deck with PFD_RSTN held low for its first nanosecond drives UP through the whole window. This was checked for sample 1 only. The change can land once the spur bench clears the detector at its start, as the offset bench does, and has been run over all its samples.

## Offset bench

The offset bench (`benches/offset.sp`) holds the detector, the pump at code 4, the filter, the DAC with DRIVE low, the bias block and the VCTRL side of vco_core at the lock point that the loop bench found for the corner. It picks that point from the supply in the header: 0.99 V and DAC tap 10 at 1.8 V, 0.72 V and tap 6 at 1.71 V, and 0.81 V and tap 6 at 1.89 V. Every control line is driven through 1 kohm, as the logic drives it in the loop bench. REF has the loop bench's 100 ps edge behind 100 ohm. DIV takes three edges in turn: a copy of REF, the stand-in's edge behind 200 ohm, and the output of div8 clocked by an ideal 1 GHz source.

For each DIV edge the bench searches the skew until the net charge into the filter in the fourth cycle is below 0.03 fC (about 0.1 ps). The charge that the DAC and the varactor network draw is taken off the pump's, so that a DC load would move the result. Before the search, a DC run ties the filter to the lock point and reads what each block draws.

To run it, you prepend the kit's models for the corner and the cells pfd, cp, lpf, dac, bias, vco_core and div8, as for the pfd_lock bench, and run `ngspice -b` on one thread. A corner takes 25 to 35 minutes. The bench prints these figures:

| Figure | Meaning |
|---|---|
| `offset_copy_ps` | offset with DIV a copy of REF |
| `offset_standin_ps` | offset with the stand-in's DIV edge |
| `offset_div8_ps` | offset with DIV from div8 |
| `gain_fc_per_ps` | net charge per ps of skew near zero, DIV a copy of REF |
| `pump_draw_na`, `dac_vctrl_draw_na`, `dac_vcz_draw_na`, `vco_draw_na` | DC current that each block draws from the filter at the lock point |
| `draw_offset_ps` | offset that the summed draws would cause |
| `vlock_v` | lock point used |

## Results

The offset bench gave these figures with the detector and pump as they are (schematic, before the attempt).

| Corner | VCTRL | DIV edge | Offset |
|---|---|---|---|
| tt | 0.99 V | copy of REF | -12.3 ps |
| tt | 0.99 V | stand-in | -36.6 ps |
| tt | 0.99 V | div8 | -19.9 ps |
| ss_hot | 0.72 V | copy of REF | +0.5 ps |
| ss_hot | 0.72 V | stand-in | -35.2 ps |
| ss_hot | 0.72 V | div8 | -14.3 ps |
| ff_cold | 0.81 V | copy of REF | -5.0 ps |
| ff_cold | 0.81 V | stand-in | -18.1 ps |
| ff_cold | 0.81 V | div8 | -8.2 ps |

With the stand-in's edge the bench reproduces the loop bench's settled offset within 3 ps at each corner. With the transistor div8 driving DIV, the offset that the product would settle at is -19.9 ps at tt and -14.3 ps at ss_hot, so most of the loop bench's figure comes from the stand-in's slow edge, and the remainder at tt is still over the 15 ps budget.

## Second attempt, landed

The spur bench now holds PFD_RSTN low for its first nanosecond, as the logic clears the detector before it releases the pump, and the same detector and pump change as in the first attempt went back in. In `signoff sim` of the spur bench at tt over its 10 mismatch samples (schematic, run folder build/dev/spur10) every sample read positive UP and DN currents (195 to 241 uA), the spur was -102.1 to -111.9 dBc, and the static offset was -16.7 to +3.4 ps. The loop bench at tt (`signoff sim`, schematic, build/dev/loop_tt) settled at -10.0 ps with the logic in the loop, against -40.7 ps before, and its lock error is 10.2 ps. The other corners are given by the sign-off run that the README names.
