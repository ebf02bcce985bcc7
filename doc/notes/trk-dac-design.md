# Drift-tracking DAC

The cell `trk_dac` turns the 7-bit tracking code TRK into the slow voltage VTRK that drives the tracking varactor in the oscillator core. Code k gives VTRK = VDD × k / 128, so code 0 is VSS, code 64 is VDD/2 and code 127 is VDD × 127/128. The ratio holds at every resistor corner because the string has no end resistors.

A string of 128 equal res_high_po units (0.35 × 4.62 um, about 5.6 kohm) runs from VDD to VSS, and tap k sits k units above VSS. A binary tree of 254 single switches picks the tap. Codes 0 to 63 pass through low-vt nfets (2/0.15 um) and codes 64 to 127 through low-vt pfets (2/0.5 um). The top level joins the two halves with one nfet and one pfet, both driven by the complement of T6. Seven minimum inverters make the bit complements for the whole tree. Exactly one path is closed for any code, so VTRK is monotonic for any switch resistance, provided that the leakage of the open switches stays small (see Limits).

The tap drives VTRK through a 19.3 Mohm resistor of 56 res_high_po strips (0.35 × 345 um each), drawn as four legs of 14 strips, onto a 28.9 um square cap_mim_m3_1 of 1.69 pF. With 0.2 pF of varactor gate on VTRK, a one-code step reaches 63% in 43 us at tt and 32.5 us at ff_cold. Both parts follow the loop filter's Rz and Cz over the corners.

The string and the tree have no enable. In standby TRK is held and VTRK keeps its value, and the block draws 2.5 uA at tt and 3.1 uA at ff_cold.

## Bypass

When BYPASS is high, four transmission gates connect VTRK and the three junctions between the legs to the tap. The junction gates are needed because the strips carry about 48 fF each to substrate (2.7 pF in all, more than the MIM). Without them the middle of the resistor keeps its old charge and drains it into VTRK for several microseconds after the jump.

The string itself is too weak to charge about 4.7 pF quickly, because its impedance at mid-scale is 32 units (about 180 kohm), which by estimate would take about 3.5 us to settle 64 codes. BYPASS therefore also powers a booster. This is a 24 kohm string of 16 res_high_po segments (1.41 × 5.43 um) between a pfet header and an nfet footer, tied to every eighth tap of the main string. Between ties the main string's impedance is at most two units. The booster draws about 75 uA (1.8 V across 24 kohm), and only while BYPASS is high. Its header and footer tilt the tie voltages by about half a code (the bypass offset in the results). After the bypass opens, VTRK moves slowly through the filter to the true tap voltage.

The resistor is not made longer for a longer time constant, because its own capacitance grows with it. At 50 Mohm the strips alone would hold 7 pF, and the bypass could not settle in a few microseconds.

## Leakage across the filter

With BYPASS low, any current into VTRK or into a leg junction flows through the filter resistor and offsets VTRK. The bypass pfets and the booster ties above mid-scale are standard-vt devices at 0.35 um. A low-vt pfet at ff and 125 C leaks about 0.55 uA/um with its gate at VDD, which would short the filter resistor at codes near VDD. The low-vt bypass nfets are held off with a negative gate-source voltage at every code except the first few. The largest offset between VTRK and the tap over all 128 codes is 1.2 mV at ss_hot and 0.8 mV at ff_hot_low (leakage offset in the results), against 7 mV for half a code.

## Ports

| Port | Direction | Description |
|---|---|---|
| T0 to T6 | in | tracking code, T6 the MSB, CMOS levels. T0 to T5 each drive a minimum inverter and half of their level's switch gates, T6 only its inverter |
| BYPASS | in | high shorts the filter and powers the booster |
| VTRK | out | to the tracking varactor gate, 1.69 pF of MIM on the node |
| VDD, VSS | supply | 1.8 V ±5% |

## Schematic

Device names are those of `ip/trk_dac.sp`.

```
VDD ─ xrs128 ─ s127 ─ xrs127 ─ s126 ─ ... ─ s1 ─ xrs1 ─ VSS            128 units, 5.6 kohm each
        │                                     │
        │ s64..s127                           │ VSS(=s0)..s63
   pfet tree xms1_32a .. xms6_1b         nfet tree xms1_0a .. xms6_0b
   gates T0..T5 and t0b..t5b             gates T0..T5 and t0b..t5b
        │ n6_1                                │ n6_0
      xms7_1 (gate t6b)                    xms7_0 (gate t6b)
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
```

The cell holds 296 transistors: 254 in the tree, 16 in the inverters, 18 in the booster and 8 in the bypass gates.

## Results

Every figure comes from the schematic, from `benches/trk_dac_step.sp` run with `signoff sim` of a development configuration that adds the block, the bench and the four crossing corners to the sign-off library. Each corner's run folder is `build/dev/trk/final2/CORNER`. The bench sweeps all 128 codes at DC with the bypass open, so the step columns cover every carry of the tree. One LSB is VDD/128 (13.4 mV at 1.71 V). The bypass settling time runs from the code edge until VTRK stays within one LSB of the new code's DC value, for 0 to 64 (up) and 127 to 63 (down), and > 10000 means that it did not settle within the 10 us window.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|
| VTRK at code 0 (mV) | 0.10 | 1.16 | 0.09 | 0.09 | 0.76 | 0.88 | 0.12 |
| VTRK at code 64 (V) | 0.9000 | 0.8548 | 0.9450 | 0.8550 | 0.8548 | 0.8549 | 0.9450 |
| VTRK at code 127 (V) | 1.7858 | 1.6958 | 1.8752 | 1.6966 | 1.6921 | 1.6960 | 1.8751 |
| Smallest step, all codes (LSB) | 0.996 | 0.885 | 1.000 | 1.000 | −1.183 | 0.911 | 1.000 |
| Largest step, all codes (LSB) | 1.001 | 1.033 | 1.000 | 1.001 | 1.470 | 1.025 | 1.000 |
| Step 0 to 1 (LSB) | 1.000 | 0.984 | 1.000 | 1.000 | 0.993 | 0.988 | 1.000 |
| Step 31 to 32 (LSB) | 0.999 | 0.981 | 1.000 | 1.000 | 0.606 | 0.985 | 1.000 |
| Step 63 to 64 (LSB) | 0.996 | 0.885 | 1.000 | 1.001 | −1.183 | 0.911 | 1.000 |
| Step 95 to 96 (LSB) | 0.998 | 0.932 | 1.000 | 1.000 | −0.358 | 0.946 | 1.000 |
| Step 126 to 127 (LSB) | 1.000 | 0.981 | 1.000 | 1.000 | 0.929 | 0.985 | 1.000 |
| Largest error against VDD k/128 (LSB) | 0.007 | 0.103 | 0.006 | 0.007 | 2.167 | 0.079 | 0.008 |
| Leakage offset across the filter (mV) | 0.10 | 1.16 | 0.09 | 0.09 | 0.76 | 0.87 | 0.12 |
| Supply current (uA) | 2.53 | 2.08 | 3.08 | 2.24 | 2.68 | 2.76 | 2.32 |
| 63% time, bypass open (us) | 43.2 | 57.0 | 32.5 | 53.0 | 36.3 | 33.6 | 55.1 |
| Bypass settling, up to 64 (ns) | 2200 | 2840 | 1379 | > 10000 | 1164 | 2170 | 1814 |
| Bypass settling, down to 63 (ns) | 586 | 1097 | 301 | 2361 | > 10000 | 777 | 471 |
| Bypass offset, every fourth code (mV) | 6.6 | 6.3 | 7.0 | 6.5 | 13.4 | 8.2 | 5.3 |

The 63% time is that of a 63 to 64 step with the bypass open. Supply current is at code 64 with BYPASS low, and includes the inverters' leakage.

## Limits

The block meets its DC, current and time-constant targets at tt, ss_hot and ff_cold, and it is monotonic there over all 128 codes. These cases are not met:

- At ff_hot_low (ff, 125 C, 1.71 V) the code is not monotonic. The step from 63 to 64 is −1.18 LSB and from 95 to 96 is −0.36 LSB. The cause is the low-vt pfets of the upper tree, which leak about 0.13 uA/um at 0.5 um there. At code 63 the open top pfet sits between the tap (0.85 V) and the upper subtree, which selects code 127 and so puts VDD on its source, and its leakage flows through the string's 180 kohm. At ss_hot the same effect leaves a smallest step of 0.88 LSB. A 1 um pfet leaks about 17 nA/um, about eight times less, but it has 3.5 times the on-resistance at mid-scale when cold.
- The bypass settles in about 1 us only into the lower half. A 64-code jump onto code 64, which passes through seven low-vt pfets at mid-scale, takes 2.2 us at tt, 2.8 us at ss_hot, 1.4 us at ff_cold, 1.8 to 2.2 us at the passive crossings, and more than 10 us at ss_cold. A 0.35 um pfet conducts about 2.5 times better but leaks four times more when hot. The logic's hold after a jump has to cover the slower case unless the tree is changed.
- At ff_hot_low the booster's tilt and the leakage together leave VTRK 28 mV from code 63 at the end of the bypass, so the down jump never comes within one LSB there.

No switch type in this kit both conducts at mid-scale at ss, −40 C and 1.71 V and stays below a few nanoamperes at ff and 125 C, which is what a single-type tree needs. The remaining options are a longer pfet with a longer bypass hold, or a transmission gate for the subtrees near mid-scale, which adds about 30 devices.

## Simulation cost

The short transient of `benches/pfd_clear.sp` (20 ns at a fixed 5 ps step, pfd and cp, about 145 transistors) was timed by `/usr/bin/time` on ngspice alone, at tt, once as it is and once with an idle trk_dac at code 64 beside it. The decks were development copies (build/dev/trk/cost_base.sp and cost_trk.sp).

| Deck | Transistors | User CPU over seven runs (s) | Median (s) |
|---|---|---|---|
| pfd_clear slice alone | 145 | 0.73 to 1.38 | 0.80 |
| pfd_clear slice with trk_dac | 441 | 2.20 to 3.90 | 2.8 |

System time added about 0.15 s and 0.32 s. The machine was shared with other runs, which explains the spread. The idle block adds about 2 s of CPU over 4000 time steps, which is more than the two blocks that it sits beside. Every one of its devices is evaluated at every step although none of them moves.

## Not run

- VTRK noise was not simulated. Neither were mismatch samples nor a varactor load other than 0.2 pF.
- The 63% time was measured only for the 63 to 64 step. Near code 0 at 125 C the low-vt bypass nfet leaks with its gate and source both at VSS, and its effect on the time constant there is unmeasured.
- The cell has no layout, so no extraction was done. The filter resistor is 19.3 mm of 0.35 um strip and will take a large share of the cell's area.
- The block is not yet connected in `ip/pll_top.sp` or in any other bench.
