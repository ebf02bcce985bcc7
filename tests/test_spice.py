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
