"""Via stacks"""

import pytest

from gallerycells.kit import kit
from gallerycells.vias import pads, stack
from gallerycells.views import Script


def test_pads_hold_the_least_area_and_the_cuts():
    rules = kit("sky130")
    metals, vias = pads("metal1", "metal4")
    print(metals, vias)
    for index, layer in enumerate(("metal1", "metal2", "metal3", "metal4"), 1):
        assert (metals[layer] / 1000) ** 2 >= rules.rule(f"met{index}_area").value
    for level in (1, 2, 3):
        side = metals[f"metal{level}"]
        cut = rules.rule(f"via{level}_cut").value * 1000
        end = rules.rule(f"via{level}_end").value * 1000
        assert side >= cut + 2 * end
        assert vias[f"via{level}"] == round(rules.rule(f"via{level}_land").value * 1000)


def test_stack_paints_every_layer_centred():
    script = Script("cell")
    boxes = stack(script, 1000, 2000, "metal2", "metal4")
    painted = [line.split()[1] for line in script.lines if line.startswith("paint")]
    assert painted == ["metal2", "metal3", "metal4", "via2", "via3"]
    assert all(box.cx == 1000 and box.cy == 2000 for box in boxes.values())


def test_stack_must_rise():
    with pytest.raises(ValueError, match="must rise"):
        pads("metal3", "metal1")
