"""Bootstrapped sampling switch"""

from __future__ import annotations

from dataclasses import dataclass, replace

import klayout.db as db

from hadtile import devices, tech
from hadtile.blocks.dac import strip_labels
from hadtile.layout import Cell, Drawing, Netlist, new_cell
from hadtile.primitives import dnwell, pairs, rings
from hadtile.primitives.pairs import Finger
from hadtile.primitives.via_stack import VIAS, draw_stack, smallest_side_nm

PORTS = ["CLKS", "CLKSB", "IN", "OUT", "VDD", "VSS"]


@dataclass(frozen=True)
class Size:
    model: str
    fingers: int
    width_um: float
    length_um: float = pairs.LENGTH_UM


# Device sizes, the schematic's table (xschem/bootstrap_switch.sch)
SIZES = {
    "M1": Size("nfet", 2, 2.5),
    "M2": Size("nfet", 5, 12.0, 2.0),
    "M3": Size("nfet", 1, 0.42, 0.5),
    "M4": Size("pfet", 1, 0.42, 0.5),
    "M5": Size("nfet", 8, 1.0),
    "M6": Size("pfet", 2, 2.0),
    "M7": Size("pfet", 4, 2.0),
    "M8": Size("nfet", 1, 2.0),
    "M9": Size("nfet", 3, 1.0),
    "M10": Size("pfet", 3, 1.0),
    "M11": Size("nfet", 2, 2.0),
    "M12": Size("nfet", 2, 2.0),
    "M13": Size("nfet", 8, 2.0),
    "M14": Size("nfet", 2, 1.0),
    "M15": Size("nfet", 1, 1.0),
    "M16": Size("pfet", 2, 0.42),
    "M17": Size("nfet", 2, 0.42),
    "M18": Size("pfet", 2, 1.0),
    "M19": Size("nfet", 1, 0.42),
    "M20": Size("nfet", 1, 0.42, 1.0),
    "M21": Size("nfet", 1, 2.0),
}

# Terminals: drain, gate, source, body
NETS = {
    "M1": ("OUT", "GATE", "IN", "BOTTOM"),
    "M2": ("BOTTOM", "TOP", "BOTTOM", "BOTTOM"),
    "M3": ("BOTTOM", "CLKS", "IN", "VSS"),
    "M4": ("BOTTOM", "CLKSB", "IN", "VDD"),
    "M5": ("BOTTOM", "DELAY", "VSS", "VSS"),
    "M6": ("TOP", "GATE", "VDD", "TOP"),
    "M7": ("GATE", "ON", "TOP", "TOP"),
    "M8": ("ON", "GATE", "BOTTOM", "BOTTOM"),
    "M9": ("ON", "CLKS", "BOTTOM", "VSS"),
    "M10": ("ON", "CLKS", "VDD", "VDD"),
    "M11": ("GATE", "GATE", "UPPER", "UPPER"),
    "M12": ("GATE", "VDD", "UPPER", "UPPER"),
    "M13": ("UPPER", "VDD", "LOWER", "LOWER"),
    "M14": ("LOWER", "CLKSB", "VSS", "VSS"),
    "M15": ("VDD", "UPPER", "LOWER", "LOWER"),
    "M16": ("INVX", "CLKSB", "VDD", "VDD"),
    "M17": ("INVX", "CLKSB", "VSS", "VSS"),
    "M18": ("DELAY", "INVX", "VDD", "VDD"),
    "M19": ("DELAY", "INVX", "SLOW", "VSS"),
    "M20": ("SLOW", "VDD", "VSS", "VSS"),
    "M21": ("BOTTOM", "GATE", "IN", "BOTTOM"),
}

# The pfets that carry the boosted top plate sit in a well of their own on TOP
TOP_RING = replace(rings.NTAP, net="TOP", name="top_nwell_ring")

# Isolated p-wells by row kind and body net, and the net of each one's deep n-well
WELLS = {"bottom": "BOTTOM", "upper": "UPPER", "lower": "LOWER"}
# UPPER rises above VDD while the switch tracks, so its deep n-well sits on TOP
DEEP_WELLS = {"BOTTOM": "VDD", "UPPER": "TOP", "LOWER": "VDD"}
KINDS = {"nfet": rings.PTAP, "pfet": rings.NTAP, "top": TOP_RING}
KINDS.update({kind: replace(rings.PTAP, net=net, name=f"{kind}_ptap_ring") for kind, net in WELLS.items()})


@dataclass(frozen=True)
class Row:
    name: str
    kind: str
    devices: tuple[str, ...]
    flipped: tuple[str, ...] = ()


# Rows from the top edge down. Consecutive rows of one well kind share its
# deep n-well. The substrate rows stand between the wells, where dnwell.3 and
# nwell.7 leave room anyway. The UPPER well's n-well band and the TOP row's
# n-well are on one net, so they abut and merge. The clock row (M5) and the
# delay rows flank the VDD pfet rows, because wiring on INVX and DELAY holds
# M5 off too long at the start of the hold phase.
ROWS = (
    Row("bootstrap_upper", "upper", ("M11", "M12")),
    Row("bootstrap_top", "top", ("M6", "M7")),
    Row("bootstrap_weak", "nfet", ("M3",)),
    Row("bootstrap_capacitor", "bottom", ("M2",)),
    Row("bootstrap_switch_row", "bottom", ("M1",)),
    Row("bootstrap_on", "bottom", ("M8", "M21")),
    # M9 is flipped so that BOTTOM, its source, leaves upward with the drain of M5
    Row("bootstrap_clock", "nfet", ("M9", "M5"), flipped=("M9",)),
    Row("bootstrap_supply", "pfet", ("M10", "M18")),
    Row("bootstrap_inverter_p", "pfet", ("M16",)),
    Row("bootstrap_weak_p", "pfet", ("M4",)),
    Row("bootstrap_delay", "nfet", ("M17", "M19")),
    Row("bootstrap_slow", "nfet", ("M20",)),
    Row("bootstrap_lower", "lower", ("M13",)),
    Row("bootstrap_follower", "lower", ("M15",)),
    Row("bootstrap_release", "nfet", ("M14",)),
)

# met4 columns, in column pitches left (-) or right (+) of the centre line
COLUMNS = {
    "SLOW": -8, "INVX": -7, "CLKS": -6, "CLKSB": -5, "LOWER": -4, "ON": -3, "VSS": -2, "BOTTOM": -1,
    "GATE": 0, "TOP": 1, "VDD": 2, "IN": 3, "OUT": 4, "UPPER": 5, "DELAY": 6,
}

LANDING = smallest_side_nm("met3", "met4")[0]
COLUMN_PITCH = LANDING + tech.nm(tech.rule("m4.2"))
AREA_NM2 = int(round(tech.rule("m4.4a") * 1e6))


def _check(sizes: dict[str, Size]) -> None:
    if set(sizes) != set(SIZES):
        raise ValueError(f"sizes must name exactly {', '.join(SIZES)}")
    for name, size in sizes.items():
        if size.model != SIZES[name].model:
            raise ValueError(f"{name} must be a {SIZES[name].model}, not {size.model}")
        if isinstance(size.fingers, bool) or not isinstance(size.fingers, int) or size.fingers < 1:
            raise ValueError(f"{name} needs a whole number of fingers, not {size.fingers!r}")


# space narrow fingers
def narrow_spacing(layout: db.Layout, device: db.Cell, width_um: float) -> tuple[int, int]:
    """Extra finger pitch and landing spread for fingers too narrow to stack their landings in y.

    Below pairs.smallest_width_nm the drain and source landings of a finger
    overlap in y, so each moves away from the finger's other strip until their
    risers keep m2.2 apart, and the pitch grows until the risers of
    neighbouring fingers do as well.
    """
    if tech.nm(width_um) >= pairs.smallest_width_nm()[0]:
        return 0, 0
    region = db.Region(device.begin_shapes_rec(layout.layer(*tech.LAYERS["met1"]))).merged()
    strips = sorted((polygon.bbox() for polygon in region.each() if polygon.bbox().height() > polygon.bbox().width()),
                    key=lambda box: box.left)
    diff = db.Region(device.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"]))).bbox()
    if len(strips) != 2 or diff.empty():
        raise RuntimeError(f"unexpected shapes in {device.name}: {len(strips)} strips")
    separation = strips[1].center().x - strips[0].center().x
    needed = pairs.VERTICAL + tech.nm(tech.rule("m2.2"))
    spread = tech.snap_up(max(0, -(-(needed - separation) // 2)))
    pitch = tech.snap_up(diff.width() + tech.nm(tech.rule("difftap.3")))
    extra = tech.snap_up(max(0, needed - (pitch - separation - 2 * spread)))
    return extra, spread


# draw one row
def row_cell(row: Row, sizes: dict[str, Size]) -> Cell:
    """A finger row of the row's devices in its ring, as pairs.finger_row draws one, on the ring's own net."""
    shapes = {(sizes[device].model, sizes[device].width_um, sizes[device].length_um) for device in row.devices}
    if len(shapes) != 1:
        raise ValueError(f"the devices of row {row.name} ({', '.join(row.devices)}) must share one model and size")
    (model, width, length), = shapes
    kind = KINDS[row.kind]
    if (model == "pfet") != (row.kind in ("pfet", "top")):
        raise ValueError(f"row {row.name} of {model}s cannot sit in a {kind.name}")
    supply = kind.net

    dummy = Finger("", supply, supply, supply)
    fingers = [dummy]
    for device in row.devices:
        drain, gate, source, _ = NETS[device]
        fingers += [Finger(device, drain, gate, source, device in row.flipped)] * sizes[device].fingers
    fingers.append(dummy)

    spec = (devices.nfet if model == "nfet" else devices.pfet)(width, length)
    layout, cell, draw = new_cell(row.name)
    device = devices.load(layout, spec)
    extra, spread = narrow_spacing(layout, device, width)
    terminals = pairs.place(draw, device, len(fingers), extra)
    routes = pairs.plan(fingers, terminals, supply)
    plates = pairs.cover_dummies(draw, fingers, terminals)
    pairs.route_strips(draw, fingers, terminals, routes, spread)
    pairs.route_gates(draw, fingers, terminals, routes)
    pairs.widen_pads(draw, fingers, terminals, routes)
    ring_facts = pairs.ring(draw, kind, routes)
    tie_dummies(draw, plates, ring_facts["inner"])
    tracks = pairs.draw_tracks(draw, routes, ring_facts, supply)
    pairs.label(draw, tracks)

    box = cell.bbox()
    facts = {
        "tracks": tracks,
        "fingers": [(finger, spot.diff) for finger, spot in zip(fingers, terminals)],
        "size_nm": (box.width(), box.height()),
        "ring": ring_facts,
        "device": spec.name,
        "rings": [rings.declare(kind, ring_facts)],
    }
    return Cell(layout, cell, Netlist(row.name, []), facts)


# tie the dummies
def tie_dummies(draw: Drawing, plates: list[db.Box], inner: db.Box) -> None:
    """Join each dummy plate to the nearer side of the ring by one short link.

    A link as tall as the plate would merge plate and ring into met1 over
    3 um wide, which needs m1.3b's spacing from the next finger.
    """
    height = smallest_side_nm("met1", "met2")[0]
    for plate in plates:
        middle = plate.center().y // tech.GRID_NM * tech.GRID_NM
        bottom, top = middle - height // 2, middle - height // 2 + height
        if plate.center().x - inner.left < inner.right - plate.center().x:
            draw.box("met1", inner.left, bottom, plate.left, top)
        else:
            draw.box("met1", plate.right, bottom, inner.right, top)


def _tracks(built: list[Cell], placed: list[db.Trans]) -> dict[str, list[db.Box]]:
    found: dict[str, list[db.Box]] = {}
    for row, trans in zip(built, placed):
        for net, box in row.facts["tracks"]:
            found.setdefault(net, []).append(box.transformed(trans))
    return found


def _via3(draw: Drawing, box: db.Box) -> None:
    (via,) = [via for via in VIAS if via.layer == "via3"]
    inside = box.enlarged(-via.enclosure_nm(), -via.enclosure_nm())
    draw.cuts("via3", inside, via.size_nm(), via.space_nm())


# route the columns
def route_columns(draw: Drawing, tracks: dict[str, list[db.Box]]) -> dict[str, db.Box]:
    """Join the tracks of each net with one met4 column and a via3 on every track.

    A track that stops short of its column is run on in met3 to reach it.
    """
    lines = {}
    for net, position in COLUMNS.items():
        if net not in tracks:
            raise RuntimeError(f"no row has a track of {net}")
        x = position * COLUMN_PITCH
        left, right = x - LANDING // 2, x + LANDING // 2
        boxes = tracks[net]
        for box in boxes:
            if box.left > left or box.right < right:
                draw.box("met3", min(box.left, left), box.bottom, max(box.right, right), box.top)
            _via3(draw, db.Box(left, box.bottom, right, box.top))
        bottom = min(box.bottom for box in boxes)
        top = max(box.top for box in boxes)
        # a net on one track only still needs a column of m4.4a's area
        centre = (bottom + top) // 2 // tech.GRID_NM * tech.GRID_NM
        half = tech.snap_up(-(-AREA_NM2 // LANDING) // 2 + 1)
        bottom, top = min(bottom, centre - half), max(top, centre + half)
        lines[net] = draw.box("met4", left, bottom, right, top)
    return lines


# stack the rows
def blocks(rows: tuple[Row, ...] = ROWS) -> list[tuple[str, list[int]]]:
    """Consecutive rows of one isolated well form one block; every other row is a block of its own."""
    found: list[tuple[str, list[int]]] = []
    for index, row in enumerate(rows):
        if found and row.kind in WELLS and found[-1][0] == row.kind:
            found[-1][1].append(index)
        else:
            found.append((row.kind, [index]))
    return found


def plate(row: Cell) -> db.Box:
    return db.Region(row.cell.begin_shapes_rec(row.layout.layer(*tech.LAYERS["nwell"]))).bbox()


def well_space(first: tuple[str, str], second: tuple[str, str]) -> int:
    """Space between two wells, each (layer, net); 0 for n-wells on one net, which are merged."""
    layers = {first[0], second[0]}
    if layers == {"dnwell"}:
        return tech.nm(tech.rule("dnwell.3"))
    if layers == {"dnwell", "nwell"}:
        return tech.nm(tech.rule("nwell.7"))
    return tech.nm(tech.rule("nwell.2a")) if first[1] != second[1] else 0


def joins(first: tuple[str, str], second: tuple[str, str]) -> bool:
    """True for a deep n-well and an n-well on one net, which may abut so that the n-well merges with the ring's band.

    Magic's nwell.7 does not know nets, so wells that do not abut still keep
    nwell.7 apart.
    """
    return {first[0], second[0]} == {"dnwell", "nwell"} and first[1] == second[1]


@dataclass(frozen=True)
class Well:
    """An isolated well's rows: their extent, the deep n-well ring's inner box, and the widest row's centre line."""

    kind: str
    extent: db.Box
    inner: db.Box
    middle: int

    def moved(self, shift: db.Trans) -> Well:
        return Well(self.kind, self.extent.transformed(shift), self.inner.transformed(shift),
                    self.middle + shift.disp.y)


def place(layout: db.Layout, cell: db.Cell, built: list[Cell]) -> tuple[list[db.Trans], list[Well]]:
    """Stack the blocks centred on x = 0, nsd.2 apart or further where the well rules ask for it.

    A block whose n-well or deep n-well shares a net with the block above it
    abuts that block, so that the two wells merge.

    Returns each row's placement and each isolated well.
    """
    gap = tech.nm(tech.rule("nsd.2"))
    grow = tech.nm(tech.rule("psd.5b"))
    placed: list[db.Trans] = [db.Trans()] * len(built)
    wells: list[tuple[str, str, db.Box]] = []
    inners = []
    previous: range = range(0)
    bottom = None
    for kind, indexes in blocks():
        local, top, extent = [], 0, db.Box()
        for index in indexes:
            box = built[index].cell.bbox()
            shift = (box.left + box.right) // 2 // tech.GRID_NM * tech.GRID_NM
            local.append(db.Trans(-shift, top - box.top))
            extent += box.transformed(local[-1])
            top -= box.height() + gap

        # The deep n-well ring's p-tap keeps difftap.3 from the rows' own p-tap rings
        own, well = [], None
        if kind in WELLS:
            space = tech.nm(tech.rule("difftap.3")) - grow
            widest = max(zip(indexes, local), key=lambda item: built[item[0]].cell.bbox().width())
            middle = built[widest[0]].cell.bbox().transformed(widest[1]).center().y
            well = Well(kind, extent, extent.enlarged(space, space), middle // tech.GRID_NM * tech.GRID_NM)
            edge = dnwell.footprint(well.inner)
            extent = edge.outer
            own.append(("dnwell", DEEP_WELLS[WELLS[kind]], edge.dnwell))
        else:
            for index, trans in zip(indexes, local):
                if not plate(built[index]).empty():
                    own.append(("nwell", KINDS[kind].net, plate(built[index]).transformed(trans)))

        # abut the block above where a well joins one of its own
        joined = {index for index in previous for layer, net, _ in own if joins((layer, net), wells[index][:2])}
        y = 0 if bottom is None else bottom - (0 if joined else gap) - extent.top

        # drop the block until every other well rule holds
        for layer, net, box in own:
            for index, (other_layer, other_net, other) in enumerate(wells):
                space = well_space((layer, net), (other_layer, other_net))
                if space and not (index in joined and joins((layer, net), (other_layer, other_net))):
                    y = min(y, other.bottom - space - box.top)
        y = y // tech.GRID_NM * tech.GRID_NM
        shift = db.Trans(0, y)
        for index, trans in zip(indexes, local):
            child = layout.create_cell(built[index].name)
            child.copy_tree(built[index].cell)
            strip_labels(layout, child)
            placed[index] = shift * trans
            cell.insert(db.CellInstArray(child.cell_index(), placed[index]))
        previous = range(len(wells), len(wells) + len(own))
        wells += [(layer, net, box.transformed(shift)) for layer, net, box in own]
        if well is not None:
            inners.append(well.moved(shift))
        bottom = extent.transformed(shift).bottom
    return placed, inners


# draw the isolated wells
def draw_wells(draw: Drawing, wells: list[Well]) -> list[dict]:
    """A deep n-well ring around each isolated well's rows, with its n-tap ring tied to the column of its net.

    The rows' psdm is carried out to the ring's own, and a met1 bridge joins
    the ring's p-tap to the widest row's. The tie is a met1 to met3 stack on the
    n-tap ring's top band, long enough for m3.6, which the column of the deep
    n-well's net (DEEP_WELLS) lands on like a track.
    """
    area = int(round(tech.rule("m3.6") * 1e6))
    grow = tech.nm(tech.rule("psd.5b"))
    drawn = []
    for well in wells:
        kind, inner = well.kind, well.inner
        net = DEEP_WELLS[WELLS[kind]]
        facts = dnwell.draw_dnwell_ring(draw, inner, body=WELLS[kind], well=net)
        edge = facts["footprint"]

        # fill the psdm gap and bridge the p-taps
        hole = well.extent.enlarged(-grow, -grow)
        for box in (db.Region(inner) - db.Region(hole)).each():
            draw.cell.shapes(draw.layer("psdm")).insert(box)
        half = pairs.LANDING // 2
        reach = rings.PTAP.width_nm() // 2
        draw.box("met1", inner.left - reach, well.middle - half, well.extent.left + grow + reach, well.middle + half)

        height = dnwell.NTAP.width_nm()
        width = max(LANDING, tech.snap_up(-(-area // height)))
        width += width % (2 * tech.GRID_NM)
        x = COLUMNS[net] * COLUMN_PITCH
        tie = db.Box(x - width // 2, edge.ntap.top - height, x + width // 2, edge.ntap.top)
        draw_stack(draw, tie, "met1", "met3", name=f"{net} well tie")
        drawn.append({"kind": kind, "net": net, "facts": facts, "tie": tie})

    # Drop the rings' own labels, because every port is labelled once on met3 or met4
    for layer in ("li", "met1"):
        draw.cell.shapes(draw.layer(layer + ".label")).clear()
    return drawn


# merge the VDD wells
def merge_wells(draw: Drawing, built: list[Cell], placed: list[db.Trans]) -> None:
    """Cover the VDD pfet rows with one n-well, because their plates stand closer than nwell.2a."""
    well = db.Box()
    for spec, row, trans in zip(ROWS, built, placed):
        if spec.kind == "pfet":
            well += plate(row).transformed(trans)
    if not well.empty():
        draw.box("nwell", well.left, well.bottom, well.right, well.top)


# keep the wells apart
def check_wells(cell: db.Cell) -> None:
    """Check dnwell.3 between deep n-wells, nwell.7 from a separate n-well to them, and nwell.2a."""
    layout = cell.layout()
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["nwell"]))).merged()
    deep = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["dnwell"]))).merged()
    separate = nwell.not_interacting(deep)
    checks = [
        ("dnwell.3", deep.isolated_check(tech.nm(tech.rule("dnwell.3")))),
        ("nwell.7", separate.separation_check(deep, tech.nm(tech.rule("nwell.7")))),
        ("nwell.2a", nwell.isolated_check(tech.nm(tech.rule("nwell.2a")))),
    ]
    for rule, markers in checks:
        if not markers.is_empty():
            raise RuntimeError(f"wells of {cell.name} break {rule} at {markers.bbox()}")


# label the ports
def label(draw: Drawing, lines: dict[str, db.Box], tracks: dict[str, list[db.Box]]) -> dict[str, tuple[str, db.Box]]:
    pins = {net: ("met4", lines[net]) for net in ("CLKS", "CLKSB", "IN", "OUT")}
    for net in ("VDD", "VSS"):
        pins[net] = ("met3", max(tracks[net], key=lambda box: box.width()))
    for net, (layer, box) in pins.items():
        draw.label(layer, net, box.center().x, box.center().y)

    # The TOP well's and the isolated wells' rings are declared on their nets, which the ring check finds by label
    for net in ("TOP", *WELLS.values()):
        box = lines[net]
        draw.label("met4", net, box.center().x, box.center().y)
    return pins


# declare the rings
def declare(built: list[Cell], placed: list[db.Trans], wells: list[dict]) -> list[dict]:
    entries = []
    for row, trans in zip(built, placed):
        prefix = row.name.removeprefix("bootstrap_") + "_"
        entries += rings.moved(row.facts["rings"], trans, prefix=prefix)
    for well in wells:
        entries += rings.moved(well["facts"]["rings"], db.Trans(), prefix=f"{well['kind']}_well_")
    return entries


# write the netlist
def netlist(name: str, sizes: dict[str, Size]) -> Netlist:
    result = Netlist(name, PORTS)
    for device, size in sizes.items():
        spec = (devices.nfet if size.model == "nfet" else devices.pfet)(size.width_um, size.length_um)
        result.device(device, list(NETS[device]), spec.model,
                      w=spec.parameters["w"], l=spec.parameters["l"], m=size.fingers)
    return result


def bootstrap_switch(sizes: dict[str, Size] | None = None, name: str = "bootstrap_switch") -> Cell:
    """NMOS switch from IN to OUT whose gate a MOS capacitor lifts to IN + VDD while CLKS is high."""
    tech.cell_name(name)
    sizes = dict(SIZES if sizes is None else sizes)
    _check(sizes)
    layout, cell, draw = new_cell(name)
    built = [row_cell(row, sizes) for row in ROWS]
    placed, isolated = place(layout, cell, built)
    wells = draw_wells(draw, isolated)
    merge_wells(draw, built, placed)
    check_wells(cell)
    tracks = _tracks(built, placed)
    for well in wells:
        tracks[well["net"]].append(well["tie"])
    lines = route_columns(draw, tracks)
    pins = label(draw, lines, tracks)

    box = cell.bbox()
    facts = {
        "pins": pins,
        "rows": {row.name: (row, trans) for row, trans in zip(built, placed)},
        "size_nm": (box.width(), box.height()),
        "wells": {well["kind"]: well["facts"] for well in wells},
        "rings": declare(built, placed, wells),
    }
    return Cell(layout, cell, netlist(name, sizes), facts)
