"""Tests of the ngspice log and waveform readers"""
import numpy as np
import pytest

from benches import spice


def test_figures_read_name_value_lines():
    text = "tdelay = 1.5e-11\nnoise line\nswing = 0.62\nswing = 0.64\n"
    assert spice.figures(text) == {"tdelay": 1.5e-11, "swing": 0.64}


def test_figures_skip_garbled_values():
    found = spice.figures("gain = abc\nratio = 2.0.1x\n")
    assert "gain" not in found and "ratio" not in found


def test_need_raises_on_missing_measure():
    with pytest.raises(spice.SimulationError):
        spice.need({"a": 1.0}, "a", "b")


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    t, (a, b) = spice.read_wrdata(path, 2)
    assert np.allclose(t, [0, 1e-9]) and np.allclose(a, [1, 3]) and np.allclose(b, [2, 4])


def test_read_wrdata_wrong_shape_or_missing(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1\n1e-9 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, 2)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "none.txt", 1)


def test_header_needs_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.header()


FAKE_NGSPICE = """#!/usr/bin/env python3
import os
import sys
total = 0
for k in range(int(os.environ.get("FAKE_COUNT", "4000000"))):
    total += k * k
times = os.times()
print(f"own_cpu = {times.user + times.system:.4f}")
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


@pytest.fixture
def fake_ngspice(tmp_path, install_ngspice):
    install_ngspice(FAKE_NGSPICE)
    return tmp_path


def test_run_times_its_own_child(fake_ngspice, capsys):
    before = spice.cpu_seconds()
    text = spice.run("* fake deck\n", "fake", fake_ngspice / "run")
    own = spice.figures(text)["own_cpu"]
    logged = [line for line in capsys.readouterr().err.splitlines() if line.startswith("cpu: fake")]
    assert len(logged) == 1 and " s CPU, " in logged[0]
    assert spice.cpu_seconds() - before >= own - 0.01

    # the child's own count plus the interpreter's start, never half or twice it
    folder = fake_ngspice / "run"
    returncode, cpu, _, stdout, _ = spice._ngspice(folder, "fake.sp", "again", 60)
    own = spice.figures(stdout)["own_cpu"]
    assert returncode == 0 and own > 0.1
    assert own - 0.01 <= cpu <= own + 0.3


def test_run_fails_on_a_child_that_exits_non_zero(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_EXIT", "1")
    monkeypatch.setenv("FAKE_COUNT", "10")
    with pytest.raises(spice.SimulationError):
        spice.run("* fake deck\n", "fake", fake_ngspice / "run")


def test_print_cpu_prints_a_figure(capsys):
    spice.print_cpu()
    found = spice.figures(capsys.readouterr().out)
    assert set(found) == {"cpu_s"} and found["cpu_s"] > 0


# machine-wide simulation slots

@pytest.fixture
def two_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "MACHINE_SLOTS", 2)
    monkeypatch.setattr(spice, "SLOT_DIR", tmp_path / "slots")
    return tmp_path / "slots"


def test_third_run_waits_for_a_freed_slot(two_slots):
    import threading
    taken, third = [], {}
    release = threading.Event()

    def hold():
        with spice.machine_slot() as index:
            taken.append(index)
            release.wait(5)

    holders = [threading.Thread(target=hold) for _ in range(2)]
    for thread in holders:
        thread.start()
    while len(taken) < 2:
        pass

    def wait_for_slot():
        with spice.machine_slot() as index:
            third["index"] = index

    waiter = threading.Thread(target=wait_for_slot)
    waiter.start()
    waiter.join(0.5)
    assert sorted(taken) == [0, 1] and "index" not in third
    release.set()
    waiter.join(5)
    for thread in holders:
        thread.join(5)
    assert third["index"] in (0, 1)


def test_slot_held_by_another_process_is_skipped(two_slots):
    import subprocess
    import sys
    two_slots.mkdir(parents=True)
    holder = subprocess.Popen([sys.executable, "-c", (
        "import fcntl, os, sys, time\n"
        f"handle = os.open({str(two_slots / 'slot0')!r}, os.O_CREAT | os.O_RDWR)\n"
        "fcntl.flock(handle, fcntl.LOCK_EX)\n"
        "print('held', flush=True)\n"
        "time.sleep(10)\n")], stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        with spice.machine_slot() as index:
            assert index == 1
    finally:
        holder.kill()
        holder.wait()
    # the lock goes with the process that held it
    with spice.machine_slot() as index:
        assert index == 0


def test_slot_is_freed_when_the_run_fails(two_slots):
    with pytest.raises(RuntimeError):
        with spice.machine_slot():
            raise RuntimeError("run failed")
    with spice.machine_slot() as first, spice.machine_slot() as second:
        assert (first, second) == (0, 1)
