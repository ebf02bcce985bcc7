# Release check

`signoff run signoff/midrune.toml --release` was run once on a clean clone of commit 92db446 with an empty HOME (2026-12-21). The clone first installed requirements.txt and ran `make cosim`. The run took 47.3 minutes, exited 0 and ended with SIGNOFF PASS.

- spec: 23 of 23 items passed, in 2276 s. Its notes were:
  - every analog block was simulated from its SPICE netlist, with no layout extracted;
  - the stretch rows cold_start (29.064 us against 12 us at every corner) and drift_relock (2.088 us against 2 us at ss_hot) were missed, and gate nothing.
- faults: 3 of 3 caught, in 561 s.
- lock: N/A, because the clone has no locked originals beside it. `signoff lock` in the work tree passed.
- logic, liberty, arcs, reference, rebuilt and goals: N/A. This configuration has no Liberty, no rebuilt view and no bounded goal.

signoff's release bars judge only its own items. The project's own rows in `signoff/pending`, whose keys have no colon, are not among them. The pass therefore does not mean that nothing is open. At that run `signoff/pending` still listed items that were not built, among them the oscillator core's layout, its layout fault and a compensation of the temperature drift in lock, so the IP was not ready for release on its own terms. The layout and its fault have been built since; the temperature compensation has not.

## The oscillator core

`signoff run signoff/vco_core.toml --release` was run once on a clean clone of commit 8ee42f6 (2026-12-21), after `make layout` and `make extract`. It exited 0 and ended with SIGNOFF PASS in about a minute and a half:

- drc, lvs and pex passed, with no error in Magic's full rules or the kit's KLayout deck. Antenna and density rules were not run, as its notes say.
- spec: the row core_cm_ratio passed with 2.1279 to 2.1828 over tt, ss_hot and ff_cold (worst at ff_cold), and its corners item passed. Mismatch was not simulated, because the row has no samples.
- faults: the layout fault on the bank's column vias was caught by LVS.
- lock and lef read N/A: the clone has no locked originals beside it, and the core is handed over without a LEF.

The run of `signoff/midrune.toml --release` above was made before the core was drawn, so its analog figures are schematic. It has not been repeated on the extracted core.
