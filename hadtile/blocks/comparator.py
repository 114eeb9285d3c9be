"""StrongARM comparator"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hadtile import devices, tech
from hadtile.blocks.dac import strip_labels
from hadtile.layout import Cell, Drawing, Netlist, new_cell
from hadtile.primitives import pairs, rings
from hadtile.primitives.pairs import Finger
from hadtile.primitives.via_stack import VIAS, smallest_side_nm

PORTS = ["CLK", "INP", "INN", "OUTP", "OUTN", "VALID", "VDD", "VSS"]


@dataclass(frozen=True)
class Size:
    model: str
    fingers: int
    width_um: float


# Finger width of the VALID buffer. A finger row draws nothing under 0.78 um,
# so its first stage uses the nfet of inverter_x2 (0.84 um) and the second
# stage, which drives the SAR clock, twice inverter_x2. The OUTP and OUTN
# buffers share the NAND's rows and so take their 1 um fingers.
BUFFER_UM = 0.84

# Device sizes, fingers x width (um), all at pairs.LENGTH_UM. The matched
# pairs take the sizes of their own cells.
SIZES = {
    "MT": Size("nfet", 2, 2.0),
    "M1": Size("nfet", *pairs.INPUT_PAIR),
    "M2": Size("nfet", *pairs.INPUT_PAIR),
    "M3": Size("nfet", *pairs.LATCH_PAIR),
    "M4": Size("nfet", *pairs.LATCH_PAIR),
    "M5": Size("pfet", *pairs.LATCH_PAIR_P),
    "M6": Size("pfet", *pairs.LATCH_PAIR_P),
    "M7": Size("pfet", 1, 1.0),
    "M8": Size("pfet", 1, 1.0),
    "M9": Size("pfet", 1, 1.0),
    "M10": Size("pfet", 1, 1.0),
    "M11": Size("pfet", 1, 1.0),
    "M12": Size("pfet", 1, 1.0),
    "M13": Size("nfet", 1, 1.0),
    "M14": Size("nfet", 1, 1.0),
    "M15": Size("nfet", 1, 1.0),
    "M16": Size("nfet", 1, 1.0),
    "M17": Size("pfet", 2, 1.0),
    "M18": Size("pfet", 2, 1.0),
    "M19": Size("nfet", 1, BUFFER_UM),
    "M20": Size("pfet", 1, BUFFER_UM),
    "M21": Size("nfet", 2, BUFFER_UM),
    "M22": Size("pfet", 4, BUFFER_UM),
}

# Terminals: drain, gate, source; the body is the supply of the model
NETS = {
    "MT": ("TAIL", "CLK", "VSS"),
    "M1": ("DP", "INP", "TAIL"),
    "M2": ("DN", "INN", "TAIL"),
    "M3": ("LATCHN", "LATCHP", "DP"),
    "M4": ("LATCHP", "LATCHN", "DN"),
    "M5": ("LATCHN", "LATCHP", "VDD"),
    "M6": ("LATCHP", "LATCHN", "VDD"),
    "M7": ("LATCHN", "CLK", "VDD"),
    "M8": ("LATCHP", "CLK", "VDD"),
    "M9": ("DP", "CLK", "VDD"),
    "M10": ("DN", "CLK", "VDD"),
    "M11": ("DONE", "LATCHP", "VDD"),
    "M12": ("DONE", "LATCHN", "VDD"),
    "M13": ("DONE", "LATCHP", "MID"),
    "M14": ("MID", "LATCHN", "VSS"),
    "M15": ("OUTP", "LATCHN", "VSS"),
    "M16": ("OUTN", "LATCHP", "VSS"),
    "M17": ("OUTP", "LATCHN", "VDD"),
    "M18": ("OUTN", "LATCHP", "VDD"),
    "M19": ("DONEB", "DONE", "VSS"),
    "M20": ("DONEB", "DONE", "VDD"),
    "M21": ("VALID", "DONEB", "VSS"),
    "M22": ("VALID", "DONEB", "VDD"),
}

BODY = {"nfet": "VSS", "pfet": "VDD"}

# met4 columns, in column pitches left (-) or right (+) of the centre line.
# Each differential pair sits symmetric about the line, and VSS columns on
# both sides shield DP and DN from the buffers and the inputs. VDD stands
# outermost, because the VALID buffer's NMOS row below the PMOS rows puts VSS
# over the whole height.
COLUMNS = {
    "TAIL": (0,), "CLK": (0,),
    "LATCHP": (-1,), "LATCHN": (1,),
    "DP": (-2,), "DN": (2,),
    "VSS": (-3, 3), "VDD": (-7, 7),
    "DONE": (-4,), "DONEB": (4,),
    "OUTP": (-5,), "OUTN": (5,),
    "VALID": (-6,),
}
DIFFERENTIAL = (("DP", "DN"), ("LATCHP", "LATCHN"), ("OUTP", "OUTN"))
MATCHED = (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M15", "M16"), ("M17", "M18"))
INPUT_PAD = 760  # width of the INP and INN met4 pads at the top edge

# rows placed upside down
MIRRORED = ("comparator_tail",)

LANDING = smallest_side_nm("met3", "met4")[0]
COLUMN_PITCH = LANDING + tech.nm(tech.rule("m4.2"))


def _check(sizes: dict[str, Size]) -> None:
    if set(sizes) != set(SIZES):
        raise ValueError(f"sizes must name exactly {', '.join(SIZES)}")
    for name, size in sizes.items():
        if size.model != SIZES[name].model:
            raise ValueError(f"{name} must be a {SIZES[name].model}, not {size.model}")
        if isinstance(size.fingers, bool) or not isinstance(size.fingers, int) or size.fingers < 1:
            raise ValueError(f"{name} needs a whole number of fingers, not {size.fingers!r}")
    for group in MATCHED:
        first, second = (sizes[name] for name in group)
        if first != second:
            raise ValueError(f"{group[0]} and {group[1]} are a matched pair and must be the same size")


def _row(name: str, sizes: dict[str, Size], order: list[str], flipped: tuple[str, ...] = ()) -> Cell:
    """A finger row of the named devices, each device's fingers side by side, in one size."""
    models = {sizes[device].model for device in order}
    widths = {sizes[device].width_um for device in order}
    if len(models) != 1 or len(widths) != 1:
        raise ValueError(f"the devices of row {name} ({', '.join(order)}) must share one model and width")
    model, width = models.pop(), widths.pop()
    supply = BODY[model]
    dummy = Finger("", supply, supply, supply)
    fingers = [dummy]
    for device in order:
        drain, gate, source = NETS[device]
        fingers += [Finger(device, drain, gate, source, device in flipped)] * sizes[device].fingers
    fingers.append(dummy)
    return pairs.finger_row(name, model, width, pairs.LENGTH_UM, fingers)


# build the rows
def rows(sizes: dict[str, Size]) -> list[Cell]:
    """The rows from the top edge down: NMOS, then PMOS, then the VALID buffer's PMOS and NMOS rows."""
    pair = sizes["M1"]
    latch = sizes["M3"]
    latch_p = sizes["M5"]
    return [
        pairs.input_pair(pair.fingers, pair.width_um, pairs.LENGTH_UM, name="comparator_input_pair"),
        _row("comparator_tail", sizes, ["MT"]),
        # the latch pairs' library cells name their drains OUTP and OUTN, which are the buffers' outputs here
        pairs.matched_pair("comparator_latch_pair", "nfet", latch.width_um, pairs.LENGTH_UM, latch.fingers,
                           ("M3", *NETS["M3"]), ("M4", *NETS["M4"])),
        # M14 is flipped so that MID, its drain and M13's source, runs below the
        # row. The output buffers share the NAND's gates, and M16 and M18 are
        # flipped so that OUTN runs below the row as OUTP runs above it.
        _row("comparator_nand_n", sizes, ["M13", "M14", "M15", "M16"], flipped=("M14", "M16")),
        _row("comparator_nand_p", sizes, ["M11", "M12", "M17", "M18"], flipped=("M18",)),
        pairs.matched_pair("comparator_latch_pair_p", "pfet", latch_p.width_um, pairs.LENGTH_UM, latch_p.fingers,
                           ("M5", *NETS["M5"]), ("M6", *NETS["M6"])),
        # M10 and M8 are flipped, so that DN and LATCHP run below the row as DP
        # and LATCHN run above it, each pair the same distance from CLK
        _row("comparator_precharge", sizes, ["M9", "M7", "M10", "M8"], flipped=("M10", "M8")),
        # the VALID buffer below the latch, so that the latch nodes' columns stay short
        _row("comparator_valid_p", sizes, ["M20", "M22"]),
        _row("comparator_valid_n", sizes, ["M19", "M21"]),
    ]


# stack the rows
def stack(layout: db.Layout, cell: db.Cell, built: list[Cell]) -> list[db.Trans]:
    """Stack the rows centred on x = 0, their edges nsd.2 apart, and unlabel them.

    The tail row is turned upside down, so that its TAIL track faces the input
    pair and its CLK track the rows below, and both share the centre column.
    """
    gap = tech.nm(tech.rule("nsd.2"))
    top = 0
    placed = []
    for row in built:
        child = layout.create_cell(row.name)
        child.copy_tree(row.cell)
        strip_labels(layout, child)
        turn = db.Trans(db.Trans.M0 if row.name in MIRRORED else db.Trans.R0, 0, 0)
        box = row.cell.bbox().transformed(turn)
        shift = (box.left + box.right) // 2 // tech.GRID_NM * tech.GRID_NM
        trans = db.Trans(-shift, top - box.top) * turn
        cell.insert(db.CellInstArray(child.cell_index(), trans))
        placed.append(trans)
        top = top - box.height() - gap
    return placed


# merge the n-wells
def merge_wells(draw: Drawing, built: list[Cell], placed: list[db.Trans]) -> db.Box | None:
    """Cover the PMOS rows with one n-well, because their plates stand closer than nwell.2a."""
    well = db.Box()
    for row, trans in zip(built, placed):
        plate = db.Region(row.cell.begin_shapes_rec(row.layout.layer(*tech.LAYERS["nwell"]))).bbox()
        if not plate.empty():
            well += plate.transformed(trans)
    if well.empty():
        return None
    draw.box("nwell", well.left, well.bottom, well.right, well.top)
    return well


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


def _column_x(pitches: int) -> int:
    return pitches * COLUMN_PITCH


# route the columns
def route_columns(draw: Drawing, tracks: dict[str, list[db.Box]]) -> dict[str, list[db.Box]]:
    """Join every row's track of a net with met4 columns and a via3 on each track.

    A track that stops short of a column is run on in met3 to reach it.
    """
    for net in COLUMNS:
        if net not in tracks:
            raise RuntimeError(f"no row has a track of {net}")

    # each column of a differential pair spans both, so that the two are equally long
    spans = {net: (min(box.bottom for box in boxes), max(box.top for box in boxes)) for net, boxes in tracks.items()}
    for first, second in DIFFERENTIAL:
        both = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
        spans[first] = spans[second] = both

    lines: dict[str, list[db.Box]] = {}
    for net, positions in COLUMNS.items():
        xs = [_column_x(position) for position in positions]
        reach = db.Box(min(xs) - LANDING // 2, 0, max(xs) + LANDING // 2, 0)
        boxes = tracks[net]
        for box in boxes:
            if box.left > reach.left or box.right < reach.right:
                draw.box("met3", min(box.left, reach.left), box.bottom, max(box.right, reach.right), box.top)
            for x in xs:
                _via3(draw, db.Box(x - LANDING // 2, box.bottom, x + LANDING // 2, box.top))
        bottom, top = spans[net]
        lines[net] = [draw.box("met4", x - LANDING // 2, bottom, x + LANDING // 2, top) for x in xs]

    # columns that share a position must stand apart in y
    space = tech.nm(tech.rule("m4.2"))
    drawn = [(net, line) for net, group in lines.items() for line in group]
    for index, (net, line) in enumerate(drawn):
        for other, second in drawn[index + 1:]:
            if line.enlarged(space - 1, space - 1).overlaps(second):
                raise RuntimeError(f"the {net} and {other} columns are within m4.2 at x = {line.center().x}")
    return lines


# bring the inputs to the top edge
def route_inputs(draw: Drawing, tracks: dict[str, list[db.Box]], lines: dict[str, list[db.Box]],
                 edge: int) -> dict[str, db.Box]:
    """A met4 pad for INP left of the centre line and INN right of it, outside the supply columns.

    Both pads run from the lower input track to the top edge, so that they
    cross the same tracks of the input pair.
    """
    (inp,), (inn,) = tracks["INP"], tracks["INN"]
    bottom = min(inp.bottom, inn.bottom)
    offset = _column_x(max(COLUMNS["VSS"])) + LANDING // 2 + tech.nm(tech.rule("m4.2")) + INPUT_PAD // 2
    space = tech.nm(tech.rule("m4.2"))
    pads = {}
    for net, track, sign in (("INP", inp, -1), ("INN", inn, 1)):
        pad = db.Box(sign * offset - INPUT_PAD // 2, bottom, sign * offset + INPUT_PAD // 2, edge)
        if track.left > pad.left or track.right < pad.right:
            raise RuntimeError(f"the {net} pad {pad} misses its track {track}")
        for other, group in lines.items():
            if any(pad.enlarged(space - 1, space - 1).overlaps(line) for line in group):
                raise RuntimeError(f"the {net} pad {pad} is within m4.2 of the {other} column")
        _via3(draw, db.Box(pad.left, track.bottom, pad.right, track.top))
        pads[net] = draw.box("met4", pad.left, pad.bottom, pad.right, pad.top)
    return pads


# label the ports
def label(draw: Drawing, lines: dict[str, list[db.Box]], pads: dict[str, db.Box],
          tracks: dict[str, list[db.Box]]) -> dict[str, tuple[str, db.Box]]:
    pins = {}
    for net in ("CLK", "OUTP", "OUTN", "VALID"):
        pins[net] = ("met4", lines[net][0])
    for net in ("INP", "INN"):
        pins[net] = ("met4", pads[net])
    for net in ("VDD", "VSS"):
        pins[net] = ("met3", max(tracks[net], key=lambda box: box.width()))
    for net, (layer, box) in pins.items():
        draw.label(layer, net, box.center().x, box.center().y)
    return pins


# declare the rows' rings
def declare(built: list[Cell], placed: list[db.Trans]) -> list[dict]:
    """Each row's tap ring, named after its row."""
    entries = []
    for row, trans in zip(built, placed):
        prefix = row.name.removeprefix("comparator_") + "_"
        entries += rings.moved(row.facts["rings"], trans, prefix=prefix)
    return entries


# write the netlist
def netlist(name: str, sizes: dict[str, Size]) -> Netlist:
    result = Netlist(name, PORTS)
    for device, size in sizes.items():
        spec = (devices.nfet if size.model == "nfet" else devices.pfet)(size.width_um, pairs.LENGTH_UM)
        drain, gate, source = NETS[device]
        result.device(device, [drain, gate, source, BODY[size.model]], spec.model,
                      w=spec.parameters["w"], l=spec.parameters["l"], m=size.fingers)
    return result


def comparator(sizes: dict[str, Size] | None = None, name: str = "comparator") -> Cell:
    """NMOS-input StrongARM latch with buffered outputs and VALID, rows stacked in one column."""
    tech.cell_name(name)
    sizes = dict(SIZES if sizes is None else sizes)
    _check(sizes)
    layout, cell, draw = new_cell(name)
    built = rows(sizes)
    placed = stack(layout, cell, built)
    well = merge_wells(draw, built, placed)
    tracks = _tracks(built, placed)
    lines = route_columns(draw, tracks)
    pads = route_inputs(draw, tracks, lines, cell.bbox().top)
    pins = label(draw, lines, pads, tracks)

    box = cell.bbox()
    facts = {
        "pins": pins,
        "rows": {row.name: (row, trans) for row, trans in zip(built, placed)},
        "well": well,
        "size_nm": (box.width(), box.height()),
        "rings": declare(built, placed),
    }
    return Cell(layout, cell, netlist(name, sizes), facts)
