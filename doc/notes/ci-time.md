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
- The loop bench starts its preset at once and measures the blocks for the model beside its transistor runs, because only the final comparison needs them. The preset's mid run goes beside the two gain-calibration runs.
- The benches that do not end the run (osc, tank, pn, spur, out and standby) run ngspice at niceness 5, so the loop and model benches get the cores first.
- Every bench bounds its own ngspice processes to three at a time (BENCH_JOBS). Each process has one thread.

No row, corner or sample was removed, and no limit changed.

## Results

The run of commit 98838cc, with the first three changes but not the rest, took 2797 s in its sign-off step. The fault checks of that run were slowed by other simulations on the same machine and are not a fair figure.
