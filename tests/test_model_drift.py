"""Known answers for the three-point drift curve"""
import math

import pytest

from model.drift import DriftCurve, DriftError


def quadratic(t):
    # -300 kHz/K at 40 C, curving by -1 kHz/K per K
    return 4.0e9 - 300e3 * (t - 40) - 500.0 * (t - 40) ** 2


TEMPERATURES = (-40.0, 40.0, 125.0)


def test_curve_passes_through_its_points():
    print("quadratic through -40, 40 and 125 C")
    curve = DriftCurve(TEMPERATURES, [quadratic(t) for t in TEMPERATURES])
    for t in (-40.0, 0.0, 27.0, 100.0, 125.0):
        assert curve.at(t) == pytest.approx(quadratic(t), abs=1e-3)


def test_either_order_gives_the_same_curve():
    print("points given hot first and cold first")
    forward = DriftCurve(TEMPERATURES, [quadratic(t) for t in TEMPERATURES])
    backward = DriftCurve(TEMPERATURES[::-1], [quadratic(t) for t in TEMPERATURES[::-1]])
    assert backward.at(80.0) == pytest.approx(forward.at(80.0), abs=1e-3)
    assert backward.slopes() == pytest.approx(forward.slopes())


def test_segment_slopes():
    print("cold segment -40 to 40 C and hot segment 40 to 125 C")
    cold, hot = DriftCurve(TEMPERATURES, [quadratic(t) for t in TEMPERATURES]).slopes()
    assert cold == pytest.approx((quadratic(40) - quadratic(-40)) / 80)
    assert hot == pytest.approx((quadratic(125) - quadratic(40)) / 85)
    assert cold == pytest.approx(-260e3)
    assert hot == pytest.approx(-342.5e3)


def test_span_of_a_monotonic_curve_is_its_ends():
    print("span of a falling curve is f(-40) - f(125)")
    curve = DriftCurve(TEMPERATURES, [quadratic(t) for t in TEMPERATURES])
    assert curve.span() == pytest.approx(quadratic(-40) - quadratic(125), rel=1e-9)


def test_span_takes_an_inner_vertex():
    print("a curve with its peak at 40 C spans from the peak, not between the ends")
    curve = DriftCurve(TEMPERATURES, [4e9 - 1000.0 * (t - 40) ** 2 for t in TEMPERATURES])
    assert curve.span() == pytest.approx(1000.0 * 85 ** 2, rel=1e-9)


def test_worst_segment_in_both_orders():
    print("the steeper hot end holds the worst 40 K, whichever end is steeper")
    falling = DriftCurve(TEMPERATURES, [quadratic(t) for t in TEMPERATURES])
    change, start = falling.worst_segment(40.0)
    assert start == 85.0
    assert change == pytest.approx(quadratic(125) - quadratic(85))
    mirrored = DriftCurve(TEMPERATURES, [quadratic(125 - (t + 40)) for t in TEMPERATURES])
    change, start = mirrored.worst_segment(40.0)
    assert start == -40.0
    assert abs(change) == pytest.approx(abs(quadratic(125) - quadratic(85)), rel=1e-6)


@pytest.mark.parametrize("temperatures, hz", [
    ((-40.0, 40.0), (4.01e9, 4.0e9)),
    ((-40.0, 40.0, 125.0), (4.01e9, math.nan, 3.99e9)),
    ((-40.0, 40.0, 40.0), (4.01e9, 4.0e9, 3.99e9)),
    ((-40.0, 40.0, 165.0), (4.01e9, 4.0e9, 3.98e9)),
    ((-40.0, 40.0, 125.0), (4.01e9, "garbled", 3.99e9)),
    ((-40.0, 40.0, 125.0), (4.01e9, 0.0, 3.99e9)),
])
def test_bad_points_fail(temperatures, hz):
    print(f"rejects {temperatures} with {hz}")
    with pytest.raises(DriftError):
        DriftCurve(temperatures, hz)


def test_no_evaluation_outside_the_range():
    print("165 C is outside the range")
    curve = DriftCurve(TEMPERATURES, [quadratic(t) for t in TEMPERATURES])
    with pytest.raises(DriftError):
        curve.at(165.0)
