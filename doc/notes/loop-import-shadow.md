# Loop bench lost the model package

The first clean-clone run after the tracking DAC was placed in the top level stopped the loop bench at every corner with `ModuleNotFoundError: No module named 'model.bands'; 'model' is not a package` (run of commit e8c103a). The loop bench had started to import `benches.tank` for the tracking mid-code. That module puts `benches/` first on `sys.path` when it is imported, so the later `from model.bands import BANDS` found `benches/model.py` instead of the `model` package.

The loop bench now defines the mid-code itself, next to a comment that names the hazard, and imports nothing from `benches.tank`. The loop bench at tt then locked with a lock error of 8.7 ps, 27.6 mW and a model error of 4.7% (development run of commit 2a34634, build/dev/loop_f_tt, extracted core).
