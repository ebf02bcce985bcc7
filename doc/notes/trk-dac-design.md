# Drift-tracking DAC

The cell `trk_dac` turns the 7-bit tracking code TRK into the slow voltage VTRK that drives the tracking varactor in the oscillator core. Code k gives VTRK = VDD × k / 128, so code 0 is VSS, code 64 is VDD/2 and code 127 is VDD × 127/128. The ratio holds at every resistor corner because the string has no end resistors.

A string of 128 equal res_high_po units (0.35 × 4.62 um, about 5.6 kohm) runs from VDD to VSS, and tap k sits k units above VSS. A binary tree of 254 switches picks the tap, with T0 at the leaves and T6 at the top. Exactly one path is closed for any code. The switch type follows the codes that a switch carries:

| Codes | Switch | Size (um) | Reason |
|---|---|---|---|
| 0 to 55 | low-vt nfet | 2/0.15 | conducts to mid-scale when cold, leaks under 1 nA hot |
| 56 to 63 | low-vt nfet | 4/0.15 | twice as wide, the nfet is weakest just below mid-scale |
| 64 to 71 | low-vt pfet with a low-vt nfet beside it | 2/0.35 and 2/0.15 | transmission gate, the pfet alone is slow at mid-scale |
| 72 to 95 | low-vt pfet | 2/0.35 | never holds more than 0.75 VDD, so it does not leak |
| 96 to 127 | standard-vt pfet | 2/0.35 | holds codes near VDD, where a low-vt pfet leaks |

A switch at a higher level is sized by the lowest code that it carries, so for example every switch on the path from code 64 to the tap is a transmission gate. The top switch of the lower half (xms7_0) is 4 um wide. The two level-6 switches of the upper half are driven by up96 = T6 AND T5 (a NAND gate and an inverter) instead of T5. While T6 is low, the upper tree therefore selects a code between 64 and 95, and no open pfet near the tap ever sees VDD.

An open switch leaks only when its source sits near the rail that holds its gate. An open pfet has its gate at VDD and leaks only when a terminal is within about 0.2 V of VDD. With the decode and the standard-vt pfets above code 96, no open switch next to the selected path leaks enough to reverse a step at any corner. The one low-vt pfet that still sees VDD is xms6_1a (0.5 um), at codes near 127. Its leakage flows from the selected path toward codes 64 to 95, which moves VTRK by a fraction of a code that changes smoothly with the code. `doc/notes/trk-dac-crossing-leakage.md` has the failure that led to this.

| Device, W = 1 um (schematic, `build/dev/trk2/probe_*`) | Leakage at ff_hot_low, source at VDD (nA) | On-resistance at ss_cold (kohm) |
|---|---|---|
| low-vt pfet, 0.35 um | 553 | 38 at VDD/2, 7.8 at 0.75 VDD |
| low-vt pfet, 0.5 um | 127 | 95 at VDD/2, 11 at 0.75 VDD |
| standard-vt pfet, 0.35 um | 0.014 | 31 at 0.75 VDD, 8.1 at VDD |
| low-vt nfet, 0.15 um, source at VSS | 0.54 | 17 at VDD/2 |

The tap drives VTRK through a 19.3 Mohm resistor of 56 res_high_po strips (0.35 × 345 um each), drawn as four legs of 14 strips, onto a 28.9 um square cap_mim_m3_1 of 1.69 pF. The tracking varactor presents up to 0.66 pF on VTRK (at code 0), and the testbench loads VTRK with 0.7 pF. A one-code step then reaches 63% in 52.8 us at tt and 40.7 us at ff_cold. Both parts follow the loop filter's Rz and Cz over the corners.

The string and the tree have no enable. In standby TRK is held and VTRK keeps its value, and the block draws 2.53 uA at tt and 3.08 uA at ff_cold (1.89 V, resistors low).

## Bypass

When BYPASS is high, four transmission gates connect VTRK and the three junctions between the legs to the tap. The junction gates are needed because the strips carry about 48 fF each to substrate (2.7 pF in all, more than the MIM). Without them the middle of the resistor keeps its old charge and drains it into VTRK for several microseconds after the jump.

The string itself is too weak to charge about 5 pF quickly, because its impedance at mid-scale is 32 units (about 180 kohm). BYPASS therefore also powers a booster. This is a 24 kohm string of 16 res_high_po segments (1.41 × 5.43 um) between a pfet header and an nfet footer, tied to every eighth tap of the main string. Between ties the main string's impedance is at most two units. The booster draws about 75 uA (1.8 V across 24 kohm), and only while BYPASS is high. Its header and footer tilt the tie voltages by about half a code (the bypass offset in the results). After the bypass opens, VTRK moves slowly through the filter to the true tap voltage.

With the booster on, the tree path sets the settling time. The path to code 64 is seven transmission gates and the path to code 63 is seven 4 um nfets, so a 64-code jump settles within one code in under 1 us at the sign-off corners. The logic's 1 us hold after a jump is enough there. At ss_cold the jump down to 63 takes 1498 ns, because the low-vt nfet at 0.49 VDD has little overdrive at 1.71 V and −40 C. A hold of at least 1.5 us is needed to cover every corner that was run.

The resistor is not made longer for a longer time constant, because its own capacitance grows with it. At 50 Mohm the strips alone would hold 7 pF, and the bypass could not settle in a few microseconds.

## Leakage across the filter

With BYPASS low, any current into VTRK or into a leg junction flows through the filter resistor and offsets VTRK. The bypass pfets and the booster ties above mid-scale are standard-vt devices at 0.35 um. A low-vt pfet at ff and 125 C leaks about 0.55 uA/um with its gate at VDD, which would short the filter resistor at codes near VDD. The low-vt bypass nfets are held off with a negative gate-source voltage at every code except the first few. The largest offset between VTRK and the tap over all 128 codes is 1.2 mV at ss_hot and 0.8 mV at ff_hot_low (leakage offset in the results), against 7 mV for half a code.

## Ports

| Port | Direction | Description |
|---|---|---|
| T0 to T6 | in | tracking code, T6 the MSB, CMOS levels. T0 to T5 each drive a minimum inverter and half of their level's switch gates, T6 only its inverter |
| BYPASS | in | high shorts the filter and powers the booster |
| VTRK | out | to the tracking varactor gate (up to 0.66 pF), 1.69 pF of MIM on the node |
| VDD, VSS | supply | 1.8 V ±5% |

## Schematic

Device names are those of `ip/trk_dac.sp`.

```
VDD ─ xrs128 ─ s127 ─ xrs127 ─ s126 ─ ... ─ s1 ─ xrs1 ─ VSS            128 units, 5.6 kohm each
        │                                     │
        │ s64..s127                           │ VSS(=s0)..s63
   pfet tree xms1_32a .. xms6_1b         nfet tree xms1_0a .. xms6_0b
   s96..s127 standard vt                  s56..s63 4 um wide
   s64..s71 with nfets xms*_*an/bn        gates T0..T5 and t0b..t5b
   level 6 gates up96, up96b
        │ n6_1                                │ n6_0
   xms7_1 + xms7_1n (gates t6b, T6)      xms7_0 (gate t6b)
        └──────────────────┬──────────────────┘
                          tap
                           │
     tap ─ 14 strips ─ j1 ─ 14 strips ─ j2 ─ 14 strips ─ j3 ─ 14 strips ─ VTRK ─ xcf 1.69 pF ─ VSS
      │                │                 │                 │                 │
      └── xmbj1n/p ────┘                 │                 │                 │     BYPASS high:
      └── xmbj2n/p ──────────────────────┘                 │                 │     all four closed
      └── xmbj3n/p ────────────────────────────────────────┘                 │
      └── xmbyn/p ───────────────────────────────────────────────────────────┘

Booster, BYPASS high only:
VDD ─ xmbh ─ bh ─ xrb16 ─ b15 ─ ... ─ b1 ─ xrb1 ─ bf ─ xmbf ─ VSS
               b1..b7 to s8..s56 by nfets xmt1..xmt7, b8 to s64 by xmt8n/xmt8p,
               b9..b15 to s72..s120 by standard-vt pfets xmt9..xmt15
Inverters xmit0..xmit6 make t0b..t6b, xmibypass makes bypassb.
xmup96p1/p2/n1/n2 make up96b = NOT(T6 AND T5), xmup96i makes up96.
```

The cell holds 320 transistors: 272 in the tree (254 switches and 18 nfets of the transmission gates), 22 in the inverters and the up96 decode, 18 in the booster and 8 in the bypass gates.

## Results

Every figure comes from the schematic, from `benches/trk_dac_step.sp` run with `signoff sim` of a development configuration that adds the block, the bench and the four crossing corners to the sign-off library. Each corner's run folder is `build/dev/trk2/v2/CORNER`. The bench loads VTRK with 0.7 pF and sweeps all 128 codes at DC with the bypass open, so the step columns cover every carry of the tree. One LSB is VDD/128 (13.4 mV at 1.71 V). The bypass settling time runs from the code edge until VTRK stays within one LSB of the new code's DC value, for 0 to 64 (up) and 127 to 63 (down).

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|
| VTRK at code 0 (mV) | 0.10 | 1.16 | 0.09 | 0.09 | 0.77 | 0.88 | 0.12 |
| VTRK at code 64 (V) | 0.9000 | 0.8546 | 0.9450 | 0.8550 | 0.8541 | 0.8547 | 0.9450 |
| VTRK at code 127 (V) | 1.7858 | 1.6959 | 1.8752 | 1.6966 | 1.6941 | 1.6961 | 1.8751 |
| Smallest step, all codes (LSB) | 1.000 | 0.983 | 1.000 | 1.000 | 0.959 | 0.987 | 1.000 |
| Largest step, all codes (LSB) | 1.000 | 1.007 | 1.000 | 1.000 | 1.012 | 1.005 | 1.000 |
| Step 0 to 1 (LSB) | 1.000 | 0.984 | 1.000 | 1.000 | 0.992 | 0.988 | 1.000 |
| Step 31 to 32 (LSB) | 1.000 | 1.000 | 1.000 | 1.000 | 0.985 | 1.000 | 1.000 |
| Step 63 to 64 (LSB) | 1.000 | 1.003 | 1.000 | 1.000 | 0.959 | 1.002 | 1.000 |
| Step 95 to 96 (LSB) | 1.000 | 1.007 | 1.000 | 1.000 | 1.001 | 1.005 | 1.000 |
| Step 126 to 127 (LSB) | 1.000 | 0.983 | 1.000 | 1.000 | 0.963 | 0.987 | 1.000 |
| Largest error against VDD k/128 (LSB) | 0.007 | 0.087 | 0.006 | 0.007 | 0.192 | 0.066 | 0.008 |
| Leakage offset across the filter (mV) | 0.10 | 1.16 | 0.09 | 0.09 | 0.76 | 0.87 | 0.12 |
| Supply current (uA) | 2.53 | 2.08 | 3.08 | 2.24 | 2.77 | 2.77 | 2.32 |
| 63% time, bypass open (us) | 52.8 | 68.2 | 40.7 | 62.4 | 44.5 | 41.9 | 66.1 |
| Bypass settling, up to 64 (ns) | 279 | 477 | 167 | 543 | 220 | 322 | 267 |
| Bypass settling, down to 63 (ns) | 484 | 838 | 277 | 1498 | 345 | 593 | 427 |
| Bypass offset, every fourth code (mV) | 6.6 | 6.3 | 7.0 | 6.5 | 6.6 | 8.2 | 5.3 |

The 63% time is that of a 63 to 64 step with the bypass open. Supply current is at code 64 with BYPASS low, and includes the inverters' leakage. The ff_cold column is the standby case (1.89 V, resistors low), and its 3.08 uA is under the 3.5 uA budget.

## Limits

The DAC is monotonic at all seven corners over all 128 codes, with every step within 0.05 LSB of one LSB. The bypass settles a 64-code jump in under 1 us at tt, ss_hot and ff_cold and at three of the four crossings. These cases are not met:

- At ss_cold the jump down to 63 takes 1498 ns. The lower tree's nfets carry 0.49 VDD with little overdrive at 1.71 V and −40 C. Widening the 18 switches next to mid-scale from 2 to 4 um cut the same jump at ss_hot from 1288 to 838 ns (run folders `build/dev/trk2/v1/ss_hot` and `v2/ss_hot`). A 2 um low-vt pfet beside each would add only about a fifth to its conductance at ss_cold (see the device table), so a hold that covers ss_cold must be at least 1.5 us.
- The booster's header and footer leave VTRK about half a code from the DC value while BYPASS is high (bypass offset). It uses half of the one-code settling window.
- The block holds 24 more transistors than the first version (320 against 296). A segmented decode with fewer devices was not tried.

## Simulation cost

The short transient of `benches/pfd_clear.sp` (20 ns at a fixed 5 ps step, pfd and cp, about 145 transistors) was timed by `/usr/bin/time` on ngspice alone, at tt, once as it is and once with an idle first-version trk_dac (296 transistors) at code 64 beside it. The decks were development copies (build/dev/trk/cost_base.sp and cost_trk.sp of the first version).

| Deck | Transistors | User CPU over seven runs (s) | Median (s) |
|---|---|---|---|
| pfd_clear slice alone | 145 | 0.73 to 1.38 | 0.80 |
| pfd_clear slice with trk_dac | 441 | 2.20 to 3.90 | 2.8 |

System time added about 0.15 s and 0.32 s. The machine was shared with other runs, which explains the spread. The idle block adds about 2 s of CPU over 4000 time steps, which is more than the two blocks that it sits beside. Every one of its devices is evaluated at every step although none of them moves. The present 320-transistor block was not timed.

## Not run

- VTRK noise was not simulated. Neither were mismatch samples nor the varactor itself as the load. The testbench uses a fixed 0.7 pF capacitor.
- The 63% time was measured only for the 63 to 64 step. Near code 0 at 125 C the low-vt bypass nfet leaks with its gate and source both at VSS, and its effect on the time constant there is unmeasured.
- Bypass settling was measured only for the jumps 0 to 64 and 127 to 63. Jumps onto codes 65 to 71 pass through transmission gates whose nfets weaken as the code rises, and jumps onto codes 96 to 127 pass through six standard-vt pfets. Neither was simulated.
- The cell has no layout, so no extraction was done. The filter resistor is 19.3 mm of 0.35 um strip and will take a large share of the cell's area.
- The block is not yet connected in `ip/pll_top.sp` or in any other bench.
