# Spur bench time step

The lock runs of the spur bench take most of its time, at about 14 s of CPU for each 8 ns reference cycle with a 2 ps largest step. A 4 ps step was tried to halve that. On one run at tt, sample 1, it moved the spur by 0.04 dB and the residual charge by 0.014 fC a cycle. In `signoff sim` of the spur bench at tt over ten samples, every sample then stopped in its search run at -10 ps of skew with "Timestep too small" at 11.94 ns, which is the second DIV edge. The same deck with a 2 ps step ran through, and so did the 4 ps deck at 0 ps of skew. The cause was not traced further, and the step stays at 2 ps.

The bench was cut in other ways instead. The search reads the second cycle's charge rather than the third, stops within a quarter picosecond of skew, and takes the offset from the final run's residual charge. The two hold runs for the pump currents and the first two search runs go side by side. In the same ten-sample run with the 2 ps step, each sample took 263 to 318 s of wall time with four samples side by side and the loop bench running as well, against 490 to 668 s in the sign-off run of commit c16dce5. Every sample took three tries.
