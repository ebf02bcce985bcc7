# Midrune

Midrune is a 4.0 GHz integer-N LC charge-pump PLL on SKY130 that clocks the PHY of a wide stacked-memory interface. It multiplies a 125 MHz reference by 32. Its oscillator is an NMOS cross-coupled pair on a centre-tapped coil whose common-mode resonance sits at twice the oscillation frequency, so second-harmonic current cannot flow through the pair and its flicker noise is not upconverted. A 4-bit MIM bank and an AC-coupled pfet varactor tune it. Every analog block is a hand-written SPICE subcircuit on the PDK's devices, and the loop is closed in ngspice.

## Block diagram

```
REF 125 MHz ──> pfd ──UP/DN──> cp ──> lpf ──VCTRL──> vco_core + vco_source + coil ──> outbuf ──> OUTP/OUTN (spine)
                 ^                     ^   │                      │ 4 GHz
                 │ DIV 125 MHz         │   └──> dac (string, tap switch, comparator) ──CMP──> logic
                 │                     │                          v
               div8 <── cml2cmos <── cml_div2_2g <── cml_div2_4g <┘
bias (beta multiplier) feeds vco_source, both CML dividers, cml2cmos, cp, the dac comparator and outbuf
```

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a block, and `pll_top.sp` connecting them with estimated wire loads |
| `rtl/` | the control logic `midrune_ctrl` in SystemVerilog, and the wrapper that cosimulates it in ngspice |
| `tb/` | the logic's self-checking testbench and its reset test, with the band table generated from the model |
| `model/` | the phase-domain loop model: loop algebra, noise by source, relock, cold start and temperature |
| `models/` | the coil model, the spine load and the behavioural stand-ins of the two-run scheme |
| `benches/` | ngspice decks and the Python command benches |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `tests/` | pytest known-answer tests of every measurement the benches make |
| `doc/` | datasheet, design review table, design notes and plots |

## Results

The figures below come from one whole `signoff run` of commit fbadd30 (schematic netlists, 2026-12-20). Rows whose bench or model is not built yet have no figure and stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Bench and source |
|---|---|---|---|---|---|
| band_low | at most 3.90 GHz | 3.681 | 3.529 | 3.819 | osc, schematic |
| band_high | at least 4.10 GHz | 4.258 | 4.164 | 4.334 | osc, schematic |
| band_overlap | at least 0.333 | 0.572 | 0.564 | 0.556 | osc, schematic |
| startup_gain | at least 2.5 | 4.25 | 2.88 | 5.90 | osc, schematic |
| cm_ratio_low | at least 1.8 | 2.032 | 2.004 | 2.041 | tank, schematic |
| cm_ratio_high | at most 2.2 | 2.094 | 2.057 | 2.117 | tank, schematic |
| out_swing | at least 600 mVpp | 981 | 1015 | 913 | out, schematic |
| out_duty | 45 to 55% | 50.00 | 50.00 | 49.99 | out, schematic |
| lock_typical, lock_corners | at most 50 ps | 35.9 | 38.7 | 15.9 | loop settling run, schematic with the oscillator and divider stand-in |
| power | at most 36 mW at tt | 26.4 | (24.0) | (30.8) | loop check run, schematic, whole transistor loop |

Other figures of the same run: the loop's free runs put 4.000 GHz at code 9 and 0.993 V (tt), code 13 and 0.722 V (ss_hot) and code 6 and 0.813 V (ff_cold), with oscillator gains of 121, 111 and 85 MHz/V and free-run errors of +0.04, -0.26 and +0.02 MHz. The ten-cycle transistor check run counted 32 tank cycles in every DIV period and raised VCTRL by 36.5, 39.0 and 37.4 mV from a 100 ps REF lead. The varactor network loads VCTRL with 422 to 437 fF (tank bench).

Outside CI, the whole loop was also run on transistors alone at tt for 0.8 us from a 400 ps step (`make loop-step-none`, schematic). It locked with 28.7 ps over the last 20 cycles and a settled offset of -27.0 ps, in 2113 s of CPU time. `doc/notes/loop-steps.md` records this and the runs with one group of blocks as a stand-in.

Figures marked schematic come from the transistor netlists with estimated wire loads. No block is drawn yet, so no figure is extracted. The loop figures come from the two-run scheme described in `doc/notes/loop-run-time.md`: `lock_error_ps` is from the settling run, in which a stand-in fitted to the transistor free runs at the same corner replaces the oscillator and dividers, and `power_mw` is from the ten-cycle check run of the whole transistor deck. Rows not met or not built are listed in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45 with the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Python 3.11, GNU make, and the `signoff` command installed on this machine. `make cosim` builds the logic's cosimulation library for the loop bench with `ngspice vlnggen`, and must run before `signoff run`. `signoff` judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

## Running it

On a fresh machine, the sign-off run is:

```
python3 -m pip install -r requirements.txt && make cosim && signoff run signoff/midrune.toml
```

and the tests are:

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` does both, then prints `signoff/pending`. One bench at one corner, while designing, is `make sim BENCH=osc CORNER=ss_hot`.
