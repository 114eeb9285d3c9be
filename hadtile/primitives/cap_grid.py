"""MiM capacitor grid"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from hadtile import devices, tech
from hadtile.devices import MIM_MODEL
from hadtile.layout import Cell, Drawing, Netlist, new_cell
from hadtile.primitives import rings

VSS = "VSS"

# Bottom-plate tracks on met2 under each row
TRACK_WIDTH = 280
TRACK_PITCH = 420

# Buses beside the grid
BOTTOM_BUS_WIDTH = 320
BOTTOM_BUS_PITCH = 480
BOTTOM_BUS_CLEARANCE = 600

# Bridge unit's bottom-plate strap on met4
BRIDGE_STRAP_WIDTH = 400

# met4 plate of the bridge trim, narrower than the met5 strip over it
TRIM_PLATE_WIDTH = 1000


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


def check_assignment(name: str, sites: list[list[Unit | None]], tops: list[str]) -> None:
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


@dataclass
class Grid:
    """A grid of units inside a ring of dummies, and what its drawing steps share."""

    name: str
    draw: Drawing
    device: db.Cell
    shape: Geometry
    units: list[list[Unit]]
    tops: list[str]
    bottoms: list[str]
    side: dict[str, str]
    width_um: float
    length_um: float
    bus_x: dict[str, int] = field(default_factory=dict)
    drop: db.Box | None = None
    bus_span: dict[str, list[int]] = field(default_factory=dict)
    tracks: int = 0

    @property
    def pitch(self) -> tuple[int, int]:
        return self.shape.pitch()

    @property
    def last_row(self) -> int:
        return len(self.units) - 1

    @property
    def last_column(self) -> int:
        return len(self.units[0]) - 1

    @property
    def right_net(self) -> str:
        return self.tops[0]

    @property
    def left_net(self) -> str | None:
        return self.tops[1] if len(self.tops) == 2 else None

    def centre(self, row: int, column: int) -> db.Point:
        return db.Point(column * self.pitch[0], row * self.pitch[1])

    def sites(self):
        for row, line in enumerate(self.units):
            for column, unit in enumerate(line):
                yield row, column, unit, self.centre(row, column)

    def column_net(self, column: int) -> str | None:
        nets = {self.units[row][column].top for row in range(1, self.last_row)
                if not self.units[row][column].dummy}
        return nets.pop() if nets else None

    def flank(self, column: int) -> str:
        return "left" if self.left_net and self.column_net(column) == self.left_net else "right"

    def span(self, column: int) -> tuple[int, int]:
        """Rows that a column's met5 line covers: its units, one row beyond them, and its bus row."""
        rows = [row for row in range(1, self.last_row) if not self.units[row][column].dummy]
        low, high = min(rows) - 1, max(rows) + 1
        if self.column_net(column) == self.right_net:
            high = self.last_row
        else:
            low = 0
        return low, high

    def shield_columns(self) -> set[int]:
        """Ring columns and inner columns of dummies only."""
        inner = {c for c in range(1, self.last_column) if self.column_net(c) is None}
        return {0, self.last_column} | inner

    def bus_rows(self) -> tuple[tuple[int, int], tuple[int, int]]:
        """Top and bottom met5 bus spans, over the ring rows."""
        line = tech.nm(tech.rule("m5.1")) // 2
        top = self.centre(self.last_row, 0).y
        bottom = self.centre(0, 0).y
        return (top - line, top + line), (bottom - line, bottom + line)

    def outline(self) -> db.Box:
        """The ring's outer met3 edge."""
        low = self.centre(0, 0)
        high = self.centre(self.last_row, self.last_column)
        met3 = self.shape.met3
        return db.Box(low.x + met3.left, low.y + met3.bottom, high.x + met3.right, high.y + met3.top)


def plan(name: str, draw: Drawing, sites: list[list[Unit | None]], bottom_order: list[str],
         top_order: list[str], width_um: float, length_um: float) -> Grid:
    """Check the assignment, pad it with the dummy ring and sort bottom nets to sides."""
    check_assignment(name, sites, top_order)
    device = devices.load(draw.layout, devices.mim(width_um, length_um))
    shape = Geometry.of(draw.layout, device)

    columns = len(sites[0])
    units = [[DUMMY] * (columns + 2) for _ in range(len(sites) + 2)]
    for row, line in enumerate(sites):
        for column, unit in enumerate(line):
            units[row + 1][column + 1] = unit or DUMMY

    tops = list(top_order)
    left_net = tops[1] if len(tops) == 2 else None
    side = {}
    for line in units:
        for unit in line:
            if not unit.dummy and unit.bottom not in tops:
                side[unit.bottom] = "left" if unit.top == left_net else "right"
    missing = set(side) - set(bottom_order)
    if missing:
        raise ValueError(f"{name}: bottom nets {sorted(missing)} are not in the port order")
    bottoms = [net for net in bottom_order if net in side]
    return Grid(name, draw, device, shape, units, tops, bottoms, side, width_um, length_um)


def place(grid: Grid) -> None:
    """Place one device on every site."""
    origin = grid.shape.origin
    for _, _, _, point in grid.sites():
        grid.draw.place(grid.device, point.x + origin.x, point.y + origin.y)


def shield(grid: Grid) -> None:
    """Close the dummy ring's met3, join dummy-only columns to it, and tie dummy plates."""
    draw, met3 = grid.draw, grid.shape.met3
    pitch_x, pitch_y = grid.pitch
    columns = grid.shield_columns()
    for row in range(grid.last_row + 1):
        for column in range(grid.last_column + 1):
            point = grid.centre(row, column)
            if column in columns and row < grid.last_row:
                draw.box("met3", point.x + met3.left, point.y + met3.top,
                         point.x + met3.right, point.y + pitch_y + met3.bottom)
            if row in (0, grid.last_row) and column < grid.last_column:
                draw.box("met3", point.x + met3.right, point.y + met3.bottom,
                         point.x + pitch_x + met3.left, point.y + met3.top)

    # dummy top plate strapped to its bottom plate
    top_pad, end_pad = grid.shape.top_pad, grid.shape.end_pad
    for _, _, unit, point in grid.sites():
        if unit.dummy:
            draw.box("met4", point.x + top_pad.left, point.y + top_pad.bottom,
                     point.x + end_pad.left, point.y + top_pad.top)


def via4_landing(draw: Drawing, x: int, y: int) -> None:
    via4 = tech.nm(tech.rule("via4.1"))
    landing = via4 // 2 + tech.nm(tech.rule("via4.4"))
    draw.box("met4", x - landing, y - landing, x + landing, y + landing)
    draw.box("via4", x - via4 // 2, y - via4 // 2, x + via4 // 2, y + via4 // 2)


def land(grid: Grid) -> None:
    """Raise each top plate to the row gap above it, and land every row gap of a column on met5.

    Magic's extraction counts metal over a capm as coupling to the bottom
    plate, so nothing lands on the capm itself. A landing sits in every row
    gap of an active column, the outer gaps included, so that every unit has
    the same metal above, below and beside it.
    """
    draw, top_pad = grid.draw, grid.shape.top_pad
    half_pitch = grid.pitch[1] // 2
    for _, _, unit, point in grid.sites():
        if not unit.dummy:
            draw.box("met4", point.x + top_pad.left, point.y + top_pad.top,
                     point.x + top_pad.right, point.y + half_pitch)

    for column in range(1, grid.last_column):
        if grid.column_net(column) is None:
            continue
        low, high = grid.span(column)
        for row in range(low, high):
            point = grid.centre(row, column)
            via4_landing(draw, point.x, point.y + half_pitch)


def route_tops(grid: Grid) -> None:
    """Draw one met5 line a column, the bridge unit's riser and the two edge buses."""
    draw = grid.draw
    line = tech.nm(tech.rule("m5.1")) // 2
    top_bus, bottom_bus = grid.bus_rows()
    grid.bus_span = {net: [] for net in grid.tops}
    for column in range(1, grid.last_column):
        net = grid.column_net(column)
        if net is None:
            continue
        low, high = grid.span(column)
        x = grid.centre(0, column).x
        draw.box("met5", x - line, grid.centre(low, column).y - line,
                 x + line, grid.centre(high, column).y + line)
        grid.bus_span[net] += [x - line, x + line]

    # bridge unit: its bottom plate joins the next landing of its net in the row gap above
    half_pitch = grid.pitch[1] // 2
    landing = tech.nm(tech.rule("via4.1")) // 2 + tech.nm(tech.rule("via4.4"))
    strap = BRIDGE_STRAP_WIDTH // 2
    end_pad = grid.shape.end_pad
    for row, column, unit, point in grid.sites():
        if unit.dummy or unit.bottom not in grid.tops:
            continue
        beyond = [c for c in range(column + 1, grid.last_column) if grid.column_net(c) is not None]
        if not beyond or grid.column_net(beyond[0]) != unit.bottom:
            raise ValueError(f"{grid.name}: the next column right of a bridge unit must serve {unit.bottom}")
        gap = point.y + half_pitch
        draw.box("met4", point.x + end_pad.left, point.y + end_pad.bottom,
                 point.x + end_pad.right, gap + strap)
        draw.box("met4", point.x + end_pad.left, gap - strap,
                 grid.centre(row, beyond[0]).x - landing, gap + strap)

    # edge buses on met5 over the ring rows, first net above
    x0, x1 = min(grid.bus_span[grid.right_net]), max(grid.bus_span[grid.right_net])
    draw.box("met5", x0, top_bus[0], x1, top_bus[1])
    if grid.left_net:
        x0, x1 = min(grid.bus_span[grid.left_net]), max(grid.bus_span[grid.left_net])
        draw.box("met5", x0, bottom_bus[0], x1, bottom_bus[1])


def fill_edge(grid: Grid) -> None:
    """Give the first net's right edge column the coupling that a neighbour would give.

    A unit's bottom-plate end pad faces its right neighbour's top plate. Beside
    a dummy that coupling goes to VSS, and Magic extracts the unit 0.18 fF low,
    so a met5 stub of the column's net covers the end pad instead.
    """
    columns = [c for c in range(1, grid.last_column) if grid.column_net(c) == grid.right_net]
    if not columns:
        return
    column = max(columns)
    line = tech.nm(tech.rule("m5.1")) // 2
    end_pad = grid.shape.end_pad
    # as tall as the stubs of the next rows allow
    half = min(end_pad.top, (grid.pitch[1] - tech.nm(tech.rule("m5.2"))) // 2)
    for row in range(1, grid.last_row):
        unit = grid.units[row][column]
        if unit.dummy or unit.top != grid.right_net:
            continue
        point = grid.centre(row, column)
        grid.draw.box("met5", point.x + line, point.y - half, point.x + end_pad.right, point.y + half)


def trim_bridge(grid: Grid, overlap_nm: int) -> None:
    """Add metal coupling between the two top nets below the bridge node's bus.

    The bridge must be one unit plus Cpb/7, where Cpb is the bridge node's
    wiring. Drawn as wiring too, the extra part holds at every MiM corner. A
    met4 plate of the bridge node lies between a met5 strip and a met3 plate
    of the first net, so that nearly all of its capacitance goes to that net.
    overlap_nm is the plate's length in that sandwich.
    """
    if not grid.left_net:
        return
    draw = grid.draw
    line = tech.nm(tech.rule("m5.1")) // 2
    m5_space = tech.nm(tech.rule("m5.2"))
    landing = tech.nm(tech.rule("via4.1")) // 2 + tech.nm(tech.rule("via4.4"))
    _, bottom_bus = grid.bus_rows()
    strip_top = bottom_bus[0] - m5_space
    strip_bottom = strip_top - 2 * line
    middle = (strip_top + strip_bottom) // 2

    # drop of the bridge node from its bus's left end
    left = min(grid.bus_span[grid.left_net])
    grid.drop = draw.box("met5", left, strip_bottom, left + 2 * line, bottom_bus[1])

    # first net's strip, hung from its leftmost column line
    columns = [c for c in range(1, grid.last_column) if grid.column_net(c) == grid.right_net]
    column_x = grid.centre(0, columns[0]).x
    column_bottom = grid.centre(grid.span(columns[0])[0], columns[0]).y - line
    strip_left = grid.drop.right + m5_space
    draw.box("met5", column_x - line, strip_bottom, column_x + line, column_bottom)
    draw.box("met5", strip_left, strip_bottom, column_x + line, strip_top)

    # bridge node's plate, from a via4 under the drop
    via_x = strip_left + overlap_nm + tech.nm(tech.rule("m4.2")) + landing
    if overlap_nm < 0 or via_x + landing > column_x - line:
        raise ValueError(f"{grid.name}: bridge trim of {overlap_nm} nm does not fit under its strip")
    via4_landing(draw, grid.drop.center().x, middle)
    draw.box("met4", grid.drop.center().x, middle - TRIM_PLATE_WIDTH // 2,
             strip_left + overlap_nm, middle + TRIM_PLATE_WIDTH // 2)

    # first net's met3 plate under it, reached by via4 and via3 beyond its end
    via4_landing(draw, via_x, middle)
    via3 = tech.nm(tech.rule("via3.1"))
    draw.box("via3", via_x - via3 // 2, middle - via3 // 2, via_x + via3 // 2, middle + via3 // 2)
    draw.box("met3", strip_left, strip_bottom, via_x + landing, strip_top)


def route_bottoms(grid: Grid) -> None:
    """Join each bottom-plate net on met2 tracks under its rows and bring it to a met1 bus."""
    draw, shape = grid.draw, grid.shape
    outline = grid.outline()
    right = [net for net in grid.bottoms if grid.side[net] == "right"]
    left = [net for net in grid.bottoms if grid.side[net] == "left"]
    for index, net in enumerate(right):
        grid.bus_x[net] = outline.right + BOTTOM_BUS_CLEARANCE + index * BOTTOM_BUS_PITCH
    for index, net in enumerate(reversed(left)):
        grid.bus_x[net] = (outline.left - BOTTOM_BUS_CLEARANCE - BOTTOM_BUS_WIDTH
                           - index * BOTTOM_BUS_PITCH)

    via2 = tech.nm(tech.rule("via2.1a"))
    via1 = tech.nm(tech.rule("via.1a"))
    # Magic grows a via2 cut by its metal border before it measures capm.8
    via2_left = tech.snap_up(shape.capm.right + tech.nm(tech.rule("capm.8.magic")) + 230)
    reach_limit = shape.met3.top - tech.nm(tech.rule("m3.4")) - via2 // 2
    shield_columns = grid.shield_columns()
    track_top: dict[str, int] = {}
    for row in range(1, grid.last_row):
        line = grid.units[row]
        slots = {"left": [], "right": []}
        for net in grid.bottoms:
            if any(line[c].bottom == net for c in range(1, grid.last_column)):
                slots[grid.side[net]].append(net)
        for column in range(1, grid.last_column):
            if line[column].dummy and column not in shield_columns:
                if VSS not in slots[grid.flank(column)]:
                    slots[grid.flank(column)].append(VSS)

        # left and right tracks of a row share slots
        count = max(len(slots["left"]), len(slots["right"]))
        offsets = [int(round((index - (count - 1) / 2) * TRACK_PITCH)) for index in range(count)]
        if offsets and max(abs(offset) for offset in offsets) > reach_limit:
            raise ValueError(f"{grid.name}: row {row} needs {count} bottom-plate tracks; at most "
                             f"{2 * (reach_limit // TRACK_PITCH) + 1} fit under a unit")
        for edge, nets in slots.items():
            for net, offset in zip(nets, offsets):
                y = grid.centre(row, 0).y + offset
                here = [c for c in range(1, grid.last_column)
                        if line[c].bottom == net and c not in shield_columns
                        and (net != VSS or grid.flank(c) == edge)]
                xs = [grid.centre(row, c).x + via2_left for c in here]
                if net == VSS:
                    ring = 0 if edge == "left" else grid.last_column
                    xs.append(grid.centre(row, ring).x + via2_left)
                    start, end = min(xs) - 100, max(xs) + via2 + 100
                elif edge == "right":
                    start, end = min(xs) - 100, grid.bus_x[net] + BOTTOM_BUS_WIDTH
                else:
                    start, end = grid.bus_x[net], max(xs) + via2 + 100
                draw.box("met2", start, y - TRACK_WIDTH // 2, end, y + TRACK_WIDTH // 2)
                grid.tracks += 1
                for x in xs:
                    draw.box("via2", x, y - via2 // 2, x + via2, y + via2 // 2)
                if net != VSS:
                    x = grid.bus_x[net] + (BOTTOM_BUS_WIDTH - via1) // 2
                    draw.box("via", x, y - via1 // 2, x + via1, y + via1 // 2)
                    track_top[net] = max(track_top.get(net, y), y)

    # met1 buses, ending at the lower edge
    for net in grid.bottoms:
        x = grid.bus_x[net]
        draw.box("met1", x, outline.bottom, x + BOTTOM_BUS_WIDTH, track_top[net] + TRACK_WIDTH // 2)


def label(grid: Grid, names: dict[str, str] | None = None, draw: Drawing | None = None,
          trans: db.Trans | None = None) -> None:
    """Label the top nets on their buses, the bottom nets on theirs and VSS on the ring.

    With draw and trans the labels go into another cell that holds the grid placed by trans.
    """
    names = names or {}
    draw = draw or grid.draw
    trans = trans or db.Trans()

    def put(layer: str, net: str, x: int, y: int) -> None:
        point = trans * db.Point(x, y)
        draw.label(layer, names.get(net, net), point.x, point.y)

    line = tech.nm(tech.rule("m5.1")) // 2
    top_bus, bottom_bus = grid.bus_rows()
    put("met5", grid.right_net, max(grid.bus_span[grid.right_net]) - line, (top_bus[0] + top_bus[1]) // 2)
    if grid.left_net:
        put("met5", grid.left_net, min(grid.bus_span[grid.left_net]) + line,
            (bottom_bus[0] + bottom_bus[1]) // 2)
    bottom = grid.outline().bottom
    for net in grid.bottoms:
        put("met1", net, grid.bus_x[net] + BOTTOM_BUS_WIDTH // 2, bottom + 200)
    corner = grid.centre(0, 0)
    put("met3", VSS, corner.x + (grid.shape.capm.right + grid.shape.met3.right) // 2, corner.y)


def netlist_lines(grid: Grid, netlist: Netlist, names: dict[str, str] | None = None,
                  prefix: str = "") -> None:
    """Add one MiM line a site, top plate first."""
    names = names or {}
    for row, column, unit, _ in grid.sites():
        tag = "D" if unit.dummy else "C"
        nodes = [names.get(unit.top, unit.top), names.get(unit.bottom, unit.bottom)]
        netlist.device(f"{prefix}{tag}{row}_{column}", nodes, MIM_MODEL,
                       w=f"{grid.width_um:g}", l=f"{grid.length_um:g}")


def facts(grid: Grid, device_name: str) -> dict:
    units = [
        {"row": row, "column": column, "top": unit.top, "bottom": unit.bottom,
         "dummy": unit.dummy, "x_nm": point.x, "y_nm": point.y}
        for row, column, unit, point in grid.sites()
    ]
    return {
        "pitch_nm": grid.pitch,
        "grid": (grid.last_row + 1, grid.last_column + 1),
        "units": units,
        "tracks": grid.tracks,
        "device": device_name,
        "rings": declare(grid),
    }


def declare(grid: Grid) -> list[dict]:
    """The dummy ring's met3 loop for the ring check, between the ring's outer and inner met3 edges."""
    outer = grid.outline()
    met3 = grid.shape.met3
    low, high = grid.centre(0, 0), grid.centre(grid.last_row, grid.last_column)
    inner = db.Box(low.x + met3.right, low.y + met3.top, high.x + met3.left, high.y + met3.bottom)
    return [rings.loop("dummy_ring", VSS, ["met3"], outer, inner)]


def draw_grid(name: str, draw: Drawing, sites: list[list[Unit | None]], bottom_order: list[str],
              top_order: list[str], width_um: float = 2.0, length_um: float = 2.0,
              trim_nm: int = 0) -> Grid:
    """Draw a wired grid into draw's cell; the ring's lower left unit sits at the origin."""
    grid = plan(name, draw, sites, bottom_order, top_order, width_um, length_um)
    place(grid)
    shield(grid)
    land(grid)
    route_tops(grid)
    fill_edge(grid)
    trim_bridge(grid, trim_nm)
    route_bottoms(grid)
    return grid


def cap_grid(
    name: str,
    sites: list[list[Unit | None]],
    bottom_order: list[str],
    top_order: list[str],
    width_um: float = 2.0,
    length_um: float = 2.0,
    trim_nm: int = 0,
) -> Cell:
    """A cell of MiM units on a grid inside a ring of VSS dummies, wired and labelled.

    sites[row][column] is a Unit or None (an inner dummy); row 0 is the bottom.
    The first top-plate net and its bottom plates leave on the right, the
    second (a bridge node) and its bottom plates on the left.
    """
    layout, cell, draw = new_cell(name)
    grid = draw_grid(name, draw, sites, bottom_order, top_order, width_um, length_um, trim_nm)
    label(grid)
    netlist = Netlist(name, grid.tops + grid.bottoms + [VSS])
    netlist_lines(grid, netlist)
    return Cell(layout, cell, netlist, facts(grid, devices.mim(width_um, length_um).name))
