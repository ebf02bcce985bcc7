"""Known answers for the relock timer and the wake timeline"""
import numpy as np
import pytest

from model import relock, transient
from model.drift import DriftCurve

T_REF = 8e-9


def decay(start, tau=0.3e-6, cycles=400):
    times = np.arange(cycles) * T_REF
    return times, start * np.exp(-times / tau)


@pytest.mark.parametrize("sign", [1, -1])
def test_decaying_trajectory_settles_at_its_crossing(sign):
    print(f"1 ns decaying with 0.3 us, sign {sign:+d}: under 100 ps after 0.3 us ln 10")
    times, errors = decay(sign * 1e-9)
    crossing = 0.3e-6 * np.log(10)
    expected = times[np.searchsorted(times, crossing)]
    assert relock.settle_time(times, errors, 100e-12) == pytest.approx(expected)
    assert expected - crossing < T_REF


def test_a_late_excursion_moves_the_settling_time():
    print("one excursion after settling counts")
    times, errors = decay(1e-9)
    errors[200] = -150e-12
    assert relock.settle_time(times, errors, 100e-12) == pytest.approx(times[201])


def test_already_settled_returns_the_start():
    print("a run inside 100 ps throughout settles at its start")
    times, errors = decay(50e-12)
    assert relock.settle_time(times, errors, 100e-12) == 0.0


@pytest.mark.parametrize("errors", [np.full(400, 200e-12), np.linspace(0, 1e-9, 400),
                                    np.r_[np.zeros(390), np.full(10, 150e-12)]])
def test_trajectory_that_never_settles_raises(errors):
    print("no settling must raise, never return a number")
    times = np.arange(errors.size) * T_REF
    with pytest.raises(relock.SettleError):
        relock.settle_time(times, errors, 100e-12)


def test_settling_in_the_last_samples_is_not_shown():
    print("an excursion five samples before the end must raise")
    times, errors = decay(1e-9)
    errors[-5] = 120e-12
    with pytest.raises(relock.SettleError):
        relock.settle_time(times, errors, 100e-12)


def test_garbled_trajectory_raises():
    print("a NaN or a ragged trajectory must raise")
    times, errors = decay(1e-9)
    errors[10] = np.nan
    with pytest.raises(relock.SettleError):
        relock.settle_time(times, errors, 100e-12)
    with pytest.raises(relock.SettleError):
        relock.settle_time(times[:-1], errors, 100e-12)


def loop_at(kv=121e6, icp=315e-6):
    return transient.Loop(icp, 1.36, 1.0, kv, 32, 125e6, 9.3e3, 50e-12, 1.4e-12, 8e3, 0.83e-12)


def test_relock_counts_from_the_fall_of_standby():
    print("a loop already locked relocks at the PFD release, 388 ns")
    assert relock.relock(loop_at(), 0.0, 0.0) == pytest.approx(relock.PFD_RELEASE + T_REF / 2)


def test_worst_takes_the_longest_of_four_signs():
    print("the worst relock is the longest over both signs of each error")
    model = loop_at()
    times = [relock.relock(model, a * 1e-9, b * 7e6) for a in (1, -1) for b in (1, -1)]
    assert len(set(np.round(times, 12))) > 1
    assert relock.worst(model, 1e-9, 7e6)["time"] == pytest.approx(max(times))
    assert relock.worst(model, -1e-9, -7e6)["time"] == pytest.approx(max(times))


def quadratic(t):
    return 4.0e9 - 300e3 * (t - 40) - 500.0 * (t - 40) ** 2


@pytest.mark.parametrize("mirrored", [False, True])
def test_drift_error_is_the_worst_segment_plus_one_lsb(mirrored):
    print("the steeper 40 K, 85 to 125 C, is 14.6 MHz, plus 7 MHz, whichever end holds it")
    temperatures = (-40.0, 40.0, 125.0)
    shape = (lambda t: quadratic(85 - t)) if mirrored else quadratic
    curve = DriftCurve(temperatures, [shape(t) for t in temperatures])
    assert relock.drift_error(curve, 7e6) == pytest.approx(14.6e6 + 7e6, rel=1e-6)


def test_drift_error_of_a_straight_drift():
    print("40 K of -200 kHz/K plus 7 MHz is 15 MHz")
    curve = DriftCurve((-40.0, 40.0, 125.0), [4e9 - 200e3 * (t - 40) for t in (-40.0, 40.0, 125.0)])
    assert relock.drift_error(curve, 7e6) == pytest.approx(15e6, rel=1e-6)


def test_unsettled_relock_gives_a_bound_not_a_crash():
    print("with Rz a twentieth of its value the loop rings: relock reports the run's length and relock_settled = 0")
    import json
    from pathlib import Path
    from model.figures import evaluate
    sample = json.loads((Path(__file__).parent / "cases" / "model_params_tt.json").read_text())
    sample["rz"] = sample["rz"] / 20
    result = evaluate(sample)
    assert result["pm_deg"] < 20
    assert result["relock_settled"] == 0
    assert result["relock_us"] == pytest.approx(0.388 + 1500 * 8e-3)


def test_wake_offset_adds_to_both_signs():
    print("a wake offset of -10 MHz adds to +7 MHz and -7 MHz alike, with its slope")
    model = loop_at()
    wake = {"offset_hz": -10e6, "slope_hz_s": 0.2e12}
    times = [relock.relock(model, a * 1e-9, b * 7e6 - 10e6, slope=0.2e12) for a in (1, -1) for b in (1, -1)]
    found = relock.worst(model, 1e-9, 7e6, wake=wake)
    assert found["time"] == pytest.approx(max(times))
    assert found["frequency_error"] in (-3e6, -17e6)


def test_larger_wake_offset_relocks_later():
    print("the loop takes longer from 17 MHz off than from 7 MHz off")
    model = loop_at()
    steady = relock.worst(model, 1e-9, 7e6)["time"]
    moved = relock.worst(model, 1e-9, 7e6, wake={"offset_hz": -10e6, "slope_hz_s": 0.0})["time"]
    assert moved > steady
