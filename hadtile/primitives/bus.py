"""Shielded top-plate bus"""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from hadtile import tech
from hadtile.layout import Cell, Drawing, Netlist, new_cell
from hadtile.primitives.via_stack import VIAS

# IN is TOP's own metal, so only TOP stands in the netlist: signoff's pex
# refuses two ports on one net
PORTS = ["TOP", "VSS"]

# width of the comparator's INP and INN pads, where IN lands
IN_PAD_UM = 0.76


def _rule(name: str) -> int:
    return tech.nm(tech.rule(name))


@dataclass(frozen=True)
class Plan:
    """The bus along y in nm: IN's pad at the bottom edge, centred on x = 0, and the drop at the top."""

    length: int
    width: int
    space: int
    pad: int

    @property
    def wall(self) -> int:
        """Wall width: one via4 cut with its met4 enclosure."""
        return _rule("via4.1") + 2 * _rule("via4.4")

    @property
    def landing(self) -> int:
        return max(self.width, _rule("via4.1") + 2 * _rule("via4.4"))

    @property
    def top_pad(self) -> int:
        side = max(_rule("m5.1"), _rule("via4.1") + 2 * _rule("m5.3"))
        least_area = tech.snap_up(math.ceil(math.sqrt(tech.rule("m5.4")) * 1000))
        return max(side, least_area)

    @property
    def stub(self) -> int:
        """IN's pad reaches this far past the floor and walls, which keeps them clear of the comparator's metal."""
        return max(_rule("m3.2"), _rule("m4.2"))

    @property
    def outer(self) -> int:
        return self.width // 2 + self.space + self.wall

    @property
    def drop_y(self) -> int:
        """Centre of the drop, one wall and one space below the top edge."""
        return self.length - self.wall - self.space - self.landing // 2

    @property
    def roof_top(self) -> int:
        return self.drop_y - self.top_pad // 2 - _rule("m5.2")

    @property
    def roof_side(self) -> int:
        """Half width of the roof, which encloses the wall's via4 by m5.3."""
        return self.outer - _rule("via4.4") + _rule("m5.3")

    def wall_boxes(self) -> list[db.Box]:
        """The left wall from the bottom up, each part m4.2 from the metal beside it, and the end wall."""
        pad_top = self.pad
        landing_bottom = self.drop_y - self.landing // 2
        steps = [
            (self.stub, pad_top + self.space, self.pad // 2),
            (pad_top + self.space, landing_bottom - self.space, self.width // 2),
            (landing_bottom - self.space, self.length, self.landing // 2),
        ]
        boxes = [db.Box(-self.outer, bottom, -(half + self.space), top) for bottom, top, half in steps]
        boxes.append(db.Box(-self.outer, self.length - self.wall, self.outer, self.length))
        return boxes

    def floor_box(self) -> db.Box:
        return db.Box(-self.outer, self.stub, self.outer, self.length)

    def roof_box(self) -> db.Box:
        return db.Box(-self.roof_side, self.stub, self.roof_side, self.roof_top)


def plan(length_um: float, width_um: float | None, space_um: float | None, name: str) -> Plan:
    """Check the parameters and lay out the cross-section."""
    width = _rule("m4.1") if width_um is None else tech.size_nm(width_um, f"{name} bus width")
    space = _rule("m4.2") if space_um is None else tech.size_nm(space_um, f"{name} space")
    length = tech.size_nm(length_um, f"{name} length")
    if width < _rule("m4.1"):
        raise ValueError(f"{name} bus width {width / 1000:g} um is below m4.1 ({tech.rule('m4.1')} um)")
    if width % (2 * tech.GRID_NM):
        raise ValueError(f"{name} bus width {width / 1000:g} um must be an even number of "
                         f"{tech.GRID_NM} nm steps, so that the bus centres on the axis")
    if space < _rule("m4.2"):
        raise ValueError(f"{name} space {space / 1000:g} um is below m4.2 ({tech.rule('m4.2')} um)")
    pad = max(width, tech.nm(IN_PAD_UM))
    shape = Plan(length, width, space, pad)

    shortest = shortest_nm(shape)
    if length < shortest:
        raise ValueError(
            f"{name} length {length / 1000:g} um is below {shortest / 1000:g} um, "
            f"the shortest that ties the roof to each wall with one via4"
        )
    return shape


def shortest_nm(shape: Plan) -> int:
    """The least length that holds the drop, the roof's m5.2 gap and one via4 per wall."""
    # the walls reach full width m4.2 above IN's pad, and a cut keeps via4.4 from there and m5.3 from the roof's top
    cut_bottom = shape.pad + shape.space + _rule("via4.4")
    cut_top_from_end = shape.length - shape.roof_top + _rule("m5.3")
    return cut_bottom + _rule("via4.1") + cut_top_from_end


# Drawing steps

def bus(draw: Drawing, shape: Plan) -> None:
    """Draw IN's pad at the bottom edge and the met4 line up to the drop."""
    draw.box("met4", -shape.pad // 2, 0, shape.pad // 2, shape.pad)
    draw.box("met4", -shape.width // 2, shape.pad // 2, shape.width // 2, shape.drop_y)


def walls(draw: Drawing, shape: Plan) -> db.Region:
    """Draw the met4 walls on both sides and across the drop's end; returns them merged."""
    region = db.Region()
    for box in shape.wall_boxes():
        region.insert(box)
        region.insert(mirrored(box))
    region.merge()
    for polygon in region.each():
        draw.cell.shapes(draw.layer("met4")).insert(polygon)
    return region


def floor(draw: Drawing, shape: Plan) -> db.Box:
    """Draw the met3 floor under the walls, the bus and the drop."""
    box = shape.floor_box()
    return draw.box("met3", box.left, box.bottom, box.right, box.top)


def roof(draw: Drawing, shape: Plan) -> db.Box:
    """Draw the met5 roof from IN's end up to m5.2 below the drop's pad."""
    box = shape.roof_box()
    return draw.box("met5", box.left, box.bottom, box.right, box.top)


def ties(draw: Drawing, shape: Plan, wall: db.Region) -> dict[str, int]:
    """Join the walls to the floor with via3 and to the roof with via4, mirror-symmetric."""
    enclosure = VIAS[2].enclosure_nm()
    via3 = wall.sized(-enclosure) & db.Region(shape.floor_box()).sized(-enclosure)
    via4 = wall.sized(-_rule("via4.4")) & db.Region(shape.roof_box()).sized(-_rule("m5.3"))
    counts = {}
    for layer, allowed, size, space in (
        ("via3", via3, _rule("via3.1"), _rule("via3.2")),
        ("via4", via4, _rule("via4.1"), _rule("via4.2")),
    ):
        # cuts left of the axis keep half a space from it, so that their mirror images keep the spacing
        left = allowed & db.Region(db.Box(-shape.outer, 0, -space // 2, shape.length))
        cuts = grid(left, size, space)
        for cut in cuts:
            draw.box(layer, cut.left, cut.bottom, cut.right, cut.top)
            image = mirrored(cut)
            draw.box(layer, image.left, image.bottom, image.right, image.top)
        counts[layer] = 2 * len(cuts)
    return counts


def drop(draw: Drawing, shape: Plan) -> db.Box:
    """Draw the met4 landing, its via4 and the met5 pad where the array's edge bus lands."""
    half = shape.landing // 2
    draw.box("met4", -half, shape.drop_y - half, half, shape.drop_y + half)
    cut = _rule("via4.1") // 2
    draw.box("via4", -cut, shape.drop_y - cut, cut, shape.drop_y + cut)
    half = shape.top_pad // 2
    return draw.box("met5", -half, shape.drop_y - half, half, shape.drop_y + half)


def label(draw: Drawing, shape: Plan) -> None:
    draw.label("met5", "TOP", 0, shape.drop_y)
    draw.label("met4", "IN", 0, shape.pad // 2)
    draw.label("met3", "VSS", -shape.outer + shape.wall // 2, shape.length - shape.wall // 2)


def netlist(name: str) -> Netlist:
    return Netlist(name, PORTS)


def shields(shape: Plan) -> list[dict]:
    """Covers of the roof, the floor and both walls, for the ring check."""
    roof_box, floor_box = shape.roof_box(), shape.floor_box()
    # walls at full width beside the line, between IN's pad and the drop
    left = shape.wall_boxes()[1]
    covers = [
        ("bus_roof", "met5", db.Box(-shape.outer, roof_box.bottom, shape.outer, roof_box.top)),
        ("bus_floor", "met3", floor_box),
        ("bus_wall_left", "met4", left),
        ("bus_wall_right", "met4", mirrored(left)),
    ]
    return [{"kind": "cover", "name": name, "net": "VSS", "layers": [layer],
             "box": [box.left, box.bottom, box.right, box.top]} for name, layer, box in covers]


def mirrored(box: db.Box) -> db.Box:
    return db.Box(-box.right, box.bottom, -box.left, box.top)


def grid(allowed: db.Region, size: int, space: int) -> list[db.Box]:
    """Square cuts wholly inside allowed, in columns one pitch apart from its left edge.

    Each column holds as many cuts as fit in every stretch of it that allowed
    covers across its whole width, centred in the stretch.
    """
    if allowed.is_empty():
        return []
    area = allowed.bbox()
    pitch = size + space
    cuts = []
    for x in range(area.left, area.right - size + 1, pitch):
        column = db.Box(x, area.bottom, x + size, area.top)
        missing = sorted((p.bbox().bottom, p.bbox().top) for p in (db.Region(column) - allowed).each())
        bottom = area.bottom
        for low, high in missing + [(area.top, area.top)]:
            count = max(0, (low - bottom + space) // pitch)
            slack = low - bottom - count * pitch + space
            start = bottom + slack // 2 // tech.GRID_NM * tech.GRID_NM
            cuts += [db.Box(x, start + n * pitch, x + size, start + n * pitch + size) for n in range(count)]
            bottom = max(bottom, high)
    return cuts


def topplate_bus(length_um: float = 20.0, width_um: float | None = None, space_um: float | None = None,
                 name: str = "topplate_bus") -> Cell:
    """A met4 bus from a met5 drop to the comparator, shielded by VSS on met3, met4 and met5.

    width_um and space_um default to m4.1 and m4.2. The origin is the middle
    of IN's bottom edge, and the bus runs up along y.
    """
    tech.cell_name(name)
    shape = plan(length_um, width_um, space_um, name)

    layout, cell, draw = new_cell(name)
    bus(draw, shape)
    wall = walls(draw, shape)
    floor(draw, shape)
    roof(draw, shape)
    cuts = ties(draw, shape, wall)
    drop(draw, shape)
    label(draw, shape)

    for layer, count in cuts.items():
        if count < 2:
            raise RuntimeError(f"{name}: {count} {layer} cuts tie the walls, fewer than one a wall")
    facts = {
        "plan": shape,
        "cuts": cuts,
        "rings": shields(shape),
    }
    return Cell(layout, cell, netlist(name), facts)
