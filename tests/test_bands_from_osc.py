"""Known answers for the band tables read from the osc bench's log"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bands_from_osc as bf  # noqa: E402


def log(centre=9, skip=None, curve=True):
    lines = ["osc: 16 codes at both ends of the control window"]
    for vctrl, base in ((0.40, 3.70), (1.30, 3.78)):
        for code in range(16):
            if (code, vctrl) != skip:
                lines.append(f"  code {code:2d} at {vctrl:.2f} V: {base + 0.03 * code:.4f} GHz, gate-drain peak 1.0 V")
    lines.append("osc: smallest overlap 0.4 between codes 7 and 8")
    lines.append(f"osc: code {centre} centres 4 GHz, tuning curve over 0.55 to 1.15 V")
    if curve:
        for k, vctrl in enumerate((0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15)):
            lines.append(f"  code {centre:2d} at {vctrl:.2f} V: {3.98 + 0.01 * k:.4f} GHz, gate-drain peak 1.1 V")
    lines.append(f"  code  0: gm 36.7 mS, core current 4.55 mA, start-up gain 4.20")
    return "\n".join(lines) + "\n"


def test_a_log_gives_both_ends_and_the_centre_curve():
    print("bands: 16 codes at each end and the centre code's curve between them")
    table = bf.read_log(log())
    assert table["centre_code"] == 9
    assert table["low"][0] == pytest.approx(3.70e9) and table["low"][15] == pytest.approx(4.15e9)
    assert table["high"][9] == pytest.approx(4.05e9)
    assert table["curve_vctrl"] == [0.4, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.3]
    assert table["curve_hz"][0] == table["low"][9] and table["curve_hz"][-1] == table["high"][9]
    assert table["curve_hz"][1] == pytest.approx(3.98e9)


def test_lock_gains_lie_on_the_centre_curve():
    print("bands: the lock-point gains come from the centre curve's slopes, lowest first")
    table = bf.read_log(log())
    (low, high), (start, stop) = bf.lock_gains(table, 1.8)
    assert 0 < low <= high
    assert 0.4 < start < 0.88 < stop < 1.3


def test_garbled_logs_fail():
    print("bands: a missing code, a missing curve or no centre code must fail")
    with pytest.raises(bf.TableError):
        bf.read_log(log(skip=(5, 1.30)))
    with pytest.raises(bf.TableError):
        bf.read_log(log(curve=False))
    with pytest.raises(bf.TableError):
        bf.read_log(log().replace("osc: code 9 centres 4 GHz", "osc: code nine"))
