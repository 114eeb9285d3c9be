"""Closed tap rings"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hadtile import tech
from hadtile.layout import Cell, Cut, Drawing, Netlist, new_cell


@dataclass(frozen=True)
class Band:
    """One closed loop on a layer, by the kit's rule names.

    grow is the rule by which the band encloses the ring's footprint on both
    edges (an implant or a well); None draws it on the footprint itself. A
    filled band also covers the inner box, as a well under the devices does.
    """

    layer: str
    width: str
    space: str
    grow: str | None = None
    filled: bool = False

    def grow_nm(self) -> int:
        return tech.nm(tech.rule(self.grow)) if self.grow else 0


@dataclass(frozen=True)
class RingKind:
    net: str
    bands: tuple[Band, ...]
    cuts: tuple[Cut, ...]
    labels: tuple[str, ...]  # layers labelled with the net
    name: str = "ring"  # name of its declaration

    def width_nm(self) -> int:
        """Width of the footprint: every cut row with its enclosures, every band's width."""
        width = max(row.smallest_nm() for row in self.cuts)
        for band in self.bands:
            if not band.filled:
                width = max(width, tech.nm(tech.rule(band.width)) - 2 * band.grow_nm())
        return tech.snap_up(width)

    def smallest_inner_nm(self) -> tuple[int, str]:
        """The smallest inner side: every band's hole keeps its spacing rule."""
        limits = []
        for band in (band for band in self.bands if not band.filled):
            grow = band.grow_nm()
            rules = band.space + (f" + 2 x {band.grow}" if band.grow else "")
            limits.append((tech.nm(tech.rule(band.space)) + 2 * grow, rules))
        return max(limits)


PTAP = RingKind(
    net="VSS",
    bands=(
        Band("tap", "difftap.1", "difftap.3"),
        Band("psdm", "psd.2", "psd.1", grow="psd.5b"),
        Band("li", "li.1", "li.3"),
        Band("met1", "m1.1", "m1.2"),
    ),
    cuts=(
        Cut("licon", "licon.1", "licon.2", ("licon.7", "li.5")),
        Cut("mcon", "ct.1", "ct.2", ("m1.4", "m1.5")),
    ),
    labels=("met1", "li"),
    name="ptap_ring",
)

# A loop of n-well around a small box would leave a hole narrower than
# nwell.2a, so the well is one plate under the ring and the inner box.
NTAP = RingKind(
    net="VDD",
    bands=(
        Band("tap", "difftap.1", "difftap.3"),
        Band("nsdm", "nsd.1", "nsd.2", grow="nsd.5b"),
        Band("li", "li.1", "li.3"),
        Band("met1", "m1.1", "m1.2"),
        Band("nwell", "nwell.1", "nwell.2a", grow="difftap.10", filled=True),
    ),
    cuts=PTAP.cuts,
    labels=("met1", "li"),
    name="nwell_ring",
)


def draw_ring(draw: Drawing, kind: RingKind, inner: db.Box) -> dict:
    """Draw a ring of kind around inner; returns its shapes' facts.

    Each band is four boxes that merge into one loop. The top and bottom rows of
    cuts run from corner to corner; the side columns stop a cut spacing short of
    them, so no corner holds two cuts.
    """
    width = kind.width_nm()
    outer = inner.enlarged(width, width)
    for band in kind.bands:
        grow = band.grow_nm()
        out = outer.enlarged(grow, grow)
        if band.filled:
            draw.box(band.layer, out.left, out.bottom, out.right, out.top)
            continue
        hole = inner.enlarged(-grow, -grow)
        draw.box(band.layer, out.left, out.bottom, out.right, hole.bottom)
        draw.box(band.layer, out.left, hole.top, out.right, out.top)
        draw.box(band.layer, out.left, hole.bottom, hole.left, hole.top)
        draw.box(band.layer, hole.right, hole.bottom, out.right, hole.top)

    counts = {}
    for row in kind.cuts:
        size, space, end = row.size_nm(), row.space_nm(), row.enclosure_nm()
        # across the footprint the cut is centred; along a row the ends keep the enclosure
        near = (width - size) // 2 // tech.GRID_NM * tech.GRID_NM
        far = width - size - near
        rows = [
            db.Box(outer.left + end, outer.bottom + near, outer.right - end, outer.bottom + near + size),
            db.Box(outer.left + end, outer.top - near - size, outer.right - end, outer.top - near),
        ]
        # side columns: a spacing clear of the rows' cuts
        bottom = inner.bottom - far + space
        top = inner.top + far - space
        columns = [
            db.Box(outer.left + near, bottom, outer.left + near + size, top),
            db.Box(outer.right - near - size, bottom, outer.right - near, top),
        ]
        count = sum(draw.cuts(row.layer, area, size, space) for area in rows + columns)
        counts[row.layer] = count

    for layer in kind.labels:
        draw.label(layer, kind.net, inner.center().x, inner.bottom - width // 2)
    return {"width_nm": width, "inner": inner, "outer": outer, "cuts": counts}


def loop(name: str, net: str, layers: list[str], outer: db.Box, inner: db.Box) -> dict:
    """A loop declaration for the ring check, in nm."""
    return {"kind": "loop", "name": name, "net": net, "layers": list(layers),
            "outer": [outer.left, outer.bottom, outer.right, outer.top],
            "inner": [inner.left, inner.bottom, inner.right, inner.top]}


def declare(kind: RingKind, facts: dict) -> dict:
    """The loop of every band of a ring drawn by draw_ring, over its footprint.

    An implant band and a filled well reach past the footprint, so the part of
    them inside it is a loop as well.
    """
    layers = [band.layer for band in kind.bands]
    return loop(kind.name, kind.net, layers, facts["outer"], facts["inner"])


def moved(entries: list[dict], trans: db.Trans, prefix: str = "", suffix: str = "") -> list[dict]:
    """Declarations of a placed cell in its parent's frame, renamed."""
    result = []
    for entry in entries:
        entry = dict(entry, name=prefix + entry["name"] + suffix)
        for key in ("outer", "inner", "box"):
            if key in entry:
                box = db.Box(*entry[key]).transformed(trans)
                entry[key] = [box.left, box.bottom, box.right, box.top]
        result.append(entry)
    return result


def ring_cell(kind: RingKind, inner_width_um: float, inner_height_um: float, name: str) -> Cell:
    """A cell of one ring of kind; the inner box's lower left corner is the origin."""
    tech.cell_name(name)
    inner_width = tech.size_nm(inner_width_um, f"{name} inner width")
    inner_height = tech.size_nm(inner_height_um, f"{name} inner height")
    smallest, rules = kind.smallest_inner_nm()
    for value, what in ((inner_width, "width"), (inner_height, "height")):
        if value < smallest:
            raise ValueError(
                f"{name} inner {what} {value / 1000:g} um is below {smallest / 1000:g} um ({rules})"
            )
    layout, cell, draw = new_cell(name)
    facts = draw_ring(draw, kind, db.Box(0, 0, inner_width, inner_height))
    facts["rings"] = [declare(kind, facts)]
    return Cell(layout, cell, Netlist(name, [kind.net]), facts)


def ptap_ring(inner_width_um: float = 1.0, inner_height_um: float = 1.0,
              name: str = "ptap_ring") -> Cell:
    """A closed p-tap ring (tap, psdm, licon, li, mcon, met1) tied to VSS around an inner box."""
    return ring_cell(PTAP, inner_width_um, inner_height_um, name)


def nwell_ring(inner_width_um: float = 1.0, inner_height_um: float = 1.0,
               name: str = "nwell_ring") -> Cell:
    """A closed n-tap ring (tap, nsdm, licon, li, mcon, met1) tied to VDD on an n-well plate."""
    return ring_cell(NTAP, inner_width_um, inner_height_um, name)
