"""Missing and garbled model parameters"""
import copy
import json
from pathlib import Path

import pytest

import model

SAMPLE = Path(__file__).parent / "cases" / "model_params_tt.json"


def sample():
    return json.loads(SAMPLE.read_text())


def removed(key):
    p = sample()
    del p[key]
    return p


def changed(path, value):
    p = sample()
    place = p
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value
    return p


BAD = {
    "missing cz": removed("cz"),
    "missing kv_low": removed("kv_low"),
    "missing pump duty": changed(("pump_noise",), {"white": 1e-22, "flicker_corner": 1e6}),
    "NaN rz": changed(("rz",), float("nan")),
    "infinite kv_high": changed(("kv_high",), float("inf")),
    "negative cp": changed(("cp",), -1.4e-12),
    "zero c3": changed(("c3",), 0.0),
    "text pfd gain": changed(("pfd_gain_small",), "1.36"),
    "seven pump codes": changed(("icp_codes",), [1e-4] * 7),
    "falling pump codes": changed(("icp_codes",), [4e-4 - 4e-5 * k for k in range(8)]),
    "flat tuning curve": changed(("kv_curve", "hz"), [4e9] * 9),
    "ragged tuning curve": changed(("kv_curve", "hz"), [4e9, 4.1e9]),
    "kv_low above kv_high": changed(("kv_low",), 130e6),
    "search window 128": changed(("search_window",), 128),
    "release error past half a period": changed(("div8_release_error",), 5e-9),
    "duty above one": changed(("pump_noise", "duty"), 1.5),
    "missing vdd": removed("vdd"),
    "missing lock_vctrl": removed("lock_vctrl"),
    "lock_vctrl off the tuning curve": changed(("lock_vctrl",), [0.3, 1.1]),
    "missing drift_curve": removed("drift_curve"),
    "two-point drift_curve": changed(("drift_curve",), {"temperature": [-40.0, 125.0], "hz": [4.01e9, 3.99e9]}),
    "text in drift_curve": changed(("drift_curve", "hz"), [4.01e9, "4.0e9", 3.99e9]),
    "drift_curve above the range": changed(("drift_curve", "temperature"), [-40.0, 40.0, 165.0]),
    "drift_curve in MHz": changed(("drift_curve", "hz"), [4010.0, 4000.0, 3990.0]),
    "missing trk_curve_hot": removed("trk_curve_hot"),
    "trk_curve_cold turning back": changed(("trk_curve_cold", "hz"), [3.95e9, 3.97e9, 3.99e9, 3.98e9, 4.06e9]),
    "trk_curve_hot flat": changed(("trk_curve_hot", "hz"), [3.9e9, 3.93e9, 3.96e9, 3.96e9, 4.02e9]),
    "trk_curve_hot falling": changed(("trk_curve_hot", "hz"), [4.02e9, 4.0e9, 3.96e9, 3.93e9, 3.9e9]),
    "trk_curve_cold short of code 127": changed(("trk_curve_cold", "codes"), [0, 32, 64, 96, 120]),
    "ragged trk_curve_cold": changed(("trk_curve_cold", "hz"), [3.95e9, 4.0e9]),
    "missing trk_step": removed("trk_step"),
    "trk_step time falling": changed(("trk_step", "time"), [0.0, 2e-5, 1e-5] + [1e-4] * 56),
    "trk_step never reaching 63%": changed(("trk_step", "fraction"), [0.0] * 59),
    "trk_tau in us": changed(("trk_tau",), 52.8),
    "trk_tau far from the step": changed(("trk_tau",), 30e-6),
    "missing trk_tau": removed("trk_tau"),
    "missing trk_bypass_settle": removed("trk_bypass_settle"),
    "zero trk_bypass_hold": changed(("trk_bypass_hold",), 0.0),
    "text trk_bypass_hold": changed(("trk_bypass_hold",), "2 us"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_parameters_raise(name):
    print(f"{name} must raise ValueError")
    with pytest.raises(ValueError):
        model.evaluate(copy.deepcopy(BAD[name]))


def test_every_bad_parameter_is_a_parameter_error():
    print("each bad set is refused by the parameter check itself, before any figure is worked out")
    from model.parameters import ParameterError, check
    for name in sorted(BAD):
        with pytest.raises(ParameterError):
            check(copy.deepcopy(BAD[name]))


def test_curve_short_of_the_gain_taps_raises():
    print("a tuning curve that does not reach tap 12 (1.12 V) must raise")
    p = changed(("kv_curve",), {"vctrl": [0.4, 0.7, 1.0], "hz": [3.95e9, 3.98e9, 4.0e9]})
    with pytest.raises(ValueError):
        model.evaluate(p)
