"""Known answers for the datasheet's generated phase-noise table"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results_table  # noqa: E402

FIGURES = {"pn_tail_dbc": -120.0, "pn_coil_dbc": -121.0, "pn_pair_dbc": -123.0, "pn_bank_dbc": -135.0,
           "pn_other_dbc": -140.0, "pn_tuning_dbc": -125.0, "pn_1mhz_dbc": -116.04}


def write_logs(spec, skip=None):
    for offset, corner in enumerate(results_table.CORNERS):
        folder = spec / "pn" / corner
        folder.mkdir(parents=True)
        lines = [f"{name} = {value - offset:.2f}" for name, value in FIGURES.items() if name != skip]
        (folder / "command.log").write_text("pn: kicks done\n" + "\n".join(lines) + "\n")


def test_noise_table_takes_each_corner_from_its_own_log(tmp_path):
    print("noise table: three corners, each a dB lower than the last, rounded to 0.1 dB")
    write_logs(tmp_path)
    lines = results_table.noise_table(tmp_path).splitlines()
    assert lines[0] == results_table.PN_HEADER
    assert lines[-1] == "| Total | -116.0 | -117.0 | -118.0 |"
    assert lines[2].startswith("| Tail current source") and lines[2].endswith("| -120.0 | -121.0 | -122.0 |")
    assert len(lines) == 2 + len(results_table.PN_SOURCES)


def test_noise_table_fails_on_a_missing_source(tmp_path):
    print("noise table: a log without pn_coil_dbc fails")
    write_logs(tmp_path, skip="pn_coil_dbc")
    with pytest.raises(SystemExit, match="pn_coil_dbc"):
        results_table.noise_table(tmp_path)


def test_noise_table_replaces_only_its_own_block(tmp_path):
    print("noise table: the text around the table stays")
    page = tmp_path / "page.md"
    page.write_text("before\n\n" + results_table.PN_HEADER + "\n|---|\n| Total | 1 | 2 | 3 |\n\nafter\n")
    results_table.replace(page, "NEW\n", results_table.PN_HEADER, results_table.PN_LAST_ROW)
    assert page.read_text() == "before\n\nNEW\n\nafter\n"
