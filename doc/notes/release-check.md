# Release check

`signoff run signoff/midrune.toml --release` was run once on a clean clone of commit 92db446 with an empty HOME (2026-12-21). The clone first installed requirements.txt and ran `make cosim`. The run took 47.3 minutes, exited 0 and ended with SIGNOFF PASS.

- spec: 23 of 23 items passed, in 2276 s. Its notes were:
  - every analog block was simulated from its SPICE netlist, with no layout extracted;
  - the stretch rows cold_start (29.064 us against 12 us at every corner) and drift_relock (2.088 us against 2 us at ss_hot) were missed, and gate nothing.
- faults: 3 of 3 caught, in 561 s.
- lock: N/A, because the clone has no locked originals beside it. `signoff lock` in the work tree passed.
- logic, liberty, arcs, reference, rebuilt and goals: N/A. This configuration has no Liberty, no rebuilt view and no bounded goal.

signoff's release bars judge only its own items. The project's own rows in `signoff/pending`, whose keys have no colon, are not among them. The pass therefore does not mean that nothing is open. `signoff/pending` still lists items that are not built, among them the oscillator core's layout, its layout fault and a compensation of the temperature drift in lock, so the IP is not ready for release on its own terms.

`signoff run signoff/vco_core.toml --release` was not run, because `signoff/vco_core.toml` does not exist yet. It comes with the core's layout.
