"""MiM capacitor array"""

from dataclasses import dataclass

from gallerycells.geometry import Rect, bound, snap, um
from gallerycells.guardring import GuardRing
from gallerycells.kit import SizeError, check_size, kit as find_kit, refuse
from gallerycells.magic import read_capacitor
from gallerycells.views import Mim, Script, subcircuit, symbol
from gallerycells import vias


@dataclass(frozen=True)
class MimArray:
    """A square array of MiM units inside one ring of dummy units and a P-tap ring.

    units is the count of active units on a side, spacing the gap between the
    bottom plates of neighbouring units. Every bottom plate is on BOT. A dummy
    has its top plate on VSS, so that LVS keeps it as a capacitor between VSS
    and BOT and compares its size.
    """

    w: float
    l: float
    units: int = 1
    spacing: float = 1.2
    kit: str = "sky130"

    def __post_init__(self):
        rules = find_kit(self.kit)
        for name in ("w", "l", "spacing"):
            check_size("MimArray", name, getattr(self, name), rules)
        least, most = rules.rule("mim_least"), rules.rule("mim_most")
        for name in ("w", "l"):
            value = getattr(self, name)
            if value < least.value:
                refuse("MimArray", name, value, least, f"um is below {least.value} um")
            if value > most.value:
                refuse("MimArray", name, value, most, f"um is above {most.value} um")
        if isinstance(self.units, bool) or not isinstance(self.units, int) or self.units < 1:
            raise SizeError(f"MimArray: units = {self.units!r} must be a whole count of at least 1")
        space = rules.rule("capm_plate_space")
        if self.spacing < space.value:
            refuse("MimArray", "spacing", self.spacing, space, f"um is below {space.value} um")

    @property
    def model(self):
        return find_kit(self.kit).mim

    @property
    def ports(self):
        return ["TOP", "BOT", "VSS"]

    @property
    def inputs(self):
        return ["TOP"]

    @property
    def side(self):
        """Units on a side of the array, dummies included."""
        return self.units + 2

    def active(self, row, column):
        return 0 < row <= self.units and 0 < column <= self.units

    @property
    def unit_capacitance(self):
        """Capacitance of one unit in fF from the kit's area and perimeter figures."""
        rules = find_kit(self.kit)
        area = rules.rule("mim_area_cap").value * self.w * self.l
        return area + rules.rule("mim_edge_cap").value * 2 * (self.w + self.l)

    @property
    def capacitance(self):
        """Capacitance between TOP and BOT in fF, active units only."""
        return self.units ** 2 * self.unit_capacitance

    def probes(self):
        return [(self.model, {"w": f"{self.w:g}", "l": f"{self.l:g}", "nx": 1, "ny": 1})]

    def read_probe(self, folder, probe):
        return read_capacitor(folder, probe)

    def draw(self, cell, devices):
        """Return the Magic script of the array; devices holds the one probed unit."""
        rules = find_kit(self.kit)
        unit = devices[0]
        _, parameters = self.probes()[0]
        script = Script(cell)
        gap = um(self.spacing)

        # place the units row by row, bottom plates a gap apart
        script.comment("units, dummies round the edge")
        pitch_x, pitch_y = unit.bbox.width + gap, unit.bbox.height + gap
        placed = {}
        for row in range(self.side):
            for column in range(self.side):
                x = column * pitch_x - unit.bbox.x0
                y = row * pitch_y - unit.bbox.y0
                role = "C" if self.active(row, column) else "D"
                script.gencell(self.model, f"{role}{row}_{column}", x, y, parameters)
                placed[row, column] = unit.moved(x, y)
        last = self.side - 1

        # fill every gap between bottom plates, which joins them into one metal3 sheet
        script.comment("bottom plates")
        sheet = bound(placed[key].plate for key in placed)
        strips = []
        for index in range(last):
            left, right = placed[0, index].plate.x1, placed[0, index + 1].plate.x0
            strips.append(Rect(left, sheet.y0, right, sheet.y1))
            low, high = placed[index, 0].plate.y1, placed[index + 1, 0].plate.y0
            strips.append(Rect(sheet.x0, low, sheet.x1, high))
        for strip in strips:
            script.paint("metal3", strip)
        labels = {"BOT": ("metal3", strips[1])}

        # Hold the metal3 of the ring's via stacks off every MiM cap by Magic's capm.11, which is
        # stricter than the KLayout deck
        metals, _ = vias.pads("metal1", "metal4", self.kit)
        ring_width = um(GuardRing.width)
        cap_clear = um(rules.rule("capm_metal3_space").value) + (metals["metal3"] - ring_width) // 2
        margin = min(unit.cap.y0 - unit.plate.y0, unit.plate.y1 - unit.cap.y1)
        clearance = vias.even_side(max(cap_clear - margin, 0))
        ring = GuardRing("ptap", sheet.grown(clearance), kit=self.kit)
        ring.draw(script, label=False)
        labels["VSS"] = ("metal1", ring.metal()[2])
        bottom = ring.box.y0 - ring_width // 2
        top = ring.box.y1 + ring_width // 2

        # run a metal4 strap over each column, dummies out to the ring and active units joined
        script.comment("top plates")
        half = metals["metal4"] // 2
        for column in range(self.side):
            plate = placed[0, column].top
            x = snap(plate.cx)
            if column in (0, last):
                straps = [(bottom - half, top + half)]
            else:
                straps = [(bottom - half, plate.y1),
                          (placed[1, column].top.y0, placed[self.units, column].top.y1),
                          (placed[last, column].top.y0, top + half)]
            for y0, y1 in straps:
                script.paint("metal4", Rect(plate.x0, y0, plate.x1, y1))
            if column == 1:
                start, end = straps[1]
                labels["TOP"] = ("metal4", Rect(plate.x0, start, plate.x1, end))
            for y in (bottom, top):
                vias.stack(script, x, y, "metal1", "metal4", self.kit)

        # join the active columns across each gap between active rows
        space = rules.rule("met4_space")
        width = um(rules.rule("met4_width").value)
        for row in range(1, self.units):
            low = placed[row, 1].contact.y1 + um(space.value)
            high = placed[row + 1, 1].contact.y0 - um(space.value)
            if high - low < width:
                refuse("MimArray", "spacing", self.spacing, space,
                       "um leaves no room for a metal4 bus between rows")
            bus = Rect(placed[row, 1].top.x0, low, placed[row, self.units].top.x1, high)
            script.paint("metal4", bus)

        script.label_ports(self.ports, labels)
        return script

    def netlist(self, cell, generator):
        active, dummies = [], []
        for row in range(self.side):
            for column in range(self.side):
                if self.active(row, column):
                    active.append(Mim(f"C{len(active) + 1}", "TOP", "BOT", self.model, self.w, self.l))
                else:
                    dummies.append(Mim(f"CD{len(dummies) + 1}", "VSS", "BOT", self.model,
                                       self.w, self.l))
        title = f"{cell} {self.units} x {self.units} MiM array with a ring of dummies"
        return subcircuit(cell, self.ports, active + dummies, title, generator)

    def symbol(self, generator):
        return symbol(self.ports, self.inputs, generator)
