"""Guard rings"""

from dataclasses import dataclass

from gallerycells.geometry import Rect, um
from gallerycells.kit import SizeError, check_size, kit as find_kit

CONTACT = 170
LOCAL = 330
METAL = 290

KINDS = {
    "ptap": {"diff": "mvpsubdiff", "contact": "mvpsc", "net": "VSS"},
    "nwell": {"diff": "mvnsubdiff", "contact": "mvnsc", "net": "VDD"},
}


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring whose inner edge lies on box.

    A ptap ring ties the substrate to VSS. An nwell ring is an N tap inside an
    N-well that covers the ring and everything within it, tied to VDD.
    """

    kind: str
    box: Rect
    width: float = 0.41
    kit: str = "sky130"

    def __post_init__(self):
        rules = find_kit(self.kit)
        if self.kind not in KINDS:
            raise SizeError(f"GuardRing: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        check_size("GuardRing", "width", self.width, rules)
        least = 0.41
        if self.width < least:
            raise SizeError(
                f"GuardRing: width = {self.width} um is below {least} um, a {CONTACT / 1000} um "
                f"tap contact with 0.12 um of tap on each side (kit rules licon.1, licon.7)")
        if self.box.width < 2 * CONTACT or self.box.height < 2 * CONTACT:
            raise SizeError(f"GuardRing: box {self.box} is too small to enclose anything")

    @property
    def net(self):
        return KINDS[self.kind]["net"]

    @property
    def outer(self):
        width = um(self.width)
        return self.box.grown(width)

    @property
    def well(self):
        """The N-well of an nwell ring, or None."""
        if self.kind != "nwell":
            return None
        rule = find_kit(self.kit).rule("well_over_ntap")
        return self.outer.grown(um(rule.value))

    def sides(self, inset):
        """The four sides of the ring, each narrowed by inset on both edges."""
        outer, inner = self.outer, self.box
        return [
            Rect(outer.x0 + inset, outer.y0 + inset, outer.x1 - inset, inner.y0 - inset),
            Rect(outer.x0 + inset, inner.y1 + inset, outer.x1 - inset, outer.y1 - inset),
            Rect(outer.x0 + inset, outer.y0 + inset, inner.x0 - inset, outer.y1 - inset),
            Rect(inner.x1 + inset, outer.y0 + inset, outer.x1 - inset, outer.y1 - inset),
        ]

    def metal(self):
        inset = (um(self.width) - METAL) // 2
        return self.sides(inset)

    def draw(self, script, label=True):
        layers = KINDS[self.kind]
        inset = (um(self.width) - CONTACT) // 2
        script.comment(f"{self.kind} guard ring")
        if self.well:
            script.paint("nwell", self.well)
        for side in self.sides(0):
            script.paint(layers["diff"], side)
        for side in self.sides((um(self.width) - LOCAL) // 2):
            script.paint("locali", side)
        for side in self.sides(inset):
            script.paint(layers["contact"], side)
            script.paint("viali", side)
        for side in self.metal():
            script.paint("metal1", side)
        if label:
            script.port(self.net, "metal1", self.metal()[2])
