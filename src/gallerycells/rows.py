"""Rows of generated transistors and their tracks"""

from dataclasses import dataclass

from gallerycells.geometry import Rect, bound, um
from gallerycells.guardring import GuardRing
from gallerycells.kit import SizeError, check_size, check_transistor, kit as find_kit, refuse
from gallerycells.magic import read_device


class Transistors:
    """What every primitive of thick-oxide transistor rows shares.

    The primitive has the fields kind, w, spacing, clearance and kit, and
    says how many metal2 tracks its tallest row needs (track_count).
    """

    track_count = 3

    @property
    def model(self):
        rules = find_kit(self.kit)
        return rules.nfet if self.kind == "n" else rules.pfet

    @property
    def body(self):
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def least_width(self):
        """Finger width that fits the tracks with via1 ends, rounded up to 0.01 um."""
        return -(-Tracks(self.kit).least_height(self.track_count) // 10) * 10 / 1000

    def read_probe(self, folder, probe):
        return read_device(folder, probe)

    def check_sizes(self, lengths):
        """Refuse a kind, width, gate length, spacing or clearance that the kit forbids."""
        owner = type(self).__name__
        rules = find_kit(self.kit)
        if self.kind not in ("n", "p"):
            raise SizeError(f"{owner}: kind {self.kind!r} must be 'n' or 'p'")
        check_transistor(owner, {"w": self.w}, {name: getattr(self, name) for name in lengths},
                         rules)
        for name in ("spacing", "clearance"):
            check_size(owner, name, getattr(self, name), rules)
        if self.w < self.least_width:
            refuse(owner, "w", self.w, rules.rule("via1_land"),
                   f"um is below {self.least_width} um, the finger height that "
                   f"{self.track_count} via1 tracks need at the metal2 pitch")
        for name, key in (("spacing", "diff_space"), ("clearance", "diff_tap_space")):
            rule = rules.rule(key)
            if getattr(self, name) < rule.value:
                refuse(owner, name, getattr(self, name), rule, f"um is below {rule.value} um")


# Gap between the P-tap ring of an NMOS row and the N-well of a PMOS row beside it
WELL_GAP = 1000


@dataclass(frozen=True)
class Row(Transistors):
    """One transistor kind of a primitive of rows side by side: fingers between two dummies.

    Its source and drain run on two metal2 tracks across the row.
    """

    kind: str
    w: float
    l: float
    fingers: int
    spacing: float
    clearance: float
    kit: str

    track_count = 2


def place(script, model, units, devices, gap, base=0, names=None, probes=None, left=0,
          top=False):
    """Place (role, parameters) units left to right, diffusions gap apart, on one baseline.

    devices holds the Device that the probe read back for each parameter
    dictionary of probes (by default the distinct ones of units, in the order
    of first use). The first diffusion starts at x = left. The diffusions'
    bottoms sit on base, or their tops if top is set. Returns [(role, Device)].
    """
    probes = probes or distinct(units)
    placed = []
    cursor = left
    for index, (role, parameters) in enumerate(units):
        device = devices[probes.index(parameters)]
        x = cursor - device.diff.x0
        y = base - (device.diff.y1 if top else device.diff.y0)
        name = names[index] if names else f"{role}{index}"
        script.gencell(model, name, x, y, parameters)
        unit = device.moved(x, y)
        placed.append((role, unit))
        cursor = unit.diff.x1 + gap
    return placed


def place_sides(script, sides, devices, probes, gap, clearance, kit, well_gap=WELL_GAP):
    """Place rows side by side, left to right, each inside its own guard ring.

    sides lists (kind, model, units, flipped, base): a flipped row has its
    diffusion tops on base, the others their bottoms. devices holds the
    Device of each (model, parameters) probe in probes. The next row starts
    well_gap beyond the last ring, or its N-well. Returns ({kind: [(role,
    Device)]}, {kind: GuardRing}).
    """
    placed, rings = {}, {}
    start = 0
    for kind, model, units, flipped, base in sides:
        script.comment(f"{kind}-type row")
        chosen = [devices[probes.index((model, parameters))] for _, parameters in units]
        names = [f"{kind.upper()}{role}{index}" for index, (role, _) in enumerate(units)]
        margin = chosen[0].diff.x0 - chosen[0].bbox.x0 + clearance + well_gap
        left = start + margin if placed else 0
        row = place(script, model, units, chosen, gap, base, names,
                    probes=[parameters for _, parameters in units], left=left, top=flipped)
        inner = bound([unit.bbox for _, unit in row]).grown(clearance)
        rings[kind] = ring_around(script, kind, inner, kit)
        placed[kind] = row
        start = (rings[kind].well or rings[kind].outer).x1 + well_gap
    return placed, rings


def unit_row(kind, roles, w, l, fingers, dummy_w):
    """One row of the unit check for a side of fingers between two dummies.

    Names its units as place_sides does (kind in capitals, role, index) and
    returns (label, [(name, w, l, fingers)]): roles gives the roles of the
    left dummy, the fingers and the right dummy, dummy_w the dummies' width.
    """
    first, finger, last = roles
    letter = kind.upper()
    units = [(f"{letter}{first}0", dummy_w, l, 1)]
    units += [(f"{letter}{finger}{index}", w, l, 1) for index in range(1, fingers + 1)]
    units.append((f"{letter}{last}{fingers + 1}", dummy_w, l, 1))
    return f"{kind}-type", units


def distinct(units):
    """The distinct parameter dictionaries of some units, in the order of first use."""
    seen = []
    for _, parameters in units:
        if parameters not in seen:
            seen.append(parameters)
    return seen


class Tracks:
    """Metal2 tracks across the contact stripes of one row, landed with via1."""

    def __init__(self, kit):
        rules = find_kit(kit)
        self.land = um(rules.rule("via1_land").value)
        self.end = um(rules.rule("via1_end").value)
        self.pitch = self.land + um(rules.rule("met2_space").value)

    def least_height(self, count):
        """Stripe height in nm that count tracks need."""
        return (count - 1) * self.pitch + self.land + 2 * self.end

    def heights(self, stripe, count):
        """Centre heights of count tracks inside a stripe, from the bottom up."""
        low = stripe.y0 + self.end + self.land // 2
        high = stripe.y1 - self.end - self.land // 2
        if count == 1:
            return [low + (high - low) // 10 * 5]
        return [low + (high - low) * k // (count - 1) // 5 * 5 for k in range(count)]

    def via(self, x, y):
        half = self.land // 2
        return Rect(x - half, y - half, x + half, y + half)

    def land_on(self, script, bar, y):
        """Land a stripe on the track at height y and return the via."""
        via = self.via(bar.cx, y)

        # Repeat the stripe's metal1 in the top cell, where Magic checks the via end rule
        script.paint("metal1", via.grown(0, self.end))
        script.paint("via1", via)
        return via

    def lift(self, script, pad, y):
        """Lift a metal1 gate strip at height y onto metal2 with a via over a pad.

        The strip is thinner than a via1 landing, so the metal1 is widened
        around the via, which the pads' clearance to the stripes allows.
        """
        via = self.via(pad.cx, y)
        script.paint("metal1", via.grown(self.end, 0))
        script.paint("via1", via)
        return via

    def paint(self, script, vias, x0=None, x1=None):
        """Paint one track over its vias, and over x0 to x1 if given, with via1 ends."""
        span = stretched(bound(vias), x0, x1).grown(self.end, 0)
        script.paint("metal2", span)
        return span


def join_across(script, tracks, left, right):
    """Join two metal1 gate strips in neighbouring rings on metal2.

    left and right are (pads, strip) of each side: a via lands on the pad
    nearest the gap, and metal2 runs across the gap with a jog in its middle.
    """
    (left_pads, left_strip), (right_pads, right_strip) = left, right
    start = tracks.lift(script, max(left_pads, key=lambda box: box.x1), left_strip.cy)
    end = tracks.lift(script, min(right_pads, key=lambda box: box.x0), right_strip.cy)
    middle = (start.x1 + end.x0) // 2
    half = tracks.land // 2
    script.paint("metal2", Rect(start.x0 - tracks.end, start.y0, middle + half, start.y1))
    script.paint("metal2", Rect(middle - half, min(start.y0, end.y0), middle + half,
                                max(start.y1, end.y1)))
    script.paint("metal2", Rect(middle - half, end.y0, end.x1 + tracks.end, end.y1))


def land_tracks(script, tracks, placed, heights, net_of):
    """Land every stripe of the placed rows on the track of its net; return {net: track box}.

    net_of(kind, role, index) names the net of a unit's stripe.
    """
    vias = {}
    for kind, row in placed.items():
        for role, unit in row:
            for index, bar in enumerate(unit.stripes):
                net = net_of(kind, role, index)
                vias.setdefault(net, []).append(tracks.land_on(script, bar, heights[net]))
    return {net: tracks.paint(script, boxes) for net, boxes in vias.items()}


def stretched(rect, x0=None, x1=None):
    """A rectangle widened to reach x0 and x1 where they are given."""
    return Rect(rect.x0 if x0 is None else min(x0, rect.x0), rect.y0,
                rect.x1 if x1 is None else max(x1, rect.x1), rect.y1)


def strip(script, pads, x0=None, x1=None):
    """Join gate pads with a metal1 strip, stretched to x0 and x1 if given."""
    span = stretched(bound(pads), x0, x1)
    script.paint("metal1", span)
    return span


def ring_around(script, kind, box, kit):
    """Draw the guard ring that a row of this transistor kind needs around box."""
    ring = GuardRing("ptap" if kind == "n" else "nwell", box, kit=kit)
    ring.draw(script, label=False)
    return ring


def tie_to_side(script, pads, side):
    """Run each pad straight up or down onto a side of the ring with metal1."""
    for pad in pads:
        if side.y0 >= pad.y1:
            script.paint("metal1", Rect(pad.x0, pad.y0, pad.x1, side.y0 + 10))
        else:
            script.paint("metal1", Rect(pad.x0, side.y1 - 10, pad.x1, pad.y1))
