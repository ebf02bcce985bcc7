"""Known answers for the jitter integrator and the noise transfer functions"""
import json
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.parameters import check

F_OUT = 4e9
SAMPLE = Path(__file__).parent / "cases" / "model_params_tt.json"


def band(points=50):
    return np.logspace(4, np.log10(62.5e6), points)


def test_flat_profile_has_its_analytic_jitter():
    print("flat -100 dBc/Hz over 10 kHz to 62.5 MHz at 4 GHz")
    f = band()
    expected = np.sqrt(2 * 1e-10 * (62.5e6 - 1e4)) / (2 * np.pi * F_OUT)
    assert expected == pytest.approx(4.4484e-12, rel=1e-4)
    assert noise.rms_jitter(f, np.full(f.size, -100.0), F_OUT) == pytest.approx(expected, rel=1e-6)


def test_inverse_square_profile_has_its_analytic_jitter():
    print("1/f^2 profile of -100 dBc/Hz at 1 MHz")
    f = band(7)
    level = -100 + 20 * np.log10(1e6 / f)
    expected = np.sqrt(2 * 1e-10 * 1e12 * (1 / 1e4 - 1 / 62.5e6)) / (2 * np.pi * F_OUT)
    assert noise.rms_jitter(f, level, F_OUT) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(5.6264e-12, rel=1e-4)


def test_grid_wider_than_the_band_is_clipped():
    print("a grid from 1 kHz to 1 GHz integrates only 10 kHz to 62.5 MHz")
    f = np.logspace(3, 9, 61)
    expected = np.sqrt(2 * 1e-10 * (62.5e6 - 1e4)) / (2 * np.pi * F_OUT)
    assert noise.rms_jitter(f, np.full(f.size, -100.0), F_OUT) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("f, level", [
    (np.logspace(5, np.log10(62.5e6), 10), np.full(10, -100.0)),
    (np.logspace(4, 7, 10), np.full(10, -100.0)),
    (band(10), np.r_[np.full(9, -100.0), np.nan]),
    (band(10)[::-1], np.full(10, -100.0)),
    (band(10), np.full(9, -100.0)),
])
def test_short_or_garbled_profile_raises(f, level):
    print("a profile that misses the band, holds NaN, runs backwards or is ragged must raise")
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(f, level, F_OUT)


def sample():
    return check(json.loads(SAMPLE.read_text()))


def test_reference_is_multiplied_by_n_squared_in_band():
    print("reference at 10 kHz: -130 dBc/Hz plus 20 log 32 inside the loop")
    p = sample()
    f, curves = noise.curves(p, 315e-6, 121e6, np.array([1e4, 62.5e6]))
    assert curves["ref"][0] == pytest.approx(-130 + 20 * np.log10(32), abs=0.01)
    assert curves["ref"][1] < -155 + 20 * np.log10(32) - 40


def test_oscillator_is_free_running_far_out():
    print("oscillator at 62.5 MHz keeps its own 1/f^2 profile")
    p = sample()
    f, curves = noise.curves(p, 315e-6, 121e6, np.array([1e4, 62.5e6]))
    assert curves["osc"][1] == pytest.approx(-116 - 20 * np.log10(62.5), abs=0.05)
    assert curves["osc"][0] < -116 + 40 - 30


def test_pump_and_filter_in_band_follow_the_detector_gain():
    print("pump and resistor noise at 10 kHz against N 2 pi / (g Icp)")
    p = sample()
    p["pump_noise"]["flicker_corner"] = 0.0
    icp, gain, n, f = 315e-6, p["pfd_gain_small"], p["n"], 1e4
    f_grid, spectra = noise.source_spectra(p, icp, 121e6, np.array([f]))
    pump = p["pump_noise"]["white"] * p["pump_noise"]["duty"] * (2 * np.pi * n / (gain * icp)) ** 2
    assert spectra["pump"][0] == pytest.approx(pump, rel=0.01)
    omega = 2 * np.pi * f
    four_kt = 4 * noise.BOLTZMANN * p["resistor_temp"]
    resistors = (omega * 2 * np.pi * n / (gain * icp)) ** 2 * four_kt * (
        p["rz"] * p["cz"] ** 2 + p["r3"] * (p["cz"] + p["cp"]) ** 2)
    assert spectra["filter"][0] == pytest.approx(resistors, rel=0.01)


def test_jitter_total_is_root_sum_of_sources():
    print("total jitter is the root sum of squares of the five sources")
    p = sample()
    result = noise.jitter(p, 315e-6, 121e6)
    parts = np.sqrt(sum(result[name] ** 2 for name in noise.SOURCES))
    assert result["total"] == pytest.approx(parts, rel=1e-3)


def bias_table(white, corner):
    frequency = np.logspace(0, 9, 181)
    return {"white": white, "flicker_corner": corner, "push": -4.5e12,
            "frequency": list(frequency), "density": list(white * (1 + corner / frequency))}


def test_bias_spectrum_matches_the_white_and_corner_form():
    print("a tabulated W (1 + fc / f) gives the same density as the closed form")
    f = band(40)
    closed = noise.bias_density({"white": 2e-22, "flicker_corner": 3e5, "push": 1.0}, f)
    tabled = noise.bias_density(bias_table(2e-22, 3e5), f)
    assert tabled == pytest.approx(closed, rel=1e-6)


def test_bias_spectrum_low_pass_is_followed():
    print("a one-pole filtered spectrum falls 20 dB a decade past its pole, not held flat")
    frequency = np.logspace(0, 9, 181)
    density = 1e-22 / (1 + (frequency / 3e4) ** 2)
    bias = {"white": 1e-22, "flicker_corner": 0.0, "push": 1.0, "frequency": list(frequency), "density": list(density)}
    ratio = noise.bias_density(bias, np.array([1e6]))[0] / noise.bias_density(bias, np.array([1e5]))[0]
    expected = (1 + (1e5 / 3e4) ** 2) / (1 + (1e6 / 3e4) ** 2)
    assert expected == pytest.approx(0.01089, rel=1e-3)
    assert ratio == pytest.approx(expected, rel=0.02)


def test_bias_spectrum_short_of_the_band_fails():
    print("a spectrum that stops at 10 MHz cannot serve the 62.5 MHz band")
    frequency = np.logspace(3, 7, 41)
    bias = {"white": 1e-22, "flicker_corner": 0.0, "push": 1.0, "frequency": list(frequency),
            "density": list(np.full(frequency.size, 1e-22))}
    with pytest.raises(noise.NoiseError):
        noise.bias_density(bias, band())


def test_bias_spectrum_out_of_order_is_refused():
    print("a bias spectrum whose frequencies do not rise is refused by the parameter check")
    sample = json.loads(SAMPLE.read_text())
    table = bias_table(1e-22, 1e5)
    table["frequency"] = table["frequency"][::-1]
    sample["bias_noise"] = table
    with pytest.raises(ValueError):
        check(sample)
