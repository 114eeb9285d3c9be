"""CMOS sampling switch"""

from __future__ import annotations

from dataclasses import dataclass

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
    fingers: int
    width_um: float


# Switch sizes, fingers x width (um), at pairs.LENGTH_UM. The on-resistance
# peaks near 1 V at ss and -20 C, where eight fingers settle the largest steps
# into the 176.9 fF MSB node to half of 0.25 LSB in the 5 ns track phase. More
# fingers add capacitance and charge on OUT without lowering the THD.
NMOS = Size(8, 2.0)
PMOS = Size(8, 4.0)

# Terminals of each device: drain, gate, source. The dummies have both ends
# on OUT and take the opposite phase, so they soak up the channel charge that
# the switches release onto OUT.
NETS = {
    "MN": ("OUT", "CLKS", "IN"),
    "MND": ("OUT", "CLKSB", "OUT"),
    "MP": ("OUT", "CLKSB", "IN"),
    "MPD": ("OUT", "CLKS", "OUT"),
}
DUMMY_OF = {"MN": "MND", "MP": "MPD"}
BODY = {"nfet": "VSS", "pfet": "VDD"}

# met4 columns from left to right. OUT runs between the two clocks, so that
# their opposite edges couple into it alike.
COLUMNS = ("IN", "CLKS", "OUT", "CLKSB")

LANDING = smallest_side_nm("met3", "met4")[0]
COLUMN_PITCH = LANDING + tech.nm(tech.rule("m4.2"))


def _check(size: Size, model: str) -> None:
    fingers = size.fingers
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"{model} needs an even number of fingers, at least 2, for its half-size dummy, "
                         f"not {fingers!r}")
    if isinstance(size.width_um, bool) or not isinstance(size.width_um, (int, float)) or size.width_um <= 0:
        raise ValueError(f"{model} finger width must be a positive number of um, not {size.width_um!r}")


# lay out one row
def row_fingers(model: str, size: Size) -> list[Finger]:
    """The switch's fingers with half of its dummy on each side and an end dummy beyond.

    Every other switch finger has drain and source exchanged and is flipped, so
    that neighbouring strips carry the same net and IN still leaves downward.
    Alternating them took 6.5 fF off the extracted IN to OUT coupling.
    """
    switch = "MN" if model == "nfet" else "MP"
    drain, gate, source = NETS[switch]
    dummy = Finger(DUMMY_OF[switch], *NETS[DUMMY_OF[switch]])
    end = Finger("", BODY[model], BODY[model], BODY[model])
    fingers = [Finger(switch, source, gate, drain, flipped=True), Finger(switch, drain, gate, source)]
    left = size.fingers // 4
    right = size.fingers // 2 - left
    return [end] + [dummy] * left + fingers * (size.fingers // 2) + [dummy] * right + [end]


def rows(name: str, nmos: Size, pmos: Size) -> list[Cell]:
    """The PMOS row in its n-well ring above the NMOS row in its p-tap ring."""
    return [
        pairs.finger_row(f"{name}_pmos", "pfet", pmos.width_um, pairs.LENGTH_UM, row_fingers("pfet", pmos)),
        pairs.finger_row(f"{name}_nmos", "nfet", nmos.width_um, pairs.LENGTH_UM, row_fingers("nfet", nmos)),
    ]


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


def column_x(net: str) -> int:
    """Columns on a fixed pitch, centred on the cell's axis."""
    index = COLUMNS.index(net)
    return tech.snap_up((2 * index - len(COLUMNS) + 1) * COLUMN_PITCH // 2)


# join the rows
def route_columns(draw: Drawing, tracks: dict[str, list[db.Box]]) -> dict[str, db.Box]:
    """A met4 column for each signal net from its highest to its lowest track, with a via3 on each."""
    lines = {}
    for net in COLUMNS:
        boxes = tracks.get(net, [])
        if len(boxes) < 2:
            raise RuntimeError(f"{net} needs a track in each row, found {len(boxes)}")
        x = column_x(net)
        left, right = x - LANDING // 2, x + LANDING // 2
        for box in boxes:
            if box.left > left or box.right < right:
                raise RuntimeError(f"the {net} column at x = {x} misses its track {box}")
            _via3(draw, db.Box(left, box.bottom, right, box.top))
        bottom = min(box.bottom for box in boxes)
        top = max(box.top for box in boxes)
        lines[net] = draw.box("met4", left, bottom, right, top)
    return lines


# label the ports
def label(draw: Drawing, lines: dict[str, db.Box], tracks: dict[str, list[db.Box]]) -> dict[str, tuple[str, db.Box]]:
    """Signals on their met4 columns, each supply on its longest met3 rail."""
    pins = {net: ("met4", line) for net, line in lines.items()}
    for net in ("VDD", "VSS"):
        pins[net] = ("met3", max(tracks[net], key=lambda box: (box.width(), box.top)))
    for net, (layer, box) in pins.items():
        draw.label(layer, net, box.center().x, box.center().y)
    return pins


# declare the rows' rings
def declare(built: list[Cell], placed: list[db.Trans], name: str) -> list[dict]:
    entries = []
    for row, trans in zip(built, placed):
        prefix = row.name.removeprefix(f"{name}_") + "_"
        entries += rings.moved(row.facts["rings"], trans, prefix=prefix)
    return entries


# write the netlist
def netlist(name: str, nmos: Size, pmos: Size) -> Netlist:
    """The switches with their fingers as m, and each dummy at half their fingers."""
    result = Netlist(name, PORTS)
    for device, model, size, fingers in (("MN", "nfet", nmos, nmos.fingers),
                                         ("MP", "pfet", pmos, pmos.fingers),
                                         ("MND", "nfet", nmos, nmos.fingers // 2),
                                         ("MPD", "pfet", pmos, pmos.fingers // 2)):
        spec = (devices.nfet if model == "nfet" else devices.pfet)(size.width_um, pairs.LENGTH_UM)
        drain, gate, source = NETS[device]
        result.device(device, [drain, gate, source, BODY[model]], spec.model,
                      w=spec.parameters["w"], l=spec.parameters["l"], m=fingers)
    return result


def cmos_switch(nmos: Size = NMOS, pmos: Size = PMOS, name: str = "cmos_switch") -> Cell:
    """Transmission gate from IN to OUT with half-size charge-cancelling dummies on OUT."""
    tech.cell_name(name)
    _check(nmos, "nfet")
    _check(pmos, "pfet")
    layout, cell, draw = new_cell(name)
    built = rows(name, nmos, pmos)
    placed = stack(layout, cell, built)
    tracks = _tracks(built, placed)
    lines = route_columns(draw, tracks)
    pins = label(draw, lines, tracks)

    box = cell.bbox()
    facts = {
        "pins": pins,
        "rows": {row.name: (row, trans) for row, trans in zip(built, placed)},
        "size_nm": (box.width(), box.height()),
        "rings": declare(built, placed, name),
    }
    return Cell(layout, cell, netlist(name, nmos, pmos), facts)
