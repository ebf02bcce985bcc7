# Logic bench case refused by its own parser

The whole sign-off run of commit c16dce5 gave no value for logic_bench and logic_reset: "testbench counted 34 cases but printed 33". The new case for a reversed oscillator gain was named `gain_calibration_fails_at_scale_-0.50`, and the bench's case pattern accepts letters, digits, `_` and `.` only, so its PASS line was not counted and the bench stopped, as it must when its counts disagree.

The case is now named `gain_calibration_fails_reversed_0.50`. `signoff sim` of the logic bench on commit 884b748 gave failures 0 and reset_unknowns 0 over 34 cases.
