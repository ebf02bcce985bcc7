"""Split the oscillator's temperature drift, and bound two ways of compensating it

Reads the model bench's free-run deck and parameters from a finished model or sign-off run
(RUN/<corner>/free_base/osc.sp and RUN/<corner>/parameters.json) and runs the free run at the
three drift temperatures of -40, 40 and 125 C, never outside the specified range:

- as built;
- with the oscillator's reference current held at its value at 40 C, by an
  ideal current sink in place of the bias block's output (a bound for a zero-TC reference);
- as the second, with every varactor well moved down by K volts per kelvin by ideal sources in
  series with the well resistors (a bound for a temperature term in the varactor bias).

Ideal sources stand in only here, to bound what each route can give; no product netlist has them.
For each case it prints the drift of the cold and hot segments in kHz/K, the span of the
quadratic through the three points, and what the model's untracked temperature sweep makes of
the mean slope over the range: the lowest and highest VCTRL and DAC taps from a calibration
anywhere in the lock range at any temperature of -40 to 125 C.

    python3 benches/drift_split.py build/signoff/midrune/spec/model [K_mV_per_K ...]
"""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
from model import temperature  # noqa: E402
from model.drift import DriftCurve, T_HIGH, T_LOW  # noqa: E402
from osc_measure import oscillation_frequency  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
TEMPERATURES = (T_LOW, 40.0, T_HIGH)
SETTLED = 6e-9
WELLS = (("xrwp1 vwp1 vbias1 ", "xrwp1 vwp1 wb1 "), ("xrwn1 vwn1 vbias1 ", "xrwn1 vwn1 wb1 "),
         ("xrwp2 vwp2 vbias2 ", "xrwp2 vwp2 wb2 "), ("xrwn2 vwn2 vbias2 ", "xrwn2 vwn2 wb2 "),
         ("xrwp3 vwp3 VDD ", "xrwp3 vwp3 wb3 "), ("xrwn3 vwn3 VDD ", "xrwn3 vwn3 wb3 "))


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise spice.SimulationError(f"{what}: expected one '{old.strip()}'")
    return text.replace(old, new)


def case_deck(source, cells, temp, reference=None, shift=None):
    """The model bench's free-run deck at TEMP, optionally with a held reference and shifted wells."""
    deck = source.read_text()
    lines = deck.split("\n")
    includes = [i for i, line in enumerate(lines) if line.startswith(".include")]
    if len(includes) < 2:
        raise spice.SimulationError(f"{source}: no header and cell includes")
    lines.insert(includes[1] + 1, f".temp {temp:g}")
    deck = "\n".join(lines)
    if reference is not None:
        deck = replace_once(deck, "vibp ibpsrc ibp 0",
                            f"vibp ibpsrc ibpfix 0\niref ibpfix 0 dc {reference:.6e}\nrdump ibp vdd 10k", source)
    if shift is not None:
        text = cells.read_text()
        for old, new in WELLS:
            text = replace_once(text, old, new, cells)
        sources = f"vsh1 wb1 vbias1 dc {shift:.6f}\nvsh2 wb2 vbias2 dc {shift:.6f}\nvsh3 wb3 VDD dc {shift:.6f}\n"
        text = replace_once(text, "xriso ", sources + "xriso ", cells)
        return deck, text
    return deck, None


def frequency(folder, source, cells, temp, reference=None, shift=None):
    deck, netlist = case_deck(source, cells, temp, reference, shift)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)
        deck = replace_once(deck, str(cells), str(folder / "cells.spice"), source)
    text = spice.run(deck, "osc", folder)
    spice.check_temperature(text, temp, str(folder))
    t, (tp, tn, current) = spice.read_wrdata(folder / "run.txt", 3)
    return oscillation_frequency(t, tp - tn, SETTLED), float(current[t >= SETTLED].mean())


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1]).resolve()
    shifts = [float(k) * 1e-3 for k in sys.argv[2:]] or [3.37e-3, 3.05e-3]
    out = Path("build/drift_split").resolve()
    for corner in CORNERS:
        folder = run / corner
        source, cells = folder / "free_base" / "osc.sp", folder / "cells.spice"
        p = json.loads((folder / "parameters.json").read_text())
        base, reference = frequency(out / corner / "base", source, cells, TEMPERATURES[1])
        cases = [("as built", {})]
        cases.append(("reference held", {"reference": reference}))
        cases += [(f"reference held, wells {k * 1e3:.2f} mV/K", {"reference": reference, "k": k}) for k in shifts]
        jobs = []
        for name, options in cases:
            k = options.get("k")
            tag = name.replace(" ", "_").replace(",", "").replace("/", "_")
            for temp in TEMPERATURES:
                shift = None if k is None else -k * (temp - TEMPERATURES[1])
                jobs.append(lambda tag=tag, temp=temp, shift=shift, ref=options.get("reference"):
                            frequency(out / corner / f"{tag}_{temp:g}", source, cells, temp, ref, shift)[0])
        results = spice.parallel(jobs)
        print(f"{corner}: reference {reference * 1e6:.3f} uA, lock range {p['lock_vctrl'][0]:.3f} "
              f"to {p['lock_vctrl'][1]:.3f} V")
        for index, (name, _) in enumerate(cases):
            points = results[3 * index:3 * index + 3]
            curve = DriftCurve(TEMPERATURES, points)
            cold, hot = curve.slopes()
            drift = (points[2] - points[0]) / (T_HIGH - T_LOW)
            sweep = temperature.sweep(p["kv_curve"], drift, p["lock_vctrl"], vdd=p["vdd"])
            print(f"  {name:34s} {points[1] / 1e9:.5f} GHz at 40 C, drift {cold / 1e3:5.0f} and {hot / 1e3:5.0f} "
                  f"kHz/K, span {curve.span() / 1e6:5.1f} MHz, VCTRL "
                  f"{sweep['vctrl_min']:6.3f} to {sweep['vctrl_max']:6.3f} V, taps {sweep['tap_min']} to "
                  f"{sweep['tap_max']}, {'inside' if sweep['inside'] else 'outside'} 1 to 14")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"drift_split: {error}", file=sys.stderr)
        sys.exit(1)
