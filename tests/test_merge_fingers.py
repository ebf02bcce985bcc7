"""Known answers for joining an extracted core's fingers"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers as mf  # noqa: E402

FINGERS = """* extracted
.subckt core TP TN VSS
X0 TN TP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.7 ps=5.0 w=5 l=0.15
X1 VSS TP TN VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.0 as=0.8 ps=5.3 w=5 l=0.15
X2 TN TP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.7 ps=5.0 w=5 l=0.15
X3 TP TN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.7 ps=5.0 w=5 l=0.15
X4 TP TN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.7 ps=5.0 w=2
+ l=0.15
X5 TP VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw0 TP TN 5e-15
.ends
"""


def merged_cards(text):
    out, fingers, devices = mf.merge(text)
    return [line for line in out.splitlines() if line.startswith("Xmerged")], out, fingers, devices


def test_fingers_on_the_same_nets_join_whichever_way_they_face():
    print("merge: three fingers of one device, two of them facing the other way, become one card")
    cards, _, fingers, devices = merged_cards(FINGERS)
    assert (fingers, devices) == (5, 3)
    first = cards[0].split()
    assert first[1:6] == ["TN", "TP", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    values = dict(word.split("=") for word in first[6:])
    assert float(values["w"]) == 15 and values["nf"] == "3"
    # drain TN: 0.8 + 0.8 from the two fingers that face one way, 0.8 from the other's source
    assert float(values["ad"]) == pytest.approx(2.4)
    assert float(values["as"]) == pytest.approx(2.1)
    assert float(values["pd"]) == pytest.approx(15.9)


def test_other_gates_or_widths_stay_apart_and_other_cards_stay():
    print("merge: a finger on another gate or of another width is another device; caps are kept")
    cards, text, _, _ = merged_cards(FINGERS)
    assert any(card.split()[1:3] == ["TP", "TN"] and "w=5 " in card for card in cards)
    assert any(card.split()[1:3] == ["TP", "TN"] and "w=2 " in card for card in cards)
    assert "X5 TP VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3" in text
    assert "Cw0 TP TN 5e-15" in text
    assert text.index("Xmerged0") < text.index(".ends")


def test_garbled_input_fails():
    print("merge: a bad parameter, a multi-finger card or a missing .ends must fail")
    with pytest.raises(mf.MergeError):
        mf.merge(".subckt c A B\nX0 A B A A sky130_fd_pr__nfet_01v8 w=five l=0.15\n.ends\n")
    with pytest.raises(mf.MergeError):
        mf.merge(".subckt c A B\nX0 A B A A sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2\n.ends\n")
    with pytest.raises(mf.MergeError):
        mf.merge(".subckt c A B\nX0 A B A A sky130_fd_pr__nfet_01v8 w=5 l=0.15\n")
    with pytest.raises(mf.MergeError):
        mf.merge("+ l=0.15\n")


FOLDED = """* extracted
.subckt core VWELL VBODY VSS
X0 VWELL net_1_0 VSS sky130_fd_pr__res_high_po_0p35 l=50
X1 net_2_0 net_1_0 VSS sky130_fd_pr__res_high_po_0p35 l=50
X2 net_2_0 net_3_0 VSS sky130_fd_pr__res_high_po_0p35 l=50
X3 net_3_0 net_4_0 VSS sky130_fd_pr__res_high_po_0p35 l=50
X7 net_4_0 net_5_0 VSS sky130_fd_pr__res_high_po_0p35 l=50
X8 net_5_0 net_6_0 VSS sky130_fd_pr__res_high_po_0p35 l=50
X9 net_6_0 net_7_0 VSS sky130_fd_pr__res_high_po_0p35 l=50
X10 net_7_0 VBODY VSS sky130_fd_pr__res_high_po_0p35 l=50
X4 VBODY net_9_0 VSS sky130_fd_pr__res_high_po_0p35 l=50
X5 net_9_0 tap VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 VWELL vdiv VSS sky130_fd_pr__res_high_po_0p35 l=20
X11 pref net_20_0 VSS sky130_fd_pr__res_high_po_0p35 l=25
X12 net_20_0 net_21_0 VSS sky130_fd_pr__res_high_po_0p35 l=25
X13 net_21_0 net_22_0 VSS sky130_fd_pr__res_high_po_0p35 l=25
X14 net_22_0 vref1 VSS sky130_fd_pr__res_high_po_0p35 l=25
Cw0 net_1_0 VSS 1e-15
Cw1 net_7_0 VSS 2e-15
Cw2 net_1_0 net_2_0 3e-15
Cw3 net_3_0 VBODY 4e-15
Cw4 net_21_0 VSS 5e-15
.ends
"""


def test_folded_resistor_pieces_join_into_one_card():
    print("merge: eight pieces of a folded resistor become one card, their joints' capacitors move to the ends")
    text, pieces, chains = mf.join_series(FOLDED)
    cards = [line for line in text.splitlines() if line.startswith("Xseries")]
    assert (pieces, chains) == (8, 1)
    assert cards == ["Xseries0 VWELL VBODY VSS sky130_fd_pr__res_high_po_0p35 l=400"]
    lines = text.splitlines()
    assert "Cw0 VWELL VSS 1e-15" in lines and "Cw1 VBODY VSS 2e-15" in lines
    # a capacitor between two joints that move to one end lies inside the resistor and goes
    assert not any(line.startswith("Cw2") for line in lines)
    assert "Cw3 VWELL VBODY 4e-15" in lines


def test_pieces_on_a_named_or_shared_net_stay_apart():
    print("merge: a piece whose far net also feeds a transistor, and a plain resistor, are kept")
    text, _, _ = mf.join_series(FOLDED)
    lines = text.splitlines()
    assert any(line.startswith("X4 VBODY net_9_0") for line in lines)
    assert any(line.startswith("X6 VWELL vdiv") for line in lines)


def test_a_chain_of_short_pieces_stays_as_drawn():
    print("merge: four pieces of 25 um in series, shorter than MIN_PIECE_L, keep their cards, contacts and joints")
    assert mf.MIN_PIECE_L > 25
    text, pieces, chains = mf.join_series(FOLDED)
    lines = text.splitlines()
    for card in ("X11 pref net_20_0", "X12 net_20_0 net_21_0", "X13 net_21_0 net_22_0", "X14 net_22_0 vref1"):
        assert any(line.startswith(card) for line in lines)
    assert "Cw4 net_21_0 VSS 5e-15" in lines
    assert (pieces, chains) == (8, 1)
