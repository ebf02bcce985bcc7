# Model comparison offset by the first pump pulse

The first comparison of the model with a trajectory of its own, shifted by a constant offset, gave 0.085% instead of 0 (about 0.34 ps), and a 40 ps bump at one cycle read as 9.44% instead of 10% (tests in `tests/test_model_agreement.py`, model only, 400 ps step at 121 MHz/V and 315 µA). The model had been started with its free-running DIV edge at the first measured error. The UP pulse that begins at the first REF edge already raises VCTRL before that DIV edge arrives, so the model's first error came out 0.34 ps short of the value it was started from.

The comparison now adjusts the model's starting error until its first error equals the measured one, which takes two or three runs. The relock and cold-start runs keep the free-running definition, because there the starting error is the divider's release error before any pump action.
