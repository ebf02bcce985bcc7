# Midrune datasheet

Midrune multiplies a 125 MHz reference by 32 to a 4.000 GHz differential CML clock for a memory PHY's clock spine. The oscillator is an NMOS cross-coupled pair on a centre-tapped coil, topped by a pfet current source with a large centre-tap capacitor. The coil's coupling and the common-mode capacitance place the common-mode resonance at twice the oscillation frequency, which blocks second-harmonic current in the pair. A 4-bit MIM bank selects one of 16 overlapping bands and an AC-coupled pfet varactor tunes within the band. Two CML divide-by-2 stages, a CML-to-CMOS converter and a static divide-by-8 return the clock to a tristate PFD and a current-steering charge pump with a third-order passive filter.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5% |
| REF | in | 125 MHz CMOS reference |
| OUTP, OUTN | out | 4.0 GHz CML clock into the spine |
| BANK0 to BANK3 | in | bank code, 0 is the lowest band |
| DAC0 to DAC3 | in | precharge and tracking tap, 0.4 V + 0.06 V x code (ratiometric to VDD) |
| DAC_EN | in | DAC string and comparator on |
| DAC_DRIVE | in | tap switch onto the filter (precharge) |
| ICP0 to ICP2 | in | pump current, 155 uA + 40 uA x code (315 uA at code 4, at 1.8 V) |
| CP_EN, CP_HIZ | in | pump on, pump output high impedance |
| PFD_RSTN | in | low holds the PFD clear and gates REF at its input |
| VCO_EN | in | oscillator, dividers and output buffer on |
| DIV_RSTN | in | synchronous reset of div8, released on a REF edge |
| BIAS_EN | in | bias generator on |
| TRK0 to TRK6 | in | tracking code, VTRK = VDD x code / 128 onto the tracking varactor through a filter of 52.8 us at tt, 68.2 us at ss_hot and 40.8 us at ff_cold (63% time of one code, model bench, schematic trk_dac, sign-off run of b511039); held in standby |
| TRK_BYPASS | in | high shorts the tracking filter, so VTRK follows a jump of the code (a 64-code jump settles within one code in 278 to 861 ns at the three corners, model bench, schematic trk_dac, sign-off run of b511039) |
| CMP | out | high when VCTRL is above the selected tap |
| DIV | out | divided clock, 125 MHz in lock |
| VCTRL | out | control voltage, for test only |

The control logic `midrune_ctrl` (`rtl/`) drives these pins. Its own ports are REF, RST_N, STANDBY, the register port (REG_ADDR[3:0], REG_WDATA[7:0], REG_WE, REG_RE) and the outputs REG_RDATA[7:0], LOCK and CAL_FAIL.

## Control logic

The logic runs on REF. After reset it turns the bias on, starts the oscillator with the filter precharged to DAC code 8, and runs a binary search of the bank that counts both edges of DIV over 256 REF cycles for each of four decisions. It then measures the oscillator gain with the same counter at DAC taps 3 and 12 (1024 REF cycles each) and chooses the pump code from the difference of the two counts, because the gain at the lock point spans 68 to 140 MHz/V over the corners and a fixed pump current cannot hold the bandwidth. A difference outside 12 to 48 counts (a stuck DAC or a reversed gain) raises CAL_FAIL and leaves ICP at 4. Finally it precharges the filter, releases div8 on a REF rising edge, and releases the PFD and pump on the next falling REF edge. In lock the comparator moves the tracked DAC code by one every 8 cycles.

| Count difference d (taps 12 and 3) | 41 or more | 33 to 40 | 28 to 32 | 24 to 27 | 22 to 23 | 19 to 21 | 17 to 18 | 16 or less |
|---|---|---|---|---|---|---|---|---|
| ICP code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
| Pump current at 1.8 V | 155 uA | 195 uA | 235 uA | 275 uA | 315 uA | 355 uA | 395 uA | 435 uA |

The counters run free on DIV and each window takes the difference of two snapshots on REF edges, so each count reads the floor or the ceiling of its exact value and the difference d can lie one count either side of the rounded value. The model bench takes every code that those differences reach at the corner and prints the lowest and highest bandwidth over them at the lowest and highest lock-point gain (bw_calibrated_low_mhz and bw_calibrated_high_mhz), with pm_deg the worst margin over the same codes. A part whose d lies next to a threshold can take the code on either side, and bw_adjacent_low_mhz and bw_adjacent_high_mhz give the bandwidth over the chosen code and both neighbours.

LOCK is set after the number of exact 64-cycle windows in LOCKCFG (falling DIV edges counted against REF) with the tracked code inside 1 to 14. Any window that is not exact sets LOL and clears LOCK. A tracked code that reaches 0 or 15 reruns the search. A target outside every band raises CAL_FAIL and parks the loop with the pump high-impedance. A write of CTRL with EN set then starts a new search, and clearing EN returns the logic to its off state from any state.

### Registers

Registers are written on the rising REF edge with REG_WE high. A write to a reserved address (12 to 15), or of a value with a reserved bit set or out of range, changes nothing and sets REG_ERR.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | CTRL | 0 EN, 1 STANDBY, 2 BANK_OVR, 3 DAC_OVR, 4 TRACK_EN, 5 ICP_OVR, 6 TRK_OVR | 0x11 | EN starts the sequence. The override bits take BANK, DAC, ICP and TRK as written instead of the search, tracking, gain calibration and drift tracker. When TRK_OVR is cleared, TRK keeps its value and the tracker goes on from there |
| 1 | STATUS | 0 LOCK, 1 LOL, 2 CAL_FAIL, 3 CAL_DONE, 4 IN_STANDBY, 5 REG_ERR, 6 TRK_LIMIT | 0x00 | LOL, REG_ERR and TRK_LIMIT are sticky and cleared by writing 1 to their bit. TRK_LIMIT is set when a tracker step would pass code 0 or 127, and it outlasts the search that a tracked code of 0 or 15 starts |
| 2 | BANK | 3:0 | 8 | bank code in use, or the override |
| 3 | DAC | 3:0 | 8 | tracked DAC code, or the override |
| 4 | ICP | 2:0 | 4 | pump code in use, or the override |
| 5 | SEARCH | 0 window 256 or 512 cycles, 4:1 fail threshold in counts | 0x0C | count window and CAL_FAIL threshold |
| 6 | LOCKCFG | 3:0, 1 to 15 | 4 | exact windows to LOCK |
| 7, 8 | COUNT | 7:0 and 11:8 | 0 | last count of the search or the gain calibration. Read address 7 first with REG_RE high, and address 8 then returns bits 11:8 of the same count |
| 9 | STATE | 3:0 | 0 | sequencer state (0 off, 1 bias, 2 precharge, 3 search, 4 gain, 5 preset, 6 acquire and lock, 7 fail, 8 entering standby, 9 standby, 10 wake) |
| 10 | TRK | 6:0 | 64 | tracking code in use, or the override |
| 11 | TRKCFG | 7:0, 96 to 255 | 128 | lock windows on one side of taps 7 and 8 before TRK steps one code. A write of 0 to 95 is not taken and sets REG_ERR |

### Drift tracking

In lock the drift tracker keeps VCTRL between DAC taps 7 and 8 while the temperature changes. Over each 64-cycle lock window the logic notes the pair of taps between which the tracked DAC code dithers. A window is above when the lower code of the pair is 8 or more, and below when the upper code is 7 or less. After TRKCFG consecutive windows on one side, TRK moves by one code (up after windows above, because a higher code raises the frequency). The count restarts after a step, a centred window, a change of side, and whenever tracking pauses. TRKCFG must be at least 96, because faster steps would pile up behind trk_dac's RC and overshoot the dead band.

| Tracking timing | Value |
|---|---|
| Window | 64 REF cycles (512 ns) |
| Step | one code after TRKCFG windows on one side: 49.2 us at 96, 65.5 us at the reset value, 130.6 us at 255 |
| Active | in lock, with TRACK_EN set, TRK_OVR clear and no bypass hold running. The count restarts after standby |
| Bypass hold | TRK_BYPASS high for 250 REF cycles (2 us) from every entry into BIAS, and after a search start that moves TRK or an override that moves it. BIAS is entered after reset, when you set EN again and at a wake with CAL_DONE low, and the hold starts on that REF edge, 65 edges before VCO_EN rises. An override written in standby or during a count waits for the wake or the count's end |
| Standby | TRK held, bypass open. At a wake into lock TRK_BYPASS is high from the fourth REF rising edge after STANDBY falls, with the enables, to the 48th, where div8 is released, so it is low when the PFD and pump are released. A hold cut short by standby restarts in full on that fourth edge instead and keeps TRK_BYPASS high through the release for its 250 cycles. The wake's own bypass is not a hold and delays no count |
| Search and gain counts | the precharge before them lasts at least 40 cycles and until the hold has ended. On a cold start the first count therefore begins 187 cycles into the precharge, one edge after TRK_BYPASS opens. With BANK_OVR and ICP_OVR both set it lasts 40 cycles |
| Search start | TRK returns to 64 (it keeps its value with TRK_OVR set, and when BANK_OVR skips the search). TRK_LIMIT is kept |
| End of range | no step past 0 or 127, TRK_LIMIT set, lock kept while the tracked DAC code stays inside 1 to 14 |

The tank drifts by -73 to -292 kHz/K over the segments from -40 to 40 C and 40 to 125 C at the three corners, 23 to 44 MHz over the range (osc and model benches, extracted core). The model sweeps the temperature at 10 K/ms from a calibration at any temperature and any lock point the search can leave, to both ends and back. Once the tracker has centred VCTRL (within 1.4 ms), the tracked code stays in taps 5 to 10 at every corner. A part calibrated with VCTRL at the edge of its lock range starts at taps 2 to 14, inside the lock rule's 1 to 14. One tracking step moves the phase by at most 0.53 ps. These figures are from the sign-off run of b511039 named under Performance (drift from the osc bench on the extracted core, the sweep and the step from the model).

Before each gain count the DAC holds the new tap for 63 cycles. The model bench's transistor run of the tap steps (code 8 to 3 and 3 to 12) prints what is left of the step when the count starts (gain_tap_residue_mv) and the counts it adds (gain_tap_count_error), at every corner. In the sign-off run named under Performance these are 0.019, 0.40 and 0.0016 mV, and 0.00005, 0.0003 and 0.00007 counts, at tt, ss_hot and ff_cold, against a quarter count.

### Standby and wake

STANDBY (the pin or the CTRL bit) freezes the bank, tracked DAC and pump codes, sets the pump high-impedance, clears the PFD, and then turns off the oscillator, dividers, pump, bias and DAC. On wake, the bias and oscillator start, the DAC precharges the filter to the held tracked code, div8 is released on the 48th REF rising edge after STANDBY falls (384 ns), and PFD_RSTN, CP_HIZ and DAC_DRIVE follow on the next falling REF edge. If the search had not finished before standby (CAL_DONE low), wake runs the whole cold-start sequence instead.

TRK_BYPASS closes with the enables on the fourth REF rising edge after STANDBY falls and opens on the 48th, together with the release of div8, half a cycle before the pump is released. While it is closed, the DAC string restores VTRK to the tap of the held code as the oscillator's wells settle. Without it, the charge that the wells couple onto VTRK as VCO_EN rises leaves VTRK 81 to 100 mV below its tap, and the oscillator starts 7.0 to 13.9 MHz low at the pump's release (wake runs of the osc bench on the extracted core, commit 0dfdf85, described in the note Oscillator frequency after a wake). If a bypass hold was cut short by standby, it restarts in full on the same fourth edge and keeps the bypass closed beyond the release until its 250 cycles are over. If you enter standby during the wake, the bypass opens, and the next wake closes it again for its own 44 cycles only.

| Wake step | Time after STANDBY falls |
|---|---|
| STANDBY synchronised, bias and oscillator on, DAC precharge, TRK_BYPASS closed (fourth REF rising edge) | 32 ns |
| div8 released and TRK_BYPASS opened on a REF rising edge (48th) | 384 ns |
| PFD and pump released on the next falling REF edge | 388 ns |
| phase error under 100 ps | see the relock row |

## Enables by state

DAC_DRIVE is separate from DAC_EN, so the string can feed the comparator in lock while the tap switch stays open and the pump alone steers VCTRL. DAC_DRIVE also closes the bypass of the oscillator's tail-bias filter and of its six well filters, so the tail current settles within 250 ns at wake, the varactor bodies follow their wells through every start, search and wake, and the filters (a 4 Mohm line into the tail's gate, and about 0.78 Mohm from each well to its varactor bodies) are active only in lock, where they remove the reference current's and the well bias network's noise.

| State | BIAS_EN | VCO_EN | DIV_RSTN | PFD_RSTN | CP_EN | CP_HIZ | DAC_EN | DAC_DRIVE |
|---|---|---|---|---|---|---|---|---|
| Reset and standby | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| Bias start | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| Oscillator start and precharge | 1 | 1 | 0 | 0 | 1 | 1 | 1 | 1 |
| Bank search | 1 | 1 | 1 | 0 | 1 | 1 | 1 | 1 |
| Acquisition and lock | 1 | 1 | 1 | 1 | 1 | 0 | 1 | 0 |

On wake, div8 is released on a REF rising edge, and PFD_RSTN and CP_HIZ are released together with DAC_DRIVE on the next falling REF edge. div8 resets to state 5 with DIV high and samples DIV_RSTN on a rising 1 GHz edge. DIV falls three counts later and first rises seven counts later, within about 0.7 ns of the next REF rising edge. The loop bench drives the acquisition and lock row.

## Logic implementation

`midrune_ctrl` goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, sky130hd, bench `flow`), which repairs it at the slow and the fast corner. It is then timed alone at each corner with a 5% derate: slow is ss, 100 C, 1.60 V and fast is ff, -40 C, 1.95 V. REF is timed at 8 ns, and DIV at 7 ns as a clock asynchronous to REF. PFD_RSTN, CP_HIZ and DAC_DRIVE, released on the falling REF edge, must arrive 1 ns before the next rising edge. Every other output has a 2 ns output delay.

| Figure | Value |
|---|---|
| Standard-cell area | 25,555 um2 |
| Routing DRC, antenna and KLayout DRC violations | 0 |
| Slew, capacitance and fanout violators, both corners | 0 |
| Setup slack, slow / fast | +0.16 / +1.97 ns |
| Hold slack, slow / fast | +0.46 / +0.09 ns |
| Power, the flow's estimate at its default switching activity | 6.35 mW |

These figures are from the flow bench in the sign-off run named under Performance (commit ed4a523), with the drift tracker, the wake bypass and the hold at every bias entry in the logic. The flow's RC extraction is nominal only. The note on the flow's timing records the setup miss that the tracker first caused and its fix.

The power row's 27.5 mW at tt (loop bench, check run) is the analog blocks' alone, because that run takes its controls from sources. With the logic's 6.35 mW from the flow, the IP draws about 33.9 mW against the 36 mW row. That sum is not a simulated figure.

## Performance

Figures are from the `signoff run` of commit ed4a523 by `.ci/run` on a clean clone (2026-12-25), but for the osc bench at ff_cold, which passed the 20-minute time-out then set for it and whose figures come from the run of 3808cc3 the same day on the same decks and files: the extracted oscillator core with the other analog blocks as schematics, and the routed logic for the flow rows. The temperature-tracking rows are taken once the tracker has first centred VCTRL, and the ratio rows at -40 and 125 C give the worse end. Each resonance is the frequency at which the tank's susceptance crosses zero on the AC bench, with the pair biased at its operating point. The README gives the same table with the sources. The table is written by `doc/results_table.py` from that run's folder.

| Row | Limit | tt | ss_hot | ff_cold | Bench and source |
|---|---|---|---|---|---|
| band_low | at most 3.9 GHz | 3.733 | 3.625 | 3.828 | osc, extracted core, other blocks schematic |
| band_high | at least 4.1 GHz | 4.173 | 4.137 | 4.195 | osc, extracted core, other blocks schematic |
| band_overlap | at least 0.333 | 0.5022 | 0.5108 | 0.4212 | osc, extracted core, other blocks schematic |
| startup_gain | at least 2.5 | 4.338 | 2.67 | 6.084 | osc, extracted core, other blocks schematic |
| cm_ratio_low | at least 1.8 | 2.088 | 2.074 | 2.094 | tank, extracted core, other blocks schematic |
| cm_ratio_high | at most 2.2 | 2.168 | 2.148 | 2.173 | tank, extracted core, other blocks schematic |
| cm_ratio_low_temperature | at least 1.8 | 2.072 | 2.074 | 2.079 | tank, extracted core, other blocks schematic |
| cm_ratio_high_temperature | at most 2.2 | 2.21 | 2.334 | 2.173 | tank, extracted core, other blocks schematic |
| phase_noise | at most -108 dBc/Hz | -111.9 | -109.8 | -115.7 | pn, extracted core, other blocks schematic |
| jitter | at most 1.5 ps | 0.4546 | 0.6424 | 0.292 | model bench (model on the extracted core and schematic blocks) |
| jitter_stretch (stretch) | at most 1.2 ps | 0.4546 | 0.6424 | 0.292 | model bench (model on the extracted core and schematic blocks) |
| bandwidth | 1.75 to 3.25 MHz | 2.792 | 2.185 | 3.025 | model bench (model on the extracted core and schematic blocks) |
| phase_margin | at least 55 deg | 58.35 | 58.25 | 57.25 | model bench (model on the extracted core and schematic blocks) |
| relock | at most 2.0 us | 1.248 | 1.368 | 1.248 | model bench (model on the extracted core and schematic blocks) |
| cold_start (stretch) | at most 12 us | 30.24 | 30.24 | 30.24 | model bench (model on the extracted core and schematic blocks) |
| drift_relock (stretch) | at most 2.0 us | 1.376 | 1.712 | 1.304 | model bench (model on the extracted core and schematic blocks) |
| bandwidth_calibrated_low | at least 1.75 MHz | 2.386 | 2.185 | 2.086 | model bench (model on the extracted core and schematic blocks) |
| bandwidth_calibrated_high | at most 3.25 MHz | 2.792 | 2.474 | 3.025 | model bench (model on the extracted core and schematic blocks) |
| temperature_tracking_low | at least 3 | 6 | 5 | 6 | model bench (model on the extracted core and schematic blocks) |
| temperature_tracking_high | at most 12 | 9 | 10 | 9 | model bench (model on the extracted core and schematic blocks) |
| track_step | at most 2 ps | 0.4015 | 0.5267 | 0.3776 | model bench (model on the extracted core and schematic blocks) |
| ref_spur | at most -42 dBc | -103.3 (worst of 10) | - | - | spur, extracted core, other blocks schematic |
| out_swing | at least 600 mVpp | 990.7 | 982.7 | 928.6 | out, extracted core, other blocks schematic |
| out_duty | 45 to 55 % | 49.99 | 50 | 49.99 | out, extracted core, other blocks schematic |
| standby_current (stretch) | at most 10 uA | 2.547 | 2.365 | 3.088 | standby, extracted core, other blocks schematic |
| lock_typical | at most 50 ps | 8.153 | - | - | loop bench, extracted core, other blocks schematic |
| lock_corners | at most 50 ps | 8.153 | 8.731 | 10.03 | loop bench, extracted core, other blocks schematic |
| power | at most 36 mW | 27.52 | - | - | loop bench, extracted core, other blocks schematic |
| model_agreement | at most 20 % | 6.084 | 5.943 | 3.526 | loop bench, extracted core, other blocks schematic |
| logic_bench | at most 0 | 0 | - | - | logic bench (RTL) |
| logic_reset | at most 0 | 0 | - | - | logic bench (RTL) |
| flow_violations | at most 0 | 0 | - | - | flow bench (OpenROAD, routed, 5% derate) |
| setup_slack | at least 0 ns | 0.1596 | - | - | flow bench (OpenROAD, routed, 5% derate) |
| hold_slack | at least 0 ns | 0.092 | - | - | flow bench (OpenROAD, routed, 5% derate) |

## Open items

The rows of the specification are met in the sign-off run named above, except one that is listed in `signoff/pending` with its figures. The stretch row for cold start is missed and gates nothing. In short (figures of that run, on the extracted core, unless a development run is named):

- The common-mode ratio at -40 C reaches 2.210 at tt and 2.334 at ss_hot against 2.2 (row cm_ratio_high_temperature, tank bench). The centre-tap capacitor, a pfet_01v8 from CT to VDD, falls to about 10 pF at ss and -40 C.
- The bandwidth rows over every pump code that the gain calibration can choose hold at the three corners, each of which reaches one code. A part whose count difference lies next to a threshold can take the neighbouring code, and over the chosen code and both neighbours the bandwidth spans 1.86 to 3.39 MHz at ff_cold (model bench `bw_adjacent_*`, listed as `gain_count_quantisation`).
- The tracking range on each side of mid-code, judged at the temperature end where it is spent, is 0.68 to 0.82 of its budget (osc bench `trk_margin`). TRK then reaches code 0 or 127 in the model's sweep at ss_hot and ff_cold, and VCTRL carries the rest, inside taps 5 to 10.
- The bank search can leave VCTRL at taps 2 to 14 at ff_cold before the tracker centres it, within 1.4 ms.
- Crossed corners that the three sign-off corners do not cover, from the crossing runs listed in the note on the crossing-corner runs: the ratio at ss, -40 C, 1.71 V, the gain spread at the same crossing, a band span of 1.45 bank steps at ff, -40 C, 1.89 V with passives high, and the static phase offset at ss, -40 C, 1.71 V.
- Budgets of the plan that are missed while the rows hold: the PFD reset pulse (124 to 221 ps against 150 to 200 ps), the oscillator gain spread and the start-up gain target of 3 (2.67 at ss_hot).
- The loop bench's ten-cycle check run takes its controls from sources, not from the logic, because of its run time. It starts from the settled oscillator's slow nets, and the model follows it within 4.04, 2.74 and 2.07 percent at tt, ss_hot and ff_cold.
- The runs named above were over the CI budget of 60 minutes and about 240 core-minutes: the whole run of 3808cc3 took 3831 s of wall time and 402.7 core-minutes (note "Sign-off run time").
- The relock rows take the oscillator's move after a wake from development runs of the osc bench's wake deck on the core with the well filters, outside CI: 1.32 MHz low at the pump release at ss_hot, 0.25 MHz at tt (note "Oscillator frequency after a wake").
- The osc bench reads its band edges 6 to 16 ns after the start-up kick; the oscillator fixture run for 450 ns settles 6 to 22 MHz lower at the top band's end (band_high 4.114 GHz settled at ss_hot, still above 4.10; development runs of the fixture on the netlists of commit b511039, extracted core, other blocks schematic, note on the settling of the free-running oscillator; `osc_settled_bands`).

## Figure sources

Every figure above names its bench. The oscillator core is simulated from its extracted netlist (Magic's capacitance-only extraction, fingers joined), and every other analog block from its schematic netlist (the PDK's devices with estimated wire loads and junction areas). The loop figures use the two-run scheme of the loop bench. `lock_error_ps` comes from the settling run, in which the oscillator and dividers are the `oscdiv_behav` stand-in with the frequency and gain that the settled oscillator fixture gave at that corner, PFD, pump, filter, DAC and bias are transistors, and `midrune_ctrl` drives every control through d_cosim. `power_mw` comes from the check run, ten REF cycles of the whole transistor deck started in lock from the settled oscillator's slow nets, with its controls from sources and trk_dac's supply current from its own operating point. Jitter, bandwidth, phase margin, relock, drift relock and cold start are the phase-domain model's, which the model bench feeds with pump currents, PFD gain, filter values, tuning curve, noise and div8 release errors that it measures on the transistor blocks at the same corner. Phase noise is an estimate from the impulse sensitivity function and `.noise`, since ngspice has no periodic noise analysis.

## Phase noise by source

At 1 MHz from 4 GHz the free-running oscillator gives, by source (pn bench, extracted core, estimate). The first five groups are each device's noise injected into the tank nodes through the impulse sensitivity function. The last is the baseband noise on every node that sets a tuning capacitance (varactor bodies and gates, VTRK and the bank's plates), each weighted by its frequency sensitivity with every other node held, summed by `.noise` as one output so that correlated sources add, with the bias network's filters in their lock state (note "Baseband noise on the tuning nodes").

| Source | tt | ss_hot | ff_cold |
|---|---|---|---|
| Tail current source, centre-tap capacitor and bias | -119.4 | -116.4 | -122.9 |
| Coil | -120.5 | -115.6 | -125.6 |
| Cross-coupled pair | -123.9 | -118.4 | -130.6 |
| Bank switches, inverters and plate resistors | -139.4 | -134.1 | -147.1 |
| Varactors, well bias and the rest of the fixture, into the tank nodes | -137.6 | -133.4 | -141.7 |
| Baseband noise on the varactor and bank nodes | -114.0 | -114.0 | -117.5 |
| Total | -111.9 | -109.8 | -115.7 |

These figures come from the pn bench in the clean-clone sign-off run of commit ed4a523 named above (dBc/Hz), written by `doc/results_table.py` from that run's pn logs. Before the well filters the last group alone was -105.7, -103.9 and -111.8 dBc/Hz (note "Baseband noise on the tuning nodes"). `phase_noise_ss_hot.png` shows the closed loop's output phase noise by source at ss_hot, the worst corner, from the model.

### What the common-mode resonance is worth

![Phase noise at 1 MHz by source against the common-mode ratio at tt and ss_hot](ratio_phase_noise.png)

The plot comes from `make ratio-sweep` on the sources of commit f924579 (pn and tank benches, extracted core, other blocks schematic, estimate), whose centre-tap capacitor is the nfet of the note on the centre-tap capacitor, not the pfet that vco_source still holds. The sweep moves the ratio through the coil's k with each half retuned, so that the differential tank stays. That design sits at 2.06 at tt and 2.05 at ss_hot (dashed line). Below it the tail's noise rises quickly, and at a ratio of 1.86 the total is 5.7 dB worse at tt and 3.9 dB worse at ss_hot. Above it the total improves by up to 3.2 dB at tt, but the ratio rows and the ratio's spread over corners and temperature keep the design where it is. The note "Phase noise against the common-mode ratio" gives the points.

## Layout

The oscillator core `vco_core` is the one drawn block. `layout/vco_core.tcl` places the kit's device generators at positions typed into the script and wires them in Magic: the cross-coupled pair as a cross quad of four 40-finger halves at the top, the fixed capacitors beside it, the 4-bit bank below with each bit's units in columns over their own switches and bias resistors, the TN half a mirror image of the TP half, the varactor sections, the bias string and the isolation resistor in the rows below, and the six well filters (folded res_xhigh_po resistors under a row of pass gates) at the bottom. TP and TN reach pins on the top edge, where the coil, which stays a pi model outside the cell, connects. The cell is 88.9 by 395.1 um (35,124 um2, signoff's figure `vco_core.area_um2` from `signoff run signoff/vco_core.toml --only drc,lvs,pex` on the drawn well filters, note "Well filters in the core layout"); before the well filters it was 88.9 by 326.6 um.

Magic's capacitance-only extraction gives 2468 fF of wiring capacitance in all (`vco_core.wiring_fF`, extracted, in the sign-off run of b511039 named above). Of the core as redrawn for the flat varactor, each tank node carries 129 fF to VSS, 60 fF to the other tank node and 47 fF to the bank's plate nets, and the varactor plate nets behind the coupling MIMs add 218 to 242 fF a side to their gates, wells and VSS (comparison deck of the note on the extracted capacitance, tt); the core before that redraw carried 219 fF a tank node. That moved the bands about 10% down against the schematic, so the fixed capacitors shrank from 14.63 to 9.5 um a side and the drawing was reworked to cut the coupling (notes "Bands of the extracted core" and "Tank wiring capacitance"). `signoff/vco_core.toml` checks the core alone: Magic's full DRC rules and the kit's KLayout deck, LVS against `ip/vco_core.sp`, the extraction, the row `core_cm_ratio` (bench `core`, the core and the coil alone) and a layout fault. Every bench of `signoff/midrune.toml` that holds the core simulates its extracted netlist with the fingers joined. The estimated wire loads in `pll_top.sp` are the runs from the core to the divider and the buffer, which stay until those blocks are drawn.

`doc/layout_vco_core.png` shows the cell (`make layout-plot`).

## Plots

`tuning_tt.png` (every code at ten VCTRL points from 0.4 to 1.3 V, `make tuning`, osc bench, extracted core with the tracking DAC at mid-code, sources of commit ffa956e), `lock_tt.png` (phase error and VCTRL of the settling run, loop bench, sign-off run named above) `phase_noise_ss_hot.png` (model, sign-off run named above) and `tracking_ss_hot.png` (model, VCTRL's tap and TRK against temperature for the calibration whose TRK travels furthest, at ss_hot, where TRK travels furthest, from the model bench's folder of the sign-off run named above with `python3 doc/plots.py --only tracking --model FOLDER`) are generated by `doc/plots.py`. `make plots` writes them again from the last sign-off run and tuning sweep. `layout_vco_core.png` is drawn from the layout by `doc/layout_plot.py` (`make layout-plot`).
