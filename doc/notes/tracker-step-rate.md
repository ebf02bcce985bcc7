# Tracker step rate

The first tracker accepted any TRKCFG from 1 to 255. trk_dac's RC takes 40 to 70 us to pass a code to VTRK, so with steps every T the frequency still inside the RC at the last step is up to 2.5 MHz / (1 - exp(-T / tau)). That exceeds the 5 MHz dead band of taps 7 and 8 for T below about 0.69 tau at tau = 70 us. At TRKCFG = 32 (16.4 us) about 12 MHz would be in flight, VCTRL would pass tap 7 by a tap and the tracker would step back, a limit cycle. At TRKCFG = 1 after a wake 30 MHz off, over a hundred codes would be issued before the first reached the tank.

Fix: TRKCFG takes 96 to 255 (49 to 131 us a step), and a write below 96 is rejected with REG_ERR. The reset value stays 128 (65.5 us). The model's sweep at 128 shows no limit cycle at any corner: after the first centring the only change of direction is the one that the drift itself makes. The testbench's tracker cases run at TRKCFG = 96 with the behavioural RC shortened to 5 us, and one case checks that steps are at least 96 windows apart.

The same review found that a hold cut short by standby left most of a jump on the slow RC at wake, and that a search start cleared TRK_LIMIT. A hold cut by standby now restarts in full at wake, and TRK_LIMIT is cleared only by writing 1 or by reset.
