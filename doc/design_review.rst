Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below names a failing case found by working it through, the fix carried into the design, and the test or run that covers it. A finding whose part is not built yet says so, and its row or part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Phase margin fell to 52 to 54 degrees at ss_hot, because every R times C of the filter grows about 1.35 times there and the Cp pole moves in towards the crossover.
     - Serious
     - Rz 9.3 kohm, Cz 50 pF, Cp 1.4 pF, R3 8 kohm, C3 0.4 pF, Icp 315 uA, Kv 110 MHz/V.
     - Not built yet: the loop model and its rows bandwidth and phase_margin. The filter values are built (bench ``lpf_values``).
   * - R2
     - Oscillator benches without the divider and buffer inputs judged a tank the product never has.
     - Serious
     - The tank and osc benches load the tank with cml_div2_4g (loaded by cml_div2_2g), outbuf into the spine load, the bias block and wire estimates.
     - Benches ``tank`` and ``osc``, and the loop bench's free runs of the whole deck.
   * - R3
     - Band overlap fell below a third at ss_hot, because small MIM plates grow more than the varactor swing.
     - Serious
     - Varactor swing 95 fF and LSB 41 fF per side.
     - Row band_overlap at every corner (bench ``osc``).
   * - R4
     - Start-up gain was budgeted at 4 GHz and 27 C only, and falls to 2.25 in the lowest band at ss_hot.
     - Serious
     - The pair is sized for a gain of 3 in the lowest band at ss_hot, bank switch resistance counted.
     - Row startup_gain, the worst of the 16 bands (bench ``osc``).
   * - R5
     - A preset taken at another time step started the loop 3 to 5 MHz off.
     - Serious
     - The loop bench takes its code and VCTRL from free runs of the same deck at the same 5 ps step, and prints the error.
     - Loop bench figure free_error_mhz, which fails the bench above 2 MHz. Row model_agreement is not built yet.
   * - R6
     - REF passed a buffer that DIV did not, which took the static phase offset to the 50 ps lock limit.
     - Serious
     - Identical input buffers on both PFD inputs, a 150 to 200 ps reset pulse and pump mismatch within 5%.
     - Rows lock_typical and lock_corners (loop bench, static_offset_ps). The spur bench is not built yet.
   * - R7
     - The tank's 0.6 V level left the pfet varactor outside inversion and the CML inputs without headroom.
     - Serious
     - The varactor and the divider and buffer inputs are AC-coupled and biased from their own references.
     - Bench ``osc`` (tuning curve in every band, centre-tap voltage).
   * - R8
     - The PFD kept stale state through standby and paired each REF with the wrong DIV edge after wake.
     - Serious
     - PFD_RSTN holds the PFD clear and gates REF at its input. PFD_RSTN and CP_HIZ are released on the falling REF edge after div8.
     - The loop bench releases the PFD and pump in that order. Not built yet: the logic's wake sequence, rows relock and standby_current.
   * - R9
     - LOCK stayed high while the loop slipped a cycle every few windows.
     - Serious
     - Loss of lock on any window that is not exact, and LOCK only while the tracked code is inside 1 to 14.
     - Not built yet: the logic and its bench.
   * - R10
     - The bank search never counted band 0, so no target above every band raised CAL_FAIL.
     - Serious
     - Band 0 is counted whenever the decisions end there.
     - Not built yet: the logic and its bench.
   * - M1
     - The tracked DAC code is good to one LSB, not half.
     - Minor
     - The relock budget uses one LSB (7 MHz).
     - Not built yet: row relock.
   * - M2
     - The phase-noise budget used 27 C values at ss_hot.
     - Minor
     - Rp 305 ohm and A 0.5 V at 125 C.
     - Not built yet: row phase_noise.
   * - M3
     - The budget line for pump, PFD, bias, DAC and comparator was low.
     - Minor
     - 1.3 mA, 28 mW in all.
     - Row power (loop bench, transistor check run).
   * - M4
     - The loop deck holds over 500 transistors, not 250.
     - Minor
     - The run was timed and the two-run scheme adopted.
     - Loop run-time note in ``doc/notes``.
   * - M5
     - Short search windows raise false calibration failures.
     - Minor
     - The SEARCH field offers 256 and 512 cycles only.
     - Not built yet: the logic and its bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Warming in lock moves VCTRL by about 0.3 V over the temperature range, so a part that calibrated cold near the top of the window reaches tap 15, raises loss of lock and reruns the search in normal operation.
     - Serious
     - The tank's drift must be compensated (for example through the varactor bias) so that VCTRL stays within taps 1 to 14 between any two temperatures of the range.
     - Not built yet: a model case sweeping temperature in lock (pending row ``temperature_in_lock``).
   * - S2
     - STANDBY during the bank search freezes a trial code, and wake has no search, so the loop rails with CAL_FAIL low.
     - Serious
     - Wake runs the whole search unless CAL_DONE was set before standby, and a tracked code at 0 or 15 after pump release reruns it whether or not LOCK is set.
     - Not built yet: the logic bench case (pending row ``standby_during_search``).
   * - S3
     - One DAC_EN signal cannot select off, precharge and tracking, so the string could hold VCTRL in lock.
     - Serious
     - The DAC has a separate DRIVE input for its tap switch. The enables of each sequencer state are tabulated in the datasheet.
     - The DAC benches check precharge (DRIVE high) and tracking (DRIVE low). The loop bench drives the lock state of that table.
   * - S4
     - A divider reset to zero first rises 4 ns after release, not 1 ns, and the relock then overruns.
     - Serious
     - div8 resets to state 3, so OUT rises on the first CLK edge that samples RSTN high.
     - div8 bench ``div_div8``. Not built yet: the worst starting error on transistors at each corner, used by the relock model (pending row ``div8_release_error``).
   * - S5
     - Bandwidth is judged at one lock point a corner, and a trimmed pump code can hide a miss of the delivered part.
     - Serious
     - Evaluate bandwidth, phase margin, jitter and relock at ICP's reset value and at the lowest and highest oscillator gain over every lock point the search can leave, and report the worst.
     - Not built yet: the loop model (pending row ``gain_spread_rows``).
