# Midrune

Midrune is a 4.0 GHz integer-N LC charge-pump PLL on SKY130 that clocks the PHY of a wide stacked-memory interface. It multiplies a 125 MHz reference by 32. Its oscillator is an NMOS cross-coupled pair on a centre-tapped coil whose common-mode resonance sits at twice the oscillation frequency, so second-harmonic current cannot flow through the pair and its flicker noise is not upconverted. A 4-bit MIM bank and an AC-coupled pfet varactor tune it, and a second varactor, driven from the tracking DAC `trk_dac`, lets the logic follow the tank's temperature drift in lock. Every analog block is a hand-written SPICE subcircuit on the PDK's devices, and the loop is closed in ngspice.

## Block diagram

```
REF 125 MHz ──> pfd ──UP/DN──> cp ──> lpf ──VCTRL──> vco_core + vco_source + coil ──> outbuf ──> OUTP/OUTN (spine)
                 ^                     ^   │                      │ 4 GHz
                 │ DIV 125 MHz         │   └──> dac (string, tap switch, comparator) ──CMP──> logic
                 │                     │                          v
               div8 <── cml2cmos <── cml_div2_2g <── cml_div2_4g <┘
logic ──TRK[6:0], TRK_BYPASS──> trk_dac (string, tap tree, slow RC) ──VTRK──> vco_core (tracking varactor)
bias: a pnp reference feeds vco_source; a beta multiplier feeds both CML dividers, cml2cmos, cp, the dac comparator and outbuf
```

In lock the logic's drift tracker keeps VCTRL between DAC taps 7 and 8 as the temperature changes. When the tracked DAC code has stayed on one side of that pair for TRKCFG lock windows (128 windows of 64 REF cycles after reset), it moves TRK by one code, and trk_dac's slow RC turns the step into a frequency ramp that the loop follows. The datasheet gives the registers and the timing.

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a block, and `pll_top.sp` connecting them with estimated wire loads |
| `layout/` | the Magic script that draws `vco_core`, and the step that joins the fingers of its extracted netlist |
| `rtl/` | the control logic `midrune_ctrl` in SystemVerilog, and the wrapper that cosimulates it in ngspice |
| `tb/` | the logic's self-checking testbench and its reset test, with the band table generated from the model |
| `flow/` | the logic through the kit's stock OpenROAD flow (sky130hd): its configuration, SDC, the per-corner timing script and the `flow` bench |
| `model/` | the phase-domain loop model: loop algebra, noise by source, relock, cold start and temperature |
| `models/` | the coil model, the spine load and the behavioural stand-ins of the two-run scheme |
| `benches/` | ngspice decks and the Python command benches |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `tests/` | pytest known-answer tests of every measurement the benches make |
| `doc/` | datasheet, design review table, design notes and plots |

## Results

The figures below come from the sign-off step of a run of `.ci/run` on commit ed4a523 on a clean clone with an empty HOME (2026-12-25, on 8 cores), but for the osc bench at ff_cold, which passed the 20-minute time-out then set for it and whose figures come from the run of 3808cc3 the same day, on the same decks and files. The two runs differ only in the relock rows at ss_hot, which take the wake runs of the redrawn core since ed4a523 (note "Oscillator frequency after a wake"). The run signed off the oscillator core's own configuration with SIGNOFF PASS: its row `core_cm_ratio`, over tracking codes 0, 64 and 127, gave 2.160, 2.143 and 2.175 at tt, ss_hot and ff_cold, and its two faults were caught by LVS. The whole PLL's sign-off step gave 29 of its 30 rows (the stretch rows gate nothing). The one that failed is pending: `cm_ratio_high_temperature`, which the tank bench misses at -40 C at tt and ss_hot. The whole run of 3808cc3 took 3831 s of wall time and 402.7 core-minutes, with exit 0, over the budget of 60 minutes and about 240 core-minutes (note "Sign-off run time", `ci_time` in `signoff/pending`). The lock check, which compares the project's copies with the locked originals beside the clone, passed. Every bench that holds the oscillator core simulates its extracted netlist (Magic's capacitance-only extraction of `layout/vco_core.tcl`, fingers joined). The other analog blocks are still schematics with estimated wire loads, and the flow rows come from the routed logic. Rows of bench `model` are the phase-domain model, whose parameters the same bench measures on the transistor blocks at that corner. The loop rows come from the two-run scheme: `lock_error_ps` and `model_error_pct` from the settling run (oscillator and dividers as a stand-in fitted to the settled oscillator fixture with the extracted core, the logic cosimulated), `power_mw` from the ten-cycle check run of the whole transistor deck, started from the settled oscillator's slow nets with trk_dac as its static stand-in and trk_dac's supply current added. A spur row gives the worst of its ten mismatch samples at tt, and a row run at -40 and 125 C gives the worse end. The ratio rows read each resonance as the datasheet's Performance section describes, where the tank's susceptance crosses zero. A dash marks a row that is not judged at that corner. Rows not met stand in `signoff/pending`.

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

The ten spur samples give -101.2 to -110.6 dBc and static offsets of -11.4 to +9.5 ps. The logic bench ran 59 cases with no failure and no unknown output after reset. The calibrated bandwidth rows take every pump code that the gain counts can reach at the corner (count differences 25 to 27, 28 to 30 and 19 to 21, one code each), and a part whose difference lies next to a threshold would span 2.02 to 3.24, 1.79 to 2.92 and 1.86 to 3.39 MHz over the chosen code and both neighbours (`bw_adjacent_*`, listed as `gain_count_quantisation`). The relock rows take the oscillator's measured move after a wake, -0.06, -0.32 and +0.01 MHz at the pump's release with TRK_BYPASS closed through the wake, and equal the relock on a steady tank. div8's first DIV edge lies -649, -487 and -643 ps from REF at the worst of the model bench's eight release moments. The temperature rows are taken once the tracker has first brought VCTRL between taps 7 and 8, within 1.12, 1.33 and 1.39 ms of the calibration. The calibration itself can leave VCTRL at taps 4 to 12, 3 to 13 and 2 to 14, inside the lock rule's 1 to 14 (`temp_tap_cal_min`, `temp_tap_cal_max`). TRK travels over 8 to 104, 0 to 127 and 0 to 105 in the sweep, and reaches an end at ss_hot and ff_cold, where the tracking range is short of its budget (`trk_margin` 0.757, 0.678 and 0.817, osc bench). The tank drifts -146 and -209 kHz/K, -292 and -245 kHz/K and -74 and -204 kHz/K over the cold and hot segments of the range, 29.4, 44.1 and 23.2 MHz in all.

Other figures of the same run, at tt, ss_hot and ff_cold in that order: the settled oscillator fixture put 4.000 GHz at codes 10, 13, 8 and the loop deck's free runs at 1.033, 0.827, 0.731 V, with oscillator gains of 100, 109, 61 MHz/V and free-run errors of +0.01, +0.10, -0.005 MHz; the loop deck ran 1.13, 0.10 and 2.27 MHz above the fixture's quadratic at its first free run (`deck_offset_mhz`). The logic's gain calibration chose pump codes 3, 2, 5 from count differences of 25, 28, 19. The settling run settled with static offsets of -8.0, -8.4, +9.9 ps (note "Static offset of the settling run"), and the logic raised LOCK 2.56 us after the PFD's release at every corner and held its tracked DAC code at 10, 7, 5, with LOL 0 and TRK at 64 with its bypass open at the end. The ten-cycle transistor check run, started from the settled slow nets (note on the settling of the free-running oscillator), counted 32 tank cycles in every DIV period and raised VCTRL by 30.5, 24.0, 37.1 mV from a 100 ps REF lead, and the model followed it within 4.04, 2.74, 2.07 percent of its first error (27.2, 55.7, 2.9 in the run of b511039, which started unsettled). The check run draws 27.5, 22.9 and 34.5 mW, trk_dac's 4.6, 3.6 and 5.8 uW included.

Outside CI, the whole loop was also run on transistors alone at tt for 0.8 us from a 400 ps step (`make loop-step-none`, schematic). It locked with 28.7 ps over the last 20 cycles and a settled offset of -27.0 ps, in 2113 s of CPU time. The note "Closing the loop one block group at a time" in `doc/notes/` records this and the runs with one group of blocks as a stand-in.

The oscillator core's figures are from its extracted netlist, and the other analog blocks' from their transistor netlists with estimated wire loads. The table is written by `doc/results_table.py` from the run's folder. The loop figures come from the two-run scheme described in the note "Loop run time and the two-run scheme": `lock_error_ps` is from the settling run, in which a stand-in fitted to the settled oscillator fixture at the same corner replaces the oscillator and dividers, and `power_mw` is from the ten-cycle check run of the whole transistor deck. Rows not met are listed in `signoff/pending`, which CI prints. signoff labels these rows "met on the schematic", because blocks other than the core are not drawn yet.

## Layout

The oscillator core `vco_core` is the one drawn block. `layout/vco_core.tcl` places the kit's device generators at positions typed into the script and wires them in Magic: the cross-coupled pair as a cross quad of four 40-finger halves at the top, the fixed capacitors beside it, the 4-bit bank below with each bit's units in columns over their own switches and bias resistors, the TN half a mirror image of the TP half, the varactor sections, the bias string and the isolation resistor in the rows below, and the six well filters (folded res_xhigh_po resistors under a row of pass gates) at the bottom. TP and TN reach pins on the top edge, where the coil, which stays a pi model outside the cell, connects. The cell is 88.9 by 395.1 um (35,124 um2, signoff's figure `vco_core.area_um2` from `signoff run signoff/vco_core.toml --only drc,lvs,pex` on the drawn well filters, note "Well filters in the core layout"); before the well filters it was 88.9 by 326.6 um.

Magic's capacitance-only extraction gives 2468 fF of wiring capacitance in all (`vco_core.wiring_fF`, extracted, in the sign-off run of b511039 named above). Of the core as redrawn for the flat varactor, each tank node carries 129 fF to VSS, 60 fF to the other tank node and 47 fF to the bank's plate nets, and the varactor plate nets behind the coupling MIMs add 218 to 242 fF a side to their gates, wells and VSS (comparison deck of the note on the extracted capacitance, tt); the core before that redraw carried 219 fF a tank node. That moved the bands about 10% down against the schematic, so the fixed capacitors shrank from 14.63 to 9.5 um a side and the drawing was reworked to cut the coupling (notes "Bands of the extracted core" and "Tank wiring capacitance"). `signoff/vco_core.toml` checks the core alone: Magic's full DRC rules and the kit's KLayout deck, LVS against `ip/vco_core.sp`, the extraction, the row `core_cm_ratio` (bench `core`, the core and the coil alone) and a layout fault. Every bench of `signoff/midrune.toml` that holds the core simulates its extracted netlist with the fingers joined. The estimated wire loads in `pll_top.sp` are the runs from the core to the divider and the buffer, which stay until those blocks are drawn.

`doc/layout_vco_core.png` shows the cell (`make layout-plot`).

## Tools

The project needs ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Python 3.11, GNU make, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys, Magic, Netgen, KLayout (and the klayout module of `$PYTHON_EXE` for the layout picture), and the `signoff` command installed on this machine. `make cosim` builds the logic's cosimulation library for the loop bench with `ngspice vlnggen`. `make layout` draws the oscillator core from `layout/vco_core.tcl` into build/layout/vco_core.gds, and `make extract` extracts it with `signoff extract` and joins its transistors' fingers (note "Fingers of the extracted core"). All three must run before `signoff run`. `signoff` judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

## Running it

On a fresh machine, the sign-off run is:

```
python3 -m pip install -r requirements.txt && make cosim layout extract && signoff run signoff/vco_core.toml && signoff run signoff/midrune.toml
```

and the tests are:

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` does both, signing off the core's own configuration before the whole PLL, then prints `signoff/pending` and, as its last line, its wall time and the CPU time (user plus system) of every process that it ran. One bench at one corner, while designing, is `make sim BENCH=osc CORNER=ss_hot`.

Two tables that the benches read are generated from development runs outside CI and committed with their generators. `model/bands.py` (the band table that starts the model bench's oscillator-noise estimate and the loop bench's search, and feeds `tb/bands.svh` through `tb/gen_bands.py`) comes from the osc bench's logs of a sign-off run (`python3 model/bands_from_osc.py RUN/build/signoff/midrune/spec "..."`). `model/wake.py` (the oscillator's frequency offset and slope after a wake, which the relock rows take) comes from the wake runs with trk_dac's bypass closed (`OSC_SWEEP=wake WAKE_VTRK=bypass WAKE_LENGTH_US=1.2` on `benches/osc.py`, run with a sign-off run's corner files outside `signoff sim`, whose time limit they pass: about 4000 s of CPU a corner), then `python3 model/wake_from_runs.py RUN self "..."` (note "Oscillator frequency after a wake"). `make wake-trajectory` runs the same deck under `signoff sim` with VTRK behind the fixture's filter. `make -j8 ratio-sweep` runs the tank and pn benches at tt and ss_hot with the coil's k moved from 0.31 to 0.54 and draws `doc/ratio_phase_noise.png` (about 4000 s of CPU, note "Phase noise against the common-mode ratio"). `make loop-free-long CORNER=ss_hot` runs the whole transistor deck free for 1 us from the loop bench's preset (about an hour of CPU, note "Settling of the free-running oscillator").

Every command bench prints its own CPU time as the figure `cpu_s` (its process and every simulation it ran), and its log gives the CPU time of each ngspice run on a line that starts with `cpu:`. Each ngspice run waits for one of as many machine-wide slots as the machine has cores (lock files in the temporary folder), because signoff runs several benches at once and more simulations than cores cost CPU time; `BENCH_SLOTS` sets another count. Where `MIDRUNE_SHARE` names a folder, as `.ci/run` sets it for the whole run, a deck that a bench or an earlier check of the same run already simulated is not simulated again: its log and the files it wrote are copied, and its `cpu:` line says where it ran (`benches/share.py`, which says what the key holds). The note "Sign-off run time" in `doc/notes/` says where the CPU time of a whole run goes.
