# Model transient run time

The first event-driven loop advanced the filter and the oscillator's phase with a matrix exponential (`scipy.linalg.expm`) at every probe of every edge. A 250-cycle run from a 400 ps step took 12 s, so the relock, drift relock and cold-start cases of one corner would have taken several minutes (model only, tt sample parameters).

The filter is now stepped in its own modes. Its three eigenvalues are computed once a run, and each step uses e^(λh) and the closed-form integrals of the modes for the oscillator's phase. The same run takes 0.07 s and gives the same errors to the printed precision, and `model.evaluate()` on the tt sample takes about 9 s.
