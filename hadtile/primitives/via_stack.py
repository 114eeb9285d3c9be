"""Via stacks"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hadtile import tech
from hadtile.layout import Cell, Cut, Drawing, Netlist, new_cell

NET = "NET"


@dataclass(frozen=True)
class Metal:
    layer: str
    width: str  # rule names
    area: str


METALS = (
    Metal("met1", "m1.1", "m1.6"),
    Metal("met2", "m2.1", "m2.6"),
    Metal("met3", "m3.1", "m3.6"),
    Metal("met4", "m4.1", "m4.4a"),
    Metal("met5", "m5.1", "m5.4"),
)

VIAS = (
    Cut("via", "via.1a", "via.2", ("via.4a", "via.5a", "m2.4", "m2.5")),
    Cut("via2", "via2.1a", "via2.2", ("via2.4", "via2.5", "m3.4")),
    Cut("via3", "via3.1", "via3.2", ("via3.4", "via3.5", "m4.3")),
    Cut("via4", "via4.1", "via4.2", ("via4.4", "m5.3")),
)


def span(lowest: str = "met1", highest: str = "met4") -> tuple[tuple[Metal, ...], tuple[Cut, ...]]:
    """The metals from lowest to highest and the via layers between them."""
    names = [metal.layer for metal in METALS]
    if lowest not in names or highest not in names or names.index(lowest) >= names.index(highest):
        raise ValueError(f"no via stack runs from {lowest} to {highest}")
    first, last = names.index(lowest), names.index(highest)
    return METALS[first:last + 1], VIAS[first:last]


def _largest(limits: list[tuple[int, str]]) -> tuple[int, str]:
    value = max(limit for limit, _ in limits)
    return value, " and ".join(dict.fromkeys(rules for limit, rules in limits if limit == value))


def smallest_side_nm(lowest: str = "met1", highest: str = "met4") -> tuple[int, str]:
    """The smallest side of a stack and the rules that set it."""
    metals, vias = span(lowest, highest)
    limits = [(tech.nm(tech.rule(m.width)), m.width) for m in metals]
    limits += [
        (v.smallest_nm(), f"{v.size} + 2 x {max(v.enclosures, key=tech.rule)}") for v in vias
    ]
    return _largest(limits)


def smallest_area_nm2(lowest: str = "met1", highest: str = "met4") -> tuple[int, str]:
    """The smallest area of a stack and the rules that set it."""
    metals, _ = span(lowest, highest)
    return _largest([(int(round(tech.rule(m.area) * 1e6)), m.area) for m in metals])


def draw_stack(draw: Drawing, box: db.Box, lowest: str = "met1", highest: str = "met4",
               name: str = "stack") -> dict[str, tuple[int, int]]:
    """Draw every metal from lowest to highest over box and fill each via layer with cuts.

    Returns the columns and rows of cuts of each via layer.
    """
    metals, vias = span(lowest, highest)
    side, side_rules = smallest_side_nm(lowest, highest)
    for value, what in ((box.width(), "width"), (box.height(), "height")):
        if value < side:
            raise ValueError(
                f"{name} {what} {value / 1000:g} um is below {side / 1000:g} um, "
                f"the smallest side that holds one cut of every via ({side_rules})"
            )
    area, area_rule = smallest_area_nm2(lowest, highest)
    if box.width() * box.height() < area:
        raise ValueError(
            f"{name} area {box.width() * box.height() / 1e6:g} um2 is below {area_rule} "
            f"({area / 1e6:g} um2)"
        )

    for metal in metals:
        draw.box(metal.layer, box.left, box.bottom, box.right, box.top)
    cuts = {}
    for via in vias:
        area_box = box.enlarged(-via.enclosure_nm(), -via.enclosure_nm())
        count = draw.cuts(via.layer, area_box, via.size_nm(), via.space_nm())
        columns, rows = via.count(box.width()), via.count(box.height())
        if count != columns * rows:
            raise RuntimeError(f"{name}: {count} {via.layer} cuts drawn, {columns * rows} planned")
        cuts[via.layer] = (columns, rows)
    return cuts


def via_stack(width_um: float = 1.0, height_um: float = 1.0, name: str = "via_stack") -> Cell:
    """Metal 1 to metal 4 over a width_um x height_um box, each via layer filled with cuts.

    The box's lower left corner is the origin. One net, labelled NET on met1 and met4.
    """
    tech.cell_name(name)
    width = tech.size_nm(width_um, f"{name} width")
    height = tech.size_nm(height_um, f"{name} height")

    layout, cell, draw = new_cell(name)
    box = db.Box(0, 0, width, height)
    cuts = draw_stack(draw, box, name=name)
    centre = box.center()
    draw.label("met1", NET, centre.x, centre.y)
    draw.label("met4", NET, centre.x, centre.y)

    netlist = Netlist(name, [NET])
    facts = {"size_nm": (width, height), "cuts": cuts, "rings": []}
    return Cell(layout, cell, netlist, facts)
