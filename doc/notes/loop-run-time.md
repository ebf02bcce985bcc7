# Loop run time and the two-run scheme

The whole transistor loop deck (pll_top with every analog block, the spine load and the bench's drivers, about 550 MOSFETs, 110 res_high_po and 110 MIM devices) was timed on a 50 ns slice: the free-run deck of the loop bench with the pump held, trapezoidal integration at a fixed 5 ps maximum step, one thread.

| Corner | Solver | CPU time for 50 ns |
|---|---|---|
| tt | KLU | 116 s |
| ss_hot | KLU | 109 s |

A 10 ns slice at tt took 29.8 s with the default sparse solver and 23.5 s with KLU, so the loop decks use KLU. Noise analyses keep the default solver.

At about 2.3 s a nanosecond, the 1.6 us settling run would take about 62 minutes a corner on transistors alone, which is more than the 25 minutes the plan allows. The loop bench therefore uses the two-run scheme at every corner:

- The settling run replaces the oscillator and the divider chain with the `oscdiv_behav` stand-in of `models/standins.sp`. Its tuning curve is the quadratic through the three settled frequencies that the bank search and the gain calibration read from the oscillator fixture at the same corner and step (DAC tap 3, 0.85 V and tap 12; note on the settling of the free-running oscillator), so it starts as soon as that run ends. The Newton free runs of the whole transistor deck that follow start from the fixture's settled slow nets, bring the check run's lock point within 0.3 MHz and run beside the settling run. PFD, pump, filter, DAC and bias stay transistors. It starts with REF 400 ps early and gives `lock_error_ps`.
- The check run is ten REF cycles of the whole transistor deck (trk_behav in the tracking DAC's place, as in the free runs, its supply current added from trk_dac's own operating point), started in lock from the settled slow nets with REF 100 ps early. It shows that each DIV period holds 32 tank cycles and that VCTRL rises (the pump's correction has the right sign), and gives `power_mw`.

After release the settling run still took 16 to 18 Newton iterations a step at tt, because the pump and the DAC's continuous comparator switch every REF cycle and the comparator sits near balance in lock (without the DAC it was 10, without the pump and the DAC 3). The settling run therefore uses Gear integration, which cut a 100 ns slice from 155 s to 106 s. It has no LC tank, so Gear's numerical damping of oscillators does not matter there. The check run keeps trapezoidal integration because it carries the tank.

Note that the stand-in leaves out the divider's delay and the oscillator's own dynamics, so the settling run's phase error is that of a loop whose oscillator is an ideal integrator with the measured gain.
