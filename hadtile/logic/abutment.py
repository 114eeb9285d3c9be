"""Abutment test of the logic cells"""

from __future__ import annotations

import klayout.db as db

from hadtile import tech
from hadtile.blocks.dac import strip_labels
from hadtile.layout import Cell, Netlist, new_cell
from hadtile.logic import cells, row
from hadtile.primitives.via_stack import draw_stack

SUPPLIES = ("VDD", "VREF", "VSS")
JUNCTIONS_PER_ROW = 28
GAP = 1000  # between rows: the VDD strap and m1.2 to the next row's VSS rail
STRAP = (140, 620)  # VDD strap above each row, from the row's top edge
VREF_LINE = (-440, -40)  # met2 over each row's top rail, from the row's top edge
STACK = 600  # side of a met1 (or met2) to met3 stack


def sides() -> list[tuple[str, str]]:
    """Every edge of every cell: (cell, "left" or "right") of the cell as drawn."""
    return [(name, side) for name in cells.CELLS for side in ("left", "right")]


def other(side: tuple[str, str]) -> tuple[str, str]:
    return side[0], "right" if side[1] == "left" else "left"


def sequence() -> list[tuple[str, bool]]:
    """Cells and flips in a row order whose neighbours meet every ordered pair of edges exactly once.

    A junction pairs the edge that one instance turns to the right with the
    edge that the next turns to the left. From an instance whose right-hand
    edge is x, placing a cell with edge y on its left leaves other(y) on the
    right, so the junctions are the edges x -> other(y) of a graph in which
    every node has 14 edges in and out; Hierholzer's walk covers them all.
    """
    nodes = sides()
    unused = {node: [other(edge) for edge in reversed(nodes)] for node in nodes}
    start = ("inverter_x1", "right")
    stack, walk = [start], []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    # An instance that turns its drawn left edge to the right is flipped.
    return [(name, side == "left") for name, side in walk]


def junctions(order: list[tuple[str, bool]]) -> list[tuple[tuple[str, str], tuple[str, str]]]:
    """The pairs of edges that meet, left instance's first."""
    found = []
    for (first, first_flipped), (second, second_flipped) in zip(order, order[1:]):
        found.append(((first, "left" if first_flipped else "right"), (second, "right" if second_flipped else "left")))
    return found


def logic_abutment(name: str = "logic_abutment") -> Cell:
    """Rows of logic cells in which every edge of every cell meets every edge of every cell once."""
    tech.cell_name(name)
    layout, top, draw = new_cell(name)
    built = {cell: make() for cell, make in cells.CELLS.items()}
    children = {}
    for cell, made in built.items():
        child = layout.create_cell(cell)
        child.copy_tree(made.cell)
        strip_labels(layout, child)
        children[cell] = child

    order = sequence()
    rows = [order[start:start + JUNCTIONS_PER_ROW + 1] for start in range(0, len(order) - 1, JUNCTIONS_PER_ROW)]
    pitch = row.HEIGHT + GAP
    netlist_lines = []
    ports: list[str] = []
    instances = []
    ends = []
    index = 0
    for number, members in enumerate(rows):
        y = number * pitch
        x = 0
        for cell, flipped in members:
            width, _ = built[cell].facts["size_nm"]
            trans = db.Trans(db.Trans.M90, x + width, y) if flipped else db.Trans(x, y)
            top.insert(db.CellInstArray(children[cell].cell_index(), trans))
            instances.append((index, cell, trans, x, width, y))
            index += 1
            x += width
        ends.append((y, x))

    # label the pins and list the devices
    for index, cell, trans, x, width, y in instances:
        prefix = f"I{index}_"
        for pin, (layer, box) in built[cell].facts["pins"].items():
            if pin in SUPPLIES:
                continue
            placed = box.transformed(trans)
            draw.label(layer, prefix + pin, placed.center().x, placed.center().y)
            ports.append(prefix + pin)
        for device, size in cells.SIZES[cell].items():
            nets = [net if net in SUPPLIES else prefix + net for net in cells.NETS[cell][device]]
            body = "VSS" if size.model == "nfet" else ("VREF" if cell == "plate_driver" else "VDD")
            spec = row.bare(size.model, tech.nm(size.width_um), tech.nm(size.length_um))
            netlist_lines.append((prefix + device, nets + [body], spec.model, size))

    _supplies(draw, instances, built, ends, pitch)
    netlist = Netlist(name, ports + list(SUPPLIES))
    for device, nodes, model, size in netlist_lines:
        netlist.device(device, nodes, model, w=f"{size.width_um:g}", l=f"{size.length_um:g}")
    box = top.bbox()
    facts = {
        "size_nm": (box.width(), box.height()),
        "order": order,
        "rows": rows,
        "instances": [(cell, trans) for _, cell, trans, *_ in instances],
        "rings": [],
    }
    return Cell(layout, top, netlist, facts)


# join the supplies
def _supplies(draw, instances, built, ends, pitch: int) -> None:
    """A met1 strap above each row joins its VDD rails, a met2 line over the top rail its VREF rails,
    and met3 columns left and right of the rows join every row's VSS, VDD and VREF."""
    height = row.HEIGHT
    left_vss, left_vdd = -1200, -2400
    right_vref = max(end for _, end in ends) + 1200
    for y, end in ends:
        draw.box("met1", left_vdd - STACK // 2, y + height + STRAP[0], end, y + height + STRAP[1])
        draw.box("met1", left_vss - STACK // 2, y, 0, y + row.RAIL)
        draw.box("met2", 0, y + height + VREF_LINE[0], right_vref + STACK // 2, y + height + VREF_LINE[1])
        for x, net, lowest in ((left_vss, "VSS", "met1"), (left_vdd, "VDD", "met1"), (right_vref, "VREF", "met2")):
            centre = y + row.RAIL // 2 if net == "VSS" else (
                y + height + (STRAP[0] + STRAP[1]) // 2 if net == "VDD" else y + height + sum(VREF_LINE) // 2)
            stack = db.Box(x - STACK // 2, centre - STACK // 2, x + STACK // 2, centre + STACK // 2)
            draw_stack(draw, stack, lowest, "met3", name=f"{net} stack")
    for _, cell, trans, x, width, y in instances:
        if cell == "plate_driver":
            _, rail = built[cell].facts["pins"]["VREF"]
            rail = rail.transformed(trans)
            for cut_x in (rail.center().x - 400, rail.center().x + 400):
                draw.box("via", cut_x - 75, y + height + sum(VREF_LINE) // 2 - 75,
                         cut_x + 75, y + height + sum(VREF_LINE) // 2 + 75)
        else:
            draw.box("met1", x, y + height, x + width, y + height + STRAP[0])
    bottom, top_y = 0, ends[-1][0] + height + STRAP[1]
    for x, net in ((left_vss, "VSS"), (left_vdd, "VDD"), (right_vref, "VREF")):
        draw.box("met3", x - STACK // 2, bottom - STACK, x + STACK // 2, top_y + STACK)
        draw.label("met3", net, x, (bottom + top_y) // 2)
