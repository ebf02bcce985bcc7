"""Known answers for the frequency noise of the tuning nodes"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pn  # noqa: E402
import tuning  # noqa: E402

BOLTZMANN = 1.380649e-23

# two varactor bodies on one well: each through its own strip, the well through a shared resistor
SHARED, STRIP_A, STRIP_B = 20e3, 33e3, 47e3
SENSITIVITY = np.array([-30e6, -12e6])


def shared_bias_moves(current):
    """Node moves of the two bodies for a push into each, as rows."""
    return np.array([[current * (SHARED + STRIP_A), current * SHARED],
                     [current * SHARED, current * (SHARED + STRIP_B)]])


def test_partial_sensitivities_of_two_bodies_on_one_well():
    print("tuning: two bodies on a shared well, the pushes solved together")
    moves = shared_bias_moves(100e-9)
    shifts = moves @ SENSITIVITY
    assert tuning.partial_sensitivities(moves, shifts) == pytest.approx(SENSITIVITY, rel=1e-12)


def test_one_node_reading_is_wrong_by_the_shared_share():
    print("tuning: the one-node reading of body A carries body B's share of the well")
    moves = shared_bias_moves(100e-9)
    shifts = moves @ SENSITIVITY
    single = shifts[0] / moves[0, 0]
    factor = 1 + SENSITIVITY[1] / SENSITIVITY[0] * SHARED / (SHARED + STRIP_A)
    assert single == pytest.approx(SENSITIVITY[0] * factor, rel=1e-12)
    assert abs(factor - 1) > 0.1


def test_pushes_that_do_not_separate_the_nodes_fail():
    print("tuning: two identical pushes cannot give two sensitivities")
    with pytest.raises(tuning.TuningError, match="separate"):
        tuning.partial_sensitivities([[1e-3, 1e-3], [1e-3, 1e-3]], [1e3, 1e3])


def test_tuning_nodes_are_varactor_terminals_and_plates_on_the_tank():
    print("tuning: varactor bodies and gates, and capacitor plates on TP or TN, are the tuning nodes")
    text = """.subckt vco_core TP TN VCTRL VTRK VDD VSS
xcm TP vmp1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xv vmp1 vgate vmp1 vmp1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
xr vmp1 vwell1 VSS sky130_fd_pr__res_high_po w=0.35 l=33
xcg gp0 TN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcw vwell1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcf TP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xm vwell1 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1
.ends vco_core
"""
    assert tuning.tuning_nodes(text) == ["gp0", "vgate", "vmp1"]
    assert tuning.net("vmp1") == "xcore.vmp1"
    assert tuning.net("vtrk") == "vtrk"


def test_flicker_share_keeps_the_upper_point():
    print("tuning: a spectrum steeper than 1/f keeps its level at 1 MHz")
    squared = np.array([40.0, 2.0])
    white, flicker = tuning.terms(squared, 1.0, 1e6)
    assert white + flicker == pytest.approx(4 * np.pi ** 2 * 2.0)
    assert white == 0.0
    white, flicker = tuning.terms(np.array([2.0, 2.0]), 1.0, 1e6)
    assert flicker == 0.0 and white == pytest.approx(4 * np.pi ** 2 * 2.0)


def test_weighted_noise_of_two_bodies_on_one_well(tmp_path):
    print("tuning: ngspice's noise of the weighted sum against 4kT of each resistor")
    chain, output = tuning.weighted_sum(["a", "b"], SENSITIVITY)
    deck = f"""two bodies on one well
vdd top 0 1
rshared top w {SHARED:g}
ra w a {STRIP_A:g}
rb w b {STRIP_B:g}
{chain}
{tuning.NOISE_INPUT}
.control
op
{chr(10).join(tuning.noise_lines(output))}
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    listings = [tmp_path / tuning.listing(f) for f in tuning.FREQUENCIES]
    squared, shares = tuning.frequency_noise(listings, pn.EXCLUDED)
    kt4 = 4 * BOLTZMANN * 300.15
    a, b = SENSITIVITY
    expected = kt4 * ((a + b) ** 2 * SHARED + a ** 2 * STRIP_A + b ** 2 * STRIP_B)
    assert squared == pytest.approx([expected, expected], rel=1e-3)
    assert shares["rshared"] == pytest.approx(kt4 * (a + b) ** 2 * SHARED, rel=1e-3)
