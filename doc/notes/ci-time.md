# Sign-off run time

The whole `.ci/run` of commit 30de5a2, on a clean clone with an empty HOME on this 8-core machine, took 1154 s of wall time and 7806 s of CPU time, 130.1 core-minutes (user 7658 s, system 148 s). The same run of commit 64ddf27, which holds the benches as they were before the cuts below, took 1739 s and 11894 s, 198.2 core-minutes, on the same machine an hour earlier. Both ended with exit 0, SIGNOFF PASS for the core and SIGNOFF OPEN for the PLL, whose only failures are the pending rows of the calibrated bandwidth and the temperature tracking. The cut is 34% of the CPU time and 34% of the wall time.

`.ci/run` prints these figures as its last line from the shell's own accounting of every process it waited for. Every command bench prints its CPU time as `cpu_s` (its own process and every ngspice it ran), and its log gives each ngspice run's CPU time on a line that starts with `cpu:`. The table below sums those figures over each bench's corners and samples. The model bench runs twice, because the fault on the filter's zero resistor reruns it at every corner.

| Bench and part | 64ddf27, CPU s | 30de5a2, CPU s |
|---|---|---|
| loop, 3 corners | 3324 | 2424 |
| - settling runs | 1382 | 986 |
| - whole-deck free runs | 996 | 831 |
| - check runs | 393 | 379 |
| - block runs for the comparison | 547 | 217 |
| spur, 10 samples at tt | 2096 | 1417 |
| - ripple runs | 833 | 636 |
| - search runs | 588 | 392 |
| - pump-current runs | 454 | 247 |
| - oscillator runs | 197 | 118 |
| model, 3 corners | 1903 | 1083 |
| - oscillator-noise estimate | 1199 | 505 |
| - detector | 221 | 194 |
| - div8 release | 138 | 136 |
| - oscillator runs | 201 | 132 |
| - gain taps | 103 | 79 |
| model under the filter fault, 3 corners | 1751 | 1192 |
| pn, 3 corners | 1315 | 517 |
| osc, 3 corners | 598 | 375 |
| flow | 446 | 435 |
| standby, 3 corners | 156 | 100 |
| tank, 3 corners | 79 | 64 |
| logic and its fault | 71 | 63 |
| out, 3 corners | 39 | 27 |
| core (`signoff/vco_core.toml`), 3 corners | 36 | 36 |
| sum of the benches | 11814 | 7733 |
| whole `.ci/run` | 11894 | 7806 |

The sign-off step of the PLL took 1441 s against 917 s of wall time, and its fault checks 244 s against 185 s. The same run of af6311b, whose simulations are those of 30de5a2 to the deck text, took 1275 s and 8614 s (143.6 core-minutes) with the same figures, so one run's CPU time on this machine can differ from another's by about 10%.

The same `.ci/run` of 30de5a2, confined to two of the cores with `taskset -c 0,1` (so the machine-wide slots were two), took 4374 s of wall time, inside the 120-minute limit, and 8547 s of CPU time (142.4 core-minutes), with the same verdicts. Its sign-off step took 3662 s and its fault checks 648 s. This is only an imitation of a 2-core machine: the other six cores were idle but shared the memory and caches.

The clean-clone run of 81db8dc was reported at 459 core-minutes on the machine that made it. On this machine the same benches took 198 core-minutes, so that machine did the same work about 2.3 times more slowly. At that rate the run of 30de5a2 would need about 300 core-minutes there, which is still above the 240 core-minutes that a 2-core machine allows in 120 minutes. On this machine it is well inside.

## The cuts

- The centre-tap capacitor of `vco_source` is one pfet of 760 fingers of 5 um instead of 38 instances of 20 fingers, with the same total width, length and junction areas. An oscillator transient took 11.2 s against 16.6 s, and the frequency moved by 1 ppm and the amplitude by under 2 ppm (20 ns at tt). Every oscillator, pn, model, spur and loop run holds it. The kit draws a mismatch value for each instance, so one instance instead of 38 shifts the random sequence of every device netlisted after it: the ten spur samples are a new draw from the same seeds. Their worst spur is -100.2 dBc against -101.7, and their static offsets span -8.2 to +18.7 ps against -9.3 to +13.4 ps.
- The pn estimate no longer repeats the oscillator's settling in every run. One settling run of 60 ns writes the state of every node and both coil currents at its last time point, and the reference and the two kicked runs restart from it for 72 ns each, instead of a 64 ns preview and three runs of 130 ns. The kicks are timed from the restarted reference itself, spread over 1.25 cycles as before. The note on kick timing of the pn estimate gives the restart's effect on the amplitude, and the note "Kicks over exactly one cycle" a pattern that failed. Phase noise at 1 MHz moved from -115.87 to -115.95, from -112.39 to -112.58 and from -116.69 to -116.82 dBc/Hz at tt, ss_hot and ff_cold. The estimate's own checks held: tails of 2.02, 1.23 to 1.36 and 2.47 ns, fit residuals up to 75 urad against steps up to 4.8 mrad, and the TN sensitivity within 0.023 to 0.039 rms of the TP one half a cycle on (against 0.033 to 0.048 before). The model bench runs the same estimate.
- The loop bench measures only what its comparison with the model takes: the pump currents, the detector's gains and the filter with the oscillator's pin at the loop's own lock point. The band search, the tuning curve and the div8 release runs, which the model bench makes at the same corner, are gone from it. The pin load now comes from the quadratic's 4.000 GHz point of the loop's own free runs (0.819 V at tt) instead of the model's tuning (0.759 V), so C3 moved from 0.849 to 0.830 pF at tt and the model error from 5.25 to 5.13%, from 4.34 to 4.18% and from 7.36 to 7.27%.
- The settling run steps at most 40 ps instead of 20 ps, which is still 200 steps a REF cycle. Its phase errors stayed within 0.25 ps of the 20 ps run over the whole run at tt and within 0.38 ps at ss_hot (the decks of 3f87e67 run again outside the bench), at two thirds of the CPU time. The lock error moved from 4.57 to 4.56 ps, from 9.92 to 9.74 ps and from 4.90 to 4.91 ps.
- The spur bench's pump-current runs stop 0.2 ns after their window instead of 4.2 ns after it (the current read over the window is the same to the printed digit at sample 1), and its search and ripple runs stop 0.4 ns after their last window instead of 2 ns. The detector runs of the model and loop benches stop 0.4 ns after the fourth REF period that they read, instead of 2 ns.
- Each ngspice run holds one of as many machine-wide slots as the machine has cores (lock files under the temporary folder). signoff runs eight benches at once and each bench up to three or four simulations, so the cores were oversubscribed up to three times. The same pn settling run took 32.2 s of CPU alone, 34.3 s eight at a time, 39.6 s sixteen at a time and 42.1 s twenty-four at a time on this machine. The model and loop benches, which end the run, look for a free slot four times as often as the others. This cut took the run from 147.0 core-minutes (commit c3ee624, the cuts above alone) to 130.1.

No row, corner, sample or fault was removed, no count fell below the specification's (ten mismatch samples, 32 kicks), and every transient but the settling run keeps its step (5 ps for frequency, 1.25 ps in the pn estimate, 2 ps in the spur's lock runs).

## The redrawn core and the tracking DAC

The whole `.ci/run` of commit bd7c06a, after the flat varactor, the tracking varactor, trk_dac and the pnp reference were built, took 2428 s of wall time and 14559 s of CPU time, 242.6 core-minutes (user 14276 s, system 283 s), on a clean clone with an empty HOME on this 8-core machine, and ended with exit 0. Its benches' CPU, summed from their `cpu_s` and `cpu:` lines:

| Bench and part | bd7c06a, CPU s |
|---|---|
| loop, 3 corners | 5400 |
| - free runs (five a corner) | 2374 |
| - settling runs | 1364 |
| - check runs | 1396 |
| - detector, pump, filter and load runs | 255 |
| spur, 10 samples at tt | 1768 |
| model, 3 corners | 1673 |
| model under the filter fault, 3 corners | 1915 |
| osc, 3 corners | 943 |
| pn, 3 corners | 908 |
| flow | 509 |
| tank under the tracking-varactor fault, 3 corners, with its layout and extraction | 445 |
| tank, 3 corners | 322 |
| standby, 3 corners | 289 |
| core (`signoff/vco_core.toml`), 3 corners | 138 |
| logic and its fault | 76 |
| out, 3 corners | 56 |

The loop bench had grown from 2424 to 5400 s. Its free runs and check runs simulate the whole pll_top, and trk_dac's 296 transistors and 200 resistor strips, idle at a static code, sit in every one of them. The free run at mid-window of that run, repeated alone at tt outside the bench (a development folder, not kept), took 117.4 s of CPU with trk_dac and 55.1 s with trk_dac replaced by `trk_behav` of `models/standins.sp`, a ratiometric source at the code's tap behind the filter resistor onto the filter's own MIM. The free runs hold the code and BYPASS still, so they now take that stand-in; the check run and the standby bench keep trk_dac. Against the run of bd7c06a the two free runs at mid-window and at the Newton point v0 gave 3.98576 and 4.00047 GHz, 13.5 and 12.2 kHz (3 ppm) above the runs with trk_dac, DIV edges within 0.17 ps and VCTRL at the end within 39 uV. A development `signoff sim` of the loop bench at tt with the stand-in (build/dev/trkstandin_loop_tt) gave the same bank code (10), pump code (3) and gain (97.94 against 97.93 MHz/V), VCTRL at lock 0.99996 against 1.00010 V, lock error 8.734 against 8.729 ps, power 27.57 against 27.6 mW and model errors of 4.75 and 32.68% against 4.7 and 32.71%; its five free runs took 51 to 59 s each, 268 s in all, and the bench 836 s. The CPU of one run depends on what runs beside it: the check run took 191 s there against 456 s in the whole CI run.

The whole `.ci/run` of commit 1d58cfe, which holds that stand-in, took 1977 s of wall time and 12169 s of CPU time, 202.8 core-minutes (user 11884 s, system 285 s), on a clean clone with an empty HOME on the same machine, with exit 0 and the same verdicts: SIGNOFF PASS for the core, SIGNOFF OPEN for the PLL with 23 of 28 rows met and the same five model rows pending, three of three faults caught and the lock check passed. Its loop bench took 3555 s against 5400 s (free runs 1092 s against 2374 s, check runs 1026 s against 1396 s, settling runs 1158 s against 1364 s), and its loop rows moved by at most 0.05 ps and 0.03 percentage points (lock error 8.734, 11.33 and 10.65 ps, model error 4.75, 6.88 and 3.82%). The other benches took about what they took before: spur 1652 s, model 1622 s and 1632 s under the filter fault, osc 957 s, pn 906 s, flow 467 s, tank 356 s and 349 s under the tracking-varactor fault, standby 304 s, core 147 s. The cut is 16% of the CPU time and 19% of the wall time. On a machine that does the same work 2.3 times more slowly, as the one that ran 81db8dc, this would still be above 240 core-minutes; on this machine it is inside.

## Tried and not kept

- A larger step in the spur's lock runs. At 4 ps the charge per cycle moved by 0.015 fC and the ripple by 0.9% (sample 1 of 3f87e67), at 8 ps by 0.09 fC and 12%, and with `trtol=1` at 10 and 20 ps by 0.18 and 0.14 fC. The search stops within a quarter of a picosecond, about 0.06 fC, so the step stays at 2 ps.
- The settling run with the trapezoidal method: no faster (444 s against 448 s in the sign-off run) and up to 1.3 ps away from the gear run.
- A settling step of 80 ps: within 0.33 ps at tt, but only 100 steps a REF cycle.
- `bypass=1` in an oscillator transient: 12% faster, but the frequency moved by 0.02%.
- Reading the detector's charge at its second or third REF period. In the detector runs of 3f87e67 the charge still moves by 0.3 to 2% from one period to the next, so the runs keep reading the fourth.

## Earlier wall-time cuts

The whole `.ci/run` of commit 110563d took 3774 s on 8 cores, over the 60-minute limit. Its sign-off step ran for 2406 s, and the three fault checks for most of the rest. The logs of the earlier run of commit c16dce5, on this machine, show where the time went.

| Part | Each run, wall time | Runs |
|---|---|---|
| spur bench, one mismatch sample | 490 to 670 s | 10 |
| loop bench | 1080 to 1320 s | 3 |
| model bench | 915 to 930 s | 3 |
| pn bench | 630 to 655 s | 3 |
| osc bench | 330 to 380 s | 3 |
| tank, out, standby and logic benches | 20 to 70 s | 10 |
| fault on the filter's zero resistor (model bench, 3 corners) | about 650 s | 3 |

signoff starts the benches in the order of the locked rows, eight at a time, so the loop bench starts only after the spur samples. The sign-off step therefore ends with the loop bench, and the fault checks end with the model bench.

### Changes

- The spur bench reads the search charge after two cycles instead of three, stops the search within a quarter picosecond and corrects the offset by the residual charge, settles for 3 cycles and reads the ripple over 4 instead of 5 and 8, and runs its pump-current runs beside its first two search runs. Over the ten tt samples of one sign-off run, 3 and 4 cycles read the spur within 0.08 dB of 5 and 8.
- The model bench runs its detector, oscillator and divider-release groups side by side, then its drift, pump noise, bias noise and oscillator noise side by side, and its band and tuning transients side by side.
- The loop bench starts its preset at once and measures the blocks for the model beside its transistor runs, because only the final comparison needs them. Each free run at the mid voltage goes beside the two gain-calibration runs at the same code, and the search starts at the band table's centre code for the corner.
- The pn estimate times its kicks from a 64 ns preview run and then runs the reference and the kicked run side by side. Where the kicks still bunch in phase it kicks again from the reference, as before.
- The benches that do not end the run (osc, tank, pn, spur, out and standby) run ngspice at niceness 5, so the loop and model benches get the cores first.
- Every bench bounds its own ngspice processes to three at a time (BENCH_JOBS). Each process has one thread.

- Later, the model bench starts its noise, drift and gain-tap runs as soon as its tuning runs have found the lock point, beside the detector and divider-release runs, instead of after them. It also runs its five PFD skews as five processes. In the sign-off run of commit d16a4bd the model bench took 378, 371 and 421 s at tt, ss_hot and ff_cold, against 435, 412 and 415 s in the run of commit 4605fe6. In its fault check it took 349 to 425 s, against 435 to 461 s. Its figures were unchanged.
- The flow bench (OpenROAD) was added in the same change. Under `signoff sim` it took 9.7 minutes on about one core.

- Later again, after the whole run of commit 4e50ab3 took 3694 s, over the limit:
  - Every transient deck of the benches, not only the loop's, uses the KLU solver (noise, AC and operating-point decks keep the default). On decks copied from that run's folders it gave the same waveforms to the written digits and cut the time by 15 to 17 percent: a spur lock run from 90 to 77 s, 40 ns of the pn estimate's transient from 39.5 to 32.8 s, an osc band run from 4.5 to 3.8 s.
  - The spur bench runs each search try after the first two as long as the ripple run, whose first cycles are the same simulation, so the try that ends the search is the ripple run and one run of each sample goes. Its lock-point and calibration free runs go side by side. In a development `signoff sim` of two tt samples (build/dev/spur1) every spur, offset, ripple and search figure equalled that of the run of 4e50ab3 except one ripple in the last digit, and a sample took 235 s. A try that read the pump currents at the first edge after the detector's clear, to shorten those runs, moved the down current of sample 1 from 195.5 to 198.8 uA; the first cycle is not the lock state, so the currents are read at the second edge as before.
  - The model bench starts its oscillator-noise estimate at the band table's lock point at once, beside the tuning runs, and keeps it where the tuned lock point has the same code and lies within 5 mV (the note "Model transient run time" gives the figures). It runs four ngspice processes instead of three.
  - The pn estimate puts its 32 kicks into two kicked runs of 130 ns side by side with the reference, instead of one of 194 ns (note on kick timing of the pn estimate).
  - The loop bench starts its settling run as soon as the bank search and the gain calibration's free runs end, with the stand-in fitted to those three runs; the Newton free runs and the check run go beside it. A development `signoff sim` of the loop bench at tt (build/dev/loop1) took 878 s against 1273 s, with a lock error of 10.02 ps against 10.23, a settled offset of -9.9 ps against -10.0 and a model error of 3.7% against 4.8%; the stand-in's gain was 123.4 MHz/V against the Newton point's 122.4 MHz/V.

No row, corner or sample was removed, and no limit changed.

### Results

| Commit | Sign-off step | Fault checks | Whole `.ci/run` |
|---|---|---|---|
| 110563d (before) | 2406 s | not printed | 3774 s |
| 98838cc (spur search, model groups) | 2797 s | slowed by other runs | not a fair figure |
| 1c89feb (and the loop's order, niceness, spur windows) | 2520 s | 1087 s | 3655 s |
| 4605fe6 (and the pn preview, the loop's search start) | 2437 s | 888 s | 3370 s |
| d16a4bd (and the model's noise runs after its tuning, five PFD processes, the flow bench added) | 2326 s | 778 s | 3149 s |
| 4e50ab3 (the same benches; one temperature check and the PFD deck's file numbering refactored) | 2751 s | 909 s | 3694 s |
| fc67eaa (KLU everywhere, the spur's last try as its ripple run, the model's early noise estimate, two kicked pn runs, the settling run after the gain runs) | 2166 s | 509 s | 2713 s |
| b667c47 (the block measurements after the loop's search; the extracted core with its fingers joined, its own sign-off and the band table of the extracted core) | 2005 s | 385 s | 2448 s |

signoff gives each fault check a share of the cores, so the fault on the filter's zero resistor runs its three model-bench corners two at a time, and the fault checks take two model-bench runs end to end. The model bench's longest step is the oscillator-noise estimate, which is why the pn estimate was split. The whole run is still well above the 30-minute aim. The sign-off step ends with the loop bench, which starts about 16 minutes in, behind the spur samples, and then needs about 6 minutes of free runs and 11 to 13 minutes of settling run.

The runs of d16a4bd and 4e50ab3 did the same simulations, yet took 3149 s and 3694 s on this machine, and the second is over the 60-minute limit. One whole run is therefore no proof of the margin. The run time has to come down further before the limit is safe.

In the run of commit fc67eaa the loop bench started 975 to 986 s in, against 1242 to 1394 s, and ended the sign-off step at 2166 s. Its first free runs took 322 to 351 s there, against about 150 s in a development run, because they share the cores with the same bench's block measurements at all three corners and with the last spur samples. The fault on the filter's zero resistor ran its three model-bench corners in 509 s in all. The whole run took 2713 s (45 minutes), 15 minutes under the limit and still 15 minutes over the aim.

With the drawn core, the benches simulate its extracted netlist. Magic extracts each transistor finger as a device, which made an oscillator transient 2.6 times slower, so the fingers are joined first (note "Fingers of the extracted core"). The run of commit 8ee42f6 still used the band table of the schematic core, whose lock points now lay 40 to 90 mV from the extracted core's, so the model bench ran its oscillator-noise estimate twice at two corners and the loop's search took an extra round at ff_cold. That run was stopped after about 37 minutes, in its loop benches, because it would have ended past the limit. The band table is now generated from the osc bench's logs of the extracted core (`model/bands_from_osc.py`). With that table, the run of commit 99092b8 took 2343 s, with 1798 s of sign-off, and failed only its faults check, on a patch that no longer applied (note "Fault in the core's schematic").

## The drift tracker's run

The whole `.ci/run` of commit 5fc929b, which adds the drift tracker, the drift and tracking runs at -40, 40 and 125 C and the tank bench at both temperature ends, took 3375 s of wall time and 20823 s of CPU time, 347.1 core-minutes (user 20496 s, system 327 s), on a clean clone with an empty HOME on this 8-core machine, with exit 0. That is over the budget of about 240 core-minutes. Its benches' CPU, summed from their `cpu_s` over corners and samples:

| Bench and part | 1d58cfe, CPU s | 5fc929b, CPU s |
|---|---|---|
| model | 1622 | 4363 |
| model under the filter fault | 1632 | 2684 |
| loop | 3555 | 4161 |
| spur | 1652 | 3082 |
| osc | 957 | 1605 |
| pn | 906 | 1551 |
| tank, now also at -40 and 125 C | 356 | 1237 |
| tank under the tracking-varactor fault | 349 | 358 |
| flow | 467 | 624 |
| standby | 304 | 342 |
| logic and its two faults | 63 | 423 |

What the change adds is small against what the machine added. The model bench gains eleven free runs and one trk_dac deck a corner (65 s a corner in a development run at tt) and a temperature sweep of 6 to 14 s. The osc bench gains five free runs a corner (about 25 s), and the tank bench six runs of about 80 s. Together that is about 1300 s in both the sign-off and the fault steps. The spur and pn benches, whose decks did not change at all, took 1.9 and 1.7 times their CPU of the run of 1d58cfe. The model bench did the same work in the crowded sign-off step (1433 to 1481 s a corner) as under the fault, which ran with fewer benches beside it (794 to 955 s a corner). One simulation's CPU time on this machine therefore depends on what runs beside it far more than the 7% that the pn deck showed eight at a time in the run of 30de5a2. The pn bench's settling deck of the run at tt took 99.0 s of CPU there and 76.2 s when the same deck was run again by plain ngspice (SKY130's library load included) with two or three other simulations on the machine. Its wall time, 56 minutes, is inside the 60-minute limit. No cut was made in this run, and `ci_cpu_time` in `signoff/pending` stands until one brings the whole run inside the budget again.

## Cuts after the drift tracker's run

Two runs of that sign-off step were repeated work, and both are gone. Neither change moves a figure.

- The model bench starts its oscillator-noise estimate at the band table's lock point and keeps it only where the tuned lock point lies within 5 mV. The table (`model/bands.py`) still came from osc runs made before the free runs' VTRK source was moved half a code down (note "Drift inside the range"), so at every corner the tuned point lay 8 to 12 mV away (0.8553 against 0.8459 V at tt) and the estimate ran twice, in the sign-off step and again under the filter fault. The table is now generated from the osc bench's logs of the sign-off run of commit 5fc929b, whose lock points are 0.8550, 0.8509 and 0.6516 V against the tuned 0.8553, 0.8511 and 0.6514 V. A development run of the model bench at tt (build/dev/model_tt, beside one logic bench run) kept its first estimate and took 830 s of CPU, against 1433 s in that sign-off step, with every figure equal except the oscillator's noise estimate at the 0.3 mV nearer point (-118.708 against -118.725 dBc/Hz) and the jitter that follows it (0.3998 against 0.3998 ps).
- The tank and core benches ran one ngspice process for each bank code, tracking code and VCTRL, 96 runs a corner, and loading the kit's models took about 0.45 s of each 1.1 s run. Each pair of tracking code and VCTRL is now one run that steps the 16 codes inside its control block. At tt every printed figure and every response file is identical. The tank bench took 70.7, 79.6 and 68.8 s at 27, -40 and 125 C against 120.0, 137.9 and 123.3 s, and the core bench 14.2 s against 55.8 s (development runs build/dev/tankloop/tt and build/dev/coreloop/tt, one process at a time).

The whole `.ci/run` of commit b511039, which carries both cuts and also the wake, div8 and calibration changes, took 2442 s of wall time and 16081 s of CPU time, 268.0 core-minutes (user 15896 s, system 185 s), on a clean clone with an empty HOME on this 8-core machine, with exit 0. Its sign-off step took 1898 s against 2345 s, and its faults 435 s against 887 s. It is still over the budget of about 240 core-minutes.

| Bench and part | 5fc929b, CPU s | b511039, CPU s |
|---|---|---|
| loop | 4161 | 4135 |
| model | 4363 | 2688 |
| spur | 3082 | 2512 |
| model under the filter fault | 2684 | 1609 |
| pn | 1551 | 1305 |
| osc | 1605 | 1280 |
| tank, at 27, -40 and 125 C | 1237 | 683 |
| flow | 624 | 597 |
| standby | 342 | 396 |
| tank under the tracking-varactor fault | 358 | 180 |
| logic and its two faults | 423 | 427 |

The model bench took 814 to 955 s a corner in the sign-off step, and its noise estimate ran once at every corner. The spur and pn benches, whose decks did not change, took 1.5 and 1.4 times their CPU of the run of 1d58cfe, so the machine was still slower than in that run, though less than in the run of 5fc929b. The loop bench is now the largest part. Its free runs took 92 to 150 s each, five a corner, and last one REF period longer than before because div8 first raises DIV seven counts after its release (note on centring the divider release). Its settling and check runs took 343 to 407 s each.

Decks that two benches run alike were found by hashing every deck of that run's spec folder without its include lines. The model bench's oscillator-noise estimate (settling, reference, two kicked runs and the noise run) is the pn bench's own deck at the same corner, band and VCTRL, now that both start from the same band-table point, so 1205 s of the sign-off step's CPU (the cheaper copy of each pair) is the same simulation run twice. The two are separate commands of signoff and share no files. The spur bench's four oscillator free runs repeat in each of its ten samples with the same text, but each sample's header draws its own mismatch, so those are not repeats.

A second clean-clone `.ci/run`, of commit 387f38b, which runs the same benches as b511039 (only docs, the pending text and one testbench task changed), took 3040 s of wall time and 20480 s of CPU time, 341.3 core-minutes (user 20261 s, system 219 s), with exit 0 and the same verdicts. The same work cost 27% more CPU than in the run of b511039 on the same machine. The loop bench took 6378 s against 4135 s, the spur bench 3488 s against 2512 s, the model bench under the filter fault 2297 s against 1609 s and the flow 869 s against 597 s, while the model and pn benches took 2535 s and 1220 s against 2688 s and 1305 s. One run's CPU time therefore does not show whether the budget holds. The work itself has to come down well below 240 core-minutes for the measured figure to stay inside it.

## The settled start of the loop bench

The loop bench's search and gain calibration now read the oscillator fixture instead of three whole-deck free runs, the free runs and the check run start from the fixture's settled slow nets, and the check run has trk_behav in place of trk_dac, as the free runs do (note on the settling of the free-running oscillator). A loop bench corner now runs one fixture run of 700 ns (156 to 190 s of CPU, and a second at ss_hot, where the search moves from code 12 to 13), one of 450 ns (111 to 125 s), six probes of 8 ns (3 to 5 s each), one or two loop-deck free runs of 50 ns (90 to 123 s each), the settling run (397 to 430 s) and a check run of 102 ns (164 to 194 s, against 343 to 404 s).

The whole `.ci/run` of commit 9126d98 on a clean clone with an empty HOME took 2018 s of wall time and 12631 s of CPU time, 210.5 core-minutes (user 12478 s, system 153 s), on 8 cores. The sign-off step took 1460 s and the four faults 482 s.

| Bench and part | b511039, CPU s | 9126d98, CPU s |
|---|---|---|
| loop | 4135 | 3558 |
| model | 2688 | 1683 |
| spur | 2512 | 1535 |
| model under the filter fault | 1609 | 1829 |
| pn | 1305 | 818 |
| osc | 1280 | 957 |
| tank, at 27, -40 and 125 C | 683 | 581 |
| flow | 597 | 579 |
| standby | 396 | 267 |
| tank under the tracking-varactor fault | 180 | 202 |
| logic and its two faults | 427 | 434 |

Only the loop bench's decks changed. The model, spur and pn benches, whose decks are the same, took 0.61 to 0.63 times their CPU of the run of b511039, so most of the drop from 268.0 to 210.5 core-minutes is the machine and not the work: the loop bench's own cut is about 580 s. On the busier host of the run of 387f38b the same work would measure about 265 core-minutes. The next cut analysed and not made is the model bench's copy of the pn bench's oscillator-noise estimate, which it also runs under the filter fault: with half the kicks its three transients would last 40 ns instead of 72, about 880 s of CPU over the six estimates, at a cost in the estimate's precision that has not been measured.

## The well filters

The clean-clone run of commit 3c4e632, which added the well filters and the tuning-node term of the phase-noise estimate, was over the budget. Its sign-off step of the PLL took 5286 s of wall time against 1460 s in the run of 9126d98, and the run was stopped during its fault checks at about 110 minutes, so it gives no CPU total. Three things added to it:

- Every transient of the oscillator fixture runs about 1.4 times slower. A 4 ns cut of the pn bench's settling deck at ss_hot took 8.4 s of CPU on the core before the filters and 12.0 s on the redrawn core, run side by side. The twelve pass gates and the inverter add 14 transistors to the 59 of the core, and the six res_xhigh_po resistors, whose model has voltage-dependent end resistances, took 10.0 s of the 12.0 when they were replaced by plain resistors.
- The tuning-node term adds 30 to 65 s of CPU to each oscillator-noise estimate.
- The model bench's early noise estimate at the band table's lock point was kept only within 5 mV of the tuned lock point, which lay 5.5 mV away at tt and 9.5 mV away at ss_hot, so the estimate ran again there, in the model bench, under the filter fault and in the loop bench. The two estimates differed by 0.05 and 0.00 dB, so the tolerance is now 12 mV.

## The well filters' resistor

The clean-clone run of 02b9ed7 on the machine that checks each submission took 6358 s of wall time and 638.9 core-minutes and failed: the osc bench at ff_cold had not finished after its 30-minute time-out. The filters' res_xhigh_po resistors are now res_high_po (note on the well filters' resistor), which takes an oscillator transient's work from 1.262 to 1.115 times that of the core before the filters, counted in instructions. The osc bench's 80 short runs a corner took a slot only when the model and loop benches left one, and in the run below it ended 29.3 minutes after it started, at tt, against signoff's default time-out of 30 minutes. Its time-out is now 60 minutes; the 20 minutes first set here, on the wrong belief that signoff's patience triples it in CI, cut the bench off at ff_cold (note on runs shared within one sign-off run).

The whole `.ci/run` of commit b4990d9 on a clean clone with an empty HOME took 5471 s of wall time and 34094 s of CPU time, 568.2 core-minutes (user 33639 s, system 455 s), on this 8-core machine, with exit 0: SIGNOFF PASS for the core, and SIGNOFF OPEN for the PLL with 29 of 30 rows (only the pending cm_ratio_high_temperature failed) and 4 of 4 faults caught in 1323 s. Its sign-off step took 3925 s. That is still over the budget of 60 minutes and about 240 core-minutes (`ci_time` in `signoff/pending`).

| Bench | 3c4e632, CPU s (sign-off step) | b4990d9, CPU s |
|---|---|---|
| loop | 12415 | 7870 |
| model | 7018 | 5564 |
| spur | 4603 | 3918 |
| osc | 2756 | 3184 |
| pn | 2876 | 3183 |
| tank, at 27, -40 and 125 C | 1632 | 2016 |
| flow | not summed | 1341 |
| standby | 649 | 458 |
| model under the filter fault | not reached | 4473 |
| tank under the tracking-varactor fault | not reached | 535 |
| logic and its two faults | not summed | 1022 |

The loop and model benches fell, the loop's by a third and the model's because its noise estimate ran once a corner. The osc, pn and tank benches rose, though their decks now do less work than in the run of 3c4e632. One deck's CPU time on this machine depends on what runs beside it far more than on the deck: the tank bench's first deck at tt took 13.3 s of CPU alone and 49.4 s in this run, and the pn bench's settling deck at tt 142.3 s in a development run of the osc and pn benches at three corners (build/dev/hp) and 215.1 s here. The same benches, less the filters, took 228.4 core-minutes in the clean-clone run of 70386a5 on 2026-12-23; the work those filters now add is about 11.5% of an oscillator transient. So most of the rise from 228.4 to 568.2 is how fast this machine ran the same work on the two days, and no run of one day shows what another day's run will take.

What would cut the work itself, analysed and not made:

- The oscillator-noise estimate, about 1000 s of CPU a corner, runs nine times in a run: in the pn bench, in the model bench and in the model bench under the filter fault, at three corners each, with the same deck text but for its folders. Sharing one result between them would save about 6000 s.
- The loop bench's settling run of 4 us with the stand-in took 916 s of CPU at tt, and its two fixture runs of the settled oscillator 840 s.

## Runs shared within one sign-off run

`.ci/run` now gives the whole run one folder, `MIDRUNE_SHARE`, in which a deck that another bench or an earlier check of the same run already simulated is copied instead of simulated again, and every bench looks for a free slot as often as the others (note on runs shared within one sign-off run). Hashing the decks of the run of b4990d9 had found 9398 s of its CPU in such repeats.

The whole `.ci/run` of commit 3808cc3 on a clean clone with an empty HOME took 3831 s of wall time and 24162 s of CPU time, 402.7 core-minutes (user 23828 s, system 334 s), on this 8-core machine, with exit 0: SIGNOFF PASS for the core, SIGNOFF OPEN for the PLL with 29 of 30 rows (only the pending cm_ratio_high_temperature failed), and 4 of 4 faults caught in 476 s against 1323 s. Its sign-off step took 3177 s against 3925 s. Its `spec/values.csv` is identical to that of the run of b4990d9. The benches' `cpu_s`, summed over corners and samples:

| Bench | b4990d9, CPU s | 3808cc3, CPU s |
|---|---|---|
| loop | 7870 | 6782 |
| spur | 3918 | 4726 |
| model | 5564 | 2254 |
| pn | 3182 | 2058 |
| osc | 3184 | 1907 |
| tank, at 27, -40 and 125 C | 2016 | 1490 |
| flow | 1341 | 1234 |
| model under the filter fault | 4473 | 1028 |
| tank under the tracking-varactor fault | 535 | 577 |
| standby | 458 | 561 |
| logic and its two faults | 1022 | 1081 |
| out | 85 | 124 |
| sum | 33648 | 23823 |

The model, pn and osc benches copied 39, 7 and 42 runs, the loop bench 16 (its detector runs), and the filter fault reran only the decks that hold the filter (the detector and gain-tap runs). The spur bench, which shares nothing, took 21% more CPU than in the run of b4990d9 for the same decks.

The run is still over the budget of 60 minutes and about 240 core-minutes. The logic bench, whose RTL and testbench have not changed since 2026-12-23, took 278.5 s of CPU run alone on this machine on 2026-12-25, against about 145 s a run in the clean-clone run of 9126d98, so this machine now does the same work about 1.9 times more slowly than then. The sign-off step now ends with the loop bench: signoff starts it about 1330 s in, after the rows before it, and its three corners then take 1428 to 1574 s, of which the plateau run of the oscillator fixture, the run at the lock point and the settling run follow one another (about 470, 290 and 760 s of CPU at tt).

The clean-clone run of commit ed4a523, which adds the wake offsets of the redrawn core, ran its sign-off step in 3129 s on this machine, with every bench but the osc bench at ff_cold, which passed the 20-minute time-out then set for it after 56 of its runs. It was stopped in its fault step, so it gives no CPU total. The osc bench's time-out is now 60 minutes.
