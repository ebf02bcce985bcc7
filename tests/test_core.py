"""Known answers for the core bench's worst ratio"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import core  # noqa: E402
from osc_measure import MeasureError  # noqa: E402


def test_deck_steps_every_bank_code(bench_files):
    print("core: one deck sets the 16 codes in turn and writes each one's files")
    deck = core.deck(1.3, 127, 1.8)
    lines = deck.splitlines()
    steps = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert [line for line in lines if line.startswith("vb")] == [f"vb{bit} b{bit} 0 {{vdd*0}}" for bit in range(4)]
    assert steps.count("op") == 16
    for code in range(16):
        start = steps.index(f"* bank code {code}")
        assert steps[start + 1:start + 6] == [f"alter @vb{bit}[dc] = {1.8 if (code >> bit) & 1 else 0:g}"
                                              for bit in range(4)] + ["op"]
        for line in (f"wrdata diff_{code}.txt vre vim", f"wrdata cm_{code}.txt vre vim", f"print vct_{code}"):
            assert steps.count(line) == 1, line
    assert not any("cvctrl" in line or "vctl[acmag]" in line for line in steps)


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
