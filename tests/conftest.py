"""Shared fixtures"""
import pytest


@pytest.fixture
def bench_files(tmp_path, monkeypatch):
    """Header and netlist files as signoff hands them to a command bench."""
    for key, text in (("SIGNOFF_HEADER", ".param vdd=1.8\n"), ("SIGNOFF_NETLIST", "* cells\n")):
        path = tmp_path / f"{key.lower()}.spice"
        path.write_text(text)
        monkeypatch.setenv(key, str(path))
    return tmp_path
