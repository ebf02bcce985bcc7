"""Known answers for the tank resonance measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from osc_measure import MeasureError, conductance_at, resonance, startup_gain  # noqa: E402


def parallel_tank(frequency, inductance, capacitance, conductance):
    omega = 2 * np.pi * frequency
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def test_resonance_of_a_parallel_tank():
    print("resonance: 1.68 nH with 0.94 pF")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    expected = 1 / (2 * np.pi * np.sqrt(1.68e-9 * 0.9425e-12))
    assert resonance(frequency, admittance) == pytest.approx(expected, rel=1e-3)


def test_resonance_skips_a_series_pole():
    print("resonance: a series resonance below the parallel one is not taken")
    frequency = np.linspace(1e9, 14e9, 1301)
    omega = 2 * np.pi * frequency
    series = 1 / (1j * omega * 0.18e-9 + 1 / (1j * omega * 20e-12))
    admittance = series + 1j * omega * 2.4e-12 + 1e-3
    found = resonance(frequency, admittance)

    # find the parallel resonance by a dense search of the same admittance
    dense = np.linspace(1e9, 14e9, 200001)
    omega = 2 * np.pi * dense
    susceptance = (1 / (1j * omega * 0.18e-9 + 1 / (1j * omega * 20e-12)) + 1j * omega * 2.4e-12).imag
    upward = dense[1:][(susceptance[:-1] < 0) & (susceptance[1:] >= 0)]
    assert upward.size == 1
    assert found == pytest.approx(upward[0], rel=2e-3)
    assert found > 5e9


def test_ratio_of_two_known_tanks():
    print("resonance: common mode at twice the differential")
    frequency = np.linspace(2.5e9, 14e9, 2301)
    differential = resonance(frequency, parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2e-3))
    common = resonance(frequency, parallel_tank(frequency, 1.68e-9, 0.9425e-12 / 4, 2e-3))
    assert common / differential == pytest.approx(2.0, rel=2e-3)


def test_resonance_is_unchanged_by_a_positive_scale():
    print("resonance: scaling the admittance keeps the crossing")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    assert resonance(frequency, 4 * admittance) == pytest.approx(resonance(frequency, admittance))


def test_resonance_needs_an_upward_crossing():
    print("resonance: a pure capacitor must fail")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    with pytest.raises(MeasureError):
        resonance(frequency, 1j * 2 * np.pi * frequency * 1e-12)


def test_resonance_sign_matters():
    print("resonance: a downward crossing alone must fail")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    with pytest.raises(MeasureError):
        resonance(frequency, np.conj(admittance))


def test_resonance_rejects_garbled_input():
    print("resonance: short, mismatched, NaN and unsorted inputs must fail")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    with pytest.raises(MeasureError):
        resonance(frequency[:1], admittance[:1])
    with pytest.raises(MeasureError):
        resonance(frequency, admittance[:-1])
    broken = admittance.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        resonance(frequency, broken)
    with pytest.raises(MeasureError):
        resonance(frequency[::-1], admittance)


def test_conductance_at_resonance():
    print("conductance: 2.4 mS tank")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 2.4e-3)
    assert conductance_at(frequency, admittance, 4e9) == pytest.approx(2.4e-3)
    with pytest.raises(MeasureError):
        conductance_at(frequency, admittance, 7e9)


def test_startup_gain_of_a_known_pair():
    print("start-up gain: 27 mS pair on a 230 ohm tank")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    gm = 27e-3
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, 1 / 230 - gm / 2)
    assert startup_gain(frequency, admittance, gm) == pytest.approx(3.105, rel=1e-3)


def test_startup_gain_rejects_bad_transconductance():
    print("start-up gain: zero, negative and NaN gm must fail")
    frequency = np.linspace(2.5e9, 6.5e9, 401)
    admittance = parallel_tank(frequency, 1.68e-9, 0.9425e-12, -5e-3)
    for gm in (0.0, -27e-3, float("nan")):
        with pytest.raises(MeasureError):
            startup_gain(frequency, admittance, gm)
    with pytest.raises(MeasureError):
        startup_gain(frequency, admittance, 4e-3)
