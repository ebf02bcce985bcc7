"""Output buffer swing and duty at the far end of the spine"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from div_measure import duty, swing  # noqa: E402
from osc_measure import oscillation_frequency  # noqa: E402
from tank import kicked_transient  # noqa: E402

STEP = 5e-12
LENGTH = 16e-9
SETTLED = 8e-9
TARGET = 4.0e9
VCTRL = 0.85
CODES = (6, 9, 12)


def deck(code):
    """Tank, buffer and spine from a start-up kick, far-end nodes written to run.txt."""
    return kicked_transient(f"output buffer at code {code} and VCTRL {VCTRL} V", VCTRL, code,
                            ("tp", "tn", "xspine.farp", "xspine.farn"), STEP, LENGTH)


def main():
    # yield the cores to the model and loop benches
    spice.NICE = max(spice.NICE, 5)
    folder = spice.workdir()
    results = []

    # try the bands that hold 4 GHz at the three corners
    for code in CODES:
        run_folder = folder / f"out_{code}"
        spice.run(deck(code), "out", run_folder)
        time, (tp, tn, farp, farn) = spice.read_wrdata(run_folder / "run.txt", 4)
        frequency = oscillation_frequency(time, tp - tn, SETTLED)
        far = farp - farn
        mvpp = swing(time, far, 0.0, SETTLED) * 1e3
        share = duty(time, far, 0.0, SETTLED) * 100
        spice.log(f"out: code {code} at {VCTRL} V, {frequency / 1e9:.4f} GHz, far end {mvpp:.0f} mVpp, "
                  f"duty {share:.2f}%")
        results.append((abs(frequency - TARGET), frequency, mvpp, share))

    # report the band nearest 4 GHz
    _, frequency, mvpp, share = min(results)
    print(f"out_frequency_ghz = {frequency / 1e9:.4f}")
    print(f"swing_mvpp = {mvpp:.1f}")
    print(f"duty_pct = {share:.3f}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"out: {error}")
        sys.exit(1)
