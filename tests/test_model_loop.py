"""Known answers for the loop algebra"""
import numpy as np
import pytest
import control

from model import loop

T_REF = 8e-9


def admittance_solve(f, rz, cz, cp, r3, c3):
    """VCTRL per ampere into the Cp node by nodal analysis."""
    s = 2j * np.pi * f
    branch = 1 / (rz + 1 / (s * cz))
    y = np.array([[branch + s * cp + 1 / r3, -1 / r3], [-1 / r3, 1 / r3 + s * c3]])
    return np.linalg.solve(y, np.array([1.0, 0.0]))[1]


@pytest.mark.parametrize("f", [1e4, 1e6, 3e6, 3e7])
def test_filter_impedance_matches_nodal_analysis(f):
    print(f"third-order filter impedance at {f:g} Hz")
    values = (9.3e3, 50e-12, 1.4e-12, 8e3, 0.83e-12)
    z = loop.response(loop.filter_impedance(*values), f)
    assert complex(z) == pytest.approx(admittance_solve(f, *values), rel=1e-9)


def textbook(b=10.0, rz=10e3, cz=40e-12):
    """Second-order filter loop with its crossover at the geometric mean of zero and pole."""
    cp = cz / b
    impedance = loop.filter_impedance(rz, cz, cp, 0.0, 0.0)
    f_zero = 1 / (2 * np.pi * rz * cz)
    f_c = f_zero * np.sqrt(b + 1)
    unit = loop.open_loop(1.0, 1.0, 1.0, 1, impedance)
    scale = 1 / abs(complex(loop.response(unit, f_c)))
    return loop.open_loop(scale, 1.0, 1.0, 1, impedance), f_c


@pytest.mark.parametrize("b", [5.0, 10.0, 36.0])
def test_margin_of_a_textbook_loop(b):
    print(f"margin at the geometric mean of zero and pole, b = {b}")
    system, f_c = textbook(b)
    expected = np.degrees(np.arctan(np.sqrt(b + 1)) - np.arctan(1 / np.sqrt(b + 1)))
    margin, crossing = loop.phase_margin(system, 0.0)
    assert crossing == pytest.approx(f_c, rel=1e-6)
    assert margin == pytest.approx(expected, abs=1e-6)


def test_sampling_delay_costs_its_phase():
    print("half-period delay costs 360 f_c T/2 degrees")
    system, f_c = textbook(10.0)
    plain, _ = loop.phase_margin(system, 0.0)
    delayed, crossing = loop.phase_margin(system, T_REF / 2)
    assert crossing == pytest.approx(f_c, rel=1e-6)
    assert plain - delayed == pytest.approx(360 * f_c * T_REF / 2, abs=1e-6)
    assert plain - delayed > 1.0


def test_first_order_loop_bandwidth():
    print("L = K/s closes to K/(s+K), 3 dB at K/2 pi")
    k = 2 * np.pi * 2.5e6
    assert loop.bandwidth(control.tf([k], [1, 0]), 0.0) == pytest.approx(2.5e6, rel=1e-6)


def test_bandwidth_and_margin_follow_the_gain():
    print("a larger pump current widens the loop")
    values = (32, 125e6, 9.3e3, 50e-12, 1.4e-12, 8e3, 0.83e-12)
    low = loop.figures(235e-6, 1.36, 121e6, *values)
    high = loop.figures(470e-6, 1.36, 121e6, *values)
    assert 1.5 < high["bw_hz"] / low["bw_hz"] < 2.1
    assert 40 < high["pm_deg"] < low["pm_deg"] < 70
