# Bias block

The bias block (cell `bias`) holds two references. A beta multiplier gives the six IBN outputs their 20 uA, as before. IBP_VCO, the current that vco_source mirrors into the oscillator's centre tap, comes from a second reference that sums a ΔVbe share and a vbe share over the same kind of resistor, so that its temperature terms cancel. It holds IBP_VCO within ±1.8% over -40 to 125 C and 1.71 to 1.89 V at every process corner with either passive corner, and across all of those corners it follows the resistor's sheet corner alone (17.2 to 24.3 uA).

## Ports

| Port | Direction | Description |
|---|---|---|
| EN | in | high turns the block on |
| IBP_VCO | out | sinks about 20 uA from vco_source IBP, 17.2 to 24.3 uA over every corner, temperature and supply, held within 4.1% from 0.4 to 1.4 V at the three sign-off corners and within 6.3% at every corner, temperature and supply |
| IBN_DIV4, IBN_DIV2, IBN_C2C, IBN_OUT, IBN_CP, IBN_DAC | out | each sources 20 uA into a diode-connected nfet, held within 1.4% from 0.4 to 1.0 V |
| VDD, VSS | supply | 1.8 V ±5% |

## Beta multiplier

A 4:1 nfet pair with a res_high_po degeneration resistor of about 6 kohm sets the current, and a 1:1 pfet pair closes the loop. Six pfet copies of the loop's pfet source 20 uA into the diode-connected nfet that each receiving block keeps on its own IBN pin. The current goes as 1/(mu R^2). At the sign-off corners the mobility and the resistor move it in opposite directions, so it stays between 20.2 and 21.0 uA, but over the crossings and the temperature range it spans 11.8 to 40.7 uA. Every block on an IBN pin must work over that range. The beta multiplier also biases the amplifier of the oscillator reference (xma5).

## Oscillator reference

Two equal pfet branches (xmt1, xmt2) feed a pnp of one unit (vbe) and, through one resistor unit xr2, a pnp of eight units (sum). A string of nine resistor units runs from each of vbe and sum to VSS. An amplifier with a low-threshold nfet pair holds vbe and sum equal, which makes the two pnp currents equal and puts Vt ln 8 across xr2. Each branch then carries ΔVbe/R0 (about 4 uA at 27 C, rising with temperature) plus vbe/R1 (about 6 uA, falling), and two copies of the branch pfet feed 20 uA into the nfet diode xmn3, which xmo7 copies onto IBP_VCO.

Both shares are divided by res_high_po units of one size, so the ratio of nine units to one sets the weights and the resistor's own temperature coefficient is counted in both. The ratio was chosen in DC temperature sweeps for the flattest current at tt. Because both shares go as 1/R, the reference moves with the resistor's sheet corner (325 ohm/sq, +45 and -48 ohm/sq) and hardly with the transistor corner. The note "Oscillator reference in the bias block" gives the analysis and the routes that were not taken.

The amplifier's pfet load is sized so that the amplifier balances at twice the branch current. With both pnps off, the two branches are equal resistors and the amplifier sees no difference, so this skew is what drives the branches up to where the pnps conduct. It costs a systematic offset of -0.5 to +0.9 mV at the design point, which is in every figure below.

## Enable and start-up

With EN low the pfet gates of both references are pulled to VDD and their nfet gates to VSS, so every output is off and the block draws under 3 nA. When EN rises, a weak pfet pulls a start-up node high, and an nfet on that node pulls the beta multiplier's pfet gate line down. The pfets then drive current into the nfet diode, and once its gate line rises it switches the start-up branch off again. The oscillator reference has a kick of the same form on its own pfet gate line, released when vbe passes an nfet threshold. Its amplifier is biased from the beta multiplier, so it is running by the time the kick lets go. Note that each weak pfet keeps drawing a fraction of a microampere for as long as EN is high.

## Results

The bias_start bench loads each output with a wire estimate and the receiving diode, steps EN through 200 ohm and runs for 2 us. The settling time runs from the EN edge to 98% of the final current on the slowest output, and the settling time of IBP_VCO runs from the EN edge to its last exit from a 2% band around its value at 1 us. IBP compliance compares copies of the block whose IBP_VCO pin is held at 0.4 and at 1.4 V with the loaded output. The figures come from the schematic, run folder build/dev/bias/sweep_b, on the sources of the commit that brought this reference in.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| IBN outputs (uA) | 20.21 | 21.01 | 20.31 |
| IBP_VCO (uA) | 20.33 | 17.56 | 23.65 |
| Settling after EN (ns) | 16 | 22 | 11 |
| IBP_VCO settling after EN (ns) | 43 | 65 | 40 |
| Supply current, on (uA) | 214 | 211 | 223 |
| Supply current, EN low (nA) | 1.3 | 2.4 | 0.9 |
| IBN compliance, 0.4 to 1.0 V (%) | 1.0 | 1.1 | 1.0 |
| IBP compliance, 0.4 to 1.4 V (%) | 3.8 | 3.3 | 4.1 |

The reference adds about 51 uA to the supply current at tt (163 uA before). IBP_VCO moved from 19.87, 20.66 and 19.98 uA at the three corners to the figures above. The IBP compliance is set by the output device xmo7, which did not change. It grows as the part gets colder and the supply lower, and reaches 5.6 to 6.3% at -40 C and 1.71 V. The beta multiplier's output gave 5.6 to 6.1% there in the same runs, and up to 6.6% elsewhere.

## Temperature and supply

The same bench was run with `signoff sim` of a development configuration (build/dev/bias/bias.toml, not kept) at each process corner with its own passive corner and with the passives reversed, at -40, 27, 85 and 125 C and 1.71, 1.8 and 1.89 V, schematic, run folder build/dev/bias/sweep_b. The spread is half the range over temperature at that supply, against its midpoint. The settling time, the EN-low current and the supply current are the worst or the range over the four temperatures.

| Process, resistors and capacitors | Supply | -40 C (uA) | 27 C (uA) | 85 C (uA) | 125 C (uA) | Spread | IBP_VCO settling (ns) | EN low (nA) | Supply current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt, typical | 1.71 V | 20.03 | 20.20 | 20.06 | 19.88 | ±0.78% | 59 | 2.5 | 174 to 256 |
| tt, typical | 1.89 V | 20.32 | 20.45 | 20.29 | 20.10 | ±0.86% | 53 | 2.5 | 180 to 264 |
| tt, high | 1.71 V | 17.57 | 17.71 | 17.58 | 17.39 | ±0.91% | 59 | 2.5 | 143 to 202 |
| tt, high | 1.89 V | 17.83 | 17.92 | 17.77 | 17.57 | ±1.00% | 54 | 2.5 | 147 to 208 |
| tt, low | 1.71 V | 23.57 | 23.75 | 23.62 | 23.46 | ±0.60% | 60 | 2.6 | 225 to 349 |
| tt, low | 1.89 V | 23.89 | 24.06 | 23.92 | 23.74 | ±0.67% | 53 | 2.5 | 232 to 364 |
| ss, high | 1.71 V | 17.73 | 17.87 | 17.73 | 17.56 | ±0.86% | 65 | 2.4 | 148 to 211 |
| ss, high | 1.89 V | 18.01 | 18.09 | 17.94 | 17.75 | ±0.96% | 60 | 2.4 | 152 to 217 |
| ss, low | 1.71 V | 23.75 | 23.92 | 23.81 | 23.68 | ±0.52% | 67 | 2.5 | 234 to 365 |
| ss, low | 1.89 V | 24.12 | 24.28 | 24.14 | 23.99 | ±0.62% | 60 | 2.4 | 241 to 383 |
| ff, low | 1.71 V | 23.36 | 23.55 | 23.41 | 23.17 | ±0.82% | 54 | 2.7 | 217 to 333 |
| ff, low | 1.89 V | 23.65 | 23.83 | 23.68 | 23.42 | ±0.87% | 48 | 2.7 | 223 to 345 |
| ff, high | 1.71 V | 17.41 | 17.54 | 17.40 | 17.15 | ±1.14% | 54 | 2.7 | 138 to 194 |
| ff, high | 1.89 V | 17.66 | 17.75 | 17.58 | 17.32 | ±1.23% | 52 | 2.6 | 143 to 200 |

Taken over temperature and all three supplies together, each pairing stays within ±1.3% (ss with passives low) to ±1.7% (ff with passives high). Over every pairing, temperature and supply, IBP_VCO spans 17.15 to 24.28 uA, ±17.2% about 20.7 uA. The resistor's sheet corner alone accounts for ±14.4% of that. The beta multiplier's IBP_VCO spanned 11.6 to 39.7 uA over the same runs (run folder build/dev/bias/sweep_old, the previous schematic).

## Crossings

These are the crossing corners of the other benches, taken from the same runs.

| Crossing | IBN (uA) | IBP_VCO (uA) | IBP_VCO before (uA) | IBP_VCO settling (ns) |
|---|---|---|---|---|
| ss, −40 °C, 1.71 V, res and cap high | 12.9 | 17.7 | 12.6 | 53 |
| ff, 125 °C, 1.71 V, res and cap low | 34.4 | 23.2 | 33.4 | 54 |
| ss, 125 °C, 1.71 V, res and cap low | 38.5 | 23.7 | 36.6 | 67 |
| ff, −40 °C, 1.89 V, res and cap high | 12.2 | 17.7 | 12.1 | 50 |

You should design every block on an IBN pin for 12 to 41 uA, or take its own reference from a resistor as the pump does. vco_source sees 17.2 to 24.3 uA.

## Mismatch and noise

In ten mismatch samples at tt (bias_start, run folder build/dev/bias/mc_new, schematic), the IBN outputs ranged from 18.2 to 21.1 uA (standard deviation 0.8 uA), as before, and IBP_VCO from 19.0 to 21.8 uA (0.9 uA, against 17.3 to 20.8 uA and 1.1 uA from the beta multiplier). An offset of the amplifier appears across xr2 directly, about 0.7% of IBP_VCO for each millivolt. Note that the bench's iout_spread_pct now compares two references, so it reaches 14% in those samples, and it is no longer a measure of matching between outputs.

In a `.noise` run at tt with IBP_VCO held at 0.58 V (deck in build/dev/bias/noise, schematic), the noise on IBP_VCO is 9.5e-12 A/sqrt(Hz) at 1 MHz and 3.2e-11 at 10 kHz, against 1.4e-11 and 6.9e-11 from the beta multiplier.

## Effect on the oscillator

Because the reference follows the resistor corner, vco_source sees 17.6 uA at ss_hot and 23.7 uA at ff_cold, where the beta multiplier gave 20.7 and 20.0 uA. The osc and pn benches were run with the extracted core at the three sign-off corners and the ss, -40 C, 1.71 V crossing, once with this block and once with the previous one, other blocks schematic (run folders build/dev/bias/ext_new and build/dev/bias/ext_old, development configurations that are the sign-off one with that crossing added and, for the previous block, its schematic).

| Figure | Row | tt, before and after | ss_hot, before and after | ff_cold, before and after | ss, -40 C crossing, before and after |
|---|---|---|---|---|---|
| Core current (mA) | | 4.55, 4.66 | 4.82, 4.08 | 4.50, 5.37 | 2.76, 3.98 |
| startup_gain | at least 2.5 | 4.204, 4.255 | 2.866, 2.528 | 5.834, 6.197 | 4.253, 5.339 |
| band_overlap | at least 0.333 | 0.4256, 0.4184 | 0.4118, 0.430 | 0.3753, 0.305 | 0.355, 0.2249 |
| phase_noise (dBc/Hz) | at most -108 | -116.0, -116.2 | -112.6, -111.0 | -116.8, -119.0 | -109.2, -113.4 |

The phase noise at the low-current crossing improves by 4.2 dB. But band_overlap fails at ff_cold, and startup_gain at ss_hot keeps only 0.028 of margin. The note "Oscillator rows with the resistor-referenced bias" gives the cause. With this block the osc bench misses band_overlap at ff_cold, a sign-off row that it met before, until the oscillator is adapted.
