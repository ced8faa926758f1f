"""Magic in batch"""

from dataclasses import dataclass
import os
import re
import shutil
import subprocess

from gallerycells.geometry import Rect, bound, groups

DONE = "gallerycells: script done"
TIMEOUT_S = 600


class MagicError(RuntimeError):
    pass


def run(script, folder, magicrc):
    """Run one Tcl script in its own folder and fail on any sign of trouble."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    os.makedirs(folder, exist_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", magicrc, os.path.abspath(script)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic timed out on {script}") from error
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "magic.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or DONE not in log:
        tail = "\n".join(log.splitlines()[-20:])
        raise MagicError(f"magic failed on {script} (exit {result.returncode}):\n{tail}")
    errors = [line for line in log.splitlines() if re.match(r"^(Error|.*[Ee]rror while)", line)]
    if errors:
        raise MagicError(f"magic reported errors on {script}:\n" + "\n".join(errors[:10]))
    return log


def read_mag(path):
    """Return the paint of a .mag file as {layer: [Rect in nm]} and its uses."""
    if not os.path.isfile(path):
        raise MagicError(f"layout {path} not found")
    scale = 10.0
    layers = {}
    uses = []
    layer = None
    with open(path) as handle:
        text = handle.read()
    if not text.startswith("magic"):
        raise MagicError(f"{path}: not a Magic layout")
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if not words:
                continue
            if words[0] == "magscale":
                scale = 10.0 * int(words[1]) / int(words[2])
            elif words[0] == "<<":
                layer = words[1]
            elif words[0] == "rect" and layer:
                x0, y0, x1, y1 = (round(int(word) * scale) for word in words[1:5])
                layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
            elif words[0] == "use":
                uses.append({"cell": words[1], "name": words[2] if len(words) > 2 else ""})
            elif words[0] == "transform" and uses:
                a, b, c, d, e, f = (int(word) for word in words[1:7])
                uses[-1]["transform"] = (a, b, round(c * scale), d, e, round(f * scale))
        except (ValueError, IndexError) as error:
            raise MagicError(f"{path}:{number}: cannot read {line.strip()!r}") from error
    return layers, uses


@dataclass(frozen=True)
class Device:
    """Where the kit generator put a device's terminals, placed at the origin."""

    bbox: Rect
    diff: Rect
    gates: tuple
    stripes: tuple
    top_pads: tuple
    bottom_pads: tuple

    def moved(self, dx, dy):
        def shift(rects):
            return tuple(rect.moved(dx, dy) for rect in rects)
        return Device(self.bbox.moved(dx, dy), self.diff.moved(dx, dy), shift(self.gates),
                      shift(self.stripes), shift(self.top_pads), shift(self.bottom_pads))


# Leave the generator's own N-well out of the bounding box, because the cell draws one well for all
NOT_PAINT = {"checkpaint", "properties", "labels", "end", "error_p", "error_s", "error_ps", "nwell"}


def read_device(folder, probe):
    """Read the generated device that the probe cell holds at the origin."""
    layers = placed_paint(folder, probe)

    def layer(*names):
        return [rect for name in names for rect in layers.get(name, [])]

    paint = [rect for name, rects in layers.items() if name not in NOT_PAINT for rect in rects]
    gates = sorted(layer("mvnmos", "mvpmos"), key=lambda rect: rect.x0)
    diff = bound(gates + layer("mvndiff", "mvpdiff"))
    metal = groups(layer("metal1"))
    contacts = layer("mvndiffc", "mvpdiffc")
    stripes = [box for box in metal if any(box.touches(contact) for contact in contacts)]
    pads = [box for box in metal if box not in stripes]
    if not gates or len(stripes) != len(gates) + 1:
        raise MagicError(f"probe {probe}: found {len(gates)} gates and {len(stripes)} contact stripes")
    return Device(
        bbox=bound(paint),
        diff=diff,
        gates=tuple(gates),
        stripes=tuple(stripes),
        top_pads=tuple(pad for pad in pads if pad.y0 >= diff.y1),
        bottom_pads=tuple(pad for pad in pads if pad.y1 <= diff.y0),
    )


@dataclass(frozen=True)
class Capacitor:
    """Where the kit generator put a MiM unit's plates, placed at the origin.

    plate is the bottom plate on metal3, cap the MiM layer, top the metal4 of
    the top plate over the cap contact, and contact the metal4 that the
    generator lands on the bottom plate beside the cap.
    """

    bbox: Rect
    plate: Rect
    cap: Rect
    top: Rect
    contact: Rect

    def moved(self, dx, dy):
        return Capacitor(*(rect.moved(dx, dy) for rect in
                           (self.bbox, self.plate, self.cap, self.top, self.contact)))


def placed_paint(folder, probe):
    """The paint of the one device in a probe cell, by layer, moved to where the probe put it."""
    _, uses = read_mag(os.path.join(folder, f"{probe}.mag"))
    placed = [use for use in uses if "transform" in use]
    if len(uses) != 1 or len(placed) != 1:
        raise MagicError(f"probe {probe}: expected one placed device, found {uses}")
    a, b, dx, d, e, dy = placed[0]["transform"]
    if (a, b, d, e) != (1, 0, 0, 1):
        raise MagicError(f"probe {probe}: device is rotated or mirrored")
    layers, _ = read_mag(os.path.join(folder, f"{placed[0]['cell']}.mag"))
    return {name: [rect.moved(dx, dy) for rect in rects] for name, rects in layers.items()}


def read_capacitor(folder, probe):
    """Read the generated MiM unit that the probe cell holds at the origin."""
    layers = placed_paint(folder, probe)

    def layer(*names):
        return [rect for name in names for rect in layers.get(name, [])]

    caps = groups(layer("mimcap", "mimcapcontact"))
    if len(caps) != 1:
        raise MagicError(f"probe {probe}: found {len(caps)} MiM caps, expected one")
    metal4 = groups(layer("metal4", "mimcapcontact", "via3"))
    cut = layer("mimcapcontact")
    tops = [box for box in metal4 if any(box.touches(rect) for rect in cut)]
    contacts = [box for box in metal4 if box not in tops and
                any(box.touches(rect) for rect in layer("via3"))]
    if len(tops) != 1 or len(contacts) != 1:
        raise MagicError(f"probe {probe}: found {len(tops)} top plates and {len(contacts)} "
                         f"bottom plate contacts on metal4, expected one of each")
    plate = bound(layer("metal3", "via3", "mimcap", "mimcapcontact"))
    paint = [rect for name, rects in layers.items() if name not in NOT_PAINT for rect in rects]
    return Capacitor(bbox=bound(paint), plate=plate, cap=caps[0], top=tops[0], contact=contacts[0])
