# Tail noise and the gate filter

The gate of the tail device in vco_source is fed from the mirror diode through a 4 Mohm res_high_po line, and the gate capacitance of xsource (2.9 pF at tt) serves as the filter capacitor. A bypass switch across the line is closed while the new BYPASS pin is high. The gate then settles through the mirror as quickly as before. In pll_top, BYPASS is tied to DAC_DRIVE. That net is high in every powered state but ACQUIRE (precharge, search, gain calibration, preset, fail and wake) and goes low when the pump is released. The filter is therefore active only in lock.

| Pin | Direction | Use |
|---|---|---|
| CT | out | tail current into the coil's centre tap |
| IBP | in | 20 uA reference, sunk by the bias block |
| EN | in | high to run, low holds the gate at VDD |
| BYPASS | in | high closes the bypass, tied to DAC_DRIVE |
| VDD, VSS | supply | |

## Cause

The 20 uA reference carries about 1.26e-11 A/sqrt(Hz) at 1 MHz (model bench). The mirror copies it into the 4.5 mA tail as about 3.3e-9 A/sqrt(Hz), and the oscillator pushes by about 20 MHz per mA of tail current. Before the change the tail group set the phase noise at -87.2 dBc/Hz at 1 MHz. The noise of the tail device itself is about 40 dB lower.

## Design

The filter has no added capacitor. Every wake has to slew the gate from VDD to about 0.58 V with the 20 uA reference, and the unfiltered source already took 263 ns of the 300 ns budget at ss_hot. A 1 Mohm line with about 5 pF of MOS capacitance added gives the same 28 dB as the chosen design. A wake would then have to slew about 7.8 pF by 1.22 V, which takes about 470 ns at 20 uA.

The line is 4 Mohm because its own capacitance to the substrate (35 fF per Mohm in the model) turns it into a distributed RC line at 1 MHz. Past a few Mohm, the noise current that the line feeds into the gate stops falling. The table gives the tail current noise at 1 MHz with the line in pieces of 1 Mohm, relative to the unfiltered source (tt, build/dev/tail_explore).

| Line | 3 Mohm | 4 Mohm | 6 Mohm | 8 Mohm | 12 Mohm |
|---|---|---|---|---|---|
| Tail noise at 1 MHz | -26.5 dB | -27.4 dB | -27.7 dB | -27.6 dB | -27.6 dB |

The thermal noise of the line sets what remains. It contributes 1.31e-10 of the 1.41e-10 A/sqrt(Hz) left in the tail at 1 MHz at tt, and 1.37e-10 of 1.46e-10 at ss_hot. Before the change the tail carried 3.29e-9 A/sqrt(Hz) at tt and 3.36e-9 at ss_hot (build/dev/tail_explore/noise_final_*). On its own the line comes to about -116 dBc/Hz at tt, which is 8 dB under the -108 dBc/Hz limit. The line carries no DC current, so it adds no flicker noise.

A second switch closes the midpoint of the line onto the mirror during the bypass. Without it, the line's charge drains into the mirror for about a microsecond after a wake and holds the tail a few percent low.

The 2 um bypass switch settles a wake 34 ns sooner at ss_hot than a 1 um switch. Its channel charge alone moved the tail by 0.4% at ff_cold when the bypass opened. A half-width dummy nfet on the gate, driven by the inverted BYPASS, takes that charge back, and the step falls to 0.04% or less at every corner.

The old pass gate and its enable inverter are gone. The bypass switch does the pass gate's job during a wake. In standby, xoff holds the gate at VDD while the bypass is open. During the BIAS state of a cold start, the line then carries about 0.3 uA from the gate into IBP, which only moves the idle reference. xoff now sits on the filtered gate, so it was made long (w=0.42, l=2). The old xoff (w=1, l=0.15) leaked 2.8 nA at ss_hot, which across 4 Mohm would shift the tail by about 7%. The long one leaks 9 fA. At ss_hot the settled gate sits 0.11 mV below IBP, set by the junction leakage of the nfet switches.

## Results

Phase noise at 1 MHz from the pn bench at tt, on the schematic:

| Source | Before (build/dev/pn) | After (build/dev/tail_pn) |
|---|---|---|
| Total | -87.16 dBc/Hz | -113.36 dBc/Hz |
| Tail (xsource and xbias) | -87.16 | -115.15 |
| Tank | -118.98 | -119.33 |
| Pair | -123.81 | -124.25 |
| Other | -139.12 | -139.48 |
| Flicker corner | 824 kHz | 70.6 kHz |

The wake and release figures come from benches/tail_start.sp. To rerun it, list the deck as a bench with the same cells as the osc bench. In the deck, EN and the bias enable rise at 20 ns, and BYPASS rises 4 ns later, as on a wake. BYPASS falls at 700 ns. Settling times are counted from EN and give the last time the tail current or the envelope crossed 99% of its value just before the release. The step is the change of the tail current 150 ns to 200 ns after the release. A second run with the source parked on a resistor follows the release for 10 us, and an operating point with the bypass open is compared with one where it is closed (run folders build/dev/tail_start_tt, \_ss_hot and \_ff_cold).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Tail current (mA) | 4.608 | 4.880 | 4.530 |
| Tail within 1% (ns) | 216.8 | 248.5 | 205.6 |
| Tail within 1% before the change (ns) | 217.2 | 263.1 | 202.3 |
| Amplitude within 1% (ns) | 209.9 | 237.5 | 190.5 |
| Amplitude within 1% before the change (ns) | 209.7 | 251.2 | 187.1 |
| Largest tail deviation from 300 ns to the release (%) | 0.12 | 0.37 | 0.43 |
| Largest amplitude deviation from 300 ns to the release (%) | 0.06 | 0.15 | 0.03 |
| Tail step at the release (%) | 0.003 | -0.029 | 0.039 |
| Largest tail deviation within 10 us of the release (%) | 0.019 | 0.039 | 0.035 |
| Settled shift from leakage (%) | -0.003 | 0.063 | -0.003 |

The figures before the change come from the same wake on the old vco_source (build/dev/tail_explore/start_base_*).

The tank and osc benches at tt barely moved (before in build/dev/tank and build/dev/osc, after in build/dev/tail_tank and build/dev/tail_osc).

| Figure | Before | After |
|---|---|---|
| ratio_min | 2.0318 | 2.0318 |
| ratio_max | 2.0937 | 2.0937 |
| band_low (GHz) | 3.681 | 3.6805 |
| band_high (GHz) | 4.2584 | 4.2574 |
| overlap_min | 0.5721 | 0.5702 |
| startup_gain | 4.251 | 4.251 |
| VCTRL at 4 GHz (V) | 0.9342 | 0.9402 |

## Caveats

The tank, osc, pn, spur and model benches tie BYPASS low from the start of each run. The filter's time constant (about 11 us) is far longer than those runs, so the gate keeps the voltage it had at the operating point. When the tank starts, the centre tap falls and pulls the gate about 4 mV lower through xsource. The tail then runs about 3% high for the whole run (4.75 mA against 4.61 mA with the bypass closed, tt, 120 ns run). This is why the pn bench now reads an amplitude of 1.155 V in place of 1.132 V. In the product the bypass opens after the centre tap has settled, so the offset does not arise in lock. If a bench needs the settled lock state, close the bypass until the centre tap has settled and open it before you measure.

The line capacitance in the model counts area only. With edge capacitance the floor in the table above is reached at a lower resistance, and the remaining tail noise can be up to about 1.5 dB higher (estimate, not simulated).

The line is 4 mm of 0.35 um res_high_po, drawn as eight 500 um pieces.
