# Kicks over exactly one cycle

When the pn estimate began to time its kicks from the reference run itself, the kicks were first spread over exactly one cycle of that run (32 even shares, TN half a share after TP). At tt the estimate then read -115.55 dBc/Hz against -115.87 in the sign-off run of 3f87e67, with gamma rms 0.787 against 0.811. Its own checks showed the fault: the first kicked run's phase steps were fitted with a tail of 10 ns, the longest the fit allows, against 2.24 ns in the other run, the fit residual doubled to 84 urad, and the TN sensitivity differed from the TP one half a cycle on by 0.151 rms against 0.045 (development `signoff sim` runs of the pn bench at tt, extracted core).

The same spread gave the same figures with and without the restart from the settling run's state (-115.55 and -115.56 dBc/Hz), so the restart was not the cause. With the old kick pattern, spread over 1.25 cycles as the preview used to time it, the tails were 2.24 and 2.02 ns, the TN check 0.029 rms and the estimate -115.97 dBc/Hz. Only the kick phases differ between the two patterns, so the cause lies in which phases each kicked run holds. The kicks now spread over 1.25 cycles (`SPAN` in `benches/pn.py`), and the tests check that no gap between kick phases is wider than one share of that span.
