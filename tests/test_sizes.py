"""Size refusals of the primitives"""

import pytest

from gallerycells import DiffPair, GuardRing, KitError, SizeError
from gallerycells.geometry import Rect

GOOD = {"kind": "n", "w": 2.0, "l": 1.0, "fingers": 2}


def pair(**change):
    return DiffPair(**{**GOOD, **change})


@pytest.mark.parametrize("name, legal, illegal, says", [
    ("l", 0.5, 0.49, "poly.13"),
    ("w", 1.23, 1.22, "via1 tracks"),
    ("spacing", 0.3, 0.29, "diff/tap.15a"),
    ("clearance", 0.37, 0.36, "diff/tap.15b"),
])
def test_pair_limit(limit, name, legal, illegal, says):
    limit(pair, name, legal, illegal, says)


def test_pair_width_below_kit_minimum_names_the_kit_rule():
    with pytest.raises(SizeError, match=r"w = 0.41 um is below 0.42 um.*diff/tap\.2"):
        pair(w=0.41)


@pytest.mark.parametrize("fingers", [0, 1, 3, 2.0, "2"])
def test_pair_fingers_must_be_even(fingers):
    with pytest.raises(SizeError, match="fingers"):
        pair(fingers=fingers)


def test_pair_off_grid_width():
    with pytest.raises(SizeError, match=r"w = 2.005 .*x\.1b"):
        pair(w=2.005)


def test_pair_garbled_size():
    with pytest.raises(SizeError, match="w = "):
        pair(w="two")


def test_pair_kind():
    with pytest.raises(SizeError, match="kind"):
        pair(kind="x")


def test_pair_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        pair(kit="nokit")


def test_pair_netlist_has_dummies_and_fingers():
    text = pair(fingers=4).netlist("cell", "test")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 4 + 4 + 2
    dummies = [line.split()[1:5] for line in devices if line.startswith("XMD")]
    assert dummies == [["S", "VSS", "S", "VSS"]] * 2
    assert ".subckt cell DA DB GA GB S VSS" in text


def test_p_pair_body_is_vdd():
    assert pair(kind="p").ports[-1] == "VDD"


BOX = Rect(0, 0, 5000, 5000)


def test_ring_width_limit():
    GuardRing("ptap", BOX, width=0.41)
    with pytest.raises(SizeError, match=r"width = 0.4 um is below 0.41 um.*licon"):
        GuardRing("ptap", BOX, width=0.4)


def test_ring_kind_and_kit():
    with pytest.raises(SizeError, match="kind"):
        GuardRing("ntap", BOX)
    with pytest.raises(KitError, match="nokit"):
        GuardRing("ptap", BOX, kit="nokit")


def test_ring_is_closed():
    ring = GuardRing("nwell", BOX)
    sides = ring.sides(0)
    outer = ring.outer
    assert len(sides) == 4
    assert sides[0].x0 == sides[1].x0 == outer.x0 and sides[0].x1 == sides[1].x1 == outer.x1
    assert sides[2].y0 == sides[3].y0 == outer.y0 and sides[2].y1 == sides[3].y1 == outer.y1
    assert ring.well.x0 == outer.x0 - 330


def test_ring_off_grid_and_garbled_width():
    with pytest.raises(SizeError, match=r"width = 0.415 .*x\.1b"):
        GuardRing("ptap", BOX, width=0.415)
    with pytest.raises(SizeError, match="not a number"):
        GuardRing("ptap", BOX, width="wide")
