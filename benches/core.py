"""Common-mode resonance of the oscillator core"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from osc_measure import MeasureError  # noqa: E402
from tank import CODES, driven, resonances, sweep, sweep_lines, tracking  # noqa: E402

# The tail source is left out. An ideal current at the core's own operating current feeds the
# centre tap, and an ideal capacitor stands for the source's 32 pF centre-tap capacitor, which
# holds the tap at AC ground, so the common mode sees only the core and the coil.
TAIL_CURRENT = 4.5e-3
TAP_CAPACITANCE = 32e-12
TARGET_RATIO = 2.0


def deck(vctrl, trk, vdd):
    """Core and coil alone, driven differentially and in common mode at every bank code, one VCTRL and tracking code."""
    bits = "\n".join(f"vb{bit} b{bit} 0 {{vdd*{(CODES[0] >> bit) & 1}}}" for bit in range(4))
    return f"""core and coil at every bank code, VCTRL {vctrl} V and tracking code {trk}
{spice.header()}

* supplies, enable and control voltage
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vctl vctrl 0 {vctrl}
{tracking(trk)}
* bank code, stepped in the control block
{bits}

* core and coil, the tail as an ideal current into the centre tap
xcoil tp tn ct coil
xcore tp tn vctrl vtrk b0 b1 b2 b3 en 0 vdd 0 vco_core
itail vdd ct dc {TAIL_CURRENT:g}
cct ct vdd {TAP_CAPACITANCE:g}
.nodeset v(tp)=0.7 v(tn)=0.7 v(ct)=0.7

{driven(sweep_lines, vdd)}"""


def farthest(ratios, target=TARGET_RATIO):
    """The ratio farthest from TARGET and its index; the first one where two lie as far."""
    values = np.asarray(ratios, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("need at least one ratio")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"ratios must be finite and positive, got {values}")
    index = int(np.argmax(np.abs(values - target)))
    return float(values[index]), index


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = spice.workdir()
    ratios, labels = [], []
    for trk, vctrl, code, run_folder, found in sweep(folder, "core", deck, vdd):
        fd, fc = resonances(run_folder, code)
        ratios.append(fc / fd)
        labels.append(f"code {code} at {vctrl} V, tracking code {trk}")
        spice.log(f"  code {code:2d}: differential {fd / 1e9:.3f} GHz, common mode {fc / 1e9:.3f} GHz, "
                  f"ratio {fc / fd:.3f}, centre tap {found[f'vct_{code}']:.3f} V")
    value, index = farthest(ratios)
    spice.log(f"core: ratio farthest from {TARGET_RATIO:g} is {value:.4f}, {labels[index]}")
    print(f"ratio_worst = {value:.4f}")
    print(f"ratio_min = {min(ratios):.4f}")
    print(f"ratio_max = {max(ratios):.4f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as error:
        spice.log(f"core: {error}")
        sys.exit(1)
