# Centre-tap capacitor over temperature

The centre-tap capacitor C3 of `vco_source` is still the pfet_01v8 of 3800 by 1 um from CT to VDD. Its replacement, one nfet_01v8_lvt of 3360 fingers, 5 um wide and 0.5 um long, with its gate on VDD and its source, drain and channel on the centre tap, was designed and measured in development runs and in one clean-clone sign-off run, but it is not in the product, because that run missed bandwidth_calibrated_high at ff_cold (section "Gain calibration with the nfet" below). Its netlist line was:

    xc3 CT VDD CT VSS sky130_fd_pr__nfet_01v8_lvt w=16800 l=0.5 nf=3360 ad=2436 as=2437.5 pd=974.4 ps=984.2

VDD minus the tap is 0.9 V or more at every corner, so the nfet's channel stays in strong inversion and C3 holds 79.3 to 83.6 pF over the three corners, the four crossings and both temperature ends. The tank bench prints C3 as `c3_min_pf`, the capacitance that vco_source presents at CT at 100 MHz, read through the probe between the source and the tank.

## What failed

C3 was a pfet_01v8 of 3800 by 1 um from CT to VDD, sized for about 32 pF. Its gate sits on the tap, so its drive is VDD minus the tap. At ss, 1.71 V and -40 C the tank deck's operating point puts the tap at 0.804 V, and the drive of 0.906 V is below the device's threshold. The tank bench gave 11.2 pF there (`c3_min_pf`, a development run of the former source with the bench of this change), and the ratio rose from 2.073 to 2.148 at 125 C to 2.230 to 2.334 at -40 C (`signoff sim signoff/midrune.toml tank --corner ss_hot --at temp=-40,125`, extracted core, other blocks schematic).

## The nfet

The nfet keeps its channel whatever the tap's level, because its gate is on the supply. With it the same runs give 1.996 to 2.100 at -40 C and 2.003 to 2.088 at 125 C. The rise from 125 C to -40 C in the highest ratio fell from 0.186 to 0.013, so C3 carried 93% of it. Over the whole set (every band, TRK 0, 64 and 127, both window ends, tt, ss_hot and ff_cold at their own temperature and at -40 and 125 C, and the four crossings) the ratio spans 1.996 (ss, -40 C) to 2.122 (ff, -40 C, 1.89 V, passives high). Development runs of the tank bench on the sources of the commit that adds this note, extracted core, other blocks schematic, run folders build/dev/c3h and build/dev/cross80.

At 40 pF the set spanned 2.029 to 2.151, and at 80 pF it spans 1.996 to 2.122, because C3/2 in series with the grounded tank capacitance still raises the common-mode resonance by about 1.3% at 80 pF. A larger C3 gains less than 1% more and costs area, so 80 pF was kept.

The fix also moved the drift. The former pfet's capacitance rose with temperature, and the tank's frequency followed it through the common-mode path. With the nfet the osc bench at ss_hot gives -101.5 and -137.5 kHz/K over the cold and hot segments (-292 and -245 in the sign-off run of b511039), and `trk_margin` reaches 1.006 there (was 0.678; development run build/dev/final/osc-ss_hot).

## Two attempts that did not stand

- The kit's accumulation varactor, sky130_fd_pr__cap_var_lvt, with its gate on VDD and its well on the tap. At 100 MHz it gave 40.7 pF for 1035 units of 5 by 1 um, but its model carries about 0.48 ohm of well resistance in series, so at 8 GHz it reads 20.8 pF, and the ratio that it gave (2.001 to 2.128) came partly from that loss. Its charge-defined capacitor also adds an internal node that `.ic` cannot set under KLU, so the pn bench's restart from the settled state failed. When the restart left that node out, the amplitude fell from 2.95 to 1.21 V over the kicks and the bench stopped on its own check.
- The first nfet netlist had the pins in capacitor order (drain on VDD, gate on the tap, source on VSS). The device then conducted from VDD to VSS, and the tank bench read 25.9 pF and a ratio of 2.057 to 2.153 at ss, -40 C. The pins are now drain and source on CT, gate on VDD and body on VSS.

## Gain calibration with the nfet

The first clean-clone sign-off run with the new C3 (commit 83536d7) failed at ss_hot in the model bench. `model/bands.py` still held the band table of the former source, whose lock point at ss_hot lay 41 mV above the one that the osc bench now tunes (0.8509 against 0.8102 V), so the model bench ran the oscillator-noise estimate again at the tuned point. There the pn estimate stopped on its own check, because the amplitude fell from 0.8802 to 0.8706 V over the kicks (1.1%). The centre tap sets the amplitude and settles through C3, and at 80 pF its 60 ns settling run was too short. With a 120 ns settling run and `model/bands.py` and `tb/bands.svh` generated again from the osc bench's logs of that run, a development run of the model bench at ss_hot passed (bandwidth 2.108 MHz, margin 58.4 degrees, relock 1.376 us, taps 6 to 9 and TRK 34 to 93 in the temperature sweep, build/dev/v/model), and the logic bench gave no failure.

The second clean-clone run (commit 0b535f3, /tmp/ci7, stopped after its sign-off step) then missed bandwidth_calibrated_high at ff_cold: 3.337 MHz against 3.25. The new table puts the lock-point gains at ff_cold at 60.7 to 75.1 MHz/V, the gain counts' difference there spans 18 to 20 (19 to 21 with the former source), and 18 reaches pump code 6, which gives 3.337 MHz at the highest lock-point gain. This is the case that `gain_count_quantisation` describes, now inside the reachable range. Every other row of that run held: the ratio rows at both temperature ends at every corner (1.996 to 2.118), the bands, start-up gain and phase noise (-114.6, -111.9 and -116.9 dBc/Hz), and `trk_margin` of 1.229, 1.006 and 1.255. So the source, the pn bench's settling and the band table were returned to their former state, and the nfet waits for a gain calibration that holds the bandwidth with it.

## Not centred

The set sits inside 1.8 to 2.2 with 3.7% of room below 2.2 and 10.9% above 1.8, so its centre, 2.06, is above the window's centre of 1.99. Centring it needs about 3% less ratio, which means moving roughly 70 to 100 fF a side from floating to grounded capacitance in elements present in every band, at constant differential capacitance. In band 0 only the main varactor carries that much floating capacitance. Grounding its gate node at the common mode puts a capacitor on VCTRL behind the 5.5 kohm feed, which moves the filter's last pole in. An estimate from that pole puts the cost at about 4 degrees of phase margin, against 57.3 degrees at ff_cold and the row's 55, and a separate gate feed for part of the varactor needs a redrawn core. Neither was built, and the case is listed as `cm_ratio_centre`.
