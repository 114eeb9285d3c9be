"""Bootstrapped sampling switch"""

from __future__ import annotations

from dataclasses import dataclass, replace

import klayout.db as db

from hadtile import devices, tech
from hadtile.blocks.comparator import stack
from hadtile.layout import Cell, Drawing, Netlist, new_cell
from hadtile.primitives import pairs, rings
from hadtile.primitives.pairs import Finger
from hadtile.primitives.via_stack import VIAS, smallest_side_nm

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
    "M3": Size("nfet", 2, 1.0),
    "M4": Size("pfet", 4, 1.0),
    "M5": Size("nfet", 4, 1.0),
    "M6": Size("pfet", 1, 2.0),
    "M7": Size("pfet", 4, 2.0),
    "M8": Size("nfet", 1, 2.0),
    "M9": Size("nfet", 3, 1.0),
    "M10": Size("pfet", 3, 1.0),
    "M11": Size("nfet", 2, 2.0),
    "M12": Size("nfet", 2, 2.0),
    "M13": Size("nfet", 8, 2.0),
    "M14": Size("nfet", 2, 1.0),
    "M15": Size("pfet", 1, 1.0),
}

# Terminals: drain, gate, source, body
NETS = {
    "M1": ("OUT", "GATE", "IN", "VSS"),
    "M2": ("BOTTOM", "TOP", "BOTTOM", "VSS"),
    "M3": ("BOTTOM", "CLKS", "IN", "VSS"),
    "M4": ("BOTTOM", "CLKSB", "IN", "VDD"),
    "M5": ("BOTTOM", "CLKSB", "VSS", "VSS"),
    "M6": ("TOP", "GATE", "VDD", "TOP"),
    "M7": ("GATE", "ON", "TOP", "TOP"),
    "M8": ("ON", "GATE", "BOTTOM", "VSS"),
    "M9": ("ON", "CLKS", "BOTTOM", "VSS"),
    "M10": ("ON", "CLKS", "VDD", "VDD"),
    "M11": ("GATE", "GATE", "UPPER", "VSS"),
    "M12": ("GATE", "VDD", "UPPER", "VSS"),
    "M13": ("UPPER", "VDD", "LOWER", "VSS"),
    "M14": ("LOWER", "CLKSB", "VSS", "VSS"),
    "M15": ("LOWER", "CLKSB", "VDD", "VDD"),
}

# The pfets that carry the boosted top plate sit in a well of their own on TOP
TOP_RING = replace(rings.NTAP, net="TOP", name="top_nwell_ring")
KINDS = {"nfet": rings.PTAP, "pfet": rings.NTAP, "top": TOP_RING}


@dataclass(frozen=True)
class Row:
    name: str
    kind: str
    devices: tuple[str, ...]
    flipped: tuple[str, ...] = ()


# Rows from the top edge down. The TOP well and the VDD well stand at the two
# ends, so that the NMOS rows keep them far beyond nwell.2a.
ROWS = (
    Row("bootstrap_top", "top", ("M6", "M7")),
    Row("bootstrap_capacitor", "nfet", ("M2",)),
    Row("bootstrap_switch_row", "nfet", ("M1",)),
    Row("bootstrap_stack", "nfet", ("M11", "M12", "M13", "M8")),
    # M9 is flipped so that BOTTOM, its source, leaves upward with the drains of M3 and M5
    Row("bootstrap_clock", "nfet", ("M3", "M9", "M5", "M14"), flipped=("M9",)),
    Row("bootstrap_supply", "pfet", ("M4", "M10", "M15")),
)

# met4 columns, in column pitches left (-) or right (+) of the centre line
COLUMNS = {
    "CLKS": -6, "CLKSB": -5, "LOWER": -4, "ON": -3, "VSS": -2, "BOTTOM": -1,
    "GATE": 0, "TOP": 1, "VDD": 2, "IN": 3, "OUT": 4,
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
    smallest, rules = pairs.smallest_width_nm()
    if tech.nm(width) < smallest:
        raise ValueError(f"{model} width {width} um is below {smallest / 1000:g} um ({rules})")

    dummy = Finger("", supply, supply, supply)
    fingers = [dummy]
    for device in row.devices:
        drain, gate, source, _ = NETS[device]
        fingers += [Finger(device, drain, gate, source, device in row.flipped)] * sizes[device].fingers
    fingers.append(dummy)

    spec = (devices.nfet if model == "nfet" else devices.pfet)(width, length)
    layout, cell, draw = new_cell(row.name)
    device = devices.load(layout, spec)
    terminals = pairs.place(draw, device, len(fingers))
    routes = pairs.plan(fingers, terminals, supply)
    plates = pairs.cover_dummies(draw, fingers, terminals)
    pairs.route_strips(draw, fingers, terminals, routes)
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


# keep the wells apart
def check_wells(built: list[Cell], placed: list[db.Trans]) -> None:
    """Check that the two wells keep nwell.2a apart, because one is on TOP and the other on VDD."""
    wells = []
    for row, trans in zip(built, placed):
        plate = db.Region(row.cell.begin_shapes_rec(row.layout.layer(*tech.LAYERS["nwell"]))).bbox()
        if not plate.empty():
            wells.append(plate.transformed(trans))
    space = tech.nm(tech.rule("nwell.2a"))
    for index, first in enumerate(wells):
        for second in wells[index + 1:]:
            if first.enlarged(space - 1, space - 1).overlaps(second):
                raise RuntimeError(f"n-wells {first} and {second} are within nwell.2a")


# label the ports
def label(draw: Drawing, lines: dict[str, db.Box], tracks: dict[str, list[db.Box]]) -> dict[str, tuple[str, db.Box]]:
    pins = {net: ("met4", lines[net]) for net in ("CLKS", "CLKSB", "IN", "OUT")}
    for net in ("VDD", "VSS"):
        pins[net] = ("met3", max(tracks[net], key=lambda box: box.width()))
    for net, (layer, box) in pins.items():
        draw.label(layer, net, box.center().x, box.center().y)

    # The TOP well's ring is declared on TOP, which the ring check finds by its label
    box = lines["TOP"]
    draw.label("met4", "TOP", box.center().x, box.center().y)
    return pins


# declare the rows' rings
def declare(built: list[Cell], placed: list[db.Trans]) -> list[dict]:
    entries = []
    for row, trans in zip(built, placed):
        prefix = row.name.removeprefix("bootstrap_") + "_"
        entries += rings.moved(row.facts["rings"], trans, prefix=prefix)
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
    placed = stack(layout, cell, built)
    check_wells(built, placed)
    tracks = _tracks(built, placed)
    lines = route_columns(draw, tracks)
    pins = label(draw, lines, tracks)

    box = cell.bbox()
    facts = {
        "pins": pins,
        "rows": {row.name: (row, trans) for row, trans in zip(built, placed)},
        "size_nm": (box.width(), box.height()),
        "rings": declare(built, placed),
    }
    return Cell(layout, cell, netlist(name, sizes), facts)
