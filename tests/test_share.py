"""Tests of the runs shared between the benches of one sign-off run"""
import threading

import pytest

from benches import share, spice

CELLS = """* cells
.param global_r=1k
.subckt amp in out vdd vss
xb in mid vdd vss buf
r1 mid out 1k
.ends amp
.subckt buf a y vdd vss
r1 a y 10
.ends buf
.subckt lpf in out
r1 in out 8k
.ends lpf
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A bench folder with signoff's header and cell netlist, and the shared folder set."""
    folder = tmp_path / "bench"
    folder.mkdir()
    (folder / "header.spice").write_text(".temp 27\n.include /opt/pdk/sky130A/models.spice\n")
    (folder / "cells.spice").write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("MIDRUNE_SHARE", str(tmp_path / "share"))
    return folder


def deck(folder, body="xa in out vdd 0 amp\n"):
    return (f"title\n.include {folder}/header.spice\n.include {folder}/cells.spice\n{body}"
            f".control\nwrdata {folder}/run/out.txt v(out)\n.endc\n.end\n")


def key(text, run_folder):
    return share.Keyed(text, run_folder).key


def test_the_same_deck_in_two_folders_has_one_key(bench):
    assert key(deck(bench), bench / "a") == key(deck(bench), bench / "b")


def test_a_change_in_a_reached_subcircuit_changes_the_key(bench):
    before = key(deck(bench), bench / "a")
    (bench / "cells.spice").write_text(CELLS.replace("r1 a y 10", "r1 a y 20"))
    assert key(deck(bench), bench / "a") != before


def test_a_change_in_a_subcircuit_not_reached_keeps_the_key(bench):
    before = key(deck(bench), bench / "a")
    (bench / "cells.spice").write_text(CELLS.replace("r1 in out 8k", "r1 in out 16k"))
    assert key(deck(bench), bench / "a") == before
    # but a deck that holds the changed block sees it
    with_lpf = deck(bench, "xa in out vdd 0 amp\nxf out f lpf\n")
    (bench / "cells.spice").write_text(CELLS)
    lpf_before = key(with_lpf, bench / "a")
    (bench / "cells.spice").write_text(CELLS.replace("r1 in out 8k", "r1 in out 16k"))
    assert key(with_lpf, bench / "a") != lpf_before


def test_lines_outside_the_subcircuits_count(bench):
    before = key(deck(bench), bench / "a")
    (bench / "cells.spice").write_text(CELLS.replace("global_r=1k", "global_r=2k"))
    assert key(deck(bench), bench / "a") != before


def test_comments_between_the_subcircuits_do_not_count(bench):
    # signoff heads each bench's netlist with the bench's name and lists the cells it holds
    before = key(deck(bench), bench / "a")
    (bench / "cells.spice").write_text("* The cells of bench pn\n* lpf\n\n" + CELLS)
    assert key(deck(bench), bench / "a") == before


def test_a_continued_instance_line_reaches_its_subcircuit(bench):
    continued = deck(bench, "xa in out\n+ vdd 0 amp\n")
    before = key(continued, bench / "a")
    (bench / "cells.spice").write_text(CELLS.replace("r1 a y 10", "r1 a y 20"))
    assert key(continued, bench / "a") != before


def test_included_files_count_by_their_text_and_kit_files_by_path(bench):
    before = key(deck(bench), bench / "a")
    (bench / "header.spice").write_text(".temp 125\n.include /opt/pdk/sky130A/models.spice\n")
    assert key(deck(bench), bench / "a") != before


def test_an_input_file_of_the_run_folder_counts(bench):
    run_folder = bench / "a"
    run_folder.mkdir()
    text = deck(bench, "xa in out vdd 0 amp\n.include state.ic\n")
    (run_folder / "state.ic").write_text(".ic v(out)=0.5\n")
    before = key(text, run_folder)
    (run_folder / "state.ic").write_text(".ic v(out)=0.6\n")
    assert key(text, run_folder) != before


FAKE_NGSPICE = """#!/usr/bin/env python3
import os
import sys
from pathlib import Path
with open(os.environ["FAKE_CALLS"], "a") as calls:
    calls.write(os.getcwd() + "\\n")
Path("out.txt").write_text("0 1\\n1e-9 2\\n")
print("swing = 0.5")
"""


@pytest.fixture
def fake(bench, tmp_path, monkeypatch, install_ngspice):
    install_ngspice(FAKE_NGSPICE)
    monkeypatch.setenv("FAKE_CALLS", str(tmp_path / "calls.txt"))
    monkeypatch.setattr(spice, "SLOT_DIR", tmp_path / "slots")
    return tmp_path / "calls.txt"


def test_a_second_run_of_a_deck_copies_the_first(bench, fake):
    first = spice.run(deck(bench), "osc", bench / "a")
    second = spice.run(deck(bench), "osc", bench / "b")
    assert first == second and spice.figures(second) == {"swing": 0.5}
    assert fake.read_text().splitlines() == [str(bench / "a")]
    assert (bench / "b" / "out.txt").read_text() == "0 1\n1e-9 2\n"
    assert (bench / "b" / "osc.log").read_text() == first


def test_without_the_shared_folder_every_run_simulates(bench, fake, monkeypatch):
    monkeypatch.delenv("MIDRUNE_SHARE")
    spice.run(deck(bench), "osc", bench / "a")
    spice.run(deck(bench), "osc", bench / "b")
    assert len(fake.read_text().splitlines()) == 2


def test_a_cosimulation_deck_is_never_shared(bench, fake):
    text = deck(bench, "xa in out vdd 0 amp\n.model ctrl d_cosim(simulation=\"./lib\")\n")
    spice.run(text, "osc", bench / "a")
    spice.run(text, "osc", bench / "b")
    assert len(fake.read_text().splitlines()) == 2


def test_runs_side_by_side_in_one_folder_are_not_stored(bench, fake):
    gate = threading.Barrier(2)
    original = spice._simulate

    def meeting(*args):
        gate.wait(5)
        return original(*args)

    spice._simulate = meeting
    try:
        threads = [threading.Thread(target=spice.run, args=(deck(bench, f"xa in out vdd 0 amp\n* {k}\n"), f"r{k}",
                                                            bench / "same")) for k in range(2)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    finally:
        spice._simulate = original
    spice.run(deck(bench, "xa in out vdd 0 amp\n* 0\n"), "r0", bench / "other")
    assert len(fake.read_text().splitlines()) == 3


def test_a_failed_run_is_not_stored(bench, fake, install_ngspice):
    install_ngspice(FAKE_NGSPICE + "sys.exit(1)\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck(bench), "osc", bench / "a")
    with pytest.raises(spice.SimulationError):
        spice.run(deck(bench), "osc", bench / "b")
    assert len(fake.read_text().splitlines()) == 2
