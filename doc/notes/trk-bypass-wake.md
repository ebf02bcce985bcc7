# TRK_BYPASS through the wake

After every wake from standby, VTRK sat 81 to 100 mV below the tap of the held tracking code, and the oscillator started 7.0 to 13.9 MHz low at the pump's release (wake runs of the osc bench on the extracted core, commit 0dfdf85, note "Oscillator frequency after a wake"). When VCO_EN rises, the tank's wells fall by 0.1 to 0.7 V and couple charge onto VTRK through the grounded tracking varactor. With the bypass open, trk_dac holds VTRK only through its 19.3 Mohm filter onto about 1.7 pF, so the charge stays for tens of microseconds.

The logic now closes TRK_BYPASS for the whole wake into lock. It rises with the enables on the fourth REF rising edge after STANDBY falls and falls on the 48th, with the release of div8, so the bypass is open again when PFD_RSTN, CP_HIZ and DAC_DRIVE are released on the next falling edge. The string then restores VTRK while the wells settle.

The wake's bypass is kept apart from the bypass hold. It does not count as `holding`, so it neither pauses the tracker nor delays a search or gain count, and standby during the wake does not turn it into a reloaded hold. A hold cut short by standby still restarts in full at the wake and keeps the bypass closed past the release for its 250 cycles. A wake with CAL_DONE low runs the cold-start sequence and has no wake bypass. It is covered by the bypass hold of the cold start below.

## Bench cases

| Case | What it checks |
|---|---|
| standby_wake_trk_bypass_0.4_ns_after_ref, standby_wake_trk_bypass_7.6_ns_after_ref | bypass closed on edge 4 with VCO_EN, opened on edge 48 with DIV_RSTN, low at the PFD release, no hold left, relock |
| standby_wake_after_cut_hold | bypass closed from edge 4 through the release to edge 254 without a break |
| standby_during_wake | standby in the wake opens the bypass and loads no hold, the next wake closes it for its own 44 cycles, and a cut hold still runs in full after a second standby in the wake |
| reset_tracker_wake_bypass | reset in the wake with the bypass closed gives TRK 64, the bypass closed and the full hold after reset |

`signoff sim` of the logic bench on the working tree with this change (run folder build/dev/trkwake/logic) gave 56 cases, failures 0 and reset_unknowns 0.

## Cold start

The same charge lands on VTRK whenever VCO_EN rises at the end of BIAS. After reset this was covered, because the reset's bypass hold was still running when the precharge started. A wake with CAL_DONE low (STANDBY to BIAS) and a restart after you clear and set EN (OFF to BIAS) started no hold when TRK was already 64, since the tracker only held on a jump of TRK. The band search and the gain calibration then counted a tank that was 7 to 14 MHz low and still recovering.

The sequencer now tells the tracker on the REF edge where it enters BIAS, from OFF or from STANDBY, and the tracker restarts the 250-cycle hold on that edge. TRK_BYPASS is high from the BIAS entry edge through the following 249 edges and low from edge 250 after it. VCO_EN rises 65 edges after the hold starts, and the search waits for the hold as before, so it starts 187 cycles into the precharge, one edge after the bypass opens. After reset the hold is restarted on its BIAS entry as well, one edge after the reset's own hold began, so every cold start is timed the same. That lengthens the reset's precharge from 186 to 187 cycles. Jumps, the standby reload, TRK_LIMIT, the idle tracker during a hold and the fixed 40-cycle precharge with BANK_OVR and ICP_OVR both set are unchanged.

The logic bench steps VTRK down by 10 MHz as VCO_EN rises in the two new wake cases, and checks what is left of it when the first count starts.

| Case | What it checks |
|---|---|
| cold_start_after_standby_bypass_hold | standby during the search with TRK at 64, wake into BIAS, bypass closed on the BIAS edge and opened 250 edges later, precharge of 187 cycles, first count after the bypass opened, VTRK within 0.25 MHz of its code then, relock |
| cold_start_after_enable_bypass_hold | EN cleared in lock and set again with TRK at 64, the same checks |
| cold_start_reset_precharge | bypass high from reset, opened 250 edges after the BIAS entry, precharge of 187 cycles, first count after the bypass opened, lock |

With the earlier logic the two wake cases opened no hold, counted after a precharge of 40 cycles and saw VTRK 9.7 and 9.4 MHz off its code, and the reset case opened the bypass one edge sooner after a precharge of 186 cycles (cold_start cases of the bench on the earlier logic, run folder build/dev/coldhold/earlier).

`signoff sim` of the logic bench on the working tree with this change (run folder build/dev/coldhold/logic) gave 59 cases, failures 0 and reset_unknowns 0. The case standby_during_search now waits up to 4 us for the search after its wake instead of 2 us, because that wake now runs a whole hold.

The wake runs with the bypass closed are made separately, and their figures are kept in the note "Oscillator frequency after a wake".
