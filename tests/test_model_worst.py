"""Worst picking over the lowest and highest lock-point gain"""
import json
from pathlib import Path

import pytest

from model import figures, loop
from model.parameters import check

SAMPLE = Path(__file__).parent / "cases" / "model_params_tt.json"


@pytest.mark.parametrize("values, expected", [([2.0, 3.1], 3.1), ([3.1, 2.0], 3.1),
                                              ([1.6, 3.3], 1.6), ([3.3, 1.6], 1.6)])
def test_farthest_keeps_its_sign(values, expected):
    print(f"farthest of {values} from 2.5 is {expected}")
    assert figures.farthest(values, 2.5) == expected


def parameters(kv_low, kv_high):
    p = check(json.loads(SAMPLE.read_text()))
    p["kv_low"], p["kv_high"] = kv_low, kv_high
    return p


def single(kv, icp=315e-6):
    p = parameters(kv, kv)
    return loop.figures(icp, p["pfd_gain_small"], kv, p["n"], p["f_ref"], p["rz"], p["cz"], p["cp"], p["r3"], p["c3"])


@pytest.mark.parametrize("order", [(70e6, 150e6), (150e6, 70e6)])
def test_loop_rows_take_the_worst_in_either_order(order):
    print(f"gains {order[0] / 1e6:.0f} then {order[1] / 1e6:.0f} MHz/V")
    slow, fast = single(70e6), single(150e6)
    rows = figures.loop_rows(parameters(*order), 315e-6)
    assert rows["pm"] == pytest.approx(min(slow["pm_deg"], fast["pm_deg"]))
    assert rows["bw"] == pytest.approx(fast["bw_hz"])
    assert fast["pm_deg"] < slow["pm_deg"]
    assert fast["bw_hz"] - 2.5e6 > 2.5e6 - slow["bw_hz"]


@pytest.mark.parametrize("order", [(70e6, 150e6), (150e6, 70e6)])
def test_low_bandwidth_miss_is_kept(order):
    print("a pump too weak makes the low gain the farthest, below 2.5 MHz")
    rows = figures.loop_rows(parameters(*order), 155e-6)
    assert rows["bw"] == pytest.approx(min(rows["bw_low"], rows["bw_high"]))
    assert rows["bw"] < 1.75e6


@pytest.mark.parametrize("order", [(70e6, 150e6), (150e6, 70e6)])
def test_jitter_takes_the_worse_total(order):
    print("jitter is the worse total of the two gains, in either order")
    rows = figures.jitter_rows(parameters(*order), 315e-6)
    totals = [figures.jitter_rows(parameters(kv, kv), 315e-6)["total"] for kv in order]
    assert rows["total"] == pytest.approx(max(totals))
