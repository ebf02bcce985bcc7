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
     - Rows bandwidth and phase_margin (bench ``model``), with the filter values that the model bench measures at each corner.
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
     - Loop bench figure free_error_mhz, which fails the bench above 2 MHz, and row model_agreement.
   * - R6
     - REF passed a buffer that DIV did not, which took the static phase offset to the 50 ps lock limit.
     - Serious
     - Identical input buffers on both PFD inputs, a 150 to 200 ps reset pulse and pump mismatch within 5%.
     - Rows lock_typical and lock_corners (loop bench, static_offset_ps), and the spur bench's static_offset_ps for every mismatch sample.
   * - R7
     - The tank's 0.6 V level left the pfet varactor outside inversion and the CML inputs without headroom.
     - Serious
     - The varactor and the divider and buffer inputs are AC-coupled and biased from their own references.
     - Bench ``osc`` (tuning curve in every band, centre-tap voltage).
   * - R8
     - The PFD kept stale state through standby and paired each REF with the wrong DIV edge after wake.
     - Serious
     - PFD_RSTN holds the PFD clear and gates REF at its input. PFD_RSTN and CP_HIZ are released on the falling REF edge after div8.
     - The logic bench's standby cases check the release order and times. Rows relock (bench ``model``) and standby_current (bench ``standby``).
   * - R9
     - LOCK stayed high while the loop slipped a cycle every few windows.
     - Serious
     - Loss of lock on any window that is not exact, and LOCK only while the tracked code is inside 1 to 14.
     - Logic bench cases ``slipping_loop``, ``drifted_lock_point`` and ``code_at_end_before_lock``.
   * - R10
     - The bank search never counted band 0, so no target above every band raised CAL_FAIL.
     - Serious
     - Band 0 is counted whenever the decisions end there.
     - Logic bench cases ``target_above_every_band``, ``target_below_every_band`` and ``target_in_band0_upper_half``.
   * - M1
     - The tracked DAC code is good to one LSB, not half.
     - Minor
     - The relock budget uses one LSB (7 MHz).
     - Row relock (bench ``model``), which starts from one LSB of frequency error.
   * - M2
     - The phase-noise budget used 27 C values at ss_hot.
     - Minor
     - Rp 305 ohm and A 0.5 V at 125 C.
     - Row phase_noise (bench ``pn``) at every corner, with the corner's own temperature.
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
     - Logic bench cases ``register_writes_during_search`` and ``register_writes_during_standby`` (bad values are refused).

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
     - The model's temperature case (figures temp_tap_min and temp_tap_max of bench ``model``). The drift is not compensated yet, so the pending row ``temperature_in_lock`` stands (finding L3).
   * - S2
     - STANDBY during the bank search freezes a trial code, and wake has no search, so the loop rails with CAL_FAIL low.
     - Serious
     - Wake runs the whole search unless CAL_DONE was set before standby, and a tracked code at 0 or 15 after pump release reruns it whether or not LOCK is set.
     - Logic bench cases ``standby_during_search`` and ``code_at_end_before_lock``.
   * - S3
     - One DAC_EN signal cannot select off, precharge and tracking, so the string could hold VCTRL in lock.
     - Serious
     - The DAC has a separate DRIVE input for its tap switch. The enables of each sequencer state are tabulated in the datasheet.
     - The DAC benches check precharge (DRIVE high) and tracking (DRIVE low). The loop bench drives the lock state of that table.
   * - S4
     - A divider reset to zero first rises 4 ns after release, not 1 ns, and the relock then overruns.
     - Serious
     - div8 resets to state 5 with OUT high and samples RSTN on a rising CLK edge, so OUT first rises seven counts after the release, within 0.75 ns of the next REF edge.
     - div8 bench ``div_div8``, and the model bench's release runs at eight moments of the 1 GHz cycle at each corner, whose worst error the relock model takes. Those runs found a four-count slip, which is now mended (note on the divider release slip).
   * - S5
     - Bandwidth is judged at one lock point a corner, and a trimmed pump code can hide a miss of the delivered part.
     - Serious
     - Evaluate bandwidth, phase margin, jitter and relock at ICP's reset value and at the lowest and highest oscillator gain over every lock point the search can leave, and report the worst.
     - Rows bandwidth, phase_margin, jitter and relock (bench ``model``), each the worst over the lowest and highest lock-point gain with the pump code that the logic's gain calibration chooses. The model bench also prints the figures at the fixed code 4 (``bw_fixed_code4_mhz``).

Review of the first loop
------------------------

The landed netlists, benches and waveforms of the first closed loop were read as at a design review. Figures below are schematic and come from the model bench (``model``) unless another bench is named. The sign-off run that gives the figures of every row at every corner is named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the fixed 315 uA pump (ICP code 4) the closed-loop bandwidth at tt spans 2.93 to 3.93 MHz over the lowest and highest gain of the lock points that the search can leave (94 to 123 MHz/V), against 1.75 to 3.25 MHz. Over the corners the lock-point gain spans 77 to 140 MHz/V, so no fixed pump current meets the row.
     - Serious
     - The logic measures the oscillator gain itself: it counts both DIV edges over 1024 REF cycles with the filter precharged to DAC taps 3 and 12, and takes the pump code from the difference of the two counts (datasheet, control logic). The plan change had its own review (next table). The model evaluates bandwidth, margin, jitter and relock with the code that this calibration picks at each corner.
     - Rows bandwidth and phase_margin at every corner. Logic bench cases ``gain_calibration_*``. The model bench prints the fixed-code figures (``bw_fixed_code4_*``) beside the rows.
   * - L2
     - The loop settled with a static phase offset of -35 to -38 ps at tt and ss_hot, against 15 ps in the plan. The pump's 1 to 3% current mismatch over the reset overlap explains about 5 ps.
     - Serious
     - Cause found with a short bench (``benches/offset.sp``): most of it is the oscillator stand-in's slow DIV edge (about 350 ps), which the detector's input gates see 23.5 ps later than the 100 ps REF edge at tt. With div8 on transistors driving DIV the offset is -19.9 ps at tt and -14.3 ps at ss_hot. The rest is the pump's switch timing at the high tt lock point and the HIZ line kicked through its 1 kohm driver. The detector's input gates now have 8 um series nfets and 2 um pfets, so a slow edge is seen nearly as early as a fast one, and a 0.5 pF capacitor holds the pump's HIZ line. A first try of this change lost the UP current in two spur mismatch samples, because the spur bench started the detector from its operating point. The bench now clears the detector for its first nanosecond, and with that every one of its 10 samples at tt reads both pump currents and gives -102.1 to -111.9 dBc with offsets of -16.7 to +3.4 ps. In a whole ``.ci/run`` of commit 98838cc on a clean clone the loop settled at -10.0 ps at tt, -3.3 ps at ss_hot and +8.8 ps at ff_cold (note on the static phase offset in lock).
     - The spur bench's static_offset_ps for each of its 10 mismatch samples, and the loop bench's static_offset_ps. Row lock_corners at every corner.
   * - L3
     - Warming in lock walks the tracked DAC code to its end. The tank drifts by -665 kHz/K at tt, -790 kHz/K at ss_hot and -480 kHz/K at ff_cold, so between calibration at one end of -40 to 125 C and operation at the other VCTRL would have to reach -1.1 to 2.4 V, far outside taps 1 to 14.
     - Serious
     - Not fixed. Over the range the drift exceeds what the varactor can tune in one band. ``make drift-split`` splits it: holding the oscillator's reference current leaves -408, -553 and -166 kHz/K, and adding a temperature term of 3.37 mV/K on the varactor wells leaves +32, -77 and +148 kHz/K. Both bounds use ideal stand-ins, and both still take VCTRL outside taps 1 to 14 at ss_hot and ff_cold. No fixed term can hold every process corner, so the compensation has to be closed around the loop: a slow actuator, moved by the logic while the tracked code leaves the middle taps, with a reference current that has no temperature term. That changes the plan and is not built (note on temperature in lock). The model's temperature case (figures ``temp_tap_min``, ``temp_tap_max``, ``temp_vctrl_min_v`` and ``temp_vctrl_max_v``, with the tracking lag at a 10 K/ms slew) shows the miss at every corner.
     - Pending row ``temperature_in_lock``, with the model's figures and the three bounded attempts.
   * - L4
     - The bias current spans 12 to 39 uA over crossed resistor corners, so the core's current and amplitude follow it.
     - Minor
     - The pn bench was run once at the lowest-current crossing (ss, -40 C, 1.71 V, resistors and capacitors high). It gives -106.9 dBc/Hz at 1 MHz, with the tail group at -107.6 dBc/Hz and the amplitude at 0.96 V, which misses the -108 dBc/Hz row by 1.1 dB.
     - Listed case ``crossing_bias_spread`` in ``signoff/pending``.
   * - L5
     - The osc bench read the pair's gm by device name, which an extracted netlist renames.
     - Minor
     - The bench finds the pair in ``$SIGNOFF_NETLIST`` by terminal nets (gate on one tank port, drain or source on the other), whatever the names, and sums the gm of every device of each side. The start-up gain at tt is 4.251, as before.
     - Row startup_gain (bench ``osc``), and the parser's tests in ``tests/test_osc.py``, including a pair split into 160 renamed devices.
   * - L6
     - ``doc/tuning_tt.png`` drew 15 of the 16 bands as straight lines between their window ends.
     - Minor
     - ``make tuning`` runs the osc bench over every code at ten VCTRL points from 0.4 to 1.3 V, and the plot draws those simulated points.
     - ``doc/tuning_tt.png``.

Review of the loop-gain calibration
-----------------------------------

The change of plan for L1 (the gain calibration, the new ICP_OVR and REG_ERR bits, the 12-bit COUNT and the STATE register) was reviewed by a reviewer who had only the specification and the changed plan, working concrete cases. The plan gave no filter values, so the reviewer fitted a typical loop to the plan's figures for the corner cases. Codes C1 to C10 are the reviewer's R1 to R10.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The code is taken from the gain between taps 3 and 12, but the loop runs at the lock-point gain, 68 to 100 MHz/V at ff_cold. With PFD and Icp·Rz spread the reviewer's loop reached 1.75 MHz at ff_cold.
     - Serious
     - No change to the calibration. The model judges the rows at the lowest and highest lock-point gain with the code that the chord gives.
     - Rows bandwidth and phase_margin at every corner (bench ``model``). At ff_cold the bandwidth is 2.32 to 3.06 MHz (sign-off run named in the README).
   * - C2
     - The taps scale with VDD, which moves the measured chord by about 5% at the supply corners.
     - Serious
     - The model now scales every tap with the corner's supply (note on the tail noise count), so the code it takes is the one the chip takes at 1.71 and 1.89 V.
     - Rows bandwidth and phase_margin at ss_hot and ff_cold.
   * - C3
     - A count window that is not locked to DIV reads each count one high or low, so d can be two counts off and the code one step off.
     - Serious
     - Not changed. The model prints the bandwidth with the count two either side (``bw_count_spread_low_mhz``, ``bw_count_spread_high_mhz``). At ss_hot the low end falls to 1.50 MHz (sign-off run named in the README). In the model, windows of 2048 and 4096 cycles only move which parts sit next to a threshold, and so do moved thresholds. The worst case needs the bandwidth at one code to span under about 1.55 to 1, against 1.63 to 1 at ss_hot (note on gain count quantisation). The model has since replaced these two figures with the reachable codes and ``bw_adjacent_*`` (V2 of the review of the tuning rework).
     - Listed case ``gain_count_quantisation`` in ``signoff/pending``.
   * - C4
     - A stuck DAC gives d = 0 and a reversed gain a negative d, and either would take an extreme pump code.
     - Serious
     - A difference outside 12 to 48 counts raises CAL_FAIL and keeps ICP at 4.
     - Logic bench cases ``gain_calibration_fails_at_scale_0.30`` and ``gain_calibration_fails_reversed_0.50``.
   * - C5
     - A write of ICP during the calibration is overwritten, and DAC_OVR might disturb the counts.
     - Serious
     - Not changed. ICP_OVR is taken when a sequence starts, and with it set the written ICP is kept. The gain counts always use taps 3 and 12, whatever DAC_OVR holds.
     - Logic bench case ``register_writes_during_search``.
   * - C6
     - Standby before CAL_DONE reruns the whole sequence on wake, and a drift in standby moves the lock point under the held pump code.
     - Minor
     - The rerun is the intended behaviour (S2). The drift case is evaluated by the drift relock only.
     - Logic bench case ``standby_during_search``, stretch row drift_relock.
   * - C7
     - The filter may not settle to a quarter count within 40 cycles of a 0.54 V tap step.
     - Minor
     - The settling wait before each gain count is now 63 cycles (504 ns). The model bench's run ``gain_taps`` steps the DAC from code 8 to 3 and 3 to 12 on transistors, with DAC_DRIVE high, the filter, the idle pump and the core's VCTRL pin. It prints the VCTRL left when each count starts (``gain_tap_residue_mv``) and the counts that the remainder adds at the highest gain (``gain_tap_count_error``). In the sign-off run of commit d16a4bd it left at most 0.40 mV and 0.0003 counts (ss_hot), against a quarter count. The bench starts its count 63 cycles after the step. The logic reads DIV through its two-flop synchroniser, the Gray decode and the window's hold register, so its count starts about 4 cycles earlier. Taken 59 cycles after the step, the same waveforms give at most 0.62 mV and 0.0004 counts. That figure was computed from the saved run; the bench still uses 63.
     - Figures ``gain_tap_residue_mv`` and ``gain_tap_count_error`` of bench ``model`` at every corner.
   * - C8
     - The calibration adds 17 us, so cold start misses the 12 us stretch row.
     - Minor
     - Accepted. The model's cold start is 29.1 us.
     - Stretch row cold_start, listed in ``signoff/pending``.
   * - C9
     - COUNT is read in two bytes and can tear, and the DIV counter is a clock domain of its own.
     - Minor
     - A COUNT_LOW read with the read strobe REG_RE high captures bits 11:8, and COUNT_HIGH returns that copy, so a count that ends between the two reads cannot tear the pair. The flow's SDC times the DIV domain at 7 ns, the fastest that the bank search reaches, as a clock asynchronous to REF (note on the logic through the stock flow).
     - Logic bench case ``count_read_across_count_end``. Rows flow_violations, setup_slack and hold_slack (bench ``flow``).
   * - C10
     - The plan gives no filter values at the corners.
     - Note
     - The model bench measures Rz, Cz, Cp, R3 and C3 and the loads on VCTRL at each corner and prints them (``rz_kohm`` and the rest).
     - Bench ``model`` at every corner.

Review of the calibrated loop
-----------------------------

A clean-clone sign-off run of the calibrated loop with the drawn core was read as at a design review: the leaves, the model, the phase-noise grouping, the notes, the lock and phase-noise plots and the loop bench's logs. Codes V1 to V8 are that review's. The circuits of V1 and the fixes of V3, V6 and V8 are built with the drift-tracking change below. V2 and V5 are built with the calibration-outcome and release changes (review R1 to R9 below). V4, the settled start of the free runs and the check run, is built with the settled-start change (note on the settling of the free-running oscillator). V7, the bench folder's reorganisation, is not built yet, and its case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The tank drifts -501 to -763 kHz/K on the extracted core. Calibrated with VCTRL at the window's centre, about +-0.39 V to taps 1 and 14 at about 90 MHz/V holds only about +-45 K before the tracked code reaches 0 or 15, LOL is raised and a 29 us search stops the PHY's clock. No fixed compensation holds every process corner.
     - Serious
     - The drift-tracking change (next table): a reference with no temperature term, a varactor bias that follows its own threshold with a fixed term for the coil's copper, and a tracking varactor driven by trk_dac, which the logic will walk in lock. The circuits are built. The osc bench's two free runs 40 K apart now give -177 kHz/K at tt, -279 at ss_hot and -48 at ff_cold (extracted core, development run of the merged circuits, osc bench). The tracker in the logic and its model are not built.
     - Rows temperature_tracking_low, temperature_tracking_high and track_step at every corner, with the tracker in the logic (``rtl/midrune_track.sv``) and in the model (``model/tracker.py``). The osc bench's ``drift_cold_khz_k``, ``drift_hot_khz_k``, ``drift_span_mhz``, ``trk_range_up_hot_mhz``, ``trk_range_down_cold_mhz`` and ``trk_margin`` at every corner.
   * - V2
     - At ss_hot the calibration chose pump code 2 from a count difference of 31, and with the count two either side the bandwidth is 1.48 MHz, below 1.75. At ff_cold it is 3.30 MHz, above 3.25. The bandwidth at one code spans 1.63 to 1 over the lock points that the search can leave.
     - Serious
     - The model sweeps every code that the calibration can choose at the corner. Each count reads the floor or the ceiling of its exact value on the corner's tuning curve, widened by 0.02 count for DIV's duty and by the tap's settling error, so the difference takes three values. At each sign-off corner they reach one code (differences 25 to 27, 28 to 30 and 19 to 21 at tt, ss_hot and ff_cold), and the bandwidth over that code at both lock-point gains is 2.38 to 2.80, 2.18 to 2.49 and 2.09 to 3.03 MHz (model on the parameters of the sign-off run of commit 5fc929b). ``pm_deg`` is the worst margin over the same codes. A part whose difference lies next to a threshold can still take a neighbouring code, which the model prints as ``bw_adjacent_low_mhz`` and ``bw_adjacent_high_mhz`` (1.86 to 3.39 MHz at ff_cold). That case stays pending as ``gain_count_quantisation`` (note on gain count quantisation).
     - Rows bandwidth_calibrated_low and _high and phase_margin at every corner. The model bench's ``gain_count_exact``, ``gain_count_diff_min``, ``gain_count_diff_max`` and ``bw_adjacent_*``. Known-answer tests of the difference range and the reachable codes in ``tests/test_model_counts.py``.
   * - V3
     - At ss, -40 C, 1.71 V one band spanned 84 MHz and the tuning curve flattened to 35 MHz/V above 1.15 V. At ff, 125 C, 1.71 V one band spanned 62 MHz. Against a bank step of 33 to 44 MHz the overlap row cannot hold there.
     - Serious
     - The main varactor is five pfet_01v8_lvt sections whose wells are each a string tap plus the |Vgs| of a replica follower with the varactor's own fingers, so the C-V curves stay put on VCTRL at every corner, and no well needs to sit above VDD except at ss_cold (note on the flat varactor). The osc bench prints the gain spread over 0.55 to 1.15 V in the lowest, the lock and the top band (``kv_spread``), the smallest band span and the largest bank step.
     - Rows band_overlap and band_high at every corner. The osc bench's ``kv_spread``, ``band_span_min_mhz`` and ``span_step_ratio``, and the crossing runs (``make crossings``) on the extracted core.
   * - V4
     - The ten-cycle check run follows the model within 20.6, 46.6 and 6.7 percent at tt, ss_hot and ff_cold, because only VCTRL and the tank's nodes get initial conditions and the rest settle during the run.
     - Serious
     - Built. The whole transistor deck run free for 1 us from its operating point showed the wells and coupling nodes carrying the first 400 ns. The bench now reads the search's frequencies from the oscillator fixture after 300 and 200 ns plateaus, runs the fixture 450 ns at the 4 GHz point, and starts the loop deck from its 88 slow nets, with the tank's coil energy and each net's jump at the swing's onset corrected (note on the settling of the free-running oscillator). Started that way at ss_hot the whole deck moved by 0.15 MHz over 300 ns, against 7.5 MHz by 400 ns from the operating point, and the check run followed the model within 4.69 percent at tt and 2.39 at ff_cold in development runs (27.2 and 2.9 before).
     - The loop bench's second comparison ``model_error_check_pct`` at every corner, and ``lock_run_drift_mhz`` and ``deck_offset_mhz``.
   * - V5
     - The first DIV edge after div8's release follows REF by 1.02 to 1.89 ns, against the plan's 1 ns, and relock is 1.82 us at ss_hot.
     - Minor
     - Built. div8 resets to state 5 and samples its release on the rising CLK edge, and its release deck gives -0.71 to +0.42 ns over the three corners on the schematic (note on centring the divider release). In the sign-off run of commit b511039 the worst of the model bench's eight moments is -649, -487 and -643 ps at tt, ss_hot and ff_cold, and relock is 1.248, 1.360 and 1.248 us.
     - Row relock and the model bench's ``div8_release_error_ps`` at every corner.
   * - V6
     - The oscillator's reference spread 12 to 39 uA over crossed corners. Phase noise at the lowest-current crossing was -106.9 dBc/Hz and the check run drew 39.5 mW at the highest.
     - Minor
     - IBP_VCO comes from a pnp reference of a delta-Vbe share and a Vbe share over one res_high_po, flat within 1.8 percent over -40 to 125 C and 1.71 to 1.89 V at every process and passive pairing, and 17.2 to 24.3 uA over every crossing (bias_start, schematic, note on the bias block). Because it goes as 1/R it is 17.6 uA at ss_hot and 23.7 uA at ff_cold, and the core was resized for that.
     - The osc bench's ``ibp_vco_cold_ua``, ``ibp_vco_mid_ua`` and ``ibp_vco_hot_ua`` (-40, 40 and 125 C) at every corner. At the four crossings on the extracted core (``make crossings``, sources of commit ffa956e, note on the crossing-corner runs) the reference spans 17.66 to 23.67 uA, the phase noise at 1 MHz is -114.3 to -117.0 dBc/Hz (-116.2 at the lowest-current crossing), and the loop bench's check run at ss, 125 C, 1.71 V with resistors and capacitors low draws 34.2 mW against 36.
   * - V7
     - The bench folder holds 33 files of three kinds, and benches/loop.py and benches/model.py import each other.
     - Minor
     - Not built. It belongs to the reorganisation of the benches.
     - The configuration and results unchanged after the move.
   * - V8
     - At ss_hot the pn bench's tank group was -116.0 dBc/Hz at 0.94 V of differential amplitude, where the coil alone gives about -119 dBc/Hz.
     - Minor
     - The tank bench prints the loaded Q at the band that holds 4 GHz (``q_loaded``, with the pair's own -gm/2 taken out), and the pn bench splits the tank group into the coil and the bank (``pn_coil_dbc``, ``pn_bank_dbc``). In the clean-clone run of commit bd7c06a (extracted core) the bank gives -146.9, -134.1 and -139.4 dBc/Hz at tt, ss_hot and ff_cold against the coil's -125.6, -115.6 and -120.5, 18.5 to 21.3 dB below it, so the bank's switches were not resized; the tank group's excess at ss_hot comes from the coil, whose copper loss rises with temperature.
     - The tank bench's ``q_loaded`` and the pn bench's ``pn_coil_dbc`` and ``pn_bank_dbc`` at every corner.

Review of the drift-tracking change
-----------------------------------

The change of plan for V1 (a steady reference, a threshold-following varactor bias, a tracking varactor, trk_dac and a tracker in the logic) was reviewed by a reviewer who had only the specification and the changed plan, working concrete cases with numbers. Codes D1 to D8 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Calibrated at -40 C and warmed to 125 C, every hertz of drift goes one way. With 88 MHz left after the reference fix, 1.3 times that plus the search's 0.3 band exceeded the 93 MHz that 31 steps of 3 MHz give.
     - Serious
     - The range is budgeted on each side of mid-code as 1.3 times the drift curve's span over -40 to 125 C plus 0.3 of the lock band's span, with 7 bits. The osc bench measures the range at codes 0, 32, 64, 96 and 127 at the lock band and 0.85 V x VDD / 1.8, each side at the temperature end where it is spent (T5).
     - The osc bench's ``trk_range_up_hot_mhz``, ``trk_range_down_cold_mhz``, ``trk_budget_mhz`` and ``trk_margin`` at every corner. Where the margin is under 1 the case is listed in ``signoff/pending``.
   * - D2
     - A new search from TRK at its end resets it to mid-code, and 61 to 81 MHz of that jump is still settling behind the RC during the search. VTRK starts at 0 V at power-up and decays in standby if the string is off.
     - Serious
     - trk_dac has a bypass switch across its filter, with a booster string powered while the bypass is closed, and its string has no enable, so VTRK holds in standby (2.5 uA at tt in the standby bench). The logic closes the bypass for 250 REF cycles (2 us) after reset, a search start and an override, because the jump down to code 63 takes 1.5 us at ss, -40 C, 1.71 V, and the precharge before the search and the gain counts lasts until the hold has ended.
     - The model bench's ``trk_bypass_settle_ns`` at every corner, row standby_current, and the logic bench's cases of a search started with TRK at either end, of reset in every tracking state and of standby entered during a hold.
   * - D3
     - Moving the main varactor's wells gives no range, because holding 4 GHz against a drift needs a fixed change of capacitance.
     - Serious
     - A separate tracking varactor of three pfet_01v8_lvt sections on VTRK, a quarter of each floating and three quarters grounded, its minimum capacitance counted in the top band.
     - Rows band_high and core_cm_ratio on the redrawn core. Fault ``tracking_varactor_floating``.
   * - D4
     - With a 62 MHz span at a crossing and a 43.5 MHz bank step the overlap is 0.30, and 0.14 with the step at +22 percent.
     - Serious
     - The band must span at least 1.5 times the largest bank step at every corner and crossing. The osc bench prints both.
     - Row band_overlap, the osc bench's ``span_step_ratio`` at every corner, and the crossing runs.
   * - D5
     - One code step gave 2.5 ps of phase error at ss_hot, above the 2 ps of the plan.
     - Minor
     - trk_dac's filter is res_high_po and MIM, so it follows Rz times Cz over the corners, with a 63% time of 40.8 us at ff_cold (model bench, schematic). The model puts the largest measured step per code, shaped by trk_dac's step on transistors, through the loop's error transfer.
     - Row track_step at every corner.
   * - D6
     - With a dead band of taps 6 to 9, a wake after a 40 C drift could reach code 15.
     - Minor
     - The dead band is the pair of taps 7 and 8. A window is above when the lower code of the dithering pair is 8 or more, below when the upper is 7 or less.
     - Stretch row drift_relock, with the worst 40 K segment of the measured drift curve, and the logic bench's case of a wake after a drift.
   * - D7
     - STATUS had no room for TRK_LIMIT.
     - Minor
     - TRK_LIMIT is STATUS bit 6, and TRK_OVR is CTRL bit 6. TRK and TRKCFG are registers 10 and 11.
     - The logic bench's register cases and its cases at both ends of TRK's range.
   * - D8
     - No bench swept TRK, so a wholly floating tracking element would go unseen.
     - Minor
     - The tank and core benches measure the ratio at tracking codes 0, 64 and 127, and the band rows at mid-code.
     - Rows cm_ratio_low, cm_ratio_high and core_cm_ratio. Fault ``tracking_varactor_floating``, which draws the grounded part on the floating gate node in the schematic and the layout and moves the ratio to 2.347 at tt.

Review of the tuning rework
---------------------------

A clean-clone sign-off run of commit a54a03e was read as at a design review, and the changed plan was reviewed by a reviewer who had only the specification, the plan and the recorded figures. Codes T1 to T10 are that review's. T1 and T5 are built with the drift tracker, T6 to T8 with the phase-noise table, the short layout script and the ratio sweep, and T9 and T10 with the relock change below. The fix of T2 to T4 was designed and measured, but it is not in the product, because it moved bandwidth_calibrated_high at ff_cold past its limit; its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The osc and model benches took the drift from one free run 40 K above the corner's temperature, so from 125 to 165 C at ss_hot and only from -40 to 0 C at ff_cold (-51 kHz/K, while about -300 kHz/K near 125 C), at a VCTRL other than the tracker's.
     - Serious
     - Free runs at -40, 40 and 125 C at the corner's process and supply, at the lock band with TRK at 64 and VCTRL between taps 7 and 8 scaled by VDD, and a quadratic through the three (``model/drift.py``). The tracking-range budget takes the curve's span, the temperature sweep the whole curve and the drift relock its worst 40 K segment. No bench runs outside -40 to 125 C. Development runs give -73 and -204 kHz/K for the cold and hot segments at ff_cold (note on the drift inside the range).
     - The osc and model benches' ``drift_cold_khz_k``, ``drift_hot_khz_k`` and ``drift_span_mhz``, rows temperature_tracking_low and _high, the stretch row drift_relock, and known-answer tests of the curve (``tests/test_model_drift.py``).
   * - T2
     - At ss, 1.71 V and -40 C the centre-tap capacitor, a pfet_01v8 from CT to VDD with its gate on the tap, is below threshold and gives 11.2 pF, and the ratio reaches 2.230 to 2.334 against 2.2.
     - Serious
     - Designed, not in the product yet: C3 as an nfet_01v8_lvt of 3360 fingers of 5 by 0.5 um with its gate on VDD and its channel on the tap, so it stays in strong inversion. The tank bench prints C3 (``c3_min_pf``): 79.3 to 83.6 pF over the corners, the crossings and both temperature ends. The ratio at ss, -40 C falls to 1.996 to 2.100, and the rise from 125 C to -40 C in the highest ratio from 0.186 to 0.013 (note on the centre-tap capacitor). The kit's accumulation varactor was tried first and dropped for its series resistance at 8 GHz. In a clean-clone run the nfet moved bandwidth_calibrated_high at ff_cold to 3.337 MHz through the gain counts' quantisation, so vco_source keeps the pfet until the gain calibration holds with it.
     - Rows cm_ratio_low_temperature and cm_ratio_high_temperature (tank bench at -40 and 125 C at each corner), the tank bench's ``c3_min_pf``, and known-answer tests of the C3 reading (``tests/test_tank.py``).
   * - T3
     - Centring the ratio by one corner's phase noise would put ss at -40 C above 2.2.
     - Serious
     - The centre is judged from the whole set: every band, TRK 0, 64 and 127, both window ends, each corner at its own temperature and at -40 and 125 C, and the four crossings. With the nfet C3 that set spans 1.996 to 2.122 (development runs on the sources of commit f924579), inside the rows with 3.7% of room at the top, but centred at 2.06. It was not moved further, for the reason in T4, and ``cm_ratio_centre`` lists it. Phase noise is recorded against the ratio and was not used to pick it.
     - Rows cm_ratio_low, cm_ratio_high and the two temperature rows, ``cm_ratio_centre`` in ``signoff/pending``, and the ratio sweep (T8).
   * - T4
     - A lower k costs the start-up gain at ss_hot, and more grounded capacitance costs the top band.
     - Serious
     - k stays 0.40 and Q 10. C3 was mended first, and a larger C3 (80 instead of 40 pF) took the set down by 1.5% without touching the tank's differential capacitance. Moving floating capacitance to ground in every band would need the main varactor's gate grounded at the common mode, which loads VCTRL behind its 5.5 kohm feed and costs phase margin by estimate, or a second gate feed in a redrawn core. Neither was built. With the nfet, band_high, startup_gain and the VCTRL load held (osc bench at ss_hot 4.137 GHz and 2.67, tank bench 732 to 780 fF).
     - Rows startup_gain, band_high and the ratio rows at every corner, and ``cm_ratio_centre``.
   * - T5
     - Each side of the tracking range was measured at the corner's own temperature, although warming spends the side that raises the frequency at 125 C and cooling the other at -40 C, where each is 12 to 15 percent smaller.
     - Serious
     - The tracking codes 0, 32, 64, 96 and 127 run at -40 and 125 C. The side above mid-code is judged at 125 C and the side below at -40 C, and the model interpolates the two curves in temperature.
     - The osc bench's ``trk_range_up_hot_mhz``, ``trk_range_down_cold_mhz`` and ``trk_margin`` (under 1 at ss_hot and ff_cold, listed as ``trk_range``), and rows temperature_tracking_low and _high.
   * - T6
     - The datasheet's phase-noise table did not match the run that it named.
     - Minor
     - ``doc/results_table.py`` writes the table by source from the pn bench's logs of the same run as the results table, and fails on a missing figure.
     - ``tests/test_results_table.py`` and the datasheet's table.
   * - T7
     - The core's layout script had grown to 1073 lines with a band planner and a route-clearance search.
     - Minor
     - The script was cut to 598 lines (683 with the well filters drawn later). Positions and routes are typed into its variable block, and the tap string and the reference share one serpentine. The GDS XOR against the former script's is empty on every layer, and the extracted netlist is the same byte for byte (note "A short layout script"). Nothing checks route clearances any more, so a change of a device size needs its positions worked out again.
     - DRC, LVS and the extraction of ``signoff/vco_core.toml``, and both layout fault patches.
   * - T8
     - A ratio sweep in CI would break the CPU budget.
     - Minor
     - ``make ratio-sweep`` moves k from 0.31 to 0.54 with each coil half retuned so that the differential inductance stays, and runs the tank and pn benches at tt and ss_hot. It stays out of CI, and its plot is in the datasheet with its run.
     - ``doc/ratio_phase_noise.png`` and the note "Phase noise against the common-mode ratio".
   * - T9
     - The settling run settles at -8.6 ps at tt and -11.3 ps at ss_hot, while the PFD and pump bench gives -3.4 ps at tt.
     - Minor
     - Isolated block by block (note "Static offset of the settling run"): the pump at the lock point's VCTRL and code, the loop bench's slower REF edge, the stand-in's slower DIV edge and the detector's output loads sum to -8.8 ps at tt and -9.8 ps at ss_hot (schematic runs, build/dev/offset). Leakage onto VCTRL and Cz is under 0.1 ps. The ss_hot settling run had not settled by its end, and run longer it settles at -8.0 ps. Nothing in the circuits was changed.
     - The loop bench's settled offset and the note.
   * - T10
     - The oscillator's frequency moves after VCO_EN rises, and the relock model took the tank as steady.
     - Serious
     - Measured on the osc bench's deck over 2.2 us at each corner (note "Oscillator frequency after a wake"). The wells settle within about 400 ns, before the pump's release, but VTRK was left 81 to 100 mV low behind its filter, 7 to 14 MHz. TRK_BYPASS is now closed through the wake, which brings the tank within 1.32 MHz of its settled frequency at the release (ss_hot, on the core with the well filters), and the relock and drift relock take the measured offset and slope (``model/wake.py``). The wells' followers were not changed, because they settle before the release.
     - Rows relock and drift_relock with the wake offsets, ``relock_steady_us`` beside them, and ``make wake-trajectory``.

Review of the drift tracker in the logic
----------------------------------------

The tracker's logic changed the plan's drift-tracking and logic sections (the 2 us bypass hold, the precharge that waits for it, TRKCFG's step rate, the window rule, TRK_LIMIT and TRK_OVR, and the 32-bit cosimulation vector). The change was reviewed by a reviewer who had only the specification and the changed plan, working concrete cases with numbers. Codes K1 to K6 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - With steps every T, up to 2.5 MHz / (1 - exp(-T / tau)) is still inside trk_dac's RC at the last step. At tau = 70 us that stays under the 5 MHz dead band only for T above about 0.69 tau. At TRKCFG = 32 VCTRL overshoots by a tap and the tracker limit-cycles, and at TRKCFG = 1 over a hundred codes are in flight after a wake 30 MHz off.
     - Serious
     - TRKCFG accepts 96 to 255 only (49 to 131 us a step), and a lower value is rejected with REG_ERR. The reset value is 128.
     - The logic bench's register cases (95 rejected, 96 taken), and the model's sweep at the reset value, which shows no limit cycle.
   * - K2
     - The cold-start timeline did not count the hold: the search cannot start until 2 us after reset, which puts the path without band 0 at 11.9 us and leaves out the gain counts.
     - Minor
     - The model's cold start counts the precharge as 184 cycles after bias, until the hold ends, as well as both gain counts. The stretch row was already missed (30.2 us), so nothing else changed.
     - Stretch row cold_start.
   * - K3
     - A standby entered 0.1 us into a hold after a 64-code jump leaves most of the jump on the slow RC, and a hold that only resumed its remaining count at wake would let the search count on a moving tank.
     - Minor
     - A hold cut short by standby restarts in full at wake, and a search after such a wake waits for it.
     - The logic bench's cases of standby entered during a hold.
   * - K4
     - The tracker's conditions did not exclude a running hold, so a step through the closed bypass would reach the tank in about 0.36 us, tens of picoseconds of phase error against the 2 ps row.
     - Minor
     - The tracker is idle while the bypass is held, and its count restarts whenever it is idle.
     - The logic bench's override and search cases.
   * - K5
     - A search started by a tracked code of 0 or 15 cleared TRK_LIMIT, so software polling later saw only LOL. With BANK_OVR set, the rerun moved TRK back to 64 although no search followed.
     - Minor
     - TRK_LIMIT is cleared only by writing 1 or by reset. TRK returns to 64 only when a bank search starts, and keeps its value when BANK_OVR skips the search.
     - The logic bench's cases at both ends of TRK's range and its search cases.
   * - K6
     - The cosimulation vector carried REG_RDATA's three low bits, so LOCK and CAL_FAIL twice, and no TRK_LIMIT.
     - Minor
     - The vector carries REG_RDATA bits 6, 4 and 1 (TRK_LIMIT, IN_STANDBY and LOL while the address rests on STATUS), then LOCK, CAL_FAIL, the codes, the six enables and releases, TRK and TRK_BYPASS, 32 bits in all. TRK stays 7 bits.
     - ``tests/test_loop.py``'s checks of the wrapper against the loop bench's node order, and the build's port check in ``rtl/cosim.mk``.

The reviewer also checked and found sound the tracking speed at 10 K/ms (3 MHz/ms against one code per 65.5 us), the hold arithmetic (0.25 code left after 2 us), the relock from standby with TRK held, the start with BANK_OVR and ICP_OVR set (LOCK takes longer than the hold), and the window rule and register layout.

Review of the wake, the div8 release and the calibration outcomes
-----------------------------------------------------------------

Three changes touched the plan: TRK_BYPASS closed through every wake into lock, div8 reset to state 5 with its release sampled on the rising CLK edge, and the bandwidth rows taken over every pump code that the counts can reach at the corner. The relock model also takes the oscillator's measured move after a wake. The change was reviewed by a reviewer who had only the specification and a summary of the changed plan, working concrete cases with numbers. Codes R1 to R9 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the string's 180 kohm at mid-code into about 1.7 pF and the tracking varactor, a bypass closed for 352 ns would restore only a third to two thirds of VTRK's dip, leaving the tank 2 to 10 MHz low.
     - Serious
     - Not borne out on transistors. The wake runs with trk_dac's schematic and the bypass closed from the enable to div8's release bring VTRK back within 1.1 mV of its settled value by 400 ns, and the oscillator is within 1.32 MHz of its settled frequency at the pump's release at every corner, 0.25 MHz at tt (note "Oscillator frequency after a wake", development runs build/dev/wake3 on the core with the well filters). The model's relock takes those offsets.
     - ``model/wake.py`` from those runs, and the rows relock and drift_relock.
   * - R2
     - A wake with CAL_DONE low, or EN set again, with TRK already at 64 started no hold, so the band search and the gain counts would see a tank 7 to 14 MHz low.
     - Serious
     - The 250-cycle hold now starts whenever the sequence enters BIAS, from reset, from OFF or from STANDBY, and the precharge before the search waits for it (note "TRK_BYPASS through the wake").
     - The logic bench's cold-start wake and EN restart cases, and the model's cold start.
   * - R3
     - The plan did not say what a TRK override written in standby does.
     - Minor
     - Already in the logic: an override written in standby waits for the wake and then moves TRK with a full hold (datasheet, tracking timing). No change.
     - The logic bench's override cases.
   * - R4
     - The model fitted the slope from 400 ns, while the pump is released 356 ns after the enable.
     - Minor
     - The slope is now fitted from the release, and the offset of the bypass runs is taken against each run's own settled frequency.
     - ``tests/test_model_wake.py``.
   * - R5
     - At ff_cold the reachable differences 19 to 21 fill code 5 exactly and at ss_hot 28 is a threshold, so a shift of one count gives code 6 and 3.39 MHz at ff_cold.
     - Serious
     - Not changed. The rows are judged at the specification's corners over the differences that the counts can give there. The case of a part next to a threshold is printed (``bw_adjacent_*``) and stays listed as ``gain_count_quantisation``. The model bench has not been run at the crossings with the tracker (``crossing_lock_range``).
     - Rows bandwidth_calibrated_low and _high, and the listed case.
   * - R6
     - The 0.02-count margin for DIV's duty was assumed.
     - Minor
     - DIV's duty is 0.4994 to 0.4996 at tt (div_chain and div_div8 benches, schematic), which needs 0.001 count. The other corners have not been measured, and the margin stays at 0.02.
     - ``tests/test_model_counts.py``.
   * - R7
     - DIV now rises when div8 enters reset, which a detector could take as an edge.
     - Note
     - The SLEEP state clears the PFD and sets the pump high-impedance on a falling REF edge before DIV_RSTN falls on the next rising edge, and the lock detector counts only in ACQUIRE. At chip reset all of them are asserted at once. Read from the RTL, no change.
     - The logic bench's standby cases.
   * - R8
     - DIV's first fall lands near the PFD's release, which a NAND-type detector would take as an edge.
     - Note
     - The PFD is a flip-flop detector on rising edges, and its DIV stage only precharges while DIV is low (note on centring the divider release).
     - The model bench's release deck and the loop bench's check run.
   * - R9
     - STANDBY synchronised on the 48th edge could release the pump while the oscillator stops.
     - Minor
     - A standby request in WAKE sends the sequence to SLEEP, where the release register is cleared, so the pump is not released. Read from the RTL. The bench case standby_during_wake enters standby earlier in the wake, not on the 48th edge.
     - The logic bench's case standby_during_wake.

The reviewer also checked and found sound the wake's edge times (32, 384 and 388 ns, 44 cycles of bypass), div8's count from state 5 (DIV falls at count 3 and first rises at count 7, paired with the REF edge at 392 ns at every release moment), the one-signed wake offset (the long standby is the worst case), the hold restarted after a standby cut, the charge that the bypass injects when it opens (about 0.2 mV), and the product of pump current and count difference over the table (within 11%).

Review of the well filters
--------------------------

The phase-noise estimate gained the baseband noise of the tuning nodes, and vco_core gained a filter on each varactor well with a pass gate closed by a new pin BYPASS (tied to DAC_DRIVE in pll_top) and smaller gate feeds (note "Baseband noise on the tuning nodes"). The changed plan was reviewed by a reviewer who had only the specification and the changed plan, working concrete cases with numbers. P1 records the fault itself, and codes W1 to W8 are that review's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Code
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The pn bench could not see baseband noise moving the varactor bodies. The well bias network alone gave -103.9 dBc/Hz at ss_hot.
     - Serious
     - Tuning-node term in the pn bench, 4 Mohm well filters bypassed outside lock, gate feeds of 2 and 10 kohm.
     - Row phase_noise at every corner, ``tests/test_tuning.py``.
   * - W1
     - If a grounded plate hung on a body, the body would fall through the 4 Mohm filter, and leakage of 1 nA would cost 4 mV.
     - Note
     - No grounded element is on a body: the bodies feed only varactor plates, and the bank's plates are biased from the bank bits. At bank codes 0 and 15 the bodies sit 0.066 to 0.075 mV below their wells at ss_hot and within 0.01 mV at ss and -40 C with BYPASS low, and on them with BYPASS high (operating points of the extracted core, development runs).
     - The operating points named, not in CI.
   * - W2
     - At ss and -40 C a minimum regular nfet and pfet pass gate both stay off for wells of 0.8 to 1.1 V.
     - Serious
     - Confirmed by DC runs (300 kohm to 1.7 Mohm). The pass gates are nfet_01v8_lvt (W 1 um, L 0.15 um) and pfet_01v8_lvt (W 1 um, L 0.35 um), at most 17 kohm over 0.6 to 1.8 V at ss at -40 and 125 C.
     - DC runs of the pass gate, not in CI. The osc bench's band table, read with BYPASS high.
   * - W3
     - Above the filter's corner the bodies float, so part of a VCTRL step couples onto them and the gain at the loop's crossover falls.
     - Risk
     - Measured at ss_hot on the extracted core: 101.3 MHz/V with 5.3 degrees of lag at 1.5 MHz against 116.0 at DC, where the core before the change gave 112.1 with 9.7 degrees. The model takes the static gain in both cases. Not changed.
     - Rows bandwidth_calibrated_low and _high keep 2.08 MHz or more against 1.75 before this cut of about 10%; the model's agreement row against the transistor loop.
   * - W4
     - Benches that drive DAC_DRIVE high would estimate the noise of the core without its filters.
     - Risk
     - The pn bench's noise and tuning decks tie BYPASS low, as in lock, and its transients, the osc and tank benches and the search tie it high, as the search does. The loop bench drives DAC_DRIVE from the logic and starts the bodies from the settled means.
     - The benches' decks.
   * - W5
     - The estimate could be wrong by push size, could count the bias and VTRK twice, and misses coupling onto floating bodies.
     - Risk
     - Each push is sized from the node's own impedance for 3 mV, and the moves agree with the linear impedance within 0.25%. The model counts no VTRK noise, and the bias block's share of the term is listed by device in the pn log. Coupling onto the bodies is not in the spur bench.
     - ``tests/test_tuning.py`` and the pn bench's log.
   * - W6
     - The smaller gate feed xriso could load the tank.
     - Note
     - The gate node is a virtual ground for the differential mode, so xriso carries no differential current. Start-up gain and Q are read by the osc and tank benches.
     - Rows startup_gain and the tank bench's q_loaded.
   * - W7
     - The gate nodes load VCTRL and add lag at the crossover that the model does not take.
     - Risk
     - Measured as in W3. The lag at 1.5 MHz fell from 9.7 to 5.3 degrees with the smaller xriso. Not in the model.
     - Row phase_margin keeps 57.25 degrees or more against 55; the model's agreement row.
   * - W8
     - The pass gates leave charge on the bodies when BYPASS falls.
     - Note
     - About 1 fC on 1.3 pF, under 1 mV, or 0.3 MHz if every body moved alike. Not simulated.
     - Not run.
