# Bias block

The bias block (cell `bias`) gives the other blocks their 20 uA references from one beta multiplier. A 4:1 nfet pair with a res_high_po degeneration resistor of about 6 kohm sets the current, and a 1:1 pfet pair closes the loop. Six pfet copies of the loop's pfet source 20 uA into the diode-connected nfet that each receiving block keeps on its own IBN pin. One nfet copy sinks 20 uA out of the diode-connected pfet on the IBP pin of vco_source.

The current goes as 1/(mu R^2). At the sign-off corners the mobility and the resistor move it in opposite directions, so it stays between 20.2 and 21.0 uA. The resistor corner can also fall against the transistor corner, and then the current spans roughly 12 to 39 uA (see Crossings), so every receiving block must work over that range.

## Ports

| Port | Direction | Description |
|---|---|---|
| EN | in | high turns the block on |
| IBP_VCO | out | sinks 20 uA from vco_source IBP, held within 4% from 0.4 to 1.4 V |
| IBN_DIV4, IBN_DIV2, IBN_C2C, IBN_OUT, IBN_CP, IBN_DAC | out | each sources 20 uA into a diode-connected nfet, held within 1.1% from 0.4 to 1.0 V |
| VDD, VSS | supply | 1.8 V ±5% |

## Enable and start-up

With EN low the pfet gates are pulled to VDD and the nfet gates to VSS, so every output is off and the block draws under 1 nA. When EN rises, a weak pfet pulls a start-up node high, and an nfet on that node pulls the pfet gate line down. The pfets then drive current into the nfet diode, and once its gate line rises it switches the start-up branch off again. Note that the weak pfet keeps drawing a fraction of a microampere for as long as EN is high.

## Results

The bias_start bench loads each output with a wire estimate and the receiving diode, steps EN through 200 ohm and runs for 2 us. The settling time runs from the EN edge to 98% of the final current on the slowest output.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| IBN outputs (uA) | 20.21 | 21.01 | 20.31 |
| IBP_VCO (uA) | 19.87 | 20.66 | 19.98 |
| Settling after EN (ns) | 17 | 25 | 12 |
| Supply current, on (uA) | 163 | 169 | 164 |
| Supply current, EN low (nA) | 0.9 | 1.5 | 0.7 |
| IBN compliance, 0.4 to 1.0 V (%) | 1.0 | 1.1 | 1.0 |
| IBP compliance, 0.4 to 1.4 V (%) | 3.8 | 3.4 | 4.1 |

In ten mismatch samples at tt (bias_start), the IBN outputs ranged from 18.2 to 21.1 uA (standard deviation 0.8 uA) and IBP_VCO from 17.3 to 20.8 uA (1.1 uA). Within one sample the outputs differed by 3.2 to 6.1%. The common shift is expected from the offset of the 4:1 pair, which appears directly across the 0.12 V on the resistor.

## Crossings

The same bench was run once where the resistor and temperature corners fall against the transistor corner, all at 1.71 V unless stated.

| Crossing | IBN (uA) | IBP_VCO (uA) | Settling (ns) |
|---|---|---|---|
| ss, −40 °C, res and cap high | 12.9 | 12.6 | 21 |
| ff, 125 °C, res and cap low | 34.4 | 33.4 | 20 |
| ss, 125 °C, res and cap low | 38.5 | 36.6 | 39 |
| ff, −40 °C, res and cap high, 1.89 V | 12.2 | 12.1 | 12 |

You should design every receiving block for 12 to 39 uA, or take its own reference from a resistor as the pump does.
