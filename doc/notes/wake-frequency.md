# Oscillator frequency after a wake

## The wake run

The wake run is a development variant of the osc bench (`OSC_SWEEP=wake` in `benches/osc.py`, measurement in `benches/wake.py`). It is not part of the sign-off configuration and prints no row. It first runs the osc bench's own band table at the corner (16 codes at both window ends and the tuning curve of the band that centres 4 GHz) and takes the lock band and VCTRL from `centred_code` and `tuning_point`, as the osc bench does. It then runs one transient of the osc bench's fixture at that point:

- the extracted core (build/layout/vco_core_merged.spice), the coil, vco_source, the bias block, the divider chain and outbuf into the spine load,
- EN of the bias, the source and the core held low, then rising at 10 ns over 100 ps (BYPASS of vco_source is tied to EN, as in the osc bench),
- VCTRL from an ideal source at the lock point behind 8 kohm and 0.4 pF, TRK at code 64 behind 20 Mohm and 2 pF,
- no start-up kick, because a kick before the tail conducts dies away and the deck's own asymmetry (the divider's state and the drawn core) starts the tank once it has gain,
- 2.2 us of transient at a 5 ps step with trap, reltol 1e-5 and trtol 700.

The frequency is read from the rising zero crossings of TP minus TN in 10 ns windows every 20 ns, from the first window whose swing reaches half of its swing at 2 us. Each slow node is averaged over the whole cycles between the first and last crossing of each window, so the swing's ripple cancels. Every offset below is relative to the frequency of the window at 2 us after the enable. The trajectory of every window, with every node, is written to `wake_trajectory.csv` in the run folder.

With `WAKE_VTRK=held` the same run ties VTRK to its tap through 1 kohm in place of 20 Mohm. That run separates what VTRK carries from what the wells carry.

### Tolerance

Keep reltol at 1e-5 for any run that lasts microseconds with VTRK behind its filter. At the default reltol of 1e-3 the residual left at each step drains VTRK, a node held only by capacitance and 20 Mohm, at 11 to 33 mV/us, and the frequency then falls steadily by 1.4 to 3.2 MHz/us. With reltol at 1e-5 VTRK instead rises by 1.3 to 1.5 mV/us, which is what its filter gives, and trtol at 700 keeps the same truncation limit, so the step stays at exactly 5 ps and the trap error stays that of the osc bench. The table compares the two settings on the wake run, fitted from 400 ns to 2 us after the enable. The default column comes from an earlier state of this bench at the default tolerance (run folders build/dev/wake/default_tolerance/CORNER, 716 to 810 s of CPU for the transient).

| Corner | Default reltol, frequency | Default reltol, VTRK | reltol 1e-5, frequency | reltol 1e-5, VTRK |
|---|---|---|---|---|
| tt | -3.23 MHz/us | -33.2 mV/us | +0.16 MHz/us | +1.53 mV/us |
| ss_hot | -1.39 MHz/us | -11.5 mV/us | +0.20 MHz/us | +1.43 mV/us |
| ff_cold | -2.30 MHz/us | -31.3 mV/us | +0.10 MHz/us | +1.28 mV/us |

Three development decks at tt made by the bench's own deck function, cut to 0.8 us, show that the drain comes from the Newton tolerance and not from the step. At the default tolerance and a 2.5 ps step VTRK still falls by 12.5 mV/us (build/dev/wake/check_step_tt, 461 s of CPU). With reltol 1e-5 alone it holds (check_reltol_tt, 847 s), but the step falls to 2.2 ps on average. With reltol 1e-5 and trtol 700 it holds at 5 ps (check_newton_tt, 348 s). Other long benches that leave VTRK behind its filter at the default tolerance can carry the same drain.

## Running it

The runs take about 16 minutes each on one core. Keep to two at once.

```
make -j2 wake-trajectory
make -j2 wake-trajectory WAKE_VTRK=held WAKE_RUN=build/dev/wake/held
```

Each corner runs `signoff sim signoff/midrune.toml osc --corner CORNER -j 1 --out build/dev/wake/CORNER` with `OSC_SWEEP=wake`. The bench ends with exit status 4 as every development variant of the osc bench does, so signoff reports the osc bench as failed. Read the lines that begin with `wake` in `spec/osc/CORNER/command.log` and the CSV beside it. A run that stops, a record that ends early, a window after the start without a clean frequency or a core that draws current before the enable ends the bench with exit status 1 and no CSV.

## Results

Every figure in this section comes from the wake runs of the sources of commit 0dfdf85 with this bench, on the extracted vco_core and the schematics of the other cells, run folders build/dev/wake/CORNER and build/dev/wake/held/CORNER.

| Corner | Lock band | VCTRL | Kv | Frequency at 2 us | Frequency at 2 us, VTRK held | CPU of the transient | CPU of the bench |
|---|---|---|---|---|---|---|---|
| tt | 10 | 0.8553 V | 100.97 MHz/V | 3.972849 GHz | 3.982298 GHz | 734 s (held 636 s) | 967 s (held 886 s) |
| ss_hot | 12 | 0.8511 V | 116.68 MHz/V | 3.964958 GHz | 3.978371 GHz | 726 s (held 633 s) | 950 s (held 882 s) |
| ff_cold | 8 | 0.6514 V | 62.27 MHz/V | 3.986226 GHz | 3.993042 GHz | 653 s (held 653 s) | 928 s (held 923 s) |

### Trajectory

Times are after the enable. The pump is released 388 ns after STANDBY falls. These runs took it as 372 ns after the enable, from a 16 ns synchroniser; the logic raises the enables on the fourth REF edge (32 ns), so the release is 356 ns after the enable, and the bench now uses that.

| Offset from 2 us | tt | ss_hot | ff_cold |
|---|---|---|---|
| 100 ns | -3.780 MHz | -27.846 MHz | -2.038 MHz |
| 200 ns | -1.859 MHz | -2.529 MHz | -0.585 MHz |
| 372 ns, pump release | -0.303 MHz | -0.479 MHz | -0.162 MHz |
| 400 ns | -0.283 MHz | -0.405 MHz | -0.148 MHz |
| 800 ns | -0.192 MHz | -0.217 MHz | -0.117 MHz |
| 1200 ns | -0.131 MHz | -0.145 MHz | -0.076 MHz |
| 1600 ns | -0.066 MHz | -0.073 MHz | -0.039 MHz |
| Largest after 400 ns | -0.283 MHz at 400 ns | -0.405 MHz at 400 ns | -0.160 MHz at 420 ns |
| Movement from the pump release to 2.2 us | 0.321 MHz | 0.486 MHz | 0.194 MHz |
| Within 0.5 MHz from | 300 ns | 380 ns | 220 ns |

The swing reaches half its final value 60 to 80 ns after the enable, once the bias has started and the tail's gate has slewed. With VTRK held, the movement from the pump release to 2.2 us is 0.049, 0.226 and 0.012 MHz.

### Slow nodes

The table gives the change of each group of nodes to its value at 2 us, at 200 and 400 ns after the enable. From 800 ns on, every node but VTRK and vtf (which follows VTRK through 50 kohm) is within 0.01 mV of its value at 2 us. The estimate in the last row is the mean change of the five main varactor bodies times minus Kv.

| Node | tt, 200 ns | tt, 400 ns | ss_hot, 200 ns | ss_hot, 400 ns | ff_cold, 200 ns | ff_cold, 400 ns |
|---|---|---|---|---|---|---|
| Main wells vwell1 to vwell10, largest | +8.93 mV | +0.14 mV | +15.81 mV | +0.64 mV | +4.36 mV | +0.02 mV |
| Main varactor bodies vmp1 to vmp5, largest | +14.63 mV | +0.25 mV | +20.53 mV | +0.81 mV | +7.72 mV | +0.04 mV |
| Tracking well vwell9 | +7.08 mV | +0.08 mV | +10.59 mV | +0.36 mV | +2.91 mV | +0.01 mV |
| VTRK | -0.24 mV | -2.43 mV | +1.42 mV | -2.17 mV | -1.35 mV | -2.05 mV |
| Centre tap | -1.39 mV | -0.02 mV | -0.67 mV | +0.01 mV | -0.61 mV | -0.02 mV |
| Tail gate line | +0.78 mV | 0.00 mV | +2.92 mV | +0.01 mV | +0.15 mV | 0.00 mV |
| IBP_VCO | 0.00 uA | 0.00 uA | 0.00 uA | 0.00 uA | 0.00 uA | 0.00 uA |
| Body change times minus Kv | -0.80 MHz | -0.01 MHz | -1.37 MHz | -0.05 MHz | -0.21 MHz | 0.00 MHz |

The main varactor's wells and bodies carry the movement while the tank starts, together with the centre tap and the tail's gate. The wells stand up to 58, 115 and 39 mV (tt, ss_hot, ff_cold) above their final values at 100 ns, at most 4 to 16 mV at 200 ns and under 1 mV by 400 ns, so the 4 uA followers settle in about 300 ns. The reference current IBP_VCO has settled by 200 ns. After 400 ns the only node that still moves is VTRK, and the held runs show that the frequency then stays within 0.04 MHz at tt and ff_cold and 0.17 MHz at ss_hot.

### VTRK after a wake

VTRK does not return to its tap after a wake. While EN is low the wells sit at VDD. When EN rises the tracking varactor's wells (vwell3, vwell5 and vwell9) fall by 0.1 to 0.7 V and the tank starts, and both couple charge onto VTRK through the grounded tracking varactor. Behind the 20 Mohm filter VTRK then sits 81 to 100 mV below its tap and rises back with a time constant of 55 to 70 us.

| Corner | VTRK tap | VTRK at 2 us | Drop | Frequency at 2 us against VTRK held | At the pump release against VTRK held at 2 us |
|---|---|---|---|---|---|
| tt | 0.900 V | 0.8160 V | 84.0 mV | -9.45 MHz | -9.75 MHz |
| ss_hot | 0.855 V | 0.7547 V | 100.3 mV | -13.41 MHz | -13.89 MHz |
| ff_cold | 0.945 V | 0.8641 V | 80.9 mV | -6.82 MHz | -6.98 MHz |

The held runs themselves sit 17.70, 21.63 and 6.96 MHz (tt, ss_hot, ff_cold) below the 4 GHz that the band table's 16 ns free runs give at the same band and VCTRL. Those free runs start from the operating point without swing and read the frequency from 6 to 16 ns, so they do not give the settled oscillator's frequency. The wake runs do not show which nodes carry that gap.

## The mend: TRK_BYPASS closed through the wake

The logic now closes trk_dac's bypass from the enables (the fourth REF edge after STANDBY falls) to div8's release (the 48th), so that the string holds VTRK at its tap while the wells settle (note "TRK_BYPASS through the wake"). The wake bench runs this with `WAKE_VTRK=bypass`: trk_dac's schematic at code 64 in place of the fixture's resistor and capacitor, its bypass closed from the enable to 352 ns after it. With trk_dac's string, mux and filter in the deck, the run costs about 1.8 s of CPU a nanosecond, four times the fixture's, and a 2.2 us run passed the osc bench's 30-minute limit under `signoff sim` (build/dev/wake/bypass). The runs below therefore last 1.2 us (`WAKE_LENGTH_US=1.2`) and call the bench's own run function with the files of that `signoff sim` run, outside signoff (build/dev/wake/bypass_direct/CORNER, 2096 to 2211 s of CPU each). Each offset is taken against the same run's frequency at 1 us, because VTRK is back at its tap by 400 ns and trk_dac's own tap and loading differ slightly from the fixture's.

| Corner | Frequency at 1 us | VTRK at 1 us (tap) | VTRK against 1 us, at 100, 200, 400 ns | At the pump release | Movement after the release |
|---|---|---|---|---|---|
| tt | 3.982320 GHz | 0.8963 V (0.900 V) | -22.6, -6.0, +0.2 mV | -0.057 MHz | 0.061 MHz |
| ss_hot | 3.977016 GHz | 0.8461 V (0.855 V) | -26.8, -15.2, +0.5 mV | -0.321 MHz | 0.296 MHz |
| ff_cold | 3.995169 GHz | 0.9433 V (0.945 V) | -7.8, -2.0, +0.3 mV | +0.012 MHz | 0.027 MHz |

The bypass removes the offset. At the pump's release the oscillator of the core before the well filters was within 0.32 MHz of its settled frequency at every corner, against 7.0 to 13.9 MHz low without it. The wells still move as before during the first 300 ns, and the string pulls VTRK back faster than they push it. While the tank swings, VTRK settles 1.7 to 8.9 mV below the ideal tap in these runs, the same with the bypass open after 352 ns, so that part is a property of trk_dac on the running tank and not of the wake. The frequencies at 1 us lie within 0.02 MHz (tt), 1.4 MHz (ss_hot) and 2.1 MHz (ff_cold) of the held fixture runs, which differ in VTRK's tap and in the capacitance that the fixture puts on VTRK.

These offsets held until the well filters were drawn into the core; the section below gives the runs that `model/wake.py` now holds.

## On the core with the well filters

The same bypass runs were repeated on the redrawn core, whose filters' pass gates BYPASS closes through the wake (1.2 us, `WAKE_VTRK=bypass`, the bench's own run function outside signoff with the header and cell netlist of the osc bench in the clean-clone run of commit 3808cc3, build/dev/wake3/CORNER, 3903 to 3992 s of CPU each on 2026-12-25). The band table's runs of those runs were copied from that run's shared folder.

| Corner | Frequency at 1 us | At 100, 200 ns against 1 us | At the pump release | Movement after the release | Within 0.5 MHz from |
|---|---|---|---|---|---|
| tt | 3.981709 GHz | -18.44, -5.24 MHz | -0.247 MHz | 0.229 MHz | 340 ns |
| ss_hot | 3.975537 GHz | -52.61, -11.88 MHz | -1.317 MHz | 1.226 MHz | 440 ns |
| ff_cold | 3.995165 GHz | -7.66, -1.40 MHz | +0.002 MHz | 0.028 MHz | 260 ns |

At ss_hot the wells now settle more slowly: vwell3 and vwell5 are still 32 mV above their level at 1 us after 200 ns and 2.6 to 3.0 mV after 400 ns, and the plates with them, so the oscillator is 1.32 MHz low at the release, against 0.32 MHz on the core before the filters, and climbs 0.73 MHz/us after it. VTRK is back within 1.1 mV of its level at 1 us by 400 ns.

`model/wake.py` now holds these offsets and the slope from the release to 1.18 us (`python3 model/wake_from_runs.py build/dev/wake3 self "..."`). With them a development run of the model bench on the runs of commit 3808cc3 (build/dev/wake_model, every simulation copied from that run's shared folder) gave relock 1.248, 1.368 and 1.248 us and drift relock 1.376, 1.712 and 1.304 us at tt, ss_hot and ff_cold, against 1.248, 1.360 and 1.248 us and 1.376, 1.664 and 1.304 us with the offsets of the core before the filters; no other row moved.

## What it means for the relock

Without the bypass (the runs of the sections above), the relock row of the model started at the pump release with one DAC LSB (about 7 MHz) of frequency error of either sign and took the tank as steady. The drift that the wake runs measure after the release is small against that. It is 0.19 to 0.49 MHz from the release to 2.2 us, and from 400 ns on it is VTRK's slow return at +0.10 to +0.20 MHz/us, a ramp that leaves a loop of 2 to 3 MHz bandwidth a phase error far below 1 ps.

The offset that VTRK carries is not small. In lock before standby VTRK sits at its tap, and the DAC precharge restores VCTRL but not VTRK. At the pump release the oscillator therefore runs 7.0 MHz (ff_cold), 9.8 MHz (tt) and 13.9 MHz (ss_hot) below its frequency in lock at the same VCTRL, always low, in addition to the DAC's own error of up to one LSB. When the LSB error also falls low the loop starts about 21 MHz from target at ss_hot, three times the model's case. With that error added to the LSB, the model gave relock times of 1.52, 1.86 and 1.45 us at tt, ss_hot and ff_cold on the parameters of the sign-off run of commit 5fc929b, against 1.47, 1.70 and 1.43 us on a steady tank, so the row held, but the mend above removes the error. The trk_dac of the product holds VTRK with 19.3 Mohm onto its own MIM of about 1.7 pF, against 20 Mohm and 2 pF in the fixture, so the drop in the product can be somewhat larger than measured here.

## Possible mends

A stiffer well follower or a bypass of the well filter during the wake would shorten the first 300 ns, which is already over before the pump release. The VTRK offset calls for VTRK's own path instead. Closing trk_dac's bypass from the enable until the wells have settled (about 400 ns) would return VTRK to its tap before the release, and wells held near their operating values in standby would remove most of the charge that the wake couples onto VTRK.

## What was not run

- The bypass runs last 1.2 us, not 2.2 us, and ran outside `signoff sim` because of the osc bench's time limit.
- Only tracking code 64 was run, and only at each corner's own temperature and supply, with no crossing corner.
- BYPASS of vco_source stays high through every run. In the product it falls at the pump release, which these runs do not show.
- VCTRL is held by an ideal source behind 8 kohm, not precharged by the DAC and moved by the pump. trk_dac is the fixture's resistor and capacitor in the filtered and held runs, and its schematic only in the bypass runs.
- The cold-start path (a wake with CAL_DONE low, or EN set again) was not run on transistors.
- The gap between the held runs and the band table's free runs was not traced to a node.
- No run started from a noise source, so the start of oscillation comes from the deck's own asymmetry and can differ from the part's by a few nanoseconds.
