"""Datasheet plots from the bench folders of a sign-off run and the tuning sweep"""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def sweep_points(path):
    """Points of the osc bench's tuning sweep by code, each a list of (VCTRL, GHz) in rising VCTRL."""
    points = {}
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or lines[1] != "code,vctrl_v,frequency_ghz":
        raise SystemExit(f"{path}: not a tuning sweep")
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        try:
            code, vctrl, ghz = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise SystemExit(f"{path}, line {number}: cannot read '{line}'") from None
        if len(fields) != 3 or not np.isfinite(ghz):
            raise SystemExit(f"{path}, line {number}: cannot read '{line}'")
        points.setdefault(code, []).append((vctrl, ghz))
    if sorted(points) != list(range(16)):
        raise SystemExit(f"{path}: expected codes 0 to 15, found {sorted(points)}")
    counts = {len(values) for values in points.values()}
    if len(counts) != 1 or counts.pop() < 3:
        raise SystemExit(f"{path}: bands hold unequal or too few points")
    return {code: sorted(values) for code, values in points.items()}


def core_source(run):
    """Which netlist of vco_core the run simulated, from the copies that signoff puts in its folder."""
    netlists = Path(run) / "netlists"
    if (netlists / "vco_core.schematic.spice").is_file():
        return "schematic"
    path = netlists / "vco_core.spice"
    if path.is_file() and "extracted" in path.read_text().splitlines()[0]:
        return "extracted core"
    raise SystemExit(f"{netlists}: no netlist of vco_core that names its source")


def tuning(run, out):
    """Every band from the simulated points of a tuning sweep."""
    run = Path(run)
    points = sweep_points(run / "spec" / "osc" / "tt" / "tuning_points.csv")
    source = core_source(run)
    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    colours = plt.get_cmap("viridis")
    for code, values in points.items():
        control, frequency = zip(*values)
        axes.plot(control, frequency, marker="o", ms=2.5, lw=1, color=colours(code / 15))
        axes.annotate(str(code), (control[-1], frequency[-1]), xytext=(3, -2), textcoords="offset points",
                      fontsize=6, color=colours(code / 15))
    axes.axhspan(3.9, 4.1, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning of codes 0 to 15 at tt (make tuning, osc bench, {source})", fontsize=10)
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


def phase_noise(parameters, corner, out):
    """Output phase noise by source from the model, at the pump code that the logic chooses."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import calibration, noise
    from model.parameters import check
    p = check(json.loads(Path(parameters).read_text()))
    chosen = calibration.choose(p)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for kv, style in ((p["kv_low"], "--"), (p["kv_high"], "-")):
        f, curves = noise.curves(p, chosen["icp"], kv)
        for index, (name, level) in enumerate(curves.items()):
            label = f"{name}" if style == "-" else None
            axes.semilogx(f, level, style, color=f"C{index}", lw=1.0 if name != "total" else 1.8, label=label)
    axes.set_ylim(-170, -80)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {corner}, model, ICP code {chosen['code']}\n"
                   "solid at the highest lock-point gain, dashed at the lowest")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def tracking(model_run, out):
    """VCTRL's tap and TRK against temperature from the model, at the case where TRK travels furthest."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import temperature
    from model.parameters import check
    path = Path(model_run) / "parameters.json"
    if not path.is_file():
        raise SystemExit(f"{path}: no parameters of a model bench run")
    p = check(json.loads(path.read_text()))
    tank = temperature.Tank.from_parameters(p)
    print(f"tracking: sweeping every calibration at {p['corner']}", flush=True)
    case = temperature.tracked(tank, p["lock_vctrl"])["furthest"]
    run = temperature.trajectory(tank, case)

    # split the run at the ends of its ramps
    profile = temperature.ramps([case])
    edges = np.r_[profile.starts[0], profile.duration[0]]
    points = profile.points[0]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    for index, (low, high) in enumerate(zip(points[:-1], points[1:])):
        leg = (run["time"] >= edges[index]) & (run["time"] <= edges[index + 1])
        if low == high or not leg.any():
            continue
        name = f"{low:g} to {high:g} °C"
        top.plot(run["temperature"][leg], run["position"][leg], lw=0.9, color=f"C{index}", label=name)
        bottom.plot(run["temperature"][leg], run["trk"][leg], lw=0.9, color=f"C{index}", label=name)
    top.axhspan(7, 8, color="0.88", zorder=0)
    for tap in (3, 12):
        top.axhline(tap, color="0.4", lw=0.6, ls="--")
    top.set_ylabel("VCTRL (DAC taps)")
    top.legend(fontsize=7)
    top.set_title(f"Drift tracking at {p['corner']}, model, 10 K/ms, calibrated at {case[0]:g} °C "
                  f"and {case[1]:.2f} V", fontsize=10)
    for code in (0, 64, 127):
        bottom.axhline(code, color="0.4", lw=0.6, ls="--")
    bottom.set_ylabel("TRK code")
    bottom.set_xlabel("temperature (°C)")
    figure.tight_layout()
    target = Path(out) / f"tracking_{p['corner']}.png"
    figure.savefig(target)
    print(f"wrote {target}")


RATIO_SOURCES = (("pn_tail_dbc", "tail, C3 and bias"), ("pn_coil_dbc", "coil"), ("pn_pair_dbc", "pair"),
                 ("pn_bank_dbc", "bank"), ("pn_other_dbc", "varactors and rest"), ("pn_1mhz_dbc", "total"))
DESIGN_K = 0.40


def log_figures(path):
    """Every 'name = value' line of a bench's command.log, the last of each name."""
    found = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name.strip():
            try:
                found[name.strip()] = float(value)
            except ValueError:
                continue
    return found


def centred_ratio(path, code):
    """Mean ratio of CODE at mid tracking code over both window ends, from the tank bench's log."""
    ratios = []
    tracking = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("tank: 16 codes at VCTRL"):
            tracking = int(line.rsplit(" ", 1)[1])
        elif tracking == 64 and line.startswith(f"  code {code:2d}:"):
            ratios.append(float(line.split("ratio ")[1].split(",")[0]))
    if len(ratios) != 2:
        raise SystemExit(f"{path}: expected code {code} at both window ends at tracking code 64, found {len(ratios)}")
    return sum(ratios) / 2


def ratio_points(run, corner):
    """(k, ratio at the lock code, pn figures) of every point of the ratio sweep at CORNER."""
    points = []
    for folder in sorted(Path(run).glob(f"*-{corner}")):
        k = float(folder.name.split("-")[0])
        pn_logs = list(folder.glob(f"pn/spec/pn/{corner}/command.log"))
        tank_logs = list(folder.glob(f"tank/spec/tank/{corner}*/command.log"))
        if len(pn_logs) != 1 or len(tank_logs) != 1:
            raise SystemExit(f"{folder}: expected one pn and one tank log")
        figures = log_figures(pn_logs[0])
        missing = [name for name, _ in RATIO_SOURCES + (("code_4g", ""),) if name not in figures]
        if len(missing) == len(RATIO_SOURCES) + 1:
            # a pn run that stopped on its own check is left out of the plot and named
            print(f"ratio: k {k} at {corner} left out, its pn run gave no figure ({pn_logs[0]})")
            continue
        if missing:
            raise SystemExit(f"{pn_logs[0]}: no {', '.join(missing)}")
        points.append((k, centred_ratio(tank_logs[0], int(figures["code_4g"])), figures))
    if len(points) < 5:
        raise SystemExit(f"{run}: {len(points)} sweep points at {corner}, at least 5 needed")
    return sorted(points, key=lambda point: point[1])


def ratio(run, out, corners=("tt", "ss_hot")):
    """Phase noise at 1 MHz by source against the common-mode ratio, the design point marked."""
    figure, panels = plt.subplots(1, len(corners), figsize=(8, 3.6), dpi=100, sharey=True)
    for axes, corner in zip(panels, corners):
        points = ratio_points(run, corner)
        ratios = [point[1] for point in points]
        for name, label in RATIO_SOURCES:
            axes.plot(ratios, [point[2][name] for point in points], marker="o", ms=3,
                      lw=2 if name == "pn_1mhz_dbc" else 1, color="k" if name == "pn_1mhz_dbc" else None, label=label)
        design = [point[1] for point in points if abs(point[0] - DESIGN_K) < 1e-6]
        if design:
            axes.axvline(design[0], color="0.5", ls="--", lw=1)
            axes.annotate("design", (design[0], axes.get_ylim()[1]), xytext=(3, -10), textcoords="offset points",
                          fontsize=7, color="0.4")
        axes.axvspan(1.8, 2.2, color="0.93", zorder=0)
        axes.set_xlabel("common-mode over differential resonance")
        axes.set_title(corner, fontsize=10)
        axes.grid(True, lw=0.3)
    panels[0].set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    panels[-1].legend(fontsize=7, loc="lower right")
    figure.suptitle("Oscillator phase noise by source against the ratio (make ratio-sweep, pn and tank benches, "
                    "extracted core, estimate)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/midrune/spec", help="spec folder of a sign-off run")
    parser.add_argument("--tuning", default="build/tuning", help="run folder of make tuning")
    parser.add_argument("--only", choices=["tuning", "lock", "noise", "tracking", "ratio"])
    parser.add_argument("--ratio", default="build/ratio", help="run folder of make ratio-sweep")
    parser.add_argument("--noise-corner", default="ss_hot", help="corner of the phase-noise plot")
    parser.add_argument("--model", help="model bench folder of the tracking plot (default: the run's tt folder)")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    if args.only in (None, "tuning"):
        tuning(args.tuning, Path(args.out) / "tuning_tt.png")
    if args.only in (None, "lock"):
        lock(Path(args.run) / "loop" / "tt" / "phase_error_oscdiv.txt", Path(args.out) / "lock_tt.png")
    if args.only in (None, "noise"):
        corner = args.noise_corner
        phase_noise(Path(args.run) / "model" / corner / "parameters.json", corner,
                    Path(args.out) / f"phase_noise_{corner}.png")
    if args.only in (None, "tracking"):
        tracking(args.model or Path(args.run) / "model" / "tt", args.out)
    if args.only in (None, "ratio"):
        ratio(args.ratio, Path(args.out) / "ratio_phase_noise.png")


if __name__ == "__main__":
    main()
