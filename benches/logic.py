#!/usr/bin/env python3
"""Logic bench"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
from benches import spice  # noqa: E402
import gen_bands  # noqa: E402

TOOL_SECONDS = 1200
CASE = re.compile(r"^(PASS|FAIL) ([A-Za-z0-9_.]+)(?:: (.*))?$")
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9]+)$")


class BenchError(RuntimeError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no SystemVerilog under rtl/")
    return [str(path) for path in files]


def corner_header():
    """The corner header that signoff hands every command bench, though no transistor is simulated here."""
    value = os.environ.get("SIGNOFF_HEADER")
    if not value or not Path(value).is_file():
        raise BenchError("SIGNOFF_HEADER is not set to a readable file")
    return Path(value).read_text()


def tool(command, folder, name):
    """Run one tool in FOLDER, keep its log, and fail on a non-zero exit."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TOOL_SECONDS)
    except FileNotFoundError as error:
        raise BenchError(f"{name}: {command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: {command[0]} ran past {TOOL_SECONDS} s") from error
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name}: {command[0]} exited {result.returncode}, see {Path(folder) / (name + '.log')}")
    return result.stdout


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


def bench_failures(text):
    """Failed cases of the testbench log, checked against its own totals."""
    passed, failed = [], []
    for line in text.splitlines():
        match = CASE.match(line.strip())
        if match:
            (passed if match.group(1) == "PASS" else failed).append(match.group(2))
    found = figures(text)
    for name in ("cases", "failures"):
        if name not in found:
            raise BenchError(f"testbench printed no '{name} = N' line")
    if "logic bench finished" not in text:
        raise BenchError("testbench stopped before its last case")
    if found["cases"] != len(passed) + len(failed) or found["cases"] == 0:
        raise BenchError(f"testbench counted {found['cases']} cases but printed {len(passed) + len(failed)}")
    if found["failures"] != len(failed):
        raise BenchError(f"testbench counted {found['failures']} failures but printed {len(failed)}")
    return len(failed), failed


def reset_unknowns(text):
    found = figures(text)
    if "reset_unknowns" not in found or found.get("samples", 0) <= 0:
        raise BenchError("reset test printed no samples or no 'reset_unknowns = N' line")
    if "reset test finished" not in text:
        raise BenchError("reset test stopped early")
    return found["reset_unknowns"]


def main():
    header = corner_header()
    spice.log(f"logic: corner header {header.splitlines()[0] if header else '(empty)'}, not used by RTL simulation")
    folder = spice.workdir().resolve()

    # Regenerate the band table from the model
    bands = folder / "bands.svh"
    gen_bands.main(["--out", str(bands)])
    committed = ROOT / "tb" / "bands.svh"
    if not committed.is_file() or committed.read_text() != bands.read_text():
        spice.log("logic: tb/bands.svh differs from model/bands.py, the bench uses the regenerated table")

    # Self-checking testbench around the behavioural loop
    spice.log("logic: building the testbench")
    tool(["iverilog", "-g2012", "-I", str(folder), "-o", "logic_tb.vvp", "-s", "midrune_tb",
          str(ROOT / "tb" / "midrune_tb.sv"), *sources()], folder, "logic_tb_build")
    spice.log("logic: running the testbench")
    text = tool(["vvp", "-n", "logic_tb.vvp"], folder, "logic_tb")
    for line in text.splitlines():
        if CASE.match(line.strip()):
            spice.log(f"  {line.strip()}")
    failures, failed = bench_failures(text)

    # Reset test
    spice.log("logic: building and running the reset test")
    tool(["iverilog", "-g2012", "-o", "logic_reset.vvp", "-s", "midrune_reset_tb",
          str(ROOT / "tb" / "midrune_reset_tb.sv"), *sources()], folder, "logic_reset_build")
    unknowns = reset_unknowns(tool(["vvp", "-n", "logic_reset.vvp"], folder, "logic_reset"))

    if failed:
        spice.log(f"logic: failed cases {', '.join(failed)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    spice.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, gen_bands.BandError) as error:
        spice.log(f"logic: {error}")
        sys.exit(1)
