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
