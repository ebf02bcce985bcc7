"""Known answers for the spur reader and the zero-charge search"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spur_measure as sm  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF


def ripple(amplitude, cycles=8, drift=0.0, harmonic=0.0, points=4000):
    t = np.linspace(0, cycles * T_REF, points * cycles + 1)
    v = 0.9 + amplitude * np.sin(2 * np.pi * F_REF * t) + drift * t + harmonic * np.sin(4 * np.pi * F_REF * t)
    return t, v


def test_fundamental_reads_a_known_sine():
    print("a 50 uV sine at 125 MHz on 0.9 V reads 50 uV")
    t, v = ripple(50e-6)
    assert sm.fundamental(t, v, F_REF, 0.0, 8 * T_REF) == pytest.approx(50e-6, rel=1e-3)


def test_fundamental_ignores_a_drift_and_the_second_harmonic():
    print("a 1 mV drift over the window and a 200 uV second harmonic leave a 20 uV fundamental at 20 uV")
    t, v = ripple(20e-6, drift=1e-3 / (8 * T_REF), harmonic=200e-6)
    assert sm.fundamental(t, v, F_REF, 0.0, 8 * T_REF) == pytest.approx(20e-6, rel=0.02)


def test_fundamental_is_not_doubled_or_halved():
    print("twice the sine reads twice, so a factor of 2 in the reader shows")
    t, v = ripple(10e-6)
    _, w = ripple(20e-6)
    one = sm.fundamental(t, v, F_REF, 0.0, 8 * T_REF)
    two = sm.fundamental(t, w, F_REF, 0.0, 8 * T_REF)
    assert two / one == pytest.approx(2.0, rel=1e-3)


def test_fundamental_refuses_a_part_cycle_window():
    print("a window of 7.5 cycles is refused")
    t, v = ripple(10e-6)
    with pytest.raises(sm.MeasureError):
        sm.fundamental(t, v, F_REF, 0.0, 7.5 * T_REF)


def test_fundamental_refuses_a_short_record_and_garbage():
    print("a record that ends before the window, or holds NaN, is refused")
    t, v = ripple(10e-6, cycles=4)
    with pytest.raises(sm.MeasureError):
        sm.fundamental(t, v, F_REF, 0.0, 8 * T_REF)
    t, v = ripple(10e-6)
    v[100] = np.nan
    with pytest.raises(sm.MeasureError):
        sm.fundamental(t, v, F_REF, 0.0, 8 * T_REF)


def test_spur_level_of_narrow_band_fm():
    print("100 MHz/V and 25 uV peak at 125 MHz: beta 2e-5, sideband -100 dBc")
    assert sm.spur_dbc(100e6, 25e-6, F_REF) == pytest.approx(20 * np.log10(1e-5), abs=1e-9)
    assert sm.spur_dbc(100e6, 25e-6, F_REF) == pytest.approx(-100.0, abs=1e-9)
    assert sm.spur_dbc(100e6, 50e-6, F_REF) - sm.spur_dbc(100e6, 25e-6, F_REF) == pytest.approx(6.0206, abs=1e-3)


def test_spur_refuses_a_negative_or_zero_input():
    print("a negative gain or a zero ripple is refused")
    with pytest.raises(sm.MeasureError):
        sm.spur_dbc(-100e6, 25e-6, F_REF)
    with pytest.raises(sm.MeasureError):
        sm.spur_dbc(100e6, 0.0, F_REF)


def test_crossing_in_either_order():
    print("a charge line through -12 ps is found from samples given in either order")
    skews = np.array([-20e-12, -10e-12, 0.0])
    charges = 0.45e-15 * (skews + 12e-12) / 1e-12
    assert sm.crossing(skews, charges) == pytest.approx(-12e-12, rel=1e-9)
    assert sm.crossing(skews[::-1], charges[::-1]) == pytest.approx(-12e-12, rel=1e-9)


def test_crossing_refuses_two_crossings():
    print("a charge curve that crosses zero twice is refused")
    with pytest.raises(sm.MeasureError):
        sm.crossing([0, 1e-12, 2e-12, 3e-12], [1.0, -1.0, 1.0, 2.0])


def test_search_finds_the_zero_of_a_line_with_either_sign():
    print("the search lands on -11 ps for a rising and a falling charge line")
    for sign in (1, -1):
        skew, tried = sm.search_zero(lambda s: sign * 0.45e-3 * (s + 11e-12), 0.0, -10e-12, 1e-18)
        assert skew == pytest.approx(-11e-12, abs=1e-15)
        assert len(tried) <= 4


def test_search_refuses_a_flat_charge():
    print("a charge that does not move with the skew is refused, not returned as a zero")
    with pytest.raises(sm.MeasureError):
        sm.search_zero(lambda s: 1e-15, 0.0, -10e-12, 1e-18)


def test_mismatch_sign_and_size():
    print("320 uA up and 310 uA down is +3.17 percent, swapped it is -3.17")
    assert sm.mismatch_pct(320e-6, 310e-6) == pytest.approx(3.1746, rel=1e-4)
    assert sm.mismatch_pct(310e-6, 320e-6) == pytest.approx(-3.1746, rel=1e-4)


def test_search_charge_of_a_longer_run_reads_its_first_cycles():
    print("spur: a seven-cycle run read for two cycles gives the charges of its first two windows")
    from benches import spur
    lock = spur.Lock(1.8, 0.9, 8, (100.0, 1e-12), Path("."), 4)
    t = np.linspace(0, spur.FIRST_EDGE + 7.75 * spur.T_REF, 200001)
    # one 10 uA square pulse of 1 ns after each REF edge, the k-th scaled by k
    current = np.zeros_like(t)
    for k in range(1, 8):
        edge = spur.FIRST_EDGE + k * spur.T_REF
        current[(t >= edge) & (t < edge + 1e-9)] = k * 10e-6
    run = (t, [t * 0, t * 0, t * 0, current])
    charges = lock.charges(0.0, spur.SEARCH_CYCLES, run=run)
    assert charges.shape == (spur.SEARCH_CYCLES,)
    assert charges[0] == pytest.approx(10e-15, rel=1e-3)
    assert charges[-1] == pytest.approx(20e-15, rel=1e-3)
