"""A met1-to-met4 via stack"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hadtile import tech
from hadtile.layout import Cell, Cut, Netlist, new_cell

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
)

VIAS = (
    Cut("via", "via.1a", "via.2", ("via.4a", "via.5a", "m2.4", "m2.5")),
    Cut("via2", "via2.1a", "via2.2", ("via2.4", "via2.5", "m3.4")),
    Cut("via3", "via3.1", "via3.2", ("via3.4", "via3.5", "m4.3")),
)


def _largest(limits: list[tuple[int, str]]) -> tuple[int, str]:
    value = max(limit for limit, _ in limits)
    return value, " and ".join(dict.fromkeys(rules for limit, rules in limits if limit == value))


def smallest_side_nm() -> tuple[int, str]:
    """The smallest side of the stack and the rules that set it."""
    limits = [(tech.nm(tech.rule(m.width)), m.width) for m in METALS]
    limits += [
        (v.smallest_nm(), f"{v.size} + 2 x {max(v.enclosures, key=tech.rule)}") for v in VIAS
    ]
    return _largest(limits)


def smallest_area_nm2() -> tuple[int, str]:
    """The smallest area of the stack and the rules that set it."""
    return _largest([(int(round(tech.rule(m.area) * 1e6)), m.area) for m in METALS])


def via_stack(width_um: float = 1.0, height_um: float = 1.0, name: str = "via_stack") -> Cell:
    """Metal 1 to metal 4 over a width_um x height_um box, each via layer filled with cuts.

    The box's lower left corner is the origin. One net, labelled NET on met1 and met4.
    """
    tech.cell_name(name)
    width = tech.size_nm(width_um, f"{name} width")
    height = tech.size_nm(height_um, f"{name} height")
    side, side_rules = smallest_side_nm()
    for value, what in ((width, "width"), (height, "height")):
        if value < side:
            raise ValueError(
                f"{name} {what} {value / 1000:g} um is below {side / 1000:g} um, "
                f"the smallest side that holds one cut of every via ({side_rules})"
            )
    area, area_rule = smallest_area_nm2()
    if width * height < area:
        raise ValueError(
            f"{name} area {width * height / 1e6:g} um2 is below {area_rule} "
            f"({area / 1e6:g} um2)"
        )

    layout, cell, draw = new_cell(name)
    box = db.Box(0, 0, width, height)
    for metal in METALS:
        draw.box(metal.layer, box.left, box.bottom, box.right, box.top)
    cuts = {}
    for via in VIAS:
        area_box = box.enlarged(-via.enclosure_nm(), -via.enclosure_nm())
        count = draw.cuts(via.layer, area_box, via.size_nm(), via.space_nm())
        columns, rows = via.count(width), via.count(height)
        if count != columns * rows:
            raise RuntimeError(f"{name}: {count} {via.layer} cuts drawn, {columns * rows} planned")
        cuts[via.layer] = (columns, rows)
    centre = box.center()
    draw.label("met1", NET, centre.x, centre.y)
    draw.label("met4", NET, centre.x, centre.y)

    netlist = Netlist(name, [NET])
    facts = {"size_nm": (width, height), "cuts": cuts}
    return Cell(layout, cell, netlist, facts)
