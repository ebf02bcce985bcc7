# Precharge DAC

The DAC (cell `dac`) holds two res_high_po strings between VDD and VSS with the same ratios, so tap k of either sits at (0.4 + 0.06 k) V × VDD / 1.8 V. The tracking string is 60 kohm and is on whenever EN is high. A tree of single switches (nfets for taps 0 to 7, low-vt pfets for taps 8 to 15) picks its tap as the comparator's reference. The precharge string is 1.9 kohm and is powered through a pfet header only while EN and DRIVE are both high. A tree of wide transmission gates picks its tap, which a wide transmission gate connects to VCZ and a small one to VCTRL. The low-resistance string therefore draws its 1 mA only for the few hundred nanoseconds of a precharge, and the 30 uA string is all that runs in lock.

The comparator is continuous. A low-vt nfet pair and a low-vt pfet pair, each with a 20 uA tail mirrored from IBN, compare VCTRL with the reference, and their currents are summed into one output node followed by two inverters. Between them the pairs cover 0.4 to 1.3 V at every corner. CMP is high when VCTRL is above the tap.

## States

| EN | DRIVE | State | Strings on | VCZ and VCTRL | CMP |
|---|---|---|---|---|---|
| low | any | off | none | open | low |
| high | high | precharge | both | driven to the tap | valid |
| high | low | tracking | tracking only | open | valid |

You should keep DRIVE high for at least 300 ns on wake. Note that the precharge string rests at VSS when it is off, so the output switches see the filter voltage on one side and VSS on the other.

## Ports

| Port | Direction | Description |
|---|---|---|
| D0 to D3 | in | tap code, D3 the MSB, one 4/2 um inverter each |
| EN | in | high powers the strings and the comparator |
| DRIVE | in | high connects the tap to VCZ and VCTRL |
| VCZ | inout | node between Rz and Cz |
| VCTRL | inout | control voltage, about 55 fF of comparator gate and switch (estimate from the drawn areas) |
| CMP | out | high when VCTRL is above the tap |
| IBN | in | 20 uA into a 2/1 um nfet diode |
| VDD, VSS | supply | 1.8 V ±5% |

## Codes

Because the taps are ratiometric, tap 15 is 1.232 V at 1.71 V and 1.367 V at 1.89 V (dac_tap). The comparator and the precharge read the same ratio, so a code held through standby restores the same control voltage at a given supply.

## Results

The dac_precharge bench drives the real filter (with 50 fF more on VCTRL) from a rail to a far code in six cases: codes 15, 8 and 10 from 0 V and codes 0, 7 and 11 from VDD. DRIVE is high for 400 ns. The precharge time runs from the DRIVE edge until both VCZ and VCTRL stay within 60 mV of the tracking tap. The dac_cmp bench ramps VCTRL by ±120 mV around codes 0, 5, 10 and 15 at 0.2 mV/ns through 8 kohm and reads VCTRL where CMP switches in each direction.

| Figure | Bench | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Tap 0 (V) | dac_tap | 0.399 | 0.381 | 0.416 |
| Tap 15 (V) | dac_tap | 1.300 | 1.232 | 1.367 |
| Largest tap error against the ratio (mV) | dac_tap | 1.4 | 3.3 | 3.8 |
| Precharge string against tracking string (mV) | dac_tap | 3.2 | 3.4 | 6.3 |
| Precharge time to 60 mV (ns) | dac_precharge | 127 | 184 | 86 |
| Error 300 ns after DRIVE (mV) | dac_precharge | 4.5 | 10.2 | 6.2 |
| VCTRL step at release (mV) | dac_precharge | 1.7 | 1.4 | 2.2 |
| Leakage into Cz in tracking (nA) | dac_precharge | 0.2 | 1.0 | 0.05 |
| Largest comparator trip error (mV) | dac_cmp | 5.2 | 5.6 | 5.3 |
| Supply current, tracking (uA) | dac_tap | 104 | 99 | 113 |
| Supply current, precharge (uA) | dac_tap | 1019 | 834 | 1257 |
| Supply current, off (nA) | dac_tap | 3 | 55 | 0.8 |

The supply currents leave out the 20 uA that the bias block sources into IBN. In ten mismatch samples at tt the worst comparator trip error of each sample ranged from 5.3 to 22.9 mV (dac_cmp), against the 30 mV of half a step.

## Crossings

The benches were also run once where the resistor, capacitor and temperature corners fall against the transistor corner, at 1.71 V unless stated. The precharge and comparator figures below were made with the earlier 0.15 um header, which differs from the present one by about 6 ohm.

| Crossing | Precharge time (ns) | Error at 300 ns (mV) | Comparator error (mV) | Off current (uA) |
|---|---|---|---|---|
| ss, −40 °C, res and cap high | 203 | 13.8 | 4.5 | 0.0002 |
| ff, 125 °C, res and cap low | 102 | 1.1 | 13.4 | 2.1 |
| ss, 125 °C, res and cap low | 125 | 4.4 | 4.5 | 0.39 |
| ff, −40 °C, res and cap high, 1.89 V | 132 | 6.5 | 6.5 | 0.006 |

Only the off current at ff and 125 °C was measured with the present header.

