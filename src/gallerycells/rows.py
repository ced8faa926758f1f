"""Rows of generated transistors and their tracks"""

from gallerycells.geometry import Rect, bound, um
from gallerycells.guardring import GuardRing
from gallerycells.kit import kit as find_kit


def place(script, model, units, devices, gap, base=0, names=None):
    """Place (role, parameters) units left to right, diffusions gap apart, on one baseline.

    devices maps each distinct parameter dictionary, in the order of first
    use, to the Device that the probe read back. Returns [(role, Device)].
    """
    probes = distinct(units)
    placed = []
    cursor = 0
    for index, (role, parameters) in enumerate(units):
        device = devices[probes.index(parameters)]
        x, y = cursor - device.diff.x0, base - device.diff.y0
        name = names[index] if names else f"{role}{index}"
        script.gencell(model, name, x, y, parameters)
        unit = device.moved(x, y)
        placed.append((role, unit))
        cursor = unit.diff.x1 + gap
    return placed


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

    def paint(self, script, vias, x0=None, x1=None):
        """Paint one track over its vias, and over x0 to x1 if given, with via1 ends."""
        span = stretched(bound(vias), x0, x1).grown(self.end, 0)
        script.paint("metal2", span)
        return span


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
