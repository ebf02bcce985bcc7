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
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_parameters_raise(name):
    print(f"{name} must raise ValueError")
    with pytest.raises(ValueError):
        model.evaluate(copy.deepcopy(BAD[name]))


def test_curve_short_of_the_gain_taps_raises():
    print("a tuning curve that does not reach tap 12 (1.12 V) must raise")
    p = changed(("kv_curve",), {"vctrl": [0.4, 0.7, 1.0], "hz": [3.95e9, 3.98e9, 4.0e9]})
    with pytest.raises(ValueError):
        model.evaluate(p)
