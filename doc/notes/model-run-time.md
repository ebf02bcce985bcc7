# Model transient run time

The first event-driven loop advanced the filter and the oscillator's phase with a matrix exponential (`scipy.linalg.expm`) at every probe of every edge. A 250-cycle run from a 400 ps step took 12 s, so the relock, drift relock and cold-start cases of one corner would have taken several minutes (model only, tt sample parameters).

The filter is now stepped in its own modes. Its three eigenvalues are computed once a run, and each step uses e^(λh) and the closed-form integrals of the modes for the oscillator's phase. The same run takes 0.07 s and gives the same errors to the printed precision, and `model.evaluate()` on the tt sample takes about 9 s.

## Oscillator noise beside the tuning

The model bench's longest step is the oscillator-noise estimate of the pn bench, which needs the lock point. It used to start after the band search and the tuning curve, about 120 s into the bench, and ended the bench about 320 s later. The band table gives the same lock point within about 1 mV at tt, ss_hot and ff_cold (0.9346 against 0.9337 V, 0.9712 against 0.9711 V and 0.7753 against 0.7752 V in the sign-off run of commit 4e50ab3), so the estimate now starts at once at the table's point. After the tuning, the bench keeps it where the tuned point has the same code and lies within 5 mV, and otherwise runs the estimate again at the tuned point; the figure `osc_noise_vctrl_v` says where it was made. In a development `signoff sim` at tt (build/dev/model1) the bench took 348 s beside other runs, the noise estimate ended last at 337 s and the tuning at 83 s, and the oscillator's noise moved from -117.635 to -117.650 dBc/Hz and the jitter from 0.47683 to 0.47681 ps.
