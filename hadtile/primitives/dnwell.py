"""Deep n-well ring"""

from __future__ import annotations

import re
from dataclasses import dataclass, replace

import klayout.db as db

from hadtile import tech
from hadtile.layout import Cell, Drawing, Netlist, new_cell
from hadtile.primitives import rings

PTAP = rings.PTAP
# The n-well is a band on the deep n-well's edge here, not a plate, so the
# n-tap ring is drawn without the well band of rings.NTAP.
NTAP = replace(rings.NTAP, bands=tuple(band for band in rings.NTAP.bands if not band.filled),
               name="ntap_ring")


def _rule(name: str) -> int:
    return tech.nm(tech.rule(name))


@dataclass(frozen=True)
class Footprint:
    """Edges of the ring around an inner box, in nm, from the inside out."""

    inner: db.Box
    ptap: db.Box  # outer edge of the p-tap ring
    well_hole: db.Box  # inner edge of the n-well band
    ntap_inner: db.Box
    ntap: db.Box  # outer edge of the n-tap ring
    dnwell: db.Box
    outer: db.Box  # outer edge of the n-well band


def footprint(inner: db.Box) -> Footprint:
    """The p-tap ring, difftap.11 to the n-well, then the n-well band over the deep n-well's edge.

    The band reaches nwell.6 inside the deep n-well's edge and nwell.5a outside
    it. The n-tap is centred on the part of the band over the deep n-well.
    """
    ptap = inner.enlarged(PTAP.width_nm(), PTAP.width_nm())
    hole = ptap.enlarged(_rule("difftap.11"), _rule("difftap.11"))
    centred = (_rule("nwell.6") - NTAP.width_nm()) // 2 // tech.GRID_NM * tech.GRID_NM
    offset = max(_rule("difftap.10"), centred)
    ntap_inner = hole.enlarged(offset, offset)
    ntap = ntap_inner.enlarged(NTAP.width_nm(), NTAP.width_nm())
    dnwell = hole.enlarged(_rule("nwell.6"), _rule("nwell.6"))
    outer = dnwell.enlarged(_rule("nwell.5a"), _rule("nwell.5a"))
    return Footprint(inner, ptap, hole, ntap_inner, ntap, dnwell, outer)


def width_nm() -> int:
    """What the ring adds to each side of the inner box."""
    return -footprint(db.Box(0, 0, 0, 0)).outer.left


def smallest_inner_nm() -> tuple[int, str]:
    """The smallest inner side, with the rules that set it."""
    edge = footprint(db.Box(0, 0, 0, 0))
    limits = [
        PTAP.smallest_inner_nm(),
        (_rule("nwell.2a") - edge.well_hole.width(), "nwell.2a"),
        (_rule("dnwell.2") - edge.dnwell.width(), "dnwell.2"),
    ]
    return max(limits)


# check the parameters
def check_inner(inner: db.Box, what: str) -> None:
    if not isinstance(inner, db.Box) or inner.empty():
        raise ValueError(f"{what} inner box {inner!r} is not a box")
    if not all(tech.on_grid(value) for value in (inner.left, inner.bottom, inner.right, inner.top)):
        raise ValueError(f"{what} inner box {inner} is off the {tech.GRID_NM} nm grid")
    smallest, rules = smallest_inner_nm()
    for value, side in ((inner.width(), "width"), (inner.height(), "height")):
        if value < smallest:
            raise ValueError(
                f"{what} inner {side} {value / 1000:g} um is below {smallest / 1000:g} um ({rules})"
            )


def check_nets(body: str, well: str) -> None:
    for net, what in ((body, "body"), (well, "well")):
        if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
            raise ValueError(f"{what} net {net!r} is not a plain identifier")
    if body == well:
        raise ValueError(f"body and well are both {body}; the isolated p-well needs a net of its own")


# draw the wells
def _band(draw: Drawing, layer: str, outer: db.Box, hole: db.Box) -> None:
    draw.box(layer, outer.left, outer.bottom, outer.right, hole.bottom)
    draw.box(layer, outer.left, hole.top, outer.right, outer.top)
    draw.box(layer, outer.left, hole.bottom, hole.left, hole.top)
    draw.box(layer, hole.right, hole.bottom, outer.right, hole.top)


def draw_wells(draw: Drawing, edge: Footprint) -> None:
    draw.box("dnwell", edge.dnwell.left, edge.dnwell.bottom, edge.dnwell.right, edge.dnwell.top)
    _band(draw, "nwell", edge.outer, edge.well_hole)


# declare the loops
def declare(edge: Footprint, body: str, well: str) -> list[dict]:
    """The p-tap ring on body; the n-tap ring, and the n-well band with the deep n-well under it, on well."""
    return [
        rings.loop(PTAP.name, body, [band.layer for band in PTAP.bands], edge.ptap, edge.inner),
        rings.loop(NTAP.name, well, [band.layer for band in NTAP.bands], edge.ntap, edge.ntap_inner),
        rings.loop("nwell_band", well, ["nwell", "dnwell"], edge.outer, edge.well_hole),
    ]


def draw_dnwell_ring(draw: Drawing, inner: db.Box, body: str = "VSS", well: str = "VDD") -> dict:
    """Wrap inner in an isolated p-well tapped to body, inside a deep n-well tied to well.

    Devices are placed first and kept at their spacing from the p-tap ring,
    as for rings.PTAP. In a flat extraction by Magic an nfet's body is body
    wherever the nfet stands in the inner box (run with its diffusion 0.27,
    1.15 and 8 um from the p-tap), because Magic takes the p-well and the bare
    substrate inside the deep n-well as one node. Extract flattened: without
    flattening, the body came out as the device cell's own VSUBS. LU.2.1 keeps
    every n-diffusion within 15 um of a p-tap, so an inner box wider than
    about 30 um needs taps of its own inside.

    The deep n-well must stay dnwell.3 from any other, and n-well on another
    net nwell.7 from it.
    """
    check_nets(body, well)
    check_inner(inner, "dnwell ring")
    edge = footprint(inner)
    body_ring = rings.draw_ring(draw, replace(PTAP, net=body), inner)
    well_ring = rings.draw_ring(draw, replace(NTAP, net=well), edge.ntap_inner)
    draw_wells(draw, edge)
    return {
        "width_nm": width_nm(),
        "inner": inner,
        "outer": edge.outer,
        "dnwell": edge.dnwell,
        "footprint": edge,
        "cuts": {"body": body_ring["cuts"], "well": well_ring["cuts"]},
        "rings": declare(edge, body, well),
    }


# Magic's GDS reader grows p-well 0.13 um around every p-tap and then closes
# gaps of up to 0.84 um, so a divider of exactly nwell.1 between the halves'
# p-tap rings turns into p-well and joins their bodies. It is drawn one grid
# step wider.
MAGIC_PWELL_CLOSE_NM = 840


def divider_well_nm() -> int:
    """Width of the n-well between the two halves, set by Magic's p-well closing, nwell.1 or the n-tap strip."""
    return tech.snap_up(max(_rule("nwell.1"), NTAP.width_nm() + 2 * _rule("difftap.10"),
                            MAGIC_PWELL_CLOSE_NM + tech.GRID_NM))


def divider_nm() -> int:
    """Space between the two inner boxes of a divided ring: both p-tap rings, difftap.11 each side, the n-well."""
    return 2 * (PTAP.width_nm() + _rule("difftap.11")) + divider_well_nm()


@dataclass(frozen=True)
class Divider:
    """The n-well between the halves and the n-tap strip on its middle, in nm."""

    well: db.Box
    tap: db.Box


def divider(left: db.Box, edge: Footprint) -> Divider:
    start = left.right + PTAP.width_nm() + _rule("difftap.11")
    well = db.Box(start, edge.well_hole.bottom, start + divider_well_nm(), edge.well_hole.top)
    inset = (divider_well_nm() - NTAP.width_nm()) // 2 // tech.GRID_NM * tech.GRID_NM
    tap = db.Box(start + inset, edge.ntap_inner.bottom, start + inset + NTAP.width_nm(), edge.ntap_inner.top)
    return Divider(well, tap)


# check the halves
def check_halves(left: db.Box, right: db.Box, bodies: tuple[str, str], well: str) -> None:
    for inner, side in ((left, "left"), (right, "right")):
        check_inner(inner, f"divided ring {side}")
    for body in bodies:
        check_nets(body, well)
    if bodies[0] == bodies[1]:
        raise ValueError(f"both halves are on {bodies[0]}; each isolated p-well needs a net of its own")
    if (left.bottom, left.top) != (right.bottom, right.top):
        raise ValueError(f"the halves must span the same rows, not {left} and {right}")
    if right.left - left.right != divider_nm():
        raise ValueError(f"the halves must stand {divider_nm() / 1000:g} um apart (two p-tap rings, "
                         f"difftap.11 each side and the n-well divider), not {(right.left - left.right) / 1000:g} um")


# draw the divider
def _strip(draw: Drawing, tap: db.Box, inner: db.Box) -> None:
    """An n-tap column from the ring's bottom band to its top band, its cuts clear of theirs as in draw_ring."""
    for band in NTAP.bands:
        grow = band.grow_nm()
        draw.box(band.layer, tap.left - grow, tap.bottom, tap.right + grow, tap.top)
    width = tap.width()
    for row in NTAP.cuts:
        size, space = row.size_nm(), row.space_nm()
        near = (width - size) // 2 // tech.GRID_NM * tech.GRID_NM
        far = width - size - near
        column = db.Box(tap.left + near, inner.bottom - far + space, tap.left + near + size, inner.top + far - space)
        draw.cuts(row.layer, column, size, space)


def draw_divided_ring(draw: Drawing, left: db.Box, right: db.Box, bodies: tuple[str, str] = ("VSS", "BODY"),
                      well: str = "VDD") -> dict:
    """Two isolated p-wells, tapped to bodies, side by side in one deep n-well tied to well.

    An n-well divider with an n-tap strip on it stands between the halves
    and joins the band on both edges, so each p-well is closed in by n-well
    and the deep n-well under it. The halves must span the same rows and
    stand divider_nm() apart. As for draw_dnwell_ring, extract flattened.
    """
    check_halves(left, right, bodies, well)
    edge = footprint(left + right)
    split = divider(left, edge)
    cuts = {}
    for side, inner, body in (("left", left, bodies[0]), ("right", right, bodies[1])):
        cuts[side] = rings.draw_ring(draw, replace(PTAP, net=body), inner)["cuts"]
    cuts["well"] = rings.draw_ring(draw, replace(NTAP, net=well), edge.ntap_inner)["cuts"]
    _strip(draw, split.tap, edge.ntap_inner)
    draw_wells(draw, edge)
    draw.box("nwell", split.well.left, split.well.bottom, split.well.right, split.well.top)
    return {
        "inner": (left, right),
        "outer": edge.outer,
        "dnwell": edge.dnwell,
        "footprint": edge,
        "divider": split,
        "cuts": cuts,
        "rings": declare_divided(edge, split, left, right, bodies, well),
    }


# declare the loops of both halves
def declare_divided(edge: Footprint, split: Divider, left: db.Box, right: db.Box, bodies: tuple[str, str],
                    well: str) -> list[dict]:
    """Each half's p-tap ring, and its n-tap ring and n-well band closed through the divider."""
    entries = []
    for side, inner, body in (("left", left, bodies[0]), ("right", right, bodies[1])):
        ntap, ntap_inner, outer, hole = edge.ntap, edge.ntap_inner, edge.outer, edge.well_hole
        if side == "left":
            ntap = db.Box(ntap.left, ntap.bottom, split.tap.right, ntap.top)
            ntap_inner = db.Box(ntap_inner.left, ntap_inner.bottom, split.tap.left, ntap_inner.top)
            outer = db.Box(outer.left, outer.bottom, split.well.right, outer.top)
            hole = db.Box(hole.left, hole.bottom, split.well.left, hole.top)
        else:
            ntap = db.Box(split.tap.left, ntap.bottom, ntap.right, ntap.top)
            ntap_inner = db.Box(split.tap.right, ntap_inner.bottom, ntap_inner.right, ntap_inner.top)
            outer = db.Box(split.well.left, outer.bottom, outer.right, outer.top)
            hole = db.Box(split.well.right, hole.bottom, hole.right, hole.top)
        ptap = inner.enlarged(PTAP.width_nm(), PTAP.width_nm())
        entries += [
            rings.loop(f"{side}_{PTAP.name}", body, [band.layer for band in PTAP.bands], ptap, inner),
            rings.loop(f"{side}_{NTAP.name}", well, [band.layer for band in NTAP.bands], ntap, ntap_inner),
            rings.loop(f"{side}_nwell_band", well, ["nwell", "dnwell"], outer, hole),
        ]
    return entries


def dnwell_ring(inner_width_um: float = 1.0, inner_height_um: float = 1.0, name: str = "dnwell_ring",
                body: str = "VSS", well: str = "VDD") -> Cell:
    """A deep n-well ring around an empty inner box whose lower left corner is the origin."""
    tech.cell_name(name)
    check_nets(body, well)
    width = tech.size_nm(inner_width_um, f"{name} inner width")
    height = tech.size_nm(inner_height_um, f"{name} inner height")
    inner = db.Box(0, 0, width, height)
    check_inner(inner, name)
    layout, cell, draw = new_cell(name)
    facts = draw_dnwell_ring(draw, inner, body, well)
    return Cell(layout, cell, Netlist(name, [body, well]), facts)
