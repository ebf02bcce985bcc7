# Sign-off run time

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

## Changes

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

## Results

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
