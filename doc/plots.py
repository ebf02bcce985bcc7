"""Datasheet plots from the sign-off run's bench folders"""
import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUN = re.compile(r"code\s+(\d+) at ([0-9.]+) V: ([0-9.]+) GHz")


def tuning(log, out):
    """Every band at both window ends, and the tuning curve of the band that centres 4 GHz."""
    points = {}
    for code, vctrl, ghz in RUN.findall(Path(log).read_text()):
        points.setdefault(int(code), []).append((float(vctrl), float(ghz)))
    if len(points) != 16:
        raise SystemExit(f"{log}: expected 16 bands, found {len(points)}")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for code, values in sorted(points.items()):
        values = sorted(set(values))
        control, frequency = zip(*values)
        axes.plot(control, frequency, marker="o" if len(values) > 2 else None, lw=1.5 if len(values) > 2 else 0.8)
    axes.axhspan(3.9, 4.1, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning, 16 bands at tt (osc bench, schematic)")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def lock(table, out):
    """Phase error and VCTRL of the settling run."""
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 3:
        raise SystemExit(f"{table}: expected three columns")
    time = (data[:, 0] - data[0, 0]) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(time, data[:, 1] * 1e12, marker=".", ms=2, lw=0.8)
    top.axhspan(-50, 50, color="0.9", zorder=0)
    top.set_ylabel("DIV - REF (ps)")
    top.set_title("Lock from a 400 ps step at tt (settling run, oscillator stand-in)")
    bottom.plot(time, data[:, 2], lw=0.8)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time after PFD release (us)")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/midrune/spec", help="spec folder of a sign-off run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run = Path(args.run)
    tuning(run / "osc" / "tt" / "command.log", Path(args.out) / "tuning_tt.png")
    lock(run / "loop" / "tt" / "phase_error_oscdiv.txt", Path(args.out) / "lock_tt.png")


if __name__ == "__main__":
    main()
