"""Differential bridge DAC"""

from __future__ import annotations

import klayout.db as db

from hadtile import devices, tech
from hadtile.layout import Cell, Drawing, Netlist, new_cell
from hadtile.primitives import cap_grid, capacitors, rings, switches

SIDES = ("P", "N")
SHARED = ["VCM", "RESET", "VSS"]

# Space between the two sides' MSB buses, left for the comparator
CENTRE_GAP = 4000


def side_names(side: str) -> dict[str, str]:
    """Net names of one side, suffixed with its letter."""
    nets = [capacitors.MSB_NODE, capacitors.BRIDGE_NODE] + capacitors.BRIDGE_BITS
    return {net: net + side for net in nets}


def ports() -> list[str]:
    names = []
    for side in SIDES:
        names += list(side_names(side).values())
    return names + SHARED


def strip_labels(layout: db.Layout, cell: db.Cell) -> None:
    """Delete every text in a cell and below it, so that only the top cell names nets."""
    for index in [cell.cell_index()] + list(cell.called_cells()):
        child = layout.cell(index)
        for layer in layout.layer_indexes():
            texts = [shape for shape in child.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                child.shapes(layer).erase(shape)


def draw_side(layout: db.Layout, trim_nm: int) -> tuple[db.Cell, cap_grid.Grid, Cell, db.Trans]:
    """One side, unlabelled: the bridge array and, under its bridge drop, the reset switch."""
    cell = layout.create_cell("dac_side")
    draw = Drawing(layout, cell)
    grid = cap_grid.draw_grid("dac_side", draw, capacitors.bridge_sites(), capacitors.BRIDGE_BITS,
                              [capacitors.MSB_NODE, capacitors.BRIDGE_NODE], trim_nm=trim_nm)

    # place the switch below the trim, its BRIDGE pad under the drop
    switch = switches.reset_switch()
    switch_cell = layout.create_cell(switch.name)
    switch_cell.copy_tree(switch.cell)
    strip_labels(layout, switch_cell)
    _, pad = switch.facts["pins"]["BRIDGE"]
    top = grid.drop.bottom - tech.nm(tech.rule("m5.2"))
    offset = db.Trans(grid.drop.center().x - pad.center().x, top - pad.top)
    cell.insert(db.CellInstArray(switch_cell.cell_index(), offset))

    # extend the drop onto the switch's pad
    _, pad = switch.facts["pins"]["BRIDGE"]
    pad = pad.transformed(offset)
    draw.box("met5", grid.drop.left, pad.top - tech.nm(tech.rule("m5.1")), grid.drop.right,
             grid.drop.bottom)

    # tie the switch's ring to the dummy ring's corner on met3
    _, vss = switch.facts["pins"]["VSS"]
    vss = vss.transformed(offset)
    ring = grid.outline()
    width = tech.nm(tech.rule("m3.1"))
    if vss.left >= ring.left or vss.bottom >= ring.bottom:
        raise ValueError("the switch's VSS pad must lie below and left of the dummy ring")
    draw.box("met3", vss.left, vss.bottom, vss.right, ring.bottom)
    draw.box("met3", vss.left, ring.bottom - width, ring.left + width, ring.bottom)
    return cell, grid, switch, offset


def mirror(cell: db.Cell, side: db.Cell) -> dict[str, db.Trans]:
    """Place the P side left of x = 0 and the N side as its mirror image."""
    shift = -(side.bbox().right + CENTRE_GAP // 2)
    transforms = {
        "P": db.Trans(db.Trans.R0, shift, 0),
        "N": db.Trans(db.Trans.M90, -shift, 0),
    }
    for trans in transforms.values():
        cell.insert(db.CellInstArray(side.cell_index(), trans))
    return transforms


def join_switches(draw: Drawing, switch: Cell, offset: db.Trans, transforms: dict[str, db.Trans]) -> None:
    """Run VCM and RESET on met2 from one side's switch to the other's."""
    for net in ("VCM", "RESET"):
        _, stripe = switch.facts["pins"][net]
        left = stripe.transformed(offset).transformed(transforms["P"])
        right = stripe.transformed(offset).transformed(transforms["N"])
        line = draw.box("met2", left.left, left.bottom, right.right, left.top)
        draw.label("met2", net, line.center().x, line.center().y)


def declare(grid: cap_grid.Grid, switch: Cell, offset: db.Trans, transforms: dict[str, db.Trans]) -> list[dict]:
    """The dummy ring and the switch's p-tap ring of each side."""
    entries = []
    for letter, trans in transforms.items():
        suffix = "_" + letter.lower()
        entries += rings.moved(cap_grid.declare(grid), trans, suffix=suffix)
        entries += rings.moved(switch.facts["rings"], trans * offset, prefix="switch_", suffix=suffix)
    return entries


def netlist(name: str, grid: cap_grid.Grid) -> Netlist:
    result = Netlist(name, ports())
    device = devices.nfet(switches.WIDTH_UM, switches.LENGTH_UM)
    for letter in SIDES:
        names = side_names(letter)
        cap_grid.netlist_lines(grid, result, names, prefix=letter)
        result.device(f"M{letter}", [names[capacitors.BRIDGE_NODE], "RESET", "VCM", "VSS"],
                      device.model, w=device.parameters["w"], l=device.parameters["l"])
    return result


def dac(trim_nm: int | None = None, name: str = "dac") -> Cell:
    """P and N bridge arrays mirrored about the vertical axis, each with its bridge reset switch."""
    if trim_nm is None:
        trim_nm = capacitors.BRIDGE_TRIM_NM
    layout, cell, draw = new_cell(name)
    side, grid, switch, offset = draw_side(layout, trim_nm)
    transforms = mirror(cell, side)
    join_switches(draw, switch, offset, transforms)
    for letter, trans in transforms.items():
        cap_grid.label(grid, side_names(letter), draw, trans)
    facts = {"grid": cap_grid.facts(grid, "dac_side"), "trim_nm": trim_nm, "transforms": transforms,
             "rings": declare(grid, switch, offset, transforms)}
    return Cell(layout, cell, netlist(name, grid), facts)


def unit_study(name: str = "dac_units") -> Cell:
    """One side as drawn in the dac, each unit's bottom plate its own net (U<row>_<column>_<bit>).

    Every row holds distinct bits, so the tracks under each row are those of
    the dac and only the buses beside the grid differ. Its extraction gives
    each unit's capacitance to its top node.
    """
    sites = []
    order = []
    for row, line in enumerate(capacitors.bridge_sites()):
        study_row = []
        for column, unit in enumerate(line):
            if unit and unit.bottom in capacitors.BRIDGE_BITS:
                net = f"U{row + 1}_{column + 1}_{unit.bottom}"
                order.append(net)
                unit = cap_grid.Unit(unit.top, net)
            study_row.append(unit)
        sites.append(study_row)
    return cap_grid.cap_grid(name, sites, order, [capacitors.MSB_NODE, capacitors.BRIDGE_NODE],
                             trim_nm=capacitors.BRIDGE_TRIM_NM)


def pair_study(beside: bool) -> Cell:
    """Unit A with another unit of its top node to its right (beside) or a dummy there."""
    name = "unit_beside" if beside else "unit_alone"
    right = cap_grid.Unit(capacitors.MSB_NODE, "B") if beside else None
    bottoms = ["A", "B"] if beside else ["A"]
    return cap_grid.cap_grid(name, [[cap_grid.Unit(capacitors.MSB_NODE, "A"), right]], bottoms,
                             [capacitors.MSB_NODE])
