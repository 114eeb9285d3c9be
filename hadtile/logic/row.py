"""Row template of the logic cells"""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from hadtile import devices, tech
from hadtile.layout import Cell, Netlist, new_cell

# Heights in nm from the bottom edge. The VSS rail runs along the bottom
# over a p-tap, the VDD rail along the top over an n-tap in the n-well.
# nfets stand on NFET_BOTTOM and pfets hang from PFET_TOP, so that every
# gate contact of the band between them sits at one of two heights.
HEIGHT = 4240
RAIL = 480
PTAP = (125, 415)
NTAP = (HEIGHT - 470, HEIGHT - 180)
NFET_BOTTOM = 685
PFET_TOP = 3500
FINGER_MAX = 840
NFET_TOP = NFET_BOTTOM + FINGER_MAX
PFET_BOTTOM = PFET_TOP - FINGER_MAX

# Gate contacts stand licon.14 above the nfets and licon.9 + psdm.5a below
# the pfets, and the two rows of poly heads poly.2 apart.
CONTACT = 170
HEADS = {"n": NFET_TOP + 190, "p": PFET_BOTTOM - 235 - CONTACT}
NPC = (HEADS["n"] - 100, HEADS["p"] + CONTACT + 100)
NWELL_BOTTOM = 2300
# implant strips from the bottom
IMPLANTS = (("psdm", 0, 550), ("nsdm", 550, PFET_BOTTOM - 125),
            ("psdm", PFET_BOTTOM - 125, 3635), ("nsdm", 3635, HEIGHT))

# Every shape keeps half of its spacing rule from the left and right edges,
# so that any two cells abut. Full-width strips (rails, implants, npc and
# the logic n-well) merge with the neighbour's instead.
HALF_SPACE = {"diff": 135, "tap": 135, "poly": 105, "licon": 85, "li": 85, "mcon": 95,
              "met1": 70, "via": 85, "met2": 70}
EDGE_MARGIN = 180  # difftap.8: the pfets' own n-well reaches 0.18 um past the diffusion
NWELL_SPACE = 1270  # nwell.2a

LI_WIDTH = 170
MCON_PAD = (230, 290)  # met1 over an mcon: m1.4 across, m1.5 along
PAD = 260  # a met1 pin wide enough for a via1 with via.4a
PAD_HEIGHT = 320
LI_PAD = 330  # li over a licon: li.5 in one direction


@dataclass(frozen=True)
class Finger:
    """One finger: its device's name, model, size and the nets of its left strip, gate and right strip."""

    device: str
    model: str
    width: int
    length: int
    left: str
    gate: str
    right: str


@dataclass
class Placed:
    finger: Finger
    x: int  # gate centre
    diff: db.Box
    poly: db.Box
    strips: tuple[db.Box, db.Box]  # li over the left and right contacts

    @property
    def top(self) -> bool:
        return self.finger.model == "pfet"

    def strip(self, side: str) -> db.Box:
        return self.strips[0 if side == "left" else 1]


def bare(model: str, width: int, length: int) -> devices.Device:
    maker = devices.bare_nfet if model == "nfet" else devices.bare_pfet
    return maker(width / 1000, length / 1000)


def split(width_um: float) -> tuple[int, int]:
    """Fingers and finger width (nm) of a device too wide for one finger."""
    width = tech.size_nm(width_um, "device width")
    if width < tech.nm(tech.rule("difftap.2")):
        raise ValueError(f"device width {width_um} um is below difftap.2 ({tech.rule('difftap.2')} um)")
    count = math.ceil(width / FINGER_MAX)
    finger = width // count
    if finger * count != width or finger % (2 * tech.GRID_NM):
        raise ValueError(f"device width {width_um} um does not split into {count} fingers on a "
                         f"{2 * tech.GRID_NM} nm grid")
    if finger < tech.nm(tech.rule("difftap.2")):
        raise ValueError(f"device width {width_um} um splits into fingers below difftap.2")
    return count, finger


class Row:
    """A logic cell on the row template, drawn in nm with x = 0 on its left edge."""

    def __init__(self, name: str, ports: list[str], supply: str = "VDD"):
        tech.cell_name(name)
        self.layout, self.cell, self.draw = new_cell(name)
        self.name = name
        self.ports = list(ports)
        self.supply = supply
        self.placed: list[Placed] = []
        self.pins: dict[str, tuple[str, db.Box]] = {}
        self.devices: dict[str, tuple[str, str, str, str, str, int, int]] = {}

    # place the fingers
    def chain(self, fingers: list[Finger], left: int) -> list[Placed]:
        """Fingers side by side from diffusion edge left; neighbours share the contact between them.

        Neighbours must have the same width, and the right net of one must be
        the left net of the next.
        """
        placed = []
        x = None
        for index, finger in enumerate(fingers):
            device = devices.load(self.layout, bare(finger.model, finger.width, finger.length))
            shapes = _shapes(self.layout, device)
            (diff,) = shapes["diff"]
            strips = sorted(shapes["li"], key=lambda box: box.left)
            if index == 0:
                x = left - diff.left
            else:
                before = fingers[index - 1]
                if before.right != finger.left or before.width != finger.width or before.model != finger.model:
                    raise ValueError(f"{before.device} and {finger.device} cannot share a contact")
                x = placed[-1].strips[1].center().x - strips[0].center().x
            y = NFET_BOTTOM + finger.width // 2 if finger.model == "nfet" else PFET_TOP - finger.width // 2
            trans = db.Trans(x, y)
            self.cell.insert(db.CellInstArray(device.cell_index(), trans))
            (poly,) = shapes["poly"]
            placed.append(Placed(finger, x, diff.moved(x, y), poly.moved(x, y),
                                 (strips[0].moved(x, y), strips[1].moved(x, y))))
        self.placed += placed
        return placed

    # draw the wiring
    def box(self, layer: str, left: int, bottom: int, right: int, top: int) -> db.Box:
        return self.draw.box(layer, left, bottom, right, top)

    def hline(self, layer: str, left: int, right: int, y: int, width: int) -> db.Box:
        return self.box(layer, left, y - width // 2, right, y + width // 2)

    def vline(self, layer: str, x: int, bottom: int, top: int, width: int) -> db.Box:
        return self.box(layer, x - width // 2, bottom, x + width // 2, top)

    def cut(self, layer: str, x: int, y: int, size: int = CONTACT) -> None:
        self.draw.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def tie(self, placed: Placed, side: str) -> None:
        """Run a strip's li to its own rail's tap."""
        strip = placed.strip(side)
        if placed.top:
            self.box("li", strip.left, strip.top, strip.right, NTAP[1] - 60)
        else:
            self.box("li", strip.left, PTAP[0] + 60, strip.right, strip.bottom)

    def mcon(self, x: int, y: int) -> db.Box:
        """An mcon at (x, y) with its met1 pad, the pad's longer side along y."""
        self.cut("mcon", x, y)
        across, length = MCON_PAD
        return self.box("met1", x - across // 2, y - length // 2, x + across // 2, y + length // 2)

    def strip_contact(self, placed: Placed, side: str, y: int | None = None) -> db.Box:
        """An mcon on a strip, at the diffusion's middle by default."""
        strip = placed.strip(side)
        y = placed.diff.center().y if y is None else y
        return self.mcon(strip.center().x, y)

    def via1(self, x: int, y: int) -> None:
        self.cut("via", x, y, 150)

    def gate(self, placed: Placed, to: int) -> db.Box:
        """Extend a finger's poly to height to."""
        poly = placed.poly
        if to > poly.top:
            return self.box("poly", poly.left, poly.top, poly.right, to)
        return self.box("poly", poly.left, to, poly.right, poly.bottom)

    def head(self, x: int, row: str, reach: tuple[int, int] | None = None, metal: bool = False) -> db.Box:
        """A gate contact centred at x in the n or p row of the band: poly head, licon and li pad.

        reach widens the poly head to span [left, right], so that it joins a
        gate line beside the contact. With metal, an mcon sits on the contact
        under the caller's met1. Returns the li pad.
        """
        bottom = HEADS[row]
        enclose = (50, 80)  # licon.8, and licon.8a along y
        left, right = x - CONTACT // 2 - enclose[0], x + CONTACT // 2 + enclose[0]
        if reach:
            left, right = min(left, reach[0]), max(right, reach[1])
        self.box("poly", left, bottom - enclose[1], right, bottom + CONTACT + enclose[1])
        self.cut("licon", x, bottom + CONTACT // 2)
        pad = self.box("li", x - LI_PAD // 2, bottom, x + LI_PAD // 2, bottom + CONTACT)
        if metal:
            self.cut("mcon", x, bottom + CONTACT // 2)
        return pad

    def pin(self, net: str, layer: str, box: db.Box) -> None:
        if net not in self.ports:
            raise ValueError(f"{net} is not a port of {self.name}")
        self.draw.box(layer, box.left, box.bottom, box.right, box.top)
        self.draw.label(layer, net, box.center().x, box.center().y)
        self.pins[net] = (layer, box)

    def device(self, name: str, model: str, drain: str, gate: str, source: str, width: int, length: int) -> None:
        body = "VSS" if model == "nfet" else self.supply
        self.devices[name] = (drain, gate, source, body, model, width, length)

    # finish the row
    def finish(self, width: int | None = None, well: tuple[int, int] | None = None) -> Cell:
        """Rails, taps, implants, npc and the n-well across the cell; checks the edge margins.

        The width defaults to the drawn shapes plus their margins. well gives
        the n-well's left and right edges when it must stand apart from the
        neighbours' (a pfet on its own supply); the rail and tap of that
        supply then stay inside the well.
        """
        right = width if width is not None else self._right_edge()
        own = well is not None
        for layer, bottom, top in IMPLANTS:
            self.box(layer, 0, bottom, right, top)
        self.box("npc", 0, NPC[0], right, NPC[1])
        self.box("met1", 0, 0, right, RAIL)
        self.box("tap", HALF_SPACE["tap"], PTAP[0], right - HALF_SPACE["tap"], PTAP[1])
        self.box("li", 0, PTAP[0] + 60, right, PTAP[1] - 60)
        self._cuts(HALF_SPACE["tap"], right - HALF_SPACE["tap"], (PTAP[0] + PTAP[1]) // 2)
        if own:
            left_edge, right_edge = well
            if left_edge < NWELL_SPACE or right - right_edge < NWELL_SPACE:
                raise ValueError(f"{self.name}: n-well {well} is within nwell.2a of an edge")
            self.box("nwell", left_edge, NWELL_BOTTOM, right_edge, HEIGHT)
            tap = (left_edge + 180, right_edge - 180)
            strap = (max(tap[0] - 60, HALF_SPACE["li"] * 2), min(tap[1] + 60, right - HALF_SPACE["li"] * 2))
            rail = (HALF_SPACE["met1"] * 2, right - HALF_SPACE["met1"] * 2)
        else:
            self.box("nwell", 0, NWELL_BOTTOM, right, HEIGHT)
            tap = (180, right - 180)
            strap = (0, right)
            rail = (0, right)
        self.box("tap", tap[0], NTAP[0], tap[1], NTAP[1])
        self.box("li", strap[0], NTAP[0] + 60, strap[1], NTAP[1] - 60)
        self.box("met1", rail[0], HEIGHT - RAIL, rail[1], HEIGHT)
        self._cuts(tap[0], tap[1], (NTAP[0] + NTAP[1]) // 2)
        for net, box in (("VSS", db.Box(0, 0, right, RAIL)),
                         (self.supply, db.Box(rail[0], HEIGHT - RAIL, rail[1], HEIGHT))):
            self.draw.label("met1", net, box.center().x, box.center().y)
            self.pins[net] = ("met1", box)
        self._check_edges(right)

        netlist = Netlist(self.name, self.ports)
        for name, (drain, gate, source, body, model, width_nm, length_nm) in self.devices.items():
            spec = bare(model, width_nm, length_nm)
            netlist.device(name, [drain, gate, source, body], spec.model,
                           w=f"{width_nm / 1000:g}", l=f"{length_nm / 1000:g}")
        facts = {
            "size_nm": (right, HEIGHT),
            "pins": dict(self.pins),
            "fingers": list(self.placed),
            "well": well,
            "rings": [],
        }
        return Cell(self.layout, self.cell, netlist, facts)

    def _cuts(self, left: int, right: int, y: int) -> None:
        """Tap licons and rail mcons on one pitch, licon.7 inside the tap's ends."""
        pitch = 360  # mcon and ct.2
        first, last = left + 120 + CONTACT // 2, right - 120 - CONTACT // 2
        if last < first:
            raise ValueError(f"{self.name}: a tap of {right - left} nm holds no contact")
        count = (last - first) // pitch + 1
        start = tech.snap_up(first + (last - first - (count - 1) * pitch) // 2)
        for index in range(count):
            x = start + index * pitch
            self.cut("licon", x, y)
            self.cut("mcon", x, y)

    def _right_edge(self) -> int:
        """The left edge is x = 0, where the first diffusion stood EDGE_MARGIN in; the right edge mirrors it."""
        right = max(placed.diff.right for placed in self.placed) + EDGE_MARGIN
        for layer, half in HALF_SPACE.items():
            region = self._region(layer)
            if not region.is_empty():
                right = max(right, region.bbox().right + half)
        return tech.snap_up(right)

    def _region(self, layer: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.draw.layer(layer))).merged()

    def _check_edges(self, right: int) -> None:
        """Refuse a shape nearer an edge than half its spacing rule, rails and taps aside."""
        inside = db.Region(db.Box(0, RAIL, right, HEIGHT - RAIL))
        for layer, half in HALF_SPACE.items():
            region = self._region(layer)
            if layer in ("tap", "li", "met1", "mcon", "licon"):
                region &= inside
            if region.is_empty():
                continue
            box = region.bbox()
            if box.left < half or right - box.right < half:
                raise ValueError(f"{self.name}: {layer} at {box} is within {half} nm of an edge")
        for instance in self.cell.each_inst():
            box = instance.bbox()
            if box.left < 0 or box.right > right:
                raise ValueError(f"{self.name}: device {instance.cell.name} at {box} crosses an edge")


def _shapes(layout: db.Layout, device: db.Cell) -> dict[str, list[db.Box]]:
    found = {}
    for name in ("diff", "poly", "li"):
        region = db.Region(device.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
        found[name] = [polygon.bbox() for polygon in region.each()]
    return found
