# Settling of the free-running oscillator

The first part of this note measures the drift of the loop deck started from its operating point (commit 0dfdf85). The section "Settled start" below describes how the loop bench now starts the oscillator settled, with the runs that show it.

The varactors of vco_core reach the tank through MIM coupling capacitors. Each coupling node of the main varactor (vmp1 to vmp5 and vmn1 to vmn5) is biased through 33 kohm from a well node (vwell1 to vwell10) that a 4 uA follower holds on xcwell. The tracking varactor shares those wells. Its grounded part has its gates on VTRK, which trk_dac holds through its filter resistor onto its MIM, and its floating part reaches VTRK through 50 kohm (vtf). The operating point that a transient starts from has no swing on the tank, so once the tank oscillates these nodes move, and the free-running frequency moves with them. The loop bench's free runs, which set the bank code and VCTRL and fit the settling run's stand-in, read only the first three DIV periods after div8 is released, about 21 to 45 ns into the run.

## Long free run

You run the loop bench with `LOOP_FREE_US` set to a length in microseconds, or use `make loop-free-long`, which runs ss_hot and tt:

    LOOP_FREE_US=1.04 LOOP_JOBS=1 signoff sim signoff/midrune.toml loop --corner ss_hot --out build/dev/settle/ss_hot

The bench makes its own bank search and Newton free runs, and then one free run of the whole transistor deck at the preset they find. The pump is high-impedance and the PFD held, trk_dac is on transistors with TRK at 64 and BYPASS low, the step is the free runs' 5 ps, and div8 is released at 20 ns. The block runs, the settling run and the check run are skipped, no figure that a row judges is printed, and the log says that a development variant was run. `signoff sim` therefore reports the loop rows as not measured and exits 1. The bench itself exits 0 unless a run fails.

The bench prints the frequency of every DIV period against the mean over the first three, which is the window that the free runs read. It then prints the offset and the mean of each slow node over the three DIV periods centred nearest 100, 200, 400, 700 and 1000 ns, and a single-exponential fit of each from 100 ns on. Times count from the start of the transient, where the tank starts from its initial condition with VCO_EN already high. The trajectory is written to `free_long_trajectory.csv` in the run folder, one row a DIV period with the frequency, the offset, the tank's swing and the mean of every node.

| Corner | Run folder | Bank code | Preset VCTRL | Gain | Preset window | CPU, long run | CPU, bench |
|---|---|---|---|---|---|---|---|
| ss_hot | build/dev/settle/ss_hot | 12 | 0.9863 V | 117.2 MHz/V | 3.999844 GHz | 3154 s | 3591 s |
| tt | build/dev/settle/tt | 10 | 0.9953 V | 97.9 MHz/V | 3.999935 GHz | 3278 s | 3878 s |

Each long run simulated 1040 ns at 3.0 to 3.2 s of CPU a ns, beside the other corner's run and two unrelated ngspice processes on eight cores. A 60 ns slice at each corner was run first to time it (build/dev/settle/slice-ss_hot and slice-tt, 168 and 219 s of CPU for the slice, 585 and 771 s for the bench). The bank codes, the pump codes (2 at ss_hot, 3 at tt) and the preset VCTRL equal those of the clean-clone CI run of commit 5fc929b, whose netlists are the same. In the preset window the whole deck runs 46 kHz (ss_hot) and 20 kHz (tt) below the preset's last free run, which has trk_behav in place of trk_dac.

Every figure in this note comes from these runs, on the netlists of commit 0dfdf85. vco_core is its extracted layout with the fingers joined, and every other block is its schematic.

## Frequency against time

| Time | Offset at ss_hot | Offset at tt |
|---|---|---|
| 100 ns | -4.68 MHz | -2.47 MHz |
| 200 ns | -6.68 MHz | -3.47 MHz |
| 400 ns | -7.50 MHz | -4.42 MHz |
| 700 ns | -8.17 MHz | -5.68 MHz |
| 1000 ns | -8.82 MHz | -6.95 MHz |
| Slope from 700 to 1000 ns | -2.2 MHz/us | -4.2 MHz/us |

The frequency is still falling at 1 us at both corners. The preset window itself lies on the steepest part. Its three DIV periods read +1.33, -0.14 and -1.19 MHz from their mean at ss_hot, and +0.79, -0.13 and -0.66 MHz at tt. The tank's swing falls by 0.3% over the run (0.8844 to 0.8816 V at ss_hot, 1.2183 to 1.2156 V at tt).

## Which node carries it

Two groups of nodes move, one after the other. The table gives the change from the preset window to 1000 ns and the time constant of the fit from 100 ns.

| Node | Change at ss_hot | Time constant | Change at tt | Time constant |
|---|---|---|---|---|
| Well nodes (vwell1 to vwell10) | +10.1 to +23.4 mV | 25 to 62 ns | +3.0 to +11.1 mV | 18 to 49 ns |
| Coupling nodes (vmp1 to vmn5) | +13.2 to +34.7 mV | 28 to 66 ns | +3.3 to +16.8 mV | 20 to 51 ns |
| VTRK | -8.9 mV | not settled in 1 us | -31.6 mV | not settled in 1 us |
| vtf | -11.2 mV | not settled in 1 us | -33.4 mV | not settled in 1 us |
| Varactor gate (vgate) | -2.8 mV | 94 ns | -5.4 mV | 351 ns |
| VCTRL | -1.5 mV | 106 ns | -4.4 mV | 455 ns |
| Tail gate line (gate, middle of vco_source) | under 1 mV | - | under 1 mV | - |
| Centre tap | under 1 mV | - | under 1 mV | - |
| IBP_VCO | under 0.1 mV | - | under 0.1 mV | - |

The wells and coupling nodes carry the first 400 ns. They rise with time constants of 20 to 66 ns, and no well moves by more than 0.06 mV after 400 ns at either corner. A rise of the varactor bodies acts as a fall of their gates, for the main and the tracking varactor alike. The mean coupling node rises by 21.7 mV (ss_hot) and 9.0 mV (tt) up to 400 ns. Taken as a uniform shift through the sum of both varactors' gains (the preset's gain and the VTRK ratio below), that estimate gives -5.6 and -1.9 MHz. With VTRK and vgate at their own gains, the estimate reaches -5.8 MHz of the -7.5 MHz measured at ss_hot, and -3.6 of -4.4 MHz at tt.

VTRK carries the rest. After 400 ns it falls almost linearly, by 15.3 mV/us at ss_hot and 35.2 mV/us at tt, with no sign of slowing. Between 400 and 1000 ns the frequency falls 1.31 MHz at ss_hot and 2.53 MHz at tt. With vgate's share removed, that is 139 and 117 MHz/V of VTRK. The tracking varactor is about as wide as the main one (106 against 100 um a side), so a gain of that size is expected. trk_dac's filter resistor (19.3 Mohm at the nominal corner) restores VTRK only over tens of microseconds, so a 1 us run cannot show its settled value or its time constant.

The fall of VTRK comes from the core's side and not from trk_dac's switches. The tt deck was run again for 300 ns with trk_behav in place of trk_dac (build/dev/settle/tt-standin, ngspice on the long run's own deck with the free runs' netlist, 341 s of CPU). VTRK read 0.90713, 0.90685 and 0.90342 V in the preset window and at 100 and 200 ns, against 0.90698, 0.90678 and 0.90354 V with trk_dac, and the offsets at 100 and 200 ns were -2.48 and -3.50 MHz against -2.47 and -3.47 MHz. The deck that sets the preset therefore drifts in the same way. What draws the current out of VTRK has not been isolated.

The tail's gate line, the centre tap and IBP_VCO move by less than 1 mV and carry none of the drift. VCTRL, left floating by the high-impedance pump, droops by 1.5 mV at ss_hot and 4.4 mV at tt, which is -0.17 and -0.43 MHz at the preset's gain.

## The fall of VTRK and the solver's tolerance

These long runs used the loop bench's default Newton tolerance (reltol 1e-3). The wake runs of the osc bench's deck (note "Oscillator frequency after a wake") found that at that tolerance the residual left at each step drains VTRK, a node held only by capacitance and 20 Mohm, by 11 to 33 mV/us, and that with reltol 1e-5 and trtol 700 VTRK instead rises by 1.3 to 1.5 mV/us, as its filter gives. The VTRK fall of 15.3 and 35.2 mV/us after 400 ns in the runs above is of the same size, so it is most likely the same integration error and not a current in the circuit. The first 400 ns, which the wells and coupling nodes carry, stand. The long runs have not been repeated at the tighter tolerance.

## What this means for the loop bench

Nothing in the preset, the stand-in fit or the check run was changed.

- The preset. The bank code and VCTRL give 4.000 GHz only in the window that the free runs read. After 1 us the same settings run 8.8 MHz low at ss_hot and 7.0 MHz low at tt, which the loop must take up with about 75 and 71 mV more VCTRL, and VTRK is still moving. The preset's 2 MHz check is judged in that window only, so it does not bound the error of a settled oscillator.
- The stand-in fit. The three free runs of the quadratic are read at the same moment after the start, so the curve carries the early frequency. The settling run's stand-in keeps that curve for the whole run, so neither the settling run nor its comparison with the model sees a free-running frequency that falls 5 to 9 MHz over the first microsecond. Whether the gain changes as well was not measured.
- The check run. Its REF edges start at the preset window's last DIV edge, about 45 ns into the run, and its ten cycles end near 121 ns. Over the DIV periods from 45 to 125 ns the free frequency falls from -1.98 to -5.23 MHz at ss_hot and from -1.07 to -2.73 MHz at tt, while the model takes the free run's frequency error as constant. A preroll of about 400 ns with the pump high-impedance would let the wells settle, but at 1 us VTRK still moves the frequency by 2.2 and 4.2 MHz/us. Neither a preroll of practical length nor slow nodes set from the end of a 1 us run gives a settled oscillator until the fall of VTRK is understood.

## Not run

- ff_cold, and any run longer than 1.04 us.
- A wake from standby. These runs start from the operating point with VCO_EN high, not from VCO_EN rising.
- A run at a shorter step or another integration method, which would show whether the ramp of VTRK is an integration error rather than a physical current.
- Runs at another VCTRL or TRK code, so the change of the tuning gain with time is unknown.
- A trk_behav run longer than 300 ns, or at ss_hot.
- Any sign-off run. The loop bench's sign-off runs and figures are unchanged.

## Settled start

The loop bench's free runs and its check run now start from a settled oscillator. Every figure in this section is from development runs on the sources of this change (extracted core, every other block its schematic), driven from the netlists of the clean-clone CI run of commit b511039; the run folders are under build/dev/settled.

### What the bench does

1. The search runs the oscillator fixture of the tank and osc benches (core, source, coil, bias, divider chain, buffer and spine load; VCTRL from a source behind the filter's last 8 kohm; VTRK through the tracking DAC's 2 kohm bypass) from its start-up kick, with VCTRL held for 300 ns at DAC tap 3, then 200 ns at 0.85 V, then 200 ns at tap 12. The three settled frequencies, each over the last 96 tank cycles of its plateau, replace the three whole-deck free runs of the bank search and the gain calibration: they give the bank code, the logic's two gain counts, the pump code and the quadratic of the stand-in.
2. A second fixture run from the kick holds VCTRL at the quadratic's 4 GHz point for 450 ns. Its last 96 cycles give the mean of every slow net (88 at the extracted core: the core's wells, string taps, varactor and plate coupling nodes, bank gates, the varactor gate and the tracking varactor's floating gate, the source's gate line, the centre tap, and every internal net of the two CML dividers and their outputs), each coupled net's share of its tank node's swing, and the coil's DC and peak differential current.
3. The loop deck cannot set the coil's current, so TP starts R x I_peak above its mean and TN as far below, which puts the settled swing's energy into the coil at the operating point; each net coupled to one side starts its share of that offset from its mean. Started that way the fixture still moved by +1.2 to +1.9 MHz in its first 20 ns, because each net on the varactors' nonlinear capacitance jumps by up to 20 mV when the swing starts (its mean charge is not the charge at its mean voltage). Two 8 ns runs of the fixture from the start read each jump over 3 to 8 ns, and the start is moved against it.
4. The Newton free runs and the check run take those nets as initial conditions. The check run starts as the last free run does, so it has trk_behav in place of trk_dac, as the free runs always had; the tracking DAC's static supply current (2.53 uA at code 64, tt, from its own operating point) is added to `power_mw`. Both close the DAC's bypass, because at the default tolerance the solver's residual drains the filtered VTRK by 11 to 33 mV/us (note "Oscillator frequency after a wake"). div8 is released at 10 ns instead of 20, a free run ends five DIV periods after it, and the check run's REF follows the second DIV edge instead of the fourth.

### Runs that show it

Fixture started from the means of a 500 ns run at 0.85 V (build/dev/settled/const_ss_hot_500 and const_tt_500), frequency against the settled value by 10 ns window:

| Start | 10-20 ns | 20-30 ns | 30-40 ns | 50-60 ns | 90-100 ns |
|---|---|---|---|---|---|
| ss_hot, settled means, tank offset | +1.17 | +0.80 | +0.61 | +0.40 | +0.19 |
| ss_hot, jumps corrected once | +0.24 | +0.12 | +0.07 | +0.04 | +0.01 |
| tt, from the operating point with the kick only (build/dev/settled/restart_tt/plain) | +18.95 | +16.85 | +14.25 | +9.64 | +4.13 |
| tt, settled means, tank offset | +1.85 | +1.24 | +0.91 | +0.53 | +0.20 |
| tt, jumps corrected once | +0.45 | +0.25 | +0.17 | +0.09 | +0.04 |

The bench corrects three times (twice in the development runs below). The whole loop deck, started that way at ss_hot's preset (code 13, 0.8274 V) and run free for 300 ns with the pump high-impedance (`LOOP_FREE_US=0.3`, build/dev/settled/free_ss_hot, 398 s of CPU at 1.33 s a ns), moved by +0.06, -0.02 and -0.04 MHz over the three DIV periods of the preset window (18 to 42 ns) against their mean, -0.11 MHz by 100 ns and -0.15 MHz by 300 ns. Before, the same deck started from its operating point fell by 4.7 MHz by 100 ns and 7.5 MHz by 400 ns (first part of this note). Over the 300 ns no well or coupling node moved by more than 0.11 mV; VCTRL, floating on the filter, drooped by 0.8 mV and the varactor gate with it by 0.9 mV, which is about -0.1 MHz at the preset's gain.

The loop bench at tt (build/dev/settled/loop_tt, `signoff sim ... loop --corner tt`): the plateaus gave 3.95866, 3.98137 and 4.00772 GHz at 0.58, 0.85 and 1.12 V, counts 2026 and 2051 and pump code 3; the 450 ns run at 1.0446 V gave 4.00047 GHz, moving by 0.006 MHz over its last 24 ns; the first loop-deck free run there gave 4.00117 GHz, and the second, at 1.0336 V, 4.00003 GHz. The check run followed the model within 4.69 percent of its first error (27.19 in the clean-clone run of b511039, 32.7 in that of 5fc929b), the settling run within 6.11 percent (4.19), and `lock_error_ps` was 8.18 (8.64). The check run took 161 s of CPU (366 s), and the loop bench 1206 s (1479 s).

### What it moved

- The settled oscillator runs lower than the early window read: at 0.85 V, 3.98137 against the whole deck's 3.98521 GHz at tt, and at ss_hot the search now moves from the band table's code 12 (3.97781 GHz at 0.85 V) to code 13 (4.00246 GHz), at a preset of 0.827 V instead of 0.995 V.
- The osc bench reads its band edges 6 to 16 ns after the kick, and its band table feeds the logic's search table and the model bench. The same fixture run for 450 ns (build/dev/settled/edges_*) settles below those readings: code 15 at 1.3 V by 17.2, 22.4 and 6.1 MHz at tt, ss_hot and ff_cold (4.15532, 4.11424, 4.18845 GHz), and code 0 at 0.4 V by 14.3, 13.4 and 5.6 MHz. Row band_high at ss_hot is still met settled (4.1142 against at least 4.10, 14 MHz of room instead of 37), and band_low gains room. This stands in `signoff/pending` as `osc_settled_bands`, because the osc bench's own figures and the band table are not yet from a settled oscillator.

### Not run

- The long free run at tt and ff_cold, and any long run of the check run's deck with trk_dac instead of trk_behav.
- A loop bench run at ss_hot other than the long free run. At ff_cold (build/dev/settled/loop_ff_cold) the plateaus gave 3.99059, 4.00534 and 4.02924 GHz, pump code 5, the 450 ns run 3.99982 GHz at 0.7673 V, and the first loop-deck free run 4.00233 GHz there, 2.5 MHz above the fixture; the tracking varactor's floating gate still jumped by 14.2 mV after one correction. The check run followed the model within 2.39 percent (2.9 before) and the settling run within 5.10 percent, with `lock_error_ps` 9.97.
- A settled band table: 32 band runs of 450 ns would cost about 3600 s of CPU a corner.
