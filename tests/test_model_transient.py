"""Known answers for the event-driven loop"""
import numpy as np
import pytest

from model import coldstart, transient

T_REF = 8e-9
FILTER = (9.3e3, 50e-12, 1.4e-12, 8e3, 0.83e-12)


def loop_at(kv=121e6, icp=315e-6, small=1.36, large=1.0):
    return transient.Loop(icp, small, large, kv, 32, 125e6, *FILTER)


def test_propagator_conserves_charge():
    print("100 uA for 1 ns puts exactly 100 fC on the filter, which settles to Q / Ct")
    model = loop_at()
    advance, _ = model.propagator(0.0)
    state = np.zeros(5)
    state[transient.CURRENT] = 100e-6
    state = advance(state, 1e-9)
    rz, cz, cp, r3, c3 = FILTER
    charge = cz * state[transient.VZ] + cp * state[transient.VP] + c3 * state[transient.VC]
    assert charge == pytest.approx(100e-15, rel=1e-9)
    state[transient.CURRENT] = 0.0
    state = advance(state, 20e-6)
    assert state[transient.VC] == pytest.approx(100e-15 / (cz + cp + c3), rel=1e-6)


def test_oscillator_integrates_its_gain():
    print("VCTRL held 10 mV high advances DIV by Kv 10 mV / N per second")
    model = loop_at()
    advance, rate = model.propagator(1e6)
    state = np.zeros(5)
    state[:3] = 0.01
    state = advance(state, 1e-6)
    assert state[transient.PHASE] == pytest.approx(1e-6 * (125e6 + (1e6 + 121e6 * 0.01) / 32), rel=1e-12)


def test_charge_slope_near_and_far_from_zero():
    print("pump charge per skew: g_small near zero, g_large far from it")
    model = loop_at()
    icp = model.icp
    small = 1e-15
    assert (model.excess_charge(small) / small + icp * model.gain_large) == pytest.approx(1.36 * icp, rel=1e-6)
    far = model.excess_charge(400e-12) + icp * 400e-12
    assert far == pytest.approx(icp * (400e-12 + 0.36 * transient.THETA_C), rel=1e-9)
    assert model.excess_charge(-400e-12) == pytest.approx(-model.excess_charge(400e-12))


def test_locked_loop_stays_locked():
    print("zero phase and frequency error stays at zero")
    run = transient.run(loop_at(), 0.0, 0.0, 50)
    assert np.max(np.abs(run.errors)) < 1e-18
    assert run.ref_times[0] == pytest.approx(T_REF / 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_div_raises_vctrl(sign):
    print(f"DIV {'lags' if sign > 0 else 'leads'} by 100 ps: VCTRL moves {'up' if sign > 0 else 'down'}")
    run = transient.run(loop_at(), sign * 100e-12, 0.0, 10)
    assert run.errors[0] == pytest.approx(sign * 100e-12, abs=1e-15)
    assert sign * run.vctrl[1] > 0
    assert abs(run.errors[5]) < abs(run.errors[0])


@pytest.mark.parametrize("error", [20e6, -20e6])
def test_frequency_error_is_taken_up_by_vctrl(error):
    print(f"a {error / 1e6:+.0f} MHz error ends with VCTRL at -error / Kv and no phase error")
    run = transient.run(loop_at(), 0.0, error, 1500)
    assert run.vctrl[-1] == pytest.approx(-error / 121e6, rel=1e-6)
    assert np.max(np.abs(run.errors[-20:])) < 1e-15


def test_large_error_slips_and_still_locks():
    print("600 MHz away the tristate detector slips cycles, then pulls in")
    run = transient.run(loop_at(), 0.0, 600e6, 1500)
    windows = transient.window_counts(run, 64)
    assert run.slips > 0
    assert windows[0] > 64
    assert np.all(windows[-5:] == 64)
    assert np.max(np.abs(run.errors[-20:])) < 1e-15


def test_lock_time_of_a_locked_loop_is_four_windows():
    print("LOCK after four exact windows: REF edge 256 after release")
    run = transient.run(loop_at(), 0.0, 0.0, 300)
    assert transient.lock_time(run) == pytest.approx(T_REF / 2 + 256 * T_REF)


def test_lock_time_needs_its_windows():
    print("200 cycles hold no four windows of 64, so lock_time must raise")
    run = transient.run(loop_at(), 0.0, 0.0, 200)
    with pytest.raises(transient.TransientError):
        transient.lock_time(run)


def test_start_beyond_half_a_period_raises():
    print("a starting error past half a REF period must raise")
    with pytest.raises(transient.TransientError):
        transient.run(loop_at(), 4.5e-9, 0.0, 10)


def test_cold_start_sequence_of_a_locked_loop():
    print("cold start: 3523 cycles of sequence (2 + 64 + 187 + 4 x (8 + 256) + 2 x (63 + 1024) + 40), "
          "half a cycle, then four windows")
    total, steps = coldstart.cold_start(loop_at(), 256, False, 0.0, 0.0)
    assert sum(c for _, c in steps) == 3523
    assert total == pytest.approx((3523 + 0.5 + 0.5 + 256) * T_REF)
    with_zero, steps = coldstart.cold_start(loop_at(), 256, True, 0.0, 0.0)
    assert with_zero - total == pytest.approx(264 * T_REF)


@pytest.mark.parametrize("hold, precharge", [(250, 187), (300, 237), (103, 40), (60, 40)])
def test_search_waits_for_the_tracking_bypass(hold, precharge):
    print(f"a bypass hold of {hold} cycles from the bias entry leaves a first precharge of {precharge}, counting from the edge after it")
    steps = dict(coldstart.sequence(256, False, hold))
    assert steps["precharge"] == precharge
    assert steps["bias"] + steps["precharge"] == max(hold + 1, 104)


def test_oscillator_integrates_its_ramp():
    print("a 0.2 MHz/us ramp from t = 400 ns advances DIV by (f0 h + s (t h + h^2 / 2)) / N over h = 1 us")
    model = loop_at()
    advance, rate = model.propagator(-10e6, 0.2e12)
    state = advance(np.zeros(5), 1e-6, 0.4e-6)
    expected = 1e-6 * 125e6 + (-10e6 * 1e-6 + 0.2e12 * (0.4e-6 * 1e-6 + 0.5e-12)) / 32
    assert state[transient.PHASE] == pytest.approx(expected, rel=1e-12)
    assert rate(np.zeros(5), 1.4e-6) == pytest.approx(125e6 + (-10e6 + 0.2e12 * 1.4e-6) / 32, rel=1e-12)


def test_ramp_in_two_steps_matches_one():
    print("two steps of 0.5 us from their own start times give the one step of 1 us")
    advance, _ = loop_at().propagator(3e6, -0.5e12)
    state = np.zeros(5)
    state[:3] = 0.002
    once = advance(state, 1e-6, 0.1e-6)
    twice = advance(advance(state, 0.5e-6, 0.1e-6), 0.5e-6, 0.6e-6)
    assert twice == pytest.approx(once, rel=1e-10, abs=1e-15)
