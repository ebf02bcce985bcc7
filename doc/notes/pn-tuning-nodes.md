# Baseband noise on the tuning nodes

## The fault

The pn bench summed each device's noise as a current into the held tank nodes, white noise at 4 GHz through the impulse sensitivity function and flicker and the tail's baseband noise through its mean. A baseband voltage on a varactor body or gate changes the tank's capacitance, which that sum cannot represent, because the current it drives into the tank nodes through the coupling capacitors at 1 MHz is negligible. The bench therefore gave the varactors, well bias and the rest of the fixture -137.9, -133.6 and -141.9 dBc/Hz at tt, ss_hot and ff_cold, and passed the phase noise row.

Every varactor body was biased from its well through a 33 kohm plate resistor, below whose corner the well's baseband noise reaches the body whole. The wells are 4 uA pfet followers whose sources are mirrored from one diode, pref, so the reference's channel noise moves every well at once. A common move of the wells shifts the tank by about 2.6 times the main varactor's gain.

## The estimate

`benches/tuning.py` adds the term to the pn bench as the source group `tuning` (`pn_tuning_dbc`). The tuning nodes are the bodies and gates of every varactor (a pfet whose drain, source and body are one node) and every capacitor plate on TP or TN, 41 nodes in the drawn core. At the fixture's operating point, with BYPASS low as in lock:

1. an AC run at 1 Hz gives the impedance from each node to every node, and a sweep of the differential tank gives the small-signal resonance,
2. each node is pushed in turn by a DC current sized for 3 mV on itself, and the resonance is read from the susceptance at two points 2 MHz either side,
3. the partial sensitivities, each node's frequency per volt with every other node held, are solved from all pushes together, because a push into one plate also moves its body and every plate on it,
4. the sensitivities are scaled by the lock point's large-signal gain (the band table's) over the small-signal gain from a 5 mV step of VCTRL,
5. `.noise` gives the noise of one output, the sum of every node's voltage times its sensitivity, at 100 kHz and 1 MHz, so correlated sources add coherently. The loop filter's last section is left out, as in the other groups.

The spectrum falls faster than 1/f below 1 MHz, so the group's flicker share is capped at the whole of the 1 MHz point, which the row reads exactly. Known answers are in `tests/test_tuning.py`: two bodies on one well, where a one-node reading is wrong by a known factor, and ngspice's noise of the weighted sum against 4kTR of each resistor.

The first runs of the new term on the extracted core of commit 2f169c7 (development runs with the band tables' lock points, other blocks schematic, estimate):

| Corner | Lock point | Tuning nodes at 1 MHz | Tuning group | Total with the other groups of the run of 70386a5 |
|---|---|---|---|---|
| tt | band 10, 0.855 V | 7.32 Hz/sqrt(Hz) | -105.7 dBc/Hz | -105.3 dBc/Hz |
| ss_hot | band 12, 0.851 V | 9.03 Hz/sqrt(Hz) | -103.9 dBc/Hz | -103.2 dBc/Hz |
| ff_cold | band 8, 0.652 V | 3.63 Hz/sqrt(Hz) | -111.8 dBc/Hz | -111.2 dBc/Hz |

At ss_hot the well bias network gave 8.6 of the 9.0 Hz/sqrt(Hz). By device: the mirror reference 4.9, the follower and source of well 5 2.8 each, the string's foot diode 2.2, the followers and sources of well 3 1.7 each, and the string's resistors up to 1.7 each. The plate resistors gave 2.0 in all, the gate feed xriso 1.5 and the tracking gate feed xrtf 1.2.

## The mend

Each well now reaches its varactor bodies through a filter resistor, first 4 Mohm of res_xhigh_po_0p35 and now about 0.78 Mohm of res_high_po drawn in the same column (note on the well filters' resistor). The bodies' own capacitance, the plates through their resistors and the well capacitor now on the body node, makes a low-pass near 30 kHz with 4 Mohm and near 150 kHz with 0.78 Mohm. A pass gate across each resistor is closed while the new vco_core pin BYPASS is high. In pll_top it is tied to DAC_DRIVE, so the filters are bypassed through every start, search, gain count and wake, and active in lock. The pass gates are low-threshold devices, because at ss and -40 C a regular nfet and pfet both stay off for wells of 0.8 to 1.1 V (300 kohm to 1.7 Mohm, against 17 kohm at most for the low-threshold pair with W = 1 um, DC runs at ss at -40 and 125 C).

With the well network filtered, the gate feeds set the floor, because their thermal noise sits directly on the varactor gates. xriso fell from 5.5 to 2 kohm and xrtf from 50 to 10 kohm. Both stay far above their nodes' reactance at the 8 GHz common-mode resonance, and the ratio rows did not move.

The same bench on the redrawn core with the 4 Mohm resistors (development run build/dev/wf3, `signoff sim signoff/midrune.toml osc pn` at the three corners, extracted core, other blocks schematic, estimate):

| Corner | Tuning nodes at 1 MHz | Tuning group | Total | Total before the change, without this group |
|---|---|---|---|---|
| tt | 1.11 Hz/sqrt(Hz) | -122.1 dBc/Hz | -115.0 dBc/Hz | -116.1 dBc/Hz |
| ss_hot | 1.38 Hz/sqrt(Hz) | -120.2 dBc/Hz | -111.3 dBc/Hz | -111.8 dBc/Hz |
| ff_cold | 0.74 Hz/sqrt(Hz) | -125.6 dBc/Hz | -119.3 dBc/Hz | -120.4 dBc/Hz |

At ss_hot the well network now gives under 0.2 Hz/sqrt(Hz). What is left is the gate feed xriso, the pair's and the tail's baseband noise reaching the now floating bodies through the coupling capacitors, the tracking gate feed, the tracking DAC's filter resistor and the plate resistors, none above 1 Hz/sqrt(Hz). The osc bench's rows did not move by more than their last digit (band_high 4.1375 GHz and startup_gain 2.67 at ss_hot), and the tank bench's ratios are those of the core before the change to the third decimal. The band table in `model/bands.py` stays that of the sign-off run of 5fc929b, within 1.1 MHz of this run's bands.

## Effects on the loop

Above the filter's corner the bodies no longer hold still, so part of a VCTRL step couples onto them through the varactors. At ss_hot on the extracted core (development runs, AC transfer from VCTRL to the tuning nodes weighted by their sensitivities) the small-signal gain at 1.5 MHz is 101.3 MHz/V with 5.3 degrees of lag against 116.0 at DC. Before the change it was 112.1 MHz/V with 9.7 degrees of lag, set then by the 5.5 kohm gate feed. The model takes the static gain in both cases, so its bandwidth at the crossover is about 10% high for the new core, and its phase margin does not count the lag either way. The bandwidth rows keep their margin (2.08 MHz or more against 1.75 before the change).

With BYPASS low the bodies sit 0.066 to 0.075 mV below their wells at ss_hot and within 0.01 mV at ss and -40 C, from leakage through the filter (operating points at bank codes 0 and 15).

## What was not run

- The wake runs of the osc bench were not repeated, so the relock rows still take the wake trajectory measured on the core before the filters. The bypass is closed through the wake, and the pass gates add at most 17 kohm to the 33 kohm plate resistors.
- The step that the pass gates leave on the bodies when BYPASS falls was not simulated. By charge, about 1 fC on 1.3 pF, it is under 1 mV, or 0.3 MHz if every body moved alike.
- The spur bench does not include coupling from other nets onto the bodies, which now float above 30 kHz.
