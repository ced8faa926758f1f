"""Common-centroid differential pair"""

from dataclasses import dataclass

from gallerycells import rows
from gallerycells.geometry import bound, um
from gallerycells.kit import SizeError
from gallerycells.views import Mos, Script, subcircuit, symbol

PATTERN = "DABBAD"


@dataclass(frozen=True)
class DiffPair(rows.Transistors):
    """An ABBA pair with a dummy at each end, inside its guard ring.

    w is the width of one finger, fingers the count of fingers on each side.
    Each side is split into two units of fingers/2, placed as D A B B A D.
    A dummy has its source and drain on S and its gate on the body, so that it
    stays off and LVS still compares its size.
    """

    kind: str
    w: float
    l: float
    fingers: int = 2
    spacing: float = 0.5
    clearance: float = 0.5
    kit: str = "sky130"

    def __post_init__(self):
        self.check_sizes(["l"])
        if not isinstance(self.fingers, int) or self.fingers < 2 or self.fingers % 2:
            raise SizeError(f"DiffPair: fingers = {self.fingers!r} must be an even count of at "
                            f"least 2, because each side is split into two units")

    @property
    def ports(self):
        return ["DA", "DB", "GA", "GB", "S", self.body]

    @property
    def inputs(self):
        return ["GA", "GB"]

    def units(self):
        """Generator parameters of each unit in placement order."""
        active = self.fingers // 2
        table = {
            "D": {"nf": 1, "topc": 1, "botc": 0},
            "A": {"nf": active, "topc": 1, "botc": 0},
            "B": {"nf": active, "topc": 0, "botc": 1},
        }
        units = []
        for role in PATTERN:
            parameters = {"w": f"{self.w:g}", "l": f"{self.l:g}", "m": 1, "guard": 0}
            parameters.update(table[role])
            units.append((role, parameters))
        return units

    def probes(self):
        """The distinct devices that the layout needs from the kit generator."""
        return [(self.model, parameters) for parameters in rows.distinct(self.units())]

    def draw(self, cell, devices):
        """Return the Magic script of the pair; devices maps probe index to Device."""
        script = Script(cell)
        script.comment("units D A B B A D")
        placed = rows.place(script, self.model, self.units(), devices, um(self.spacing))

        # land each source and drain on its metal2 track, the dummies' on S
        script.comment("source and drain tracks")
        tracks = rows.Tracks(self.kit)
        heights = dict(zip(("DB", "S", "DA"), tracks.heights(placed[1][1].stripes[0], 3)))
        vias = {}
        for role, unit in placed:
            for index, bar in enumerate(unit.stripes):
                net = "S" if index % 2 == 0 or role == "D" else "D" + role
                vias.setdefault(net, []).append(tracks.land_on(script, bar, heights[net]))

        # Run both drain tracks over the same length, so that each side sees the same wiring
        drains = bound(vias["DA"] + vias["DB"])
        labels = {net: ("metal2", tracks.paint(script, vias[net], drains.x0, drains.x1))
                  for net in ("DA", "DB")}
        labels["S"] = ("metal2", tracks.paint(script, vias["S"]))

        # join the gate pads, A along the top and B along the bottom, both over the same length
        script.comment("gate strips")
        pads = {net: [pad for unit_role, unit in placed if unit_role == role
                      for pad in getattr(unit, side)]
                for net, role, side in (("GA", "A", "top_pads"), ("GB", "B", "bottom_pads"))}
        reach = bound(pads["GA"] + pads["GB"])
        for net in ("GA", "GB"):
            labels[net] = ("metal1", rows.strip(script, pads[net], reach.x0, reach.x1))

        # enclose everything in the ring
        inner = bound([unit.bbox for _, unit in placed]).grown(um(self.clearance))
        ring = rows.ring_around(script, self.kind, inner, self.kit)
        labels[self.body] = ("metal1", ring.metal()[2])

        # Tie each dummy's gate up to the ring, which keeps it off with its source and drain on S
        script.comment("dummy gates tied to the ring")
        dummies = [pad for role, unit in placed if role == "D" for pad in unit.top_pads]
        rows.tie_to_side(script, dummies, ring.metal()[1])

        script.label_ports(self.ports, labels)
        return script

    def netlist(self, cell, generator):
        devices = []
        count = {"A": 0, "B": 0, "D": 0}
        for role, parameters in self.units():
            for _ in range(parameters["nf"]):
                count[role] += 1
                if role == "D":
                    terminals = ["S", self.body, "S"]
                else:
                    terminals = ["D" + role, "G" + role, "S"]
                devices.append(Mos(f"M{role}{count[role]}", *terminals, self.body,
                                   self.model, self.w, self.l))
        return subcircuit(cell, self.ports, devices, f"{cell} ABBA {self.kind}-type pair", generator)

    def symbol(self, generator):
        return symbol(self.ports, self.inputs, generator)

    def unit_rows(self):
        """The row of units that the unit check expects: (label, [(name, w, l, fingers)]).

        Written from the pair's sizes, not from the generator's parameters.
        """
        fingers = {"D": 1, "A": self.fingers // 2, "B": self.fingers // 2}
        return [("pair", [(f"{role}{index}", self.w, self.l, fingers[role])
                          for index, role in enumerate(PATTERN)])]
