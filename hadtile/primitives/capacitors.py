"""MiM capacitor grids"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hadtile import devices, tech
from hadtile.layout import Cell, Drawing, Netlist, new_cell

VSS = "VSS"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Bottom-plate tracks on met2 under each row
TRACK_WIDTH = 280
TRACK_PITCH = 420

# Buses beside the grid
TOP_BUS_WIDTH = 600
BOTTOM_BUS_WIDTH = 320
BOTTOM_BUS_PITCH = 480
LINE_WIDTH = 300


@dataclass(frozen=True)
class Unit:
    """One grid site: its top-plate and bottom-plate nets."""

    top: str
    bottom: str

    @property
    def dummy(self) -> bool:
        return self.top == VSS and self.bottom == VSS


DUMMY = Unit(VSS, VSS)


@dataclass(frozen=True)
class Geometry:
    """Shapes of the generated device, relative to its capm centre, in nm."""

    capm: db.Box
    met3: db.Box
    top_pad: db.Box
    end_pad: db.Box
    origin: db.Vector

    @classmethod
    def of(cell: type, layout: db.Layout, device: db.Cell) -> "Geometry":
        def region(name: str) -> db.Region:
            number, datatype = tech.LAYERS[name]
            return db.Region(device.begin_shapes_rec(layout.layer(number, datatype))).merged()

        capm = region("capm").bbox()
        shift = db.Vector(-capm.center().x, -capm.center().y)
        pads = [polygon.bbox() for polygon in region("met4").each()]
        top = [box for box in pads if box.overlaps(capm)]
        end = [box for box in pads if not box.overlaps(capm)]
        if len(top) != 1 or len(end) != 1:
            raise RuntimeError(f"unexpected met4 in {device.name}: {pads}")
        return cell(
            capm.moved(shift), region("met3").bbox().moved(shift),
            top[0].moved(shift), end[0].moved(shift), shift,
        )

    def pitch(self) -> tuple[int, int]:
        """Site pitch: unrelated met3 keeps capm.11 from every capm."""
        space = tech.nm(tech.rule("capm.11.magic"))
        return (
            tech.snap_up(self.met3.right - self.capm.left + space),
            tech.snap_up(self.met3.top - self.capm.bottom + space),
        )


def _check_assignment(name: str, sites: list[list[Unit | None]]) -> None:
    if not sites or not sites[0]:
        raise ValueError(f"{name}: the grid is empty")
    width = len(sites[0])
    if any(len(row) != width for row in sites):
        raise ValueError(f"{name}: rows of unequal length")
    tops = {unit.top for row in sites for unit in row if unit and not unit.dummy}
    if not tops:
        raise ValueError(f"{name}: no active unit")
    if len(tops) > 2:
        raise ValueError(f"{name}: {len(tops)} top-plate nets; a grid routes at most two")
    for row in sites:
        for unit in row:
            if unit and not unit.dummy and unit.top == VSS:
                raise ValueError(f"{name}: an active unit has its top plate on {VSS}")


def cap_grid(
    name: str,
    sites: list[list[Unit | None]],
    bottom_order: list[str],
    top_order: list[str],
    width_um: float = 2.0,
    length_um: float = 2.0,
) -> Cell:
    """Place MiM units on a grid inside a ring of VSS dummies and wire them.

    sites[row][column] is a Unit or None (an inner dummy); row 0 is the bottom.
    """
    _check_assignment(name, sites)
    device_spec = devices.mim(width_um, length_um)
    layout, cell, draw = new_cell(name)
    device = devices.load(layout, device_spec)
    shape = Geometry.of(layout, device)
    pitch_x, pitch_y = shape.pitch()

    rows = len(sites)
    columns = len(sites[0])
    grid = [[DUMMY] * (columns + 2) for _ in range(rows + 2)]
    for row in range(rows):
        for column in range(columns):
            grid[row + 1][column + 1] = sites[row][column] or DUMMY

    tops = [net for net in top_order if any(u.top == net for r in grid for u in r)]
    bottoms = [net for net in bottom_order if any(u.bottom == net for r in grid for u in r)]
    used = {u.bottom for r in grid for u in r} - set(tops) - {VSS}
    missing = used - set(bottoms)
    if missing:
        raise ValueError(f"{name}: bottom nets {sorted(missing)} are not in the port order")

    def centre(row: int, column: int) -> db.Point:
        return db.Point(column * pitch_x, row * pitch_y)

    # place units
    placed = []
    for row, line in enumerate(grid):
        for column, unit in enumerate(line):
            point = centre(row, column)
            draw.place(device, point.x + shape.origin.x, point.y + shape.origin.y)
            placed.append((row, column, unit, point))

    # dummy ring met3, closed
    last_row, last_column = rows + 1, columns + 1
    for row in range(last_row + 1):
        for column in range(last_column + 1):
            ring = row in (0, last_row) or column in (0, last_column)
            if not ring:
                continue
            point = centre(row, column)
            if column in (0, last_column) and row < last_row:
                draw.box("met3", point.x + shape.met3.left, point.y + shape.met3.top,
                         point.x + shape.met3.right, point.y + pitch_y + shape.met3.bottom)
            if row in (0, last_row) and column < last_column:
                draw.box("met3", point.x + shape.met3.right, point.y + shape.met3.bottom,
                         point.x + pitch_x + shape.met3.left, point.y + shape.met3.top)

    # dummy plates tied together
    for row, column, unit, point in placed:
        if unit.dummy:
            draw.box("met4", point.x + shape.top_pad.left, point.y + shape.top_pad.bottom,
                     point.x + shape.end_pad.left, point.y + shape.top_pad.top)

    # top-plate lines in the row gaps
    line_nets = {}
    for gap in range(last_row):
        line_nets[gap] = tops[(gap) % len(tops)]
    line_y = {gap: gap * pitch_y + pitch_y // 2 for gap in line_nets}
    left_bus_x = centre(0, 0).x + min(shape.top_pad.left, shape.met3.left) - 600 - TOP_BUS_WIDTH
    right_bus_x = centre(0, last_column).x + max(shape.end_pad.right, shape.met3.right) + 600
    half = LINE_WIDTH // 2
    for gap, net in line_nets.items():
        y = line_y[gap]
        if net == tops[0]:
            x0, x1 = left_bus_x, centre(0, last_column).x
        else:
            x0, x1 = centre(0, 0).x, right_bus_x + TOP_BUS_WIDTH
        draw.box("met4", x0, y - half, x1, y + half)

    def reach(row: int, net: str, pad: db.Box, point: db.Point) -> None:
        below, above = row - 1, row
        gap = above if line_nets.get(above) == net else below if line_nets.get(below) == net else None
        if gap is None:
            raise ValueError(f"{name}: no {net} line next to row {row}")
        y = line_y[gap]
        if gap == above:
            draw.box("met4", point.x + pad.left, point.y + pad.top, point.x + pad.right, y + half)
        else:
            draw.box("met4", point.x + pad.left, y - half, point.x + pad.right, point.y + pad.bottom)

    for row, column, unit, point in placed:
        if unit.dummy:
            continue
        reach(row, unit.top, shape.top_pad, point)
        if unit.bottom in tops:
            reach(row, unit.bottom, shape.end_pad, point)

    # top-plate buses
    bus_bottom = line_y[0] - half
    bus_top = line_y[last_row - 1] + half
    draw.box("met4", left_bus_x, bus_bottom, left_bus_x + TOP_BUS_WIDTH, bus_top)
    draw.label("met4", tops[0], left_bus_x + TOP_BUS_WIDTH // 2, (bus_bottom + bus_top) // 2)
    if len(tops) == 2:
        draw.box("met4", right_bus_x, bus_bottom, right_bus_x + TOP_BUS_WIDTH, bus_top)
        draw.label("met4", tops[1], right_bus_x + TOP_BUS_WIDTH // 2, (bus_bottom + bus_top) // 2)

    # bottom-plate tracks on met2, one per net and row
    via2 = tech.nm(tech.rule("via2.1a"))
    # Magic grows a via2 cut by its metal border before it measures capm.8
    via2_left = tech.snap_up(shape.capm.right + tech.nm(tech.rule("capm.8.magic")) + 230)
    first_bus_x = right_bus_x + (TOP_BUS_WIDTH + 600 if len(tops) == 2 else 0)
    bus_x = {net: first_bus_x + index * BOTTOM_BUS_PITCH for index, net in enumerate(bottoms)}
    ring_x = centre(0, last_column).x
    reach_limit = shape.met3.top - tech.nm(tech.rule("m3.4")) - via2 // 2
    track_top: dict[str, int] = {}
    tracks = 0
    for row in range(1, last_row):
        inner = grid[row][1:last_column]
        nets = [net for net in bottoms if any(u.bottom == net for u in inner)]
        if any(u.dummy for u in inner):
            nets.append(VSS)
        offsets = [(index - (len(nets) - 1) / 2) * TRACK_PITCH for index in range(len(nets))]
        if offsets and max(abs(o) for o in offsets) > reach_limit:
            raise ValueError(f"{name}: row {row} needs {len(nets)} bottom-plate tracks; at most "
                             f"{2 * (reach_limit // TRACK_PITCH) + 1} fit under a unit")
        for net, offset in zip(nets, offsets):
            y = centre(row, 0).y + int(round(offset))
            columns_here = [c for c in range(1, last_column)
                            if grid[row][c].bottom == net and (net != VSS or grid[row][c].dummy)]
            start = centre(row, min(columns_here)).x + via2_left - 100
            if net == VSS:
                end = ring_x + via2_left + via2 + 100
            else:
                end = bus_x[net] + BOTTOM_BUS_WIDTH
            draw.box("met2", start, y - TRACK_WIDTH // 2, end, y + TRACK_WIDTH // 2)
            tracks += 1
            vias = columns_here + ([last_column] if net == VSS else [])
            for column in vias:
                x = centre(row, column).x + via2_left
                draw.box("via2", x, y - via2 // 2, x + via2, y + via2 // 2)
            if net != VSS:
                via = tech.nm(tech.rule("via.1a"))
                x = bus_x[net] + (BOTTOM_BUS_WIDTH - via) // 2
                draw.box("via", x, y - via // 2, x + via, y + via // 2)
                track_top[net] = max(track_top.get(net, y), y)

    # bottom-plate buses on met1, ending at the lower edge
    cell_bottom = centre(0, 0).y + shape.met3.bottom
    for net in bottoms:
        x = bus_x[net]
        draw.box("met1", x, cell_bottom, x + BOTTOM_BUS_WIDTH, track_top[net] + TRACK_WIDTH // 2)
        draw.label("met1", net, x + BOTTOM_BUS_WIDTH // 2, cell_bottom + 200)

    # ground label on the ring
    corner = centre(0, 0)
    draw.label("met3", VSS, corner.x + (shape.capm.right + shape.met3.right) // 2, corner.y)

    # netlist
    netlist = Netlist(name, tops + bottoms + [VSS])
    for row, column, unit, point in placed:
        tag = "D" if unit.dummy else "C"
        netlist.device(f"{tag}{row}_{column}", [unit.top, unit.bottom], MIM_MODEL,
                       w=f"{width_um:g}", l=f"{length_um:g}")

    units = [
        {"row": row, "column": column, "top": unit.top, "bottom": unit.bottom,
         "dummy": unit.dummy, "x_nm": point.x, "y_nm": point.y}
        for row, column, unit, point in placed
    ]
    facts = {
        "pitch_nm": (pitch_x, pitch_y),
        "grid": (last_row + 1, last_column + 1),
        "units": units,
        "tracks": tracks,
        "device": device_spec.name,
    }
    return Cell(layout, cell, netlist, facts)


def unit_cap() -> Cell:
    """One unit inside a full ring of dummy units."""
    return cap_grid("unit_cap", [[Unit("TOP", "BOT")]], ["BOT"], ["TOP"])


# Bridge array of one DAC side, by offset from the grid centre (row, column).
# Even bits are split into an H half (VREF while tracking) and an L half (VSS).
MSB_NODE = "TOP"
BRIDGE_NODE = "BRIDGE"
BRIDGE_BITS = ["B64H", "B64L", "B32H", "B32L", "B16H", "B16L", "B8",
               "B4H", "B4L", "B2H", "B2L", "B1"]
LSB_NETS = {"B4H", "B4L", "B2H", "B2L", "B1"}
BRIDGE_PLAN = {
    (0, 0): "B8",
    (-1, -1): "B64H", (1, 1): "B64H", (-1, 1): "B64H", (1, -1): "B64H",
    (-1, 0): "B64L", (1, 0): "B64L", (0, -1): "B64L", (0, 1): "B64L",
    (-2, -2): "B32H", (2, 2): "B32H", (-2, 2): "B32L", (2, -2): "B32L",
    (-2, 0): "B16H", (2, 0): "B16L",
    (-2, -1): "B4H", (2, 1): "B4H", (-2, 1): "B4L", (2, -1): "B4L",
    (0, -2): "B2H", (0, 2): "B2L",
    (1, 2): "B1",
    (-1, -2): "bridge",
    (1, -2): None, (-1, 2): None,
}


def bridge_sites() -> list[list[Unit | None]]:
    sites: list[list[Unit | None]] = [[None] * 5 for _ in range(5)]
    for (row, column), net in BRIDGE_PLAN.items():
        if net is None:
            unit = None
        elif net == "bridge":
            # bottom plate on the MSB node: its parasitics only scale the whole array
            unit = Unit(BRIDGE_NODE, MSB_NODE)
        elif net in LSB_NETS:
            unit = Unit(BRIDGE_NODE, net)
        else:
            unit = Unit(MSB_NODE, net)
        sites[row + 2][column + 2] = unit
    return sites


def cap_array_bridge7() -> Cell:
    """One side of the DAC: MSB units 8, 4, 2, 1 and LSB units 4, 2, 1 with a unit bridge."""
    return cap_grid("cap_array_bridge7", bridge_sites(), BRIDGE_BITS, [MSB_NODE, BRIDGE_NODE])
