"""Cascode mirror sizes, placement and netlist"""

import pytest

from gallerycells.geometry import Rect
from gallerycells.kit import KitError, SizeError
from gallerycells.magic import Device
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


@pytest.mark.parametrize("changes, says", [
    ({"variant": "simple", "cascode_l": None, "taps": True}, "cannot have taps"),
    ({"variant": "simple"}, "cascode_l and cascode_fingers must not be given"),
    ({"bank": True, "branches": ()}, "at least one branch"),
    ({"variant": "simple", "cascode_l": None, "branches": ()}, "at least one branch"),
    ({"variant": "wide", "branches": (5,)}, "at least two branches"),
    ({"cascode_l": None}, "needs cascode_l"),
    ({"variant": "boosted", "bank": True, "branches": (2, 1, 1), "w": 3.0}, "exactly two"),
    ({"variant": "standard", "bank": True}, "cannot be a bank"),
    ({"taps": 1}, "true or false"),
])
def test_illegal_forms_are_refused(changes, says):
    print(f"{changes}: refused, says {says!r}")
    with pytest.raises(SizeError, match=says):
        mirror(**changes)


def test_simple_mirror_of_one_branch_is_a_diode():
    diode = mirror(kind="p", variant="simple", cascode_l=None, branches=(1,))
    text = diode.netlist("cell", "test")
    print(text)
    assert diode.ports == ["IN", "S", "VDD"]
    units = [line.split() for line in text.splitlines()
             if line.startswith("XMM") and not line.startswith("XMMD")]
    assert [unit[1:4] for unit in units] == [["IN", "IN", "S"]]


def test_sizes_at_the_limits_are_taken():
    mirror(w=1.63, l=0.5, cascode_l=0.5, spacing=0.3, clearance=0.37)
    mirror(branches=(1, 1, 1), w=2.43, variant="standard")
    mirror(w=0.83, l=0.5, cascode_l=None, branches=(1,), variant="simple", bank=True)
    with pytest.raises(SizeError, match="0.83 um"):
        mirror(w=0.82, l=0.5, cascode_l=None, branches=(1,), variant="simple", bank=True)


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


@pytest.mark.parametrize("changes, ports", [
    ({"variant": "simple", "cascode_l": None, "branches": (14,), "bank": True, "kind": "p"},
     ["OUT", "VB", "S", "VDD"]),
    ({"variant": "simple", "cascode_l": None, "branches": (1, 1)}, ["IN", "OUT", "S", "VSS"]),
    ({"variant": "simple", "cascode_l": None, "branches": (2, 1), "bank": True},
     ["OUT1", "OUT2", "VB", "S", "VSS"]),
    ({"branches": (2, 1, 1, 2), "w": 5.0, "taps": True},
     ["IN", "OUT1", "OUT2", "OUT3", "XIN", "XOUT1", "XOUT2", "XOUT3", "VC", "S", "VSS"]),
    ({"branches": (2, 2), "bank": True}, ["OUT1", "OUT2", "VC", "VB", "S", "VSS"]),
    ({"branches": (2, 2), "bank": True, "taps": True},
     ["OUT1", "OUT2", "XOUT1", "XOUT2", "VC", "VB", "S", "VSS"]),
    ({"branches": (3,), "bank": True}, ["OUT", "VC", "VB", "S", "VSS"]),
    ({"branches": (14, 14), "w": 5.0, "variant": "boosted", "bank": True},
     ["OUT1", "OUT2", "XOUT1", "XOUT2", "VCOUT1", "VCOUT2", "VB", "S", "VSS"]),
    ({"branches": (2, 2), "variant": "standard", "taps": True},
     ["IN", "OUT", "XIN", "XOUT", "S", "VSS"]),
])
def test_new_forms_have_their_ports(changes, ports):
    built = mirror(**changes)
    print(f"{changes}: {built.ports}")
    assert built.ports == ports


def test_simple_mirror_is_a_diode_on_in():
    built = mirror(variant="simple", cascode_l=None, branches=(2, 3))
    lines = devices(built)
    print(lines)
    assert len(lines) == 2 + 3 + 2
    assert sum(line[1:] == ["IN", "IN", "S", "VSS"] for line in lines) == 2
    assert sum(line[1:] == ["OUT", "IN", "S", "VSS"] for line in lines) == 3
    assert sum(line[1:] == ["S", "VSS", "S", "VSS"] for line in lines) == 2
    assert "simple n-type mirror 2:3" in built.netlist("cell", "test")


def test_simple_bank_takes_its_gates_from_vb():
    built = mirror(variant="simple", cascode_l=None, branches=(14,), bank=True, kind="p")
    lines = devices(built)
    assert sum(line[1:] == ["OUT", "VB", "S", "VDD"] for line in lines) == 14
    assert sum(line[1:] == ["S", "VDD", "S", "VDD"] for line in lines) == 2
    assert "simple bank p-type mirror 14," in built.netlist("cell", "test")


def test_boosted_bank_has_a_gate_pin_for_each_output():
    built = mirror(w=5.0, branches=(14, 14), cascode_fingers=(4, 4), variant="boosted", bank=True)
    lines = devices(built)
    assert sum(line[1:] == ["XOUT1", "VB", "S", "VSS"] for line in lines) == 14
    assert sum(line[1:] == ["OUT1", "VCOUT1", "XOUT1", "VSS"] for line in lines) == 4
    assert sum(line[1:] == ["OUT2", "VCOUT2", "XOUT2", "VSS"] for line in lines) == 4

    # cascode dummies sit on the first middle node, as there is no XIN
    assert sum(line[1:] == ["XOUT1", "VSS", "XOUT1", "VSS"] for line in lines) == 2
    assert "boosted bank n-type cascode mirror 14:14" in built.netlist("cell", "test")


def finger(parameters):
    """A made-up single finger in nm, enough to draw a script without Magic."""
    height = round(float(parameters["w"]) * 1000)
    length = round(float(parameters["l"]) * 1000)
    right = length + 1000
    pad = (Rect(500, height + 200, length + 500, height + 430) if parameters["topc"]
           else Rect(500, -430, length + 500, -200))
    return Device(bbox=Rect(-300, -600, right + 300, height + 600), diff=Rect(0, 0, right, height),
                  gates=(Rect(500, 0, length + 500, height),),
                  stripes=(Rect(100, 0, 400, height), Rect(right - 400, 0, right - 100, height)),
                  top_pads=(pad,) if parameters["topc"] else (),
                  bottom_pads=() if parameters["topc"] else (pad,))


def script_of(built):
    devices = [finger(parameters) for _, parameters in built.probes()]
    return built.draw("cell", devices)


def test_simple_layout_has_no_cascode_row():
    built = mirror(variant="simple", cascode_l=None, branches=(2, 2), l=2.0)
    script = script_of(built)
    cells = [line.split()[2] for line in script.lines if line.startswith("magic::gencell")]
    print(cells)
    assert cells == [f"M{index}" for index in range(6)]
    assert "# cascode row" not in script.lines
    assert "# gate straps" in script.lines
    assert script.ports == built.ports


def test_bank_labels_its_gate_strip_without_a_jumper():
    built = mirror(variant="simple", cascode_l=None, branches=(14,), bank=True)
    script = script_of(built)
    labels = [line for line in script.lines if line.startswith("label ")]
    print(labels)
    assert "label VB c metal1" in labels
    assert "# gate straps" not in script.lines
    assert script.ports == built.ports
