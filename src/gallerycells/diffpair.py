"""Common-centroid differential pair"""

from dataclasses import dataclass

from gallerycells.geometry import Rect, bound, um
from gallerycells.guardring import GuardRing
from gallerycells.kit import SizeError, check_size, kit as find_kit, refuse
from gallerycells.magic import read_device
from gallerycells.views import Mos, Script, subcircuit, symbol

PATTERN = "DABBAD"


@dataclass(frozen=True)
class DiffPair:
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
        rules = find_kit(self.kit)

        if self.kind not in ("n", "p"):
            raise SizeError(f"DiffPair: kind {self.kind!r} must be 'n' or 'p'")
        for name in ("w", "l", "spacing", "clearance"):
            check_size("DiffPair", name, getattr(self, name), rules)
        length = rules.rule("gate_length")
        if self.l < length.value:
            refuse("DiffPair", "l", self.l, length, f"um is below {length.value} um")
        width = rules.rule("gate_width")
        if self.w < width.value:
            refuse("DiffPair", "w", self.w, width, f"um is below {width.value} um")
        land = rules.rule("via1_land")
        if self.w < self.least_width:
            refuse("DiffPair", "w", self.w, land, f"um is below {self.least_width} um, the "
                   f"finger height that three via1 tracks need at the metal2 pitch")
        if not isinstance(self.fingers, int) or self.fingers < 2 or self.fingers % 2:
            raise SizeError(f"DiffPair: fingers = {self.fingers!r} must be an even count of at "
                            f"least 2, because each side is split into two units")
        space = rules.rule("diff_space")
        if self.spacing < space.value:
            refuse("DiffPair", "spacing", self.spacing, space, f"um is below {space.value} um")
        tap = rules.rule("diff_tap_space")
        if self.clearance < tap.value:
            refuse("DiffPair", "clearance", self.clearance, tap, f"um is below {tap.value} um")

    @property
    def least_width(self):
        """Finger width that fits the DA, S and DB tracks with via1 ends, rounded up to 0.01 um."""
        rules = find_kit(self.kit)
        land = um(rules.rule("via1_land").value)
        pitch = land + um(rules.rule("met2_space").value)
        end = um(rules.rule("via1_end").value)
        need = 2 * pitch + land + 2 * end
        return -(-need // 10) * 10 / 1000

    @property
    def model(self):
        rules = find_kit(self.kit)
        return rules.nfet if self.kind == "n" else rules.pfet

    @property
    def body(self):
        return "VSS" if self.kind == "n" else "VDD"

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
        seen = []
        for _, parameters in self.units():
            if parameters not in seen:
                seen.append(parameters)
        return [(self.model, parameters) for parameters in seen]

    def draw(self, cell, devices):
        """Return the Magic script of the pair; devices maps probe index to Device."""
        probes = [parameters for _, parameters in self.probes()]
        script = Script(cell)
        gap = um(self.spacing)

        # place the units in a row on a common diffusion baseline
        script.comment("units D A B B A D")
        placed = []
        cursor = 0
        for index, (role, parameters) in enumerate(self.units()):
            device = devices[probes.index(parameters)]
            x, y = cursor - device.diff.x0, -device.diff.y0
            script.gencell(self.model, f"{role}{index}", x, y, parameters)
            unit = device.moved(x, y)
            placed.append((role, unit))
            cursor = unit.diff.x1 + gap

        # find the three track heights inside the contact stripes
        rules = find_kit(self.kit)
        stripe = placed[1][1].stripes[0]
        land = um(rules.rule("via1_land").value)
        end = um(rules.rule("via1_end").value)
        low = stripe.y0 + end + land // 2
        high = stripe.y1 - end - land // 2
        middle = low + (high - low) // 10 * 5
        tracks = {"DA": high, "S": middle, "DB": low}

        # land each source and drain on its metal2 track, the dummies' on S
        script.comment("source and drain tracks")
        spans = {}
        for role, unit in placed:
            for index, bar in enumerate(unit.stripes):
                net = "S" if index % 2 == 0 or role == "D" else "D" + role
                y = tracks[net]
                via = Rect(bar.cx - land // 2, y - land // 2, bar.cx + land // 2, y + land // 2)

                # Repeat the stripe's metal1 in the top cell, where Magic checks the via end rule
                script.paint("metal1", via.grown(0, end))
                script.paint("via1", via)
                spans[net] = via if net not in spans else spans[net].union(via)

        # Run both drain tracks over the same length, so that each side sees the same wiring
        drains = spans["DA"].union(spans["DB"])
        spans["DA"] = Rect(drains.x0, spans["DA"].y0, drains.x1, spans["DA"].y1)
        spans["DB"] = Rect(drains.x0, spans["DB"].y0, drains.x1, spans["DB"].y1)
        labels = {}
        for net in ("DA", "DB", "S"):
            track = spans[net].grown(end, 0)
            script.paint("metal2", track)
            labels[net] = ("metal2", track)

        # join the gate pads, A along the top and B along the bottom, both over the same length
        script.comment("gate strips")
        strips = {}
        for net, role, side in (("GA", "A", "top_pads"), ("GB", "B", "bottom_pads")):
            pads = [pad for unit_role, unit in placed if unit_role == role for pad in getattr(unit, side)]
            strips[net] = bound(pads)
        reach = strips["GA"].union(strips["GB"])
        for net, strip in strips.items():
            strip = Rect(reach.x0, strip.y0, reach.x1, strip.y1)
            script.paint("metal1", strip)
            labels[net] = ("metal1", strip)

        # enclose everything in the ring
        clearance = um(self.clearance)
        inner = bound([unit.bbox for _, unit in placed]).grown(clearance)
        ring = GuardRing("ptap" if self.kind == "n" else "nwell", inner, kit=self.kit)
        ring.draw(script, label=False)
        labels[self.body] = ("metal1", ring.metal()[2])

        # Tie each dummy's gate up to the ring, which keeps it off with its source and drain on S
        script.comment("dummy gates tied to the ring")
        top = ring.metal()[1]
        for role, unit in placed:
            if role != "D":
                continue
            for pad in unit.top_pads:
                script.paint("metal1", Rect(pad.x0, pad.y0, pad.x1, top.y0 + 10))

        # label the ports in subcircuit order
        script.comment("ports")
        for net in self.ports:
            script.port(net, *labels[net])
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

    def read_probe(self, folder, probe):
        return read_device(folder, probe)
