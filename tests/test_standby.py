"""Known answers for the standby current measurement"""
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop, spice, standby

T_REF = 8e-9


def spiky_current(t, base, charge):
    """BASE amperes plus a 100 ps triangle of CHARGE coulombs at each REF rising edge."""
    local = np.mod(t, T_REF)
    width = 100e-12
    peak = 2 * charge / width
    return base + peak * np.clip(1 - np.abs(local - width / 2) / (width / 2), 0, None)


def ref_clock(t, vdd=1.8):
    return np.where(np.mod(t, T_REF) < T_REF / 2, vdd, 0.0)


def test_mean_current_of_leakage_and_edge_charge():
    print("mean current: 2 uA of leakage plus 8 fC a cycle is 3 uA")
    fine = np.linspace(0, 8 * T_REF, 80001)
    current = spiky_current(fine, 2e-6, 8e-15)
    assert standby.mean_current(fine, current, 2 * T_REF, 6 * T_REF) == pytest.approx(3e-6, rel=1e-3)


def test_mean_current_on_uneven_steps_and_window_ends():
    print("mean current: a ramp on uneven steps averages to its mid-window value")
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate([[0, 100e-9], rng.uniform(0, 100e-9, 3000)]))
    current = 1e-6 + 1e-6 * t / 100e-9
    found = standby.mean_current(t, current, 13.3e-9, 77.7e-9)
    assert found == pytest.approx(1e-6 + 1e-6 * (13.3 + 77.7) / 2 / 100, rel=1e-6)


def test_mean_current_refuses_bad_input():
    print("mean current: NaN, short records, empty or outside windows and unequal vectors raise")
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, 1e-6)
    with pytest.raises(spice.SimulationError):
        standby.mean_current(t, np.where(t > 5e-9, np.nan, current), 1e-9, 9e-9)
    with pytest.raises(spice.SimulationError):
        standby.mean_current(t, current, 1e-9, 12e-9)
    with pytest.raises(spice.SimulationError):
        standby.mean_current(t, current, 5e-9, 5e-9)
    with pytest.raises(spice.SimulationError):
        standby.mean_current(t, current[:-1], 1e-9, 9e-9)
    with pytest.raises(spice.SimulationError):
        standby.mean_current(t[:5], current[:5], t[0], t[4])


def test_settled_compares_windows_in_either_order():
    print("settling: 1% apart is settled, 10% apart is not, in both orders")
    assert standby.settled(10.0, 10.1) and standby.settled(10.1, 10.0)
    assert not standby.settled(10.0, 11.0) and not standby.settled(11.0, 10.0)
    assert standby.settled(0.010, 0.025) and standby.settled(0.025, 0.010)
    assert not standby.settled(0.10, 0.20) and not standby.settled(0.20, 0.10)


def test_measure_reports_supply_current_as_positive():
    print("measure: a source delivering 5 uA and 8 fC a cycle reads +6 uA over the last whole cycles")
    stop = 20.25 * T_REF
    t = np.linspace(0, stop, 40501)
    supply = -spiky_current(t, 5e-6, 8e-15)
    supply[t < 3 * T_REF] = -9e-6
    found = standby.measure(SimpleNamespace(vdd=1.8), t, ref_clock(t), np.zeros_like(t), np.full_like(t, 0.85),
                            supply, stop)
    assert found["current_ua"] == pytest.approx(6.0, rel=1e-3)
    assert found["previous_ua"] == pytest.approx(6.0, rel=1e-3)
    assert found["ref_edges"] == 2 * standby.WINDOW and found["div_edges"] == 0


def test_measure_sees_a_later_rise_only_in_the_last_window():
    print("measure: a rise in the last window shows as unequal windows")
    stop = 20.25 * T_REF
    t = np.linspace(0, stop, 40501)
    supply = np.where(t > 11.5 * T_REF, -6e-6, -4e-6)
    found = standby.measure(SimpleNamespace(vdd=1.8), t, ref_clock(t), np.zeros_like(t), np.zeros_like(t),
                            supply, stop)
    assert found["current_ua"] == pytest.approx(6.0, rel=1e-6)
    assert found["previous_ua"] == pytest.approx(4.0 + 2.0 * 0.5 / 8, rel=1e-3)
    assert not standby.settled(found["current_ua"], found["previous_ua"])


@pytest.fixture
def loop_deck(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key.lower()}.sp"
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    state = {"code": 9, "icp": 4, "vctrl": 0.85}
    return loop.deck("standby", tmp_path / "top.sp", 1.8, state, 100e-9, 20e-12, None, 2e-9, None, "vsup#branch")


def test_loop_deck_held_at_the_standby_row(loop_deck):
    print("deck: every enable of the loop deck is set to the standby row")
    text = standby.drop_tank_start(standby.hold_levels(loop_deck, standby.STANDBY, 1.8))
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0][1:] + "_s" == words[1] and words[3] == "dc":
            levels[words[0][1:]] = float(words[4])
    for name, level in standby.STANDBY.items():
        assert levels[name] == pytest.approx(level * 1.8), name
    assert levels["bias_en"] == 0 and levels["cp_hiz"] == pytest.approx(1.8)
    assert levels["bank0"] == pytest.approx(1.8) and levels["bank3"] == pytest.approx(1.8)
    assert "v(xpll.tp)" not in text and "v(xpll.vcz)=0.85" in text


def test_hold_levels_refuses_a_deck_without_the_control(loop_deck):
    print("deck: a missing or repeated control source raises")
    with pytest.raises(spice.SimulationError):
        standby.hold_levels(loop_deck.replace("vvco_en ", "* vvco_en "), standby.STANDBY, 1.8)
    doubled = loop_deck + "vcp_en cp_en_s 0 dc 1.8\n"
    with pytest.raises(spice.SimulationError):
        standby.hold_levels(doubled, standby.STANDBY, 1.8)
