# Stand-in phase set by the operating point

The first settling runs with `oscdiv_behav` began with the phase error at -1.4 ns instead of +400 ps, and VCTRL then swung between 0.07 and 1.7 V without locking. One such run also stopped with a time step too small at 0.77 us.

The cause was the stand-in's phase integrator. Its current source feeds a 1 F capacitor with a 1e12 ohm leak, and the loop decks compute an operating point instead of using `uic`, so the operating point set the phase to that current times the leak resistance (about 1e15 rad) and the capacitor's `ic` was ignored. The fix feeds the integrator only after time zero and adds the starting phase inside the sine, in both `oscdiv_behav` and `osc_behav` (`models/standins.sp`).

A second, smaller error came from the REF source. Its pulse began at the intended edge time, so the 100 ps edge crossed half supply 50 ps late and the step was 350 ps instead of 400 ps. The loop bench now starts the pulse 50 ps early.
