"""Results table of the README and the datasheet, from the folder of one whole sign-off run

Reads each row of signoff/midrune.limits.toml, takes its figure from the bench's command.log at
tt, ss_hot and ff_cold (the worst sample for a row with samples, and the worse temperature end for
a row run at -40 and 125 C), and writes the table in place of
the one in README.md and doc/datasheet.md. It also writes the datasheet's phase noise by source
from the pn bench's logs of the same run. The text around the tables, which names the run, is not
touched. The tables that this writes are generated: rerun it on the run named above them.

    python3 doc/results_table.py build/signoff/midrune/spec
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
HEADER = "| Row | Limit | tt | ss_hot | ff_cold | Bench and source |"
LAST_ROW = "| hold_slack |"
PN_HEADER = "| Source | tt | ss_hot | ff_cold |"
PN_LAST_ROW = "| Total |"
# pn bench figures, in the order of the datasheet's table
PN_SOURCES = (("pn_tail_dbc", "Tail current source, centre-tap capacitor and bias"),
              ("pn_coil_dbc", "Coil"),
              ("pn_pair_dbc", "Cross-coupled pair"),
              ("pn_bank_dbc", "Bank switches, inverters and plate resistors"),
              ("pn_other_dbc", "Varactors, well bias and the rest of the fixture, into the tank nodes"),
              ("pn_tuning_dbc", "Baseband noise on the varactor and bank nodes"),
              ("pn_1mhz_dbc", "Total"))
# Every analog bench holds vco_core, which is drawn and extracted; the other blocks are schematics.
SOURCES = {"model": "model bench (model on the extracted core and schematic blocks)",
           "loop": "loop bench, extracted core, other blocks schematic",
           "logic": "logic bench (RTL)", "flow": "flow bench (OpenROAD, routed, 5% derate)"}


def figure(spec, bench, folder, name):
    log = spec / bench / folder / "command.log"
    if not log.is_file():
        return None
    found = re.findall(rf"^{re.escape(name)} = (-?[0-9.eE+-]+)\s*$", log.read_text(), re.MULTILINE)
    return float(found[-1]) if found else None


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']} {unit}".strip()
    return f"at most {row['max']} {unit}".strip()


def table(spec):
    limits = tomllib.loads((ROOT / "signoff" / "midrune.limits.toml").read_text())
    lines = [HEADER, "|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        bench, name = row["figure"].split(".")
        cells = []
        for corner in CORNERS:
            if "corners" in row and corner not in row["corners"]:
                cells.append("-")
            elif "temp" in row.get("at", {}):
                # a row at both temperature ends gives the worse of the two for its limit
                values = [figure(spec, bench, f"{corner}_temp_{temp}", name) for temp in row["at"]["temp"]]
                values = [v for v in values if v is not None]
                if not values:
                    cells.append("-")
                else:
                    cells.append(f"{min(values) if 'min' in row else max(values):.4g}")
            elif row.get("samples"):
                if corner != "tt":
                    cells.append("-")
                    continue
                values = [figure(spec, bench, folder.name, name)
                          for folder in sorted(spec.glob(f"{bench}/{corner}_sample_*"))]
                values = [v for v in values if v is not None]
                cells.append(f"{max(values):.4g} (worst of {len(values)})" if values else "-")
            else:
                value = figure(spec, bench, corner, name)
                cells.append("-" if value is None else f"{value:.4g}")
        source = SOURCES.get(bench, f"{bench}, extracted core, other blocks schematic")
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {limit(row)} | {' | '.join(cells)} | {source} |")
    return "\n".join(lines) + "\n"


def noise_table(spec):
    """Phase noise at 1 MHz by source at the three corners, from the pn bench's logs."""
    lines = [PN_HEADER, "|---|---|---|---|"]
    for name, label in PN_SOURCES:
        cells = []
        for corner in CORNERS:
            value = figure(spec, "pn", corner, name)
            if value is None:
                raise SystemExit(f"no figure {name} in the pn log of {corner} under {spec}")
            cells.append(f"{value:.1f}")
        lines.append(f"| {label} | {' | '.join(cells)} |")
    return "\n".join(lines) + "\n"


def replace(path, block, header=HEADER, last=LAST_ROW):
    text = path.read_text()
    start = text.index(header)
    end = text.index("\n", text.index(last, start)) + 1
    path.write_text(text[:start] + block + text[end:])


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    spec = Path(sys.argv[1])
    if not spec.is_dir():
        raise SystemExit(f"no run folder {spec}")
    block = table(spec)
    for name in ("README.md", "doc/datasheet.md"):
        replace(ROOT / name, block)
    noise = noise_table(spec)
    replace(ROOT / "doc" / "datasheet.md", noise, PN_HEADER, PN_LAST_ROW)
    print(block, end="")
    print(noise, end="")


if __name__ == "__main__":
    main()
