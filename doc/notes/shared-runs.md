# Runs shared within one sign-off run

## What failed

The clean-clone `.ci/run` of commit 8e1e3ea on the machine that checks each submission ended with exit 1 after 5415 s and 544.1 core-minutes: SIGNOFF FAIL for the PLL, with the spec check failed. The part of its output that was printed back lists the commands whose figures were taken as "tank, pn, model, spur, out, standby, loop, logic and 1 more", where the clean-clone run of b4990d9 on this machine listed "osc, tank, pn, model, spur, out, standby, loop and 2 more". So the osc bench gave no figures there. The line that says why is not in the printed part. The run of 02b9ed7 on the same machine had failed the same way, with the osc bench at ff_cold past its time-out. The clean-clone run of ed4a523 on this machine then showed the same failure with its reason: "at ff_cold, the command of bench osc had not finished after 20 minutes".

## Cause

The osc bench's time-out was too short. Commit 0f67fcb set `minutes = 20` for it on the belief that signoff multiplies every time-out by a patience of 3 in CI. It does not: `patience` is a key of the configuration, which this project does not set, and a bench's time-out is its `minutes`, 30 by default. So 0f67fcb cut the osc bench's limit from 30 to 20 minutes. At ff_cold the bench took 18 minutes in the run of 3808cc3 and more than 20 in the run of ed4a523.

Two things held the osc bench up besides, and both were work that the run did not need.

- Slots. Each ngspice run waits for one of eight machine-wide slots. The model and loop benches looked for a free slot every 0.05 s and the others every 0.2 s, so that the benches that end the run would get the cores first. The osc bench's 80 short runs a corner therefore took a slot mostly when nothing else wanted one: in the run of b4990d9 on this machine its three corners ran from the start of the sign-off step until 1672 to 1759 s, against about 1000 s of CPU a corner.
- Repeated decks. Hashing every deck of that run's spec and fault folders, each with its included files written out and with only the subcircuits that it reaches of the cell netlist, found 9398 s of its CPU in decks that had already run once with the same text: the oscillator-noise estimate of the pn bench, run again by the model bench and by the model bench under the filter fault (settling, reference, kicked, noise, push and impedance runs); the model bench's tuning, band and drift runs, which the osc bench also makes; the detector runs of the model and loop benches; and every run of the model bench under the filter fault whose deck does not hold the filter. The benches are separate commands of signoff, so nothing could be shared between them.

## Fix

- The osc bench's time-out is 60 minutes (`signoff/midrune.toml`, commit f79208c).
- Every bench looks for a slot every 0.05 s (`benches/spice.py`).
- When `MIDRUNE_SHARE` names a folder, `spice.run` keys each deck by its text with the run's own folders and the project's root replaced, the text of each file that it includes (the kit's by path), the lines and reached subcircuits of the cell netlist, every file of its folder that it names, ngspice's path and the .spiceinit. The first process to claim a key runs the deck and stores its log and the files it wrote; another that asks for the same key waits for the lock and copies them, and its `cpu:` line names the folder of the run it copied (`benches/share.py`). A deck that loads the logic's cosimulation library is never shared, and a run that overlapped another in the same folder is not stored. `.ci/run` sets `MIDRUNE_SHARE` to a new folder for the whole run, so the fault checks find the sign-off step's runs. A development `signoff sim` shares nothing unless the variable is set.
- In a development `signoff sim` of the pn and model benches at tt with one shared folder (build/dev/share_pm), the two benches split the estimate's runs between them (six runs copied), and every row at tt equalled the clean-clone run of b4990d9 (pn_1mhz_dbc -111.93, jitter 0.4546 ps).
- The clean-clone `.ci/run` of commit 3808cc3 on this machine ended with exit 0 in 3831 s and 402.7 core-minutes, against 5471 s and 568.2 for the run of b4990d9, with every printed figure the same. The osc bench's three corners ended 746 to 1073 s into the sign-off step, against 1672 to 1759 s. The run is still over the CI budget (note "Sign-off run time").
