"""Via stacks"""

import math

from gallerycells.geometry import Rect, um
from gallerycells.kit import kit as find_kit

METALS = ("metal1", "metal2", "metal3", "metal4")


def square(x, y, side):
    return Rect(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def even_side(nm):
    """Round a side up to 10 nm, so that a square centred on the 5 nm grid stays on it."""
    return -(-nm // 10) * 10


def pads(bottom, top, kit="sky130"):
    """Side in nm of each metal pad and each via of a stack from bottom to top.

    Each pad holds the cuts above and below it with their end enclosure on
    every edge, and is at least as large as the metal's least area.
    """
    rules = find_kit(kit)
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise ValueError(f"a via stack must rise: {bottom} to {top}")
    vias = {}
    for level in range(low + 1, high + 1):
        cut = um(rules.rule(f"via{level}_cut").value)
        end = um(rules.rule(f"via{level}_end").value)
        land = um(rules.rule(f"via{level}_land").value)
        vias[level] = (land, cut + 2 * end)
    metals = {}
    for index in range(low, high + 1):
        area = rules.rule(f"met{index + 1}_area").value
        need = [math.ceil(math.sqrt(area) * 1000)]
        need += [vias[level][1] for level in (index, index + 1) if level in vias]
        metals[METALS[index]] = even_side(max(need))
    return metals, {f"via{level}": even_side(land) for level, (land, _) in vias.items()}


def stack(script, x, y, bottom, top, kit="sky130"):
    """Paint a stack of vias centred on (x, y) from bottom metal to top metal."""
    metals, vias = pads(bottom, top, kit)
    for layer, side in metals.items():
        script.paint(layer, square(x, y, side))
    for layer, side in vias.items():
        script.paint(layer, square(x, y, side))
    return {layer: square(x, y, side) for layer, side in metals.items()}
