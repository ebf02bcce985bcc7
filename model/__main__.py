"""Model figures and pump code table from a parameter file"""
import argparse
import json
import sys

from . import calibration, counts
from .figures import evaluate
from .parameters import check


def print_table(p, kv_range, gain_range):
    """Search the ICP thresholds and compare them with the table in use."""
    print(f"tuning gain {kv_range[0] / 1e6:.0f} to {kv_range[1] / 1e6:.0f} MHz/V, PFD gain {gain_range[0]} to "
          f"{gain_range[1]}, filter of {p['corner']}", file=sys.stderr, flush=True)
    table, best = calibration.best_table(p, kv_range, gain_range)
    step = counts.count_step_hz(calibration.WINDOW, p["n"], p["f_ref"])
    span = counts.tap_voltage(calibration.HIGH_TAP) - counts.tap_voltage(calibration.LOW_TAP)
    for difference, code in best.items():
        kv = (difference + 0.5) * step / span
        low, high = (calibration.bandwidth(p, p["icp_codes"][code], g, kv) for g in gain_range)
        print(f"  d {difference:3d}  Kv {kv / 1e6:6.1f} MHz/V  code {code}  {low / 1e6:.2f} to {high / 1e6:.2f} MHz")
    for name, candidate in (("in use", calibration.ICP_TABLE), ("best", table)):
        low, high = calibration.spread(p, candidate, kv_range, gain_range)
        print(f"{name:7s} {candidate}: bandwidth {low / 1e6:.2f} to {high / 1e6:.2f} MHz")


def main():
    parser = argparse.ArgumentParser(description="run the phase-domain model on a parameter file (JSON)")
    parser.add_argument("parameters")
    parser.add_argument("--table", action="store_true", help="print the ICP threshold table that centres the bandwidth")
    parser.add_argument("--kv", type=float, nargs=2, default=(63e6, 146e6), metavar=("LOW", "HIGH"))
    parser.add_argument("--gain", type=float, nargs=2, default=(1.29, 1.43), metavar=("LOW", "HIGH"))
    args = parser.parse_args()
    with open(args.parameters) as handle:
        parameters = json.load(handle)

    # table or figures
    if args.table:
        print_table(check(parameters), tuple(args.kv), tuple(args.gain))
        return 0
    print(f"model at {parameters.get('corner', '?')}", file=sys.stderr, flush=True)
    for name, value in evaluate(parameters).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
