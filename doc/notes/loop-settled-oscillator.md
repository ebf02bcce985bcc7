# Settling of the free-running oscillator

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
