"""Shared fixtures"""
import os

import pytest


@pytest.fixture
def bench_files(tmp_path, monkeypatch):
    """Header and netlist files as signoff hands them to a command bench."""
    for key, text in (("SIGNOFF_HEADER", ".param vdd=1.8\n"), ("SIGNOFF_NETLIST", "* cells\n")):
        path = tmp_path / f"{key.lower()}.spice"
        path.write_text(text)
        monkeypatch.setenv(key, str(path))
    return tmp_path


@pytest.fixture
def install_ngspice(tmp_path, monkeypatch):
    """A function that puts a script of the given text first on PATH as ngspice; returns its path."""
    def install(text):
        tools = tmp_path / "tools"
        tools.mkdir(exist_ok=True)
        script = tools / "ngspice"
        script.write_text(text)
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
        return script
    return install
