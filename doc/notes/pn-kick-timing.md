# Kick timing of the pn estimate

The pn estimate used to run its reference transient first and time the 32 kicks from that run's edges, then run the kicked transient, so its two 194 ns runs ran one after the other. To let them run side by side, the kicks have to be timed before the reference exists.

Kicks timed for an assumed 4.000 GHz failed. At tt the oscillator ran at 3.9964 GHz in the pn bench's deck, so each 4 ns spacing slipped by 0.014 cycle and the kicks covered only half the cycle, with a 173 degree gap (`signoff sim` of the pn bench at tt, schematic). Kicks timed from a 64 ns preview run, extended at its last periods, still left a 46 degree gap, because the frequency keeps moving by about 0.1 cycle over the kicks as the centre tap settles.

The fix spreads the preview's kicks over 1.25 cycles instead of one, so the drift cannot open a gap. The estimate checks the largest gap between kick phases on the reference, and where it exceeds three even spacings it kicks again from the reference, as before. At tt the gap was 13.2 degrees, and the estimate gave -112.80 dBc/Hz against -112.77 in 4.5 minutes of wall time against about 9. The preview repeats the first 64 ns of the reference run, which costs about a third of one run in CPU.
