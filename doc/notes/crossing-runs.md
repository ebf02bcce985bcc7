# Crossing-corner runs

Each block's shortest bench was run once, outside CI, at corners that the specification's ranges allow but the three sign-off corners do not cover. All runs are schematic. The crossing configurations were development files and are not kept.

| Block | Bench | Crossings run | Result |
|---|---|---|---|
| vco_core, vco_source | osc, tank | ss -40 C 1.71 V; ff 125 C 1.71 V res and cap low; ss 125 C res and cap low; ff -40 C 1.89 V res and cap high | every oscillator row met; worst ratio 2.161 (ss -40 C), worst overlap 0.492, lowest start-up gain 3.48 |
| cml_div2_4g to div8, outbuf | div_chain, out_spine, div_div8 | ss -40 C 1.71 V; ff 125 C 1.71 V | divides at both; outbuf 0.73 Vpp at ff 125 C from a 0.4 V tank |
| bias, dac | bias_start, dac_tap, dac_precharge, dac_cmp | ss -40 C; ff 125 C 1.71 V; ss and ff with res and cap reversed | bias first stuck at 0.5 uA at ss -40 C 1.71 V (fixed, see the bias note); precharge first 394 ns at ss cold (fixed, 202 ns) |
| pfd, cp, lpf | pfd_lock, cp_current, cp_modes, pfd_clear, lpf_values | ss -40 C 1.71 V; ff 125 C 1.71 V | static offset -21.6 ps at ss -40 C against the plan's 15 ps (listed) |

These cases stay open and are listed in `signoff/pending`:

- At ss, -40 C, 1.71 V the tuning curve flattens above 1.15 V (35 MHz/V), because the varactor's well cannot be biased above VDD.
- The bias current follows 1/(mobility x R squared) and spans 12 to 39 uA over the crossed resistor corners, so the oscillator core draws 2.6 to 8.6 mA there.
- The PFD's static offset at ss, -40 C, 1.71 V is -21.6 ps.

The divider and pump blocks were not run with the passive corners reversed, because `signoff sim --at` sets only voltage, temperature and parameters.
