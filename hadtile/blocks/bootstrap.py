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
    # A shared row has no ring of its own and stands in its well's p-tap ring
    shared: bool = False
    dummies: bool = True


ROWS = {row.name: row for row in (
    Row("upper", "upper", ("M11", "M12"), shared=True),
    Row("top", "top", ("M6", "M7")),
    Row("on", "bottom", ("M8", "M21")),
    Row("switch", "bottom", ("M1",)),
    Row("capacitor", "bottom", ("M2",), shared=True, dummies=False),
    Row("cascode", "lower", ("M13",), shared=True),
    Row("follower", "lower", ("M15",)),
    Row("hold", "nfet", ("M5",)),
    Row("weak", "nfet", ("M3",)),
    Row("weak_p", "pfet", ("M4",)),
    Row("on_n", "nfet", ("M9",)),
    Row("on_p", "pfet", ("M10",)),
    Row("release", "nfet", ("M14",)),
    Row("inverter", "nfet", ("M17",)),
    Row("inverter_p", "pfet", ("M16",)),
    Row("delay", "nfet", ("M19",)),
    Row("delay_p", "pfet", ("M18",)),
    Row("slow", "nfet", ("M20",)),
)}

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
    """A finger row of the row's devices as pairs.finger_row draws one, in its ring on the ring's own net.

    A shared row gets no ring. Its dummies reach the sides of its inner box,
    which the well's p-tap ring will stand on.
    """
    shapes = {(sizes[device].model, sizes[device].width_um, sizes[device].length_um) for device in row.devices}
    if len(shapes) != 1:
        raise ValueError(f"the devices of row {row.name} ({', '.join(row.devices)}) must share one model and size")
    (model, width, length), = shapes
    kind = KINDS[row.kind]
    if (model == "pfet") != (row.kind in ("pfet", "top")):
        raise ValueError(f"row {row.name} of {model}s cannot sit in a {kind.name}")
    if row.shared and row.kind not in WELLS:
        raise ValueError(f"row {row.name} can share only an isolated well's p-tap ring, not a {kind.name}")
    supply = kind.net

    dummy = Finger("", supply, supply, supply)
    fingers = [dummy] if row.dummies else []
    for device in row.devices:
        drain, gate, source, _ = NETS[device]
        fingers += [Finger(device, drain, gate, source)] * sizes[device].fingers
    fingers += [dummy] if row.dummies else []

    spec = (devices.nfet if model == "nfet" else devices.pfet)(width, length)
    layout, cell, draw = new_cell(f"bootstrap_{row.name}")
    device = devices.load(layout, spec)
    extra, spread = narrow_spacing(layout, device, width)
    terminals = pairs.place(draw, device, len(fingers), extra)
    routes = pairs.plan(fingers, terminals, supply)
    plates = pairs.cover_dummies(draw, fingers, terminals)
    pairs.route_strips(draw, fingers, terminals, routes, spread)
    pairs.route_gates(draw, fingers, terminals, routes)
    pairs.widen_pads(draw, fingers, terminals, routes)
    ring_facts = pairs.shared_ring(draw, routes) if row.shared else pairs.ring(draw, kind, routes)
    tie_dummies(draw, plates, ring_facts["inner"])
    tracks = pairs.draw_tracks(draw, routes, ring_facts, supply)

    facts = {
        "tracks": tracks,
        "fingers": [(finger, spot.diff) for finger, spot in zip(fingers, terminals)],
        "size_nm": (cell.bbox().width(), cell.bbox().height()),
        "ring": ring_facts,
        "box": ring_facts["inner"] if row.shared else cell.bbox(),
        "device": spec.name,
        "rings": [] if row.shared else [rings.declare(kind, ring_facts)],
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


GAP = tech.nm(tech.rule("nsd.2"))
# The wells' p-tap rings keep difftap.3 from the rows' own rings
MARGIN = tech.nm(tech.rule("difftap.3")) - tech.nm(tech.rule("psd.5b"))
LANDING = smallest_side_nm("met3", "met4")[0]
PITCH = LANDING + tech.nm(tech.rule("m4.2"))
# A gap between two rows of a line that holds one met4 column, each row's track run on into it
JUNCTION = tech.snap_up(LANDING + 2 * tech.nm(tech.rule("m3.2")))


def _snap(value: int) -> int:
    return value // tech.GRID_NM * tech.GRID_NM


def _at(box: db.Box, top: int, left: int | None = None, right: int | None = None) -> db.Trans:
    """The shift that puts box's top and its left or right edge at the given places."""
    x = left - box.left if left is not None else right - box.right
    return db.Trans(_snap(x), _snap(top - box.top))


def track(row: Cell, net: str, lowest: bool = False) -> db.Box:
    """The highest (or lowest) track of net in a row, in the row's own frame."""
    boxes = sorted((box for name, box in row.facts["tracks"] if name == net), key=lambda box: box.bottom)
    if not boxes:
        raise RuntimeError(f"{row.name} has no track of {net}")
    return boxes[0] if lowest else boxes[-1]


def aligned(row: Cell, net: str, other: db.Box, lowest: bool = False) -> int:
    """The shift in y that puts the row's track of net on the other track."""
    return other.bottom - track(row, net, lowest).bottom


@dataclass
class Floorplan:
    """Each row's shift and the inner boxes of the UPPER well and of both halves of the shared well."""

    placed: dict[str, db.Trans]
    upper: db.Box
    bottom: db.Box
    lower: db.Box

    def moved(self, shift: db.Trans) -> Floorplan:
        return Floorplan({name: shift * trans for name, trans in self.placed.items()},
                         self.upper.transformed(shift), self.bottom.transformed(shift),
                         self.lower.transformed(shift))


# place the wells
def place_wells(built: dict[str, Cell]) -> Floorplan:
    """The UPPER well with the TOP row under its band, and the BOTTOM and LOWER halves dnwell.3 to its right.

    The ON row's GATE track lines up with the UPPER row's, so that one met3
    line joins them, and the switch row's lowest BOTTOM rail with the
    capacitor's lowest BOTTOM track.
    """
    box = {name: row.facts["box"] for name, row in built.items()}
    placed = {"upper": _at(box["upper"], left=dnwell.width_nm(), top=-dnwell.width_nm())}
    upper = box["upper"].transformed(placed["upper"])
    edge = dnwell.footprint(upper)
    placed["top"] = _at(box["top"], left=(edge.outer.left + edge.outer.right - box["top"].width()) // 2,
                        top=edge.outer.bottom)

    column = max(box["on"].width(), box["switch"].width())
    height = max(box["capacitor"].height(), box["on"].height() + GAP + box["switch"].height() + 2 * MARGIN)
    inset = upper.left - edge.dnwell.left
    left = edge.dnwell.right + tech.nm(tech.rule("dnwell.3")) + inset
    bottom = db.Box(left, upper.top - height, left + MARGIN + column + GAP + box["capacitor"].width(), upper.top)
    width = max(box["cascode"].width(), box["follower"].width() + 2 * MARGIN)
    start = bottom.right + dnwell.divider_nm()
    lower = db.Box(start, bottom.bottom, start + width, bottom.top)

    placed["capacitor"] = _at(box["capacitor"], right=bottom.right, top=bottom.top)
    gate = track(built["upper"], "GATE").transformed(placed["upper"])
    placed["on"] = db.Trans(bottom.left + MARGIN - box["on"].left, aligned(built["on"], "GATE", gate))
    rail = track(built["capacitor"], "BOTTOM", lowest=True).transformed(placed["capacitor"])
    placed["switch"] = db.Trans(bottom.left + MARGIN - box["switch"].left,
                                aligned(built["switch"], "BOTTOM", rail, lowest=True))
    placed["cascode"] = _at(box["cascode"], left=lower.left, top=lower.top)
    cascode = box["cascode"].transformed(placed["cascode"])
    placed["follower"] = _at(box["follower"], left=(lower.left + lower.right - box["follower"].width()) // 2,
                             top=cascode.bottom - GAP)

    on, switch = (box[name].transformed(placed[name]) for name in ("on", "switch"))
    if on.top > bottom.top - MARGIN or switch.bottom < bottom.bottom + MARGIN or switch.top > on.bottom - GAP:
        raise RuntimeError(f"the ON and switch rows do not fit the BOTTOM well at {on} and {switch}")
    return Floorplan(placed, upper, bottom, lower)


# place the substrate rows
def place_gap(built: dict[str, Cell], plan: Floorplan) -> None:
    """The weak row between the deep n-wells, its IN and BOTTOM tracks on the ON row's, and the inverter under it."""
    box = {name: row.facts["box"] for name, row in built.items()}
    outer = dnwell.footprint(plan.upper).outer.right, dnwell.footprint(plan.bottom + plan.lower).outer.left
    middle = (outer[0] + outer[1]) // 2
    on_in = track(built["on"], "IN").transformed(plan.placed["on"])
    plan.placed["weak"] = db.Trans(_snap(middle - box["weak"].width() // 2 - box["weak"].left),
                                   aligned(built["weak"], "IN", on_in))
    weak = box["weak"].transformed(plan.placed["weak"])
    plan.placed["inverter"] = _at(box["inverter"], left=middle - box["inverter"].width() // 2,
                                  top=weak.bottom - GAP)


def place_line(built: dict[str, Cell], plan: Floorplan, names: list[str], starts: list[int],
               limits: dict[str, int]) -> None:
    """Rows side by side, each at its start, on one y so that their tracks line up.

    limits gives the highest top of each row.
    """
    y = min(limits[name] - built[name].facts["box"].top for name in names)
    for name, x in zip(names, starts):
        plan.placed[name] = db.Trans(_snap(x - built[name].facts["box"].left), _snap(y))


def vdd_reach(plan: Floorplan, top: int) -> int:
    """The rightmost edge of a VDD n-well with the given top that keeps nwell.7 from the shared deep n-well."""
    deep = dnwell.footprint(plan.bottom + plan.lower).dnwell
    rise = max(0, deep.bottom - top)
    space = tech.nm(tech.rule("nwell.7"))
    return _snap(deep.left - int((space * space - rise * rise) ** 0.5) - tech.GRID_NM)


def place_rows(built: dict[str, Cell], plan: Floorplan) -> None:
    """Two lines under the TOP row and the shared well: the delay chain and the strip of substrate rows.

    The upper line holds the slow and delay rows, the lower line the delay
    chain's pfets, then the hold row and the strip under the shared well,
    whose VDD rows reach its n-well band.
    """
    box = {name: row.facts["box"] for name, row in built.items()}
    width = {name: item.width() for name, item in box.items()}
    top_row = box["top"].transformed(plan.placed["top"])
    inverter = box["inverter"].transformed(plan.placed["inverter"])
    place_line(built, plan, ["slow", "delay"], [0, width["slow"] + JUNCTION],
               {"slow": top_row.bottom - GAP, "delay": min(top_row.bottom, inverter.bottom) - GAP})

    tier = min(box[name].transformed(plan.placed[name]).bottom for name in ("slow", "delay")) - GAP
    shared = dnwell.footprint(plan.bottom + plan.lower).outer
    names = ["inverter_p", "delay_p", "hold", "weak_p", "on_p", "on_n", "release"]
    limits = {name: tier for name in names[:3]}
    limits.update({name: shared.bottom - (GAP if KINDS[ROWS[name].kind].net == "VSS" else 0) for name in names[3:]})
    pfets = width["inverter_p"] + JUNCTION + width["delay_p"]
    left = min(0, vdd_reach(plan, tier) - pfets)
    starts = [left, left + width["inverter_p"] + JUNCTION, left + pfets + JUNCTION]
    for name in names[3:]:
        previous = names[names.index(name) - 1]
        starts.append(starts[-1] + width[previous] + GAP)
    place_line(built, plan, names, starts, limits)


def place(built: dict[str, Cell]) -> Floorplan:
    """Every row's shift and the wells' inner boxes, in a frame whose lower left corner is the origin."""
    plan = place_wells(built)
    place_gap(built, plan)
    place_rows(built, plan)
    extent = db.Box()
    for name, trans in plan.placed.items():
        extent += built[name].facts["box"].transformed(trans)
    extent += dnwell.footprint(plan.upper).outer
    extent += dnwell.footprint(plan.bottom + plan.lower).outer
    return plan.moved(db.Trans(-extent.left, -extent.bottom))


# draw the wells
def fill_implant(draw: Drawing, boxes: list[db.Box], inner: db.Box) -> None:
    """Carry the psdm of rows with rings of their own out to the well's p-tap ring.

    A side that stands closer to the ring than psd.1 is filled up to it.
    """
    grow = tech.nm(tech.rule("psd.5b"))
    column = db.Box()
    for box in boxes:
        column += box
    near = tech.nm(tech.rule("psd.1")) + grow
    edges = [column.left - MARGIN, column.bottom - MARGIN, column.right + MARGIN, column.top + MARGIN]
    limits = [inner.left, inner.bottom, inner.right, inner.top]
    for index, (edge, limit) in enumerate(zip(edges, limits)):
        if abs(edge - limit) < near:
            edges[index] = limit
    fill = db.Region(db.Box(*edges) & inner)
    for box in boxes:
        fill -= db.Region(box.enlarged(-grow, -grow))
    draw.cell.shapes(draw.layer("psdm")).insert(fill)


def draw_wells(draw: Drawing, plan: Floorplan, boxes: dict[str, db.Box]) -> dict[str, dict]:
    """The UPPER well's deep n-well ring and the divided one of BOTTOM and LOWER.

    One n-well covers each pair of VDD rows, and the strip's pair reaches up
    to the shared well's band, so that it merges with it.
    """
    wells = {
        "upper": dnwell.draw_dnwell_ring(draw, plan.upper, body=WELLS["upper"], well=DEEP_WELLS["UPPER"]),
        "shared": dnwell.draw_divided_ring(draw, plan.bottom, plan.lower, (WELLS["bottom"], WELLS["lower"]),
                                           DEEP_WELLS["BOTTOM"]),
    }
    if DEEP_WELLS["BOTTOM"] != DEEP_WELLS["LOWER"]:
        raise ValueError("BOTTOM and LOWER share one deep n-well, so they need one well net")
    fill_implant(draw, [boxes["on"], boxes["switch"]], plan.bottom)
    fill_implant(draw, [boxes["follower"]], plan.lower)

    band = wells["shared"]["outer"]
    for pair, reach in ((("inverter_p", "delay_p"), None), (("weak_p", "on_p"), band.bottom)):
        plate = db.Box()
        for name in pair:
            plate += boxes[name]
        top = plate.top if reach is None else reach
        draw.box("nwell", plate.left, plate.bottom, plate.right, top)
    return wells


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


class Wiring:
    """met3 pieces of each net, and met4 columns that land on every piece of their net they cross.

    Columns are drawn last, so that they see every track, line and tie.
    """

    def __init__(self, draw: Drawing, tracks: dict[str, list[db.Box]]):
        self.draw = draw
        self.pieces = {net: list(boxes) for net, boxes in tracks.items()}
        self.columns: list[tuple[str, int, int, int]] = []

    def piece(self, net: str, box: db.Box) -> db.Box:
        self.draw.box("met3", box.left, box.bottom, box.right, box.top)
        self.pieces.setdefault(net, []).append(box)
        return box

    def find(self, net: str, y: int, right_of: int | None = None) -> db.Box:
        """The piece of net whose middle is at y, starting at or right of right_of if given."""
        for box in self.pieces.get(net, []):
            if box.center().y == y and (right_of is None or box.left >= right_of):
                return box
        raise RuntimeError(f"no piece of {net} at y = {y}")

    def run(self, net: str, box: db.Box, x: int) -> db.Box:
        """Run a track on in met3 until it covers a column landing at x."""
        half = LANDING // 2
        return self.piece(net, db.Box(min(box.left, x - half), box.bottom, max(box.right, x + half), box.top))

    def join(self, net: str, first: db.Box, second: db.Box) -> db.Box:
        """One met3 box over two pieces of net side by side."""
        return self.piece(net, first + second)

    def line(self, net: str, y: int, left: int, right: int) -> db.Box:
        """A met3 line centred on y from a column at left to one at right."""
        half = LANDING // 2
        return self.piece(net, db.Box(left - half, y - pairs.TRACK // 2, right + half, y - pairs.TRACK // 2 + pairs.TRACK))

    def tie(self, net: str, box: db.Box) -> None:
        """A met1 to met3 stack over a tap ring's band, which joins the ring to net."""
        draw_stack(self.draw, box, "met1", "met3", name=f"{net} tie")
        self.pieces.setdefault(net, []).append(box)

    def column(self, net: str, x: int, low: int, high: int) -> None:
        """A met4 column at x over the pieces of net whose middles lie from low to high."""
        self.columns.append((net, x, min(low, high), max(low, high)))

    def strap(self, net: str, y: int, xs: list[int]) -> None:
        """A met5 strap centred on y over columns of net at xs, with a via4 on a met4 pad at each."""
        (via,) = [via for via in VIAS if via.layer == "via4"]
        pad = via.size_nm() + 2 * tech.nm(tech.rule("via4.4"))
        end = via.size_nm() // 2 + via.enclosure_nm()
        height = max(tech.nm(tech.rule("m5.1")), via.size_nm() + 2 * via.enclosure_nm())
        placed = {x for name, x, low, high in self.columns if name == net and low <= y <= high}
        if set(xs) - placed:
            raise RuntimeError(f"no {net} column reaches the strap at y = {y} from x = {sorted(set(xs) - placed)}")
        self.draw.box("met5", min(xs) - end, y - height // 2, max(xs) + end, y - height // 2 + height)
        for x in xs:
            self.draw.box("met4", x - pad // 2, y - pad // 2, x - pad // 2 + pad, y - pad // 2 + pad)
            self.draw.box("via4", x - via.size_nm() // 2, y - via.size_nm() // 2,
                          x - via.size_nm() // 2 + via.size_nm(), y - via.size_nm() // 2 + via.size_nm())

    def finish(self) -> dict[str, list[db.Box]]:
        (via,) = [via for via in VIAS if via.layer == "via3"]
        half = LANDING // 2
        area = int(round(tech.rule("m4.4a") * 1e6))
        drawn: dict[str, list[db.Box]] = {}
        for net, x, low, high in self.columns:
            landed = [box for box in self.pieces.get(net, [])
                      if low <= box.center().y <= high and box.left <= x - half and box.right >= x + half]
            crossing = [box for box in self.pieces.get(net, [])
                        if low <= box.center().y <= high and box.left < x + half and box.right > x - half]
            if not landed or {box.center().y for box in crossing} - {box.center().y for box in landed}:
                raise RuntimeError(f"the {net} column at x = {x} meets a piece that does not cover its landing")
            bottom = min([box.bottom for box in landed] + [low - pairs.TRACK // 2])
            top = max([box.top for box in landed] + [high + pairs.TRACK // 2])
            grow = max(0, -(-area // LANDING) - (top - bottom)) // 2
            column = db.Box(x - half, bottom - tech.snap_up(grow), x + half, top + tech.snap_up(grow))
            self.draw.box("met4", column.left, column.bottom, column.right, column.top)
            # one array of cuts where pieces of the net overlap, so that no two arrays cross
            done = db.Region()
            for box in sorted(landed, key=lambda item: -(item & column).area()):
                if not (done & db.Region(box & column)).is_empty():
                    continue
                cut = (box & column).enlarged(-via.enclosure_nm(), -via.enclosure_nm())
                self.draw.cuts("via3", cut, via.size_nm(), via.space_nm())
                done += db.Region(box & column)
            drawn.setdefault(net, []).append(column)
        return drawn


@dataclass
class Placed:
    """The rows as placed, for routing."""

    built: dict[str, Cell]
    plan: Floorplan

    def box(self, name: str) -> db.Box:
        return self.built[name].facts["box"].transformed(self.plan.placed[name])

    def track(self, name: str, net: str, lowest: bool = False) -> db.Box:
        return track(self.built[name], net, lowest).transformed(self.plan.placed[name])

    def tracks(self) -> dict[str, list[db.Box]]:
        found: dict[str, list[db.Box]] = {}
        for name, row in self.built.items():
            for net, box in row.facts["tracks"]:
                found.setdefault(net, []).append(box.transformed(self.plan.placed[name]))
        return found


def slot(box: db.Box, index: int) -> int:
    """The index-th column position over a row, from its left edge."""
    return box.left + tech.snap_up(LANDING // 2 + tech.nm(tech.rule("m3.2"))) + index * PITCH


def middle(box: db.Box) -> int:
    return _snap((box.left + box.right) // 2)


def y_of(box: db.Box) -> int:
    return box.center().y


def tie_length(band: int) -> int:
    """The length of a met1 to met3 stack on a ring band of the given width, even and long enough for m3.6."""
    length = tech.snap_up(max(LANDING, -(-int(round(tech.rule("m3.6") * 1e6)) // band)))
    return length + length % (2 * tech.GRID_NM)


def corridors(bottom: int, top: int, count: int) -> list[int]:
    """Middles of count met3 lines from bottom to top, m3.2 apart, lowest first."""
    pitch = pairs.TRACK + tech.nm(tech.rule("m3.2"))
    if top - bottom < count * pitch - tech.nm(tech.rule("m3.2")):
        raise RuntimeError(f"{count} met3 lines do not fit between {bottom} and {top}")
    return [_snap(bottom + pairs.TRACK // 2 + index * pitch) for index in range(count)]


@dataclass(frozen=True)
class Channels:
    """Line middles: three along the top edge, four along the shared well's lower band, and the ON line."""

    top: list[int]
    bottom: list[int]
    on: int


def channels(rows: Placed, height: int) -> Channels:
    """The met3 lines that run between rows.

    The top lines lie above every row's highest track, the lower ones
    between the strip's rails and the lowest tracks of the shared well, and
    the ON line between the weak row's upper rail and the GATE line.
    """
    space = tech.nm(tech.rule("m3.2"))
    highest = max(rows.track(name, net).top for name, net in (("on", "BOTTOM"), ("capacitor", "TOP"),
                                                               ("cascode", "VDD")))
    top = corridors(highest + space, height - space // 2, 3)
    strip = max(rows.track(name, net).top for name, net in (("on_p", "VDD"), ("weak_p", "VDD"), ("hold", "VSS")))
    lowest = min(rows.track("capacitor", "BOTTOM", lowest=True).bottom, rows.track("switch", "BOTTOM", lowest=True).bottom)
    bottom = corridors(strip + space, lowest - space, 4)
    rail = rows.track("weak", "VSS").top
    return Channels(top, bottom, _snap(rail + space + pairs.TRACK // 2))


# route the gate and the top plate
def route_boost(wiring: Wiring, rows: Placed, lines: Channels, wells: dict[str, dict]) -> dict[str, int]:
    """GATE on one met3 line from the UPPER row to the ON row; TOP, UPPER and VDD on the top lines.

    UPPER's n-tap ring is tied to TOP on its lower band, under the TOP column.
    """
    upper, top_row, on = rows.box("upper"), rows.box("top"), rows.box("on")
    x = {"VDD": slot(upper, 0), "TOP": slot(upper, 2), "GATE": slot(upper, 4), "UPPER": slot(upper, 6),
         "ON": top_row.right - tech.snap_up(LANDING // 2 + tech.nm(tech.rule("m3.2")))}

    gate = wiring.join("GATE", rows.track("upper", "GATE"), rows.track("on", "GATE"))
    wiring.column("GATE", x["GATE"], y_of(rows.track("top", "GATE")), y_of(gate))

    edge = wells["upper"]["footprint"]
    width = tie_length(dnwell.NTAP.width_nm())
    wiring.tie("TOP", db.Box(x["TOP"] - width // 2, edge.ntap.bottom, x["TOP"] + width // 2, edge.ntap_inner.bottom))
    capacitor = rows.box("capacitor")
    x_capacitor = slot(capacitor, 0)
    wiring.line("TOP", lines.top[1], x["TOP"], x_capacitor)
    wiring.column("TOP", x["TOP"], y_of(rows.track("top", "TOP", lowest=True)), lines.top[1])
    wiring.column("TOP", x_capacitor, y_of(rows.track("capacitor", "TOP")), lines.top[1])
    return x


# route the stack
def route_stack(wiring: Wiring, rows: Placed, lines: Channels, x: dict[str, int]) -> dict[str, int]:
    """UPPER from the UPPER row to the cascode and follower, LOWER down to the release row.

    Each well's p-tap ring is tied to its body on a side band, where the
    shared row's body track ends.
    """
    cascode, follower, release = rows.box("cascode"), rows.box("follower"), rows.box("release")
    lower = {"LOWER": slot(release, 0), "VDD": slot(follower, 3), "UPPER": slot(follower, 5)}
    for name in lower.values():
        if not (max(cascode.left, follower.left) < name < min(cascode.right, follower.right)):
            raise RuntimeError(f"a column of the lower well at {name} misses the cascode or follower row")

    upper_track = rows.track("upper", "UPPER")
    band = dnwell.PTAP.width_nm()
    height = tie_length(band)
    for net, track_box, side in (("UPPER", upper_track, "left"), ("LOWER", rows.track("cascode", "LOWER"), "right")):
        edge = track_box.left - band if side == "left" else track_box.right
        wiring.tie(net, db.Box(edge, track_box.bottom, edge + band, track_box.bottom + height))

    wiring.line("UPPER", lines.top[0], x["UPPER"], lower["UPPER"])
    wiring.column("UPPER", x["UPPER"], y_of(upper_track), lines.top[0])
    wiring.column("UPPER", lower["UPPER"], y_of(rows.track("follower", "UPPER")), lines.top[0])
    wiring.column("LOWER", lower["LOWER"], y_of(rows.track("release", "LOWER")), y_of(rows.track("cascode", "LOWER")))
    return lower


# route the switch, its input and the boost capacitor's bottom plate
def route_switch(wiring: Wiring, rows: Placed, lines: Channels, height: int) -> dict[str, int]:
    """IN and BOTTOM on straight lines from the weak row to the ON row; columns over the switch rows.

    IN enters at the top edge and OUT leaves at the bottom edge, each on its
    met4 column. The BOTTOM well's p-tap ring is tied to the BOTTOM line on
    its left band.
    """
    on, switch = rows.box("on"), rows.box("switch")
    x = {"IN": slot(on, 0), "ON": slot(on, 1), "GATE": slot(on, 2), "BOTTOM": slot(on, 3), "OUT": slot(on, 5)}
    wiring.join("IN", rows.track("weak", "IN"), rows.track("on", "IN"))
    weak_bottom = rows.track("weak", "BOTTOM")
    bottom = wiring.join("BOTTOM", weak_bottom, wiring.find("BOTTOM", y_of(weak_bottom), right_of=rows.box("on").left))

    band = dnwell.PTAP.width_nm()
    inner = rows.plan.bottom
    wiring.tie("BOTTOM", db.Box(inner.left - band, bottom.bottom, inner.left, bottom.bottom + tie_length(band)))
    wiring.join("BOTTOM", rows.track("switch", "BOTTOM", lowest=True), rows.track("capacitor", "BOTTOM", lowest=True))

    wiring.column("GATE", x["GATE"], y_of(rows.track("switch", "GATE")), y_of(rows.track("on", "GATE")))
    wiring.column("IN", x["IN"], lines.bottom[3], height - pairs.TRACK // 2)
    wiring.column("OUT", x["OUT"], pairs.TRACK // 2, y_of(rows.track("switch", "OUT")))
    wiring.column("BOTTOM", x["BOTTOM"], y_of(rows.track("hold", "BOTTOM")), y_of(rows.track("on", "BOTTOM")))

    weak_p, on_n, capacitor = rows.box("weak_p"), rows.box("on_n"), rows.box("capacitor")
    wiring.column("BOTTOM", slot(weak_p, 0), y_of(rows.track("weak_p", "BOTTOM")),
                  y_of(rows.track("capacitor", "BOTTOM")))
    x_on_n = middle(db.Box(on_n.left, 0, capacitor.right, 0))
    wiring.column("BOTTOM", x_on_n, y_of(rows.track("on_n", "BOTTOM")), y_of(rows.track("capacitor", "BOTTOM", lowest=True)))
    wiring.line("IN", lines.bottom[3], x["IN"], slot(weak_p, 2))
    wiring.column("IN", slot(weak_p, 2), y_of(rows.track("weak_p", "IN")), lines.bottom[3])
    return x


# route ON
def route_on(wiring: Wiring, rows: Placed, lines: Channels, boost: dict[str, int], switch: dict[str, int]) -> None:
    """ON from the TOP row over the gap to a column on the shared well's left band, and down to the strip."""
    on, on_p = rows.box("on"), rows.box("on_p")
    x_band = rows.plan.bottom.left - dnwell.PTAP.width_nm() - tech.snap_up(LANDING // 2 + tech.nm(tech.rule("m3.2")))
    line = wiring.line("ON", lines.on, boost["ON"], x_band)
    run = wiring.run("ON", rows.track("on", "ON"), x_band)
    # the line and the run stand closer than m3.2, so they are joined over the column
    wiring.piece("ON", db.Box(x_band - LANDING // 2, run.bottom, x_band + LANDING // 2, line.top))
    wiring.column("ON", boost["ON"], y_of(rows.track("top", "ON")), lines.on)
    wiring.column("ON", x_band, y_of(rows.track("on", "ON")), lines.on)

    wiring.column("ON", switch["ON"], lines.bottom[2], y_of(rows.track("on", "ON")))
    x_strip = slot(on_p, 0)
    wiring.line("ON", lines.bottom[2], switch["ON"], x_strip)
    wiring.column("ON", x_strip, y_of(rows.track("on_p", "ON")), lines.bottom[2])
    for net in ("ON", "CLKS"):
        wiring.join(net, rows.track("on_p", net), rows.track("on_n", net))


# route the delay chain
def route_delay(wiring: Wiring, rows: Placed) -> dict[str, int]:
    """SLOW, INVX and DELAY in the junctions of the two lines, and INVX up to the inverter row."""
    slow, delay, inverter_p, delay_p, hold, inverter = (rows.box(name) for name in (
        "slow", "delay", "inverter_p", "delay_p", "hold", "inverter"))
    junction = {"SLOW": middle(db.Box(slow.right, 0, delay.left, 0)),
                "INVX": middle(db.Box(inverter_p.right, 0, delay_p.left, 0)),
                "DELAY": middle(db.Box(delay_p.right, 0, hold.left, 0))}
    runs = [("SLOW", "slow", "SLOW"), ("SLOW", "delay", "SLOW"), ("INVX", "inverter_p", "INVX"),
            ("INVX", "delay_p", "INVX"), ("DELAY", "delay_p", "DELAY"), ("DELAY", "hold", "DELAY"),
            ("DELAY", "delay", "DELAY")]
    for net, name, column in runs:
        wiring.run(net, rows.track(name, net), junction[column])
    wiring.column("SLOW", junction["SLOW"], y_of(rows.track("delay", "SLOW")), y_of(rows.track("slow", "SLOW")))
    wiring.column("INVX", junction["INVX"], y_of(rows.track("inverter_p", "INVX")), y_of(rows.track("delay_p", "INVX")))
    wiring.column("DELAY", junction["DELAY"], y_of(rows.track("delay_p", "DELAY")), y_of(rows.track("delay", "DELAY")))

    shared = db.Box(max(delay_p.left, delay.left, inverter.left), 0, min(delay_p.right, delay.right, inverter.right), 0)
    x = {"INVX": slot(shared, 0), "VSS": slot(shared, 1)}
    wiring.column("INVX", x["INVX"], y_of(rows.track("delay_p", "INVX")), y_of(rows.track("inverter", "INVX")))
    for lowest in (False, True):
        wiring.join("VSS", rows.track("slow", "VSS", lowest), rows.track("delay", "VSS", lowest))
    wiring.join("VDD", rows.track("inverter_p", "VDD"), rows.track("delay_p", "VDD"))
    return x


# route the clocks and the supplies
def route_supplies(wiring: Wiring, rows: Placed, lines: Channels, wells: dict[str, dict], boost: dict[str, int],
                   lower: dict[str, int], delay: dict[str, int]) -> None:
    """VDD along the top edge and under the shared well, VSS and CLKS under it, CLKSB on a met5 strap.

    The shared well's n-tap ring is tied to VDD on its upper band, under the
    top VDD line.
    """
    inverter, hold, inverter_p, weak_p = (rows.box(name) for name in ("inverter", "hold", "inverter_p", "weak_p"))
    on_p, on_n, release = rows.box("on_p"), rows.box("on_n"), rows.box("release")

    wiring.line("VDD", lines.top[2], boost["VDD"], lower["VDD"])
    wiring.column("VDD", boost["VDD"], y_of(rows.track("inverter_p", "VDD", lowest=True)), lines.top[2])
    edge = wells["shared"]["footprint"]
    width = tie_length(dnwell.NTAP.width_nm())
    tie = db.Box(lower["VDD"] - width // 2, edge.ntap_inner.top, lower["VDD"] + width // 2, edge.ntap.top)
    wiring.tie("VDD", tie)
    wiring.piece("VDD", db.Box(tie.left, tie.bottom, tie.right, lines.top[2]))
    wiring.column("VDD", lower["VDD"], lines.bottom[3], lines.top[2])
    x_vdd = slot(on_p, 2)
    wiring.line("VDD", lines.bottom[3], x_vdd, lower["VDD"])
    wiring.column("VDD", x_vdd, y_of(rows.track("on_p", "VDD")), lines.bottom[3])
    wiring.join("VDD", rows.track("weak_p", "VDD"), rows.track("on_p", "VDD"))

    x_vss = slot(db.Box(hold.left, 0, inverter.right, 0), 0)
    wiring.column("VSS", delay["VSS"], y_of(rows.track("delay", "VSS", lowest=True)), y_of(rows.track("weak", "VSS")))
    wiring.column("VSS", x_vss, y_of(rows.track("hold", "VSS")), y_of(rows.track("inverter", "VSS", lowest=True)))
    x_vss_strip = slot(on_n, 4)
    wiring.line("VSS", lines.bottom[0], x_vss, x_vss_strip)
    wiring.column("VSS", x_vss_strip, y_of(rows.track("on_n", "VSS")), lines.bottom[0])
    wiring.join("VSS", rows.track("on_n", "VSS"), rows.track("release", "VSS"))

    x_gap = x_vss + PITCH + PITCH // 2
    wiring.column("CLKS", x_gap, lines.bottom[1], y_of(rows.track("weak", "CLKS")))
    x_clks = slot(on_p, 1)
    wiring.line("CLKS", lines.bottom[1], x_gap, x_clks)
    wiring.column("CLKS", x_clks, y_of(rows.track("on_p", "CLKS")), lines.bottom[1])

    strap = _snap(min(hold.bottom, inverter_p.bottom) + tech.nm(tech.rule("m5.1")) // 2 + tech.GRID_NM * 40)
    columns = [slot(inverter_p, 1), inverter.right - tech.snap_up(LANDING // 2 + tech.nm(tech.rule("m3.2"))),
               slot(weak_p, 6), slot(release, 6)]
    for name, position in zip(("inverter_p", "inverter", "weak_p", "release"), columns):
        wiring.column("CLKSB", position, strap, y_of(rows.track(name, "CLKSB")))
    wiring.strap("CLKSB", strap, columns)


# label the ports
def label(draw: Drawing, columns: dict[str, list[db.Box]], wiring: Wiring,
          lines: Channels) -> dict[str, tuple[str, db.Box]]:
    """IN at the top edge and OUT at the bottom edge on their columns, the clocks on theirs, VDD and VSS on met3.

    The well nets are labelled too, because the ring check finds a ring's net by its label.
    """
    pins = {
        "IN": ("met4", max(columns["IN"], key=lambda box: box.top)),
        "OUT": ("met4", min(columns["OUT"], key=lambda box: box.bottom)),
        "CLKS": ("met4", max(columns["CLKS"], key=lambda box: box.height())),
        "CLKSB": ("met4", max(columns["CLKSB"], key=lambda box: box.height())),
        "VDD": ("met3", wiring.find("VDD", lines.top[2])),
        "VSS": ("met3", wiring.find("VSS", lines.bottom[0])),
    }
    for net, (layer, box) in pins.items():
        y = box.top - pairs.TRACK // 2 if net == "IN" else box.bottom + pairs.TRACK // 2 if net == "OUT" \
            else box.center().y
        draw.label(layer, net, box.center().x, y)
    for net in ("TOP", *WELLS.values()):
        box = max(columns[net], key=lambda box: box.height())
        draw.label("met4", net, box.center().x, box.center().y)
    return pins


# declare the rings
def declare(built: dict[str, Cell], plan: Floorplan, wells: dict[str, dict]) -> list[dict]:
    entries = []
    for name, row in built.items():
        entries += rings.moved(row.facts["rings"], plan.placed[name], prefix=f"{name}_")
    entries += rings.moved(wells["upper"]["rings"], db.Trans(), prefix="upper_well_")
    for entry in wells["shared"]["rings"]:
        side, rest = entry["name"].split("_", 1)
        entries.append(dict(entry, name=f"{'bottom' if side == 'left' else 'lower'}_well_{rest}"))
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
    built = {row_name: row_cell(row, sizes) for row_name, row in ROWS.items()}
    plan = place(built)

    layout, cell, draw = new_cell(name)
    for row_name, trans in plan.placed.items():
        child = layout.create_cell(built[row_name].name)
        child.copy_tree(built[row_name].cell)
        strip_labels(layout, child)
        cell.insert(db.CellInstArray(child.cell_index(), trans))
    rows = Placed(built, plan)
    boxes = {row_name: rows.box(row_name) for row_name in built}
    wells = draw_wells(draw, plan, boxes)
    check_wells(cell)
    for layer in ("li", "met1"):
        draw.cell.shapes(draw.layer(layer + ".label")).clear()

    height = cell.bbox().top
    lines = channels(rows, height)
    wiring = Wiring(draw, rows.tracks())
    boost = route_boost(wiring, rows, lines, wells)
    lower = route_stack(wiring, rows, lines, boost)
    switch = route_switch(wiring, rows, lines, height)
    route_on(wiring, rows, lines, boost, switch)
    delay = route_delay(wiring, rows)
    route_supplies(wiring, rows, lines, wells, boost, lower, delay)
    columns = wiring.finish()
    pins = label(draw, columns, wiring, lines)

    box = cell.bbox()
    facts = {
        "pins": pins,
        "rows": {row_name: (built[row_name], plan.placed[row_name]) for row_name in built},
        "size_nm": (box.width(), box.height()),
        "wells": wells,
        "plan": plan,
        "pieces": [(net, piece) for net, pieces in wiring.pieces.items() for piece in pieces],
        "rings": declare(built, plan, wells),
    }
    return Cell(layout, cell, netlist(name, sizes), facts)
