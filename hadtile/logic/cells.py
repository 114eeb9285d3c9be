"""SAR logic cells"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from hadtile import devices, tech
from hadtile.layout import Cell
from hadtile.logic import row
from hadtile.logic.row import Finger, Row

PORTS = {
    "inverter_x1": ["A", "Y", "VDD", "VSS"],
    "inverter_x2": ["A", "Y", "VDD", "VSS"],
    "nand2": ["A", "B", "Y", "VDD", "VSS"],
    "nor2": ["A", "B", "Y", "VDD", "VSS"],
    "flip_flop": ["D", "CLK", "R", "Q", "VDD", "VSS"],
    "delay_cell": ["A", "Y", "VDD", "VSS"],
    "plate_driver": ["A", "Y", "VREF", "VSS"],
}


@dataclass(frozen=True)
class Size:
    model: str
    width_um: float
    length_um: float


# Device sizes (um) and terminals (drain, gate, source), as in xschem/CELL.sch.
# The body is VSS for an nfet and the cell's supply for a pfet.
SIZES = {
    "inverter_x1": {"MN": Size("nfet", 0.42, 0.15), "MP": Size("pfet", 0.84, 0.15)},
    "inverter_x2": {"MN": Size("nfet", 0.84, 0.15), "MP": Size("pfet", 1.68, 0.15)},
    "nand2": {"MN1": Size("nfet", 0.84, 0.15), "MN2": Size("nfet", 0.84, 0.15),
              "MP1": Size("pfet", 0.84, 0.15), "MP2": Size("pfet", 0.84, 0.15)},
    "nor2": {"MN1": Size("nfet", 0.42, 0.15), "MN2": Size("nfet", 0.42, 0.15),
             "MP1": Size("pfet", 1.68, 0.15), "MP2": Size("pfet", 1.68, 0.15)},
    "delay_cell": {"MN1": Size("nfet", 0.42, 1.0), "MP1": Size("pfet", 1.26, 1.0),
                   "MN2": Size("nfet", 0.42, 0.15), "MP2": Size("pfet", 0.84, 0.15)},
    "plate_driver": {"MN": Size("nfet", 0.42, 0.15), "MP": Size("pfet", 1.26, 0.15)},
}
NETS = {
    "inverter_x1": {"MN": ("Y", "A", "VSS"), "MP": ("Y", "A", "VDD")},
    "inverter_x2": {"MN": ("Y", "A", "VSS"), "MP": ("Y", "A", "VDD")},
    "nand2": {"MN1": ("Y", "A", "X"), "MN2": ("X", "B", "VSS"), "MP1": ("Y", "A", "VDD"), "MP2": ("Y", "B", "VDD")},
    "nor2": {"MN1": ("Y", "A", "VSS"), "MN2": ("Y", "B", "VSS"), "MP1": ("X", "A", "VDD"), "MP2": ("Y", "B", "X")},
    "delay_cell": {"MN1": ("MID", "A", "VSS"), "MP1": ("MID", "A", "VDD"),
                   "MN2": ("Y", "MID", "VSS"), "MP2": ("Y", "MID", "VDD")},
    "plate_driver": {"MN": ("Y", "A", "VSS"), "MP": ("Y", "A", "VREF")},
}


def _nm(value_um: float) -> int:
    return tech.nm(value_um)


def fingers(cell: str, device: str, first: str) -> list[Finger]:
    """A device's fingers, alternating so that neighbours share a contact; the first has net first on its left."""
    size = SIZES[cell][device]
    drain, gate, source = NETS[cell][device]
    if first not in (drain, source):
        raise ValueError(f"{device} of {cell} has no terminal on {first}")
    other = source if first == drain else drain
    count, width = row.split(size.width_um)
    result = []
    for index in range(count):
        left, right = (first, other) if index % 2 == 0 else (other, first)
        result.append(Finger(device, size.model, width, _nm(size.length_um), left, gate, right))
    return result


def _strips(chain: list[row.Placed], net: str) -> list[db.Box]:
    """The distinct strips of a chain on net, from the left."""
    found = {}
    for placed in chain:
        for side in ("left", "right"):
            if getattr(placed.finger, side) == net:
                strip = placed.strip(side)
                found[strip.center().x] = strip
    return [found[x] for x in sorted(found)]


def _centre(row_name: str) -> int:
    """Height of a gate contact's centre in the n or p row of the band."""
    return row.HEADS[row_name] + row.CONTACT // 2


def _pad(x: int, row_name: str) -> db.Box:
    """A met1 pin over a gate contact, wide enough for a via1."""
    y = _centre(row_name)
    return db.Box(x - row.PAD // 2, y - row.PAD_HEIGHT // 2 + 10, x + row.PAD // 2, y + row.PAD_HEIGHT // 2 + 10)


def _tie_supplies(built: Row, placed: list[row.Placed], supply: str) -> None:
    for finger in placed:
        for side in ("left", "right"):
            if getattr(finger.finger, side) in ("VSS", supply):
                built.tie(finger, side)


def _declare(built: Row, cell: str) -> None:
    for device, size in SIZES[cell].items():
        drain, gate, source = NETS[cell][device]
        built.device(device, size.model, drain, gate, source, _nm(size.width_um), _nm(size.length_um))


# an inverter, on VDD or on VREF
def _inverter(cell: str, supply: str = "VDD") -> Cell:
    built = Row(cell, PORTS[cell], supply)
    left = row.EDGE_MARGIN
    pull_down = built.chain(fingers(cell, "MN", "VSS"), left)
    pull_up = built.chain(fingers(cell, "MP", supply), left)
    if pull_up[0].x != pull_down[0].x:
        raise RuntimeError(f"{cell}: the first gates of the two chains do not line up")

    # tie the supplies
    for placed in pull_down + pull_up:
        for side in ("left", "right"):
            net = getattr(placed.finger, side)
            if net in ("VSS", supply):
                built.tie(placed, side)

    # join the gates on a poly bar with A's contact left of the first gate
    gates = pull_down + pull_up
    bottom = row.HEADS["n"] - 80
    top = row.HEADS["n"] + row.CONTACT + 80
    first = pull_down[0]
    contact_x = first.x - 200
    built.head(contact_x, "n", reach=(contact_x - 135, max(placed.poly.right for placed in gates)), metal=True)
    for placed in gates:
        built.gate(placed, top if not placed.top else bottom)
    a_pad = db.Box(contact_x - row.PAD // 2, bottom - 40, contact_x + row.PAD // 2, top + 40)
    built.pin("A", "met1", a_pad)

    # join Y: li from the first nfet strip on Y up to the pfet strip above it
    for chain in (pull_down, pull_up):
        strips = _strips(chain, "Y")
        if len(strips) > 1:
            contacts = [built.mcon(strip.center().x, chain[0].diff.center().y) for strip in strips]
            built.box("met1", contacts[0].left, contacts[0].bottom, contacts[-1].right, contacts[-1].top)
    low = pull_down[0].strip("right")
    high = _strips(pull_up, "Y")[0]
    if high.center().x != low.center().x:
        raise RuntimeError(f"{cell}: the Y strips do not line up")
    built.box("li", low.left, low.top, low.right, high.bottom)
    y = row.HEADS["n"] + row.CONTACT // 2
    built.cut("mcon", low.center().x, y)
    built.pin("Y", "met1", db.Box(low.center().x - row.PAD // 2, bottom - 40, low.center().x + row.PAD // 2, top + 40))

    _declare(built, cell)
    if supply == "VDD":
        return built.finish()
    return _own_well(built, pull_up)


def _own_well(built: Row, pull_up: list[row.Placed]) -> Cell:
    """Finish a cell whose pfets sit in an n-well of their own, nwell.2a from both edges."""
    grow = 180  # difftap.8
    left = min(placed.diff.left for placed in pull_up) - grow
    right = max(placed.diff.right for placed in pull_up) + grow
    shift = row.NWELL_SPACE - left
    built.cell.transform(db.Trans(shift, 0))
    for placed in built.placed:
        placed.x += shift
        placed.diff = placed.diff.moved(shift, 0)
        placed.poly = placed.poly.moved(shift, 0)
        placed.strips = tuple(strip.moved(shift, 0) for strip in placed.strips)
    built.pins = {net: (layer, box.moved(shift, 0)) for net, (layer, box) in built.pins.items()}
    width = right + shift + row.NWELL_SPACE
    return built.finish(width=width, well=(left + shift, right + shift))


def inverter_x1(name: str = "inverter_x1") -> Cell:
    """Y = not A at the smallest drive."""
    return _renamed(_inverter("inverter_x1"), name)


def inverter_x2(name: str = "inverter_x2") -> Cell:
    """Y = not A at twice the widths of inverter_x1."""
    return _renamed(_inverter("inverter_x2"), name)


def plate_driver(name: str = "plate_driver") -> Cell:
    """Y = not A, pulled up to VREF: a bottom-plate driver of the DAC."""
    return _renamed(_inverter("plate_driver", "VREF"), name)


def _renamed(cell: Cell, name: str) -> Cell:
    tech.cell_name(name)
    if name != cell.name:
        cell.cell.name = name
        cell.netlist.name = name
    return cell


# a two-input NAND: series nfets, parallel pfets
def nand2(name: str = "nand2") -> Cell:
    """Y = not (A and B)."""
    cell = "nand2"
    _one_finger(cell)
    built = Row(cell, PORTS[cell])
    left = row.EDGE_MARGIN
    pull_down = built.chain([fingers(cell, "MN2", "VSS")[0], fingers(cell, "MN1", "X")[0]], left)
    pull_up = built.chain([fingers(cell, "MP2", "VDD")[0], fingers(cell, "MP1", "Y")[0]], left)
    _tie_supplies(built, pull_down + pull_up, "VDD")
    b_gate, a_gate = pull_down[0].x, pull_down[1].x

    # straight gates: B's contact left of its gate in the n row, A's right of its gate in the p row
    for low, high in zip(pull_down, pull_up):
        built.box("poly", low.poly.left, low.poly.top, low.poly.right, high.poly.bottom)
    built.head(b_gate - 200, "n", reach=(b_gate - 335, pull_down[0].poly.right), metal=True)
    built.pin("B", "met1", _pad(b_gate - 200, "n"))
    built.head(a_gate + 200, "p", reach=(pull_up[1].poly.left, a_gate + 335), metal=True)
    built.pin("A", "met1", _pad(a_gate + 200, "p"))

    # Y from the nfet strip up the right, across below A, up to the pfet strip
    low = pull_down[1].strip("right")
    high = pull_up[0].strip("right")
    built.strip_contact(pull_down[1], "right")
    built.strip_contact(pull_up[0], "right")
    width = row.MCON_PAD[0]
    jog = db.Box(high.center().x - width // 2, _centre("n") - 145, low.center().x + width // 2, _centre("n") + 145)
    built.vline("met1", low.center().x, pull_down[1].diff.center().y, jog.top, width)
    built.vline("met1", high.center().x, jog.bottom, pull_up[0].diff.center().y, width)
    built.pin("Y", "met1", jog)

    _declare(built, cell)
    return _renamed(built.finish(), name)


# a two-input NOR: parallel nfets, series pfets of two fingers each
def nor2(name: str = "nor2") -> Cell:
    """Y = not (A or B)."""
    cell = "nor2"
    built = Row(cell, PORTS[cell])
    left = row.EDGE_MARGIN
    a_fingers, b_fingers = fingers(cell, "MP1", "VDD"), fingers(cell, "MP2", "X")
    if len(a_fingers) != 2 or len(b_fingers) != 2 or len(fingers(cell, "MN1", "VSS")) != 1:
        raise ValueError("nor2 draws MP1 and MP2 in two fingers each and the nfets in one")
    pull_up = built.chain([a_fingers[0], b_fingers[0], b_fingers[1], a_fingers[1]], left)
    pull_down = built.chain([fingers(cell, "MN1", "VSS")[0], fingers(cell, "MN2", "Y")[0]], left)
    _tie_supplies(built, pull_down + pull_up, "VDD")
    gates = [placed.x for placed in pull_up]

    # A straight at the first gate, the last one down to the n row; a li bar joins their contacts
    built.box("poly", pull_down[0].poly.left, pull_down[0].poly.top, pull_down[0].poly.right, pull_up[0].poly.bottom)
    built.gate(pull_up[3], row.HEADS["n"] - 80)
    built.head(gates[0], "n")
    a_pad = built.head(gates[3], "n", metal=True)
    built.box("li", gates[0] - row.LI_PAD // 2, a_pad.bottom, a_pad.right, a_pad.top)
    built.pin("A", "met1", _pad(gates[3], "n"))

    # B straight at the second gate, and a poly bar in the p row to the third
    built.box("poly", pull_down[1].poly.left, pull_down[1].poly.top, pull_down[1].poly.right, pull_up[1].poly.bottom)
    built.gate(pull_up[2], row.HEADS["p"])
    middle = (gates[1] + gates[2]) // 2
    built.head(middle, "p", reach=(pull_up[1].poly.left, pull_up[2].poly.right), metal=True)
    built.pin("B", "met1", _pad(middle, "p"))

    # X joins the two series nodes over the top of the pfets
    width = row.MCON_PAD[0]
    top = pull_up[0].diff.top - 190
    first = built.mcon(pull_up[0].strip("right").center().x, top)
    last = built.mcon(pull_up[3].strip("left").center().x, top)
    built.box("met1", first.left, first.bottom, last.right, last.top)

    # Y from the pfets' middle strip, across above B, down to the nfets' shared strip
    high = pull_up[1].strip("right")
    low = pull_down[0].strip("right")
    jog_y = _pad(middle, "p").top + 140 + 145
    built.mcon(high.center().x, jog_y)
    built.strip_contact(pull_down[0], "right")
    jog = db.Box(low.center().x - width // 2, jog_y - 145, high.center().x + width // 2, jog_y + 145)
    built.vline("met1", low.center().x, pull_down[0].diff.center().y, jog.top, width)
    built.pin("Y", "met1", jog)

    _declare(built, cell)
    return _renamed(built.finish(), name)


def _one_finger(cell: str) -> None:
    for device, size in SIZES[cell].items():
        if row.split(size.width_um)[0] != 1:
            raise ValueError(f"{cell} draws {device} in one finger of at most {row.FINGER_MAX / 1000:g} um")


# two inverters, the first of long devices
def delay_cell(name: str = "delay_cell") -> Cell:
    """Y = A, delayed by a first inverter of long devices."""
    cell = "delay_cell"
    built = Row(cell, PORTS[cell])
    left = row.EDGE_MARGIN
    long_up = fingers(cell, "MP1", "VDD")
    if len(long_up) != 2 or len(fingers(cell, "MN1", "MID")) != 1 or len(fingers(cell, "MP2", "Y")) != 1:
        raise ValueError("delay_cell draws MP1 in two fingers and every other device in one")
    pull_down = built.chain([fingers(cell, "MN2", "Y")[0], fingers(cell, "MN1", "VSS")[0]], left)
    output_up = built.chain(fingers(cell, "MP2", "Y"), left)
    long_up = built.chain(long_up, output_up[0].diff.right + 270)
    _tie_supplies(built, pull_down + output_up + long_up, "VDD")

    # MID straight at the output gates, its contact right of them in the n row
    mid_gate = pull_down[0]
    built.box("poly", mid_gate.poly.left, mid_gate.poly.top, mid_gate.poly.right, output_up[0].poly.bottom)
    built.head(mid_gate.x + 200, "n", reach=(mid_gate.poly.left, mid_gate.x + 335), metal=True)

    # A: a poly bar in the p row joins the long pfets, and a column where the long nfet overlaps the first
    bar_bottom = row.HEADS["p"] - 80
    for placed in long_up:
        built.gate(placed, bar_bottom)
    contact_x = long_up[1].x + 185
    built.head(contact_x, "p", reach=(long_up[0].poly.left, long_up[1].poly.right), metal=True)
    long_down = pull_down[1]
    column = (max(long_down.poly.left, long_up[0].poly.left), min(long_down.poly.right, long_up[0].poly.right))
    if column[1] - column[0] < 150:
        raise RuntimeError("delay_cell: the long gates overlap too little for a poly column")
    built.box("poly", column[0], long_down.poly.top, column[1], bar_bottom)
    built.pin("A", "met1", _pad(contact_x, "p"))

    # Y: li straight up from the nfet strip to the pfet strip
    low, high = pull_down[0].strip("left"), output_up[0].strip("left")
    built.box("li", low.left, low.top, low.right, high.bottom)
    built.cut("mcon", low.center().x, _centre("n"))
    built.pin("Y", "met1", _pad(low.center().x, "n"))

    # MID: its contact, the long nfet's strip and the long pfets' middle strip
    width = row.MCON_PAD[0]
    down = pull_down[1].strip("right")
    up = long_up[0].strip("right")
    built.strip_contact(pull_down[1], "right")
    built.strip_contact(long_up[0], "right")
    bar = built.box("met1", mid_gate.x + 200 - width // 2, _centre("n") - 145, up.center().x + width // 2,
                    _centre("n") + 145)
    built.vline("met1", down.center().x, pull_down[1].diff.center().y, bar.top, width)
    built.vline("met1", up.center().x, bar.bottom, long_up[0].diff.center().y + 145, width)

    _declare(built, cell)
    return _renamed(built.finish(), name)


CELLS = {
    "inverter_x1": inverter_x1,
    "inverter_x2": inverter_x2,
    "plate_driver": plate_driver,
    "nand2": nand2,
    "nor2": nor2,
    "delay_cell": delay_cell,
}


def bare_devices() -> list[devices.Device]:
    """Every bare finger that the cells draw."""
    found = {}
    for cell, sizes in SIZES.items():
        for device, size in sizes.items():
            count, width = row.split(size.width_um)
            spec = row.bare(size.model, width, _nm(size.length_um))
            found[spec.name] = spec
    return list(found.values())
