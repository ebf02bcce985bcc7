"""Stock OpenROAD flow for midrune_ctrl, and its routed design's figures

Runs the kit's stock flow (OpenROAD-flow-scripts, sky130hd) on the logic through `finish` and the
flow's KLayout DRC, and stops there, because the flow's own `make lvs` fails as installed. Then it
times the routed design alone at the slow and at the fast corner with a 5% derate (flow/sta.tcl).

Prints violations (routing DRC, antenna, KLayout DRC, and slew, capacitance and fanout at both
corners), setup_slack_ns and hold_slack_ns (the worst over both corners), and each part.
A missing report, an unparsed line or a stopped flow is a failure, never a zero.
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import spice  # noqa: E402

DESIGN = "midrune_ctrl"
PLATFORM = "sky130hd"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DRC_CHECKS = ("max_slew", "max_capacitance", "max_fanout")
FLOW_MINUTES = 40


class FlowError(RuntimeError):
    pass


def need_env(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run(command, log, env=None, minutes=FLOW_MINUTES):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, timeout=minutes * 60)
        except subprocess.TimeoutExpired as exc:
            raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log}") from exc
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}")


def metric(path, key):
    """One number from a stage's JSON metrics."""
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    found = json.loads(path.read_text())
    if key not in found:
        raise FlowError(f"{path.name} has no {key}")
    value = found[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path.name}: {key} is not a finite number: {value!r}")
    return value


def drc_count(path):
    """KLayout DRC markers that the flow counted."""
    if not path.is_file():
        raise FlowError(f"no DRC count {path}")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{path.name} does not hold one count: {text!r}")
    return int(text)


def parse_sta(text, corner):
    """Slacks and design-rule violators of one corner from the timing script's output."""
    figures = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        match = re.search(rf"^sta {corner} {key} (\S+)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"{corner}: the timing script printed no {key}")
        try:
            figures[key] = float(match.group(1))
        except ValueError as exc:
            raise FlowError(f"{corner}: {key} is not a number: {match.group(1)!r}") from exc
        if not math.isfinite(figures[key]):
            raise FlowError(f"{corner}: {key} is {match.group(1)}")
    for check in DRC_CHECKS:
        match = re.search(rf"^sta {corner} begin {check}$(.*?)^sta {corner} end {check}$", text,
                          re.MULTILINE | re.DOTALL)
        if not match:
            raise FlowError(f"{corner}: the timing script printed no {check} report")
        figures[check] = len(re.findall(r"\(VIOLATED\)\s*$", match.group(1), re.MULTILINE))
    if not re.search(rf"^sta {corner} done$", text, re.MULTILINE):
        raise FlowError(f"{corner}: the timing script did not finish")
    return figures


def main():
    flow_home = need_env("FLOW_HOME")
    pdk_root = need_env("PDK_ROOT")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    # the flow resolves relative paths under its own tree, so every path is absolute
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
         f"PROJECT_ROOT={ROOT}", "finish", "drc"], work / "make.log")

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    parts = {
        "route_drc_errors": metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"),
        "antenna_nets": metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets"),
        "klayout_drc_errors": drc_count(reports / "6_drc_count.rpt"),
    }
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"no routed design {odb}")

    corners = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, ODB=str(odb), LIB=str(pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / liberty),
                   SDC=str(ROOT / "flow" / f"{DESIGN}.sdc"), CORNER=corner, SPEF=str(work / f"{corner}.spef"),
                   RCX_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")], log, env=env, minutes=10)
        corners[corner] = parse_sta(log.read_text(), corner)
        for check in DRC_CHECKS:
            parts[f"{check}_{corner}"] = corners[corner][check]

    for name, value in parts.items():
        print(f"{name} = {value}")
    for corner, found in corners.items():
        print(f"setup_slack_{corner}_ns = {found['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found['hold_slack_ns']:.4f}")
    print(f"cell_area_um2 = {metric(logs / '6_report.json', 'finish__design__instance__area'):.1f}")
    print(f"power_mw = {metric(logs / '6_report.json', 'finish__power__total') * 1e3:.4f}")
    print(f"violations = {sum(parts.values())}")
    print(f"setup_slack_ns = {min(found['setup_slack_ns'] for found in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(found['hold_slack_ns'] for found in corners.values()):.4f}")
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
