"""MiM capacitor grids"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hadtile import devices, tech
from hadtile.devices import MIM_MODEL
from hadtile.layout import Cell, Drawing, Netlist, new_cell

VSS = "VSS"

# Bottom-plate tracks on met2 under each row
TRACK_WIDTH = 280
TRACK_PITCH = 420

# Buses beside the grid
BOTTOM_BUS_WIDTH = 320
BOTTOM_BUS_PITCH = 480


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
    def of(cls, layout: db.Layout, device: db.Cell) -> "Geometry":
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
        return cls(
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


def _check_assignment(name: str, sites: list[list[Unit | None]], tops: list[str]) -> None:
    if not sites or not sites[0]:
        raise ValueError(f"{name}: the grid is empty")
    width = len(sites[0])
    if any(len(row) != width for row in sites):
        raise ValueError(f"{name}: rows of unequal length")
    active = [unit for row in sites for unit in row if unit and not unit.dummy]
    if not active:
        raise ValueError(f"{name}: no active unit")
    if len(tops) not in (1, 2):
        raise ValueError(f"{name}: {len(tops)} top-plate nets; a grid routes one or two")
    for unit in active:
        if unit.top not in tops:
            raise ValueError(f"{name}: top-plate net {unit.top} is not one of {tops}")
    # each column serves one top-plate net, the second net's columns on the left
    column_nets = []
    for column in range(width):
        nets = {row[column].top for row in sites if row[column] and not row[column].dummy}
        if len(nets) > 1:
            raise ValueError(f"{name}: column {column} mixes top-plate nets {sorted(nets)}")
        column_nets.append(nets.pop() if nets else None)
    order = [tops.index(net) for net in column_nets if net is not None]
    if order != sorted(order, reverse=True):
        raise ValueError(f"{name}: columns of {tops[-1]} must all lie left of those of {tops[0]}")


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
    The first top-plate net and its bottom plates leave on the right, the
    second (a bridge node) and its bottom plates on the left.
    """
    _check_assignment(name, sites, top_order)
    device_spec = devices.mim(width_um, length_um)
    layout, cell, draw = new_cell(name)
    device = devices.load(layout, device_spec)
    shape = Geometry.of(layout, device)
    pitch_x, pitch_y = shape.pitch()
    tops = list(top_order)
    right_net = tops[0]
    left_net = tops[1] if len(tops) == 2 else None

    rows = len(sites)
    columns = len(sites[0])
    last_row, last_column = rows + 1, columns + 1
    grid = [[DUMMY] * (columns + 2) for _ in range(rows + 2)]
    for row in range(rows):
        for column in range(columns):
            grid[row + 1][column + 1] = sites[row][column] or DUMMY

    def column_net(column: int) -> str | None:
        nets = {grid[row][column].top for row in range(1, last_row) if not grid[row][column].dummy}
        return nets.pop() if nets else None

    def flank(column: int) -> str:
        return "left" if left_net and column_net(column) == left_net else "right"

    side = {}
    for row in grid:
        for unit in row:
            if not unit.dummy and unit.bottom not in tops:
                side[unit.bottom] = "left" if unit.top == left_net else "right"
    missing = set(side) - set(bottom_order)
    if missing:
        raise ValueError(f"{name}: bottom nets {sorted(missing)} are not in the port order")
    bottoms = [net for net in bottom_order if net in side]

    def centre(row: int, column: int) -> db.Point:
        return db.Point(column * pitch_x, row * pitch_y)

    # place units
    placed = []
    for row, line in enumerate(grid):
        for column, unit in enumerate(line):
            point = centre(row, column)
            draw.place(device, point.x + shape.origin.x, point.y + shape.origin.y)
            placed.append((row, column, unit, point))

    # dummy ring met3, closed, and dummy-only columns joined to it
    shield_columns = {0, last_column} | {c for c in range(1, last_column) if column_net(c) is None}
    for row in range(last_row + 1):
        for column in range(last_column + 1):
            point = centre(row, column)
            if column in shield_columns and row < last_row:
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

    # bottom-plate bus positions, first net's on the right
    ring_left = centre(0, 0).x + shape.met3.left
    ring_right = centre(0, last_column).x + shape.met3.right
    right_bottoms = [net for net in bottoms if side[net] == "right"]
    left_bottoms = [net for net in bottoms if side[net] == "left"]
    bus_x = {}
    for index, net in enumerate(right_bottoms):
        bus_x[net] = ring_right + 600 + index * BOTTOM_BUS_PITCH
    for index, net in enumerate(reversed(left_bottoms)):
        bus_x[net] = ring_left - 600 - BOTTOM_BUS_WIDTH - index * BOTTOM_BUS_PITCH

    # Each top plate rises through a via4 in the row gap above it to one met5
    # line a column. Magic's extraction counts metal over a capm as coupling
    # to the bottom plate, so nothing lands on the capm itself; met4 lines in
    # the row gaps had added 0.3 fF a unit and crossed between the two nodes.
    via4 = tech.nm(tech.rule("via4.1"))
    via4_enclosure = tech.nm(tech.rule("via4.4"))
    line = tech.nm(tech.rule("m5.1")) // 2
    landing = via4 // 2 + via4_enclosure

    def via4_landing(x: int, y: int) -> None:
        draw.box("met4", x - landing, y - landing, x + landing, y + landing)
        draw.box("via4", x - via4 // 2, y - via4 // 2, x + via4 // 2, y + via4 // 2)

    for row, column, unit, point in placed:
        if unit.dummy:
            continue
        gap_y = point.y + pitch_y // 2
        draw.box("met4", point.x + shape.top_pad.left, point.y + shape.top_pad.top,
                 point.x + shape.top_pad.right, gap_y)
        via4_landing(point.x, gap_y)

    # A landing also sits below each column's lowest unit, so that every unit
    # has one above and one below, as in the middle of a column.
    for column in range(1, last_column):
        if column_net(column) is None or grid[1][column].dummy:
            continue
        point = centre(1, column)
        via4_landing(point.x, point.y - pitch_y // 2)

    top_bus = (centre(last_row, 0).y - line, centre(last_row, 0).y + line)
    bottom_bus = (centre(0, 0).y - line, centre(0, 0).y + line)
    bus_span = {net: [] for net in tops}
    for column in range(1, last_column):
        net = column_net(column)
        if net is None:
            continue
        x = centre(0, column).x
        draw.box("met5", x - line, bottom_bus[0], x + line, top_bus[1])
        bus_span[net] += [x - line, x + line]

    # bridge unit: its bottom plate rises beside it to the first net's bus
    m5_space = tech.nm(tech.rule("m5.2"))
    m5_enclosure = tech.nm(tech.rule("m5.3"))
    for row, column, unit, point in placed:
        if unit.dummy or unit.bottom not in tops:
            continue
        riser = point.x + line + m5_space
        via_x = riser + m5_enclosure
        draw.box("met4", point.x + shape.end_pad.left, point.y - via4 // 2 - via4_enclosure,
                 via_x + via4 + via4_enclosure, point.y + via4 // 2 + via4_enclosure)
        draw.box("via4", via_x, point.y - via4 // 2, via_x + via4, point.y + via4 // 2)
        # the riser joins the next column line of its net on the right
        beyond = [c for c in range(column + 1, last_column) if column_net(c) is not None]
        if not beyond or column_net(beyond[0]) != unit.bottom:
            raise ValueError(f"{name}: the next column right of a bridge unit must serve {unit.bottom}")
        next_line = centre(0, beyond[0]).x - line
        draw.box("met5", riser, point.y - line, next_line, top_bus[1])
        bus_span[unit.bottom] += [riser, next_line]

    # top-plate buses on met5 over the ring rows, first net above
    x0, x1 = min(bus_span[right_net]), max(bus_span[right_net])
    draw.box("met5", x0, top_bus[0], x1, top_bus[1])
    draw.label("met5", right_net, x1 - line, (top_bus[0] + top_bus[1]) // 2)
    if left_net:
        x0, x1 = min(bus_span[left_net]), max(bus_span[left_net])
        draw.box("met5", x0, bottom_bus[0], x1, bottom_bus[1])
        draw.label("met5", left_net, x0 + line, (bottom_bus[0] + bottom_bus[1]) // 2)

    # bottom-plate tracks on met2; left and right tracks of a row share slots
    via2 = tech.nm(tech.rule("via2.1a"))
    via1 = tech.nm(tech.rule("via.1a"))
    # Magic grows a via2 cut by its metal border before it measures capm.8
    via2_left = tech.snap_up(shape.capm.right + tech.nm(tech.rule("capm.8.magic")) + 230)
    reach_limit = shape.met3.top - tech.nm(tech.rule("m3.4")) - via2 // 2
    track_top: dict[str, int] = {}
    tracks = 0
    for row in range(1, last_row):
        slots = {"left": [], "right": []}
        for net in bottoms:
            if any(grid[row][c].bottom == net for c in range(1, last_column)):
                slots[side[net]].append(net)
        for column in range(1, last_column):
            if grid[row][column].dummy and column not in shield_columns:
                if VSS not in slots[flank(column)]:
                    slots[flank(column)].append(VSS)
        count = max(len(slots["left"]), len(slots["right"]))
        offsets = [int(round((index - (count - 1) / 2) * TRACK_PITCH)) for index in range(count)]
        if offsets and max(abs(offset) for offset in offsets) > reach_limit:
            raise ValueError(f"{name}: row {row} needs {count} bottom-plate tracks; at most "
                             f"{2 * (reach_limit // TRACK_PITCH) + 1} fit under a unit")
        for edge, nets in slots.items():
            for net, offset in zip(nets, offsets):
                y = centre(row, 0).y + offset
                here = [c for c in range(1, last_column)
                        if grid[row][c].bottom == net and c not in shield_columns
                        and (net != VSS or flank(c) == edge)]
                xs = [centre(row, c).x + via2_left for c in here]
                if net == VSS:
                    ring = 0 if edge == "left" else last_column
                    xs.append(centre(row, ring).x + via2_left)
                    start, end = min(xs) - 100, max(xs) + via2 + 100
                elif edge == "right":
                    start, end = min(xs) - 100, bus_x[net] + BOTTOM_BUS_WIDTH
                else:
                    start, end = bus_x[net], max(xs) + via2 + 100
                draw.box("met2", start, y - TRACK_WIDTH // 2, end, y + TRACK_WIDTH // 2)
                tracks += 1
                for x in xs:
                    draw.box("via2", x, y - via2 // 2, x + via2, y + via2 // 2)
                if net != VSS:
                    x = bus_x[net] + (BOTTOM_BUS_WIDTH - via1) // 2
                    draw.box("via", x, y - via1 // 2, x + via1, y + via1 // 2)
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


# Bridge array of one DAC side. The LSB sub-array sits in its own columns on
# the left, behind a column of dummies that also holds the bridge unit,
# because a coupling from an LSB-side bottom plate to the MSB node counts
# eight times its size. The bridge's plate is on the MSB node, so only dummies
# and MSB units stand beside it. Even bits are split into an H
# half (VREF while tracking) and an L half (VSS). Rows count from the bottom.
MSB_NODE = "TOP"
BRIDGE_NODE = "BRIDGE"
BRIDGE_BITS = ["B64H", "B64L", "B32H", "B32L", "B16H", "B16L", "B8",
               "B4H", "B4L", "B2H", "B2L", "B1"]
LSB_PLAN = [
    ["B1", "B4H", None],
    ["B4L", "B2L", None],
    ["B2H", "B4L", None],
    ["B4H", None, "bridge"],
]
MSB_PLAN = [
    ["B64H", "B64L", "B32H", "B64H"],
    ["B32L", "B16H", "B8", "B64L"],
    ["B64L", None, "B16L", "B32L"],
    ["B64H", "B32H", "B64L", "B64H"],
]


def bridge_sites() -> list[list[Unit | None]]:
    sites: list[list[Unit | None]] = []
    for lsb, msb in zip(LSB_PLAN, MSB_PLAN):
        row: list[Unit | None] = []
        for net in lsb:
            if net is None:
                row.append(None)
            elif net == "bridge":
                # bottom plate on the MSB node: its parasitics only scale the array
                row.append(Unit(BRIDGE_NODE, MSB_NODE))
            else:
                row.append(Unit(BRIDGE_NODE, net))
        row.extend(Unit(MSB_NODE, net) if net else None for net in msb)
        sites.append(row)
    return sites


def cap_array_bridge7() -> Cell:
    """One side of the DAC: MSB units 8, 4, 2, 1 and LSB units 4, 2, 1 with a unit bridge."""
    return cap_grid("cap_array_bridge7", bridge_sites(), BRIDGE_BITS, [MSB_NODE, BRIDGE_NODE])


def bridge_units() -> dict[str, tuple[str, int]]:
    """Each bottom-plate net of the bridge array: its top node and unit count."""
    counts: dict[str, tuple[str, int]] = {}
    for row in bridge_sites():
        for unit in row:
            if unit and unit.bottom in BRIDGE_BITS:
                top, count = counts.get(unit.bottom, (unit.top, 0))
                counts[unit.bottom] = (top, count + 1)
    return {net: counts[net] for net in BRIDGE_BITS}
