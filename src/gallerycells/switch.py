"""Analog switch with charge-injection dummies"""

from dataclasses import dataclass

from gallerycells import rows
from gallerycells.geometry import um
from gallerycells.kit import SizeError, check_size, kit as find_kit
from gallerycells.magic import read_device
from gallerycells.views import Mos, Script, subcircuit, symbol

KINDS = ("n", "p", "tg")

@dataclass(frozen=True)
class Side(rows.Row):
    """One transistor kind of a switch: its fingers with a half-size dummy at each end.

    Both tracks must fit the stripes of the half-size dummies.
    """

    def __post_init__(self):
        self.check_sizes(["l"])
        half = self.w / 2
        check_size("Switch", "half of w", half, find_kit(self.kit))
        if half < self.least_width:
            rule = find_kit(self.kit).rule("via1_land")
            raise SizeError(f"Switch: w = {self.w} um gives dummies of {half:g} um, below "
                            f"{self.least_width} um, the finger height that the A and B via1 "
                            f"tracks need (kit rule {rule.name}, {rule.about})")

    def units(self, gates_on_top):
        """Dummy, switch fingers, dummy; the dummies take their gates on the other side."""
        top, bottom = (1, 0) if gates_on_top else (0, 1)
        common = {"l": f"{self.l:g}", "m": 1, "guard": 0, "nf": 1}
        switch = dict(common, w=f"{self.w:g}", topc=top, botc=bottom)
        dummy = dict(common, w=f"{self.w / 2:g}", topc=bottom, botc=top)
        return [("A", dummy)] + [("S", switch)] * self.fingers + [("B", dummy)]


@dataclass(frozen=True)
class Switch:
    """An NMOS, PMOS or transmission-gate switch between A and B.

    PHI drives the NMOS gates and PHIB the PMOS gates, so a transmission gate
    conducts while PHI is high. Each transistor kind has a dummy of half its
    width at each end, with source and drain on A or on B and its gate on the
    inverse phase. The dummy turns on as the switch opens and draws back the
    channel charge that the switch releases on its side.
    """

    kind: str
    w: float
    l: float
    fingers: int = 1
    p_w: float = 0.0
    spacing: float = 0.5
    clearance: float = 0.5
    kit: str = "sky130"

    def __post_init__(self):
        if self.kind not in KINDS:
            raise SizeError(f"Switch: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise SizeError(f"Switch: fingers = {self.fingers!r} must be a count of at least 1")
        if self.kind == "tg" and not self.p_w:
            raise SizeError("Switch: a transmission gate needs the PMOS width p_w")
        if self.kind != "tg" and self.p_w:
            raise SizeError(f"Switch: p_w is for a transmission gate, not a {self.kind}-type switch")
        self.sides()

    def sides(self):
        """The NMOS and PMOS sides that the switch holds, in placement order."""
        kinds = {"n": [("n", self.w)], "p": [("p", self.w)],
                 "tg": [("n", self.w), ("p", self.p_w)]}[self.kind]
        return [Side(kind, w, self.l, self.fingers, self.spacing, self.clearance, self.kit)
                for kind, w in kinds]

    @property
    def rails(self):
        return [side.body for side in self.sides()][::-1]

    @property
    def ports(self):
        return ["A", "B", "PHI", "PHIB"] + self.rails

    @property
    def inputs(self):
        return ["PHI", "PHIB"]

    @staticmethod
    def gate(kind):
        """Phase on the switch gates of one kind, and on its dummies."""
        return ("PHI", "PHIB") if kind == "n" else ("PHIB", "PHI")

    def flipped(self, kind):
        """A transmission gate's PMOS side has its switch gates below and its dummies on top."""
        return self.kind == "tg" and kind == "p"

    def read_probe(self, folder, probe):
        return read_device(folder, probe)

    def unit_rows(self):
        """The rows of units that the unit check expects: (label, [(name, w, l, fingers)]).

        Written from the switch's sizes, not from the generator's parameters:
        a dummy of half the width at each end of each side.
        """
        return [rows.unit_row(side.kind, "ASB", side.w, side.l, side.fingers, side.w / 2)
                for side in self.sides()]

    def probes(self):
        found = []
        for side in self.sides():
            for _, parameters in side.units(not self.flipped(side.kind)):
                if (side.model, parameters) not in found:
                    found.append((side.model, parameters))
        return found

    def draw(self, cell, devices):
        """Return the Magic script of the switch; devices maps probe index to Device."""
        script = Script(cell)
        sides = []
        for side in self.sides():
            flipped = self.flipped(side.kind)

            # Centre a flipped side's dummies on the NMOS dummies, so that A and B run straight
            base = (um(self.w) + um(side.w)) // 4 // 5 * 5 if flipped else 0
            sides.append((side.kind, side.model, side.units(not flipped), flipped, base))
        placed, rings = rows.place_sides(script, sides, devices, self.probes(), um(self.spacing),
                                         um(self.clearance), self.kit)
        return self.wire(script, placed, rings, rows.Tracks(self.kit))

    def wire(self, script, placed, rings, tracks):
        stripes = [bar for row in placed.values() for _, unit in row for bar in unit.stripes]
        shortest = min(stripes, key=lambda bar: bar.height)
        heights = dict(zip(("A", "B"), tracks.heights(shortest, 2)))

        # land A and B on their tracks across every side
        script.comment("tracks")
        boxes = rows.land_tracks(script, tracks, placed, heights,
                                 lambda kind, role, index: role if role in heights
                                 else ("A", "B")[index % 2])
        labels = {net: ("metal2", box) for net, box in boxes.items()}

        # join the gates of each side, the switch's along one edge and the dummies' along the other
        script.comment("gate strips")
        strips = {}
        for kind, row in placed.items():
            switch_side, dummy_side = ("bottom_pads", "top_pads") if self.flipped(kind) else \
                ("top_pads", "bottom_pads")
            phase, inverse = self.gate(kind)
            for net, roles, side in ((phase, ("S",), switch_side),
                                     (inverse, ("A", "B"), dummy_side)):
                pads = [pad for role, unit in row if role in roles for pad in getattr(unit, side)]
                strips[(kind, net)] = (pads, rows.strip(script, pads))

        # join the phases of the two sides of a transmission gate on metal2
        if len(placed) == 2:
            script.comment("phases across the two rings")
            for net in ("PHI", "PHIB"):
                rows.join_across(script, tracks, strips[("n", net)], strips[("p", net)])
        first = next(iter(placed))
        for net in ("PHI", "PHIB"):
            labels[net] = ("metal1", strips[(first, net)][1])
        for side in self.sides():
            labels[side.body] = ("metal1", rings[side.kind].metal()[2])

        script.label_ports(self.ports, labels)
        return script

    def netlist(self, cell, generator):
        devices = []
        for side in self.sides():
            phase, inverse = self.gate(side.kind)
            letter = side.kind.upper()
            for index in range(side.fingers):
                devices.append(Mos(f"M{letter}{index + 1}", "B", phase, "A", side.body,
                                   side.model, side.w, side.l))
            for net in ("A", "B"):
                devices.append(Mos(f"M{letter}D{net}", net, inverse, net, side.body, side.model,
                                   side.w / 2, side.l))
        return subcircuit(cell, self.ports, devices, f"{cell} {self.kind} switch with dummies",
                          generator)

    def symbol(self, generator):
        return symbol(self.ports, self.inputs, generator)
