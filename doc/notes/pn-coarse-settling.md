# Coarse-step settling of the phase-noise estimate

The pn estimate (and the model bench's copy of it) settles the oscillator for 60 ns at the 1.25 ps step of its kicked runs, 71 to 90 s of CPU a run. To cut that, the settling run was split: 54 ns at 5 ps, a quarter of the cost a ns, then 6 ns at 1.25 ps restarted from its state with every node and the coil's currents, and the reference and kicked runs from the end of that.

## What failed

In a development run at tt (`signoff sim signoff/midrune.toml pn --corner tt`, build/dev/pnchain, extracted core, other blocks schematic) the two settling runs took 16.0 and 6.6 s of CPU against 71 s, but the estimate stopped on its own check: the amplitude moved from 1.2210 to 1.2089 V over the kicks, 1.0%, against at most 1%.

## Cause

At 5 ps the trapezoidal step leaves the tank about 1% above the amplitude it keeps at 1.25 ps, and the centre tap, which sets the amplitude, settles with a time constant near 25 ns. Six ns at the fine step do not bring it back, so the reference run starts on a decaying amplitude.

## Fix

None: the change was not kept, and the estimate settles at 1.25 ps as before. A longer fine segment would give back most of the saving.
