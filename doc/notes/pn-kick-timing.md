# Kick timing of the pn estimate

The pn estimate used to run its reference transient first and time the 32 kicks from that run's edges, then run the kicked transient, so its two 194 ns runs ran one after the other. To let them run side by side, the kicks have to be timed before the reference exists.

Kicks timed for an assumed 4.000 GHz failed. At tt the oscillator ran at 3.9964 GHz in the pn bench's deck, so each 4 ns spacing slipped by 0.014 cycle and the kicks covered only half the cycle, with a 173 degree gap (`signoff sim` of the pn bench at tt, schematic). Kicks timed from a 64 ns preview run, extended at its last periods, still left a 46 degree gap, because the frequency keeps moving by about 0.1 cycle over the kicks as the centre tap settles.

The fix spreads the preview's kicks over 1.25 cycles instead of one, so the drift cannot open a gap. The estimate checks the largest gap between kick phases on the reference, and where it exceeds three even spacings it kicks again from the reference, as before. At tt the gap was 13.2 degrees, and the estimate gave -112.80 dBc/Hz against -112.77 in 4.5 minutes of wall time against about 9. The preview repeats the first 64 ns of the reference run, which costs about a third of one run in CPU.

## Two kicked runs

The estimate now puts its 32 kicks into two kicked runs of 16, side by side with the reference. The k-th pair of kicks (TP at share k of the cycle, TN half a share later) goes to run k mod 2, so each run covers the whole cycle with its widest gap at one and a half shares, and the two together keep the even spacing of 1/32 cycle. Each run, and the reference, now lasts 130 ns instead of 194 ns, so the estimate's wall time after its preview falls by a third at the same CPU. The step fit runs on each kicked run with its own tail time constant.

A development `signoff sim` of the pn bench at tt (schematic, folder build/dev/pn1) gave -112.84 dBc/Hz against -112.80 in the sign-off run of commit 4e50ab3, with a largest gap of 15.3 degrees against 13.2, tail time constants of 1.83 and 1.66 ns against 1.66, and a fit residual of up to 42.7 urad against 38.4 (steps up to 4.3 mrad). The mean of the ISF, -0.245 against -0.250, moved the flicker corner from 87.5 to 76.6 kHz, which shows how much that figure depends on where the ISF is sampled. The TN sensitivity matches the TP one half a cycle on within 0.033 rms, against 0.052.

## One settling run

The preview and the 60 ns that each of the three runs spent settling are gone. One settling run of 60 ns writes the state of every node and both coil currents at its last time point, and the reference and the two kicked runs start from that state (`.ic` on every node, the coil's `itop` and `ibot`, `uic`) and last 72 ns: 2 ns before the first kick, the kicks, and 6 ns after the last. The reference runs first and the kicks are timed from its own edges, spread over 1.25 cycles (note "Kicks over exactly one cycle"), so the gap check no longer needs a second kicked run. The restart lifts the differential amplitude by about 0.3%, from 1.1307 to 1.1339 V at tt, over its first 2 ns, and the lift then relaxes with the centre tap's 25 ns time constant. Its cause was not found: the transistors' internal body nodes take no initial condition, but they start near their terminals' values. Over the kicks the amplitude moved 0.5% against 0.24% before, inside the estimate's 1% check. The reference and the kicked runs share that restart, so it does not enter the excess phase, which is the difference between them. In a development `signoff sim` of the pn bench at tt (folder build/dev/pn5, extracted core) the estimate gave -115.95 dBc/Hz against -115.87 in the sign-off run of 3f87e67, gamma rms 0.799 against 0.811, tails of 2.02 and 2.02 ns against 2.24 and 2.24 ns, a fit residual of 61 urad against 43 (steps up to 3.9 mrad), and the TN check 0.027 rms against 0.045, in 165 s of CPU against 390.
