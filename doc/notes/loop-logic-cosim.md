# Control logic in the loop bench

The settling run of the loop bench takes every control of pll_top from `midrune_ctrl`, which runs in ngspice as a Verilator library through `d_cosim`. The wrapper `midrune_cosim` packs the logic's inputs into one 18-bit vector and its outputs into one 29-bit vector, MSB first, in the order of `LOGIC_INPUTS` and `LOGIC_OUTPUTS` in the bench. You build the library with `make cosim`, and the bench copies it into its run folder and loads it as `./midrune_cosim`.

The run starts at reset. The bench writes the bank code, the DAC tap nearest the preset VCTRL, the pump code and CTRL (EN, BANK_OVR, DAC_OVR, TRACK_EN, ICP_OVR) on the register port, and then leaves the address on STATUS so that REG_RDATA shows LOCK and LOL. The logic then precharges the filter, releases div8 and the PFD, tracks VCTRL with the DAC code and runs its lock detector.

## Results at tt

Both runs are schematic and use the oscdiv stand-in for the settling run.

| Figure | Settling run alone | Whole bench |
|---|---|---|
| PFD release after reset | 1.204 us | 1.204 us |
| VCTRL at release (tap 10) | 1.0018 V | 1.0018 V |
| Initial error | 401.2 ps | 401.2 ps |
| Lock error, last 20 cycles | 40.9 ps | 40.9 ps |
| Static offset | -40.7 ps | -40.7 ps |
| Model error, settling run | 6.43% | 6.43% |
| Model error, check run | - | 22.8% |
| LOCK at the end | 0 | 1 |
| LOCK after release | never | 2.556 us |
| LOL at the end | 0 | 0 |
| Tracked DAC code at the end | 9 | 9 |
| Settling run CPU time | 633 s | 791 s |
| Power (check run) | - | 26.3 mW |

The tracked code steps between 9 and 10 every 8 REF cycles, because the locked VCTRL (0.993 V) lies between taps 9 and 10 (0.94 and 1.00 V).

## Problems found on the way

**The library build passed after a failure.** `ngspice vlnggen` exits 0 when Verilator or g++ fails. ngspice also took `--top-module` as its own option, so Verilator was given the module name as a file. Only source files are now passed, and Verilator finds `midrune_cosim` as the only top. The `cosim` target fails when the log shows an error or warning, when no library was built, or when the generated port headers do not hold exactly one 18-bit input and one 29-bit output.

**LOCK never rose in the first settling run.** The first 64-cycle lock window counted 63 falling DIV edges, because div8 is released one REF cycle after the window opens. LOCK therefore needs five windows with the reset LOCKCFG of 4, which is 2.56 us after release, and the run ended 2.28 us after release. The logic run now ends 336 REF cycles (five windows and 16 cycles) after its 160-cycle preroll, and the phase errors are still taken over the first 2.2 us after release.

**The tracked code could be read mid-step.** The run ends on a REF rising edge, where the code can change. The bench now reads LOCK, LOL and the code a quarter REF cycle before the end.

**The outputs are all low before the first REF edge.** Verilator is two-state and its asynchronous resets act only on a clock edge while RST_N is low from time zero. CP_HIZ, BANK and DAC therefore read 0 until 7.6 ns. PFD_RSTN and CP_EN are low as well, so the pump does not act in that time.

**The check-run comparison missed its own trajectory by 1.7e-16 s.** It started the model at the first measured error, which the first UP pulse has already moved. It now adjusts the starting error until the model's first error matches, as described in "Model comparison offset by the first pump pulse". The known-answer test had assumed that the first error equals the 100 ps start, so it now expects 20 ps over the first error (20.00003%).

**The standby bench failed in the deck.** The loop deck now takes the bank code, pump code and VCTRL as one state, and the standby bench and its test still passed numbers. Both now pass the state with pump code 4.
