"""Switch sizes and netlist"""

import pytest

from gallerycells.kit import KitError, SizeError
from gallerycells.switch import Switch


def devices(switch):
    text = switch.netlist("cell", "test")
    return [line.split()[:8] for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("values, says", [
    ({"kind": "x", "w": 2.0, "l": 0.5}, "kind"),
    ({"kind": "n", "w": 2.0, "l": 0.49}, "poly.13"),
    ({"kind": "n", "w": 1.64, "l": 0.5}, "0.82 um"),
    ({"kind": "n", "w": 2.01, "l": 0.5}, "half of w"),
    ({"kind": "n", "w": 2.0, "l": 0.5, "fingers": 0}, "at least 1"),
    ({"kind": "n", "w": 2.0, "l": 0.5, "fingers": True}, "at least 1"),
    ({"kind": "tg", "w": 2.0, "l": 0.5}, "p_w"),
    ({"kind": "n", "w": 2.0, "l": 0.5, "p_w": 4.0}, "transmission gate"),
    ({"kind": "tg", "w": 2.0, "l": 0.5, "p_w": 1.6}, "0.8 um"),
    ({"kind": "n", "w": 2.0, "l": 0.5, "spacing": 0.29}, "diff/tap.15a"),
    ({"kind": "n", "w": 2.0, "l": 0.5, "clearance": 0.36}, "diff/tap.15b"),
])
def test_illegal_sizes_are_refused(values, says):
    with pytest.raises(SizeError, match=says):
        Switch(**values)


def test_least_sizes_are_taken():
    Switch(kind="n", w=1.66, l=0.5, spacing=0.3, clearance=0.37)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError):
        Switch(kind="n", w=2.0, l=0.5, kit="nokit")


def test_nmos_switch_has_half_size_dummies_on_the_inverse_phase():
    switch = Switch(kind="n", w=2.0, l=0.5, fingers=2)
    assert switch.ports == ["A", "B", "PHI", "PHIB", "VSS"]
    lines = devices(switch)
    print(lines)
    assert [line[1:5] for line in lines] == [["B", "PHI", "A", "VSS"]] * 2 + [
        ["A", "PHIB", "A", "VSS"], ["B", "PHIB", "B", "VSS"]]
    assert [line[6:8] for line in lines] == [["W=2", "L=0.5"]] * 2 + [["W=1", "L=0.5"]] * 2


def test_pmos_switch_takes_its_gate_from_phib():
    lines = devices(Switch(kind="p", w=3.0, l=1.0))
    assert [line[1:5] for line in lines] == [["B", "PHIB", "A", "VDD"], ["A", "PHI", "A", "VDD"],
                                             ["B", "PHI", "B", "VDD"]]


def test_transmission_gate_holds_both_kinds():
    switch = Switch(kind="tg", w=2.0, l=0.5, p_w=4.0)
    assert switch.ports == ["A", "B", "PHI", "PHIB", "VDD", "VSS"]
    lines = devices(switch)
    assert len(lines) == 6
    assert ["B", "PHI", "A", "VSS"] in [line[1:5] for line in lines]
    assert ["B", "PHIB", "A", "VDD"] in [line[1:5] for line in lines]
    assert [line[6] for line in lines if line[4] == "VDD"] == ["W=4", "W=2", "W=2"]
