"""Cascode mirror sizes, placement and netlist"""

import pytest

from gallerycells.kit import KitError, SizeError
from gallerycells.mirror import CascodeMirror, interleave


def mirror(**changes):
    values = dict(kind="n", w=2.0, l=1.0, cascode_l=1.0, branches=(5, 1), variant="wide")
    values.update(changes)
    return CascodeMirror(**values)


def centroid(order, branch):
    places = [position for position, item in enumerate(order) if item == branch]
    return sum(places) / len(places)


@pytest.mark.parametrize("counts", [(14, 14), (2, 14, 14), (4, 2)])
def test_even_branches_share_the_centre(counts):
    order = interleave(counts)
    print(counts, order)
    assert order == order[::-1]
    for branch, count in enumerate(counts):
        assert order.count(branch) == count
        if count % 2 == 0:
            assert centroid(order, branch) == pytest.approx((len(order) - 1) / 2)


@pytest.mark.parametrize("counts", [(1, 1), (7, 7), (5, 1), (3, 4)])
def test_odd_branches_stay_within_half_a_finger_of_the_centre(counts):
    order = interleave(counts)
    print(counts, order)
    for branch, count in enumerate(counts):
        assert order.count(branch) == count
        assert abs(centroid(order, branch) - (len(order) - 1) / 2) <= 0.5


def test_odd_branch_sits_in_the_middle():
    assert interleave((5, 1)) == [0, 0, 0, 1, 0, 0]
    assert interleave((1, 5)) == [1, 1, 0, 1, 1, 1]


@pytest.mark.parametrize("changes, says", [
    ({"kind": "q"}, "kind"),
    ({"variant": "cascode"}, "variant"),
    ({"branches": (5,)}, "at least two"),
    ({"branches": (5, 0)}, "at least two"),
    ({"branches": (5, 1.5)}, "at least two"),
    ({"branches": "51"}, "at least two"),
    ({"cascode_fingers": (5, 1, 1)}, "one count for each"),
    ({"branches": (2, 1, 1), "variant": "boosted", "w": 3.0}, "exactly two"),
    ({"l": 0.49}, "poly.13"),
    ({"cascode_l": 0.49}, "poly.13"),
    ({"w": 1.62}, "1.63 um"),
    ({"branches": (1, 1, 1), "w": 2.42}, "2.43 um"),
    ({"spacing": 0.29}, "diff/tap.15a"),
    ({"clearance": 0.36}, "diff/tap.15b"),
    ({"w": 2.005}, "0.01 um grid"),
    ({"w": "2"}, "not a number"),
])
def test_illegal_sizes_are_refused(changes, says):
    with pytest.raises(SizeError, match=says):
        mirror(**changes)


def test_sizes_at_the_limits_are_taken():
    mirror(w=1.63, l=0.5, cascode_l=0.5, spacing=0.3, clearance=0.37)
    mirror(branches=(1, 1, 1), w=2.43, variant="standard")


def test_unknown_kit_is_refused():
    with pytest.raises(KitError):
        mirror(kit="nokit")


def test_lists_from_a_table_become_tuples():
    built = mirror(branches=[5, 1], cascode_fingers=[5, 1])
    assert built.branches == (5, 1) and built.cascode_fingers == (5, 1)


def devices(built):
    text = built.netlist("cell", "test")
    return [line.split()[:5] for line in text.splitlines() if line.startswith("X")]


def test_wide_swing_netlist():
    built = mirror()
    assert built.ports == ["IN", "OUT", "VC", "S", "VSS"]
    lines = devices(built)
    assert len(lines) == 2 * (6 + 2)

    # mirror gates on IN, cascode gates on VC, dummies seen by LVS
    assert sum(line[1:] == ["XIN", "IN", "S", "VSS"] for line in lines) == 5
    assert sum(line[1:] == ["XOUT", "IN", "S", "VSS"] for line in lines) == 1
    assert sum(line[1:] == ["IN", "VC", "XIN", "VSS"] for line in lines) == 5
    assert sum(line[1:] == ["OUT", "VC", "XOUT", "VSS"] for line in lines) == 1
    assert sum(line[1:] == ["S", "VSS", "S", "VSS"] for line in lines) == 2
    assert sum(line[1:] == ["XIN", "VSS", "XIN", "VSS"] for line in lines) == 2


def test_standard_netlist_ties_the_gates_to_the_input():
    lines = devices(mirror(variant="standard", kind="p"))
    assert sum(line[1:] == ["XIN", "XIN", "S", "VDD"] for line in lines) == 5
    assert sum(line[1:] == ["OUT", "IN", "XOUT", "VDD"] for line in lines) == 1


def test_boosted_netlist_has_a_gate_pin_for_each_cascode():
    built = mirror(kind="p", w=5.0, branches=(14, 14), cascode_fingers=(7, 7), variant="boosted")
    assert built.ports == ["IN", "OUT", "XIN", "XOUT", "VCIN", "VCOUT", "S", "VDD"]
    lines = devices(built)
    assert sum(line[1:] == ["IN", "VCIN", "XIN", "VDD"] for line in lines) == 7
    assert sum(line[1:] == ["OUT", "VCOUT", "XOUT", "VDD"] for line in lines) == 7
    assert len(lines) == 28 + 2 + 14 + 2


def test_boosted_output_cascodes_take_their_gates_from_below():
    built = mirror(kind="p", w=5.0, branches=(2, 2), variant="boosted")
    for branch, parameters in built.cascode_row():
        below = branch == 1
        assert (parameters["botc"], parameters["topc"]) == ((1, 0) if below else (0, 1))


def test_three_outputs_are_numbered():
    built = mirror(branches=(2, 1, 1), w=3.0, variant="standard")
    assert built.ports == ["IN", "OUT1", "OUT2", "S", "VSS"]
