"""Known answers for the core bench's worst ratio"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import core  # noqa: E402
from osc_measure import MeasureError  # noqa: E402


def test_farthest_from_two_above_and_below():
    print("core: the ratio farthest from 2 wins, whether it lies above or below")
    assert core.farthest([2.05, 1.87, 2.10]) == (1.87, 1)
    assert core.farthest([2.05, 1.95, 2.16]) == (2.16, 2)


def test_farthest_in_both_orders():
    print("core: the same ratios reversed give the same worst at the mirrored index")
    ratios = [2.01, 2.12, 1.93, 2.04]
    value, index = core.farthest(ratios)
    again, mirrored = core.farthest(ratios[::-1])
    assert value == again == 2.12
    assert (index, mirrored) == (1, 2)


def test_farthest_is_not_the_lowest_or_highest_alone():
    print("core: a low ratio near 2 loses to a high one far from it")
    assert core.farthest([1.98, 2.3])[0] == 2.3
    assert core.farthest([1.7, 2.02])[0] == 1.7


def test_farthest_rejects_garbled_input():
    print("core: empty, NaN, negative or two-dimensional input fails")
    for bad in ([], [2.0, float("nan")], [2.0, -1.0], [[2.0, 2.1]], ["x"]):
        with pytest.raises((MeasureError, ValueError)):
            core.farthest(bad)
    assert np.isfinite(core.farthest([2.0])[0])
