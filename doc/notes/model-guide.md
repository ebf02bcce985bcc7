# Phase-domain model

The model in `model/` is the loop written as its equations. It takes the blocks' figures at one corner, measured on transistors by the model bench, and gives the rows that only a model can judge: bandwidth, phase margin, jitter, relock, drift relock and cold start. It also gives the temperature sweep in lock and the comparison with the transistor settling run. It is pure Python (NumPy, SciPy and python-control) and runs no simulator.

## Loop

The open loop is

    L(s) = Kpd Icp Z(s) Kvco / (s N) exp(-s T_ref / 2)

with Kpd = g / 2π, where g is the pump charge per unit skew near lock over Icp (`pfd_gain_small`), and Kvco = 2π Kv. Z(s) is the exact impedance of the filter from the pump to VCTRL (Rz in series with Cz, across Cp, then R3 into C3, where C3 includes the varactor network's load). The half-period sampling delay is kept as an exact delay in every frequency response. The bandwidth is the first frequency at which |L/(1+L)| falls to 1/√2, and the phase margin is read at the unity-gain crossing of |L|.

Every loop row is evaluated at the lowest and the highest oscillator gain over the lock points that the bank search can leave (`kv_low`, `kv_high`). The margin row is the lower of the two. The bandwidth row is whichever of the two lies farther from 2.5 MHz, so a miss on either side shows with its own value, and both ends are reported as well.

## Pump code

The logic measures the oscillator gain itself. It precharges VCTRL to DAC tap 3 (0.58 V) and to tap 12 (1.12 V), counts both DIV edges over 1024 REF cycles at each, and takes the difference d. A count over W cycles is floor(2 f W / (N f_ref)), so one count is 1.95 MHz at W = 1024 and 7.8 MHz at W = 256. The model reads both frequencies off the measured tuning curve of the chosen band and applies the same table as the RTL (`ICP_TABLE` in `model/calibration.py`).

| d | ≥ 41 | ≥ 33 | ≥ 28 | ≥ 24 | ≥ 22 | ≥ 19 | ≥ 17 | less |
|---|---|---|---|---|---|---|---|---|
| ICP code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |

To retune the table, run `python3 -m model PARAMS.json --table`. It searches the thresholds that keep the bandwidth closest to 2.5 MHz, in the worst log distance over the PFD gain range, for a flat tuning gain over the range given with `--kv` (63 to 146 MHz/V by default), and prints the bandwidth spread of the table in use and of the best one. Note that d measures the average gain between the two taps, while the bandwidth follows the gain at the lock point, so a curved tuning characteristic spreads the result beyond what the flat search shows.

## Noise

Each source reaches the 4 GHz output through its own transfer function.

| Source | Input | Transfer to output phase |
|---|---|---|
| Pump | white and flicker current noise while both switches conduct, times the reset duty | Z(s) 2π Kv / s / (1 + L) |
| Rz, R3 | 4kTR at `resistor_temp` | their own transfer to VCTRL, then 2π Kv / s / (1 + L) |
| Bias | tail reference current noise times the push, as frequency noise | 1 / f, then 1 / (1 + L) |
| Oscillator | free-running L(f) through `pn_1mhz`, 1/f³ below its flicker corner | 1 / (1 + L) |
| Reference | an assumed crystal oscillator, −130 dBc/Hz at 10 kHz falling straight on a log scale to −155 dBc/Hz at 1 MHz and flat above | N L / (1 + L) |

The jitter is sqrt(2 ∫ L(f) df) / (2π f_out) from 10 kHz to 62.5 MHz, with L(f) single-sideband and taken as a power law between grid points. The row is the worse of the two lock-point gains, and the five sources are reported at that gain. `noise.curves()` returns L(f) of every source and of their sum for a plot.

## Time domain

`model/transient.py` runs the loop from event to event. At each REF or DIV edge the tristate PFD switches the pump, and between edges the filter and the oscillator's phase are integrated exactly in the filter's modes. The pump charge of a pulse of skew θ is

    Q = Icp (g_large θ + (g_small − g_large) θc tanh(θ / θc)),  θc = 15 ps

so its slope is `pfd_gain_small` near lock and `pfd_gain_large` for large steps. The tanh part is added to Cp when the pulse ends. The detector keeps UP or DN on through a missing edge, so a large frequency error slips cycles and then pulls in. VCTRL is not limited to the control window, so a case that would need VCTRL outside it is not caught here.

| Figure | Run |
|---|---|
| `relock_us` | STANDBY falls at 0, div8 is released at 384 ns and the PFD and pump at 388 ns, from ± the worst div8 release error and ± one DAC step in frequency (`lsb_hz`), until the error stays under 100 ps. Worst of the four signs and both gains |
| `drift_relock_us` | the same with a frequency error of the worst 40 K segment of the drift curve plus one DAC step |
| `cold_start_us` | reset release (2 cycles), bias (64), precharge (40, and until the edge after the tracking DAC's 250-cycle bypass hold, restarted as the sequence enters bias, has ended, so 187), four decisions of `search_window` cycles, band 0 counted when the search ends at code 0 (or when `band_code` is absent), two gain precharges of 40 and counts of 1024, the final precharge (40), release half a cycle later, then acquisition from the chosen band's error at tap 8 until four 64-cycle windows have counted exactly 64 falling DIV edges |
| `temp_tap_min`, `temp_tap_max` | calibrated at −40, −25, … 110 and 125 °C with VCTRL at either end of `lock_vctrl` and TRK at 64, then slewed at 10 K/ms to one end of the range, to the other and back, both first directions (48 cases). Window by window (64 REF cycles), VCTRL solves f(V) = f(V_cal) − [drift(T) − drift(T_cal)] − [g_T(c) − g_T(64)], with the drift curve, the tracking curves g at −40 and 125 °C interpolated in temperature, and VTRK's code c following TRK through trk_dac's measured step. The tracker steps TRK as the logic does. The taps are the lowest and highest of the dithering pair from the first window in which the tracker has brought VCTRL between taps 7 and 8 (the whole case when it never does). `temp_tap_cal_min` and `temp_tap_cal_max` include the calibration points, and `temp_centre_us` is the longest time to centre |
| `track_step_ps` | one TRK step of the largest per-code change of the tracking curves, shaped by trk_dac's measured step, through the loop's error 1/(1 + L) with the half-period delay, at the lower and higher lock-point gain; `track_step_bypass_ps` is the same step over the bypass's settling time, for information |
| `model_error_pct` | the loop bench's settling run less its settled offset (mean of the last 20 errors) against the model from the same first error and the measured frequency error, largest gap over the run as a share of 400 ps |

The temperature sweep assumes the fastest slew of 10 K per millisecond. At that slew the loop lags by `temp_tracking_ps`, which is far below any bound, so the sweep is quasi-static.

## Parameters

`model.evaluate(parameters)` takes a dict in SI units and raises `ValueError` on a missing, non-finite or out-of-range entry. Keys it does not know are ignored.

| Key | Meaning |
|---|---|
| `corner`, `f_ref`, `n` | corner name, 125 MHz and 32 |
| `icp_codes` | pump current at codes 0 to 7, rising |
| `pfd_gain_small`, `pfd_gain_large` | pump charge per unit skew over Icp, near lock and at 200 to 400 ps |
| `rz`, `cz`, `cp`, `r3`, `c3` | filter at the corner, C3 including the VCTRL load |
| `kv_curve` | `vctrl` and `hz` of the chosen band, covering at least 0.58 to 1.12 V |
| `kv_low`, `kv_high` | lowest and highest gain over the lock points the search can leave |
| `pump_noise` | `white` (A²/Hz), `flicker_corner` (Hz), `duty` (reset pulse over T_ref) |
| `resistor_temp` | kelvin |
| `bias_noise` | `white` (A²/Hz), `flicker_corner` (Hz), `push` (Hz/A) |
| `osc_noise` | `pn_1mhz` (dBc/Hz at 1 MHz from 4 GHz), `flicker_corner` (Hz) |
| `div8_release_error` | worst starting phase error after div8 release (s) |
| `drift_curve` | `temperature` (−40, 40 and 125 °C) and `hz` of free runs at the lock band, TRK 64 and VCTRL between taps 7 and 8 |
| `trk_curve_cold`, `trk_curve_hot` | `codes` (0, 32, 64, 96, 127) and `hz` at −40 and 125 °C, same band and VCTRL |
| `trk_step`, `trk_tau` | `time` and `fraction` of VTRK's response to one code with the bypass open, and its 63% time |
| `trk_bypass_settle`, `trk_bypass_hold` | a 64-code jump's settling with the bypass closed, and the logic's 2 µs hold |
| `lsb_hz` | one DAC step in frequency at the lock point |
| `search_window` | 256 or 512 |
| `band_code` (optional) | the band the search leaves; band 0 adds a count to the cold start |
| `lock_vctrl` | lowest and highest lock-point VCTRL the search can leave |
| `vdd` | supply, which scales the DAC taps |

`python3 -m model PARAMS.json` prints every figure as `name = value`.

## Sample at tt

`tests/cases/model_params_tt.json` holds values typed from the tt schematic runs, with the pump and bias noise, the div8 release error, the drift curve, the tracking curves and trk_dac's step assumed (its `note` key names each source). The model gives the following on it.

| Figure | Chosen code (2, 235 µA) | Fixed code 4 (315 µA) |
|---|---|---|
| Bandwidth at 94.6 and 123 MHz/V | 2.15 and 2.86 MHz | 2.96 and 3.93 MHz |
| Phase margin, worst | 60.2° | 57.4° |
| Jitter, worst | 0.66 ps | 0.56 ps |
| Relock | 1.39 µs | 1.22 µs |

With the chosen code the drift relock is 1.47 µs and the cold start is 30.2 µs, against the 12 µs stretch row. Most of the cold start is the two 1024-cycle gain counts (16.4 µs). With the tracker acting, the temperature sweep holds the tracked code in taps 6 to 9 once VCTRL is centred (4 to 12 with the calibration points), TRK travels from 2 to 119, and one step costs 0.32 ps. Because the pump and bias noise are assumptions, the jitter split is not yet a design figure.
